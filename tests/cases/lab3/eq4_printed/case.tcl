# Eq. (4) copied as printed: its last form has |1/(2 + Rs/Z_ESD)| without the
# square that its middle form |Gm|^2 Rs (Ro || RL) implies with eq. (3), so
# the predicted S21 loss in dB is half the reference's. The compare must flag
# it. The edit writes G_T = (wT/w0)^2 (Ro || RL)/Rs |1/(2 + Rs/Z_ESD)| with
# |1/(2 + Rs/Z_ESD)| = |Gm| Rs w0/wT (eq. (3)); predict passes wT/w0.
edits {{file zesd.tcl map {
{    expr {[cabs2 $gm] * $rs * ($ro*$rl/($ro+$rl))}} {    global wt_over_w0
    set printed [expr {[cabs $gm] * $rs / $wt_over_w0}]
    expr {$wt_over_w0 * $wt_over_w0 * ($ro*$rl/($ro+$rl)) / $rs * $printed}}
{    set wT [expr {[dict get $p gm_s]/[dict get $p cgs_f]}]
    set ro} {    set wT [expr {[dict get $p gm_s]/[dict get $p cgs_f]}]
    set ::wt_over_w0 [expr {$wT/$w0}]
    set ro}
}}}
