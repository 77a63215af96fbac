PYTHON ?= python3
CONFIG := signoff/samplehold.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_hot
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all netlists netlist-check seq seq-check flow layout extracted layout-png pytest signoff test main crossings ron ota-op offset bias-droop model-records plots clean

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

# sequencer netlist, written from the routed design; the flow works outside the repository
FLOW_WORK ?= $(or $(TMPDIR),/tmp)/jelsamplehold-flow
FLOW_SOURCES := rtl/sh_seq.sv $(wildcard flow/*)

build/seq/sh_seq.spice: $(FLOW_SOURCES)
	@mkdir -p build/seq
	flow/run.sh $(FLOW_WORK)
	SH_SEQ_RESULTS=$(FLOW_WORK)/results/sky130hd/sh_seq/base SH_SEQ_NETLIST=$(abspath $@) \
		openroad -exit -no_init flow/cdl.tcl > build/seq/cdl.log 2>&1 || \
		{ tail -20 build/seq/cdl.log; exit 1; }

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

# the extracted core with its parallel units merged, which every bench simulates; never committed
build/extracted/sh_core_merged.spice: build/layout/sh_core.gds scripts/merge_parallel.py
	@mkdir -p build/extracted
	signoff extract -D merged= signoff/core.toml sh_core > build/extracted/extract.log 2>&1 || \
		{ tail -20 build/extracted/extract.log; exit 1; }
	$(PYTHON) scripts/merge_parallel.py build/extracted/sh_core.spice $@

extracted: build/extracted/sh_core_merged.spice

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
	rm -rf build/seq build/netlists build/layout build/extracted
	$(MAKE) netlist-check seq-check extracted
	$(MAKE) pytest
	$(MAKE) signoff

# the routed sequencer's violations and worst slacks
flow:
	$(PYTHON) benches/flow.py --work $(FLOW_WORK)/bench

# long records on the model and the datasheet's plots, from the run folders of a sign-off run
RUN ?= build/signoff/samplehold
model-records:
	@test -n "$(LABEL)" || { echo "name the run: make model-records LABEL='...'"; exit 1; }
	$(PYTHON) scripts/model_records.py $(RUN) --label "$(LABEL)"

plots:
	$(PYTHON) scripts/plots.py $(RUN)

# whole circuit at the typical corner
main: seq-check extracted
	signoff sim $(CONFIG) func --corner tt

# each block's shortest bench at the crossings of the ranges, tabled in doc/crossings.rst
crossings: extracted
	$(PYTHON) scripts/crossings.py

# design review records
ron: extracted
	signoff sim $(CONFIG) ron --corner ss_cold

ota-op: extracted
	@for corner in $(CORNERS); do signoff sim $(CONFIG) ota_op --corner $$corner || exit 1; done

offset: extracted
	signoff sim $(CONFIG) offset --corner tt --samples 20 --schematic

bias-droop: extracted
	signoff sim $(CONFIG) bias_droop --corner ff_hot

clean:
	rm -rf build
