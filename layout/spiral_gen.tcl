# spiral_gen.tcl -- Magic generator for the SILT top-metal spiral.
# Runs INSIDE Magic (sky130A tech). Geometry comes from lib/silt/spiral.tcl
# (::silt::spiral::geom), the same source as the SPICE model.
#
# Drawn: met5 track (centre line = geom path, width w), rm5 (met5 resistor
# ID) over the whole track except the two met5 terminal squares, an inner
# via4 landing, a met4 underpass, an outer via4 landing back up to met5
# (both ports on met5), a p+ substrate-tap guard ring (psd/licon/li/mcon/
# met1) at gap gr_gap from the spiral with a cut of gr_cut in its top side
# (Kojima et al., refs/001: Table 1 gap 2-20 um, Fig. 7 cut region).
# Ports: p1 (outer end), p2 (inner end via underpass), sub (guard ring).
#
# Procs:
#   spiral_draw NAME ?key val ...?   draw cell NAME (edit cell), returns geom
#   spiral_drc                       drc(full) count on the edit cell
#   spiral_write DIR                 DIR/NAME.mag and DIR/NAME.gds
#   spiral_extract DIR               DIR/NAME.spice (ext2spice lvs netlist)

if {![namespace exists ::silt::spiral]} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib silt spiral.tcl]
}

proc spiral_box {x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}
proc spiral_paint {layer x1 y1 x2 y2} { spiral_box $x1 $y1 $x2 $y2; paint $layer }
proc spiral_erase {layer x1 y1 x2 y2} { spiral_box $x1 $y1 $x2 $y2; erase $layer }

proc spiral_draw {nm args} {
    set g [::silt::spiral::geom $nm {*}$args]
    set w [dict get $g w]; set h [expr {$w/2.0}]
    load $nm -silent
    select top cell
    catch {erase *}
    box values 0 0 0 0
    # --- met5 track, one rectangle per segment grown by w/2 (corners filled)
    set path [dict get $g path]
    foreach a [lrange $path 0 end-1] b [lrange $path 1 end] {
        lassign $a x1 y1; lassign $b x2 y2
        set xa [expr {min($x1,$x2) - $h}]; set xb [expr {max($x1,$x2) + $h}]
        set ya [expr {min($y1,$y2) - $h}]; set yb [expr {max($y1,$y2) + $h}]
        spiral_paint rm5 $xa $ya $xb $yb
    }
    # --- terminal squares stay plain met5 (device terminals)
    lassign [lindex $path 0] px py
    lassign [lindex $path end] ex ey
    foreach {cx cy} [list $px $py $ex $ey] {
        spiral_erase rm5 [expr {$cx-$h}] [expr {$cy-$h}] [expr {$cx+$h}] [expr {$cy+$h}]
        spiral_paint m5 [expr {$cx-$h}] [expr {$cy-$h}] [expr {$cx+$h}] [expr {$cy+$h}]
    }
    # --- met4 underpass from the inner landing to the outer landing
    lassign [dict get $g under] ux1 uy1 ux2 uy2
    spiral_paint m4 [expr {min($ux1,$ux2)-$h}] [expr {$uy1-$h}] [expr {max($ux1,$ux2)+$h}] [expr {$uy1+$h}]
    # outer landing: met5 square over the underpass end
    spiral_paint m5 [expr {$ux2-$h}] [expr {$uy2-$h}] [expr {$ux2+$h}] [expr {$uy2+$h}]
    # via4 arrays, inset 0.12 um (met5.3 - via4.4) inside each landing
    set e 0.12
    foreach {cx cy} [list $ux1 $uy1 $ux2 $uy2] {
        spiral_paint via4 [expr {$cx-$h+$e}] [expr {$cy-$h+$e}] [expr {$cx+$h-$e}] [expr {$cy+$h-$e}]
    }
    # --- guard ring: p+ tap ring with a cut in the top side
    set ri [dict get $g ring_in]; set wr [dict get $g gr_width]
    set ro [expr {$ri + $wr}]; set c2 [expr {[dict get $g gr_cut]/2.0}]
    set sides [list \
        [list [expr {-$ro}] [expr {-$ro}] $ro [expr {-$ri}]] \
        [list [expr {-$ro}] [expr {-$ri}] [expr {-$ri}] $ri] \
        [list $ri [expr {-$ri}] $ro $ri] \
        [list [expr {-$ro}] $ri [expr {-$c2}] $ro] \
        [list $c2 $ri $ro $ro]]
    set ins 0.3
    foreach lay {psd li m1} {
        foreach sd $sides { spiral_paint $lay {*}$sd }
    }
    # contacts: strips inset from the ring edges (not into the corners' ends at the cut)
    foreach sd $sides {
        lassign $sd x1 y1 x2 y2
        if {$x2 - $x1 > $y2 - $y1} {
            set xa [expr {$x1 + $ins}]; set xb [expr {$x2 - $ins}]
            set ya [expr {$y1 + $ins}]; set yb [expr {$y2 - $ins}]
        } else {
            set xa [expr {$x1 + $ins}]; set xb [expr {$x2 - $ins}]
            set ya [expr {$y1 + $ins}]; set yb [expr {$y2 - $ins}]
        }
        spiral_paint psc $xa $ya $xb $yb
        spiral_paint mcon $xa $ya $xb $yb
    }
    # --- labels and ports (order p1 p2 sub)
    spiral_box [expr {$px-$h}] [expr {$py-$h}] [expr {$px+$h}] [expr {$py+$h}]
    label p1 c m5
    port make 1
    spiral_box [expr {$ux2-$h}] [expr {$uy2-$h}] [expr {$ux2+$h}] [expr {$uy2+$h}]
    label p2 c m5
    port make 2
    spiral_box [expr {-$wr/2.0}] [expr {-$ro}] [expr {$wr/2.0}] [expr {-$ri}]
    label sub c m1
    port make 3
    select clear
    # property for documentation
    property spiral_params [list $nm gr_gap [dict get $g gr_gap] gr_cut [dict get $g gr_cut]]
    return $g
}

proc spiral_drc {} {
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    set n [drc list count total]
    if {$n eq ""} { set n 0 }
    return $n
}

proc spiral_drc_why {} {
    select top cell
    return [drc listall why]
}

proc spiral_write {dir} {
    set c [cellname list self]
    file mkdir $dir
    set here [pwd]
    cd $dir
    # save by bare name from inside DIR: a path in "save" becomes the cell name
    save $c
    gds write $c.gds
    cd $here
}

proc spiral_extract {dir} {
    set c [cellname list self]
    set here [pwd]
    cd $dir
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o [file join $dir $c.spice]
    cd $here
    return [file join $dir $c.spice]
}
