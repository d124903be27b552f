# A runaway bench: Dp1 drawn as a vector instance of 4000 tiny diodes
# (xschem expands name=Dp1[1:4000] into 4000 parallel elements, the same
# total area), so the four-mode pulse transient solves 4000 more nodes per
# step and runs far past 5x the reference's time. The grader must stop it at
# its limit, name bench, corner and cause, and still grade the other benches.
edits {{file esd.sch map {
{{name=Dp1 model=diode_pd2nw_05v5 area=495 perim=89 spiceprefix=X}} {{name=Dp1[1:4000] model=diode_pd2nw_05v5 area=0.124 perim=0.3 spiceprefix=X}}
}}}
