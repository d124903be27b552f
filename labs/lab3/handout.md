# Lab 3: the cost of Z_ESD

## Goal

Pad diodes in front of your lab-2 LNA change its gain and its noise. Ker,
Chou and Lee give that cost in closed form (their section II). In this lab you
write those equations as a Tcl program, set them against ngspice over a sweep
of diode sizes, and explain every difference larger than the tolerance.
**Nothing is graded**: `silt grade 3 DIR` prints the comparison table and
exits 0 when the comparison ran.

## Papers

The course hands out its papers in its `refs/` folder (ask your instructor
where it is kept): "Ker" is `refs/000_4d74b8b8fd5f03ee.txt`. This lab uses
Ker section II: eqs. (1)-(7) and Fig. 2. Read the equations in the paper; this
handout does not restate them.

## What you derive

1. **Eq. (2) and (3)**: the input impedance with Z_ESD and the overall
   transconductance Gm. Eq. (1) assumes the LNA alone is conjugately
   matched (Zin,LNA = Rs). Is your lab-2 LNA matched *without* its diodes?
   The bench prints its input impedance alone (`zin_lna_*`): decide which
   form of eq. (2) you use, and say why.
2. **Eq. (4)**: the transducer gain G_T. **Warning: the last form of eq. (4)
   as printed is wrong by a square.** Its middle form is |Gm|^2 Rs (Ro || RL);
   substitute eq. (3)'s last form for Gm and check the power of
   |1/(2 + Rs/Z_ESD)| you get against the printed last form. Derive it
   yourself and use your form; a program that copies the printed form
   predicts half the loss in dB, and the comparison flags it.
3. **Eq. (5)-(7)**: the noise factor with Z_ESD, with chi' of eq. (6) and
   Q_s' of eq. (7). Choose gamma, delta and |c| (say where your values come
   from) and use the bench's gm, Cgs and gd0. The R_ESD term of eq. (5):
   derive it yourself from the noise of R_ESD against the source's and
   compare with the printed form. The kit's diodes carry a series
   resistance (rs = rs_int / area: 600 ohm um^2 for pd2nw, 981 ohm um^2 for
   pw2nd), so R_ESD is small but not zero: the bench prints it.
4. **The sign.** Before running: for your LNA, should the diodes cost gain
   and add noise at every size, as Ker Figs. 6 and 8 show? Under which
   condition on the LNA's own input match does that hold?

## What you hand in

`silt start 3 DIR` gives you

- `lna.sch`: the lab-2 reference LNA (so the bench has a DUT). You may drop in
  your own lab-2 `lna.sch` instead; it must keep the lab-2 pins
  (`in out vdd vss`) and its input device must be `XM1` (nfet_01v8_lvt), which
  the bench reads. The bench's gd0 device copies M1's geometry from the lab's
  parameters (W 700 um, L 0.15 um, 70 fingers); the bench prints
  `m1_geom_ok = 0` when your XM1 differs (say so in your notes: gd0 is then
  that of the reference geometry).
- `zesd.tcl`: your derivation, with procs `gm_eq3`, `gt_eq4`, `nf_eq5`,
  `predict` (the starter's stubs `error "TODO: ..."`). Tcl 8.6 has no complex
  numbers: write the small helpers (`cadd`, `cmul`, `cdiv`, `cabs`, ...)
  first. Put a comment citing the equation number above each proc. The
  contract (inputs, units, the returned dict) is in the starter's header.

Hand in `zesd.tcl`, the comparison table `silt grade 3 DIR` prints, and a
short report: items 1-4, and for every flagged row its cause in your words.

Your script runs in a Tcl **safe** interpreter (no files, no exec) with a
10 s limit. A missing proc stops the run with one line, e.g.
`silt grade: zesd.tcl has no proc 'nf_eq5' (lab needs: gm_eq3, gt_eq4, nf_eq5, predict)`
(exit 1); an error inside `predict` is reported with the sweep point and corner.

## How it is graded

<!-- silt:rows -->
No row of spec/spec.tsv is graded in this lab: `silt grade 3 DIR` prints the comparison and grades nothing.
<!-- /silt:rows -->

The comparison marks a row `*` where |predicted - simulated| exceeds 0.2 dB
(S21 loss or NF added): a note for your report, not a failure.

The figures are those of eqs. (3)-(5), written for *the LNA with Z_ESD*:

- **S21 loss** = S21(same LNA, no diodes) - S21(LNA with diodes), dB; > 0 is a loss;
- **NF added** = NF(LNA with diodes) - NF(same LNA, no diodes), dB; > 0 is worse.

Labs 4 and 5 use a different figure: the ESD network alone as a two-port
(Ker Fig. 4 set-up). Do not mix the two.

## Running a bench by hand

```
silt deck 3 DIR zesd_sweep tt          # corners tt ss ff
```

writes the deck the grader would run on your `lna.sch` and prints the command
that runs it.

The bench (`bench/zesd_sweep.spice`): one ngspice process per corner. The two
pad diodes (Dp pad->vdd, Dn vss->pad, lab-2 sizes scaled) are swept over a
nominal total of 100, 200, 300, 450, 600, 900 and 1200 fF (the range of Ker
Figs. 6 and 8) by `alterparam` + `reset`; the no-diode reference is the same
deck with the diode fixture disconnected. Per point it prints C_total
(measured, Im(1/Z_ESD)/w0), R_ESD and X_ESD of the fixture at 2.7 GHz and
0.6 V pad bias, S11, S21 and NF (`.sp`; ngspice 45's `NF` vector is already
in dB), and a `.noise` NF as a check. Once per corner: gm, Cgs (= -cgs of
BSIM4), Cgd, gd0 (a copy of M1 at M1's Vgs and Vds = 0), Ro (from S22) and the
input impedance of the LNA alone, `zin_lna_*`. The junction capacitance moves
with the corner: the same drawn diodes are larger at ss and smaller at ff.

## Flags and their causes

The cause printed under a flagged row is chosen from where your prediction
sits relative to two yardsticks the comparison computes from the bench's
Z_ESD: the paper's form (Zin,LNA = Rs) and the unilateral form with the LNA's
own Zin.

- near the unilateral form: *Cgd neglected*;
- near the paper form, LNA alone not matched: *conjugate-match assumption*;
- near neither: *derivation* (a wrong sign, a dropped square, ...);
- S21 fine, NF off: *noise model of eq. (5)-(6)*;
- |X_ESD/R_ESD| < 20: *diode series R*.
