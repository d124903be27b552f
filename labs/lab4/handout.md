# Lab 4: the LC tank in deep n-well

Ker et al. (refs/000, "Ker" below) put an LC tank between the n+ pad diode Dn1
and VSS (Ker Fig. 3), isolated in deep n-well, so that at the operating
frequency the pad sees through Dn1 the very high impedance of a parallel
resonance. You build that network in SKY130, tune it to 2.7 GHz with the
kit's parasitics, recompute Ker Table I, and check the paper's trends
(Ker Figs. 5 and 7, Table II) against L with numbers.

Start: `bin/silt start 4 DIR`. Grade: `bin/silt grade 4 DIR`.

## 1. The cell `esd_tank` (pins pad vdd vss)

Draw, in `esd_tank.sch`:

- Dp1 `sky130_fd_pr__diode_pd2nw_05v5`, anode pad, cathode vdd (as lab 1).
- Dn1 `sky130_fd_pr__diode_pw2nd_05v5`, cathode (n+) = pad, anode (its isolated
  p-well) = the tank's top node, **which must be named `nt`** (the tank_f0
  bench probes it).
- The tank from `nt` to vss: a project spiral (`lib/xschem/spiral.sym`,
  p1 = nt, p2 = vss, sub = vss) in parallel with `cap_mim_m3_1` (c0 = top
  plate = nt, c1 = bottom met3 plate = vss).
- The deep n-well, honestly: the isolated p-well to DNW junction
  (`sky130_fd_pr__model__parasitic__diode_pw2dn`, anode nt, cathode DNW) and
  DNW to substrate (`..._diode_ps2dn`, anode vss, cathode DNW), with the areas
  and perimeters of the drawn wells. DNW goes to vdd (highest potential: both
  junctions reverse-biased by 1.2 V; at RF vdd is AC ground, so the p-well
  junction is part of the tank).
- The RC power clamp `clamp.sch/clamp.sym` between vdd and vss
  (docs/milestone1.md section 6).

Diode area and perimeter are in um^2 and um (docs: toolchain notes).

## 2. Tuning

The tank's total capacitance at `nt` is the MIM, the spiral's own capacitance
from its model (`::silt::spiral::figures NAME`: c_sub_ff/2 on p1 plus
c_turn_ff; p2 and sub are both on vss) and the p-well/DNW junction (about 130 fF
for a 21 x 21 um p-well at 1.2 V reverse). Dn1's capacitance is in series
with the tank and does not move the parallel resonance; it sets where the
series resonance of Dn1 with the (inductive) tank falls, just below f0.
MIM: C = 2 fF/um^2 x (W + 0.15 um)(L + 0.15 um) in the kit model.

**tank_f0 definition** (bench/tank_f0.spice): the frequency at which the
susceptance of everything from nt to AC ground except Dn1 crosses zero,
measured as Re(V(pad)/V(nt)) = 1 with the pad driven and vdd, vss AC ground.

## 3. ESD: why the spiral must be wide

In NS and ND the whole 1.33 A flows through the spiral (docs/milestone1.md
section 7): V_pad ~ V(Dn1) + 1.33 A x R_spiral (+ the clamp in ND). The
spiral's simulation model carries its 2.7 GHz resistance (skin effect
included) at every frequency, so the pulse sees R_ac, not R_dc. With a 10 um
track, as in the paper's thick-metal process, R is 5-17 ohm and the pad goes
far beyond 5 V. Hence the reference: 1.5 turns, 60 um track, 450 um outer.

## 4. Table I exercise (table1.tcl)

Fill `table1.tcl`: `table1_pairs` (the five L/C pairs of Ker Table I, as
numbers), `f0_ghz`, `table1_f0` (graded: five f0 in GHz, column order) and
`c_needed_ff`. Then answer: **why do these ideal f0 miss 2.7 GHz?**

Reference answer (`tclsh labs/lab4/ref/table1.tcl`): the ideal f0 are 3.089,
2.850, 2.688, 2.604 and 2.597 GHz. Resonating each L at 2.7 GHz needs 287, 402,
591, 929 and 1601 fF, i.e. +68, +41, -5, -70, -130 fF against the drawn MIM.
The large inductors need 40-70 fF of parasitic capacitance added to the
MIM (spiral capacitance, MIM plate parasitics, the well junction), the
small ones need an inductance higher than drawn or less capacitance: the
paper's pairs already include its own process's parasitics, which are not
in the LC product. In SKY130 the parasitic C is much larger: for the
reference tank (spiral_n1p5_w60_s2_d450, L = 1.39 nH), the spiral model adds
790 fF and the p-well/DNW junction ~130 fF, so the MIM is only 1.58 pF of the
2.50 pF the tank needs. With the MIM bottom plate on vss its own plate
parasitic is shorted; flipped (bottom plate on nt) the met3 plate would add its
area capacitance to substrate to the tank as well.

## 5. Figures per corner (reference, `bin/silt ref 4`)

Dp1 is 490 um^2 / 88.5 um (299 fF at tt, as lab 2's fixture; the first
draft used 20 x 20 um = 243 fF), NF added is the IEEE figure at T0 = 290 K.
The trend table below was run with the first draft (Dp1 20 x 20 um, NF at
27 C); its loss figures are ~0.03 dB lower than they would be now.

| corner | f0 (GHz) | S21 loss (dB) | NF added (dB) | PD (V) | PS (V) | ND (V) | NS (V) |
|---|---|---|---|---|---|---|---|
| tt | 2.700 | 0.553 | 0.457 | 1.09 | 2.62 | 4.36 | 3.18 |
| ss | 2.684 | 0.534 | 0.424 | 1.09 | 2.75 | 4.42 | 3.19 |
| ff | 2.716 | 0.577 | 0.493 | 1.09 | 2.47 | 4.25 | 3.19 |

Limits: f0 2.565-2.835 GHz, loss and NF <= 0.8 dB, |V_pad| <= 5.0 V. The
worst margin is ND at ss (0.58 V). Diodes only (Ker Fig. 1, same diodes),
from the same bench: loss 0.234 / 0.285 / 0.184 dB (tt/ss/ff), NF added 0.008 dB.

## 6. Trend against L

`tclsh labs/lab4/ref/trend.tcl tt 10` (narrow, paper-like 10 um track) and
`tclsh labs/lab4/ref/trend.tcl tt 30` write build/lab4/trend-*.md and .svg.
See section 7 for the numbers and the comparison with the paper.

## 7. Trend table (tt, 10 um track; run of 2026-12-16 on a loaded machine)

| turns | spiral | L (nH) | R_dc (ohm) | R_ac (ohm) | Q (model) | MIM (um) | f0 (GHz) | S21 loss (dB) | NF added (dB) | PD (V) | PS (V) | ND (V) | NS (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ref | spiral_n1p5_w60_s2_d450 | 1.39 | 1.12 | 1.53 | 10.5 | 27.8 | 2.700 | 0.53 | 0.44 | 1.09 | 2.63 | 4.37 | 3.17 |
| 2.5 | spiral_n2p5_w10_s2_d198 | 2.17 | 5.14 | 7.05 | 4.9 | 25.28 | 2.699 | 0.65 | 0.52 | nan | nan | nan | nan |
| 3.5 | spiral_n3p5_w10_s2_d212 | 3.76 | 7.22 | 9.90 | 5.5 | 17.53 | 2.700 | 0.48 | 0.41 | 1.09 | 2.63 | 12.63 | 13.35 |
| 4.5 | spiral_n4p5_w10_s2_d232 | 5.91 | 9.65 | 13.25 | 5.3 | 11.38 | 2.700 | 0.32 | 0.26 | 1.09 | 2.61 | 12.65 | 13.45 |
| 5.5 | spiral_n5p5_w10_s2_d254 | 8.67 | 12.40 | 17.03 | 4.0 | 4.61 | 2.700 | 0.22 | 0.16 | 1.09 | 2.58 | 12.66 | 13.48 |
| 6.5 | spiral_n6p5_w10_s2_d238 | 8.72 | 12.51 | 17.18 | 3.9 | 4.35 | 2.700 | 0.22 | 0.16 | 1.09 | 2.61 | 12.66 | 13.48 |

Diodes only (Ker Fig. 1, same diodes, no tank): S21 loss 0.23 dB, NF added 0.008 dB.

(The 2.5-turn pulse bench timed out at 900 s in that run while the machine was
heavily loaded; rerun it. The 6.5-turn tank cannot reach Table I's 12.12 nH in
SKY130: above ~8.7 nH the spiral's own capacitance leaves no room for a MIM of
50 fF or more, so the script keeps the largest one that still tunes.)

Against the paper:

- **Loss and NF fall as L grows** (Ker Figs. 5, 7): reproduced, 0.65 dB at
  2.2 nH down to 0.22 dB at 8.7 nH (NF added 0.52 down to 0.16 dB). A larger L
  at the same Q gives a larger parallel resistance Q w L behind Dn1.
- **The tank beats the diodes-only network**: *not* reproduced for L below
  ~8 nH. The paper measured 1.05 dB without the tank (Ker Fig. 5); the kit's
  diodes in this bench lose only 0.23 dB (NF added 0.008 dB): with area given
  in um^2 (the convention that gives the right capacitance) the model's series
  resistance (rs = rs_int / area) comes out ~1e-12 ohm, so the diodes are
  almost pure capacitances. The tank then adds the loss of a met5 spiral of
  Q 4-10; the paper's diodes, pads and probes had real loss to cancel.
- **Pad voltage rises with more turns** (Ker Table II: lower HBM level with more
  turns): reproduced qualitatively. NS and ND go from the reference's 3.2/4.4 V
  (R_ac 1.5 ohm) to 12.6-13.5 V with 10 um tracks (R_ac 10-17 ohm). Above ~12 V
  the value stops rising, most likely because Dp1 reaches its breakdown (kit bv ~11.7 V;
  inferred from the voltage, device currents not yet checked)
  and the current finds a path through it (and the DNW-substrate junction):
  the very breakdown operation Ker's clamp is meant to avoid.
- What meets 5.0 V: R_ac under ~2 ohm, e.g. a 60-80 um track with 1.5-2.5
  turns (the reference), or a lower-resistance stack; PD and PS do not depend on
  the spiral (1.09 V and 2.6 V).

The tuning insight: minimum S21 loss at 2.7 GHz sits slightly *below* tank f0
(a little inductive tank cancels Dp1's capacitance): the reference with
f0 = 2.682 GHz had 0.466 dB at tt, retuned to 2.700 GHz 0.527 dB.
