# Test cases

| file | written by |
|---|---|
| layouts/ | `python3 tests/cases/layouts.py`, at test time, not committed |
| logic/*.txt | `python3 -m tests.cases.logic` |
| model_typ.json, model_slow_cold.json, model_slow_hot.json, model_fast_hot.json | the cal bench at that corner, `signoff sim signoff/biglum.toml cal --corner CORNER -j 1 --out build/cal_CORNER` after `make layout`, its build/cal_CORNER/spec/cal/CORNER/model.json copied unchanged |

`python3 -m biglum.search_study` reads the four model files. `make logic_cases` rewrites logic/ from the four model files.
