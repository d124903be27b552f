# Bad submissions get one clear line and a non-zero exit, and the student's
# folder is never changed (lab 2 as the example lab).
source [file join [file dirname [info script]] common.tcl]
testConstraint lab2 [file exists [file join $::silt_root labs lab2 lab.tcl]]
set ::cases [file join $::silt_root tests cases lab2]

proc snapshot {dir} {
    set out {}
    foreach f [::silt::util::files_below $dir] {
        lappend out $f [file size [file join $dir $f]] [file mtime [file join $dir $f]] [::silt::util::readfile [file join $dir $f]]
    }
    return $out
}

test err-1.1 {a folder that does not exist} -constraints lab2 -body {
    silt grade 2 /no/such/folder
} -result {2 {} {silt grade: no such folder: /no/such/folder}}
test err-1.2 {a folder without the lab's schematic} -constraints lab2 -body {
    set d [tmpdir err12]
    ::silt::util::writefile [file join $d notes.txt] "hello"
    silt grade 2 $d
} -result [list 2 {} "silt grade: missing [file join $::env(SILT_BUILD) tmp err12 lna.sch] (lab 2 needs: lna.sch)"]
test err-1.3 {a schematic with ngspice control code is refused before anything runs} -constraints {lab2 xschem pdk} -body {
    file delete -force /tmp/silt_hostile_was_here
    set r [silt grade 2 [::silt::lab::case 2 [file join $::cases hostile]]]
    list [lindex $r 0] [lindex $r 2] [file exists /tmp/silt_hostile_was_here]
} -match glob -result {2 {silt grade: netlist line * '.control' is not allowed in a cell netlist (benches own analyses and includes)} 0}
test err-1.4 {a floating net is named instead of a singular-matrix timeout} -constraints {lab2 xschem pdk} -body {
    silt grade 2 [::silt::lab::case 2 [file join $::cases floating]]
} -result {2 {} {silt grade: floating net 'net1' in lna: only XLd connects to it (unconnected pin in the schematic?)}}
test err-1.5 {a file that is not a schematic} -constraints {lab2 xschem pdk} -body {
    set d [tmpdir err15]
    ::silt::util::writefile [file join $d lna.sch] "this is not xschem\n"
    set r [silt grade 2 $d]
    list [lindex $r 0] [llength [split [lindex $r 2] \n]] [string match "silt grade: *lna*" [lindex $r 2]]
} -result {2 1 1}
test err-1.6 {grading never changes the student's files} -constraints {lab2 xschem pdk ngspice} -body {
    set d [tmpdir err16]
    file copy [file join $::silt_root labs lab2 starter lna.sch] $d
    set before [snapshot $d]
    # one corner reads the files as three do (CI time)
    set ::env(SILT_CORNERS) tt
    silt grade 2 $d
    expr {[snapshot $d] eq $before}
} -cleanup {
    unset -nocomplain ::env(SILT_CORNERS)
} -result 1
test err-1.7 {a schematic whose pin is misnamed} -constraints {lab2 xschem pdk} -body {
    silt grade 2 [::silt::lab::case 2 [file join $::cases pin_renamed]]
} -result {2 {} {silt grade: lna.sch pins are {in rfout vdd vss}; the lab needs {in out vdd vss} (missing: out) (unknown: rfout)}}
test err-1.8 {the input device renamed: the op bench could not find it} -constraints {lab2 xschem pdk} -body {
    set d [tmpdir err18]
    set sch [::silt::util::readfile [file join $::silt_root labs lab2 ref lna.sch]]
    ::silt::util::writefile [file join $d lna.sch] [string map [list "name=M1\n" "name=MIN\n"] $sch]
    silt grade 2 $d
} -result {2 {} {silt grade: lna.sch needs a device named M1 (nfet_01v8_lvt): the benches read its operating point by that name}}
test bare-2.2 {pins on no device but a capacitor; the wrapper instance does not count} -body {
    set f [file join [tmpdir bare22] n.spice]
    ::silt::util::writefile $f ".subckt w PAD VSS NT\nXc VSS PAD NT top\n.ends w\n.subckt top VSS PAD NT\nC1 PAD VSS 1f\nXD1 VSS NT\n+ sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4\n.ends top\n"
    list [::silt::lab::bare_pins $f {PAD VSS NT} top] [::silt::lab::bare_pins $f {PAD VSS NT}]
} -result {PAD {}}
test float-2.1 {floating-net finder: only single-pin non-port nets} -body {
    set f [file join [tmpdir fl21] n.spice]
    ::silt::util::writefile $f ".subckt top a b\nXM1 a g net1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\nR1 g vss 1k\nXL1 net2 b vss spiral_n1p5_w10_s2_d100\n+ m=1\n.ends\n"
    ::silt::lab::floating $f
} -result {{top net1 XM1} {top net2 XL1}}

# --- hostile and unusual submissions (tests/cases/hostile) -------------------------
# Each case is a dict: lab N, edits to that lab's reference (as case.tcl), and
# files {NAME TEXT} to add. Every test checks the exit code, the verdict line,
# and that nothing outside the run folder changed: a marker file the case
# tries to create (SILT_HOSTILE_MARK), the student's folder (SILT_HOSTILE_DIR,
# byte for byte), and no process the case left behind ("sleep 317").
set ::hostile [file join $::silt_root tests cases hostile]
proc hostile {name} {
    set c [::silt::util::read_dict [file join $::hostile $name case.tcl]]
    set n [dict get $c lab]
    set d [file join $::env(SILT_BUILD) tmp hostile $name]
    if {[dict exists $c edits]} {
        ::silt::lab::patch $n [dict get $c edits] $d "hostile $name"
    } else {
        file delete -force $d; file mkdir $d
    }
    foreach {f text} [dict get [dict merge {files {}} $c] files] { ::silt::util::writefile [file join $d $f] $text }
    return $d
}
# lingering: pids of processes whose command line is `sleep 317`
proc lingering {} {
    set out {}
    foreach p [glob -nocomplain -directory /proc -tails {[0-9]*}] {
        if {[catch {::silt::util::readfile /proc/$p/cmdline} c]} continue
        if {$c eq "sleep\x00317\x00"} { lappend out $p }
    }
    return $out
}
# graded_hostile: run `silt ARGS` on a hostile folder DIR. Results: {exit stderr
# marker-created student-folder-changed lingering}
proc graded_hostile {dir args} {
    set mark [file join /tmp silt_hostile_mark_[pid]]
    file delete -force $mark
    set ::env(SILT_HOSTILE_MARK) $mark
    set ::env(SILT_HOSTILE_DIR) $dir
    set before [snapshot $dir]
    set r [silt {*}$args]
    after 200
    set res [list [lindex $r 0] [lindex $r 2] [file exists $mark] [expr {[snapshot $dir] ne $before}] [lingering]]
    unset ::env(SILT_HOSTILE_MARK) ::env(SILT_HOSTILE_DIR)
    return $res
}
# rundir: the run folder of a graded folder
proc rundir {n dir} { file join $::env(SILT_BUILD) grade lab$n [::silt::util::path_key $dir] }

test host-1.1 {tcleval in a schematic runs only inside the sandbox: no marker, no write to the student's folder, no process left; the refusal (renamed pin) exits 2} -constraints {lab2 xschem pdk} -body {
    set d [hostile tcleval_netlist]
    lassign [graded_hostile $d grade 2 $d] rc err mark changed left
    list $rc $err $mark $changed $left [file exists [file join [rundir 2 $d] netlist ran_in_sandbox]]
} -result {2 {silt grade: lna.sch pins are {in rfout vdd vss}; the lab needs {in out vdd vss} (missing: out) (unknown: rfout)} 0 0 {} 1}
test host-1.2 {lab 5 cell.tcl runs inside the sandbox with Magic: no marker, no write to the student's folder, no process left; the bench rows FAIL: no extracted netlist (exit 1)} -constraints {xschem pdk magic netgen ngspice} -body {
    set d [hostile magic_cell_tcl]
    lassign [graded_hostile $d grade 5 $d] rc err mark changed left
    list $rc $err $mark $changed $left [file exists [file join [rundir 5 $d] flow mag ran_in_sandbox]]
} -result {1 {} 0 0 {} 1}
test host-1.3 {a grader killed while xschem runs student code leaves no process behind} -constraints {lab2 xschem pdk} -body {
    set d [hostile tcleval_blocking]
    set pid [exec [info nameofexecutable] $::silt_bin grade 2 $d > /dev/null 2> /dev/null &]
    # wait until the student's sleep runs, then kill the grader outright
    for {set i 0} {$i < 100 && ![llength [lingering]]} {incr i} { after 100 }
    set running [llength [lingering]]
    exec kill -KILL $pid
    after 1000
    list $running [lingering]
} -result {1 {}}
test host-1.4 {student code that never returns stops xschem at its 20 s limit: exit 2, one line, nothing left} -constraints {lab2 xschem pdk} -body {
    set d [hostile tcleval_blocking]
    set t0 [clock seconds]
    lassign [graded_hostile $d grade 2 $d] rc err mark changed left
    list $rc [string match "silt grade: xschem did not finish netlisting lna.sch in 20 s (code in an attribute?): see *xschem.log" $err] $left [expr {[clock seconds] - $t0 < 35}]
} -result {2 1 {} 1}
test host-2.1 {an .include in a code block is refused by the netlist whitelist} -constraints {lab2 xschem pdk} -body {
    set d [hostile include_code_block]
    lrange [graded_hostile $d grade 2 $d] 0 3
} -match glob -result {2 {silt grade: netlist line * '.include' is not allowed in a cell netlist (benches own analyses and includes)} 0 0}
test host-2.2 {a .lib written by a symbol's format string is refused} -constraints {lab2 xschem pdk} -body {
    set d [hostile include_format]
    lrange [graded_hostile $d grade 2 $d] 0 3
} -match glob -result {2 {silt grade: netlist line * '.lib' is not allowed in a cell netlist (benches own analyses and includes)} 0 0}
test host-2.3 {a .control smuggled through a newline in an attribute never becomes a control block (xschem prefixes X to each line; the stray nets are refused); the shell never runs} -constraints {lab2 xschem pdk} -body {
    file delete -force /tmp/silt_hostile_attr
    set d [hostile include_newline_attr]
    concat [lrange [graded_hostile $d grade 2 $d] 0 3] [file exists /tmp/silt_hostile_attr]
} -match glob -result {2 {silt grade: *} 0 0 0}
test host-2.4 {a .subckt with the name of the grader's spiral model is refused} -constraints {lab2 xschem pdk} -body {
    set d [hostile shadow_spiral_model]
    lrange [graded_hostile $d grade 2 $d] 0 3
} -match glob -result {2 {silt grade: netlist line *: .subckt spiral_n2p5_w30_s2_d400 *} 0 0}
test host-2.5 {whitelist: what a netlist may hold} -body {
    set f [file join [tmpdir host25] n.spice]
    set out {}
    foreach {name text} {
        ok          ".subckt lna in out w=2\nR1 in out 1k\nXM1 out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W='2*1'\n+ nf=2\n.param w1=2 w2='w1*2'\n.ends\n"
        kit_name    ".subckt sky130_fd_pr__nfet_01v8 d g s b\nR1 d s 1\n.ends\n"
        not_own     ".subckt lna in out\n.ends\n.subckt helper a b\nR1 a b 1\n.ends\n"
        outside     ".subckt lna in out\nR1 in out 1k\n.ends\nR2 in 0 1\n"
        xspice      ".subckt lna in out\nA1 in filesrc\n.ends\n"
        quote       ".subckt lna in out\nR1 in out r=\"1k\"\n.ends\n"
        param_expr  ".subckt lna in out\n.param w=\[exec rm\]\n.ends\n"
        model       ".subckt lna in out\n.model d1 d\n.ends\n"
    } {
        ::silt::util::writefile $f $text
        lappend out "$name [expr {[catch {::silt::lab::check_netlist $f {lna}} e opt] ? "[lindex [dict get $opt -errorcode] 1]: $e" : "ok"}]"
    }
    join $out \n
} -result {ok ok
kit_name 2: netlist line 1: .subckt sky130_fd_pr__nfet_01v8 would replace a model the grader or the kit owns: rename the schematic
not_own 2: netlist line 3: .subckt helper is not one of the submission's schematics (lna): a subcircuit comes from a schematic, not from an attribute
outside 2: netlist line 4: 'R2 in 0 1' outside the cell's subcircuit is not allowed (benches own analyses and includes)
xspice 2: netlist line 2: element 'A1' is not of an allowed kind (R C L K M X D Q J V I E F G H B)
quote 2: netlist line 2: element R1 holds characters a circuit element does not need (quotes, $, ;, \ or control characters)
param_expr 2: netlist line 2: a .param may only set names to numbers or expressions here
model 2: netlist line 2: '.model' is not allowed in a cell netlist (benches own analyses and includes)}
test host-3.1 {a symbolic link out of the submission is refused in one line naming it; nothing is read through it} -constraints {lab2} -body {
    set d [tmpdir host31]
    file copy [file join $::silt_root labs lab2 ref lna.sch] $d
    file link -symbolic [file join $d notes.txt] /etc/passwd
    lrange [graded_hostile $d grade 2 $d] 0 3
} -result [list 2 "silt grade: refusing the symbolic link [file join $::env(SILT_BUILD) tmp host31 notes.txt] (-> /etc/passwd): links are not followed out of a submission; copy the file in instead" 0 0]
test host-3.2 {the lab's own schematic as a link is refused before xschem reads it} -constraints {lab2} -body {
    set d [tmpdir host32]
    file link -symbolic [file join $d lna.sch] [file join $::silt_root labs lab2 ref lna.sch]
    lindex [silt grade 2 $d] 0
} -result 2
test host-3.3 {a file that is not a schematic: one line, exit 2, before any tool reads it} -constraints {lab2} -body {
    set d [tmpdir host33]
    ::silt::util::writefile [file join $d lna.sch] "#!/bin/sh\nrm -rf /\n"
    silt grade 2 $d
} -result {2 {} {silt grade: lna.sch is not an xschem schematic (its first line must be 'v {xschem version=...}'): save it from xschem}}

# --- runaway work ------------------------------------------------------------------
test host-5.1 {a bench that runs away stops at 5x the reference's time (30 s), its rows FAIL naming bench, corner and cause, the other benches still grade} -constraints {xschem pdk ngspice} -setup {
    set ::env(SILT_CORNERS) tt
} -body {
    # tests/cases/hostile/runaway_array: lab 1's reference with Dp1 as 12000
    # parallel diodes; its pulse bench runs far past the reference's time
    set d [::silt::lab::case 1 [file join $::silt_root tests cases hostile runaway_array]]
    set t0 [clock seconds]
    lassign [silt grade 1 $d] rc out
    list $rc [expr {[clock seconds] - $t0 < 90}] \
        [expr {[regexp -line {^    FAIL at corner tt: bench esd_pulse at tt stopped at its time limit \(30 s, 5x the reference's 5.4 s\); likely cause: .+; run it by hand: silt deck 1 DIR esd_pulse tt \(.*ngspice.log\)$} $out] ? 1 : $out}] \
        [regexp -line {^clamp_leak +tt +[0-9.e-]+ uA .*PASS  -$} $out]
} -cleanup {
    unset ::env(SILT_CORNERS)
} -result {1 1 1 1}

# --- paths are data, concurrency, determinism, staff output -------------------------
# One lab-2 submission (the reference) at tt only (SILT_CORNERS), in a plain
# folder and in a folder whose name holds a space, a quote, ';', '$' and
# non-ASCII. Graded once alone; then at the same time: a class batch of
# {plain, odd, a link-holding folder} with --csv and --json, and a single
# grade of the odd folder (the same folder as the batch's second: the lock).
# Every table must be byte-identical to the first; nothing in the folders changes.
# bg: start `silt ARGS` in the background; Results: the prefix of its out/err/rc files
proc bg {tag args} {
    set p [file join $::env(SILT_BUILD) tmp bg-$tag]
    file delete -force $p.rc
    exec sh -c {"$@" > "$0.out" 2> "$0.err"; echo $? > "$0.rc"} $p [info nameofexecutable] $::silt_bin {*}$args &
    return $p
}
proc bg_wait {p} {
    for {set i 0} {$i < 1200 && ![file exists $p.rc]} {incr i} { after 250 }
    after 100
    list [string trim [::silt::util::readfile $p.rc]] [::silt::util::readfile $p.out] [::silt::util::readfile $p.err]
}
proc table_of {text} {
    # the grade table: from the header row to the "grade lab" line
    regexp {row +corner.*?grade lab [^\n]*} $text t
    return $t
}
test host-4.1 {paths are data; two grades at once (same and different folders) give the first table byte for byte; batch --csv/--json; progress lines} -constraints {lab2 xschem pdk ngspice} -setup {
    set ::env(SILT_CORNERS) tt
    set root [tmpdir host41]
    set plain [file join $root plain lab2]
    set odd [file join $root "we ird'q;\$(x) é" lab2]
    set linked [file join $root linked lab2]
    foreach d [list $plain $odd $linked] {
        file mkdir $d
        file copy [file join $::silt_root labs lab2 ref lna.sch] $d
    }
    file link -symbolic [file join $linked size.tcl] /etc/hostname
    set snap [list [snapshot $plain] [snapshot $odd]]
} -body {
    lassign [silt grade 2 $plain] rc1 out1
    set t1 [table_of $out1]
    set ::env(SILT_QUIET) 0
    set b [bg batch grade 2 $plain $odd $linked --csv [file join $root class.csv] --json [file join $root class.json]]
    set o [bg odd grade 2 $odd]
    lassign [bg_wait $o] rco outo erro
    lassign [bg_wait $b] rcb outb errb
    set ::env(SILT_QUIET) 1
    set csv [split [string trim [::silt::util::readfile [file join $root class.csv]]] \n]
    set json [::silt::util::readfile [file join $root class.json]]
    # the rows of each graded submission in the CSV, without the folder column
    set rows {}
    foreach l [lrange $csv 1 end] { dict lappend rows [lindex [split $l ,] 0] [join [lrange [split $l ,] 1 end] ,] }
    list $rc1 [regexp {grade lab 2: 7 passed, 0 failed} $t1] \
        odd $rco [expr {[table_of $outo] eq $t1}] \
        progress [regexp -line {^silt: lab 2: lna_sp +tt +done +[0-9.]+ s  \(\d/4, [0-9]+ s since start\)$} $erro] \
        batch $rcb [string trim $outb] \
        [regexp -line {^silt: \[1/3\] .*plain/lab2: 7 passed, 0 failed \(exit 0, [0-9.]+ s\)$} $errb] \
        [regexp -line {^silt: \[3/3\] .*linked/lab2: refused: refusing the symbolic link .*size.tcl \(-> /etc/hostname\).*\(exit 2, [0-9.]+ s\)$} $errb] \
        csv [llength $csv] [lindex $csv 0] [expr {[dict get $rows [file normalize $plain]] eq [dict get $rows [file normalize $odd]]}] \
        json [regexp {"verdict": "PASS"} $json] [regexp {"verdict": "REFUSED"} $json] [regexp {"versions": \{"ngspice": "[^"]+", "xschem": "[^"]+"} $json] [regexp {"seed": null} $json] \
            [regexp {\{"row": "nf_esd", "corner": "tt", "value": [0-9.]+, "unit": "dB", "limit": "<= 3.5", "verdict": "PASS", "note": "", "hint": ""\}} $json] \
        unchanged [expr {[list [snapshot $plain] [snapshot $odd]] eq $snap}]
} -cleanup {
    unset ::env(SILT_CORNERS)
} -result {0 1 odd 0 1 progress 1 batch 2 {grade lab 2: 3 submissions: 2 all PASS, 0 with a FAIL, 1 refused} 1 1 csv 16 submission,exit,row,corner,value,unit,limit,verdict,hint,note 1 json 1 1 1 1 1 unchanged 1}

cleanupTests
