PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := bias_core tvc_source cap_quad ifdd_core ifdd_int phase_gen vco
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists sequencer test check lock block-benches crossings crossing-lock clean

all: netlists sequencer layout

# NETLISTS FROM XSCHEM
netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, so the folder is made first.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/xschem \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; exit 1; }

# SEQUENCER FOR D_COSIM
sequencer: build/sequencer/sequencer_cosim.so

# vlnggen names the library after the first .v file it is given, so the
# SystemVerilog sources are passed to Verilator behind a stub of that name.
build/sequencer/sequencer_cosim.so: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p build/sequencer
	printf '`include "%s"\n`include "%s"\n' $(abspath rtl/sequencer.sv) $(abspath rtl/sequencer_cosim.sv) >build/sequencer/sequencer_cosim.v
	cd build/sequencer && rm -rf sequencer_cosim_obj_dir && ngspice vlnggen -- -sv --top-module sequencer_cosim sequencer_cosim.v >vlnggen.log 2>&1
	@test -f $@ || { cat build/sequencer/vlnggen.log; exit 1; }

# TESTS
test:
	@mkdir -p build/tests
	tclsh tests/all.tcl | tee build/tests/tcltest.log
	@awk '/^all.tcl:/ {total=$$3; failed=$$9} END {if (total == "" || total == 0) {print "tcltest: no test ran"; exit 1} print "tcltest: " total - failed " passed, " failed " failed"; exit (failed > 0)}' build/tests/tcltest.log

# The configurations run side by side, each into its own log, printed when all are
# done. signoff starts the eleven tb_lock runs, the three tb_hold runs and the
# model bench's three tb_lock runs of peatagclock at once, and tb_hold simulates
# more than twice as long, so every tb_lock run takes a lower priority and the
# tb_hold runs keep their cores. Priority changes no figure, and it orders only the
# runs that make check starts, not other work on the machine.
SIGNOFF_JOBS ?= 24
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all test
	@mkdir -p build/check
	@( while sleep 20; do for pid in $$(pgrep -x ngspice); do \
	    case "$$(readlink /proc/$$pid/cwd) $$({ tr '\0' ' ' </proc/$$pid/cmdline; } 2>/dev/null)" in \
	      */tb_lock*) renice -n 10 -p $$pid >/dev/null 2>&1;; esac; \
	  done; done ) & lower=$$!; \
	pids=; for config in $(CONFIGS); do \
	  signoff run -j $(SIGNOFF_JOBS) $$config >build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	kill $$lower 2>/dev/null; \
	for config in $(CONFIGS); do cat build/check/$$(basename $$config .toml).log; done; \
	exit $$status

# MAIN JOB
lock: all
	signoff sim signoff/peatagclock.toml tb_lock --corner tt --samples 0

# BLOCK BENCHES
# Block benches outside the sign-off configuration, run at one corner (CORNER=tt by default).
CORNER ?= tt
BLOCK_BENCHES := tb_tvc tb_ifdd_hold tb_phase_gen tb_sequencer_cosim

block-benches: all
	@mkdir -p build/blocks
	@{ echo 'include = "signoff/peatagclock.limits.toml"'; \
	   sed -n '/^\[library\]/,/^options/p' signoff/peatagclock.toml; \
	   for bench in $(BLOCK_BENCHES); do \
	     printf '[[bench]]\nname = "%s"\ndeck = "tb/%s.spice"\nminutes = 60\n' $$bench $$bench; \
	   done; } >build/blocks/blocks.toml
	@for bench in $(BLOCK_BENCHES); do \
	  signoff sim build/blocks/blocks.toml $$bench --corner $(CORNER) --samples 0 --out build/blocks/$$bench; \
	done

# CROSSINGS
# Each block's shortest bench once at the crossings of the supply, temperature and
# passive ranges, outside CI. The figures land in build/crossings/run/spec/table.md.
CROSSING_BENCHES := tb_bias_start tb_tvc tb_ifdd_core tb_ifdd_int_dc tb_phase_gen tb_vco
CROSSING_CORNERS := ff_low_hot,ss_high_cold,ss_bcs,ff_wcs
JOBS ?= 4

crossings: all
	@mkdir -p build/crossings
	@{ cat tb/crossings.toml; echo; \
	   sed -n '/^\[library\]/,/^options/p' signoff/peatagclock.toml; \
	   for bench in $(CROSSING_BENCHES); do \
	     printf '[[bench]]\nname = "%s"\ndeck = "tb/%s.spice"\nminutes = 60\n' $$bench $$bench; \
	   done; } >build/crossings/crossings.toml
	signoff sim build/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --samples 0 -j $(JOBS) --out build/crossings/run

# tb_lock at the crossings of tb/crossing_lock.toml, whose rows are the power-up rows of the
# specification. Five whole-circuit runs side by side.
LOCK_CROSSINGS := ff_wcs,ff_wcs_ref_333,ff_wcs_ref_667,ff_wcs_low,ss_bcs

.PHONY: crossing-lock

# A whole-circuit configuration of the project's own: its corners and rows, the library of
# signoff/peatagclock.toml and the benches given.
LOCK_BENCH := printf '[[bench]]\nname = "tb_lock"\ndeck = "tb/tb_lock.spice"\npost = "tclsh meas/lock_figures.tcl"\nminutes = 120\n';
HOLD_BENCH := printf '[[bench]]\nname = "tb_hold"\ndeck = "tb/tb_hold.spice"\npost = "tclsh meas/hold_figures.tcl"\nminutes = 150\n';

define whole_circuit_config
	@mkdir -p $(@D)
	@{ cat $<; echo; sed -n '/^\[library\]/,/^options/p' signoff/peatagclock.toml; $(1) } >$@
endef

build/crossing_lock/crossing_lock.toml: tb/crossing_lock.toml signoff/peatagclock.toml Makefile
	$(call whole_circuit_config,$(LOCK_BENCH))

crossing-lock: all build/crossing_lock/crossing_lock.toml
	signoff sim build/crossing_lock/crossing_lock.toml tb_lock --corner $(LOCK_CROSSINGS) --samples 0 -j 5 \
	  --out build/crossing_lock/run

# tb_lock and tb_hold at the reference phases of tb/reference_phase.toml, whose rows are the
# specification's power-up and hold rows. Three tb_lock runs of 80 us, one of 100 us and one tb_hold run of
# 109 us, side by side.
PHASE_LOCKS := tt_ref_374,tt_ref_628,tt_ref_634,tt_ref_664
PHASE_STOPS := tt_stop_374

.PHONY: reference-phase

build/reference_phase/reference_phase.toml: tb/reference_phase.toml signoff/peatagclock.toml Makefile
	$(call whole_circuit_config,$(LOCK_BENCH) $(HOLD_BENCH))

reference-phase: all build/reference_phase/reference_phase.toml
	signoff sim build/reference_phase/reference_phase.toml tb_lock --corner $(PHASE_LOCKS) --samples 0 -j 4 \
	  --out build/reference_phase/lock & lock=$$!; \
	signoff sim build/reference_phase/reference_phase.toml tb_hold --corner $(PHASE_STOPS) --samples 0 \
	  --out build/reference_phase/hold; hold=$$?; \
	wait $$lock && exit $$hold

clean:
	rm -rf build

# LAYOUT
# Magic draws each block into build/layout, where the configurations of kind analog read the GDS.
DRAWN := cap_quad tvc_source ifdd_core
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-pictures

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/$*.tcl) </dev/null >$*.log 2>&1
	@test -f $@ || { cat build/layout/$*.log; exit 1; }

# Pictures in doc/, remade by hand after a layout changes.
layout-pictures: layout
	@for block in $(DRAWN); do \
	  klayout -zz -r layout/picture.py -rd gds=build/layout/$$block.gds -rd png=doc/$$block.png || exit 1; \
	done

# IFDD BENCHES
# The iFDD benches outside the sign-off configuration, at one corner (CORNER as above), the integrator's
# offset over fixed seeds at tt, and known-answer runs of the measures of tb_ifdd_core and tb_ifdd_int_dc.
IFDD_BENCHES := tb_tvc tb_ifdd_core tb_ifdd_int_dc tb_ifdd_hold tb_int_start
OFFSET_SAMPLES := 40

.PHONY: ifdd-benches int-offset core-offset-test int-dc-test

build/ifdd/ifdd.toml: signoff/peatagclock.toml Makefile
	@mkdir -p build/ifdd
	@{ echo 'include = "signoff/peatagclock.limits.toml"'; \
	   sed -n '/^\[library\]/,/^options/p' signoff/peatagclock.toml; \
	   for bench in $(IFDD_BENCHES); do \
	     printf '[[bench]]\nname = "%s"\ndeck = "tb/%s.spice"\n' $$bench $$bench; \
	   done; \
	   for bench in tb_ifdd_core_skewed tb_ifdd_core_short tb_ifdd_int_dc_up tb_ifdd_int_dc_down; do \
	     printf '[[bench]]\nname = "%s"\ndeck = "build/ifdd/%s.spice"\n' $$bench $$bench; \
	   done; } >$@

ifdd-benches: netlists build/ifdd/ifdd.toml
	@for bench in $(IFDD_BENCHES); do \
	  signoff sim build/ifdd/ifdd.toml $$bench --corner $(CORNER) --samples 0 --out build/ifdd/$$bench-$(CORNER) || exit 1; \
	done

int-offset: netlists build/ifdd/ifdd.toml
	signoff sim build/ifdd/ifdd.toml tb_ifdd_int_dc --corner tt --samples $(OFFSET_SAMPLES) -j 2 --out build/ifdd/int-offset
	tclsh meas/offset_sigma.tcl build/ifdd/int-offset/spec/tb_ifdd_int_dc offset_mv $(OFFSET_SAMPLES) build/ifdd/int_offset_sigma.txt

# C2 charges for less time than C1 by 1% of the ramp, so the three cases read +0.1, +0.5 and +0.9% and the
# worst is the last. Then C2 charges longer by 1% of the rest of the period, so they read -0.9, -0.5 and
# -0.1% and the worst is the first. A run that ends before the measured window must print no offset.
core-offset-test: netlists build/ifdd/ifdd.toml
	sed 's/^\.param skew_ramp=0 skew_rest=0/.param skew_ramp=0.01 skew_rest=0/' tb/tb_ifdd_core.spice >build/ifdd/tb_ifdd_core_skewed.spice
	signoff sim build/ifdd/ifdd.toml tb_ifdd_core_skewed --corner tt --samples 0 --out build/ifdd/core-skewed-ramp
	sed 's/^\.param skew_ramp=0 skew_rest=0/.param skew_ramp=0 skew_rest=-0.01/' tb/tb_ifdd_core.spice >build/ifdd/tb_ifdd_core_skewed.spice
	signoff sim build/ifdd/ifdd.toml tb_ifdd_core_skewed --corner tt --samples 0 --out build/ifdd/core-skewed-rest
	sed 's/^\.param tstop=.*/.param tstop={tf + 2u * frames + 0.7u}/' tb/tb_ifdd_core.spice >build/ifdd/tb_ifdd_core_short.spice
	-signoff sim build/ifdd/ifdd.toml tb_ifdd_core_short --corner tt --samples 0 --out build/ifdd/core-short
	@log() { echo build/ifdd/$$1/spec/$$2/tt/run.log; }; \
	figure() { sed -n "s/^$$2 = //p" $$1 | tail -1; }; \
	ramp=$$(log core-skewed-ramp tb_ifdd_core_skewed); rest=$$(log core-skewed-rest tb_ifdd_core_skewed); \
	short=$$(log core-short tb_ifdd_core_short); \
	awk -v a="$$(figure $$ramp offset_pct_100ns)" -v b="$$(figure $$ramp offset_pct_500ns)" \
	    -v c="$$(figure $$ramp offset_pct_900ns)" -v w="$$(figure $$ramp offset_signed_pct)" \
	    -v d="$$(figure $$rest offset_pct_100ns)" -v e="$$(figure $$rest offset_pct_900ns)" \
	    -v x="$$(figure $$rest offset_signed_pct)" -v s="$$(figure $$short offset_pct)" \
	    'function near(v, t) { return v != "" && v - t < 0.03 && t - v < 0.03 } \
	     BEGIN { ok = near(a, 0.1) && near(b, 0.5) && near(c, 0.9) && near(w, 0.9) && \
	                  near(d, -0.9) && near(e, -0.1) && near(x, -0.9) && s == ""; \
	             printf "skewed ramp %s %s %s worst %s, skewed rest %s .. %s worst %s, short run \"%s\"\n", a, b, c, w, d, e, x, s; \
	             print (ok ? "core-offset-test: passed" : "core-offset-test: FAILED"); exit !ok }'

# A 2 mV step on V3 at the input of tb_ifdd_int_dc's first copy must move offset_mv by +2 mV, and -2 mV by -2 mV.
int-dc-test: netlists build/ifdd/ifdd.toml
	sed 's/^\.param input_shift=0/.param input_shift=0.002/' tb/tb_ifdd_int_dc.spice >build/ifdd/tb_ifdd_int_dc_up.spice
	sed 's/^\.param input_shift=0/.param input_shift=-0.002/' tb/tb_ifdd_int_dc.spice >build/ifdd/tb_ifdd_int_dc_down.spice
	signoff sim build/ifdd/ifdd.toml tb_ifdd_int_dc --corner tt --samples 0 --out build/ifdd/int-dc-base
	signoff sim build/ifdd/ifdd.toml tb_ifdd_int_dc_up --corner tt --samples 0 --out build/ifdd/int-dc-up
	signoff sim build/ifdd/ifdd.toml tb_ifdd_int_dc_down --corner tt --samples 0 --out build/ifdd/int-dc-down
	@figure() { sed -n "s/^offset_mv = //p" build/ifdd/$$1/spec/$$2/tt/run.log | tail -1; }; \
	awk -v b="$$(figure int-dc-base tb_ifdd_int_dc)" -v u="$$(figure int-dc-up tb_ifdd_int_dc_up)" \
	    -v d="$$(figure int-dc-down tb_ifdd_int_dc_down)" \
	    'BEGIN { ok = b != "" && u != "" && d != "" && (u - b - 2) ^ 2 < 0.01 && (d - b + 2) ^ 2 < 0.01; \
	             printf "offset_mv %s, with V3 up 2 mV %s, down 2 mV %s\n", b, u, d; \
	             print (ok ? "int-dc-test: passed" : "int-dc-test: FAILED"); exit !ok }'

# REVIEW RUNS
# tb_stop cases for the reference stops of the design review, outside CI: the last
# edge closing a reference pulse (R13) at tt and ff_hot, last periods of 0.95 and
# 0.5 us (R6) at tt and ff_hot, and a reference that returns 21 us after it stopped,
# about 10 us into hold (R14). Each case is one whole-circuit run of 35 to 45 CPU
# minutes; they run side by side.
# The edge at 51 us closes a reference pulse at tt, so the cut periods end there.
REVIEW_CASES := \
  stop_close:tt:tstop=51.75u \
  stop_close_ff:ff_hot:tstop=51.75u \
  runt_950_tt:tt:tstop=51.75u,shift_start=50.95u,shift_turn=50.98u,shift_end=51u,shift_first=-1,shift_second=-1 \
  runt_500_tt:tt:tstop=51.75u,shift_start=50.25u,shift_turn=50.5u,shift_end=51u,shift_first=1,shift_second=-1 \
  runt_950_ff:ff_hot:tstop=51.75u,shift_start=50.95u,shift_turn=50.98u,shift_end=51u,shift_first=-1,shift_second=-1 \
  runt_500_ff:ff_hot:tstop=51.75u,shift_start=50.25u,shift_turn=50.5u,shift_end=51u,shift_first=1,shift_second=-1 \
  resume_tt:tt:tstop=50.75u,tresume=71.75u,tend=86u

.PHONY: review-stops

build/review/review.toml: signoff/peatagclock.toml Makefile
	@mkdir -p build/review
	@{ echo 'include = "signoff/peatagclock.limits.toml"'; \
	   sed -n '/^\[library\]/,/^options/p' signoff/peatagclock.toml; \
	   printf '[[bench]]\nname = "tb_stop"\ndeck = "tb/tb_stop.spice"\npost = "tclsh meas/stop_figures.tcl"\nminutes = 240\n'; \
	 } >$@

review-stops: all build/review/review.toml
	@pids=; for case in $(REVIEW_CASES); do \
	  name=$${case%%:*}; rest=$${case#*:}; corner=$${rest%%:*}; settings=$${rest#*:}; \
	  at=$$(echo $$settings | tr ',' '\n' | sed 's/^/--at /' | tr '\n' ' '); \
	  signoff sim build/review/review.toml tb_stop --corner $$corner --samples 0 $$at \
	    --out build/review/$$name >build/review/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for case in $(REVIEW_CASES); do name=$${case%%:*}; echo "== $$name"; \
	  grep -h '^tb_stop ' build/review/$$name.log; done; exit $$status

# R5: tb_lock at the crossing of ff, 1.08 V and 70 C, where V3 and V4 sit highest when
# the clock's edge comes late in the reference period. Each run starts the reference
# a quarter period later, which moves the locked phase (locked_phase) by about as much,
# so one of the four lands within 0.125 of 0.9 Tref.
PHASE_STARTS := 10u 10.25u 10.5u 10.75u

.PHONY: review-phase

build/review/crossing.toml: signoff/peatagclock.toml tb/crossings.toml Makefile
	@mkdir -p build/review
	@{ sed -n '/^kind/,/^# CROSSINGS/p' tb/crossings.toml | grep -v '^# CROSSINGS'; \
	   sed -n '/^\[\[corner\]\]/,$$p' tb/crossings.toml | sed -n '/name = "ff_low_hot"/,/^$$/p' | \
	     sed '1i [[corner]]'; \
	   sed -n '/^\[library\]/,/^options/p' signoff/peatagclock.toml; \
	   printf '[[bench]]\nname = "tb_lock"\ndeck = "tb/tb_lock.spice"\npost = "tclsh meas/lock_figures.tcl"\nminutes = 120\n'; \
	 } >$@

review-phase: all build/review/crossing.toml
	@pids=; for start in $(PHASE_STARTS); do \
	  end=$$(echo $$start | awk '{ printf "%gu", $$1 + 56 }'); \
	  signoff sim build/review/crossing.toml tb_lock --corner ff_low_hot --samples 0 \
	    --at tstart=$$start --at tend=$$end --out build/review/phase_$$start >build/review/phase_$$start.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for start in $(PHASE_STARTS); do echo "== reference from $$start"; \
	  grep -h '^tb_lock ' build/review/phase_$$start.log; done; exit $$status

# R1: tb_lock from a preset at each end of the range that the integrator drives (Vh of
# 0.25 and 0.85 V) at ss_cold and ff_hot, with 45 us of reference and 10 locked periods.
# A copy of ifdd_int's netlist takes the preset buffer's input from a bench source in
# place of the replica of the VCO's tuning device. The runs lie outside CI.
PRESET_ENDS := low:0.25 high:0.85
PRESET_CORNERS := ss_cold,ff_hot

.PHONY: review-preset-ends

build/review/preset/ifdd_int.spice: build/xschem/ifdd_int.spice $(NETLISTS)
	@mkdir -p build/review/preset
	cp $(NETLISTS) build/review/preset/
	sed 's/^XMB1 bm pre bt /XMB1 bm preset_end bt /' $< >$@
	@grep -q '^XMB1 bm preset_end bt ' $@ || { echo "the preset buffer's input XMB1 was not found in $<"; exit 1; }

build/review/preset.toml: signoff/peatagclock.toml tb/tb_lock.spice Makefile
	@mkdir -p build/review
	@{ echo 'include = "signoff/peatagclock.limits.toml"'; \
	   sed -n '/^\[library\]/,/^options/p' signoff/peatagclock.toml | \
	     sed 's|^schematic = .*|schematic = "build/review/preset/{cell}.spice"|'; \
	   printf '[[bench]]\nname = "tb_lock"\ndeck = "build/review/tb_lock_preset.spice"\npost = "tclsh meas/lock_figures.tcl"\nminutes = 120\n'; \
	 } >$@
	sed -e 's/ tend=66u/ tend=66u vpreset=0.55/' \
	    -e 's|^\.include \$$ROOT/tb/tag_stimulus.spice|.global preset_end\nvpreset preset_end 0 {vpreset}\n&|' \
	    tb/tb_lock.spice >build/review/tb_lock_preset.spice
	@grep -q 'tend=66u' build/review/tb_lock_preset.spice && grep -q '^vpreset preset_end' build/review/tb_lock_preset.spice || \
	  { echo "tb/tb_lock.spice no longer has the end time or the include that review-preset-ends edits"; exit 1; }

review-preset-ends: all build/review/preset/ifdd_int.spice build/review/preset.toml
	@pids=; for end in $(PRESET_ENDS); do \
	  signoff sim build/review/preset.toml tb_lock --corner $(PRESET_CORNERS) --samples 0 -j 2 \
	    --at vpreset=$${end#*:} --out build/review/preset_$${end%%:*} >build/review/preset_$${end%%:*}.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for end in $(PRESET_ENDS); do echo "== preset $${end#*:} V"; \
	  grep -h '^tb_lock ' build/review/preset_$${end%%:*}.log; done; exit $$status

# SEQUENCER
# The sequencer's bench and reset test in Icarus, and its OpenROAD flow, whose work
# and results land in build/flow.
.PHONY: seq-bench seq-flow

seq-bench:
	tclsh tests/sequencer/seq_bench.tcl

seq-flow:
	tclsh flow/seq_flow.tcl

# MODEL
# The real-number model outside the sign-off configuration. model_blocks is the model bench without
# its tb_lock run: it makes the parameter file from block runs at one corner. make model runs it at tt
# and the model on its file, make model-sweep runs it at three corners, MODEL_JOBS at a time, and then
# the model over the lock range, the duty cycles and a late reference.
MODEL_JOBS ?= 2
MODEL_CELLS := "bias_core", "tvc_source", "cap_quad", "ifdd_core", "ifdd_int", "vco"

.PHONY: model model-sweep

build/model/model.toml: signoff/peatagclock.toml Makefile
	@mkdir -p build/model
	@{ echo 'include = "signoff/peatagclock.limits.toml"'; \
	   sed -n '/^\[library\]/,/^options/p' signoff/peatagclock.toml; \
	   printf '[[bench]]\nname = "model_blocks"\ncommand = "tclsh model/model_bench.tcl -blocks"\n'; \
	   printf 'cell = [%s]\nminutes = 30\n' '$(MODEL_CELLS)'; } >$@

model: all build/model/model.toml
	signoff sim build/model/model.toml model_blocks --corner tt --samples 0 --out build/model/blocks-tt
	tclsh model/run_model.tcl build/model/blocks-tt/spec/model_blocks/tt/model_parameters.txt

model-sweep: all build/model/model.toml
	signoff sim build/model/model.toml model_blocks --corner tt,ss_cold,ff_hot --samples 0 -j $(MODEL_JOBS) --out build/model/blocks
	tclsh model/sweep.tcl build/model/blocks/spec/model_blocks build/model/sweep.csv doc/model_sweep.md

# PLOTS, CLOCK NOISE AND POWER BY BLOCK
# plots checks doc/plots.py on its known answers and draws the datasheet's PNGs in doc/ from a
# sign-off run folder (RUN) and the model's sweep (SWEEP).
# noise runs tb_vco_noise at three corners, and power-blocks one tb_lock copy at tt with a 0 V source in
# each block's supply, to 30 us.
RUN ?= build/signoff/peatagclock
SWEEP ?= build/model/sweep.csv
VENV := build/venv
NOISE_CORNERS := tt ss_cold ff_hot
comma := ,
space := $() $()
POWER_BLOCKS := bias tvc core int vco phase seq

.PHONY: plots noise power-blocks

$(VENV)/matplotlib.stamp:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib
	@touch $@

plots: $(VENV)/matplotlib.stamp
	$(VENV)/bin/python -m doctest doc/plots.py
	$(VENV)/bin/python doc/plots.py $(RUN) --sweep $(SWEEP)

build/noise/noise.toml: signoff/peatagclock.toml Makefile
	@mkdir -p build/noise
	@{ echo 'include = "signoff/peatagclock.limits.toml"'; \
	   sed -n '/^\[library\]/,/^options/p' signoff/peatagclock.toml; \
	   printf '[[bench]]\nname = "tb_vco_noise"\ndeck = "tb/tb_vco_noise.spice"\npost = "tclsh meas/noise.tcl"\n'; } >$@

noise: all build/noise/noise.toml
	@rm -rf build/noise/run
	signoff sim build/noise/noise.toml tb_vco_noise --corner $(subst $(space),$(comma),$(NOISE_CORNERS)) \
	  --samples 0 -j 2 --out build/noise/run >build/noise/run.log 2>&1 || { cat build/noise/run.log; exit 1; }
	@printf '%-8s %8s %10s %10s %8s %8s %8s %8s %10s\n' corner vh_v slope_v/us current_na comp_ps cur_ps reset_ps total_ps total_pct
	@for corner in $(NOISE_CORNERS); do \
	  folder=build/noise/run/spec/tb_vco_noise/$$corner; \
	  figure() { cat $$folder/run.log $$folder/post.log 2>/dev/null | sed -n "s/^$$1 = //p" | tail -1; }; \
	  total=$$(figure period_jitter_ps); \
	  test -n "$$total" || { echo "$$corner: no period_jitter_ps in $$folder/post.log"; exit 1; }; \
	  printf '%-8s %8.3f %10.3f %10.1f %8s %8s %8s %8s %10s\n' $$corner $$(figure vh_v) $$(figure slope_v_per_us) \
	    $$(figure ramp_current_na) $$(figure comparator_jitter_ps) $$(figure current_jitter_ps) \
	    $$(figure reset_jitter_ps) $$total $$(figure period_jitter_pct); \
	done

build/power/tb_power_blocks.spice: spice/peatagclock.spice tb/tb_lock.spice Makefile
	@mkdir -p build/power
	sed -E 's/^x($(subst $(space),|,$(POWER_BLOCKS))) vdd /x\1 vdd_\1 /' spice/peatagclock.spice | \
	  awk -v blocks="$(POWER_BLOCKS)" '/^\.ends/ { count = split(blocks, name, " "); \
	    for (i = 1; i <= count; i++) printf "vpower_%s vdd vdd_%s 0\n", name[i], name[i] } { print }' \
	  >build/power/peatagclock_blocks.spice
	@test $$(grep -c '^x[a-z]* vdd_' build/power/peatagclock_blocks.spice) -eq $(words $(POWER_BLOCKS)) || \
	  { echo "not every block's supply is split in build/power/peatagclock_blocks.spice"; exit 1; }
	sed -e 's|\$$ROOT/spice/peatagclock.spice|$$ROOT/build/power/peatagclock_blocks.spice|' \
	    -e 's/ tend=66u/ tend=30u/' -e '/^\.control/,$$d' tb/tb_lock.spice >$@.head
	@grep -q 'peatagclock_blocks' $@.head && grep -q ' tend=30u' $@.head || \
	  { echo "tb/tb_lock.spice no longer has the include or the end time that power-blocks replaces"; exit 1; }
	@{ cat $@.head; \
	   echo '.control'; echo 'set num_threads=1'; \
	   echo 'save v(clk_out) i(vsupply)$(foreach block,$(POWER_BLOCKS), i(v.xdut.vpower_$(block)))'; \
	   echo 'tran 10n 30u 0 5n uic'; \
	   echo 'meas tran clock_first when v(clk_out)=$$&supply*0.5 rise=1 td=24u'; \
	   echo 'meas tran clock_last when v(clk_out)=$$&supply*0.5 rise=6 td=24u'; \
	   echo 'let window_error_pct = ((clock_last - clock_first) / 5u - 1) * 100'; \
	   echo 'echo "window_error_pct = $$&window_error_pct"'; \
	   echo 'meas tran supply_current avg i(vsupply) from=24u to=30u'; \
	   echo 'let total_uw = -supply_current * supply * 1e6'; \
	   echo 'echo "total_uw = $$&total_uw"'; \
	   for block in $(POWER_BLOCKS); do \
	     echo "meas tran current_$$block avg i(v.xdut.vpower_$$block) from=24u to=30u"; \
	     echo "let power_$$block = current_$$block * supply * 1e6"; \
	     echo "echo \"$${block}_uw = \$$&power_$$block\""; \
	   done; \
	   echo '.endc'; echo '.end'; } >$@
	@rm -f $@.head

build/power/power.toml: signoff/peatagclock.toml Makefile
	@mkdir -p build/power
	@{ echo 'include = "signoff/peatagclock.limits.toml"'; \
	   sed -n '/^\[library\]/,/^options/p' signoff/peatagclock.toml; \
	   printf '[[bench]]\nname = "tb_power_blocks"\ndeck = "build/power/tb_power_blocks.spice"\nminutes = 60\n'; } >$@

# The window is the last 6 us, three frames of two reference periods, so that every block's
# share of a frame counts whole.
power-blocks: all build/power/tb_power_blocks.spice build/power/power.toml
	@rm -rf build/power/run
	signoff sim build/power/power.toml tb_power_blocks --corner tt --samples 0 --out build/power/run \
	  >build/power/run.log 2>&1 || { cat build/power/run.log; exit 1; }
	@log=build/power/run/spec/tb_power_blocks/tt/run.log; \
	figure() { sed -n "s/^$$1 = //p" $$log | tail -1; }; \
	total=$$(figure total_uw); test -n "$$total" || { echo "no total_uw in $$log"; exit 1; }; \
	sum=0; printf '| Block | Power (uW) | Share (%%) |\n|---|---|---|\n'; \
	for pair in bias:bias_core tvc:tvc_source core:'ifdd_core and cap_quad' int:ifdd_int phase:phase_gen \
	            vco:vco seq:'sequencer_io buffers'; do \
	  block=$${pair%%:*}; name=$${pair#*:}; value=$$(figure $${block}_uw); \
	  test -n "$$value" || { echo "no $${block}_uw in $$log"; exit 1; }; \
	  sum=$$(awk -v a=$$sum -v b=$$value 'BEGIN { print a + b }'); \
	  awk -v name="$$name" -v value=$$value -v total=$$total 'BEGIN { printf "| %s | %.3f | %.1f |\n", name, value, 100 * value / total }'; \
	done; \
	awk -v sum=$$sum -v total=$$total 'BEGIN { printf "| sum of the blocks | %.3f | %.1f |\n| whole circuit, vdd source | %.3f | 100.0 |\n", sum, 100 * sum / total, total }'; \
	echo "clock period error over the window: $$(figure window_error_pct)%"
