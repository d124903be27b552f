# monitor.tcl -- lab 6, the monitor bias of M1 (reference). Data only: a Tcl
# dict read by the grader (lab.tcl `inputs`), never run.
#
# King et al. (refs/002) regress the design-bias figure on the fab's standard
# bias. A monitor is worth its probe time only if it tracks the design bias
# (r close to 1) and is easy to hold on every wafer. gm at a fixed current
# depends on the inversion level: at the design's current density (~3.2
# uA/um, moderate inversion) gm/Id is set mostly by the slope factor, while far
# above it gm tracks mobility and series resistance that the design bias
# barely feels. Measured on this LNA's M1 (mc section, seed 1, 30 runs), r of
# gm(design) on gm(monitor): 0.948 at 2.27 mA and 1.0 V, 0.876 at 5 mA, 0.819
# at 10 mA (1.0 V); 0.464 at 2.27 mA and 0.3 V, near the edge of saturation
# where gm follows Vds. So: the design's current, rounded up, at a drain
# voltage well inside saturation and below the 1.8 V device's limit.
MON_VDS_V 0.9
MON_ID_MA 2.5
