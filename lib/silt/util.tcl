# util: errors the CLI reports in one line, paths, file copies that never overwrite.
namespace eval ::silt::util {
    namespace export fail pdk_root kitfile build_dir copy_tree nproc
}

# fail: raise an error the CLI prints as one line and turns into an exit code.
# Arguments: msg (one line), ?code? exit code (2 = bad input, 1 = failed run)
proc ::silt::util::fail {msg {code 2}} {
    return -code error -errorcode [list SILT $code] $msg
}

# pdk_root: $PDK_ROOT with sky130A checked. Results: the path.
proc ::silt::util::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set (expected the folder that holds sky130A)"
    }
    set r $::env(PDK_ROOT)
    if {![file isdirectory [file join $r sky130A]]} {
        fail "PDK_ROOT=$r has no sky130A folder"
    }
    return $r
}

# kitfile: a file of the kit, checked. Arguments: path below sky130A.
proc ::silt::util::kitfile {rel} {
    set f [file join [pdk_root] sky130A $rel]
    if {![file exists $f]} { fail "kit file missing: $f" }
    return $f
}

# build_dir: build/ under the project root, or $SILT_BUILD. Arguments: sub-path parts.
# SILT_BUILD moves the whole tree (tests use build/test); it must be a plain
# path: see build_root.
proc ::silt::util::build_dir {args} {
    set d [file join [build_root] {*}$args]
    file mkdir $d
    return [file normalize $d]
}

# copy_tree: copy the files of src into dst (created). Never overwrites:
# Results: error naming the first files that exist already, before anything is copied.
proc ::silt::util::copy_tree {src dst} {
    set files [files_below $src]
    set clash {}
    foreach f $files {
        if {[file exists [file join $dst $f]]} { lappend clash $f }
    }
    if {[llength $clash]} {
        fail "refusing to overwrite existing files in $dst: [join [lrange $clash 0 4] {, }][expr {[llength $clash] > 5 ? " ..." : ""}]"
    }
    foreach f $files {
        file mkdir [file dirname [file join $dst $f]]
        file copy [file join $src $f] [file join $dst $f]
    }
    return $files
}

# files_below: relative paths of the regular files below dir, sorted.
proc ::silt::util::files_below {dir {prefix {}}} {
    set out {}
    foreach p [lsort [glob -nocomplain -directory $dir -tails *]] {
        set full [file join $dir $p]
        set rel [expr {$prefix eq "" ? $p : [file join $prefix $p]}]
        if {[file isdirectory $full]} {
            lappend out {*}[files_below $full $rel]
        } elseif {[file isfile $full]} {
            lappend out $rel
        }
    }
    return $out
}

# nproc: cores available (for the parallel runner).
proc ::silt::util::nproc {} {
    if {[info exists ::env(SILT_JOBS)] && [string is integer -strict $::env(SILT_JOBS)]} {
        return $::env(SILT_JOBS)
    }
    if {[catch {exec nproc} n] || ![string is integer -strict $n]} { return 2 }
    return $n
}

proc ::silt::util::readfile {f} {
    set h [open $f r]; set t [read $h]; close $h; return $t
}
proc ::silt::util::writefile {f text} {
    file mkdir [file dirname $f]
    set h [open $f w]; puts -nonewline $h $text; close $h
}

# read_dict: a data file holding a Tcl dict; whole lines starting with # are comments.
proc ::silt::util::read_dict {f} {
    join [lsearch -all -inline -not -regexp [split [readfile $f] \n] {^\s*#}] \n
}

# ---------------------------------------------------------------- the sandbox
# Every tool that reads student input (xschem netlisting, ngspice, Magic,
# netgen, the student's Tcl) runs under bubblewrap: a read-only view of the
# system and the kit, the build tree hidden except this grade's own folder
# (read-only) and the one step folder it may write, no network, its own PID
# namespace (a process left in the background dies with the step), and
# prlimit caps on CPU time, address space and file size; the grader kills a
# step at its wall time. bwrap is the grader's own child (--die-with-parent):
# when the grader ends, by Ctrl-C or kill, every step ends with it. xschem
# evaluates tcleval(...) in attributes while netlisting, and lab 5's cell.tcl
# runs inside Magic: a submission is code, and this is what contains it
# (docs/architecture.md, 5).
namespace eval ::silt::util {
    # defaults per step; -time is wall seconds, -cpu CPU seconds, -mem and
    # -fsize MB (address space: ngspice with the combined library peaks near
    # 0.5 GB, Magic on the lab-5 cell near 0.3 GB)
    variable sandbox_defaults {-time 300 -cpu 600 -mem 4096 -fsize 512 -ro {} -rw {} -chdir {}}
}

# bwrap: the path of bubblewrap, or a one-line error (it is installed by make setup).
proc ::silt::util::bwrap {} {
    set b [auto_execok bwrap]
    if {$b eq ""} { fail "bubblewrap (bwrap) is not installed: run make setup (the grader never runs a submission without its sandbox)" 1 }
    return [lindex $b 0]
}

# sandbox: the command prefix that runs a program in the sandbox.
# Arguments: options -rw {dirs writable} -ro {dirs visible read-only from the
# hidden build tree} -chdir dir (also HOME) -time s -cpu s -mem MB -fsize MB.
# Results: a list; append the program and its arguments (never a shell string).
# -time is not enforced here: see run_sandboxed.
proc ::silt::util::sandbox {args} {
    variable sandbox_defaults
    set o [dict merge $sandbox_defaults $args]
    set cpu [expr {int(ceil([dict get $o -cpu]))}]
    # no `timeout` in front: bwrap must be the grader's own child, so that
    # --die-with-parent ends the step when the grader ends (Ctrl-C, kill);
    # the caller enforces the wall time (run_sandboxed, ::silt::bench::run)
    set lim [list prlimit --cpu=$cpu --as=[expr {[dict get $o -mem] * 1048576}] \
        --fsize=[expr {[dict get $o -fsize] * 1048576}] --core=0 --]
    # a step of a flow that already runs in the sandbox (lab 7's flow netlists
    # and simulates inside its own): bwrap cannot nest (it may not mount /proc
    # again), and the outer sandbox already confines it; the limits still apply
    if {[info exists ::env(SILT_SANDBOXED)]} {
        set wd [dict get $o -chdir]
        if {$wd eq ""} { set wd [lindex [dict get $o -rw] 0] }
        return [concat $lim [list env -C $wd HOME=$wd OMP_NUM_THREADS=1 {*}[preload env]]]
    }
    set cmd [concat $lim [list [bwrap] --ro-bind / / --dev /dev --proc /proc --tmpfs /tmp --tmpfs /dev/shm]]
    # a clone or a kit under /tmp (CI may clone anywhere) stays readable
    # under the fresh /tmp: the grader's code, models and the kit
    foreach d [list $::silt::root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]] {
        if {$d ne "" && [string match /tmp/* [file normalize $d]]} { lappend cmd --ro-bind [file normalize $d] [file normalize $d] }
    }
    # the other grades (other students' copies and results) are not visible
    set b [build_root]
    file mkdir $b
    lappend cmd --tmpfs $b
    foreach d [dict get $o -ro] { lappend cmd --ro-bind $d $d }
    foreach d [dict get $o -rw] { lappend cmd --bind $d $d }
    set wd [dict get $o -chdir]
    if {$wd eq ""} { set wd [lindex [dict get $o -rw] 0] }
    lappend cmd --unshare-all --die-with-parent --new-session \
        --setenv HOME $wd --setenv TMPDIR /tmp --setenv OMP_NUM_THREADS 1 --setenv SILT_SANDBOXED 1 {*}[preload bwrap] --chdir $wd --
    return $cmd
}

# preload: the allocator every sandboxed step runs with. ngspice spent half
# of its 6-7 s load of the whole combined sky130 library in glibc malloc/free
# (perf); with jemalloc (Debian libjemalloc2, make setup) it took 3.8 s. With
# one section loaded (::silt::kit::one_section) the gain is 5-10 % of a
# bench; the measures are the same to the last printed digit
# (docs/architecture.md, 5). Arguments: form, bwrap (--setenv pair) or env (NAME=VALUE).
# Results: the arguments, or none where the library is missing or
# SILT_MALLOC=glibc asks for the system's allocator (tests compare the two).
proc ::silt::util::preload {form} {
    variable jemalloc
    if {[info exists ::env(SILT_MALLOC)] && $::env(SILT_MALLOC) eq "glibc"} { return {} }
    if {![info exists jemalloc]} {
        set jemalloc ""
        foreach d {/usr/lib/x86_64-linux-gnu /usr/lib/aarch64-linux-gnu /usr/lib64 /usr/lib} {
            if {[file readable [file join $d libjemalloc.so.2]]} { set jemalloc [file join $d libjemalloc.so.2]; break }
        }
    }
    if {$jemalloc eq ""} { return {} }
    if {$form eq "bwrap"} { return [list --setenv LD_PRELOAD $jemalloc] }
    return [list LD_PRELOAD=$jemalloc]
}

# exit_status: the exit code of a finished child, from exec's error options.
# Results: the code; a child killed by a signal gives 128+signal, as a shell would.
proc ::silt::util::exit_status {opt} {
    set ec [dict get $opt -errorcode]
    switch -- [lindex $ec 0] {
        CHILDSTATUS { return [lindex $ec 2] }
        CHILDKILLED { return [expr {128 + [dict get {SIGHUP 1 SIGINT 2 SIGQUIT 3 SIGABRT 6 SIGKILL 9 SIGSEGV 11 SIGTERM 15 SIGXCPU 24 SIGXFSZ 25} [lindex $ec 2]]}] }
        NONE { return 0 }
    }
    return 1
}

# run_sandboxed: run CMD (a list) in the sandbox, stdin empty, stdout and
# stderr into LOG (capped at 16 MB), killed at its wall time (-time).
# Arguments: cmd, log, sandbox options. Results: exit code (124 = wall time,
# 152 = CPU time, 153 = file size, 134 = memory in Tcl).
proc ::silt::util::run_sandboxed {cmd log args} {
    set o [dict merge $::silt::util::sandbox_defaults $args]
    set chan [open |[concat [sandbox {*}$args] $cmd [list < /dev/null 2>@1]] r]
    set id [incr ::silt::util::run_id]
    variable run
    set run($id) 0
    set h [open $log w]
    fconfigure $chan -blocking 0
    fileevent $chan readable [list ::silt::util::_pipe $id $chan $h]
    set timer [after [expr {int([dict get $o -time] * 1000)}] [list ::silt::util::_expire $id [pid $chan]]]
    while {$run($id) == 0} { vwait ::silt::util::run($id) }
    after cancel $timer
    close $h
    fconfigure $chan -blocking 1
    set rc 0
    if {[catch {close $chan} msg opt]} { set rc [exit_status $opt] }
    if {$run($id) == 2} { set rc 124 }
    unset run($id)
    return $rc
}
# _pipe: copy a step's output to its log; mark the end (run = 1)
proc ::silt::util::_pipe {id chan h} {
    set chunk [read $chan]
    if {[tell $h] < 16000000} { puts -nonewline $h $chunk }
    if {[eof $chan]} { fileevent $chan readable {}; if {$::silt::util::run($id) == 0} { set ::silt::util::run($id) 1 } }
}
# _expire: the wall time is up: kill bwrap (its PID namespace, and every
# process in it, goes with it) and mark the step timed out (run = 2)
proc ::silt::util::_expire {id pids} {
    foreach p $pids { catch {exec kill -KILL $p} }
    set ::silt::util::run($id) 2
}

# build_root: the top of the build tree (build/ or $SILT_BUILD), checked: the
# grader writes it into decks and scripts, so it must be a plain path.
proc ::silt::util::build_root {} {
    if {[info exists ::env(SILT_BUILD)] && $::env(SILT_BUILD) ne ""} {
        set b [file normalize $::env(SILT_BUILD)]
    } else {
        set b [file normalize [file join $::silt::root build]]
    }
    if {![regexp {^[A-Za-z0-9_./+-]+$} $b]} {
        fail "the build folder '$b' must be a plain path (letters, digits, _ . / + -): decks and tool scripts name files in it (set SILT_BUILD)"
    }
    return $b
}

# path_key: a folder name for a submission: its base name made plain, and a
# hash of its absolute path (two students' lab1 folders get two run folders).
proc ::silt::util::path_key {path} {
    set path [file normalize $path]
    set h [lindex [exec sha256sum << $path] 0]
    set tail [regsub -all {[^A-Za-z0-9_.-]+} [file tail $path] _]
    return "[string range $tail 0 39]-[string range $h 0 11]"
}

# plain: a name made safe as one path component (tags, case names).
proc ::silt::util::plain {name} {
    regsub -all {[^A-Za-z0-9_.-]+} $name _
}

# with_lock: run SCRIPT in the caller while holding the lock DIR.lock (one
# grade of a submission at a time; a second one waits). A lock left by a
# process that no longer runs is taken over. Results: the script's result.
proc ::silt::util::with_lock {dir script} {
    set lock $dir.lock
    file mkdir [file dirname $lock]
    set said 0
    while {[catch {file mkdir $lock}] || ![_take $lock]} {
        set pidf [file join $lock pid]
        set pid [expr {[file exists $pidf] ? [string trim [readfile $pidf]] : ""}]
        if {$pid ne "" && ![file exists /proc/$pid]} { file delete -force $lock; continue }
        if {!$said} { progress "waiting for another grade of the same submission (lock $lock, pid $pid)"; set said 1 }
        after 500
    }
    try {
        return [uplevel 1 $script]
    } finally {
        file delete -force $lock
    }
}
# _take: make DIR/pid exclusively; 0 if another process holds the lock
proc ::silt::util::_take {lock} {
    if {[catch {open [file join $lock pid] {WRONLY CREAT EXCL}} h]} { return 0 }
    puts $h [pid]; close $h
    return 1
}

# copy_submission: copy a student's folder (regular files and folders only)
# into dst. A symbolic link is never followed (it could reach any file of the
# grading machine): the grade is refused naming it; so are devices, pipes,
# more than 2000 files or 64 MB (.git, .svn, .hg are left out). Results: the
# relative paths copied.
proc ::silt::util::copy_submission {src dst} {
    set files {}
    set total 0
    _walk $src {} files total
    file mkdir $dst
    foreach f $files {
        set to [file join $dst $f]
        file mkdir [file dirname $to]
        file copy -- [file join $src $f] $to
    }
    return $files
}
proc ::silt::util::_walk {dir rel filesVar totalVar} {
    upvar 1 $filesVar files $totalVar total
    foreach p [lsort [glob -nocomplain -directory $dir -tails * .*]] {
        # . and ..; version-control metadata is never part of a design
        if {$p in {. .. .git .svn .hg}} continue
        set full [file join $dir $p]
        set r [expr {$rel eq "" ? $p : [file join $rel $p]}]
        file lstat $full st
        switch -- $st(type) {
            link {
                fail "refusing the symbolic link [file join $dir $p] (-> [file readlink $full]): links are not followed out of a submission; copy the file in instead"
            }
            directory { _walk $full $r files total }
            file {
                lappend files $r
                incr total $st(size)
                if {[llength $files] > 2000 || $total > 64 * 1048576} {
                    fail "submission $dir is too large (more than 2000 files or 64 MB): hand in the lab's files only"
                }
            }
            default { fail "refusing [file join $dir $p]: a $st(type) is not a file a submission can hold" }
        }
    }
}

# progress: one line on stderr while a grade runs (SILT_QUIET=1 silences it).
proc ::silt::util::progress {msg} {
    if {[info exists ::env(SILT_QUIET)] && $::env(SILT_QUIET) ni {"" 0}} return
    puts stderr "silt: $msg"
    flush stderr
}

# tcl_calls: run a student's Tcl SCRIPT (a file) in its own sandboxed tclsh
# (lib/silt/tclrun.tcl) and make CALLS in it. Options: -procs {names it must
# define} -time s (default 10) -mem MB (256) -max_chars N (4096 per result).
# Results: dict {load {code msg} missing proc results {{code value} ...}}; a
# process stopped by a limit gives load {1 "time limit exceeded (N s)"} (or
# memory, or result size) and stopped 1, one line each.
proc ::silt::util::tcl_calls {script calls args} {
    set o [dict merge {-procs {} -time 10 -mem 256 -max_chars 4096} $args]
    set dir [build_dir tclrun [pid]-[clock clicks]]
    file copy -force -- $script [file join $dir student.tcl]
    set req [dict create script [file join $dir student.tcl] procs [dict get $o -procs] calls $calls \
        time_s [dict get $o -time] max_chars [dict get $o -max_chars]]
    writefile [file join $dir req.tcl] $req
    set outf [file join $dir out.tcl]
    set log [file join $dir tclsh.log]
    set t [dict get $o -time]
    set st [run_sandboxed [list [info nameofexecutable] [file join $::silt::libdir tclrun.tcl] [file join $dir req.tcl] $outf] \
        $log -rw [list $dir] -time [expr {$t + 5}] -cpu [expr {$t + 1}] -mem [dict get $o -mem] -fsize 1]
    set text [readfile $log]
    set out ""
    if {$st == 0 && [file exists $outf] && [file size $outf] < 1048576} { set out [readfile $outf] }
    file delete -force $dir
    if {$st == 0 && ![catch {dict size $out}] && [dict exists $out results]} { return $out }
    if {$st in {124 137 152}} {
        set msg "time limit exceeded ([dict get $o -time] s)"
    } elseif {[string match "*unable to*alloc*" $text] || $st == 134} {
        set msg "memory limit exceeded ([dict get $o -mem] MB)"
    } elseif {$st == 153} {
        set msg "result size limit exceeded"
    } else {
        set msg "stopped (exit $st): [lindex [split [string trim $text] \n] 0]"
    }
    return [dict create load [list 1 $msg] missing {} results {} stopped 1]
}
