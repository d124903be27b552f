# The answer file has no nf_eq5 (renamed away): a one-line error, exit 1.
edits {{file zesd.tcl map {{proc nf_eq5 {p zesd} } {proc nf_eq5_unfinished {p zesd} }}}}
