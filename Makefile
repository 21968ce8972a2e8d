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

check: all test
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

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
