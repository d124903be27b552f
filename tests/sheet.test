# sheet.test -- the datasheet (`silt sheet`, lib/silt/report.tcl): the table
# logic on made-up rows, and the committed docs/datasheet.md against a fresh
# table of the references. The fresh table reuses the graded runs that
# tests/labs.test left in build/test/grade/labN/ref (it runs first), when they
# are newer than the lab's sources; otherwise it grades the references itself.
source [file join [file dirname [info script]] common.tcl]

# a graded row as ::silt::lab::grade makes it: spec row + corner value verdict
proc fake {id lab values} {
    set s [lindex [lsearch -inline -all -index 1 [lmap r [::silt::spec::load] {list x [dict get $r id] $r}] $id] 0 2]
    set rows {}
    foreach {c v} $values {
        set r $s
        dict set r corner $c; dict set r value $v; dict set r verdict [::silt::spec::judge $s $v]; dict set r note ""
        lappend rows $r
    }
    return [dict create lab $lab rows $rows runs {} dut "" base ""]
}
proc line {md id view} {
    foreach l [split $md \n] { if {[string match "| $id | $view |*" $l]} { return [lmap c [lrange [split $l |] 1 end-1] {string trim $c}] } }
}

test sheet-1.1 {min/typ/max, worst corner and margin of a max row} {
    set T [::silt::report::table [list [fake idd 2 {tt 2.31 ss 2.07 ff 2.885}]]]
    lrange [line [dict get $T figures] idd "2 sch"] 5 10
} {2.07 2.31 2.885 ff 0.115 PASS}
test sheet-1.2 {a band row: the worst corner is the one nearest an edge; a FAIL not in unmet.tsv says so} {
    set T [::silt::report::table [list [fake tank_f0 5 {tt 2.66 ss 2.55 ff 2.71}]]]
    lrange [line [dict get $T figures] tank_f0 "5 ext"] 8 10
} {ss -0.015 {**FAIL** at ss (not in spec/unmet.tsv)}}
test sheet-1.3 {a row listed in spec/unmet.tsv is NOT MET and its why/fix are printed} {
    set u [list [dict create id nf_esd lab 2 condition ss value 3.517 limit 3.5 why "ss gm" fix "wider M1"]]
    set T [::silt::report::table [list [fake nf_esd 2 {tt 3.30 ss 3.517 ff 2.99}]] {} $u]
    list [lindex [line [dict get $T figures] nf_esd "2 sch"] 10] [string match "*| nf_esd | 2 | ss | 3.517 | 3.5 | ss gm | wider M1 |*" [dict get $T unmet]]
} {{**NOT MET** at ss} 1}
test sheet-1.4 {PVT and Monte Carlo columns: filled from the stats dict, '-' without} {
    set g [list [fake idd 2 {tt 2.31 ss 2.07 ff 2.885}] [fake s11 2 {tt -10.6 ss -10.8 ff -10.3}]]
    set st {idd:2 {pvt_worst 2.95 pvt_at "ff 1.32 V -40 C" mc_mean 2.3 mc_sigma 0.11 mc_min 2.05 mc_yield 0.98 mc_runs 50 mc_seed 7}}
    set T [::silt::report::table $g $st]
    list [lrange [line [dict get $T figures] idd "2 sch"] 11 end] [lrange [line [dict get $T figures] s11 "2 sch"] 11 end]
} {{{2.95 (ff 1.32 V -40 C)} 2.3 0.11 2.05 {98.0 % of 50}} {- - - - -}}
test sheet-1.5 {schematic against extracted: per corner, with the difference} {
    set T [::silt::report::table [list [fake tank_f0 4 {tt 2.70 ss 2.68 ff 2.72}] [fake tank_f0 5 {tt 2.66 ss 2.62 ff 2.72}]]]
    lsearch -inline [split [dict get $T compare] \n] "| tank_f0 | GHz | ss |*"
} {| tank_f0 | GHz | ss | 2.68 | 2.62 | -0.06 | 2.565..2.835 |  |}
test sheet-1.6 {a missing value is the worst corner and FAILs} {
    set T [::silt::report::table [list [fake idd 2 {tt 2.31 ss missing ff 2.885}]]]
    lrange [line [dict get $T figures] idd "2 sch"] 8 10
} {ss - {**FAIL** at ss (not in spec/unmet.tsv)}}
test sheet-1.7 {numbers: keyed by row, view or corner, and column; other tables ignored} {
    set md "| row | lab, view | unit | min | result |\n|---|---|---|--:|---|\n| idd | 2 sch | mA | 2.07 | PASS |\n\n| row | lab | why |\n|---|---|---|\n| idd | 2 | x |"
    ::silt::report::numbers $md
} {{idd|2 sch|min} 2.07}
test sheet-1.8 {Dn1 sensed: a 0 V source in series with the pw2nd diode on the pad, inside its subckt} {
    ::silt::report::sense_dn1 ".subckt t pad vdd vss\nXD1 pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=1\nXD2 nt pad sky130_fd_pr__diode_pw2nd_05v5 area=2\n.ends"
} [list ".subckt t pad vdd vss\nXD1 pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=1\nXD2 nt pad_dn1 sky130_fd_pr__diode_pw2nd_05v5 area=2\nvsense_dn1 pad pad_dn1 0\n.ends" t]
test sheet-1.9 {no Dn1 on the pad: the tank-impedance plot refuses} -body {
    ::silt::report::sense_dn1 ".subckt t pad vdd\nXD1 pad vdd sky130_fd_pr__diode_pd2nw_05v5\n.ends"
} -returnCodes error -result {no pw2nd diode on the pad (Dn1) found to sense}

test sheet-1.10 {spec/unmet.tsv read through the one reader (::silt::spec::unmet): comments and the header skipped, the condition joined} {
    set f [file join [tmpdir sheet-unmet] unmet.tsv]
    ::silt::util::writefile $f "# rows not met\nid\tlab\tcorner\ttemp_c\tvdd_v\tview\tmeasured\tlimit\twhy\tfix\nnf_esd\t2\tss\t27\t1.2\tschematic\t3.517 dB\t<= 3.5\tgm at ss\twider M1\n"
    ::silt::report::load_unmet $f
} {{id nf_esd lab 2 condition {ss, 27 C, 1.2 V, schematic} value {3.517 dB} limit {<= 3.5} why {gm at ss} fix {wider M1} grade 1}}

# --- the committed sheet against a fresh table -------------------------------
# Tolerance: |committed - fresh| <= 1e-3 * |reference|, the reference being
# the value itself, or for a margin or a difference the value it is taken
# from. 1e-3 is one unit of the sheet's 4 significant digits (a value on a
# rounding edge may print either way). Measured run-to-run spread: none.
# Three `silt sheet` runs (2026-12-16, load 5-10 on 8 cores) and the
# references graded by this test gave identical values to ngspice's 7
# printed digits for every row of labs 1, 2, 4 and 5; lab 5's extracted
# netlist numbered and ordered its capacitors differently between runs (the
# same 25 capacitors and values), which changes no figure. A spread larger
# than this tolerance is a defect this test is meant to show.
set ::sheet_rel 1e-3
# columns compared: what the graded runs measure (PVT/MC come from other runs)
set ::sheet_cols {min {typ (tt)} max margin {lab 4 schematic} {lab 5 extracted} {extracted - schematic}}

proc fresh_runs {n base} {
    # a run folder older than the lab's sources (or the kit correction) is stale
    set newest 0
    foreach f [concat [::silt::util::files_below [file join $::silt_root labs lab$n]] ] {
        set newest [expr {max($newest, [file mtime [file join $::silt_root labs lab$n $f]])}]
    }
    foreach f {kit.tcl bench.tcl lab.tcl} { set newest [expr {max($newest, [file mtime [file join $::silt_root lib silt $f]])}] }
    set logs [glob -nocomplain [file join $base run * ngspice.log]]
    if {![llength $logs]} { return 0 }
    foreach l $logs { if {[file mtime $l] < $newest} { return 0 } }
    return 1
}
proc sheet_graded {} {
    set out {}
    foreach n [::silt::report::labs] {
        set base [file join $::env(SILT_BUILD) grade lab$n ref]
        if {[fresh_runs $n $base] && ![catch {::silt::report::from_runs $n $base} g]} {
            puts "sheet.test: lab $n: reusing the graded runs in $base"
        } else {
            puts "sheet.test: lab $n: grading the reference"
            set g [::silt::lab::grade $n [file join $::silt_root labs lab$n ref] ref]
        }
        lappend out $g
    }
    return $out
}
# tol: the allowed difference of a number of the committed sheet (dict c)
proc tol {c key} {
    lassign [split $key |] row view col
    set ref [dict get $c $key]
    if {$col eq "margin"} {
        foreach k {{typ (tt)} max} { if {[dict exists $c "$row|$view|$k"]} { set ref [dict get $c "$row|$view|$k"]; break } }
    } elseif {$col eq "extracted - schematic"} {
        set ref [dict get $c "$row|$view|lab 4 schematic"]
    }
    return [expr {$::sheet_rel*abs($ref)}]
}
test sheet-2.1 {docs/datasheet.md gives the numbers of a fresh table of the references} -constraints {ngspice xschem magic netgen pdk} -body {
    set committed [::silt::report::numbers [::silt::util::readfile [file join $::silt_root docs datasheet.md]]]
    set T [::silt::report::table [sheet_graded] {} [::silt::report::load_unmet]]
    set now [::silt::report::numbers "[dict get $T figures]\n\n[dict get $T compare]"]
    set bad {}
    set n 0
    foreach d [list $committed $now] other [list $now $committed] side {"not in a fresh table" "not in docs/datasheet.md"} {
        dict for {k v} $d { if {[lindex [split $k |] 2] in $::sheet_cols && ![dict exists $other $k]} { lappend bad "$k: $side" } }
    }
    dict for {k v} $committed {
        if {[lindex [split $k |] 2] ni $::sheet_cols || ![dict exists $now $k]} continue
        incr n
        set w [dict get $now $k]
        set t [tol $committed $k]
        if {abs($w - $v) > $t} { lappend bad "$k: committed $v, fresh $w (tolerance [format %.3g $t])" }
    }
    if {$n < 100} { lappend bad "only $n numbers compared" }
    join $bad \n
} -result {}

cleanupTests
