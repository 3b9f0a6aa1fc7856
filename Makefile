CONFIG := signoff/visoran.toml
CORNER ?= tt
PYTHON ?= python3
IVERILOG ?= iverilog
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
BENCHES := trim zero testmode ac noise loop ovd idd func startup thd zero_step ctrl_block

.PHONY: all rtl macro test signoff crossings pending layout rules picture $(BENCHES)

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

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

# the block benches once at the corners beyond the sign-off's, outside CI
CROSSINGS := fast_low,ff_wcs,ss_bcs
crossings: rtl
	signoff sim benches/crossings.toml ctrl_block func --corner $(CROSSINGS) --out build/crossings

pending:
	@cat signoff/pending

# the model bench and the trim range bench at one corner: make model CORNER=slow
.PHONY: model trim_range model-records
model trim_range: rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# records through the model at the three corners, outside CI: doc/model_records.rst, failures included
model-records: rtl
	-signoff sim benches/records.toml model_records --corner tt,slow,fast -j 3 --out build/records
	$(PYTHON) -m benches.model_records collect build/records doc/model_records.rst "$$(git rev-parse --short HEAD)"
