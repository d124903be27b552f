# bench: fill ngspice bench templates and run them, one ngspice process per
# (bench, corner), in parallel, each in a private run folder under build/ and
# in the sandbox (::silt::util::sandbox).
namespace eval ::silt::bench {
    # the limit when a bench's reference time is unknown (otherwise
    # ::silt::lab::bench_limit: 5x the reference, at least 30 s)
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

# prepare: write deck and .spiceinit into rundir (emptied first so no stale
# log is read, unless fresh is 0).
proc ::silt::bench::prepare {rundir deck {fresh 1}} {
    if {$fresh} { file delete -force $rundir }
    file mkdir $rundir
    # the kit's spinit, plus one OpenMP thread: the runner already runs one
    # ngspice per core, and ngspice's default of 2 threads each made two decks
    # on a 2-core machine spin against each other (measured: 26 s -> > 300 s)
    ::silt::util::writefile [file join $rundir .spiceinit] \
        "[::silt::util::readfile [::silt::util::kitfile libs.tech/ngspice/spinit]]\nset num_threads=1\n"
    # the kit's corrections, and its model library read one section at a time (lib/silt/kit.tcl)
    ::silt::util::writefile [file join $rundir deck.spice] [::silt::kit::one_section [::silt::kit::fix_text $deck] $rundir]
}

# run: run jobs in parallel, each ngspice in the sandbox (::silt::util::sandbox):
# it writes only its run folder and sees the grade's own folder read-only.
# Arguments: jobs = list of dicts {id rundir ?timeout s? ?see dir?} (deck.spice
# already prepared in rundir; see = the folder the deck reads, e.g. the
# grade's base), ?-timeout s? (default per job) ?-jobs n? ?-progress cmd?
# (called with id seconds finished total status).
# Results: dict id -> {rc code log path seconds s timeout 0|1 limit_s s measures {} errors {} complete 0|1}
proc ::silt::bench::run {jobs args} {
    variable timeout_s
    set opts [dict merge [dict create -timeout $timeout_s -jobs [::silt::util::nproc] -progress {}] $args]
    set pending $jobs
    set running {}
    set results {}
    set total [llength $jobs]
    variable done
    variable out
    variable expired
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < [dict get $opts -jobs]} {
            set job [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set id [dict get $job id]
            set dir [dict get $job rundir]
            set tmo [expr {[dict exists $job timeout] ? [dict get $job timeout] : [dict get $opts -timeout]}]
            # what the deck may read of the build tree: a grade names its own
            # folder; the grader's own runs (plots, trend, lab 7's re-simulation,
            # tests) that name none read the build tree, read-only
            set see [expr {[dict exists $job see] ? [list [dict get $job see]] : [list [::silt::util::build_root]]}]
            # no shell: the command is a list, paths stay data
            set cmd [concat [::silt::util::sandbox -rw [list $dir] -ro $see -cpu [expr {$tmo + 10}]] \
                [list ngspice -b deck.spice < /dev/null 2>@1]]
            set chan [open |$cmd r]
            fconfigure $chan -blocking 0
            set out($id) ""
            # the wall time: bwrap is killed (and its PID namespace with it)
            set timer [after [expr {int($tmo * 1000)}] [list ::silt::bench::_expire $id [pid $chan]]]
            dict set running $id [dict create chan $chan dir $dir t0 [clock milliseconds] limit $tmo timer $timer]
            fileevent $chan readable [list ::silt::bench::_ready $id $chan]
        }
        vwait ::silt::bench::done
        set id $done
        set r [dict get $running $id]
        set chan [dict get $r chan]
        after cancel [dict get $r timer]
        fconfigure $chan -blocking 1
        set rc 0
        if {[catch {close $chan} msg opt]} { set rc [::silt::util::exit_status $opt] }
        if {[info exists expired($id)]} { set rc 124; unset expired($id) }
        set logf [file join [dict get $r dir] ngspice.log]
        set log $out($id)
        unset out($id)
        ::silt::util::writefile $logf $log
        set res [::silt::measure::parse $log]
        dict set res rc $rc
        # 124: wall time (timeout), 137: killed after it, 152: CPU time (SIGXCPU)
        dict set res timeout [expr {$rc in {124 137 152}}]
        dict set res limit_s [dict get $r limit]
        dict set res seconds [expr {([clock milliseconds] - [dict get $r t0]) / 1000.0}]
        dict set res log $logf
        dict set results $id $res
        dict unset running $id
        if {[dict get $opts -progress] ne ""} {
            set st [expr {[dict get $res timeout] ? "TIMED OUT" : ([dict get $res complete] ? "done" : "incomplete")}]
            {*}[dict get $opts -progress] $id [dict get $res seconds] [dict size $results] $total $st
        }
    }
    return $results
}

# _expire: a run reached its wall time: kill its bwrap (the PID namespace
# and ngspice go with it); the pipe's end then finishes the run as timed out
proc ::silt::bench::_expire {id pids} {
    set ::silt::bench::expired($id) 1
    foreach p $pids { catch {exec kill -KILL $p} }
}

# _ready: collect a run's output (capped: a runaway print loop cannot fill memory)
proc ::silt::bench::_ready {id chan} {
    variable out
    set chunk [read $chan]
    if {[string length $out($id)] < 16000000} { append out($id) $chunk }
    if {[eof $chan]} {
        fileevent $chan readable {}
        set ::silt::bench::done $id
    }
}

# dut_netlist: netlist a submission's top schematic with xschem into outdir.
# Arguments: srcdir (a copy of the submission), cell. Results: path of the netlist.
# xschem runs in the sandbox (it evaluates tcleval() in attributes: a
# schematic is code), seeing srcdir read-only and writing only outdir. The
# netlist is then checked line by line (::silt::lab::check_netlist, a
# whitelist) before the grader's own spiral subcircuits are appended
# (docs/architecture.md, 3).
proc ::silt::bench::dut_netlist {srcdir cell outdir} {
    set sch [file join $srcdir $cell.sch]
    if {![file readable $sch]} { ::silt::util::fail "missing $cell.sch in the submission" }
    is_schematic $sch $cell.sch
    set rc [::silt::util::kitfile libs.tech/xschem/xschemrc]
    file delete -force $outdir
    file mkdir $outdir
    set net [file join $outdir $cell.spice]
    set libs [list [file normalize $srcdir] [file join $::silt::root lib xschem]]
    # the kit's rc makes xschem listen on TCP port 2022: parallel gradings then
    # collide and one writes no netlist; port 0 lets the system pick a free one.
    # Every path is a list element: nothing built from a path is evaluated.
    set myrc [file join $outdir xschemrc]
    ::silt::util::writefile $myrc [join [list [list source $rc] {set bespice_listen_port 0} {set top_is_subckt 1} \
        [list append XSCHEM_LIBRARY_PATH :[join $libs :]]] \n]\n
    set xlog [file join $outdir xschem.log]
    # xschem can exit non-zero on a good netlist: the guard is the file, below
    set st [::silt::util::run_sandboxed [list xschem -n -s -q -x -r --rcfile $myrc -o $outdir -N $cell.spice $sch] $xlog \
        -rw [list $outdir] -ro [list [file normalize $srcdir]] -time 20 -cpu 20 -mem 2048 -fsize 64]
    set xout [::silt::util::readfile $xlog]
    if {$st in {124 137 152}} { ::silt::util::fail "xschem did not finish netlisting $cell.sch in 20 s (code in an attribute?): see $xlog" 2 }
    if {![file exists $net]} { ::silt::util::fail "xschem wrote no netlist for $cell.sch (see $xlog)" 2 }
    set text [::silt::util::readfile $net]
    if {![regexp -line "^\\.subckt\\s+$cell\\M" $text]} {
        ::silt::util::fail "netlist of $cell.sch has no .subckt $cell: give the schematic ipin/opin/iopin pins" 2
    }
    foreach sym [regexp -all -inline {symbol\s+\S+\s+not found|Symbol not found[^\n]*} $xout] {
        ::silt::util::fail "xschem: $sym in $cell.sch" 2
    }
    ::silt::lab::check_netlist $net [own_subckts $srcdir]
    set extra [spiral_models $text]
    if {$extra ne ""} { ::silt::util::writefile $net "$text\n$extra" }
    return $net
}

# is_schematic: an xschem schematic starts with its version line; anything
# else is refused before a tool reads it. Arguments: file, name to print.
proc ::silt::bench::is_schematic {f name} {
    set h [open $f r]
    fconfigure $h -translation binary
    set head [read $h 64]
    close $h
    if {![string match "v \{xschem version=*" $head]} {
        ::silt::util::fail "$name is not an xschem schematic (its first line must be 'v {xschem version=...}'): save it from xschem" 2
    }
}

# own_subckts: the subcircuit names a submission may define: one per
# schematic it holds (xschem names a subcircuit after its symbol/schematic).
proc ::silt::bench::own_subckts {srcdir} {
    set out {}
    foreach f [::silt::util::files_below $srcdir] {
        if {[file extension $f] eq ".sch"} { lappend out [string tolower [file rootname [file tail $f]]] }
    }
    return $out
}

# spiral_models: the .subckt text of every spiral model the netlist names.
proc ::silt::bench::spiral_models {text} {
    set out ""
    set names [lsort -unique [regexp -all -inline {\mspiral_n[0-9p]+_w[0-9p]+_s[0-9p]+_d[0-9p]+\M} $text]]
    foreach n $names {
        # always the grader's model: check_netlist refused any .subckt spiral_*
        append out [::silt::spiral::subckt $n] \n
    }
    return $out
}
