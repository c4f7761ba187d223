# FIGLO build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := figlo_rfin figlo_losplit figlo_polyphase figlo_lobuf figlo_quad figlo_ifamp
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS)))
DRAWN := $(basename $(notdir $(wildcard scripts/draw/*.tcl)))

.PHONY: all netlists schematics check signoff sim test iip3 crossings plots clean

all: netlists schematics

netlists: $(NETLISTS)

# project tests
check: netlists
	tclsh tests/all.tcl

# whole sign-off, every configuration
signoff: netlists schematics
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# what CI does
test: netlists check signoff

# main job: the conversion bench at the typical corner
sim: netlists
	signoff sim signoff/figlo.toml conv --corner tt

# stretch row, recorded in doc/iip3.rst
iip3: netlists
	signoff sim signoff/figlo.toml iip3 --corner tt | tee build/iip3.log

# redraw the generated schematics into build/draw, for comparison with cells/
schematics: $(addprefix build/draw/,$(addsuffix .sch,$(DRAWN)))

build/draw/%.sch: scripts/draw/%.tcl scripts/schematic.tcl
	@mkdir -p build/draw
	tclsh $< build/draw

# netlist one leaf cell as a subcircuit
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build -N $*.spice \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

clean:
	rm -rf build

# conversion bench at the corner crossings, recorded in doc/crossings.rst
CROSSINGS := ff_hot_low ss_cold_bcs ff_cold_wcs
crossings: netlists
	@for corner in $(CROSSINGS); do \
	  tclsh scripts/blocksim.tcl benches/conv.sp $$corner build/crossings/$$corner --cells > build/crossings.$$corner.log 2>&1 & \
	done; wait
	@for corner in $(CROSSINGS); do \
	  echo "== conv at $$corner"; \
	  tclsh benches/measure/measure.tcl conv build/crossings/$$corner || exit 1; \
	done

# datasheet plots from the last sign-off run (needs gnuplot)
plots:
	tclsh scripts/plots.tcl
