PYTHON ?= python3
CONFIG := signoff/samplehold.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_hot
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all netlists netlist-check seq seq-check layout layout-png pytest signoff test main crossings ron ota-op offset bias-droop clean

GENERATED := sh_array sh_phases

all: netlist-check seq-check

# regular netlists typed out by scripts
build/netlists/sh_%.spice: scripts/gen_%.py
	@mkdir -p build/netlists
	$(PYTHON) $< $@

netlists: $(GENERATED:%=build/netlists/%.spice)
	cp $^ circuits/

netlist-check: $(GENERATED:%=build/netlists/%.spice)
	@for name in $(GENERATED); do \
		cmp build/netlists/$$name.spice circuits/$$name.spice || \
			{ echo "circuits/$$name.spice is stale: run make netlists"; exit 1; }; \
	done

# sequencer netlist, generated from the RTL
build/seq/sh_seq.v: rtl/sh_seq.sv scripts/synth_seq.sh
	scripts/synth_seq.sh

build/seq/sh_seq.spice: build/seq/sh_seq.v scripts/seq2spice.py
	$(PYTHON) scripts/seq2spice.py build/seq/sh_seq.v -o $@

seq: build/seq/sh_seq.spice
	cp build/seq/sh_seq.spice circuits/sh_seq.spice

# the committed netlist must be the one the RTL gives
seq-check: build/seq/sh_seq.spice
	cmp build/seq/sh_seq.spice circuits/sh_seq.spice || \
		{ echo "circuits/sh_seq.spice is stale: run make seq"; exit 1; }

# layout of the core, drawn by its script; the gds is never committed
build/layout/sh_core.gds: layout/sh_core.tcl
	rm -rf build/layout
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/sh_core.tcl < /dev/null > magic.log 2>&1 || \
		{ tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "layout/sh_core.tcl wrote no gds"; exit 1; }

layout: build/layout/sh_core.gds

layout-png: build/layout/sh_core.gds
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< doc/sh_core_layout.png

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test:
	rm -rf build/seq build/netlists build/layout
	$(MAKE) netlist-check seq-check layout
	$(MAKE) pytest
	$(MAKE) signoff

# whole circuit at the typical corner
main: seq-check
	signoff sim $(CONFIG) func --corner tt

# each block's shortest bench at the crossings of the ranges, tabled in doc/crossings.rst
crossings: layout
	$(PYTHON) scripts/crossings.py

# design review records
ron:
	signoff sim $(CONFIG) ron --corner ss_cold

ota-op:
	@for corner in $(CORNERS); do signoff sim $(CONFIG) ota_op --corner $$corner || exit 1; done

offset:
	signoff sim $(CONFIG) offset --corner tt --samples 20 --schematic

bias-droop:
	signoff sim $(CONFIG) bias_droop --corner ff_hot

clean:
	rm -rf build
