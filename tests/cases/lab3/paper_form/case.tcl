# Zin,LNA = Rs as the paper's eqs. (1)/(2) assume, instead of the measured
# input impedance: the paper's trend returns (see labs/lab3/handout.md).
edits {{file zesd.tcl map {{set zlna_mode measured} {set zlna_mode paper}}}}
