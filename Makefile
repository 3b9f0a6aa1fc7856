CONFIG := signoff/visoran.toml
CORNER ?= tt
PYTHON ?= python3
IVERILOG ?= iverilog
BENCHES := trim zero testmode ac noise loop ovd idd func startup thd zero_step ctrl_block

.PHONY: all rtl macro test signoff crossings pending layout $(BENCHES)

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

# drawn cells of the pd stage, build/layout/CELL.gds
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pd_stage.tcl </dev/null
