# cell.tcl -- Magic script: the lab-5 reference input cell from params.tcl.
# Runs inside Magic (sky130A). Needs ::lab5 vars: root (repo), params
# (dict from params.tcl), fault (none | guard_ring_removed | dnw_removed |
# spiral_turn_less). Draws into the edit cell [dict get $params cell].
#
# Floorplan (um; spiral centre at 0 0; the big spiral pushes the blocks out
# by gl/gr/gt/gb, see below):
#   left column   the DNW pocket with Dn1 (pw2nd_11v0, comb) and the tank MIM at
#                 y -30..9, the LNA input device at y 100..108, the 60 x 60
#                 um bond pad (met5 + glass) at y -244..-184
#   bottom left   Dp1 (pd2nw, comb) sitting on the VDD rail beside clamp column 0
#   centre        the tank spiral (layout/spiral_gen.tcl) with its guard ring
#   bottom        the RC power clamp: two columns of big nfet rows (x -331,
#                 40), inverter, xhigh_po R and MIM between them
#   rails         VDD: bottom met3+met4 12 um (pin at its left end), right,
#                 top and the left DNW-tap strap close the ring; VSS: met3+met4
#                 30 um from the clamp's left column to the spiral's p2
# Every strap of the ESD and RF paths is drawn by w/vs and recorded
# (routes.tcl) for the series R and the pulse current-density check.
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
    # Dn1 (comb, esd_diode) larger than the first floorplan's (24.4 x 18 um
    # inside its ring) grows left by dnx and down by dny: the tile's left
    # edge moves with it (gl for the left column's blocks, glt for the edge)
    set d [dict get $P dn1]
    set dnx [expr {max(0.0, [dict get $d nfing]*[dict get $d wf] + ([dict get $d nfing]-1)*2.2 + 1.0 - 24.4)}]
    set dny [expr {max(0.0, [dict get $d lf] + 1.0 - 18.0)}]
    set glt [expr {$gl + $dnx}]
    set C [dict get $P clamp]
    set extra [expr {max(0, ([dict get $C big rows] - 10) * 8.5)}]
    set ybot [expr {-350 - $extra}]

    # ---- wiring of the ESD and RF paths: painted by w/vs (metals LAYERS
    # between nodes A B, recorded for the series R and the pulse current
    # density, lib/silt/layout.tcl Part 3); the pulse current in a strap is
    # the whole 1.33 A (share 1) unless it is one of parallel branches.
    namespace import -force ::silt::layout::mag::w ::silt::layout::mag::vs \
        ::silt::layout::mag::recw ::silt::layout::mag::attach ::silt::layout::mag::path
    set ::silt::layout::mag::routes {}
    set Cl [dict get $P clamp]
    set Bg [dict get $Cl big]
    set cx0 [expr {-310-$glt+56}]      ;# clamp column 0, 56 um from the tile's left edge (Dp1 left of it)
    set cpitch 371.0                  ;# column 1 at x 40
    set cxl [expr {[dict get $Bg nf]*(0.29+0.15)+0.29}]
    set ncol [dict get [dict merge {cols 1} $Bg] cols]
    set xc {}
    for {set k 0} {$k < $ncol} {incr k} { lappend xc [expr {$cx0 + $cpitch*$k}] }

    # ---- rails
    set xl0 [expr {-310-$glt}]; set xr0 [expr {200+$gr}]
    set yt0 [expr {175+$gt}]; set yb0 [expr {$ybot-$gb}]; set ys0 [expr {-185-$gb}]
    # VDD: bottom rail met3+met4 12 um (Dp1's cathode bar sits on it, the clamp
    # drain columns rise from it); right and top rails met3 10 um close the
    # ring to the DNW taps (no pulse current: share 0)
    set yv2 [expr {$yb0+12}]
    set dpx [expr {$xl0+8}]                         ;# Dp1 left edge (org)
    set xdp [expr {$dpx+16}]
    set vx [list $xl0 VDD $xdp VDD_dp1]
    for {set k 0} {$k < $ncol} {incr k} { lappend vx [expr {[lindex $xc $k]+$cxl+7.8}] VDD_c$k }
    lappend vx [expr {$xr0+10}] VDD_br
    for {set i 0} {$i+2 < [llength $vx]} {incr i 2} {
        lassign [lrange $vx $i [expr {$i+3}]] xa na xb nb
        w VDD $na $nb {m3 m4} $xa $yb0 $xb $yv2 h [expr {$i < 4 ? 1.0 : 0.5}]
    }
    w VDD VDD_br VDD_tr m3 $xr0 $yv2 [expr {$xr0+10}] $yt0 v 0
    w VDD VDD_tr VDD_tl m3 $xl0 $yt0 [expr {$xr0+10}] [expr {$yt0+10}] h 0
    pin VDD m3 $xl0 $yb0 [expr {$xl0+10}] $yv2
    # VSS: met3+met4 30 um from the clamp's left source column to the spiral's
    # inner terminal p2; the pin at its left end, beside the clamp
    set ysa [expr {$ys0-20}]; set ysb [expr {$ys0+10}]
    set xvr1 [expr {-235-$gl}]; set xvr2 [expr {-223-$gl}]   ;# MIM/LNA riser
    set sx [list [expr {[lindex $xc 0]-12}] VSS [expr {[lindex $xc 0]-7.75}] VSS_s0 \
        [expr {($xvr1+$xvr2)/2.0}] VSS_mr 0.0 VSS_gr]
    for {set k 1} {$k < $ncol} {incr k} { lappend sx [expr {[lindex $xc $k]-7.75}] VSS_s$k }
    lappend sx $term VSS_p2 [expr {$xr0-5}] VSS_re
    set sx [lsort -real -stride 2 -index 0 $sx]
    for {set i 0} {$i+2 < [llength $sx]} {incr i 2} {
        lassign [lrange $sx $i [expr {$i+3}]] xa na xb nb
        if {$xb - $xa < 0.5} { set xb [expr {$xa+0.5}] }
        w VSS $na $nb {m3 m4} $xa $ysa $xb $ysb h 1.0
    }
    pin VSS m3 [lindex $sx 0] $ysa [expr {[lindex $sx 0]+4}] $ysb

    # ---- bond pad: 60 x 60 um met5, pad opening (glass) 2 um inside, in the
    # left column between the DNW pocket and the VSS rail
    set pdx1 [expr {$xl0+6}]; set pdy1 [expr {$ys0+16}]
    set pdx2 [expr {$pdx1+60}]; set pdy2 [expr {$pdy1+60}]
    r m5 $pdx1 $pdy1 $pdx2 $pdy2
    r glass [expr {$pdx1+2}] [expr {$pdy1+2}] [expr {$pdx2-2}] [expr {$pdy2-2}]
    pin PAD m5 [expr {$pdx1+28}] [expr {$pdy1+28}] [expr {$pdx1+32}] [expr {$pdy1+32}]

    # ---- Dp1: pd2nw, anode bar (PAD) on top, cathode bar (VDD) on the bottom rail
    set d [dict get $P dp1]
    set dpy [expr {$yv2+1.0}]          ;# tap bar (local -7.2..-2.2) into the rail, fingers clear of it
    org $dpx $dpy
    set dp [::silt::layout::mag::esd_diode pdiode [dict get $d wf] [dict get $d lf] [dict get $d nfing] \
        dio_side top net_dio PAD net_tap VDD]
    org 0 0
    set dpa [shift [dict get $dp dio] $dpx $dpy]
    # PAD strap down from the pad to Dp1's anode bar (met4+met5)
    w PAD PAD PAD_dp1 {m4 m5} [expr {$dpx+1}] [expr {[lindex $dpa 1]+0.5}] [expr {$dpx+27}] [expr {$pdy1+4}] v

    # ---- left column (DNW pocket with Dn1 and the tank MIM, LNA device): one block
    base [expr {-$gl}] 0

    # ---- deep n-well pocket: Dn1 (pw2nd), cathode bar (PAD) below, anode
    # bar (NT) above, and the tank MIM beside the anode bar
    set d [dict get $P dn1]
    set dnox [expr {-290-$dnx}]; set dnoy [expr {-20-$dny}]
    org $dnox $dnoy
    set dn [::silt::layout::mag::esd_diode [dict get [dict merge {type ndiode} $d] type] [dict get $d wf] [dict get $d lf] [dict get $d nfing] \
        dio_side bottom hb 7 net_dio PAD net_tap NT]
    org 0 0
    set dnb [shift [dict get $dn bbox] $dnox $dnoy]
    set dnr [shift [dict get $dn ring] $dnox $dnoy]
    set dnp [shift [dict get $dn dio] $dnox $dnoy]
    set dnt [shift [dict get $dn tap] $dnox $dnoy]
    set tm [dict get $P tank_mim]
    set mx [expr {[lindex $dnr 2] + 4.0}]
    # the MIM's bottom plate (1 um beyond the MIM) ends level with the top
    # of Dn1's anode bar, so the bar's strap lands on it for any MIM size
    # (now: the plate's top level with the top of Dn1's tap ring, so the
    # pocket holds the ring and the MIM only and the bars lie outside it:
    # the p-well/DNW junction is tank C with a wide spread over corners)
    set my [expr {[lindex $dnr 3] - [dict get $tm l] - 1.0}]
    org $mx $my
    set mm [::silt::layout::mag::mim [dict get $tm w] [dict get $tm l]]
    org 0 0
    set mbot [shift [dict get $mm bot] $mx $my]
    set mtop [shift [dict get $mm top] $mx $my]
    set px1 [expr {[lindex $dnr 0]-0.5}]; set py1 [expr {min([lindex $dnr 1],[lindex $mbot 1])-0.5}]
    set px2 [expr {[lindex $mbot 2]+0.5}]; set py2 [expr {max([lindex $dnr 3],[lindex $mbot 3])+0.5}]
    set pk [::silt::layout::mag::dnw_pocket $px1 $py1 $px2 $py2]
    if {$fault eq "dnw_removed"} {
        lassign [dict get $pk dnw] a b c e
        ::silt::layout::mag::er dnwell $a $b $c $e
    }
    # NT: anode bar -> MIM bottom plate (met2+met3 strap the bar's height)
    # -> the plate -> met3 bridge to the spiral's outer terminal p1 (met5)
    lassign $dnt a b c e
    w NT NT_dn1 NT_bt {m2 m3} [expr {$c-1}] $b [expr {[lindex $mbot 2]-1}] $e h
    w NT NT_bt NT_mim m3 [expr {[lindex $mbot 0]+1}] [expr {[lindex $mbot 3]-1}] [expr {[lindex $mbot 2]-1}] $e v
    recw NT NT_mim NT m3 {*}$mbot h 1.0 end
    set p1x [expr {-$term + $gl}]
    # (recorded to where the via stack begins: the current leaves the bridge
    # there; kpex check of this path: labs/lab5 notes in wire_r.txt)
    r m3 [lindex $mbot 2] -12 [expr {$p1x+$h-2}] 3
    recw NT NT NT_p1s m3 [lindex $mbot 2] -12 [expr {$p1x-$h+2}] 3 h 1.0 end
    vs NT NT_p1s NT_p1v 3 5 [expr {$p1x-$h+2}] -11 [expr {$p1x+$h-2}] 2
    # the spiral model's track starts at the terminal's centre (spiral_gen
    # path): the landing's met3-met5 up to it belongs to the route
    recw NT NT_p1v NT_sp {m3 m4 m5} [expr {$p1x-$h+2}] -11 $p1x 2 h 1.0 end
    pin NT m3 [expr {[lindex $mbot 2]+1}] -12 [expr {[lindex $mbot 2]+3}] 3
    # PAD strap up from the pad to Dn1's cathode bar (met4+met5)
    w PAD PAD PAD_dn1 {m4 m5} [expr {[lindex $dnp 0]+1}] [expr {$pdy2-4}] [expr {[lindex $dnp 0]+25}] [expr {[lindex $dnp 3]-0.5}] v
    # pocket n-well taps (met1 ring) -> VDD: stub left to the tile edge, a
    # met3+met4 strap down to the bottom rail at the VDD pin (1.6 ohm) and
    # met3 up to the top rail. The DNW junctions (flow.tcl junctions) sit on
    # these taps: with 10 ohm to the rail (the first floorplan's riser), in
    # the modes where VDD floats the forward ps2dn junction at the end of it
    # stopped the pulse bench ("timestep too small", measured); 1.6 ohm runs.
    # No designed pulse path: share 0.
    lassign [dict get $pk tap] a b c e
    set tx [expr {-$dnx}]
    r m1 [expr {$tx-309.8}] -14 [expr {$a+0.6}] -2
    vs VDD VDD_dnw VDD_dnw1 1 3 [expr {$tx-309.6}] -13.6 [expr {$tx-304.4}] -2.4 0
    w VDD VDD_dnw1 VDD_tl m3 [expr {$tx-310}] -2.2 [expr {$tx-304}] [expr {185+$gt}] v 0
    w VDD VDD_dnw1 VDD {m3 m4} [expr {$tx-310}] $yb0 [expr {$tx-304}] -13.8 v 0
    # VSS riser (met3+met4 12 um, met4 alone where the NT bridge crosses):
    # rail -> MIM top plate -> LNA ring
    set rv1 -235; set rv2 -223
    w VSS VSS_mr VSS_mr2 {m3 m4} $rv1 [expr {$ys0+10-1}] $rv2 -15.5 v
    w VSS VSS_mr2 VSS_mr3 m4 $rv1 -15.5 $rv2 6 v
    set ty1 [lindex $mtop 1]; set ty2 [expr {min($ty1+10, [lindex $mtop 3])}]
    r m4 [expr {[lindex $mtop 2]-1}] $ty1 $rv1 $ty2
    recw VSS VSS_mim VSS_mr2 m4 [expr {[lindex $mtop 2]-1}] $ty1 $rv1 $ty2 h 0 end

    # ---- LNA input device: nfet_01v8_lvt, ring at ring_d from the outer sources
    set L [dict get $P lna]
    # left of the VSS riser whatever its finger count (pitch 0.29 + L, ring 1 um)
    set lx [expr {min(-255.0, -234.0 - ([dict get $L nf]*(0.29+[dict get $L l]) + 0.29) - 1.0)}]
    org $lx 100
    set ln [::silt::layout::mag::mos nfetlvt [dict get $L w] [dict get $L l] [dict get $L nf] \
        ring_d [dict get $L ring_d] ring [expr {$fault ne "guard_ring_removed"}]]
    org 0 0
    foreach {p n} {S LNA_S D LNA_D G LNA_G} {
        lassign [shift [dict get $ln $p] $lx 100] a b c e
        pin $n m2 $a $b [expr {$a+0.5}] $e
        # the device's met2 bus, fed from the pin end (not on the pulse path)
        recw $n $n ${n}_dev m2 $a $b $c $e h 0 dist
    }
    # ring (VSS): stub right from the ring's right side -> stack to the riser
    lassign [shift [dict get $ln bbox] $lx 100] a b c e
    if {$fault ne "guard_ring_removed"} {
        r m1 [expr {$c-0.6}] [expr {$b+0.8}] -228 [expr {$b+2.0}]
        stack 1 4 -231.5 [expr {$b+0.8}] -228.5 [expr {$b+2.0}]
    }
    w VSS VSS_mr3 VSS_lna {m3 m4} $rv1 6 $rv2 [expr {$b+2.2}] v 0
    base 0 0

    # ---- spiral p2 (inner end, met5 at +term) and guard ring -> VSS
    # (met4 only below the spiral's met4 underpass at y -30..30)
    set p2x $term
    vs VSS VSS_p2s VSS_p2v 3 5 [expr {$p2x-$h+2}] -12 [expr {$p2x+$h-2}] 12
    recw VSS VSS_p2v VSS_sp {m3 m4 m5} [expr {$p2x-$h+2}] -12 [expr {$p2x+$h-2}] 0 v 1.0 end
    w VSS VSS_p2 VSS_p2m {m3 m4} [expr {$p2x-$h+2}] [expr {$ysb-1}] [expr {$p2x+$h-2}] -31 v
    r m3 [expr {$p2x-$h+2}] -31 [expr {$p2x+$h-2}] 0
    recw VSS VSS_p2m VSS_p2s m3 [expr {$p2x-$h+2}] -31 [expr {$p2x+$h-2}] -12 v 1.0 end
    stack 1 3 -10 [expr {-$rout+0.2}] 10 [expr {-$rin-0.2}]
    r m3 -10 $ys0 10 [expr {-$rin-0.2}]

    # device terminals -> route nodes (flow.tcl renames them in the
    # extracted netlist; first rule that matches wins)
    attach sky130_fd_pr__diode_pd2nw_05v5 {} {PAD PAD_dp1 VDD VDD_dp1}
    attach sky130_fd_pr__diode_pw2nd_* {} {NT NT_dn1 PAD PAD_dn1}
    attach sky130_fd_pr__model__parasitic__diode_pw2dn {} {NT NT_dn1 VDD VDD_dnw}
    attach sky130_fd_pr__model__parasitic__diode_ps2dn {} {VDD VDD_dnw}
    # the LNA device: its body on the riser; its gate, source and drain stay
    # on the pins (bus R reported as paths lna_g_bus, lna_s_bus, not in the
    # netlist): with them behind the bus R the pulse bench's step collapsed
    # on those nodes in PD/NS at tt and ff whatever the tolerances (measured)
    attach sky130_fd_pr__nfet_01v8_lvt {} {VSS VSS_lna}
    attach sky130_fd_pr__cap_mim_m3_1 NT {NT NT_mim VSS VSS_mim}
    attach spiral_* {} {pos NT_sp VSS_sp VSS_gr}
    foreach m {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__res_xhigh_po_0p35*} {
        attach $m {} {VDD VDD_clamp VSS VSS_clamp}
    }
    # the paths reported by the flow (R between two nodes of one net)
    path pad_to_dp1      PAD PAD PAD_dp1
    path pad_to_dn1      PAD PAD PAD_dn1
    path vdd_pin_to_dp1  VDD VDD VDD_dp1
    path vdd_dp1_to_clamp VDD VDD_dp1 VDD_clamp
    path vdd_pin_to_dnw  VDD VDD VDD_dnw
    path vss_clamp_to_pin VSS VSS_clamp VSS
    path vss_p2_to_pin   VSS VSS_sp VSS
    path vss_p2_to_clamp VSS VSS_sp VSS_clamp
    path vss_mim_to_p2   VSS VSS_mim VSS_sp
    path nt_dn1_to_p1    NT NT_dn1 NT_sp
    path nt_mim_to_p1    NT NT_mim NT_sp
    path lna_g_bus       LNA_G LNA_G LNA_G_dev
    path lna_s_bus       LNA_S LNA_S LNA_S_dev

    # ---- RC clamp: one block, moved down by gb; rows beyond 10 grow downwards
    base 0 [expr {-$gb}]
    set B [dict get $C big]
    set bw [dict get $B w]; set bnf [dict get $B nf]
    set pitch 8.5
    # columns of rows at xc (Dp1 and the pad left of column 0; the inverter,
    # trigger R and clamp MIM between the columns)
    set ytop [expr {-300 - $extra + ([dict get $B rows]-1)*$pitch + $bw + 2}]
    set gcols {}
    set nrow [dict get $B rows]
    for {set k 0} {$k < $ncol} {incr k} {
        set X0 [lindex $xc $k]
        for {set i 0} {$i < $nrow} {incr i} {
            org $X0 [expr {-300 - $extra + $i*$pitch}]
            set bm [::silt::layout::mag::mos nfet $bw 0.15 $bnf bus_out 4 tie 1]
            org 0 0
            set oyr [expr {-300 - $extra + $i*$pitch}]
            set xl [dict get $bm xl]
            lassign [dict get $bm S] a b c e
            stack 2 3 [expr {$X0-5}] [expr {$oyr+$b}] [expr {$X0-3.5}] [expr {$oyr+$e}]
            recw VSS - - m2 [expr {$X0+$a}] [expr {$oyr+$b}] [expr {$X0+$c}] [expr {$oyr+$e}] h [expr {1.0/($nrow*$ncol)}] dist
            lassign [dict get $bm D] a b c e
            stack 2 3 [expr {$X0+$xl+3.8}] [expr {$oyr+$b}] [expr {$X0+$xl+5}] [expr {$oyr+$e}]
            recw VDD - - m2 [expr {$X0+$a}] [expr {$oyr+$b}] [expr {$X0+$c}] [expr {$oyr+$e}] h [expr {1.0/($nrow*$ncol)}] dist
            lassign [dict get $bm G] a b c e
            stack 2 3 [expr {$X0+$xl+1.8}] [expr {$oyr+$b}] [expr {$X0+$xl+2.9}] [expr {$oyr+$e}]
        }
        # S (VSS) up to the rail, D (VDD) down to the bottom rail: met3 8.5
        # and 8 um (the whole pulse in one column, share 1: the columns are
        # not equally far from Dp1); G vertical
        w VSS VSS_s$k VSS_clamp m3 [expr {$X0-12}] [expr {-300-$extra}] [expr {$X0-3.5}] -190 v 1.0 dist
        w VDD VDD_c$k VDD_clamp m3 [expr {$X0+$xl+3.8}] $ybot [expr {$X0+$xl+11.8}] [expr {$ytop}] v 1.0 dist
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
