CONFIG := signoff/kulm_clock.toml
PYTHON ?= python3

.PHONY: all div test lock-tt strike-tt signoff clean

all: div

div: build/div/kulm_div.spice

build/div/kulm_div.spice: rtl/kulm_div.sv rtl/kulm_div.tcl
	TMPDIR=/tmp yosys -q -c rtl/kulm_div.tcl

test:
	$(PYTHON) -m pytest -q tests

lock-tt: div
	signoff sim $(CONFIG) lock --corner tt --at hard=0,1

strike-tt: div
	signoff sim $(CONFIG) strike --corner tt

signoff: div
	signoff run $(CONFIG)
	cat signoff/pending

clean:
	rm -rf build
