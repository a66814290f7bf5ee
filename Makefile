CONFIG := signoff/kulm_clock.toml
PYTHON ?= python3
HARD ?= 0,1

.PHONY: all div div-timing layout layout-png crossings lock-from-reset test lock-tt strike-tt divider-bench signoff clean

DRAWN := kulm_cp kulm_cpbuf kulm_rp kulm_modesw
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: div layout

layout: $(DRAWN:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl
	mkdir -p build/layout
	$(MAGIC) $< </dev/null

# the datasheet's layout pictures, committed
layout-png: layout
	for cell in $(DRAWN); do $${PYTHON_EXE:-python3} tools/layout_png.py build/layout/$$cell.gds doc/img/$$cell.png 600; done

div: build/div/kulm_div.spice

build/div/kulm_div.spice: rtl/kulm_div.sv rtl/kulm_div.tcl
	TMPDIR=/tmp yosys -q -c rtl/kulm_div.tcl

div-timing: div
	sta -no_init -exit rtl/kulm_div_timing.tcl

lock-from-reset: div layout
	signoff sim $(CONFIG) lock_reset --corner ss_cold --at hard=$(HARD) --out build/lock_reset

crossings: div layout
	bash tools/crossings.sh

test:
	$(PYTHON) -m pytest -q tests

lock-tt: div layout
	signoff sim $(CONFIG) lock --corner tt --at hard=0,1

strike-tt: div layout
	signoff sim $(CONFIG) strike --corner tt

# the divider's logic testbenches in Icarus, on the RTL
divider-bench:
	tclsh benches/divider.tcl

signoff: div layout
	signoff run $(CONFIG)
	cat signoff/pending

clean:
	rm -rf build
