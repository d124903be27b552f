# monitor.tcl -- lab 6, the monitor bias of M1 (reference). Data only: a Tcl
# dict read by the grader (lab.tcl `inputs`), never run.
#
# King et al. (refs/002) regress the design-bias figure on the fab's standard
# bias. A monitor is worth its probe time only if it tracks the design bias
# (r close to 1) and is easy to hold on every wafer. gm at a fixed current
# depends on the inversion level: at the design's current density (~3.2
# uA/um, moderate inversion) gm/Id is set mostly by the slope factor, while far
# above it gm tracks mobility and series resistance that the design bias
# barely feels (measured on this LNA's M1, mc section, 30 runs: r = 0.95 at
# 2.27 mA and 1.0 V, 0.88 at 5 mA, 0.83 at 10 mA; 0.46 at 2.27 mA and 0.3 V,
# where the device leaves saturation). So: the design's current, rounded,
# at a drain voltage the monitor holds in saturation with margin.
MON_VDS_V 0.9
MON_ID_MA 2.5
