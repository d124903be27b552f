# A runaway bench: Dp1 drawn as a vector instance of 12000 tiny diodes
# (xschem expands name=Dp1[1:12000] into 12000 parallel elements, the same
# total area), so the four-mode pulse transient solves 12000 more nodes per
# step and runs far past 5x the reference's time. The grader must stop it at
# its limit, name bench, corner and cause, and still grade the other benches.
# Sized against the bench's speed: with the one-section model load
# (lib/silt/kit.tcl) 4000 diodes finished the pulse in ~30 s, at the limit;
# with 8000 it took 82 s on an idle core; with 12000 the DC benches take ~10 s
# each and the pulse 144 s, 4.8x its 30 s limit (measured 2026-12-16).
edits {{file esd.sch map {
{{name=Dp1 model=diode_pd2nw_05v5 area=495 perim=89 spiceprefix=X}} {{name=Dp1[1:12000] model=diode_pd2nw_05v5 area=0.04125 perim=0.1 spiceprefix=X}}
}}}
