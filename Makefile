PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := bias_core tvc_source cap_quad ifdd_core ifdd_int phase_gen vco
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists clean

all: netlists

# NETLISTS FROM XSCHEM
netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, so the folder is made first.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/xschem \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; exit 1; }

clean:
	rm -rf build
