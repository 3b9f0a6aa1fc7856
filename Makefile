CONFIG := signoff/visoran.toml
CORNER ?= tt
PYTHON ?= python3
IVERILOG ?= iverilog
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
BENCHES := trim zero testmode ac noise loop ovd idd func startup thd zero_step ctrl_block
VENV := build/venv

.PHONY: all rtl macro test signoff crossings pending layout rules picture runtime $(BENCHES)

all: rtl

# rx_ctrl for the d_cosim instances of the benches
rtl: build/rx_ctrl.vvp

build/rx_ctrl.vvp: rtl/rx_ctrl.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

# one bench at one corner: make ac CORNER=slow
$(BENCHES): rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the whole macro at tt: transimpedance and swing
macro: rtl
	signoff sim $(CONFIG) func --corner tt

# drawn cells, rebuilt from their scripts: pd_stage.tcl draws mos_pair and zero_cap, otra.tcl the otra
DRAWN := mos_pair zero_cap otra
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	mkdir -p build/layout
	rm -f $(DRAWN:%=build/layout/%.gds)
	for script in pd_stage otra; do \
		$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$$script.tcl </dev/null > build/layout/$$script.log 2>&1 || exit 1; \
	done
	for cell in $(DRAWN); do \
		test -s build/layout/$$cell.gds || { echo "no layout of $$cell, see build/layout" >&2; exit 1; }; \
		$(PYTHON_EXE) layout/extblock.py build/layout/$$cell.gds || exit 1; \
	done

# the picture in doc/, generated from the drawn cells
picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout doc/pd_stage_layout.png

# own measures of LU.b and the wide-metal spacing on the drawn cells
rules: layout
	$(PYTHON_EXE) -m layout.rules --strict $(DRAWN:%=build/layout/%.gds)

# the tests' own environment, made on first use
$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest klayout

test: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

# ngspice time of each bench of the last sign-off runs
runtime:
	$(PYTHON) -m benches.runtime $(wildcard build/signoff/visoran build/signoff/pd_stage)

signoff: rtl
	signoff run $(CONFIG)

# the block benches once at the corners beyond the sign-off's, outside CI
CROSSINGS := fast_low,ff_wcs,ss_bcs
crossings: rtl
	signoff sim benches/crossings.toml ctrl_block func --corner $(CROSSINGS) --out build/crossings

pending:
	@cat signoff/pending

# control logic: the Icarus benches, and rx_ctrl through the stock OpenROAD flow
# (flow/rx_ctrl.sh alone leaves its run in build/flow)
.PHONY: logic flow
logic:
	signoff sim $(CONFIG) logic

flow:
	signoff sim $(CONFIG) flow

# datasheet tables and plots from the records of a sign-off run: make datasheet RECORDS=build/signoff
RECORDS ?= build/signoff
DOCENV := build/docenv

.PHONY: datasheet

$(DOCENV)/installed:
	$(PYTHON) -m venv $(DOCENV)
	$(DOCENV)/bin/pip install -q matplotlib==3.11.2
	touch $@

datasheet: $(DOCENV)/installed
	$(DOCENV)/bin/python doc/datasheet.py $(RECORDS)

# the model bench and the trim range bench at one corner: make model CORNER=slow
.PHONY: model trim_range model-records
model trim_range: rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# records through the model at the three corners, outside CI: doc/model_records.rst, failures included
model-records: rtl
	-signoff sim benches/records.toml model_records --corner tt,slow,fast -j 3 --out build/records
	$(PYTHON) -m benches.model_records collect build/records doc/model_records.rst "$$(git rev-parse --short HEAD)"
