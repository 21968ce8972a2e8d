PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := bias_core tvc_source cap_quad ifdd_core ifdd_int phase_gen vco
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists sequencer test check lock block-benches crossings clean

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
# done. signoff starts the eleven tb_lock runs and the three tb_hold runs of
# peatagclock at once, and tb_hold simulates twice as long, so tb_lock runs at a
# lower priority: the tb_hold runs then keep their cores and CI ends about half an
# hour sooner on 8 cores. Priority changes no figure.
SIGNOFF_JOBS ?= 16
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all test
	@mkdir -p build/check
	@( while sleep 20; do pgrep -f '/spec/tb_lock/' | xargs -r renice -n 10 -p >/dev/null 2>&1; done ) & lower=$$!; \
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
	     printf '[[bench]]\nname = "%s"\ndeck = "tb/%s.spice"\n' $$bench $$bench; \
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
	     printf '[[bench]]\nname = "%s"\ndeck = "tb/%s.spice"\n' $$bench $$bench; \
	   done; } >build/crossings/crossings.toml
	signoff sim build/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --samples 0 -j $(JOBS) --out build/crossings/run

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
IFDD_BENCHES := tb_tvc tb_ifdd_core tb_ifdd_int_dc tb_ifdd_hold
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
# edge closing a reference pulse (R13), last periods of 0.95 and 0.5 us (R6) at tt
# and ff_hot, and a reference that returns after 6 us (R14). Each case is one
# whole-circuit run of about 40 CPU minutes; they run side by side.
# The edge at 51 us closes a reference pulse at tt, so the cut periods end there.
REVIEW_CASES := \
  stop_close:tt:tstop=51.75u \
  runt_950_tt:tt:tstop=51.75u,shift_start=50.95u,shift_turn=50.98u,shift_end=51u,shift_first=-1,shift_second=-1 \
  runt_500_tt:tt:tstop=51.75u,shift_start=50.25u,shift_turn=50.5u,shift_end=51u,shift_first=1,shift_second=-1 \
  runt_950_ff:ff_hot:tstop=51.75u,shift_start=50.95u,shift_turn=50.98u,shift_end=51u,shift_first=-1,shift_second=-1 \
  runt_500_ff:ff_hot:tstop=51.75u,shift_start=50.25u,shift_turn=50.5u,shift_end=51u,shift_first=1,shift_second=-1 \
  resume_tt:tt:tstop=50.75u,tresume=56.75u,tend=70u

.PHONY: review-stops

build/review/review.toml: signoff/peatagclock.toml Makefile
	@mkdir -p build/review
	@{ echo 'include = "signoff/peatagclock.limits.toml"'; \
	   sed -n '/^\[library\]/,/^options/p' signoff/peatagclock.toml; \
	   printf '[[bench]]\nname = "tb_stop"\ndeck = "tb/tb_stop.spice"\npost = "tclsh meas/stop_figures.tcl"\nminutes = 115\n'; \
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
