# FIGLO build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := figlo_rfin figlo_losplit figlo_polyphase figlo_lobuf figlo_quad figlo_ifamp figlo_rfcore
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS)))
LAYOUTS := figlo_rfin figlo_quad figlo_rfcore

.PHONY: all netlists check signoff sim test iip3 iip2-rank crossings plots clean layout layout-plot model-params sweeps

all: netlists

netlists: $(NETLISTS)

# project tests
check: netlists
	tclsh tests/all.tcl

# whole sign-off, every configuration
# The configurations run side by side, because the channel's corners and the
# mismatch seeds each leave cores idle while the other's longest runs finish.
signoff: netlists layout
	@mkdir -p build/logs
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config, log in build/logs/signoff_$$name.log"; \
	  { signoff run $$config > build/logs/signoff_$$name.log 2>&1; echo $$? > build/logs/signoff_$$name.status; } & \
	done; wait
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/logs/signoff_$$name.log; \
	  [ "$$(cat build/logs/signoff_$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

# what CI does
test: netlists check signoff

# main job: the conversion bench at the typical corner
sim: netlists layout
	signoff sim signoff/figlo.toml conv --corner tt

# stretch row, recorded in doc/iip3.rst
iip3: netlists layout
	signoff sim signoff/figlo.toml iip3 --corner tt --schematic | tee build/iip3.log

# IIP2 contributors, one device's threshold moved at a time, recorded in doc/iip2.rst
iip2-rank: netlists
	tclsh scripts/iip2_rank.tcl decks > build/iip2_rank.list
	xargs -r -P 4 -n 2 sh -c 'tclsh scripts/blocksim.tcl $$0 tt $$1 --cells > $$1.log 2>&1 || { tail -n 20 $$1.log; exit 1; }' < build/iip2_rank.list
	tclsh scripts/iip2_rank.tcl report | tee build/iip2_rank.log

# netlist one leaf cell as a subcircuit
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build -N $*.spice \
	  --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells" $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

clean:
	rm -rf build

# model parameters of each corner, copied from the last sign-off run
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
model-params:
	@mkdir -p model/params
	@for corner in $(MODEL_CORNERS); do \
	  file=build/signoff/figlo/spec/model/$$corner/figlo_params.svh; \
	  [ -f $$file ] || { echo "no $$file: run make signoff first"; exit 1; }; \
	  cp $$file model/params/figlo_$$corner.svh; \
	  echo "model/params/figlo_$$corner.svh"; \
	done

# long records with the model, each checked at three transistor points
sweeps: netlists build/extracted/figlo_rfcore.spice
	tclsh scripts/model_sweep.tcl frequency tt | tee build/sweep_frequency.log
	tclsh scripts/model_sweep.tcl power tt | tee build/sweep_power.log

# channel benches at the corner crossings, recorded in doc/crossings.rst
CROSSINGS := ff_hot_low ss_cold_bcs ff_cold_wcs
CROSSING_BENCHES := conv iso stab startup
CROSSING_NETLIST := --extracted
# fast and hot with worst-case passives, where the IF load drop is largest
HOT_CROSSINGS := ff_hot_wcs ff_hot_wcs_low
# each section pin 60 mV under the other two: bench, corner, deck parameter
SKEWS := conv:ss_hot:skew_rf conv:ss_hot:skew_lo conv:ss_hot:skew_if \
	conv:ff_cold:skew_rf conv:ff_cold:skew_lo conv:ff_cold:skew_if \
	conv:ff_cold_wcs:skew_if conv:ff_hot_wcs_low:skew_if \
	startup:ss_hot:skew_rf startup:ss_hot:skew_lo startup:ff_cold:skew_rf startup:ff_cold:skew_lo
# every case as bench:corner or bench:corner:skew; a skew names its folder and log
CROSSING_CASES := $(foreach corner,$(CROSSINGS),$(addsuffix :$(corner),$(CROSSING_BENCHES))) \
	$(addprefix conv:,$(HOT_CROSSINGS)) $(SKEWS)
crossings: netlists build/extracted/figlo_rfcore.spice
	@for case in $(CROSSING_CASES); do echo $$case | tr : ' '; done | \
	  xargs -r -P 4 -L 1 sh -c 'tclsh scripts/blocksim.tcl benches/$$0.sp $$1 build/crossings/$$0.$$1$${2:+.$$2} --cells $(CROSSING_NETLIST) $${2:+$$2=0.06} > build/crossings.$$0.$$1$${2:+.$$2}.log 2>&1'
	@rm -f build/crossings.failed
	@for case in $(CROSSING_CASES); do set -- $$(echo $$case | tr : ' '); \
	  echo "== $$1 at $$2$${3:+, $$3 = 60 mV}"; \
	  tclsh benches/measure/measure.tcl $$1 build/crossings/$$1.$$2$${3:+.$$3} 2>&1 || touch build/crossings.failed; \
	done > build/crossings.measures.log; cat build/crossings.measures.log
	@echo "gain change at -22 dBm against the specification's 1 dB:"
	@awk '/^== /{case=$$0} /^gain_change_db/{printf "%-40s %8.3f dB  %s\n", substr(case, 4), $$3, ($$3 < -1 ? "over 1 dB" : "within 1 dB")}' build/crossings.measures.log
	@if [ -f build/crossings.failed ]; then echo "crossings: a measure failed, see above"; exit 1; fi

# extracted core for the block runs outside sign-off
build/extracted/figlo_rfcore.spice: $(addprefix build/layout/,$(addsuffix .mag,$(LAYOUTS)))
	signoff extract signoff/figlo_rfcore.toml figlo_rfcore

# picture of the drawn core from the GDS that signoff writes
layout-plot: build/extracted/figlo_rfcore.spice
	$(PYTHON_EXE) scripts/layout/plot_layout.py build/extracted/figlo_rfcore.gds doc/plots/figlo_rfcore_layout.png 640

# datasheet plots from the last sign-off run (needs gnuplot)
plots:
	tclsh scripts/plots.tcl

# drawn cells: one Magic script each, run in build/layout
# The resistor marker step needs a Python with the klayout module.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
export PYTHON_EXE

layout: $(addprefix build/layout/,$(addsuffix .mag,$(LAYOUTS)))

build/layout/%.mag: scripts/layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && timeout 300 magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { tail -n 20 $*.log; exit 1; }
	@test -f $@ || { echo "no layout $@"; exit 1; }

build/layout/figlo_rfcore.mag: build/layout/figlo_rfin.mag build/layout/figlo_quad.mag
build/figlo_rfcore.spice: cells/figlo_rfin.sch cells/figlo_quad.sch cells/figlo_rfin.sym cells/figlo_quad.sym
