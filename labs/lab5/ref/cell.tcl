# cell.tcl -- Magic script: the lab-5 reference input cell from params.tcl.
# Runs inside Magic (sky130A). Needs ::lab5 vars: root (repo), params
# (dict from params.tcl), fault (none | guard_ring_removed | dnw_removed |
# spiral_turn_less). Draws into the edit cell [dict get $params cell].
#
# Floorplan (um; spiral centre at 0 0):
#   left column   Dp1 (pd2nw, n-well) at y 30..52, the deep n-well pocket
#                 with Dn1 (pw2nd) and the tank MIM at y -25..9, the LNA
#                 input device at y 100..108
#   centre        the tank spiral (layout/spiral_gen.tcl) with its guard ring
#   bottom        the RC power clamp: big nfet rows, inverter, xhigh_po R, MIM
#   rails (met3)  VDD y 175..185 and -350..-342 joined at x 200..210;
#                 VSS y -185..-175
namespace eval ::silt::layout::mag {}
namespace eval ::lab5 {}

proc ::lab5::draw {} {
    variable root; variable params; variable fault
    namespace eval ::silt::layout::mag {}
    namespace upvar ::silt::layout::mag ox ox oy oy
    set P $params
    set top [dict get $P cell]
    set sp [dict get $P spiral]
    if {$fault eq "spiral_turn_less"} {
        # one turn fewer in the layout than in the schematic
        set g [::silt::spiral::parse $sp]
        # (a 1.5-turn spiral has no turn to lose: it gains one in the schematic's
        # place instead; tests/cases/lab5/spiral_short does it the other way)
        dict set g turns [expr {[dict get $g turns] >= 2 ? [dict get $g turns] - 1 : [dict get $g turns] + 1}]
        set sp [::silt::spiral::name $g]
    }
    # ---- the spiral (helper's generator, its own cell)
    source [file join $root layout spiral_gen.tcl]
    set sg [spiral_draw $sp]
    magic::select top cell; magic::expand
    ::silt::layout::mag::newcell $top
    namespace eval ::silt::layout::mag { namespace export * }
    namespace import -force ::silt::layout::mag::r ::silt::layout::mag::stack \
        ::silt::layout::mag::pin ::silt::layout::mag::org ::silt::layout::mag::shift \
        ::silt::layout::mag::base
    magic::box 0 0 0 0
    magic::getcell $sp child 0 0 parent 0 0
    magic::select clear
    set term [dict get $sg term]; set sw [dict get $sg w]; set h [expr {$sw/2.0}]
    set rin [dict get $sg ring_in]; set rw [dict get $sg gr_width]
    set rout [expr {$rin+$rw}]
    # the floorplan was drawn around a spiral whose outer terminal edge is at
    # 194.2 um; a larger spiral pushes the left column, the rails and the
    # clamp band outwards by g (each moved as one block, by its own g)
    # per side: left block clear of the spiral's outer terminal, rails 14 um
    # off the guard ring, the right rail 6 um off the inner terminal
    set gl [expr {max(0.0, $term + $h + 5.8 - 228)}]
    set gr [expr {max(0.0, $term + $h + 5.8 - 200)}]
    set gt [expr {max(0.0, $rout + 14 - 175)}]
    set gb [expr {max(0.0, $rout + 14 - 175)}]
    set C [dict get $P clamp]
    set extra [expr {max(0, ([dict get $C big rows] - 10) * 8.5)}]
    set ybot [expr {-350 - $extra}]

    # ---- rails (met3)
    set xl0 [expr {-310-$gl}]; set xr0 [expr {200+$gr}]
    set yt0 [expr {175+$gt}]; set yb0 [expr {$ybot-$gb}]; set ys0 [expr {-185-$gb}]
    r m3 $xl0 $yt0 [expr {$xr0+10}] [expr {$yt0+10}]          ;# VDD top
    r m3 $xl0 $yb0 [expr {$xr0+10}] [expr {$yb0+8}]           ;# VDD bottom
    r m3 $xr0 $yb0 [expr {$xr0+10}] [expr {$yt0+10}]          ;# VDD right
    r m3 $xl0 $ys0 [expr {$xr0-5}] [expr {$ys0+10}]           ;# VSS
    pin VDD m3 $xl0 $yt0 [expr {$xl0+10}] [expr {$yt0+10}]
    pin VSS m3 $xl0 $ys0 [expr {$xl0+10}] [expr {$ys0+10}]

    # ---- left column (diodes, DNW pocket with the tank MIM, LNA device): one block
    base [expr {-$gl}] 0

    # ---- Dp1: pd2nw, anode = PAD (met2 plate), cathode = n-well taps (VDD)
    set d [dict get $P dp1]
    org -290 30
    set dp [::silt::layout::mag::diode pdiode [dict get $d wf] [dict get $d lf] [dict get $d nfing]]
    org 0 0
    set dpb [shift [dict get $dp bbox] -290 30]
    set dpp [shift [dict get $dp dio] -290 30]
    lassign $dpb a b c e
    # VDD: met1 stub up from the ring, stack to met3, met3 up to the rail
    r m1 -285 [expr {$e-0.6}] -270 [expr {$e+3}]
    stack 1 3 -285 [expr {$e+1}] -270 [expr {$e+2.8}]
    r m3 -285 [expr {$e+1}] -270 [expr {185+$gt}]

    # ---- deep n-well pocket: Dn1 (pw2nd) and the tank MIM
    set d [dict get $P dn1]
    org -290 -20
    set dn [::silt::layout::mag::diode ndiode [dict get $d wf] [dict get $d lf] [dict get $d nfing]]
    org 0 0
    set dnb [shift [dict get $dn bbox] -290 -20]
    set dnp [shift [dict get $dn dio] -290 -20]
    set tm [dict get $P tank_mim]
    set mx [expr {[lindex $dnb 2] + 4.0}]
    org $mx -20
    set mm [::silt::layout::mag::mim [dict get $tm w] [dict get $tm l]]
    org 0 0
    set mbot [shift [dict get $mm bot] $mx -20]
    set mtop [shift [dict get $mm top] $mx -20]
    set px1 [expr {[lindex $dnb 0]-0.5}]; set py1 [expr {min([lindex $dnb 1],[lindex $mbot 1])-0.5}]
    set px2 [expr {[lindex $mbot 2]+0.5}]; set py2 [expr {max([lindex $dnb 3],[lindex $mbot 3])+0.5}]
    set pk [::silt::layout::mag::dnw_pocket $px1 $py1 $px2 $py2]
    if {$fault eq "dnw_removed"} {
        lassign [dict get $pk dnw] a b c e
        ::silt::layout::mag::er dnwell $a $b $c $e
    }
    # nt: Dn1's p-well taps (ring, met1) -> stub right -> met3 -> MIM bottom
    lassign $dnb a b c e
    r m1 [expr {$c-0.6}] -12 [expr {$c+2.5}] -8
    stack 1 3 [expr {$c+0.8}] -11.8 [expr {$c+2.3}] -8.2
    r m3 [expr {$c+0.8}] -12 [lindex $mbot 2] -8
    # nt on to the spiral's outer terminal p1 (met5), met3 bridge
    # (the spiral's own coordinates, not the block's: + g)
    set p1x [expr {-$term + $gl}]
    r m3 [lindex $mbot 2] -12 [expr {$p1x+$h-2}] 3
    stack 3 5 [expr {$p1x-$h+2}] -11 [expr {$p1x+$h-2}] 2
    pin NT m3 [expr {[lindex $mbot 2]+1}] -12 [expr {[lindex $mbot 2]+3}] 3
    # PAD: both diode plates (met2) -> met3 strap -> met4 out to the left edge
    stack 2 3 -289 [expr {[lindex $dnp 1]+1}] -285 [expr {[lindex $dnp 3]-1}]
    stack 2 3 -289 [expr {[lindex $dpp 1]+1}] -285 [expr {[lindex $dpp 3]-1}]
    r m3 -289 [expr {[lindex $dnp 1]+1}] -285 [expr {[lindex $dpp 3]-1}]
    stack 3 4 -289 20 -285 26
    r m4 -315 20 -285 26
    pin PAD m4 -315 20 -311 26
    # pocket n-well taps (met1 ring) -> VDD: stub left, met3 up to the rail
    lassign [dict get $pk tap] a b c e
    r m1 -303 -10 [expr {$a+0.6}] -6
    stack 1 3 -306 -10 -303 -6
    r m3 -306 -10 -302 [expr {185+$gt}]
    # MIM top (met4) -> VSS: met4 right to the VSS strap of the LNA ring
    r m4 [expr {[lindex $mtop 2]-1}] -15 -228 -5

    # ---- LNA input device: nfet_01v8_lvt, ring at ring_d from the outer sources
    set L [dict get $P lna]
    # left of the VSS strap at x -232 whatever its finger count (pitch 0.29 + L, ring 1 um)
    set lx [expr {min(-255.0, -234.0 - ([dict get $L nf]*(0.29+[dict get $L l]) + 0.29) - 1.0)}]
    org $lx 100
    set ln [::silt::layout::mag::mos nfetlvt [dict get $L w] [dict get $L l] [dict get $L nf] \
        ring_d [dict get $L ring_d] ring [expr {$fault ne "guard_ring_removed"}]]
    org 0 0
    foreach {p n} {S LNA_S D LNA_D G LNA_G} {
        lassign [shift [dict get $ln $p] $lx 100] a b c e
        pin $n m2 $a $b [expr {$a+0.5}] $e
    }
    # ring (VSS): stub right from the ring's right side -> met4 strap to the rail
    lassign [shift [dict get $ln bbox] $lx 100] a b c e
    if {$fault ne "guard_ring_removed"} {
        r m1 [expr {$c-0.6}] [expr {$b+0.8}] -228 [expr {$b+2.0}]
        stack 1 4 -231.5 [expr {$b+0.8}] -228.5 [expr {$b+2.0}]
    }
    r m4 -232 [expr {-185-$gb}] -228 [expr {$b+2.2}]
    stack 3 4 -231.8 [expr {-184.8-$gb}] -228.2 [expr {-175.2-$gb}]
    base 0 0

    # ---- spiral p2 (inner end, met5 at +term) and guard ring -> VSS
    set p2x $term
    stack 3 5 [expr {$p2x-$h+2}] -12 [expr {$p2x+$h-2}] 12
    r m3 [expr {$p2x-$h+2}] $ys0 [expr {$p2x+$h-2}] 12
    stack 1 3 -10 [expr {-$rout+0.2}] 10 [expr {-$rin-0.2}]
    r m3 -10 $ys0 10 [expr {-$rin-0.2}]

    # ---- RC clamp: one block, moved down by gb; rows beyond 10 grow downwards
    base 0 [expr {-$gb}]
    set B [dict get $C big]
    set bw [dict get $B w]; set bnf [dict get $B nf]
    set pitch 8.5
    # columns of rows: column 0 at x -200, the next ones 240 um to the right
    # (clear of the inverter, the trigger R and the clamp MIM at x -150..-25)
    set ncol [dict get [dict merge {cols 1} $B] cols]
    set ytop [expr {-300 - $extra + ([dict get $B rows]-1)*$pitch + $bw + 2}]
    set gcols {}
    for {set k 0} {$k < $ncol} {incr k} {
        set X0 [expr {-200 + 240*$k}]
        for {set i 0} {$i < [dict get $B rows]} {incr i} {
            org $X0 [expr {-300 - $extra + $i*$pitch}]
            set bm [::silt::layout::mag::mos nfet $bw 0.15 $bnf bus_out 4 tie 1]
            org 0 0
            set oyr [expr {-300 - $extra + $i*$pitch}]
            set xl [dict get $bm xl]
            lassign [dict get $bm S] a b c e
            stack 2 3 [expr {$X0-5}] [expr {$oyr+$b}] [expr {$X0-3.5}] [expr {$oyr+$e}]
            lassign [dict get $bm D] a b c e
            stack 2 3 [expr {$X0+$xl+3.8}] [expr {$oyr+$b}] [expr {$X0+$xl+5}] [expr {$oyr+$e}]
            lassign [dict get $bm G] a b c e
            stack 2 3 [expr {$X0+$xl+1.8}] [expr {$oyr+$b}] [expr {$X0+$xl+2.9}] [expr {$oyr+$e}]
        }
        # S (VSS) up to the rail; D (VDD) down to the bottom rail; G vertical
        r m3 [expr {$X0-5}] [expr {-300-$extra}] [expr {$X0-3.5}] -175
        r m3 [expr {$X0+$xl+3.8}] $ybot [expr {$X0+$xl+5}] [expr {$ytop}]
        r m3 [expr {$X0+$xl+1.8}] [expr {-300-$extra}] [expr {$X0+$xl+2.9}] [expr {$ytop+3}]
        stack 3 4 [expr {$X0+$xl+1.8}] [expr {$ytop+1}] [expr {$X0+$xl+2.9}] [expr {$ytop+2.8}]
        lappend gcols [expr {$X0+$xl+1.8}] [expr {$X0+$xl+2.9}]
    }
    set gx1 [lindex $gcols 0]; set gx2 [lindex $gcols end]
    # inverter: pfet (VDD source, ring tied) over nfet (VSS source, ring tied)
    set ip [dict get $C inv_p]; set in [dict get $C inv_n]
    set ix -140
    org $ix -230
    set pm [::silt::layout::mag::mos pfet [dict get $ip w] 0.15 [dict get $ip nf] bus_out 4 tie 1]
    org $ix -250
    set nm [::silt::layout::mag::mos nfet [dict get $in w] 0.15 [dict get $in nf] bus_out 4 tie 1]
    org 0 0
    set pxl [dict get $pm xl]; set nxl [dict get $nm xl]
    # g (both drains, left) : met3 at x -143..-141.8 ; on to the big gates by met4
    foreach {m oyy} [list $pm -230 $nm -250] {
        lassign [dict get $m D] a b c e
        stack 2 3 [expr {$ix-3}] [expr {$oyy+$b}] [expr {$ix-1.8}] [expr {$oyy+$e}]
    }
    # from below the nfet's drain to above the pfet's and to the gate line, wherever ytop is
    set pdt [expr {-230 + [lindex [dict get $pm D] 3]}]
    r m3 [expr {$ix-3}] [expr {min(-252, $ytop+0.8)}] [expr {$ix-1.8}] [expr {max($pdt, $ytop+3)}]
    stack 3 4 [expr {$ix-3}] [expr {$ytop+1}] [expr {$ix-1.8}] [expr {$ytop+2.8}]
    r m4 $gx1 [expr {$ytop+0.8}] [expr {max($gx2, $ix-1.8)}] [expr {$ytop+3}]
    # nfet source (left) up to VSS
    lassign [dict get $nm S] a b c e
    stack 2 3 [expr {$ix-5}] [expr {-250+$b}] [expr {$ix-3.5}] [expr {-250+$e}]
    r m3 [expr {$ix-5}] [expr {-250+$b}] [expr {$ix-3.5}] -175
    # pfet source (right) down to VDD
    set rx1 [expr {$ix+$pxl+3.5}]; set rx2 [expr {$ix+$pxl+5}]
    lassign [dict get $pm S] a b c e
    stack 2 3 $rx1 [expr {-230+$b}] $rx2 [expr {-230+$e}]
    r m3 $rx1 $ybot $rx2 [expr {-230+$e}]
    # rc: both gates (right) met3 down to the rc met4 line
    set cx1 [expr {$ix+$nxl+1.8}]; set cx2 [expr {$ix+$nxl+3}]
    foreach {m oyy} [list $pm -230 $nm -250] {
        lassign [dict get $m G] a b c e
        stack 2 3 $cx1 [expr {$oyy+$b}] $cx2 [expr {$oyy+$e}]
    }
    set pgt [expr {-230 + [lindex [dict get $pm G] 3]}]
    r m3 $cx1 -300 $cx2 $pgt
    stack 3 4 $cx1 -299.8 $cx2 -297.7
    # R: kit generator res_xhigh_po_0p35, centred at (rx, ry)
    set rl [dict get $C r_l]
    # right of the inverter pfet's VDD strap (rx1..rx2), 2 um clear of the R's rc stack
    set rx [expr {max(-100.0, $rx2 + 4.5)}]; set ry -262
    set rg [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 l $rl w 0.35 nx 1]
    magic::box 0 0 0 0
    magic::getcell $rg child 0 0 parent ${rx}um [expr {$ry-$gb}]um
    magic::select clear
    set tt [expr {$ry + $rl/2.0 - 0.055}]; set tb [expr {$ry - $rl/2.0 + 0.055}]
    # top terminal -> VDD: met1 pad, stack, met3 down to the bottom rail
    r m1 [expr {$rx-0.125}] [expr {$tt+0.5}] [expr {$rx+0.125}] [expr {$tt+2.0}]
    r m1 [expr {$rx-0.125}] [expr {$tt+2.0}] [expr {$rx+6}] [expr {$tt+4.0}]
    stack 1 3 [expr {$rx+3}] [expr {$tt+2.2}] [expr {$rx+5.8}] [expr {$tt+3.8}]
    r m3 [expr {$rx+3}] $ybot [expr {$rx+5.8}] [expr {$tt+3.8}]
    # bottom terminal -> rc: met1 down, stack to met4, met4 line to the MIM top
    r m1 [expr {$rx-0.125}] [expr {$tb-4.0}] [expr {$rx+0.125}] [expr {$tb-0.5}]
    r m1 [expr {$rx-3}] [expr {$tb-6.0}] [expr {$rx+0.125}] [expr {$tb-4.0}]
    stack 1 4 [expr {$rx-2.8}] [expr {$tb-5.8}] [expr {$rx-0.5}] [expr {$tb-4.2}]
    set cw [dict get $C c_w]
    set cxo -60; set cyo [expr {$tb - 6.0 - $cw + 1.0}]
    org $cxo $cyo
    set cm [::silt::layout::mag::mim $cw $cw]
    org 0 0
    set rcy1 [expr {$tb-6.0}]; set rcy2 [expr {$tb-4.0}]
    r m4 $cx1 [expr {min($rcy1,-299.8)}] [expr {$cxo+$cw-0.3}] [expr {max($rcy2,-297.7)}]
    r m4 $cx1 $rcy1 [expr {$cxo+5}] $rcy2
    # MIM bottom (met3) -> VSS
    lassign [shift [dict get $cm bot] $cxo $cyo] a b c e
    r m3 [expr {$c-6}] $e [expr {$c}] -175
    base 0 0
    return $top
}
