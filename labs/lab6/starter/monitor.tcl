# monitor.tcl -- lab 6, the monitor bias of M1 (starter). Data only: a Tcl
# dict read by the grader (lab.tcl `inputs`), never run. Ranges: MON_VDS_V
# 0.05-1.8 V, MON_ID_MA 0.01-20 mA.
#
# The values below are a fab's habit (a high-current "standard" bias, as
# King's 8.0 V/22.5 mA), not a choice. Choose yours and say here why: what
# makes a monitor bias track the design bias (r of Table 2), and what makes
# it easy to hold on every wafer?
MON_VDS_V 1.2
MON_ID_MA 10
