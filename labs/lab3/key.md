# Lab 3: instructor's key (not for students; `silt start` does not copy it)

Papers: hand the students `/work/shared/refs` (or the course's copy) as
`refs/`. Reference: `labs/lab3/ref/zesd.tcl` on the lab-2 reference LNA,
`bin/silt ref 3` at commit 6ac3d29 (main) with the kit's diode rs
(lib/silt/kit.tcl); 8 s wall with SILT_JOBS=2. Lab 2's reference is being
redesigned: re-run before quoting.

## Answers

1. **Match.** The lab-2 LNA was matched *with* its diodes; alone it shows
   Zin = 24.8 + j26.9 ohm at tt (|Gamma| = 0.46). The reference keeps eq. (2)'s
   Z_ESD || Zin,LNA with the simulated Zin,LNA, and eq. (5)'s M1 term with the
   drain noise divided by the Gm of eq. (3) (it reduces to eq. (5) when
   Zin,LNA = Rs). Constants gamma = 2/3, delta = 4/3, |c| = 0.395 (long-channel).
2. **Eq. (4).** Middle form |Gm|^2 Rs (Ro || RL) with eq. (3)'s last form
   gives (wT/w0)^2 (Ro || RL)/Rs |1/(2 + Rs/Z_ESD)|^2. The printed last form
   has no square: the loss in dB comes out halved. Test case
   `tests/cases/lab3/eq4_printed` (the reference with the printed form):
   predicted loss exactly half the reference's, rows from 600 fF up flagged
   at tt (tests/lab3.test lab3-2.7). Its printed cause is the generic
   "derivation: ... sign error?" of the comparison; a student should name the
   square.
3. **R_ESD term.** Noise of R_ESD against the source's: Rs R_ESD / |Z_ESD|^2
   (the reference's derivation; independent of Zin,LNA). With the kit's rs,
   R_ESD at 600 fF (tt) is 1.16 ohm, X_ESD -98.4 ohm (Q 85): the term is
   50 x 1.16 / 98.4^2 = 0.006 (0.026 dB). At 100 fF: R_ESD 6.98 ohm, X -590 ohm.
4. **The sign.** Ker's cost (S21 down, NF up, growing with C) holds when the
   LNA alone is conjugately matched to Rs. The lab-2 LNA is not; its diodes
   tune out the +j27 ohm it has alone, so S21 rises and NF falls with C up to
   ~1.2 pF (S21) and ~0.9 pF (NF). With Zin,LNA = Rs the loss of eqs.
   (3)-(4) is 20 log10 |1 + Rs/(2 Z_ESD)| = 0.27 dB at 600 fF and 1.00 dB at
   1.2 pF, growing with C (`tests/cases/lab3/paper_form` is flagged for the
   conjugate-match assumption).

## Reference comparison (tt; full table: build/grade/lab3/ref/compare.txt)

| C_total (fF) | S21 loss sim | pred | NF added sim | pred |
|---|---|---|---|---|
| 100 | -0.146 | -0.149 | -0.074 | -0.075 |
| 300 | -0.409 | -0.420 | -0.195 | -0.182 |
| 599 | -0.720 | -0.742 | -0.302 | -0.270 |
| 898 | -0.908 | -0.940 | -0.316 | -0.309 |
| 1197 | -0.956 | -0.995 | -0.236 | -0.326 |

No row flagged at tt, ss or ff (largest difference: NF added at ff 1058 fF,
-0.143 dB). LNA at tt: gm 45.8 mS, Cgs 362 fF, Cgd 19 fF, gd0 22.8 mS, Ro
32.4 ohm; no diodes S21 11.67 dB, NF 3.53 dB.

Remaining differences, for the discussion:

- **S21**: prediction 0.02 dB more optimistic at 600 fF, 0.04 dB at 1.2 pF,
  growing with C. The algebra is unilateral; Cgd (19 fF) and the output side
  seeing a different source impedance are the likely remainder (not
  separated by a further simulation).
- **NF**: within 0.03 dB up to 600 fF; at 1.2 pF the simulated NF added turns
  back up while the prediction keeps falling. In the prediction all noise sits
  behind the gate (M1 only, referred through Gm), so the noise optimum
  coincides with the gain optimum; in the simulation Lg's series resistance
  and M2 (labs/lab2/noise_budget.md) do not scale that way. The absolute level
  is off too (eq. (5) gives an NF without diodes far below the 3.53 dB
  simulated: it has only M1, and gm/gd0 = 2.0 in moderate inversion is outside the
  long-channel picture of eq. (6)); the NF *added* survives because most of
  the level cancels in the ratio.
