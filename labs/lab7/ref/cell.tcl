# cell.tcl -- Magic script: the lab-7 reference mixer core from params.tcl.
# Runs inside Magic (sky130A) with lib/silt/layout.tcl sourced. Needs ::lab7
# vars: params (dict from params.tcl). Draws into the cell [dict get $params cell].
#
# Floorplan (um):
#   row y 0..7      the four nfets (lib/silt/layout.tcl mos: fingers, S/D
#                   met2 buses out both sides, p+ ring): Mb x 0, M1 x 14,
#                   M2 x 40, M3 x 56; each terminal leaves its bus end by a
#                   via2 stack and a met3 riser in one of four slots
#                   (two per side)
#   y -3..-2        met1 rail joining every ring (body) to vss
#   y 10..29        one met4 track per net (2 um pitch); pins on the tracks
#   x >= 72, y > 32 resistors (kit generators) and the two MIMs, each
#                   terminal on its own met3 riser down to its track
namespace eval ::silt::layout::mag {}
namespace eval ::lab7 {}

proc ::lab7::draw {} {
    variable params
    set P $params
    set top [dict get $P cell]
    namespace eval ::silt::layout::mag { namespace export * }
    namespace import -force ::silt::layout::mag::r ::silt::layout::mag::stack \
        ::silt::layout::mag::pin ::silt::layout::mag::org
    # ---- the resistors first: kit generator cells (each its own subcell)
    set rcells {}
    set rl [dict get $P rl l]
    lappend rcells RL1 [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 l $rl]
    lappend rcells RL2 [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 l $rl]
    for {set i 1} {$i <= [dict get $P rt n]} {incr i} {
        lappend rcells Rt$i [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 l [dict get $P rt l]]
    }
    lappend rcells Rb [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 l [dict get $P rb l] w 0.35 nx 1]
    ::silt::layout::mag::newcell $top

    # ---- tracks: net -> y of its met4 track (1 um wide)
    set nets {vss t g ib lop lon ifp ifn vdd rf}
    set ty {}
    set k 0
    foreach n $nets { dict set ty $n [expr {10 + 2*$k}]; incr k }
    # x extent of each track, grown as terminals are attached
    set tx {}
    # riser: met3 from a via box (x1..x2, y1..y2 of the stack's via) up or
    # down to the track of NET, via3 stack on the track
    proc riser {net xa xb yfrom} {
        upvar ty ty tx tx
        set y [dict get $ty $net]
        r m3 $xa [expr {min($yfrom, $y)}] $xb [expr {max($yfrom, $y+1)}]
        stack 3 4 [expr {$xa+0.2}] [expr {$y+0.2}] [expr {$xb-0.2}] [expr {$y+0.8}]
        if {[dict exists $tx $net]} {
            lassign [dict get $tx $net] a b
            dict set tx $net [list [expr {min($a,$xa)}] [expr {max($b,$xb)}]]
        } else { dict set tx $net [list $xa $xb] }
    }

    # ---- transistors: name params x0 tie {S net slot D net slot G net slot}
    # slots: L1 L2 (left of the device), R2 R1 (right)
    set devs [list \
        Mb  [dict get $P mb]  0  1 {S vss R2 D ib L1 G ib L2} \
        M1  [dict get $P m1]  14 1 {S vss L2 D t R2 G g L1} \
        M2  [dict get $P msw] 40 0 {S t L2 D ifp R2 G lop L1} \
        M3  [dict get $P msw] 56 0 {S t L2 D ifn R2 G lon L1} ]
    foreach {name d x0 tie conn} $devs {
        set w [dict get $d w]; set l [dict get $d l]; set nf [dict get $d nf]
        org $x0 0
        set m [::silt::layout::mag::mos nfetlvt $w $l $nf bus_out 3.6 tie $tie]
        org 0 0
        set xl [dict get $m xl]
        set slot [dict create L1 [list [expr {$x0-4.4}] [expr {$x0-3.6}]] \
                              L2 [list [expr {$x0-2.8}] [expr {$x0-2.0}]] \
                              R2 [list [expr {$x0+$xl+2.0}] [expr {$x0+$xl+2.8}]] \
                              R1 [list [expr {$x0+$xl+3.6}] [expr {$x0+$xl+4.4}]]]
        foreach {term net s} $conn {
            lassign [dict get $slot $s] xa xb
            lassign [dict get $m $term] - b - e
            if {$term eq "G"} {
                set gc [expr {($b+$e)/2.0}]
                set vy1 [expr {$gc-0.15}]; set vy2 [expr {$gc+0.15}]
            } else {
                set vy1 [expr {$b+0.2}]; set vy2 [expr {$e-0.2}]
            }
            stack 2 3 [expr {$xa+0.2}] $vy1 [expr {$xb-0.2}] $vy2
            riser $net $xa $xb [expr {$vy1-0.2}]
        }
        # body: ring bottom side strapped down to the vss rail (met1)
        r m1 [expr {$x0+0.2}] -2.5 [expr {$x0+1.0}] -0.6
    }
    r m1 -5 -3 66 -2
    # the rail joins the vss track through Mb's source riser (tie) and here
    r m1 -8 -3 -5 -2
    stack 1 3 -7.4 -2.9 -6.6 -2.1
    riser vss -7.6 -6.4 -3.1

    # ---- resistors: generator cells centred at (cx, cy), body vertical;
    # top terminal -> met3 jog right to a riser at cx+4; bottom -> riser at cx
    set rnet [dict create RL1 {vdd ifp} RL2 {vdd ifn} Rb {g ib}]
    set rlen [dict create RL1 $rl RL2 $rl Rb [dict get $P rb l]]
    for {set i 1} {$i <= [dict get $P rt n]} {incr i} {
        dict set rnet Rt$i {rf vss}; dict set rlen Rt$i [dict get $P rt l]
    }
    set cx 76; set cy 45
    foreach {name cell} $rcells {
        magic::box 0 0 0 0
        magic::getcell $cell child 0 0 parent ${cx}um ${cy}um
        magic::select clear
        lassign [dict get $rnet $name] ntop nbot
        # heads: the generator puts each xpolycontact head (2.16 um) right
        # after the body (l long, centred): head centres at +-(l/2 + 1.1)
        set hl [expr {[dict get $rlen $name]/2.0 + 1.1}]
        set yt [expr {$cy+$hl}]; set yb [expr {$cy-$hl}]
        # top head: stack to met3 on the head, jog right, riser down at cx+4
        stack 1 3 [expr {$cx-0.17}] [expr {$yt-0.3}] [expr {$cx+0.17}] [expr {$yt+0.3}]
        r m3 [expr {$cx-0.4}] [expr {$yt-0.5}] [expr {$cx+4.4}] [expr {$yt+0.5}]
        riser $ntop [expr {$cx+3.6}] [expr {$cx+4.4}] [expr {$yt+0.5}]
        # bottom head: stack on the head, riser straight down
        stack 1 3 [expr {$cx-0.17}] [expr {$yb-0.3}] [expr {$cx+0.17}] [expr {$yb+0.3}]
        riser $nbot [expr {$cx-0.4}] [expr {$cx+0.4}] [expr {$yb+0.5}]
        set cx [expr {$cx+10}]
    }

    # ---- MIMs: bottom plate (met3) riser down at its left; top plate (met4)
    # out to the right, via3 to a met3 riser clear of the bottom plate
    set mx [expr {$cx+2}]
    foreach {name nbot ntop} {cin rf g cl ifp ifn} {
        set d [dict get $P $name]
        set w [dict get $d w]; set l [dict get $d l]
        org $mx 36
        ::silt::layout::mag::mim $w $l
        org 0 0
        riser $nbot [expr {$mx+2}] [expr {$mx+3}] 35.5
        set xr [expr {$mx+$w+3}]
        r m4 [expr {$mx+$w-1}] 40 [expr {$xr+1.2}] 42
        stack 3 4 [expr {$xr+0.2}] 40.3 [expr {$xr+0.8}] 41.7
        riser $ntop $xr [expr {$xr+1.0}] 41.9
        set mx [expr {$xr+6}]
    }

    # ---- tracks (met4) and pins (in the benches' order)
    dict for {n y} $ty {
        if {![dict exists $tx $n]} continue
        lassign [dict get $tx $n] a b
        r m4 [expr {$a-4}] $y $b [expr {$y+1}]
        # for the flow's square count (met4, 1 um wide): net, x from, x to
        puts "SILT-TRACK $n [expr {$a-4}] $b"
    }
    foreach n {rf lop lon ifp ifn ib vdd vss} {
        lassign [dict get $tx $n] a b
        set y [dict get $ty $n]
        pin $n m4 [expr {$a-4}] $y [expr {$a-3}] [expr {$y+1}]
    }
    return $top
}

