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
proc ::silt::util::build_dir {args} {
    if {[info exists ::env(SILT_BUILD)] && $::env(SILT_BUILD) ne ""} {
        set b $::env(SILT_BUILD)
    } else {
        set b [file join $::silt::root build]
    }
    set d [file join $b {*}$args]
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
