PYTHON ?= python3
PYTHON_EXE ?= python3
JOBS ?= $(shell nproc)
CONFIG = signoff/biglum.toml
export PDK_ROOT ?= /opt/pdk

.PHONY: setup run test pytest signoff tables gmid_tables delay_tables layout layout-picture crossings cosim clean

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

crossings: layout
	signoff sim crossings/crossings.toml channel trim linearity cal -j $(JOBS) --out build/crossings

cosim: setup
	signoff sim cosim/cosim.toml cosim --corner typ --schematic --out build/cosim

tables: gmid_tables delay_tables

gmid_tables:
	$(PYTHON) sizing/gmid.py

delay_tables:
	$(PYTHON) sizing/delay.py --jobs 2

clean:
	rm -rf build
