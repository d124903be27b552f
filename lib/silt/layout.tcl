# layout.tcl -- SILT lab 5: the input cell's layout, in two parts.
#
# 1. ::silt::layout::mag   drawing procs that run INSIDE Magic (sky130A tech):
#    parameterised generators for the pieces of the input cell (fingered
#    nfet/pfet with a close ground ring, diodes with taps, deep n-well pocket
#    with its n-well ring and taps, xhigh_po resistor, kit MIM by the kit's
#    own generator, the project's spiral by layout/spiral_gen.tcl).
#    All coordinates in um, origin at the lower left of each piece.
# 2. ::silt::layout        rule checks that run in plain tclsh on a .mag
#    (hierarchy read from the .mag files, no Magic needed): guard ring to
#    outermost source, spiral ring cut and gap, deep n-well enclosure,
#    diode current-density width. Each returns a dict
#    {name value limit unit verdict detail} and prints one line.
#
# Sources of the limits: Kojima et al. (refs/001) Fig. 1 and Table 1;
# the kit's Magic tech file (DNW rules, read from the file); milestone 1
# section 7 (the 1.33 A pulse). See labs/lab5/handout.md.

namespace eval ::silt::layout {
    namespace export read_mag check_ring check_spiral_ring check_dnw \
        check_diode_width check_all
    # limits in force (handout: why each)
    variable limits {
        ring_dist_um   1.0
        spiral_gap_lo  2.0
        spiral_gap_hi  20.0
        spiral_cut_um  2.0
        diode_ma_per_um 10.0
        pulse_a        1.33
    }
}
namespace eval ::silt::layout::mag {
    # origin added to every coordinate painted by r/er/pin (org sets it)
    variable ox 0.0
    variable oy 0.0
    # base: a block's offset (a floorplan region moved as one), added by org
    variable bx 0.0
    variable by 0.0
}

# ====================================================================
# Part 1: Magic drawing procs (call only inside Magic)
# ====================================================================

# r -- paint LAYER on the box x1 y1 x2 y2 (um).
proc ::silt::layout::mag::r {layer x1 y1 x2 y2} {
    variable ox; variable oy
    set x1 [expr {$x1+$ox}]; set x2 [expr {$x2+$ox}]
    set y1 [expr {$y1+$oy}]; set y2 [expr {$y2+$oy}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    magic::box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    magic::paint $layer
}
# er -- erase LAYER on a box
proc ::silt::layout::mag::er {layer x1 y1 x2 y2} {
    variable ox; variable oy
    set x1 [expr {$x1+$ox}]; set x2 [expr {$x2+$ox}]
    set y1 [expr {$y1+$oy}]; set y2 [expr {$y2+$oy}]
    magic::box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    magic::erase $layer
}
# pin -- label NAME on LAYER over the box, made a port (numbered in call order)
proc ::silt::layout::mag::pin {name layer x1 y1 x2 y2 {port 1}} {
    variable ox; variable oy
    set x1 [expr {$x1+$ox}]; set x2 [expr {$x2+$ox}]
    set y1 [expr {$y1+$oy}]; set y2 [expr {$y2+$oy}]
    magic::box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    magic::label $name c $layer
    if {$port} {
        set n [llength [magic::port first]]
        magic::port make
    }
}

# org -- set the origin for the following drawing calls; Results: old origin
proc ::silt::layout::mag::org {x y} {
    variable ox; variable oy; variable bx; variable by
    set old [list [expr {$ox-$bx}] [expr {$oy-$by}]]
    set ox [expr {$x+$bx}]; set oy [expr {$y+$by}]
    return $old
}
# base -- move the following block (drawn at its own coordinates) by dx dy
proc ::silt::layout::mag::base {dx dy} {
    variable bx; variable by
    set bx $dx; set by $dy
    org 0 0
}
# shift -- box (list x1 y1 x2 y2) moved by dx dy
proc ::silt::layout::mag::shift {bx dx dy} {
    lassign $bx a b c d
    return [list [expr {$a+$dx}] [expr {$b+$dy}] [expr {$c+$dx}] [expr {$d+$dy}]]
}
# stack -- via stack from metal `from' to metal `to' (1..5) on a box; the
# metals are painted 0.2 um larger than the cuts (met3.4, met4.3, met5.3)
proc ::silt::layout::mag::stack {from to x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    for {set m $from} {$m <= $to} {incr m} {
        r m$m [expr {$x1-0.2}] [expr {$y1-0.2}] [expr {$x2+0.2}] [expr {$y2+0.2}]
    }
    set cuts {1 via 2 via2 3 via3 4 via4}
    for {set m $from} {$m < $to} {incr m} {
        r [dict get $cuts $m] $x1 $y1 $x2 $y2
    }
}

# --------------------------------------------------------------------
# Route records: the wiring of the ESD and RF paths, painted AND recorded,
# so that the flow can (1) give every net its series R by square counting
# and (2) check every ESD-path shape against its pulse current density
# (Part 2: route_network, check_esd_metal). One record a line, absolute um:
#   wire NET A B LAYERS x1 y1 x2 y2 DIR SHARE MODE
#     LAYERS  metals painted over the same box (m1..m5), in parallel
#     A B     node names at the two ends (A the pin side)
#     DIR     h | v  the direction the current flows in (L along it)
#     SHARE   the fraction of the 1.33 A pulse it carries at its worst point
#     MODE    end: current enters at one end, leaves at the other;
#             dist: collected (or fed) evenly along it: R_eff = R/3
#   via NET A B FROM TO x1 y1 x2 y2 SHARE   a via stack (cuts over the box)
#   attach PATTERN COND MAP   device terminals -> route nodes (flow.tcl)
#   path NAME NET A B         a path whose R the flow reports
namespace eval ::silt::layout::mag { variable routes {} }
proc ::silt::layout::mag::_abs {x1 y1 x2 y2} {
    variable ox; variable oy
    set a [expr {min($x1,$x2)+$ox}]; set c [expr {max($x1,$x2)+$ox}]
    set b [expr {min($y1,$y2)+$oy}]; set d [expr {max($y1,$y2)+$oy}]
    return [list [format %.3f $a] [format %.3f $b] [format %.3f $c] [format %.3f $d]]
}
# w -- paint metals LAYERS (one or a list; stacked layers get a via over the
# whole box between each pair) on a box and record it as a wire of NET.
proc ::silt::layout::mag::w {net a b layers x1 y1 x2 y2 dir {share 1.0} {mode end}} {
    variable routes
    set ls [lsort $layers]
    set lo [string index [lindex $ls 0] 1]; set hi [string index [lindex $ls end] 1]
    if {$hi > $lo} {
        # metals 0.2 um over the cuts (stack), so the box is the metal box
        stack $lo $hi [expr {min($x1,$x2)+0.2}] [expr {min($y1,$y2)+0.2}] [expr {max($x1,$x2)-0.2}] [expr {max($y1,$y2)-0.2}]
    } else {
        r $layers $x1 $y1 $x2 $y2
    }
    lappend routes [list wire $net $a $b $ls {*}[_abs $x1 $y1 $x2 $y2] $dir $share $mode]
}
# vs -- a via stack FROM..TO over a cut box, recorded between nodes A and B
proc ::silt::layout::mag::vs {net a b from to x1 y1 x2 y2 {share 1.0}} {
    variable routes
    stack $from $to $x1 $y1 $x2 $y2
    lappend routes [list via $net $a $b $from $to {*}[_abs $x1 $y1 $x2 $y2] $share]
}
# rec -- record a shape drawn by a generator (nothing painted here)
proc ::silt::layout::mag::rec {args} { variable routes; lappend routes $args }
proc ::silt::layout::mag::attach {pattern cond map} { rec attach $pattern $cond $map }
proc ::silt::layout::mag::path {name net a b} { rec path $name $net $a $b }
proc ::silt::layout::mag::routes_write {file} {
    variable routes
    set h [open $file w]
    foreach r $routes { puts $h $r }
    close $h
}

# snap to the 5 nm grid
proc ::silt::layout::mag::s {v} { return [expr {round($v*200.0)/200.0}] }

# newcell -- start (or clear) cell NAME as the edit cell
proc ::silt::layout::mag::newcell {name} {
    magic::load $name -silent
    magic::select top cell
    catch {magic::erase *}
    catch {magic::select area; ::delete}
    magic::box values 0 0 0 0
}

# --------------------------------------------------------------------
# ring -- a tap ring (psd: p+ to p-well/substrate; nsd: n+ in n-well)
# whose INNER edge is the box x1 y1 x2 y2, width wr; contacts, li and met1
# over it. cut: {side len} leaves a gap of len in the middle of side
# (top|bottom|left|right) in every layer (no closed loop).
proc ::silt::layout::mag::ring {tap x1 y1 x2 y2 wr {cut {}}} {
    set X1 [expr {$x1-$wr}]; set Y1 [expr {$y1-$wr}]
    set X2 [expr {$x2+$wr}]; set Y2 [expr {$y2+$wr}]
    set sides [list bottom [list $X1 $Y1 $X2 $y1] top [list $X1 $y2 $X2 $Y2] \
                    left [list $X1 $y1 $x1 $y2] right [list $x2 $y1 $X2 $y2]]
    set cont [dict get {psd psc nsd nsc mvpsd mvpsc} $tap]
    set pieces {}
    foreach {sd bx} $sides {
        lassign $bx a b c d
        if {[llength $cut] && [lindex $cut 0] eq $sd} {
            set h [expr {[lindex $cut 1]/2.0}]
            if {$sd in {top bottom}} {
                set m [expr {($a+$c)/2.0}]
                lappend pieces [list $a $b [expr {$m-$h}] $d] [list [expr {$m+$h}] $b $c $d]
            } else {
                set m [expr {($b+$d)/2.0}]
                lappend pieces [list $a $b $c [expr {$m-$h}]] [list $a [expr {$m+$h}] $c $d]
            }
        } else {
            lappend pieces $bx
        }
    }
    set in [expr {($wr-0.17)/2.0}]
    foreach p $pieces {
        lassign $p a b c d
        r $tap $a $b $c $d
        r li $a $b $c $d
        r m1 $a $b $c $d
    }
    # contacts: one strip along each piece, kept 0.3 um from piece ends so
    # strips of two sides never touch at corners (contact is squares-grid)
    foreach p $pieces {
        lassign $p a b c d
        if {$c - $a >= $d - $b} {
            set e1 [expr {$a+0.3}]; set e2 [expr {$c-0.3}]
            if {$e2 - $e1 < 0.17} continue
            r $cont $e1 [expr {$b+$in}] $e2 [expr {$d-$in}]
            r mcon $e1 [expr {$b+$in}] $e2 [expr {$d-$in}]
        } else {
            set e1 [expr {$b+0.3}]; set e2 [expr {$d-0.3}]
            if {$e2 - $e1 < 0.17} continue
            r $cont [expr {$a+$in}] $e1 [expr {$c-$in}] $e2
            r mcon [expr {$a+$in}] $e1 [expr {$c-$in}] $e2
        }
    }
    return [list $X1 $Y1 $X2 $Y2]
}

# --------------------------------------------------------------------
# mos -- fingered MOSFET, drawn from layers (not the kit generator).
#   type  nfetlvt | nfet | pfet     w finger width, l length, nf (even:
#   both outer S/D are sources).  ring_d: distance from the outermost
#   source diffusion to the ring's inner edge on the two source sides and
#   the bottom (Kojima refs/001 Fig. 1: D = 0.4 um); ring_top: distance on
#   the gate-strap side.  Routing: sources and drains on met1 stripes,
#   via1 to met2 buses (S low, D high) that run out over the ring on
#   both sides; gates strapped by a poly bar above the active, polycont,
#   li, mcon, met1 bar, via1 to a met2 gate bus.
#   Results: dict with the pin boxes (S D G B on met2/met1) and bbox.
proc ::silt::layout::mag::mos {type w l nf args} {
    set o [dict merge {ring_d 0.4 ring_top 1.4 ring_w 0.6 ring 1 bus_out 1.2 tie 0} $args]
    dict with o {}
    if {$nf % 2} { error "mos: nf must be even (outer diffusions are sources)" }
    set sd 0.29          ;# contacted S/D width: 0.17 licon + 2 x 0.06 to gate
    set pitch [expr {$sd + $l}]
    set xl [expr {$nf*$pitch + $sd}]
    set diff [expr {$type eq "pfet" ? "pdiff" : "ndiff"}]
    set dc   [expr {$type eq "pfet" ? "pdc" : "ndc"}]
    set tap  [expr {$type eq "pfet" ? "nsd" : "psd"}]
    r $diff 0 0 $xl $w
    # gates
    set ytop [expr {$w + $ring_top - 0.1}]
    set pb1 [expr {$w + 0.30}]; set pb2 [expr {$w + 0.80}]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$sd + $i*$pitch}]
        r poly $gx -0.13 [expr {$gx+$l}] $pb2
        r $type $gx 0 [expr {$gx+$l}] $w
    }
    # gate bar: poly, polycont strip, li, mcon, met1
    r poly 0 $pb1 $xl $pb2
    set c1 [expr {$pb1+0.165}]; set c2 [expr {$c1+0.17}]
    r pc 0.1 $c1 [expr {$xl-0.1}] $c2
    r li 0.05 [expr {$c1-0.08}] [expr {$xl-0.05}] [expr {$c2+0.08}]
    r mcon 0.1 $c1 [expr {$xl-0.1}] $c2
    r m1 0.05 [expr {$c1-0.08}] [expr {$xl-0.05}] [expr {$c2+0.08}]
    # S/D stripes
    set ys1 0.1; set ys2 [expr {min($w*0.4, $w-0.6)}]
    set yd1 [expr {max($w*0.6, 0.6)}]; set yd2 [expr {$w-0.1}]
    if {$ys2 < $ys1 + 0.5} { error "mos: w too small for two met2 buses (w >= 1.4)" }
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$i*$pitch + $sd/2.0}]
        r $dc [expr {$cx-0.085}] 0.06 [expr {$cx+0.085}] [expr {$w-0.06}]
        r li [expr {$cx-0.085}] -0.02 [expr {$cx+0.085}] [expr {$w+0.02}]
        r mcon [expr {$cx-0.085}] 0.06 [expr {$cx+0.085}] [expr {$w-0.06}]
        r m1 [expr {$cx-0.13}] 0.0 [expr {$cx+0.13}] $w
        if {$i % 2 == 0} {
            r via [expr {$cx-0.13}] $ys1 [expr {$cx+0.13}] $ys2
        } else {
            r via [expr {$cx-0.13}] $yd1 [expr {$cx+0.13}] $yd2
        }
    }
    set out [expr {$ring ? $ring_d + $ring_w + $bus_out : $bus_out}]
    r m2 [expr {-$out}] $ys1 [expr {$xl+$out}] $ys2
    r m2 [expr {-$out}] $yd1 [expr {$xl+$out}] $yd2
    # gate bus on met2 above the bar, out over the ring on both sides
    set gy1 [expr {$c1-0.08}]; set gy2 [expr {$c2+0.08}]
    r via 0.3 [expr {$c1-0.045}] [expr {$xl-0.3}] [expr {$c2+0.045}]
    r m1 0.05 [expr {$c1-0.06}] [expr {$xl-0.05}] [expr {$c2+0.06}]
    r m2 [expr {-$out}] [expr {$c1-0.06}] [expr {$xl+$out}] [expr {$c2+0.06}]
    set bb [list 0 0 $xl $w]
    if {$ring} {
        set bb [ring $tap [expr {-$ring_d}] [expr {-$ring_d}] [expr {$xl+$ring_d}] [expr {$w+$ring_top}] $ring_w]
    }
    if {$ring && $tie} {
        # tie the ring to the source bus where the met2 bus crosses it
        r via [expr {-$ring_d-$ring_w}] $ys1 [expr {-$ring_d}] $ys2
        r via [expr {$xl+$ring_d}] $ys1 [expr {$xl+$ring_d+$ring_w}] $ys2
    }
    if {$type eq "pfet"} {
        lassign $bb a b c d
        r nwell [expr {$a-0.2}] [expr {$b-0.2}] [expr {$c+0.2}] [expr {$d+0.2}]
    }
    return [dict create xl $xl w $w bbox $bb \
        S [list [expr {-$out}] $ys1 [expr {$xl+$out}] $ys2] \
        D [list [expr {-$out}] $yd1 [expr {$xl+$out}] $yd2] \
        G [list [expr {-$out}] [expr {$c1-0.06}] [expr {$xl+$out}] [expr {$c2+0.06}]]]
}

# --------------------------------------------------------------------
# diode -- striped junction diode with interdigitated taps.
#   type pdiode (sky130_fd_pr__diode_pd2nw_05v5: p+ in n-well, n-well taps =
#   cathode) | ndiode (diode_pw2nd_05v5: n+ in p-well, p-well taps = anode).
#   nfing fingers of wf x lf um; sp diode-to-tap spacing; wt tap stripe.
#   The fingers are joined on a met2 plate (terminal "dio"); the taps on
#   the met1 ring (terminal "tap").  Results: dict bbox, dio (met2 box).
proc ::silt::layout::mag::diode {type wf lf nfing args} {
    set o [dict merge {sp 0.5 wt 0.6 ring_w 0.6} $args]
    dict with o {}
    # mvndiode: diode_pw2nd_11v0 (thick-oxide n+ in p-well, Magic adds the
    # HV marks, hvi and hvntm, in its GDS output), mvpsd p-well taps
    lassign [dict get {pdiode {nsd pdic nsc} ndiode {psd ndic psc} mvndiode {mvpsd mvndic mvpsc}} $type] tap dcon tcon
    set W [expr {$nfing*$wf + ($nfing-1)*(2*$sp+$wt) + 2*$sp}]
    set H [expr {$lf + 2*$sp}]
    set x $sp
    for {set i 0} {$i < $nfing} {incr i} {
        set xa $x; set xb [expr {$x+$wf}]
        r $type $xa $sp $xb [expr {$sp+$lf}]
        # contact stripes every 0.6 um (0.17 cut strip, li/met1 over all)
        set nc [expr {max(1, int(floor(($wf-0.24+0.43)/0.6)))}]
        set pitch [expr {$nc > 1 ? ($wf-0.24-0.17)/($nc-1) : 0}]
        for {set k 0} {$k < $nc} {incr k} {
            set cx [expr {$nc > 1 ? $xa+0.12+$k*$pitch : ($xa+$xb)/2.0-0.085}]
            r $dcon $cx [expr {$sp+0.12}] [expr {$cx+0.17}] [expr {$sp+$lf-0.12}]
            r mcon $cx [expr {$sp+0.12}] [expr {$cx+0.17}] [expr {$sp+$lf-0.12}]
        }
        r li [expr {$xa+0.04}] [expr {$sp+0.04}] [expr {$xb-0.04}] [expr {$sp+$lf-0.04}]
        r m1 [expr {$xa+0.04}] [expr {$sp+0.04}] [expr {$xb-0.04}] [expr {$sp+$lf-0.04}]
        r via [expr {$xa+0.2}] [expr {$sp+0.2}] [expr {$xb-0.2}] [expr {$sp+$lf-0.2}]
        set x [expr {$xb + $sp}]
        if {$i < $nfing-1} {
            # tap stripe, joined to the ring's top and bottom
            r $tap $x 0 [expr {$x+$wt}] $H
            r li $x 0 [expr {$x+$wt}] $H
            r m1 $x 0 [expr {$x+$wt}] $H
            set cx [expr {$x+($wt-0.17)/2.0}]
            r $tcon $cx 0.3 [expr {$cx+0.17}] [expr {$H-0.3}]
            r mcon $cx 0.3 [expr {$cx+0.17}] [expr {$H-0.3}]
            set x [expr {$x+$wt+$sp}]
        }
    }
    set bb [ring $tap 0 0 $W $H $ring_w]
    r m2 0 0 $W $H
    if {$type eq "pdiode"} {
        lassign $bb a b c d
        r nwell [expr {$a-0.2}] [expr {$b-0.2}] [expr {$c+0.2}] [expr {$d+0.2}]
    }
    return [dict create bbox $bb dio [list 0 0 $W $H] W $W H $H \
        area [expr {$nfing*$wf*$lf}] perim [expr {$nfing*2*($wf+$lf)}]]
}

# --------------------------------------------------------------------
# esd_diode -- a pad diode laid out for the 1.33 A pulse: the fingers and
# tap stripes of `diode', each stripe strapped along its whole length
# (via1, via2) by a met2+met3 strip, the strips interdigitated as two combs
# that end on two met2-met4 bars outside the tap ring: the finger bar (dio:
# anode of pdiode, cathode of ndiode) on side `dio_side' (top|bottom), the
# tap bar on the other. The current of each stripe then leaves vertically
# through its strip instead of along 0.6 um of met1 (issue 12: ~1.1 A/um).
#   net_dio net_tap  net names for the route records (check_esd_metal)
# Every strip and bar is recorded with the share of the pulse it carries at
# its worst point, from the junction edge it collects (P = the drawn
# junction perimeter): finger strip 1/nfing, inner tap strip 2 lf / P,
# ring-side strip (lf + nfing wf) / P, ring top/bottom (met1) wf / P, bar 1.
# Results: dict bbox (with bars), ring (tap ring box), dio, tap (bar boxes), W H area perim.
proc ::silt::layout::mag::esd_diode {type wf lf nfing args} {
    set o [dict merge {sp 0.5 wt 1.2 ring_w 1.2 hb 5.0 gap 1.0 dio_side top net_dio PAD net_tap VDD} $args]
    dict with o {}
    variable oy
    # mvndiode: diode_pw2nd_11v0 (thick-oxide n+ in p-well, Magic adds the
    # HV marks, hvi and hvntm, in its GDS output), mvpsd p-well taps
    lassign [dict get {pdiode {nsd pdic nsc} ndiode {psd ndic psc} mvndiode {mvpsd mvndic mvpsc}} $type] tap dcon tcon
    set W [expr {$nfing*$wf + ($nfing-1)*(2*$sp+$wt) + 2*$sp}]
    set H [expr {$lf + 2*$sp}]
    set rw $ring_w
    set P [expr {$nfing*2.0*($wf+$lf)}]
    # y of the drawing for dio_side top; mirrored about H/2 for bottom
    set fl [expr {$dio_side eq "bottom"}]
    set Y [list apply {{fl H y} { expr {$fl ? $H - $y : $y} }} $fl $H]
    set ytop [expr {$H + $rw + $gap}]          ;# finger bar from here up
    set ybot [expr {-$rw - $gap}]              ;# tap bar from here down
    set x $sp
    set fingers {}
    for {set i 0} {$i < $nfing} {incr i} {
        set xa $x; set xb [expr {$x+$wf}]
        r $type $xa [{*}$Y $sp] $xb [{*}$Y [expr {$sp+$lf}]]
        set nc [expr {max(1, int(floor(($wf-0.24+0.43)/0.6)))}]
        set pitch [expr {$nc > 1 ? ($wf-0.24-0.17)/($nc-1) : 0}]
        for {set k 0} {$k < $nc} {incr k} {
            set cx [expr {$nc > 1 ? $xa+0.12+$k*$pitch : ($xa+$xb)/2.0-0.085}]
            r $dcon $cx [{*}$Y [expr {$sp+0.12}]] [expr {$cx+0.17}] [{*}$Y [expr {$sp+$lf-0.12}]]
            r mcon $cx [{*}$Y [expr {$sp+0.12}]] [expr {$cx+0.17}] [{*}$Y [expr {$sp+$lf-0.12}]]
        }
        r li [expr {$xa+0.04}] [{*}$Y [expr {$sp+0.04}]] [expr {$xb-0.04}] [{*}$Y [expr {$sp+$lf-0.04}]]
        r m1 [expr {$xa+0.04}] [{*}$Y [expr {$sp+0.04}]] [expr {$xb-0.04}] [{*}$Y [expr {$sp+$lf-0.04}]]
        r via [expr {$xa+0.2}] [{*}$Y [expr {$sp+0.2}]] [expr {$xb-0.2}] [{*}$Y [expr {$sp+$lf-0.2}]]
        # finger strip: met2+met3 from the finger up to the finger bar
        set sx1 [expr {$xa+0.04}]; set sx2 [expr {$xb-0.04}]
        stack 2 3 [expr {$sx1+0.2}] [{*}$Y [expr {$sp+0.24}]] [expr {$sx2-0.2}] [{*}$Y [expr {$ytop+0.5}]]
        recw $net_dio - - {m2 m3} $sx1 [{*}$Y [expr {$sp+0.04}]] $sx2 [{*}$Y [expr {$ytop+0.7}]] v [expr {1.0/$nfing}] dist
        set x [expr {$xb + $sp}]
        if {$i < $nfing-1} {
            r $tap $x 0 [expr {$x+$wt}] $H
            r li $x 0 [expr {$x+$wt}] $H
            r m1 $x 0 [expr {$x+$wt}] $H
            set cx [expr {$x+($wt-0.17)/2.0}]
            r $tcon $cx 0.3 [expr {$cx+0.17}] [expr {$H-0.3}]
            r mcon $cx 0.3 [expr {$cx+0.17}] [expr {$H-0.3}]
            # tap strip: via1 along the stripe and across the ring, met2+met3
            # down to the tap bar
            r via [expr {$x+0.2}] [{*}$Y [expr {-$rw+0.2}]] [expr {$x+$wt-0.2}] [{*}$Y [expr {$H-0.2}]]
            stack 2 3 [expr {$x+0.2}] [{*}$Y [expr {$ybot-0.5}]] [expr {$x+$wt-0.2}] [{*}$Y [expr {$H-0.2}]]
            recw $net_tap - - {m1 m2 m3} $x [{*}$Y 0] [expr {$x+$wt}] [{*}$Y $H] v [expr {2.0*$lf/$P}] dist
            recw $net_tap - - {m2 m3} $x [{*}$Y [expr {$ybot-0.7}]] [expr {$x+$wt}] [{*}$Y 0] v [expr {2.0*$lf/$P}] end
            set x [expr {$x+$wt+$sp}]
        }
    }
    set bb [ring $tap 0 0 $W $H $rw]
    # ring sides: via1 along them, met2+met3 strips down to the tap bar
    foreach {a c} [list [expr {-$rw}] 0 $W [expr {$W+$rw}]] {
        r via [expr {$a+0.2}] [{*}$Y [expr {-$rw+0.2}]] [expr {$c-0.2}] [{*}$Y [expr {$H+$rw-0.2}]]
        stack 2 3 [expr {$a+0.2}] [{*}$Y [expr {$ybot-0.5}]] [expr {$c-0.2}] [{*}$Y [expr {$H+$rw-0.2}]]
        recw $net_tap - - {m1 m2 m3} $a [{*}$Y [expr {$ybot-0.7}]] $c [{*}$Y [expr {$H+$rw}]] v [expr {($lf+$nfing*$wf)/$P}] end
    }
    # ring top and bottom: met1 only, each finger end's current
    foreach {b d} [list [expr {-$rw}] 0 $H [expr {$H+$rw}]] {
        recw $net_tap - - {m1} 0 [{*}$Y $b] $W [{*}$Y $d] h [expr {$wf/$P}] dist
    }
    # bars (met2-met4), full width of the ring
    set X1 [expr {-$rw}]; set X2 [expr {$W+$rw}]
    set db [list $X1 [{*}$Y $ytop] $X2 [{*}$Y [expr {$ytop+$hb}]]]
    set tb [list $X1 [{*}$Y [expr {$ybot-$hb}]] $X2 [{*}$Y $ybot]]
    foreach {bx net} [list $db $net_dio $tb $net_tap] {
        lassign $bx a b c d
        stack 2 4 [expr {$a+0.2}] [expr {min($b,$d)+0.2}] [expr {$c-0.2}] [expr {max($b,$d)-0.2}]
        recw $net - - {m2 m3 m4} $a $b $c $d h 1.0 end
    }
    if {$type eq "pdiode"} {
        lassign $bb a b c d
        r nwell [expr {$a-0.2}] [expr {$b-0.2}] [expr {$c+0.2}] [expr {$d+0.2}]
    }
    set nb [list [expr {-$rw}] [expr {min([lindex $db 1],[lindex $db 3],[lindex $tb 1],[lindex $tb 3])}] \
                 [expr {$W+$rw}] [expr {max([lindex $db 1],[lindex $db 3],[lindex $tb 1],[lindex $tb 3])}]]
    set norm {}
    foreach bx [list $db $tb] {
        lassign $bx a b c d
        lappend norm [list $a [expr {min($b,$d)}] $c [expr {max($b,$d)}]]
    }
    return [dict create bbox $nb ring $bb dio [lindex $norm 0] tap [lindex $norm 1] W $W H $H \
        area [expr {$nfing*$wf*$lf}] perim $P]
}
# recw -- record a wire drawn by a generator (coordinates local, like r)
proc ::silt::layout::mag::recw {net a b layers x1 y1 x2 y2 dir share mode} {
    variable routes
    lappend routes [list wire $net $a $b [lsort $layers] {*}[_abs $x1 $y1 $x2 $y2] $dir $share $mode]
}

# --------------------------------------------------------------------
# dnw_pocket -- deep n-well under the box x1 y1 x2 y2 (the isolated p-well
# where devices go), its n-well ring (overlapping the DNW edge by more than
# the kit's 0.4 um outside / 1.03 um inside, nwell.5a) and n+ taps on met1
# all round (nwell.4).  Results: dict dnw, nwring (outer box), tap ring box.
proc ::silt::layout::mag::dnw_pocket {x1 y1 x2 y2 args} {
    set o [dict merge {clear 1.5 nw_in 2.2 nw_out 0.6 tap_w 0.6} $args]
    dict with o {}
    # DNW edge at `clear + nw_in' outside the p-well box
    set D1 [expr {$x1-$clear-$nw_in}]; set E1 [expr {$y1-$clear-$nw_in}]
    set D2 [expr {$x2+$clear+$nw_in}]; set E2 [expr {$y2+$clear+$nw_in}]
    r dnwell $D1 $E1 $D2 $E2
    set ix1 [expr {$x1-$clear}]; set iy1 [expr {$y1-$clear}]
    set ix2 [expr {$x2+$clear}]; set iy2 [expr {$y2+$clear}]
    set ox1 [expr {$D1-$nw_out}]; set oy1 [expr {$E1-$nw_out}]
    set ox2 [expr {$D2+$nw_out}]; set oy2 [expr {$E2+$nw_out}]
    r nwell $ox1 $oy1 $ox2 $iy1
    r nwell $ox1 $iy2 $ox2 $oy2
    r nwell $ox1 $iy1 $ix1 $iy2
    r nwell $ix2 $iy1 $ox2 $iy2
    # n+ tap ring centred in the n-well ring
    set m [expr {($nw_in+$nw_out-$tap_w)/2.0}]
    set tb [ring nsd [expr {$ox1+$m+$tap_w}] [expr {$oy1+$m+$tap_w}] [expr {$ox2-$m-$tap_w}] [expr {$oy2-$m-$tap_w}] $tap_w]
    return [dict create dnw [list $D1 $E1 $D2 $E2] nwring [list $ox1 $oy1 $ox2 $oy2] tap $tb]
}

# --------------------------------------------------------------------
# mim -- cap_mim_m3_1 of w x l um: met3 bottom plate (enclosure e), capm,
# mimcc cuts, met4 top plate. Results: dict bot (met3 box), top (met4 box).
proc ::silt::layout::mag::mim {w l args} {
    set o [dict merge {e 1.0} $args]
    dict with o {}
    r m3 [expr {-$e}] [expr {-$e}] [expr {$w+$e}] [expr {$l+$e}]
    r mimcap 0 0 $w $l
    r mimcc 0.5 0.5 [expr {$w-0.5}] [expr {$l-0.5}]
    r m4 0.3 0.3 [expr {$w-0.3}] [expr {$l-0.3}]
    return [dict create bot [list [expr {-$e}] [expr {-$e}] [expr {$w+$e}] [expr {$l+$e}]] \
        top [list 0.3 0.3 [expr {$w-0.3}] [expr {$l-0.3}]]]
}

# --------------------------------------------------------------------
# xres -- sky130_fd_pr__res_xhigh_po_0p35 of body length l (Magic extracts
# l = drawn + 0.16): xpc heads of hl um with li, mcon, met1 at both ends.
# Vertical, body from y=0 to y=l.  Results: dict a (bottom met1), b (top).
proc ::silt::layout::mag::xres {l args} {
    set o [dict merge {w 0.35 hl 2.16} $args]
    dict with o {}
    # the kit generator paints p-well under the body; extraction needs it
    r pwell -0.2 [expr {-$hl-0.2}] [expr {$w+0.2}] [expr {$l+$hl+0.2}]
    r xpc 0 [expr {-$hl}] $w 0
    r xres 0 0 $w $l
    r xpc 0 $l $w [expr {$l+$hl}]
    foreach {ya yb} [list [expr {-$hl}] 0 $l [expr {$l+$hl}]] {
        r li 0 [expr {$ya+0.05}] $w [expr {$yb-0.05}]
        r mcon 0.09 [expr {$ya+0.2}] [expr {$w-0.09}] [expr {$yb-0.2}]
        r m1 0.03 [expr {$ya+0.1}] [expr {$w-0.03}] [expr {$yb-0.1}]
    }
    return [dict create a [list 0.03 [expr {-$hl+0.1}] [expr {$w-0.03}] -0.1] \
        b [list 0.03 [expr {$l+0.1}] [expr {$w-0.03}] [expr {$l+$hl-0.1}]]]
}

# ====================================================================
# Part 2: rule checks on a .mag (plain tclsh)
# ====================================================================

# canonical .mag layer names of the aliases used here (Magic writes the
# first name of each type in the tech file's types section)
namespace eval ::silt::layout {
    variable canon {
        nfetlvt nmoslvt nfet nmos pfet pmos ndiff ndiff ndc ndiffc
        psd psubdiff psc psubdiffcont nsd nsubdiff nsc nsubdiffcont
        li locali m1 metal1 m5 metal5 rm5 rm5 dnw dnwell nw nwell
        pdiode pdiode ndiode ndiode pdic pdiodec ndic ndiodec mim mimcap
        mvpsd mvpsubdiff mvpsc mvpsubdiffcont mvndiode mvndiode mvndic mvndiodec
    }
    variable ignore {checkpaint error_p error_s error_ps properties labels end}
}

# read_mag -- flatten a .mag and its subcells (.mag files in the same folder).
#   Results: list of {layer x1 y1 x2 y2 path} in um; path = "cell/inst/..."
#   Cells not found are listed in the result's last element as
#   {MISSING cell ...} so a check can refuse to pass on a partial read.
proc ::silt::layout::read_mag {file} {
    variable _missing {}
    set out [_read $file {1 0 0 0 1 0} [file rootname [file tail $file]]]
    return $out
}
proc ::silt::layout::_read {file T path} {
    variable ignore; variable _missing
    if {![file exists $file]} { lappend _missing $file; return {} }
    set h [open $file]; set t [read $h]; close $h
    set unit 0.01
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)} $t -> a b]} { set unit [expr {0.01*$a/$b}] }
    lassign $T ta tb tc td te tf
    set out {}
    set layer ""
    set lines [split $t \n]
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set ln [lindex $lines $i]
        if {[regexp {^<< (\S+) >>} $ln -> layer]} { continue }
        if {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $ln -> x1 y1 x2 y2]} {
            if {$layer in $ignore} continue
            set p1 [_xf $T [expr {$x1*$unit}] [expr {$y1*$unit}]]
            set p2 [_xf $T [expr {$x2*$unit}] [expr {$y2*$unit}]]
            lassign $p1 a b; lassign $p2 c d
            lappend out [list $layer [expr {min($a,$c)}] [expr {min($b,$d)}] \
                [expr {max($a,$c)}] [expr {max($b,$d)}] $path]
            continue
        }
        if {[regexp {^use\s+(\S+)\s+(\S+)} $ln -> cell inst]} {
            set tr {1 0 0 0 1 0}
            for {set j [expr {$i+1}]} {$j < $n} {incr j} {
                set l2 [lindex $lines $j]
                if {[regexp {^transform\s+(.*)$} $l2 -> v]} {
                    lassign $v a b c d e f
                    # child matrix applied first, then this transform (um offsets)
                    set tr [list $a $b [expr {$c*$unit}] $d $e [expr {$f*$unit}]]
                }
                if {[regexp {^(use|<<)} $l2]} break
            }
            # compose: parent T after child tr
            lassign $tr a b c d e f
            set C [list [expr {$ta*$a+$tb*$d}] [expr {$ta*$b+$tb*$e}] [expr {$ta*$c+$tb*$f+$tc}] \
                        [expr {$td*$a+$te*$d}] [expr {$td*$b+$te*$e}] [expr {$td*$c+$te*$f+$tf}]]
            set cf [file join [file dirname $file] $cell.mag]
            lappend out {*}[_read $cf $C $path/$inst:$cell]
        }
    }
    return $out
}
proc ::silt::layout::_xf {T x y} {
    lassign $T a b c d e f
    return [list [expr {$a*$x+$b*$y+$c}] [expr {$d*$x+$e*$y+$f}]]
}

# bbox -- bounding box (um) of every drawn layer of a .mag (with subcells)
proc ::silt::layout::bbox {file} {
    set R [read_mag $file]
    if {![llength $R]} { error "bbox: nothing read from $file" }
    set x1 1e99; set y1 1e99; set x2 -1e99; set y2 -1e99
    foreach r $R {
        lassign $r l a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]]
}

proc ::silt::layout::_sel {R layers {pathpat *}} {
    variable canon
    set want {}
    foreach l $layers { lappend want [expr {[dict exists $canon $l] ? [dict get $canon $l] : $l}] }
    set out {}
    foreach r $R {
        if {[lindex $r 0] in $want && [string match $pathpat [lindex $r 5]]} { lappend out $r }
    }
    return $out
}
proc ::silt::layout::_bb {rs} {
    if {![llength $rs]} { return {} }
    set x1 1e99; set y1 1e99; set x2 -1e99; set y2 -1e99
    foreach r $rs {
        lassign $r l a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}
proc ::silt::layout::_res {name value limit unit verdict detail} {
    return [dict create name $name value $value limit $limit unit $unit verdict $verdict detail $detail]
}
# fmt -- one line: name: measured value, limit, PASS/FAIL (detail)
proc ::silt::layout::fmt {c} {
    dict with c {}
    return [format "%-18s measured %-10s limit %-12s %s  (%s)" $name "$value $unit" $limit $verdict $detail]
}

# check_ring -- ground ring to the outermost source of the LNA device
# (the nfet_01v8_lvt: the only lvt nfet in the cell). Measured on both
# source sides (the fingers run along x, outer diffusions are sources):
# distance from the outer diffusion edge to the nearest p+ tap facing it;
# value = the larger of the two. Limit 1.0 um (Kojima refs/001 Fig. 1:
# D = 0.4 um good, 50 um bad; see handout).
proc ::silt::layout::check_ring {R} {
    variable limits
    set lim [dict get $limits ring_dist_um]
    set g [_bb [_sel $R {nfetlvt}]]
    if {$g eq ""} { return [_res ring_dist {} "<= $lim" um FAIL "no nfet_01v8_lvt in the cell"] }
    lassign $g gx1 gy1 gx2 gy2
    set act [_bb [concat [_sel $R {nfetlvt}] [lmap r [_sel $R {ndiff ndc}] {
        lassign $r l a b c d
        expr {($c >= $gx1-0.6 && $a <= $gx2+0.6 && $d > $gy1 && $b < $gy2) ? $r : [continue]}
    }]]]
    lassign $act ax1 ay1 ax2 ay2
    set dl 1e99; set dr 1e99
    foreach r [_sel $R {psd psc}] {
        lassign $r l a b c d
        if {$d <= $ay1 || $b >= $ay2} continue
        if {$c <= $ax1} { set dl [expr {min($dl, $ax1-$c)}] }
        if {$a >= $ax2} { set dr [expr {min($dr, $a-$ax2)}] }
    }
    set v [expr {max($dl,$dr)}]
    if {$v > 1e90} {
        return [_res ring_dist inf "<= $lim" um FAIL "no p+ tap facing the outermost sources"]
    }
    set v [format %.3f $v]
    return [_res ring_dist $v "<= $lim" um [expr {$v <= $lim ? "PASS" : "FAIL"}] \
        [format "left %.3f right %.3f um, active %.2f..%.2f" $dl $dr $ax1 $ax2]]
}

# spiral instances: paths ending in ":spiral_n..."
proc ::silt::layout::_spirals {R} {
    set p {}
    foreach r $R {
        if {[regexp {:spiral_n[^/]*$} [lindex $r 5]]} { lappend p [lindex $r 5] }
    }
    return [lsort -unique $p]
}
# ring geometry of one spiral instance: ring bbox, inner box
proc ::silt::layout::_ring {R path} {
    set ring [_sel $R {psd psc} $path]
    if {![llength $ring]} { return {} }
    lassign [_bb $ring] X1 Y1 X2 Y2
    # inner edge of each side: the innermost edge of the tap/contact tiles
    # lying within 5 um of that outer edge (Magic splits the side into tiles)
    set ix1 -1e99; set iy1 -1e99; set ix2 1e99; set iy2 1e99
    foreach r $ring {
        lassign $r l a b c d
        if {$a < $X1+5 && ($d-$b) > ($c-$a)} { set ix1 [expr {max($ix1,$c)}] }
        if {$c > $X2-5 && ($d-$b) > ($c-$a)} { set ix2 [expr {min($ix2,$a)}] }
        if {$b < $Y1+5 && ($c-$a) > ($d-$b)} { set iy1 [expr {max($iy1,$d)}] }
        if {$d > $Y2-5 && ($c-$a) > ($d-$b)} { set iy2 [expr {min($iy2,$b)}] }
    }
    return [list [list $X1 $Y1 $X2 $Y2] [list $ix1 $iy1 $ix2 $iy2]]
}

# check_spiral_gap -- spiral to guard-ring gap, every side (Kojima Table 1:
# 2-20 um). Leads (metal5 that crosses the ring's inner edge) are excluded.
proc ::silt::layout::check_spiral_gap {R} {
    variable limits
    set lo [dict get $limits spiral_gap_lo]; set hi [dict get $limits spiral_gap_hi]
    set sps [_spirals $R]
    if {![llength $sps]} { return [_res spiral_gap {} "$lo..$hi" um FAIL "no spiral_n* cell"] }
    set worst {}; set det {}
    foreach p $sps {
        set rg [_ring $R $p]
        if {$rg eq ""} { return [_res spiral_gap inf "$lo..$hi" um FAIL "$p: no guard ring (p+ tap)"] }
        lassign [lindex $rg 1] ix1 iy1 ix2 iy2
        set mx1 1e99; set my1 1e99; set mx2 -1e99; set my2 -1e99
        foreach r [_sel $R {m5 rm5} $p] {
            lassign $r l a b c d
            if {$a <= $ix1 || $c >= $ix2 || $b <= $iy1 || $d >= $iy2} continue
            set mx1 [expr {min($mx1,$a)}]; set my1 [expr {min($my1,$b)}]
            set mx2 [expr {max($mx2,$c)}]; set my2 [expr {max($my2,$d)}]
        }
        set g [list [expr {$mx1-$ix1}] [expr {$my1-$iy1}] [expr {$ix2-$mx2}] [expr {$iy2-$my2}]]
        set gmin [tcl::mathfunc::min {*}$g]; set gmax [tcl::mathfunc::max {*}$g]
        lappend det [format "%s: left %.2f bottom %.2f right %.2f top %.2f" [lindex [split $p :] end] {*}$g]
        foreach v [list $gmin $gmax] {
            if {$worst eq "" || abs($v - ($lo+$hi)/2.0) > abs($worst - ($lo+$hi)/2.0)} { set worst $v }
        }
        set bad [expr {$gmin < $lo || $gmax > $hi}]
        if {$bad} { set worst [expr {$gmin < $lo ? $gmin : $gmax}] }
    }
    set worst [format %.3f $worst]
    return [_res spiral_gap $worst "$lo..$hi" um [expr {$worst >= $lo && $worst <= $hi ? "PASS" : "FAIL"}] [join $det "; "]]
}

# check_spiral_cut -- the guard ring must not close a loop in any of its
# conducting layers (p+ tap, li, met1): value = the smallest, over layers,
# of the largest gap along the ring. Limit >= 2 um (Kojima Fig. 7: 4 um cut).
proc ::silt::layout::check_spiral_cut {R} {
    variable limits
    set lim [dict get $limits spiral_cut_um]
    set sps [_spirals $R]
    if {![llength $sps]} { return [_res spiral_cut {} ">= $lim" um FAIL "no spiral_n* cell"] }
    set worst 1e99; set det {}
    foreach p $sps {
        set rg [_ring $R $p]
        if {$rg eq ""} { set worst 0; lappend det "no ring"; continue }
        lassign [lindex $rg 0] X1 Y1 X2 Y2
        lassign [lindex $rg 1] ix1 iy1 ix2 iy2
        set best 1e99
        foreach lay {psd li m1} {
            set rs [_sel $R [list $lay [expr {$lay eq "psd" ? "psc" : $lay}]] $p]
            # the four side bands; gap = uncovered length along each band
            set lg 0.0
            foreach side {bottom top left right} {
                set iv {}
                foreach r $rs {
                    lassign $r l a b c d
                    switch $side {
                        bottom { if {$b < $iy1 && $d > $Y1} { lappend iv [list $a $c] } }
                        top    { if {$d > $iy2 && $b < $Y2} { lappend iv [list $a $c] } }
                        left   { if {$a < $ix1 && $c > $X1} { lappend iv [list $b $d] } }
                        right  { if {$c > $ix2 && $a < $X2} { lappend iv [list $b $d] } }
                    }
                }
                set span [expr {$side in {bottom top} ? [list $X1 $X2] : [list $Y1 $Y2]}]
                set pos [lindex $span 0]
                foreach i [lsort -real -index 0 $iv] {
                    lassign $i s e
                    if {$s > $pos} { set lg [expr {max($lg, $s-$pos)}] }
                    set pos [expr {max($pos,$e)}]
                }
                if {$pos < [lindex $span 1]} { set lg [expr {max($lg, [lindex $span 1]-$pos)}] }
            }
            lappend det [format "%s %.2f" $lay $lg]
            set best [expr {min($best,$lg)}]
        }
        set worst [expr {min($worst,$best)}]
    }
    set worst [format %.3f $worst]
    return [_res spiral_cut $worst ">= $lim" um [expr {$worst >= $lim ? "PASS" : "FAIL"}] "largest gap per layer: [join $det {, }]"]
}

# kit values for the deep n-well enclosure, read from the Magic tech file:
# nwell overlap inside DNW (nwell.5a message), n+ diff/diode spacing to nwell.
proc ::silt::layout::kit_dnw {} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set f [file join $pdk sky130A libs.tech magic sky130A.tech]
    set h [open $f]; set t [read $h]; close $h
    if {![regexp {< ([0-9.]+)um outside, ([0-9.]+)um inside \(nwell\.5a} $t -> out in]} {
        error "kit_dnw: nwell.5a not found in $f"
    }
    if {![regexp {spacing \*ndiff,\*ndiode,nfet allnwell (\d+)} $t -> sp]} {
        error "kit_dnw: ndiode-to-nwell spacing not found in $f"
    }
    # drc section units: nm (scalefactor 10 nanometers -> value/1000 um)
    return [dict create nw_out $out nw_in $in ndiode_nwell [expr {$sp/1000.0}]]
}

# check_dnw -- Dn1 (ndiode) and the tank MIM (the mimcap nearest to it)
# inside deep n-well. Dn1's limit: the kit's nwell.5a inner overlap plus
# the ndiode-to-nwell spacing (1.03 + 0.34 = 1.37 um in sky130A);
# MIM: inside the DNW (>= 0).
proc ::silt::layout::check_dnw {R} {
    set k [kit_dnw]
    set lim [expr {[dict get $k nw_in] + [dict get $k ndiode_nwell]}]
    set dn [_bb [_sel $R {ndiode ndic mvndiode mvndic}]]
    if {$dn eq ""} { return [list [_res dnw_dn1 {} ">= $lim" um FAIL "no pw2nd diode"]] }
    set dnw [_sel $R {dnw}]
    set encl -1e99; set box {}
    foreach r $dnw {
        lassign $r l a b c d
        lassign $dn x1 y1 x2 y2
        if {$x1 >= $a && $x2 <= $c && $y1 >= $b && $y2 <= $d} {
            set e [expr {min($x1-$a, $y1-$b, $c-$x2, $d-$y2)}]
            if {$e > $encl} { set encl $e; set box [lrange $r 1 4] }
        }
    }
    set out {}
    if {$box eq ""} {
        lappend out [_res dnw_dn1 none ">= $lim" um FAIL "Dn1 not inside any deep n-well"]
    } else {
        set e [format %.3f $encl]
        lappend out [_res dnw_dn1 $e ">= $lim" um [expr {$e >= $lim ? "PASS" : "FAIL"}] \
            "kit: nwell.5a inner overlap [dict get $k nw_in] + ndiode-nwell [dict get $k ndiode_nwell]"]
    }
    # the tank MIM: mimcap rects nearest to Dn1
    lassign $dn x1 y1 x2 y2
    set cx [expr {($x1+$x2)/2.0}]; set cy [expr {($y1+$y2)/2.0}]
    set best {}; set bd 1e99
    foreach r [_sel $R {mim}] {
        lassign $r l a b c d
        set dd [expr {hypot(($a+$c)/2.0-$cx, ($b+$d)/2.0-$cy)}]
        if {$dd < $bd} { set bd $dd; set best [lrange $r 1 4] }
    }
    if {$best eq ""} {
        lappend out [_res dnw_tank_mim none ">= 0" um FAIL "no MIM"]
    } else {
        lassign $best x1 y1 x2 y2
        set encl -1e99
        foreach r $dnw {
            lassign $r l a b c d
            set e [expr {min($x1-$a, $y1-$b, $c-$x2, $d-$y2)}]
            set encl [expr {max($encl,$e)}]
        }
        if {$encl < -1e90} {
            lappend out [_res dnw_tank_mim none ">= 0" um FAIL "no deep n-well"]
        } else {
            set e [format %.3f $encl]
            lappend out [_res dnw_tank_mim $e ">= 0" um [expr {$e >= 0 ? "PASS" : "FAIL"}] "tank MIM inside the DNW pocket"]
        }
    }
    return $out
}

# perimeter (um) of the union of non-overlapping rectangles (Magic tiles)
proc ::silt::layout::_perim {rs} {
    set p 0.0
    foreach r $rs { lassign $r l a b c d; set p [expr {$p + 2*($c-$a) + 2*($d-$b)}] }
    set n [llength $rs]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rs $i] l a b c d
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $rs $j] l2 e f g h
            if {abs($c-$e) < 1e-9 || abs($g-$a) < 1e-9} {
                set ov [expr {min($d,$h) - max($b,$f)}]
                if {$ov > 0} { set p [expr {$p - 2*$ov}] }
            }
            if {abs($d-$f) < 1e-9 || abs($h-$b) < 1e-9} {
                set ov [expr {min($c,$g) - max($a,$e)}]
                if {$ov > 0} { set p [expr {$p - 2*$ov}] }
            }
        }
    }
    return $p
}

# check_diode_width -- current per um of drawn junction perimeter of Dp1
# (pd2nw) and Dn1 (pw2nd) under the milestone-1 pulse (1.33 A, all of it in
# one diode in PS/ND or PD/NS). Limit 10 mA/um (handout).
proc ::silt::layout::check_diode_width {R} {
    variable limits
    set lim [dict get $limits diode_ma_per_um]
    set ia [dict get $limits pulse_a]
    set out {}
    foreach {nm lays} {diode_width_dp1 {pdiode pdic} diode_width_dn1 {ndiode ndic mvndiode mvndic}} {
        set rs [_sel $R $lays]
        if {![llength $rs]} { lappend out [_res $nm {} "<= $lim" mA/um FAIL "no diode"]; continue }
        set p [_perim $rs]
        set a 0.0
        foreach r $rs { lassign $r l x1 y1 x2 y2; set a [expr {$a + ($x2-$x1)*($y2-$y1)}] }
        set v [format %.2f [expr {$ia*1e3/$p}]]
        lappend out [_res $nm $v "<= $lim" mA/um [expr {$v <= $lim ? "PASS" : "FAIL"}] \
            [format "perimeter %.1f um, area %.1f um2, %.2f A" $p $a $ia]]
    }
    return $out
}

# check_all -- every check on a .mag; Results: list of check dicts
proc ::silt::layout::check_all {file} {
    variable _missing
    set R [read_mag $file]
    set out [list [check_ring $R] [check_spiral_gap $R] [check_spiral_cut $R]]
    lappend out {*}[check_dnw $R] {*}[check_diode_width $R]
    # the ESD-path shapes the drawing recorded (routes.tcl beside the .mag)
    set rf [file join [file dirname $file] routes.tcl]
    lappend out [check_esd_metal $R [expr {[file exists $rf] ? [read_routes $rf] : {}}]]
    if {[llength $_missing]} {
        lappend out [_res mag_read [llength $_missing] "0 missing" cells FAIL "missing: $_missing"]
    }
    return $out
}

# --------------------------------------------------------------------
# dnw_junctions -- the deep n-well junctions Magic's sky130 extraction does
# not write (lab 5 flow step "junctions"): for every dnwell rectangle of a
# .mag (with subcells)
#   ps2dn: DNW / p-substrate, area and perimeter of the DNW rectangle;
#   pw2dn: isolated p-well / DNW, the part of the DNW not covered by n-well:
#          the hole of its n-well ring, found as the largest box around the
#          DNW centre free of n-well (rectangular pockets, as dnw_pocket draws).
# Results: list of dicts {kind area perim box} (um2, um, um).
proc ::silt::layout::dnw_junctions {file} {
    set R [read_mag $file]
    set out {}
    set nw [_sel $R {nw}]
    foreach d [_sel $R {dnw}] {
        lassign $d l a b c e
        lappend out [dict create kind ps2dn area [expr {($c-$a)*($e-$b)}] \
            perim [expr {2.0*(($c-$a)+($e-$b))}] box [list $a $b $c $e]]
        set cx [expr {($a+$c)/2.0}]; set cy [expr {($b+$e)/2.0}]
        set x1 $a; set y1 $b; set x2 $c; set y2 $e
        foreach r $nw {
            lassign $r - p q s t
            if {$s <= $a || $p >= $c || $t <= $b || $q >= $e} continue
            if {$q <= $cy && $t >= $cy} {
                if {$s <= $cx} { set x1 [expr {max($x1,$s)}] } elseif {$p >= $cx} { set x2 [expr {min($x2,$p)}] }
            }
            if {$p <= $cx && $s >= $cx} {
                if {$t <= $cy} { set y1 [expr {max($y1,$t)}] } elseif {$q >= $cy} { set y2 [expr {min($y2,$q)}] }
            }
        }
        if {$x2 > $x1 && $y2 > $y1} {
            lappend out [dict create kind pw2dn area [expr {($x2-$x1)*($y2-$y1)}] \
                perim [expr {2.0*(($x2-$x1)+($y2-$y1))}] box [list $x1 $y1 $x2 $y2]]
        }
    }
    return $out
}

# ====================================================================
# Part 3: the wiring of the ESD and RF paths (route records of Part 1):
# series R by square counting, pulse current density per shape.
# ====================================================================

# kit_metal -- metal data of the kit, read from its Magic tech file:
#   sheet R per metal (extract section `resist (allmN)/metalN' in mohm/sq),
#   R per via cut (`contact mcon|m2c|m3c|via3|via4' in mohm), thickness
#   (`height allmN z t', um), and the cut array rule of each via as GDS
#   writes it (cifoutput `squares-grid border size spacing', nm).
# Results: dict rs {m1 ..} ohm/sq, thk {m1 ..} um, via {1 {r_ohm b s p} ..}.
proc ::silt::layout::kit_metal {} {
    variable _kit_metal
    if {[info exists _kit_metal]} { return $_kit_metal }
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set f [file join $pdk sky130A libs.tech magic sky130A.tech]
    set h [open $f]; set t [read $h]; close $h
    set out [dict create]
    for {set m 1} {$m <= 5} {incr m} {
        if {![regexp "\\n\\s*resist \\(allm$m\\)/metal$m\\s+(\\d+)" $t -> rs]} { error "kit_metal: no resist for metal$m in $f" }
        if {![regexp "\\n\\s*height\\s+allm$m\\s+(\\S+)\\s+(\\S+)" $t -> z th]} { error "kit_metal: no height for metal$m in $f" }
        dict set out rs m$m [expr {$rs/1000.0}]
        dict set out thk m$m $th
    }
    foreach {n cname cif} {1 m2c VIA1 2 m3c VIA2 3 via3 VIA3 4 via4 VIA4} {
        if {![regexp "\\n\\s*contact $cname\\s+(\\d+)" $t -> rc]} { error "kit_metal: no contact R for $cname in $f" }
        if {![regexp "\\n\\s*layer $cif\\s+\\S+\\s*\\n(?:\\s*or \\S+\\s*\\n)?\\s*squares-grid (\\d+) (\\d+) (\\d+)" $t -> b s p]} {
            error "kit_metal: no squares-grid for $cif in $f"
        }
        dict set out via $n [list [expr {$rc/1000.0}] $b $s $p]
    }
    set _kit_metal $out
    return $out
}

# The pulse current limit of a metal line, per um of width: the current that
# heats the line by dT_K in the pulse with no heat leaving it (adiabatic: the
# thermal time of the ~1 um oxide around it, x^2/D ~ 1 us, is ten times the
# pulse). With rho(T) = rho0 (1 + alpha dT) the heat balance
# j^2 rho0 (1+alpha dT) dt = c_v d(dT) integrates to
#   j^2 t = c_v ln(1 + alpha dT) / (alpha rho0),  rho0 = R_sheet * thickness,
#   I/W = j * thickness = sqrt(c_v ln(1+alpha dT) thickness / (alpha R_sheet t)).
# Material: aluminium (the kit's met1..met5 are AlCu): c_v = 2.70 g/cm3 x
# 0.897 J/(g K) = 2.42 J/(cm3 K), alpha = 0.0039 /K (handbook values);
# R_sheet and thickness from the kit (kit_metal). Pulse: the milestone-1
# trapezoid, 100 ns flat + two 10 ns ramps (a linear ramp heats as 1/3 of its
# length): t = 106.7 ns. dT = 100 K: the line stays ~550 K below aluminium's
# melting point (933 K); the same formula with dT = 633 K (melting) gives
# 41 MA/cm2 for met1, the order of the short-pulse failure current densities
# measured for AlCu lines (Banerjee et al., IEEE EDL 18(9), 1997).
namespace eval ::silt::layout {
    variable pulse {i_a 1.33 t_s 106.7e-9 dT_K 100.0 cv_J_cm3K 2.42 alpha_K 0.0039}
}
proc ::silt::layout::metal_limit_a_per_um {m} {
    variable pulse
    dict with pulse {}
    set k [kit_metal]
    set th_cm [expr {[dict get $k thk $m]*1e-4}]
    set rs [dict get $k rs $m]
    return [expr {sqrt($cv_J_cm3K*log(1+$alpha_K*$dT_K)*$th_cm/($alpha_K*$rs*$t_s))*1e-4}]
}

# read_routes -- the route records written by the drawing (routes.tcl)
proc ::silt::layout::read_routes {file} {
    set h [open $file]; set t [read $h]; close $h
    set out {}
    foreach ln [split $t \n] { if {[string trim $ln] ne ""} { lappend out $ln } }
    return $out
}
# via cuts over a box (um) by the kit's squares-grid rule
proc ::silt::layout::_cuts {n w h} {
    lassign [dict get [kit_metal] via $n] rc b s p
    set nx [expr {int(floor(($w*1000 - 2*$b + $p)/($s + $p)))}]
    set ny [expr {int(floor(($h*1000 - 2*$b + $p)/($s + $p)))}]
    return [expr {max(0,$nx)*max(0,$ny)}]
}
# route_r -- R of one wire or via record (ohm); wires: R_sheet of the
# parallel metals x L/W (/3 for dist)
proc ::silt::layout::route_r {rec} {
    set k [kit_metal]
    if {[lindex $rec 0] eq "wire"} {
        lassign $rec - net a b ls x1 y1 x2 y2 dir share mode
        set g 0.0
        foreach m $ls { set g [expr {$g + 1.0/[dict get $k rs $m]}] }
        lassign [expr {$dir eq "h" ? [list [expr {$x2-$x1}] [expr {$y2-$y1}]] : [list [expr {$y2-$y1}] [expr {$x2-$x1}]]}] L W
        set r [expr {$L/$W/$g}]
        return [expr {$mode eq "dist" ? $r/3.0 : $r}]
    }
    lassign $rec - net a b from to x1 y1 x2 y2
    set r 0.0
    for {set n $from} {$n < $to} {incr n} {
        set c [_cuts $n [expr {$x2-$x1}] [expr {$y2-$y1}]]
        if {$c == 0} { return 1e6 }
        set r [expr {$r + [lindex [dict get $k via $n] 0]/$c}]
    }
    return $r
}
# route_network -- resistors of the routes: list of {net a b R}
proc ::silt::layout::route_network {routes} {
    set out {}
    foreach rec $routes {
        if {[lindex $rec 0] ni {wire via} || [lindex $rec 2] eq "-"} continue
        lappend out [list [lindex $rec 1] [lindex $rec 2] [lindex $rec 3] [route_r $rec]]
    }
    return $out
}
# r_between -- resistance between nodes a and b of a resistor list
# {net a b R} (nodal analysis, 1 A into a, b grounded). Results: ohm, or
# "open" when they are not connected.
proc ::silt::layout::r_between {net_rs a b} {
    set idx [dict create]
    foreach e $net_rs {
        foreach n [lrange $e 1 2] { if {![dict exists $idx $n]} { dict set idx $n [dict size $idx] } }
    }
    if {![dict exists $idx $a] || ![dict exists $idx $b]} { return open }
    # connected at all? (a floating part makes the matrix singular)
    set adj {}
    foreach e $net_rs { lassign $e - p q; dict lappend adj $p $q; dict lappend adj $q $p }
    set seen [dict create $a 1]; set todo [list $a]
    while {[llength $todo]} {
        set n [lindex $todo 0]; set todo [lrange $todo 1 end]
        foreach m [dict get $adj $n] { if {![dict exists $seen $m]} { dict set seen $m 1; lappend todo $m } }
    }
    if {![dict exists $seen $b]} { return open }
    set N [dict size $idx]
    set G {}
    for {set i 0} {$i < $N} {incr i} { lappend G [lrepeat [expr {$N+1}] 0.0] }
    foreach e $net_rs {
        lassign $e - p q r
        set i [dict get $idx $p]; set j [dict get $idx $q]
        if {$i == $j} continue
        set g [expr {1.0/max($r,1e-9)}]
        lset G $i $i [expr {[lindex $G $i $i]+$g}]; lset G $j $j [expr {[lindex $G $j $j]+$g}]
        lset G $i $j [expr {[lindex $G $i $j]-$g}]; lset G $j $i [expr {[lindex $G $j $i]-$g}]
    }
    set ia [dict get $idx $a]; set ib [dict get $idx $b]
    lset G $ia $N 1.0
    # ground b: its row becomes v_b = 0
    lset G $ib [lrepeat [expr {$N+1}] 0.0]; lset G $ib $ib 1.0
    for {set c 0} {$c < $N} {incr c} {
        set piv $c
        for {set r [expr {$c+1}]} {$r < $N} {incr r} {
            if {abs([lindex $G $r $c]) > abs([lindex $G $piv $c])} { set piv $r }
        }
        if {abs([lindex $G $piv $c]) < 1e-15} continue
        if {$piv != $c} { set tmp [lindex $G $c]; lset G $c [lindex $G $piv]; lset G $piv $tmp }
        set pr [lindex $G $c]; set pv [lindex $pr $c]
        for {set r 0} {$r < $N} {incr r} {
            if {$r == $c} continue
            set f [expr {[lindex $G $r $c]/$pv}]
            if {$f == 0} continue
            set row [lindex $G $r]
            for {set k $c} {$k <= $N} {incr k} { lset row $k [expr {[lindex $row $k] - $f*[lindex $pr $k]}] }
            lset G $r $row
        }
    }
    set d [lindex $G $ia $ia]
    if {abs($d) < 1e-15} { return open }
    set v [expr {[lindex $G $ia $N]/$d}]
    return [expr {$v > 1e5 ? "open" : $v}]
}

# _covered -- fraction of a box covered by the .mag rectangles of a metal
# (and of the contacts that carry it: Magic stores a via as one type)
namespace eval ::silt::layout {
    variable carries {
        m1 {metal1 viali via1} m2 {metal2 via1 via2} m3 {metal3 via2 via3 mimcap}
        m4 {metal4 via3 via4 mimcapcontact} m5 {metal5 via4 rm5}
    }
}
proc ::silt::layout::_covered {byl m x1 y1 x2 y2} {
    variable carries
    set a 0.0
    foreach l [dict get $carries $m] {
        if {![dict exists $byl $l]} continue
        foreach r [dict get $byl $l] {
            lassign $r - p q s u
            if {$s <= $x1 || $p >= $x2 || $u <= $y1 || $q >= $y2} continue
            set a [expr {$a + (min($s,$x2)-max($p,$x1))*(min($u,$y2)-max($q,$y1))}]
        }
    }
    return [expr {$a/(($x2-$x1)*($y2-$y1))}]
}

# check_esd_metal -- every recorded ESD-path shape (route records) against the
# pulse current limit of its metal: the shape's share of the 1.33 A pulse is
# split over its parallel metals by their conductance; value = the largest
# (I/W) / limit over shapes and metals (<= 1 passes). A recorded shape that is
# not drawn in the .mag (coverage < 99 %) fails the check; so does a cell
# without route records (routes.tcl missing or empty).
proc ::silt::layout::check_esd_metal {R routes} {
    variable pulse
    set wires [lsearch -all -inline -index 0 $routes wire]
    if {![llength $wires]} { return [_res esd_metal {} "<= 1.0" - FAIL "no ESD-path shapes recorded (routes.tcl)"] }
    set byl [dict create]
    foreach r $R { dict lappend byl [lindex $r 0] $r }
    set k [kit_metal]
    set worst 0.0; set wdet ""; set miss {}
    foreach rec $wires {
        lassign $rec - net a b ls x1 y1 x2 y2 dir share mode
        set W [expr {$dir eq "h" ? $y2-$y1 : $x2-$x1}]
        set g 0.0
        foreach m $ls { set g [expr {$g + 1.0/[dict get $k rs $m]}] }
        foreach m $ls {
            if {[_covered $byl $m $x1 $y1 $x2 $y2] < 0.99} { lappend miss "$net $m $x1,$y1" }
            set i [expr {[dict get $pulse i_a]*$share*(1.0/[dict get $k rs $m])/$g}]
            set ratio [expr {$i/$W/[metal_limit_a_per_um $m]}]
            if {$ratio > $worst} {
                set worst $ratio
                set wdet [format "%s %s %.2f mA/um (limit %.0f) on %s %.2f,%.2f %.2fx%.2f" $net $m [expr {$i/$W*1e3}] \
                    [expr {[metal_limit_a_per_um $m]*1e3}] [join $ls +] $x1 $y1 [expr {$x2-$x1}] [expr {$y2-$y1}]]
            }
        }
    }
    set v [format %.3f $worst]
    set lim {}
    foreach m {m1 m2 m3 m4 m5} { lappend lim "$m [format %.0f [expr {[metal_limit_a_per_um $m]*1e3}]]" }
    if {[llength $miss]} {
        return [_res esd_metal $v "<= 1.0" - FAIL "[llength $miss] recorded shapes not drawn: [lrange $miss 0 2]"]
    }
    return [_res esd_metal $v "<= 1.0" - [expr {$worst <= 1.0 ? "PASS" : "FAIL"}] \
        "[llength $wires] shapes; worst: $wdet; limits mA/um: [join $lim {, }]"]
}
