XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_FLAGS := -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
CONFIG := signoff/lamina.toml
CORNER := tt_1p20V_27C
PYTHON := python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist rtl sim test check pending crossings clean
all: netlist rtl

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
	$(MAKE) test
	$(MAKE) pending

clean:
	rm -rf build
