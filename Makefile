XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_FLAGS := -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
CONFIG := signoff/lamina.toml
CORNER := tt_1p20V_27C
PYTHON := python3

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

LAYOUT_CELLS := lamina_tap lamina_vdi lamina_vdi_track lamina_tgmux lamina_split lamina_xor lamina_select lamina_outbuf lamina_chain lamina_core
LAYOUTS := $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUT_CELLS)))

.PHONY: all netlist rtl view sim test check pending crossings layout layout-check plots datasheet search-record trim-logic trim-flow clean
all: netlist rtl view

netlist: $(NETLISTS)

rtl: build/lamina_trim

# xschem exits 1 without a netlist when HOME has no .xschem
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	cd cells && xschem $(XSCHEM_FLAGS) -o $(CURDIR)/build/netlist $*.sch >/dev/null
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "no netlist for $*"; rm -f $@; exit 1; }

build/lamina_trim: rtl/lamina_trim.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

# LAYOUT
# Every drawn cell. CI uses the core; the other cells and the chain are checked by layout-check.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/doubled_common.tcl layout/draw.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl $* > build/layout/$*.log 2>&1
	@test -s $@ || { echo "no layout for $*; see build/layout/$*.log"; exit 1; }

build/layout/lamina_core.gds: $(filter-out build/layout/lamina_core.gds build/layout/lamina_chain.gds,$(LAYOUTS))
build/layout/lamina_chain.gds: layout/lamina_core.tcl $(filter-out build/layout/lamina_core.gds build/layout/lamina_chain.gds,$(LAYOUTS))

# The drawn core is compared with its SPICE levels less their wire estimates, which the extraction replaces.
CORE_LEVELS := spice/lamina_ring.spice spice/lamina_track.spice spice/lamina_doubler.spice spice/lamina_core.spice
build/netlist/lamina_core.spice: $(CORE_LEVELS)
	@mkdir -p build/netlist
	cat $(CORE_LEVELS) | grep -v -i -e '^\.include' -e '^c' > $@

# The core and the chain are simulated as the project's own extracted views of Magic's extraction.
view: build/extracted_view/lamina_core.spice build/extracted_view/lamina_chain.spice

build/extracted_view/lamina_core.spice: build/layout/lamina_core.gds build/netlist/lamina_core.spice $(NETLISTS)
	signoff extract layout/core.toml lamina_core
	@mkdir -p build/extracted_view
	$(PYTHON) layout/extracted_view.py build/extracted/lamina_core.spice $@

build/extracted_view/lamina_chain.spice: build/layout/lamina_chain.gds layout/lamina_chain.spice $(NETLISTS)
	signoff extract layout/chain.toml lamina_chain
	@mkdir -p build/extracted_view
	$(PYTHON) layout/extracted_view.py build/extracted/lamina_chain.spice $@

layout-check: netlist layout view
	signoff run layout/cells.toml --only drc,lvs,pex
	for cell in $(LAYOUT_CELLS); do $(PYTHON) layout/kit_rules.py build/layout/$$cell.gds $$cell || exit 1; done

# The layout picture in doc/, written from the drawn core.
plots: build/layout/lamina_core.gds
	$(PYTHON) doc/render_layout.py build/layout/lamina_core.gds doc/lamina_core.png

# DATASHEET
# Outside CI: the runs behind doc/datasheet.md, two at a time, then its pictures. signoff sim
# exits 1 when a row misses at the corner it is given, and the datasheet prints such rows, so the
# exit status is not used; plot.py fails on any run that left no data. The top run leaves its
# mismatch samples out, because signoff sim would start all of them at once.
DATASHEET := build/datasheet
DATASHEET_CORNERS := tt_1p20V_27C ss_1p08V_m20C ss_1p08V_85C ff_1p32V_m20C
DATASHEET_RUNS := $(foreach corner,$(DATASHEET_CORNERS),sweep_$(corner) duty_$(corner)) push top_tt_1p20V_27C noise_tt_1p20V_27C

datasheet: all
	rm -rf $(DATASHEET)
	mkdir -p $(DATASHEET)
	$(MAKE) -j 2 $(addprefix $(DATASHEET)/,$(DATASHEET_RUNS))
	$(PYTHON) doc/datasheet/plot.py $(DATASHEET) doc/datasheet

$(DATASHEET)/sweep_%:
	-signoff sim $(CONFIG) sweep --corner $* -j 1 --out $@ > $@.log 2>&1

$(DATASHEET)/duty_%:
	-signoff sim $(CONFIG) duty --corner $* -j 1 --out $@ > $@.log 2>&1

$(DATASHEET)/top_%:
	-signoff sim $(CONFIG) top --corner $* --samples 0 -j 1 --out $@ > $@.log 2>&1

$(DATASHEET)/noise_%:
	-signoff sim $(CONFIG) noise --corner $* -j 1 --out $@ > $@.log 2>&1

$(DATASHEET)/push:
	-signoff sim $(CONFIG) sweep --corner tt_1p20V_27C --at vdd=1.08,1.14,1.2,1.26,1.32 -j 1 --out $@ > $@.log 2>&1

# SEARCH RECORD
# Outside CI: the trim search on the model over 1,000 drawn dies, from the model tables of the last
# whole sign-off run (make check).
search-record:
	$(PYTHON) measure/search_record.py build/signoff/lamina/spec/model

# TRIM LOGIC
# The logic's testbench and reset test, and its flow, as signoff runs them (bench trim_logic and trim_flow).
trim-logic:
	$(PYTHON) measure/trim_logic.py

trim-flow:
	flow/trim_flow.sh

# MAIN JOB
sim: all
	signoff sim $(CONFIG) top --corner $(CORNER)
	signoff sim $(CONFIG) sweep --corner $(CORNER)

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
CROSSING_CORNERS := ss_1p08V_m20C ff_1p08V_85C ff_1p32V_m20C_wcs ss_1p08V_85C_bcs
CROSSING_BENCHES := stage core doubler detect

crossings: $(addprefix build/crossings/,$(addsuffix .txt,$(CROSSING_CORNERS)))

build/crossings/%.txt: all
	@mkdir -p build/crossings
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $* -j 2 --out build/crossings/$* > $@.part 2>&1
	mv $@.part $@

# CI
test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

check: all
	signoff run $(CONFIG)
	signoff run signoff/lamina_core.toml
	signoff run signoff/lamina_chain.toml
	$(PYTHON) layout/kit_rules.py build/layout/lamina_core.gds lamina_core
	$(MAKE) test
	$(MAKE) pending

clean:
	rm -rf build
