PYTHON ?= python3
PYTHON_EXE ?= python3
JOBS ?= $(shell nproc)
CONFIG = signoff/biglum.toml
export PDK_ROOT ?= /opt/pdk
# release of rst_n in make cosim, in seconds; empty keeps cosim/cosim.toml's
RESET_RELEASE =

.PHONY: setup run test pytest signoff tables gmid_tables delay_tables layout layout-picture crossings flow flow-picture logic_cases range cosim datasheet clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

run: setup layout
	signoff sim $(CONFIG) channel --corner typ
	$(PYTHON) -m biglum.plot build/signoff/biglum.sim.channel/spec/channel/typ/channel.txt build/channel.png

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG) -j $(JOBS)
	signoff run signoff/core.toml -j $(JOBS)

layout: setup
	$(PYTHON) layout/core.py

layout-picture: layout
	$(PYTHON_EXE) layout/render.py build/layout/core.gds doc/core_layout.png 1000

flow:
	$(PYTHON) -m biglum.flow

flow-picture:
	$(PYTHON_EXE) layout/render.py build/flow/results/ihp-sg13g2/biglum_cal/base/6_final.gds doc/biglum_cal_routed.png 800

crossings: layout
	signoff sim crossings/crossings.toml channel trim linearity switch ota_pm cal -j $(JOBS) --out build/crossings

logic_cases:
	$(PYTHON) -m tests.cases.logic

cosim: setup
	signoff sim cosim/cosim.toml cosim --corner typ --schematic -j 1 $(if $(RESET_RELEASE),--at reset_release=$(RESET_RELEASE)) --out build/cosim$(if $(RESET_RELEASE),_$(RESET_RELEASE))

range: layout
	signoff sim records/records.toml range --corner typ -j 1 --out build/range

datasheet:
	$(PYTHON) -m biglum.datasheet build/signoff/biglum/spec doc

tables: gmid_tables delay_tables

gmid_tables:
	$(PYTHON) sizing/gmid.py

delay_tables:
	$(PYTHON) sizing/delay.py --jobs 2

clean:
	rm -rf build
