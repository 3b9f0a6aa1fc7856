CONFIG := signoff/visoran.toml
CORNER ?= tt
PYTHON ?= python3
IVERILOG ?= iverilog
BENCHES := trim zero testmode ac noise loop ovd idd func startup

.PHONY: all rtl macro test signoff pending $(BENCHES)

all: rtl

# rx_ctrl for the d_cosim instance of the func deck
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

pending:
	@cat signoff/pending
