# Test cases

| file | written by |
|---|---|
| layouts/ | `python3 tests/cases/layouts.py`, at test time, not committed |
| logic/*.txt | `python3 -m tests.cases.logic` |
| model_typ.json | the cal bench at typ (`make logic_cases`), its model.json copied unchanged |
