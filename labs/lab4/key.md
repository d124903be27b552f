# Lab 4: instructor's key (not for students; `silt start` does not copy it)

Papers: hand the students `/work/shared/refs` (or the course's copy of it) as
`refs/` beside their lab folders; the handout names the files by number.

Figures below: ngspice 45, sky130A, tt, the reference `labs/lab4/ref` of
commit 6ac3d29 (main) with the kit's pad-diode rs (lib/silt/kit.tcl), unless
marked. Other figures of this lab move when the reference moves: regenerate
them with `bin/silt ref 4` and the decks named below rather than trusting
this page. Decks: the grader's netlist of the reference
(`build/grade/lab4/ref/netlist/esd_tank.spice` after `bin/silt ref 4`), the
MIM side or the spiral replaced, driven by a copy of `bench/tank_sp.spice`
and `bench/tank_f0.spice` with `ac`/`sp` over 2.4-3.0 GHz (601 points) and
the tank alone (spiral, MIM, pw2dn) driven by a 1 A ac current at `nt`.

## 1. Where the tank resonates; detuning (handout item 1, 2)

- f0 is set by MIM + spiral C + pw2dn junction only. Dn1 is in series with
  the tank: it cannot move the zero of the tank's own susceptance. Below f0
  the parallel tank is inductive; it series-resonates with Dn1's ~300 fF at
  fs < f0 (reference: `fs_ghz` = 2.548 GHz at tt, f0 2.699 GHz). At fs the
  pad sees the branch's series loss only: the loss peaks there.
- Tuned **below** 2.7 GHz the parallel tank is **capacitive** at 2.7 GHz, not
  inductive. Its negative reactance adds to Dn1's, moving the operating point
  away from fs: the branch's conductance at 2.7 GHz falls and so does the
  loss. Tuned above, the tank is inductive at 2.7 GHz and fs moves up towards
  2.7 GHz: the loss rises. (A student who argues "inductive, cancels the
  diode C" has the sign backwards.)

Reference tank, MIM side swept (tt; tank alone: f0 and Z at 2.7 GHz; two-port
S21 loss of the cell):

| MIM (um) | tank f0 (GHz) | Z_tank at 2.7 GHz (ohm) | loss 2.55 | 2.60 | 2.65 | **2.70** | 2.75 | 2.80 GHz (dB) |
|---|---|---|---|---|---|---|---|---|
| 27.0 | 2.750 | 280 + j153 | 1.55 | 1.70 | 1.26 | 0.80 | 0.55 | 0.42 |
| 27.4 | 2.725 | 338 + j94 | 1.64 | 1.52 | 1.02 | 0.66 | 0.47 | 0.38 |
| 27.8 (ref) | 2.700 | 364 + j1 | 1.63 | 1.29 | 0.82 | 0.55 | 0.42 | 0.36 |
| 28.0 | 2.688 | 358 - j48 | 1.58 | 1.16 | 0.74 | 0.51 | 0.40 | 0.35 |
| 28.2 | 2.676 | 339 - j93 | 1.51 | 1.05 | 0.67 | 0.48 | 0.38 | 0.34 |
| 28.6 | 2.652 | 278 - j155 | 1.31 | 0.85 | 0.56 | 0.42 | 0.35 | 0.32 |

The graded row sees only the 2.70 GHz column. Over 2.6-2.8 GHz the
reference loses up to 1.29 dB (2.60 GHz), 1.63 dB at 2.55 GHz; the
diodes-only network loses 0.30 dB flat. Detuning buys loss at 2.7 GHz and
pays it just below.

## 2. Breakeven (handout item 3)

Shunt admittance across 50 ohm: S21 = 2/(2 + Z0 Y), loss = 10 log|1 + Z0 Y/2|^2.
Diodes only, Y = j 2 w Cd: |.|^2 = 1 + (w Cd Z0)^2. Tank at resonance: Y = j w Cd
+ 1/(Rp + 1/(j w Cd)); for Rp >> 1/(w Cd), 1/(Rp - j/(w Cd)) ~ 1/Rp and
|.|^2 ~ 1 + Z0/Rp + (w Cd Z0/2)^2. Tank better when Z0/Rp < (3/4)(w Cd Z0)^2:

  Rp > 4 / (3 Z0 w^2 Cd^2) = 1.03 kohm at Cd = 300 fF, 2.7 GHz.

Rp = Q w L with Q = w L / R_ac (series Q). Q needed: 1.39 nH: 44;
5.88 nH: 10.3; 8.67 nH: 7.0; 12.12 nH: 5.0. The same lumped model with the
diodes' rs (1.22 / 3.39 ohm) and Rp = (w L)^2 / R_ac reproduces ngspice to
0.01 dB (0.548 vs 0.552 dB at Rp 364 ohm; 0.243 vs 0.249 at 1.26 kohm), and
its breakeven with rs included is near Rp ~ 0.9 kohm. The paper's benefit
grows with Cd (Ker Figs. 6 and 8: the breakeven falls as 1/Cd^2), so it
returns in SKY130 with high-Q spirals (long L at Q >= 7-10) or large diodes.

"Very high impedance" (old introduction): the reference tank is 364 ohm at
resonance, about twice Dn1's 196 ohm reactance, not very high.

The paper's extra loss: Ker's diodes-only network loses 1.05 dB (S21) and
0.83 dB (NF) at 2.7 GHz (section IV); lossless 2 x 300 fF between 50-ohm
ports lose 0.27 dB and add almost no noise. A tank cannot cancel loss in pads
or probes: that loss is in both measurements and cancels in the difference.
The measured 0.45 dB improvement (1.05 -> 0.60 dB, 12.12 nH) is more than
blocking a lossless Dn1 could give (at most ~0.20 dB: Dp1 alone still loses
0.07 dB); the paper's Dn1 path must itself have been dissipative (diode and
substrate resistance in that path, which a tank does block). The paper does
not give that resistance.

## 3. The paper's headline figures against SKY130 (report table)

| network | L (nH) | S21 loss (dB) | NF added (dB) | source |
|---|---|---|---|---|
| Ker, diodes only (300 fF each) | 0 | 1.05 | 0.83 | Ker section IV (Figs. 5, 7) |
| Ker, tank 12.12 nH (6.5 turns) | 12.12 | 0.60 | 0.54 | Ker section IV (Figs. 5, 7) |
| Ker, tank 5.88 nH (4.5 turns) | 5.88 | 0.69 | 0.63 | Ker conclusion |
| SKY130, diodes only (Dp1 490 um^2, Dn1 289 um^2) | 0 | 0.296 | 0.026 | this key, tt |
| SKY130, reference tank spiral_n1p5_w60_s2_d450 | 1.39 | 0.552 | 0.459 | `bin/silt ref 4`, tt |
| SKY130, spiral_n3p5_w10_s2_d212, MIM 17.53 um | 3.76 | 0.510 | 0.421 | this key, tt |
| SKY130, spiral_n4p5_w10_s2_d232, MIM 11.38 um | 5.91 | 0.342 | 0.270 | this key, tt |
| SKY130, spiral_n5p5_w10_s2_d254, MIM 4.61 um | 8.67 | 0.249 | 0.173 | this key, tt |

All SKY130 tanks tuned to 2.700 GHz (tank alone). Only the 8.67 nH tank
(Rp 1.26 kohm > breakeven) beats the diodes-only network; 12.12 nH is out of
reach with 10 um met5 (the spiral's own C leaves no room for a MIM).

## 4. Q of the spirals: both, named (handout notes)

| spiral | L (nH) | R_dc | R_ac (ohm) | Q one-port (model, with its own C) | Q series = w L / R_ac | Rp = (w L)^2 / R_ac (ohm) |
|---|---|---|---|---|---|---|
| spiral_n1p5_w60_s2_d450 (ref) | 1.39 | 1.12 | 1.53 | 10.5 | 15.4 | 362 |
| spiral_n2p5_w10_s2_d198 | 2.17 | 5.14 | 7.05 | 4.9 | 5.2 | 193 |
| spiral_n3p5_w10_s2_d212 | 3.76 | 7.22 | 9.90 | 5.5 | 6.4 | 410 |
| spiral_n4p5_w10_s2_d232 | 5.91 | 9.65 | 13.25 | 5.3 | 7.6 | 759 |
| spiral_n5p5_w10_s2_d254 | 8.67 | 12.40 | 17.03 | 4.0 | 8.6 | 1271 |

(`::silt::spiral::figures`, 2.7 GHz.) The trend script's column "Q (model)"
(labs/lab4/ref/trend.tcl) is the one-port Q; the tank's Rp follows the series
Q (the spiral's C is part of the tank's C, not a loss).

## 5. Table I (handout item 4; graded by `table1`)

Ideal f0 of the five pairs: 3.089, 2.850, 2.688, 2.604, 2.597 GHz; C that
resonates each L at 2.7 GHz: 287, 402, 591, 929, 1601 fF, i.e. +68, +41, -5,
-70, -130 fF against the table's C. Every C of Table I is its drawn MIM area
x 1.00 fF/um^2 (14.8^2 = 219, 19^2 = 361, 24.4^2 = 595, 31.6^2 = 999,
41.6^2 = 1731): drawn values, not measured ones. Parasitics can only add C,
so columns 1-2 could reach 2.7 GHz with 41-68 fF of spiral and plate
parasitics, column 3 is on target, and columns 4-5 (ideal f0 already 3.6 and
3.8 % below 2.7 GHz) are **not** explained by parasitic C: they would need
negative extra C. What is known: the paper states all five resonate at
2.7 GHz; with its own numbers columns 4-5 land at -3.6 and -3.8 %. An f0
error of -3.8 % is an LC product 8 % high, within the tolerance of a MIM's
area capacitance and of an inductor's value; the paper gives neither. In
SKY130 the parasitic C is much larger: the reference tank's spiral brings
790 fF (c_sub/2 + c_turn) and the pw2dn junction ~130 fF beside a 1.58 pF MIM.

## 6. Topology and Table II (handout "topology")

The tank is in Dn1's path only (Ker section III: the DNW isolates the n+
diode stacked on the tank). PD/PS current never crosses the tank: in the
reference PD and PS do not change with the spiral (PD 2.72 V, PS 3.90 V at tt
with the kit's rs, `bin/silt ref 4` at 6ac3d29). Ker Table II's PD and PS
HBM levels fall with more turns (PD 5700 -> 2300 V, PS 3200 -> 1400 V):
this topology cannot show that, and the course does not claim it. Measured
(tt, `bench/tank_pulse.spice` on the 4.5-turn, 10 um tank of section 3):
PD 2.72 V, PS 3.90 V (the reference's, to 4 digits), ND 13.4 V, NS 14.1 V
(the reference: 8.87 / 6.14 V). 1.33 A x R_ac 13.25 ohm alone is 17.6 V; the
pad stops near 13-14 V, most likely where another junction conducts in
breakdown (Dp1's bv is ~11.7 V in the model; device currents not checked). The ND/NS trend (more turns, more R,
higher pad voltage) is the part of Table II this topology does reproduce.

## 7. Reference figures (commit 6ac3d29, kit rs on)

`bin/silt ref 4`, SILT_JOBS=2: 16 passed, 6 failed.

| corner | f0 (GHz) | S21 loss (dB) | NF added (dB) | PD (V) | PS (V) | ND (V) | NS (V) |
|---|---|---|---|---|---|---|---|
| tt | 2.699 | 0.552 | 0.459 | 2.72 | 3.90 | 8.87 FAIL | 6.14 FAIL |
| ss | 2.683 | 0.540 | 0.426 | 2.72 | 3.96 | 8.94 FAIL | 6.21 FAIL |
| ff | 2.715 | 0.571 | 0.496 | 2.72 | 3.80 | 8.78 FAIL | 6.02 FAIL |

With the diodes' intended rs the reference's ND and NS exceed 5.0 V. The
rework of the diodes is separate; re-run before quoting.
