# Lab 6 key (instructor's; not copied by `silt start`)

Reference figures: `bin/silt ref 6` on lab 2's and lab 4's references as of
commit 6ac3d29 (pad-diode rs corrected, lib/silt/kit.tcl), seed 1, monitor
bias 0.9 V / 2.5 mA (labs/lab6/ref/monitor.tcl). They move when those
references move: re-run and update this page. Rows the reference fails are
listed in spec/unmet.tsv.

## Corners: the system at 45 points (analysis/pvt-*.txt)

S21 and NF at 2.7 GHz (NF IEEE, 290 K), worst S11 over 2.6-2.8 GHz, Idd.
Limits: S21 >= 12 dB (>= 8 at ss, sf, fs), S11 <= -10 dB, NF <= 3.5 dB, Idd <= 3 mA.

| corner | T (C) | VDD (V) | S21 (dB) | S11 (dB) | NF (dB) | Idd (mA) |
|---|---|---|---|---|---|---|
| tt | -40 | 1.08 / 1.2 / 1.32 | 10.65 / 13.01 / 14.72 | -7.35 / -7.89 / -8.31 | 3.36 / 2.72 / 2.33 | 1.33 / 1.95 / 2.70 |
| tt | 27 | 1.08 / 1.2 / 1.32 | 9.72 / 11.75 / 13.28 | -8.23 / -8.68 / -9.05 | 4.46 / 3.80 / 3.37 | 1.68 / 2.31 / 3.05 |
| tt | 125 | 1.08 / 1.2 / 1.32 | 8.08 / 9.83 / 11.20 | -9.37 / -9.70 / -9.97 | 6.11 / 5.43 / 4.95 | 2.10 / 2.73 / 3.44 |
| ss | -40 | 1.08 / 1.2 / 1.32 | 10.20 / 12.62 / 14.34 | -6.95 / -7.46 / -7.89 | 3.53 / 2.84 / 2.43 | 1.22 / 1.75 / 2.38 |
| ss | 27 | 1.08 / 1.2 / 1.32 | 9.22 / 11.32 / 12.87 | -7.88 / -8.30 / -8.66 | 4.70 / 3.98 / 3.51 | 1.52 / 2.07 / 2.70 |
| ss | 125 | 1.08 / 1.2 / 1.32 | 7.52 / 9.34 / 10.74 | -9.03 / -9.34 / -9.59 | 6.45 / 5.70 / 5.18 | 1.89 / 2.44 / 3.06 |
| ff | -40 | 1.08 / 1.2 / 1.32 | 11.22 / 13.57 / 15.21 | -7.89 / -8.66 / -9.20 | 3.12 / 2.53 / 2.17 | 1.60 / 2.45 / 3.57 |
| ff | 27 | 1.08 / 1.2 / 1.32 | 10.38 / 12.36 / 13.83 | -8.90 / -9.44 / -9.83 | 4.13 / 3.53 / 3.13 | 2.02 / 2.89 / 3.95 |
| ff | 125 | 1.08 / 1.2 / 1.32 | 8.83 / 10.52 / 11.83 | -9.92 / -10.32 / -10.62 | 5.66 / 5.05 / 4.61 | 2.54 / 3.38 / 4.36 |
| sf | -40 | 1.08 / 1.2 / 1.32 | 11.98 / 13.95 / 15.39 | -8.40 / -9.09 / -9.59 | 3.01 / 2.54 / 2.24 | 1.64 / 2.33 / 3.17 |
| sf | 27 | 1.08 / 1.2 / 1.32 | 10.91 / 12.63 / 13.94 | -9.36 / -9.82 / -10.12 | 4.07 / 3.57 / 3.22 | 1.99 / 2.68 / 3.48 |
| sf | 125 | 1.08 / 1.2 / 1.32 | 9.16 / 10.68 / 11.87 | -10.25 / -10.57 / -10.80 | 5.66 / 5.12 / 4.73 | 2.40 / 3.08 / 3.84 |
| fs | -40 | 1.08 / 1.2 / 1.32 | 8.91 / 11.77 / 13.82 | -6.60 / -7.18 / -7.72 | 3.93 / 3.02 / 2.50 | 1.07 / 1.61 / 2.29 |
| fs | 27 | 1.08 / 1.2 / 1.32 | 8.24 / 10.65 / 12.44 | -7.59 / -8.08 / -8.53 | 5.01 / 4.12 / 3.57 | 1.40 / 1.97 / 2.65 |
| fs | 125 | 1.08 / 1.2 / 1.32 | 6.80 / 8.83 / 10.40 | -8.79 / -9.17 / -9.49 | 6.67 / 5.80 / 5.21 | 1.82 / 2.41 / 3.08 |

pvt_pass = 0 of 9 at every corner. Handout item 1 (corners): S11 fails nearly everywhere
(the LNA was matched on lab 2's 600 fF diode fixture; with lab 4's network
Dn1 sits behind the tank, so the pad sees ~300 fF less); it improves with
temperature and supply as Id, gm and the gate's real part rise. NF fails
first with temperature (125 C: 4.6-6.7 dB; gm falls as mobility falls, and
the source term scales with T), S21 first with falling supply (1.08 V: 8-11
dB). Idd follows VDD almost in proportion (1.3 to 2.7 mA at -40 C, tt) because
the bias is Rref from VDD into a diode-connected MB: Iref = (VDD - Vgs)/Rref;
with temperature the current rises too (Idd 1.95, 2.31, 2.73 mA at -40, 27,
125 C, tt, 1.2 V). A
reference that holds the current (a constant-gm / beta-multiplier cell with
its start-up, or a bandgap-derived current) is issue 13's redesign.

## Monte Carlo (analysis/mc-*.txt), seed 1, 30 runs + 60 monitor draws

| | mc (process) | tt_mm (mismatch) |
|---|---|---|
| gm fit a, b (mS), r | 0.36518, 27.567, 0.9480 | 0.75524, 8.1041, 1.0000 |
| Cgs fit a, b (fF), r | 0.93223, 24.427, 0.9999 | 0.95772, 15.17, 1.0000 |
| separate device: r(gm), r(Cgs) | -0.078, -0.028 | -0.258, -0.259 |
| Table 3 gm mean, sd (mS): predicted / simulated | 45.794, 0.0613 / 45.801, 0.0675 | 45.809, 0.00060 / 45.810, 0.00078 |
| Table 3 Cgs mean, sd (fF): predicted / simulated | 362.61, 2.86 / 362.99, 3.03 | 362.17, 0.0086 / 362.16, 0.0112 |
| sigma Id of M1 in the circuit | 0.263 mA (11.6 %) | 0.193 mA (8.4 %) |
| S21 mean, sigma, min (dB) | 11.696, 0.638, 10.18 | 11.760, 0.471, 10.74 |
| NF mean, sigma, max (dB) | 3.825, 0.204, 4.32 | 3.803, 0.141, 4.12 |
| Idd mean, sigma, max (mA) | 2.310, 0.263, 2.84 | 2.323, 0.194, 2.93 |
| predicted sigma S21: King term, bias term, total (dB) | 0.0086, 0.665, 0.665 | 0.0001, 0.488, 0.488 |
| predicted / simulated | 1.042 | 1.036 |
| Cpk (S21 >= 12 dB) | -0.159 | -0.170 |
| yield | 8/30 = 26.7 % | 8/30 = 26.7 % |

Sensitivities of the nominal system (gate -/+ 5 mV): dS21/dgm = 0.1405 dB/mS,
dgm/dId = 17.96 mS/mA (so dS21/dId = 2.52 dB/mA; the runs' own S21-on-Id
slope is 2.39 dB/mA, r = 0.988).

Monitor choice (mc, 30 runs; r of gm(design) on gm(monitor)): 0.948 at
2.27 mA / 1.0 V, 0.948 at 2.5 mA / 0.9 V (the reference; the design bias's Vds taken at M1's terminals), 0.876 at 5 mA,
0.819 at 10 mA / 1.0 V, 0.823 at 10 mA / 1.2 V (the starter: `mc_fit_r`
fails), 0.464 at 2.27 mA / 0.3 V. In `tt_mm` the mismatch moves M1 as one
parameter, so any monitor gives r = 1.0000: the residual is zero there and
a residual left out shows only in `mc` (handout item 3).

Handout item 2, the separate device: M1 of a second LNA copy at the same
monitor bias has r = -0.08 (gm) in `mc` and -0.26 in `tt_mm`: the draws are
per instance, so a monitor that is another device does not track M1.

Handout item 4, the residual: sigma_res is the part of the design-bias
spread the monitor does not see; leave it out and the predicted sigma is
too narrow by about a factor r (sigma_d^2 (1 - r^2) is dropped). In `mc`
the reference's Table 3 (residual included) gives sigma gm 0.0613 mS
against 0.0675 mS in the 30 simulated runs.

Handout item 7 (King's caveat), the reference answer:
(a) d ln|S21| / d ln gm = (0.1405 dB/mS / 8.686 dB) x 45.83 mS = 0.74, not 1:
the input match (Ls, Lg, Cgs) and the output tank take part of any gm
change. (b) King's term explains 0.0086 dB of 0.638 dB in `mc` (0.02 % of the
variance): gm at a *fixed* bias varies by 0.13 % in this device (700 um: the
per-instance draws average over the width, and in moderate inversion gm/Id
is set mostly by the slope factor, not by the mobility); the circuit's gm moves by
10 % because the bias current moves by 11.6 %. (c) A King-only prediction
says sigma(S21) = 0.009 dB: a design centred only 0.3 dB above the limit
would look like Cpk ~ 11; the product has Cpk < 0 and 27 % yield. The monitor that catches
the real spread is the *bias current* of the LNA (Idd, r = 0.99 with S21),
or, at device level, the mirror's current at the design Vgs: the ratio of
the mirror device MB to M1 is what the process and the mismatch move, and
it is set by one 10 um finger.

## Runtimes (CPU seconds, best of three, one core)

Measured 2026-12-16 with the grader's decks, which load one section of the
kit's model library (lib/silt/kit.tcl); the first column is the earlier
measurement with the whole library loaded (~3 s of every process; 8 cores
shared by seven sessions, load 10-12).

| | whole library | one section |
|---|---|---|
| sys_mc, 1 run (model load + nominal + sensitivity + 1 run) | 3.9 | 0.46 |
| sys_mc, 30 runs in one process | 5.6 (1.4 x one run) | 2.6 (5.7 x one run; 30 processes ~14) |
| sys_mc, 30 runs + 60 monitor draws (as graded) | 8.0 | 5.7 |
| sys_pvt, one corner, 9 points | 3.1 | 0.3 |
| `silt ref 6` (5 corner benches + 2 sections) | ~45 CPU, ~30 s wall with 3 jobs | ~13 CPU, 7 s wall with 3 jobs |
