# Lab 3: instructor's key (not for students; `silt start` does not copy it)

Papers: hand the students `/work/shared/refs` (or the course's copy) as
`refs/`. Reference: `labs/lab3/ref/zesd.tcl` on the lab-2 reference LNA,
`bin/silt ref 3` on branch lna2 (main 7a3934f) with the kit's diode rs
(lib/silt/kit.tcl) and the lossy spiral model (docs/spiral.md). Lab 3 keeps
its own copy of the first lab-2 reference (M1 700 um, resistor-fed mirror),
re-tuned for the spiral's substrate loss: Lg spiral_n2p5_w30_s2_d430 (was d400),
Ld spiral_n2p5_w30_s2_d420 (was d350); with the lab-2 600 fF fixture S11
-15.7 dB, S21 13.6 dB, NF 2.99 dB (tt). Before the re-tune the substrate loss
had left it at S11 -9.9 dB, S21 9.6 dB.

## Answers

1. **Match.** The lab-2 LNA was matched *with* its diodes; alone it shows
   Zin = 30.8 + j22.2 ohm at tt. The reference keeps eq. (2)'s
   Z_ESD || Zin,LNA with the simulated Zin,LNA, and eq. (5)'s M1 term with the
   drain noise divided by the Gm of eq. (3) (it reduces to eq. (5) when
   Zin,LNA = Rs). Constants gamma = 2/3, delta = 4/3, |c| = 0.395 (long-channel).
2. **Eq. (4).** Middle form |Gm|^2 Rs (Ro || RL) with eq. (3)'s last form
   gives (wT/w0)^2 (Ro || RL)/Rs |1/(2 + Rs/Z_ESD)|^2. The printed last form
   has no square: the loss in dB comes out halved. Test case
   `tests/cases/lab3/eq4_printed` (the reference with the printed form):
   predicted loss exactly half the reference's; S21 flagged at 600 and
   900 fF at tt (differences 0.21 and 0.23 dB against the 0.2 dB tolerance;
   0.18 at 450 fF; tests/lab3.test lab3-2.7). Its printed cause is the generic
   "derivation: ... sign error?" of the comparison; a student should name the
   square.
3. **R_ESD term.** Noise of R_ESD against the source's: Rs R_ESD / |Z_ESD|^2
   (the reference's derivation; independent of Zin,LNA). With the kit's rs,
   R_ESD at 600 fF (tt) is 1.16 ohm, X_ESD -98.4 ohm (Q 85): the term is
   50 x 1.16 / 98.4^2 = 0.006 (0.026 dB). At 100 fF: R_ESD 6.98 ohm, X -590 ohm.
4. **The sign.** Ker's cost (S21 down, NF up, growing with C) holds when the
   LNA alone is conjugately matched to Rs. The lab-2 LNA is not; its diodes
   tune out the +j22 ohm it has alone, so S21 rises with C up to ~0.9 pF
   and NF falls up to ~0.6 pF. With Zin,LNA = Rs the loss of eqs.
   (3)-(4) is 20 log10 |1 + Rs/(2 Z_ESD)| = 0.27 dB at 600 fF and 1.00 dB at
   1.2 pF, growing with C (`tests/cases/lab3/paper_form` is flagged for the
   conjugate-match assumption).

## Reference comparison (tt; full table: build/grade/lab3/ref/compare.txt)

| C_total (fF) | S21 loss sim | pred | NF added sim | pred |
|---|---|---|---|---|
| 100 | -0.104 | -0.108 | -0.050 | -0.061 |
| 300 | -0.277 | -0.290 | -0.119 | -0.145 |
| 599 | -0.445 | -0.469 | -0.144 | -0.205 |
| 898 | -0.490 | -0.525 | -0.074 | -0.223 |
| 1197 | -0.409 | -0.452 | +0.086 | -0.231 |

The reference is flagged at the largest point of every corner, for NF added
(tt 1197 fF -0.317 dB, ss 1323 fF -0.381, ff 1058 fF -0.295): the NF turn-back
below. LNA at tt: gm 46.5 mS, Cgs 363 fF, Cgd 19 fF, gd0 23.1 mS, Ro 35.6 ohm;
no diodes S21 13.13 dB, NF 3.06 dB.

Remaining differences, for the discussion:

- **S21**: prediction 0.02 dB more optimistic at 600 fF, 0.04 dB at 1.2 pF,
  growing with C. The algebra is unilateral; Cgd (19 fF) and the output side
  seeing a different source impedance are the likely remainder (not
  separated by a further simulation).
- **NF**: within 0.06 dB up to 600 fF; from 0.9 pF the simulated NF added turns
  back up while the prediction keeps falling. In the prediction all noise sits
  behind the gate (M1 only, referred through Gm), so the noise optimum
  coincides with the gain optimum; in the simulation Lg's series resistance
  and M2 (labs/lab2/noise_budget.md) do not scale that way. The absolute level
  is off too (eq. (5) gives an NF without diodes far below the 3.06 dB
  simulated: it has only M1, and gm/gd0 = 2.0 in moderate inversion is outside the
  long-channel picture of eq. (6)); the NF *added* survives because most of
  the level cancels in the ratio.
