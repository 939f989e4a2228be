# FERIX: `make` runs the receiver at tt and prints its table, `make test` is CI's check.

PYTHON ?= python3
CONFIG := signoff/ferix.toml

.PHONY: all receive rtl test pytest signoff logic clean

all: receive

# ngspice runs the trim logic with a short settling count so that the self-trim run stays near 600 ns
build/rtl/trim_sar_sim.vvp: rtl/trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -P trim_sar.SETTLE_CLOCKS=8 -o $@ $<

rtl: build/rtl/trim_sar_sim.vvp

receive: rtl
	signoff sim $(CONFIG) receive --corner tt
	cat build/signoff/ferix.sim.receive/spec/table.md

logic:
	bash tests/logic/run.sh build/logic

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
