# The trigger capacitor's bottom wire moved from vss to rc: the capacitor is
# shorted out, the RC never fires and positive/negative stress through the
# clamp (PS, ND) finds only the clamp's breakdown.
edits {{file esd.sch map {{N 420 140 420 200 {lab=vss}} {N 420 140 420 0 {lab=rc}}}}}
