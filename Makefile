# SILT: plain targets. Build products go to build/ (git-ignored).
SILT := bin/silt

.PHONY: setup test ref1 ref2 faults sheet spiral clean
setup:
	bash setup/setup.sh

test:
	tclsh tests/all.tcl

ref1:
	$(SILT) ref 1
ref2:
	$(SILT) ref 2

sheet:
	$(SILT) sheet

# the 4.5-turn tank spiral by default: model, layout, DRC, LVS, RC extraction
SPIRAL ?= spiral_n4p5_w10_s2_d232
spiral:
	tclsh layout/spiral_flow.tcl $(SPIRAL)

clean:
	rm -rf build
