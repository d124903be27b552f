# Lab 6: the protected LNA over corners, and a Monte Carlo read the King way

The first five labs designed an LNA (lab 2) and the ESD network on its pad
(labs 1, 4, 5) at three process corners, 27 C and 1.2 V. A product ships at
every temperature and supply it meets, from wafers that differ. This lab
measures the LNA **with its ESD network** (the system) over process,
temperature and supply, runs a fixed-seed Monte Carlo, and predicts the
spread of S21 the way King et al. (refs/002, "King" below) predicted the gain
of their LNA: from a device monitor measured at a bias the fab can hold, by
regression (King Table 2) and transformation of the monitor's record (King
Table 3).

Start: `bin/silt start 6 DIR --no-open` (there is no schematic to draw).
Grade: `bin/silt grade 6 DIR`. The reference: `bin/silt ref 6`.

## 1. The system and what you hand in

The benches instantiate lab 2's cell `lna` (pins in out vdd vss) and lab 4's
cell `esd_tank` (pins pad vdd vss) on one pad. The grader netlists them from
your lab-6 folder if it holds `lna.sch` or `esd_tank.sch` (with the files
they need: `clamp.sch`, `clamp.sym` for the tank), otherwise from the course
references as they stand (`labs/lab2/ref`, `labs/lab4/ref`): copy your own
lab-2 or lab-4 design in to grade the system you built. The input device
must be named M1 (as lab 2 requires) and its gate, drain and source nets
`g`, `d1` and `s` (as lab 2's starter names them): the Monte Carlo bench
probes M1 through those nets, and the grader stops with a note if the probe
did not hold M1 at its bias.

You hand in two files:

- `monitor.tcl`: the monitor bias of M1 (a data dict: `MON_VDS_V`,
  `MON_ID_MA`), with your reasons in its comments (section 4).
- `fit.tcl`: your analysis, a Tcl script whose `analyse` the grader runs in
  a safe interpreter (arithmetic only, 10 s) once per Monte Carlo section.
  Its header states the contract: what it receives and what it returns.

## 2. Corners: bench/sys_pvt.spice

Five process corners (tt, ss, ff, sf, fs), each one ngspice process that
loads the models once and loops over temperature (-40, 27, 125 C, `set temp`)
and supply (1.08, 1.2, 1.32 V, `alter vdd`): op for Idd, then sp from 2.6 to
2.8 GHz with noise for the worst S11, and S21 and NF at 2.7 GHz. ngspice's sp
puts the port noise at the circuit temperature (a 50 ohm series resistor
reads 3.0103 dB at every temperature), so the bench rescales F - 1 by
T/290 K for the IEEE noise figure.

Row `pvt_pass` counts, per corner, the points at which the system meets the
LNA rows of spec/spec.tsv (S21 >= 12 dB, >= 8 dB at the slow-n corners ss,
sf, fs; S11 <= -10 dB; NF <= 3.5 dB; Idd <= 3 mA). The table of all 45
points is written to `build/grade/lab6/<folder>/analysis/pvt-<corner>.txt`.

Question 1: which row fails first as the temperature rises, and which as the
supply falls? What in the bias network of the lab-2 LNA makes Idd follow
VDD, and what would hold it?

## 3. What ngspice's Monte Carlo does (measure, do not assume)

Two sections of `combined/sky130.lib.spice` vary the devices: `mc`
(process, `MC_PR_SWITCH=1`) and `tt_mm` (mismatch only, `MC_MM_SWITCH=1`).
bench/sys_mc.spice runs 30 draws of each, all in one ngspice process per
section, and prints every number of every run. Facts it relies on, each
checked on this machine:

- **Draws are per device instance**, in both sections: two identical FETs
  side by side differ as much as two dice. A monitor that is *another*
  device does not track M1. The bench measures one anyway, M1 of a second
  copy of the LNA (`gm_sep_ms`), so you can see it.
- **The seed**: `setseed N` once, then `reset` before every run redraws from
  the seeded generator: the same seed gives the same 30 runs. A
  `.options seed=N` line is re-applied at every `reset` (every run then
  draws the same numbers); `set rndseed` in `.spiceinit` did not repeat.
- **Device order** in the deck and netlist is part of the draw. The grader
  fixes both; a design change changes the draws (that is not a bug).
- **The probe**: King measured the same devices at the design bias and at
  the standard bias. The bench does the same on M1 inside the circuit: with
  VDD at 0 V (cascode off), switch resistors (1 mohm on, 1 Tohm off) tie M1's
  source to 0 V, its drain to a current source and its gate to an ideal
  amplifier that holds the drain at Vds: fixed Vds and Id, one op per bias,
  no reset in between, so both biases see the same draw. Then the probe is
  released and the same draw's system gives Idd, S21 and NF.
- **Design bias**: M1's own Vds and Id in the nominal system (the section's
  switch off = tt, 27 C, 1.2 V).
- Cgs is BSIM4's intrinsic op-point value; the overlap (W cgso) is fixed by
  the model card and varies in neither section.

The data your `analyse` receives are listed in fit.tcl's header: per run
gm and Cgs at both biases, M1 in the working circuit (Id, gm), Idd, S21, NF;
60 further draws at the monitor bias only (the fab's long-term monitor
record, King Figs. 2 and 3); the nominal system; and two sensitivity points
(M1's gate forced 5 mV below and above its nominal voltage).

## 4. The monitor bias (monitor.tcl)

A monitor is worth its probe time if it tracks the design bias (King
Table 2 reports r = 0.92 for gm) and a fab can hold it on every wafer.
Choose Vds and Id for M1 and justify them. Hints: what sets gm at a fixed
current in moderate inversion, and what in strong inversion? Where does the
design bias sit? Try two or three choices (the grader prints r in the
`mc_fit_r` note) and say what you saw.

## 5. The analysis (fit.tcl)

1. **Table 2**: fit gm(design) = a gm(monitor) + b by least squares, with the
   correlation coefficient r, on the same instance; the same for Cgs.
2. **Table 3**: map the monitor record through the fits: mean a m + b, and
   sigma_d^2 = a^2 sigma_m^2 + sigma_res^2. The residual is the part of the
   design-bias spread the monitor does not see; leave it out and the
   prediction is too narrow by about a factor r.
3. **S21**: from the sensitivity points, dS21/dgm and dgm/dId of the
   nominal system. In the circuit gm moves for two reasons: the process at
   a fixed bias (King's term, from step 2) and the bias current that the
   bias network sets (a separate term: take sigma of M1's current from the
   runs). Treat them as independent and predict sigma(S21); compare with the
   sigma of the 30 simulated S21 values.
4. **Cpk and yield** of the simulated S21 against the S21 row (>= 12 dB):
   Cpk = (mean - LSL)/(3 sigma), one-sided; yield = runs meeting the row.

Conventions (graded to 1 %): sample sigma with n - 1; residual variance
SSres/(n - 2).

Question 2 (King's caveat): King's conclusions say the method worked so
well because a distributed amplifier is not reactively matched and its gain
follows RF gm one to one, and that other designs may be harder. Show how far
that holds for this inductively degenerated, reactively matched LNA: (a) the
elasticity d ln|S21| / d ln gm from the sensitivity points (1 for a
distributed amplifier); (b) the share of sigma(S21) that King's term
explains against the bias-current term; (c) what a King-only prediction
would have told the product engineer, and which monitor would have caught
the real spread.

## 6. Rows (spec/spec.tsv), per section mc and tt_mm

| row | what | limit |
|---|---|---|
| mc_yield | simulated runs with S21 >= 12 dB | 100 % |
| mc_fit_gm, mc_fit_cgs | your a, b, r against the grader's fit of the same runs | 0.5 % |
| mc_fit_r | r of your gm fit | >= 0.9 |
| mc_sigma_gm | your Table-3 sigma of gm against the grader's | 1 % |
| mc_sigma_s21 | your predicted sigma(S21) / the simulated sigma | 0.667 to 1.5 |
| mc_stats | Table-3 means, Cgs sigma, Cpk, yield against the grader's | 1 % |
| pvt_pass | points of 9 per corner meeting the LNA rows | 9 |

The grader writes its own tables (both fits, the separate-device fit,
Table 3 predicted and simulated, the S21 terms) to
`build/grade/lab6/<folder>/analysis/mc-<section>.txt`.

Runtime (the reference; CPU seconds, best of three on 8 cores shared by
seven sessions, load 10-12): one Monte Carlo run alone 3.9 s (the model
library loads in ~3.6 s), 30 runs in the same process 5.6 s, with the
60-draw monitor record (as graded) 8.0 s; one corner bench (9 points) 3.1 s.
