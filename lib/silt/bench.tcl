# bench: fill ngspice bench templates and run them, one ngspice process per
# (bench, corner), in parallel, each in a private run folder under build/.
namespace eval ::silt::bench {
    # the combined library loads ~3.6 s per process and a bench of one corner
    # runs in 5-60 s (pulse benches the longest), so 300 s means a hung or
    # diverging run, not a slow one on a loaded 2-core machine
    variable timeout_s 300
}

# fill: replace every {{NAME}} of a template. Arguments: template text, dict NAME value.
# Results: the deck. An unfilled placeholder is an error naming it.
proc ::silt::bench::fill {template values} {
    set map {}
    dict for {k v} $values { lappend map "{{$k}}" $v }
    set deck [string map $map $template]
    if {[regexp {\{\{([A-Za-z0-9_]+)\}\}} $deck -> missing]} {
        ::silt::util::fail "bench placeholder {{$missing}} has no value"
    }
    return $deck
}

# prepare: write deck and .spiceinit into rundir (emptied first so no stale log is read).
proc ::silt::bench::prepare {rundir deck} {
    file delete -force $rundir
    file mkdir $rundir
    # the kit's spinit, plus one OpenMP thread: the runner already runs one
    # ngspice per core, and ngspice's default of 2 threads each made two decks
    # on a 2-core machine spin against each other (measured: 26 s -> > 300 s)
    ::silt::util::writefile [file join $rundir .spiceinit] \
        "[::silt::util::readfile [::silt::util::kitfile libs.tech/ngspice/spinit]]\nset num_threads=1\n"
    ::silt::util::writefile [file join $rundir deck.spice] [::silt::kit::fix_text $deck]
}

# run: run jobs in parallel. Arguments: jobs = list of dicts {id rundir}
# (deck.spice already prepared in rundir), ?-timeout s? ?-jobs n?
# Results: dict id -> {rc code log text seconds s timeout 0|1 measures {} errors {} complete 0|1}
proc ::silt::bench::run {jobs args} {
    variable timeout_s
    set opts [dict merge [dict create -timeout $timeout_s -jobs [::silt::util::nproc]] $args]
    set tmo [dict get $opts -timeout]
    set pending $jobs
    set running {}
    set results {}
    variable done
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < [dict get $opts -jobs]} {
            set job [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set id [dict get $job id]
            set dir [dict get $job rundir]
            # coreutils timeout kills ngspice itself; the shell only redirects
            set cmd [list sh -c "cd '$dir' && exec timeout -k 5 $tmo ngspice -b deck.spice > ngspice.log 2>&1"]
            set chan [open |[concat $cmd [list 2>@1]] r]
            fconfigure $chan -blocking 0
            dict set running $id [dict create chan $chan dir $dir t0 [clock milliseconds]]
            fileevent $chan readable [list ::silt::bench::_ready $id $chan]
        }
        vwait ::silt::bench::done
        set id $done
        set r [dict get $running $id]
        set chan [dict get $r chan]
        fconfigure $chan -blocking 1
        set rc 0
        if {[catch {close $chan} msg opt]} {
            set ec [dict get $opt -errorcode]
            set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
        }
        set logf [file join [dict get $r dir] ngspice.log]
        set log [expr {[file exists $logf] ? [::silt::util::readfile $logf] : ""}]
        set res [::silt::measure::parse $log]
        dict set res rc $rc
        dict set res timeout [expr {$rc == 124 || $rc == 137}]
        dict set res seconds [expr {([clock milliseconds] - [dict get $r t0]) / 1000.0}]
        dict set res log $logf
        dict set results $id $res
        dict unset running $id
    }
    return $results
}

proc ::silt::bench::_ready {id chan} {
    read $chan
    if {[eof $chan]} {
        fileevent $chan readable {}
        set ::silt::bench::done $id
    }
}

# dut_netlist: netlist a submission's top schematic with xschem into outdir.
# Arguments: srcdir (a copy of the submission), cell. Results: path of the netlist.
# The spiral subcircuits named in it are appended (docs/architecture.md, 3).
proc ::silt::bench::dut_netlist {srcdir cell outdir} {
    set sch [file join $srcdir $cell.sch]
    if {![file readable $sch]} { ::silt::util::fail "missing $cell.sch in the submission" }
    set rc [::silt::util::kitfile libs.tech/xschem/xschemrc]
    file mkdir $outdir
    set net [file join $outdir $cell.spice]
    file delete -force $net
    set libs [list [file normalize $srcdir] [file join $::silt::root lib xschem]]
    # the kit's rc makes xschem listen on TCP port 2022: parallel gradings then
    # collide and one writes no netlist; port 0 lets the system pick a free one
    set myrc [file join $outdir xschemrc]
    ::silt::util::writefile $myrc "source {$rc}\nset bespice_listen_port 0\nset top_is_subckt 1\nappend XSCHEM_LIBRARY_PATH :[join $libs :]\n"
    # xschem can exit non-zero on a good netlist: the guard is the file, below
    catch {exec xschem -n -s -q -x -r --rcfile $myrc -o $outdir -N $cell.spice $sch 2>@1} xout
    set xlog [file join $outdir xschem.log]
    ::silt::util::writefile $xlog $xout
    if {![file exists $net]} { ::silt::util::fail "xschem wrote no netlist for $cell.sch (see $xlog)" 1 }
    set text [::silt::util::readfile $net]
    if {![regexp -line "^\\.subckt\\s+$cell\\M" $text]} {
        ::silt::util::fail "netlist of $cell.sch has no .subckt $cell: give the schematic ipin/opin/iopin pins" 1
    }
    foreach sym [regexp -all -inline {symbol\s+\S+\s+not found|Symbol not found[^\n]*} $xout] {
        ::silt::util::fail "xschem: $sym in $cell.sch" 1
    }
    set extra [spiral_models $text]
    if {$extra ne ""} { ::silt::util::writefile $net "$text\n$extra" }
    return $net
}

# spiral_models: the .subckt text of every spiral model the netlist names.
proc ::silt::bench::spiral_models {text} {
    set out ""
    set names [lsort -unique [regexp -all -inline {\mspiral_n[0-9p]+_w[0-9p]+_s[0-9p]+_d[0-9p]+\M} $text]]
    foreach n $names {
        if {[regexp -line "^\\.subckt\\s+$n\\M" $text]} continue
        append out [::silt::spiral::subckt $n] \n
    }
    return $out
}
