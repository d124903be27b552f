# Lab 3: the cost of Z_ESD

Pad diodes in front of your lab-2 LNA cost gain and noise. Ker, Chou and Lee
(`refs/000`, section II) give the cost as eqs. (3)-(5), with (1), (2), (6) and (7)
behind them, for an LNA with Z_ESD at its input (no LC tank: the tank is lab 4).
In this lab you write those equations as a Tcl program and set them against
ngspice. **Nothing is graded**: `silt grade 3 DIR` prints a comparison table and
exits 0 when the comparison ran. Read the equations in the paper file itself;
this handout does not restate them.

## What you hand in

`silt start 3 DIR` gives you

- `lna.sch`: the lab-2 reference LNA (so the bench has a DUT). You may drop in
  your own lab-2 `lna.sch` instead; it must keep the lab-2 pins (`in out vdd vss`)
  and its input device must be `XM1` (nfet_01v8_lvt), which the bench reads.
  The bench's gd0 device copies M1's geometry from `labs/lab3/lab.tcl`
  (`M1_W 700 M1_L 0.15 M1_NF 70`); the bench prints `m1_geom_ok = 0` when your
  XM1 differs (then gd0 is that of the reference geometry: say so in your notes).
- `zesd.tcl`: your derivation, with procs `gm_eq3`, `gt_eq4`, `nf_eq5`,
  `predict` (the starter's stubs `error "TODO: ..."`). Tcl 8.6 has no complex
  numbers: write the small helpers (`cadd`, `cmul`, `cdiv`, `cabs`, ...) first.
  Put a comment citing the equation number above each proc. The contract
  (inputs, units, the returned dict) is in the starter's header.

Your script runs in a Tcl **safe** interpreter (no files, no exec) with a 10 s
limit. A missing proc stops the run with one line, e.g.
`silt grade: zesd.tcl has no proc 'nf_eq5' (lab needs: gm_eq3, gt_eq4, nf_eq5, predict)`
(exit 1); an error inside `predict` is reported with the sweep point and corner.

## The figures (lab-3 definition)

Eqs. (3)-(5) are written for *the LNA with Z_ESD*, so in this lab

- **S21 loss** = S21(same LNA, no diodes) - S21(LNA with diodes), dB; > 0 is a loss;
- **NF added** = NF(LNA with diodes) - NF(same LNA, no diodes), dB; > 0 is worse.

Labs 4 and 5 use a different figure: the ESD network alone as a two-port
(docs/milestone1.md section 8, the paper's Fig. 4 set-up). Do not mix the two.

## The bench (`labs/lab3/bench/zesd_sweep.spice`)

One ngspice process per corner (tt, ss, ff). The two pad diodes (Dp pad->vdd,
Dn vss->pad, lab-2 sizes scaled by C_nom/600) are swept over C_nom =
100, 200, 300, 450, 600, 900, 1200 fF (the range of the paper's Figs. 6 and 8)
by `alterparam` + `reset`; the no-diode reference is the same deck with the
diode fixture disconnected. Per point it prints C_total (measured, Im(1/Z_ESD)/w0),
R_ESD and X_ESD of the fixture at 2.7 GHz and 0.6 V pad bias, S11, S21 and NF
(`.sp`; ngspice 45's `NF` vector is already in dB), and a `.noise` NF (each
from its own plot, `noise3` ... `noise9`; it agrees with the `.sp` NF within
1e-4 dB at every point and corner). Once per corner: gm, Cgs (= -cgs of BSIM4),
Cgd, gd0 (a copy of M1 at M1's Vgs and Vds = 0), Ro (from S22), and the input
impedance of the LNA alone, `zin_lna_*`. The lab-2 fixture (ideal 1 nF / 1 mH)
holds the diodes at the pad level; see `labs/lab2/bench/lna_sp.spice` for why.

The kit's diode has a series resistance of ~1e-9 ohm, so R_ESD is 1e-12 ohm
here (Q ~ 1e14): the R_ESD term of eq. (5) is zero in this kit and Z_ESD is a
pure capacitance.

## Reference run (`silt ref 3`, lab-2 reference LNA, tolerance 0.2 dB on both)

The reference derivation (`labs/lab3/ref/zesd.tcl`) differs from the paper's
form in one place, on purpose: eq. (1) is approximated by Zin,LNA = Rs (the LNA
conjugately matched without the diodes). The lab-2 LNA is not: it was matched
*with* the diodes, and alone it shows Zin = 24.8 + j26.9 ohm at tt
(|Gamma| = 0.46, S11 = -6.7 dB). The reference therefore keeps eq. (2)'s
Z_ESD || Zin,LNA with the simulated Zin,LNA, and eq. (5)'s M1 term with the drain
noise divided by the Gm of eq. (3) (it reduces to eq. (5) when Zin,LNA = Rs).
Constants gamma = 2/3, delta = 4/3, |c| = 0.395 (long-channel values).

| corner | C_total fF | S21 loss sim | pred | diff | NF added sim | pred | diff | flag |
|---|---|---|---|---|---|---|---|---|
| tt | 100 | -0.149 | -0.153 | -0.004 | -0.078 | -0.080 | -0.003 | |
| tt | 200 | -0.290 | -0.297 | -0.008 | -0.147 | -0.146 | +0.001 | |
| tt | 300 | -0.421 | -0.432 | -0.011 | -0.207 | -0.199 | +0.008 | |
| tt | 449 | -0.597 | -0.614 | -0.017 | -0.278 | -0.260 | +0.019 | |
| tt | 599 | -0.745 | -0.767 | -0.023 | -0.327 | -0.303 | +0.025 | |
| tt | 898 | -0.947 | -0.980 | -0.033 | -0.354 | -0.357 | -0.003 | |
| tt | 1197 | -1.009 | -1.049 | -0.040 | -0.285 | -0.390 | -0.105 | |
| ss | 662 (600 nom.) | -0.802 | -0.827 | -0.025 | -0.359 | -0.295 | +0.064 | |
| ss | 1324 | -1.029 | -1.072 | -0.043 | -0.272 | -0.381 | -0.109 | |
| ff | 529 (600 nom.) | -0.669 | -0.689 | -0.020 | -0.282 | -0.331 | -0.049 | |
| ff | 1058 | -0.955 | -0.992 | -0.036 | -0.276 | -0.430 | -0.155 | |

(The full ss/ff sweep is in the run's `compare.txt`; no row is flagged. The
junction C moves with the corner: the 600 fF nominal size is 662 fF at ss and
529 fF at ff.) LNA at tt: gm 45.8 mS, Cgs 362 fF, fT 20.1 GHz, gd0 22.8 mS,
no diodes S21 11.67 dB, NF 3.53 dB; with the paper's 2 x 300 fF: S21 12.42 dB,
NF 3.20 dB (the lab-2 numbers).

### The paper's trend does not appear for this LNA, and why

With the diodes, S21 *rises* and NF *falls*, up to 1.2 pF (S21) and ~0.9 pF (NF):
the sign is opposite to the paper's Figs. 6 and 8. The diodes' shunt C tunes out
the +j26.9 ohm the LNA alone has at its input: S11 goes from -7.4 dB (100 fF) to
-12.2 dB (600 fF) and -30.9 dB (1200 fF). The same reference script with the
paper's assumption Zin,LNA = Rs (`tests/cases/lab3/paper_form`) predicts the
paper's sign and is flagged from 200 fF on, with cause "conjugate-match
assumption":

| tt, C_total | S21 loss sim | pred (Zin,LNA = Rs) | NF added sim | pred |
|---|---|---|---|---|
| 100 fF | -0.149 | 0.008 | -0.078 | 0.006 |
| 599 fF | -0.745 | 0.272 | -0.327 | 0.212 |
| 1197 fF | -1.009 | 0.996 | -0.285 | 0.784 |

The paper's result returns when the LNA is conjugately matched to Rs = 50 ohm
*without* the diodes (Zin,LNA = Rs): then the S21 loss of eqs. (3)-(4) is
20 log10 |1 + Rs/(2 Z_ESD)|, 0.27 dB at 600 fF and 1.00 dB at 1.2 pF, growing
with C. (With Zin,LNA = Rs this is also the two-port loss of a lossless shunt C
between 50 ohm ports, the labs-4/5 figure; the paper's measured 1.05 dB at
2 x 300 fF, Fig. 5, is larger than this ideal 0.27 dB.) Design the lab-2 LNA's match without the diodes and
this lab shows the paper's sign; match it with the diodes, as lab 2 does, and
the diodes are part of the matching network, not a cost, up to the C the match
was designed for.

### The remaining difference of the reference

- **S21**: the prediction is 0.023 dB more optimistic at 600 fF and 0.040 dB at
  1.2 pF (tt), growing with C. The algebra is unilateral: everything the LNA
  does is behind its input impedance. The likely remainder is Cgd (19 fF at tt)
  and the output side seeing a different source impedance; this was not
  separated by a further simulation.
- **NF**: within 0.03 dB up to 600 fF (tt), but at 1.2 pF the simulated NF added
  turns back up (-0.354 dB at 900 fF, -0.285 dB at 1.2 pF) while the prediction
  keeps falling (-0.390 dB): -0.105 dB difference at tt, -0.155 dB at ff. In the
  prediction all noise sits behind the gate node (M1 only, referred through Gm),
  so the noise optimum coincides with the gain optimum. In the simulation part
  of the noise does not scale that way (Lg's series resistance, 6-10 % of the
  noise, sits before the gate; M2 ~11 %; see labs/lab2/noise_budget.md), and the
  noise match is passed before the power match. The absolute level is also off:
  the reference's eq. (5) gives NF = 1.48 dB without diodes against 3.53 dB simulated, because
  eq. (5) has only M1, and gm/gd0 = 2.0 (M1 is in moderate inversion, Vgs 0.61 V)
  is outside the long-channel picture behind eq. (6). The NF *added* survives
  this because it is a ratio in which most of the level cancels.
- **R_ESD**: zero in this kit (see above), so eq. (5)'s R_ESD term contributes
  nothing; a real diode with a few ohm of series R would add Rs R_ESD/|Z_ESD|^2
  (my derivation of that term) to the noise factor, e.g. 50 x 3 / 98.4^2 = 0.016 at
  3 ohm and 600 fF.

## Flags and their causes

`*` marks a row where |pred - sim| > 0.2 dB (S21 or NF): a note, not a failure.
The cause is chosen from where your prediction sits relative to two
yardsticks the compare computes from the bench's Z_ESD: the paper form
(Zin,LNA = Rs) and the unilateral form with the LNA's own Zin:

- near the unilateral form: *Cgd neglected*;
- near the paper form, LNA alone not matched: *conjugate-match assumption*;
- near neither: *derivation ... sign error?* (e.g. `tests/cases/lab3/sign_error`,
  a || b written as ab/(a - b): every row flagged);
- S21 fine, NF off: *noise model of eq. (5)-(6)*;
- |X_ESD/R_ESD| < 20: *diode series R*.
