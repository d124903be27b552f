# Lab 6: the protected LNA over corners, and a Monte Carlo read the King way

## Goal

Labs 1 to 5 designed an LNA (lab 2) and the ESD network on its pad (labs 1,
4, 5) at three process corners, 27 C and 1.2 V. A product ships at every
temperature and supply it meets, from wafers that differ. In this lab you
measure the LNA **with its ESD network** (the system) over process,
temperature and supply, run a fixed-seed Monte Carlo, and predict the spread
of S21 the way King et al. predicted the gain of their LNA: from a device
monitor measured at a bias the fab can hold, by regression (King Table 2)
and transformation of the monitor's record (King Table 3). Then you find out
**how far that method carries over** from King's distributed amplifier to a
reactively matched LNA.

## Papers

The course hands out its papers in its `refs/` folder (ask your instructor
where the course keeps it; the files are named by number): "King" is
`refs/002_c1315bcdba77401d.txt`. Cite it by equation, figure and table
number. This lab uses King Table 2 (the gm and Cgs regressions of the design
bias on the monitor bias), Table 3 (the long-term spread predicted from the
monitor record), Figs. 2 and 3 (the monitor record) and the conclusions
(the caveat on reactively matched designs).

## The system

The benches instantiate lab 2's cell `lna` (pins `in out vdd vss`) and lab
4's cell `esd_tank` (pins `pad vdd vss`) on one pad. The grader netlists
them from your lab-6 folder if it holds `lna.sch` or `esd_tank.sch` (with
the files they need: `clamp.sch`, `clamp.sym` for the tank), otherwise from
the course's reference designs: copy your own lab-2 and lab-4 designs in to
grade the system you built. The input device must be named `M1` (as lab 2
requires) and its gate, drain and source nets `g`, `d1` and `s` (as lab 2's
starter names them): the Monte Carlo bench probes M1 through those nets, and
the grader stops with a note if the probe did not hold M1 at its bias.

**Corners** (`bench/sys_pvt.spice`): five process corners (tt, ss, ff, sf,
fs), each one ngspice process that loads the models once and loops over
temperature (-40, 27, 125 C, `set temp`) and supply (1.08, 1.2, 1.32 V,
`alter vdd`): op for Idd, then sp from 2.6 to 2.8 GHz with noise for the
worst S11, and S21 and NF at 2.7 GHz. ngspice's sp puts the port noise at
the circuit temperature (a 50 ohm series resistor reads 3.0103 dB at every
temperature), so the bench rescales F - 1 by T/290 K for the IEEE noise
figure.

**Monte Carlo** (`bench/sys_mc.spice`): two sections of
`combined/sky130.lib.spice` vary the devices: `mc` (process,
`MC_PR_SWITCH=1`) and `tt_mm` (mismatch only, `MC_MM_SWITCH=1`). The bench
runs 30 draws of each, all in one ngspice process per section, and prints
every number of every run. What the bench relies on (each can be checked
with a deck of your own):

- **Draws are per device instance**, in both sections: two identical FETs
  side by side are drawn separately. The bench also measures M1 of a second
  copy of the LNA at your monitor bias (`gm_sep_ms`), a monitor that is
  *another* device.
- **The seed**: `setseed N` once, then `reset` before every run redraws from
  the seeded generator: the same seed gives the same 30 runs. (A
  `.options seed=N` line is re-applied at every `reset`, so every run would
  draw the same numbers.)
- **Device order** in the deck and netlist is part of the draw. The grader
  fixes both; a design change changes the draws.
- **The probe**: King measured the same devices at the design bias and at
  the standard bias. The bench does the same on M1 inside the circuit: with
  VDD at 0 V (cascode off), switch resistors (1 mohm on, 1 Tohm off) tie
  M1's source to 0 V, its drain to a current source and its gate to an ideal
  amplifier that holds the drain at Vds: fixed Vds and Id, one op per bias,
  no reset in between, so both biases see the same draw. Then the probe is
  released and the same draw's system gives Idd, S21 and NF.
- **Design bias**: M1's own Vds and Id in the nominal system (the section's
  switch off = tt, 27 C, 1.2 V).
- Cgs is BSIM4's intrinsic op-point value; the overlap (W cgso) is fixed by
  the model card and varies in neither section.

The data your `analyse` receives are listed in the header of `fit.tcl`: per
run gm and Cgs at both biases, M1 in the working circuit (Id, gm), Idd, S21,
NF; 60 further draws at the monitor bias only (the fab's long-term monitor
record, King Figs. 2 and 3); the nominal system; and two sensitivity points
(M1's gate forced 5 mV below and above its nominal voltage).

## What you derive

1. **Corners.** Which row fails first as the temperature rises, and which
   as the supply falls? Explain each from the device (mobility, threshold,
   the thermal noise of the source term). What in the bias network of your
   lab-2 LNA makes Idd follow VDD, and what kind of bias cell would hold
   it? Does the match (S11) of the system agree with the match you
   designed in lab 2, and if not, what in the ESD network differs from the
   fixture you matched on?
2. **The monitor bias (`monitor.tcl`).** A monitor is worth its probe time
   if it tracks the design bias (King Table 2 reports r = 0.92 for gm) and a
   fab can hold it on every wafer. Choose Vds and Id for M1 and justify
   them. What sets gm at a fixed current in moderate inversion, and what in
   strong inversion? Where does the design bias sit? Try two or three
   choices (the grader prints r in the `mc_fit_r` note) and report what you
   saw. Does the separate device (`gm_sep_ms`) track M1, and what does that
   tell you about per-instance draws?
3. **King Table 2 (`fit.tcl`).** Fit gm(design) = a gm(monitor) + b by least
   squares, with the correlation coefficient r, on the same instance; the
   same for Cgs. Compare r and the residual of the two sections and explain
   the difference from what each section varies.
4. **King Table 3.** Map the monitor record through the fits: mean a m + b,
   and sigma_d^2 = a^2 sigma_m^2 + sigma_res^2. What is the residual, and
   what happens to the predicted spread if you leave it out? Compare the
   prediction with the spread of the 30 simulated runs.
5. **S21.** From the sensitivity points, dS21/dgm and dgm/dId of the
   nominal system. In the circuit gm moves for two reasons: the process at
   a fixed bias (King's term, from item 4) and the bias current that the
   bias network sets (a separate term: take sigma of M1's current from the
   runs). Treat them as independent and predict sigma(S21); compare with
   the sigma of the 30 simulated S21 values.
6. **Cpk and yield** of the simulated S21 against the S21 row: Cpk = (mean -
   LSL)/(3 sigma), one-sided; yield = runs meeting the row.
7. **King's caveat.** King's conclusions say the method worked so well
   because a distributed amplifier is not reactively matched and its gain
   follows RF gm one to one, and that other designs may be harder. Show how
   far that holds for this inductively degenerated, reactively matched LNA:
   (a) the elasticity d ln|S21| / d ln gm from the sensitivity points (1 for
   a distributed amplifier), and which parts of the circuit take the rest;
   (b) the share of sigma(S21) that King's term explains against the
   bias-current term; (c) what a King-only prediction would have told the
   product engineer (sigma, Cpk), and which monitor would have caught the
   real spread.

Conventions (graded to 1 %, the sigma of gm to 0.1 %): sample sigma with n - 1; residual variance
SSres/(n - 2).

## What you build and hand in

`silt start 6 DIR --no-open` copies the starter (`monitor.tcl`, `fit.tcl`),
the benches and this handout; there is no schematic to draw (copy your
`lna.sch`, `esd_tank.sch`, `clamp.sch`, `clamp.sym` in if you grade your own
system). Hand in the folder with:

- `monitor.tcl`: the monitor bias of M1 (a data dict: `MON_VDS_V`,
  `MON_ID_MA`), with your reasons in its comments (item 2);
- `fit.tcl`: your analysis, a Tcl script whose `analyse` the grader runs in
  a safe interpreter (arithmetic only, 10 s) once per Monte Carlo section.
  Its header states the contract: what it receives and what it returns;
- a short report: items 1-7 with your numbers, the corner table of your
  system, and your Table 2 and Table 3 set beside King's.

## How it is graded

`silt grade 6 DIR` netlists the system, runs `sys_pvt` at tt, ss, ff, sf
and fs and `sys_mc` in the sections `mc` and `tt_mm`, runs your `analyse`
on the Monte Carlo numbers and grades these rows of `spec/spec.tsv` (the
rows comparing your analysis with the grader's are graded per section):

<!-- silt:rows -->
| row | what is measured | limit | unit | corners | bench: measure |
|---|---|---|---|---|---|
| pvt_pass | the LNA system (lab 2 LNA, lab 4 ESD network) at -40/27/125 C x VDD 1.08/1.2/1.32 V: points (of 9 per corner) meeting S21 (s21_tt; s21_ss at ss, sf, fs), S11 (s11), NF (nf_esd) and Idd (idd) | >= 9 | - | tt ss ff sf fs | pvt: pvt_pass |
| mc_yield | the LNA system, 30-run fixed-seed Monte Carlo about tt (mc: process, tt_mm: mismatch; seed 1): runs with S21 >= the s21_tt limit at 2.7 GHz | >= 100 | % | mc tt_mm | mc_fit: yield_pct |
| mc_fit_gm | fit.tcl's gm(design) = a*gm(monitor) + b and r (King Table 2 form) against the grader's fit of the same runs: largest of |da|/a, |db|/mean gm(design), |dr| | <= 0.5 | % | mc tt_mm | mc_fit: fit_gm_err_pct |
| mc_fit_cgs | fit.tcl's Cgs(design) = a*Cgs(monitor) + b and r against the grader's fit of the same runs (as mc_fit_gm) | <= 0.5 | % | mc tt_mm | mc_fit: fit_cgs_err_pct |
| mc_fit_r | r of fit.tcl's gm fit: the monitor bias tracks the design bias on the same instance | >= 0.9 | - | mc tt_mm | mc_fit: fit_r |
| mc_sigma_gm | fit.tcl's predicted sigma of gm at the design bias from the monitor record (sigma_d^2 = a^2 sigma_m^2 + sigma_res^2) against the grader's | <= 0.1 | % | mc tt_mm | mc_fit: sigma_gm_err_pct |
| mc_sigma_s21 | fit.tcl's predicted sigma of S21 (King term through dS21/dgm plus the bias-current term) over the simulated sigma of the 30 runs | 0.667..1.5 | - | mc tt_mm | mc_fit: sigma_s21_ratio |
| mc_stats | fit.tcl's Table 3 means and Cgs sigma, Cpk of S21 against s21_tt, and yield, against the grader's: largest relative error (yield: difference in points of %) | <= 1 | % | mc tt_mm | mc_fit: stats_err_pct |
<!-- /silt:rows -->

`pvt_pass` counts, per corner, the points (of 9) at which the system meets
the LNA rows (S21, with the slow-n limit at ss, sf and fs; S11; NF; Idd).
The grader writes the table of all 45 points to
`build/grade/lab6/<folder>/analysis/pvt-<corner>.txt`, and its own Monte
Carlo tables (both fits, the separate-device fit, Table 3 predicted and
simulated, the S21 terms) to `build/grade/lab6/<folder>/analysis/mc-<section>.txt`.

## Running a bench by hand

```
silt deck 6 DIR sys_pvt tt       # corners tt ss ff sf fs
```

writes the deck the grader would run on your system and prints the command
that runs it (`ngspice -b deck.spice` in that folder). Change the `.control`
section of that copy to look at what you need (e.g. one temperature's S11
over the band). The Monte Carlo bench also takes your monitor bias from
`monitor.tcl`: after `silt grade 6 DIR` its decks are in
`build/grade/lab6/<folder>/run/sys_mc-mc/` and `.../sys_mc-tt_mm/`; copy one
to change the seed or the number of runs.
