# kobclk build
CELLS := kobclk_stage kobclk_cml kobclk_dac kobclk_bias
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all schematics netlists gmid test signoff typical clean
all: netlists

# Schematics are typed out from design/src and committed.
schematics: $(CELLS:%=design/%.sch)

design/%.sch design/%.sym: design/src/%.cir design/schgen.tcl
	tclsh design/schgen.tcl $< design

# xschem needs its own folder in HOME, and memory undo when runs overlap.
build/xschem/%.spice: design/%.sch design/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd design && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $*.sch
	@grep -q '^.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

netlists: $(NETLISTS)

gmid:
	tclsh gmid/gmid.tcl

clean:
	rm -rf build
