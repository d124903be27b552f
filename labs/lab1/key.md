# Lab 1: instructor's key (not for students; `silt start` does not copy it)

Papers: hand the students `/work/shared/refs` (or the course's copy) as
`refs/`. Reference: `labs/lab1/ref/esd.sch` (written by `ref/gen_esd.py`,
which also writes the starter). Figures: `bin/silt ref 1` at commit 6ac3d29
(main), kit pad-diode rs on (lib/silt/kit.tcl), SILT_JOBS=2, 43.8 s wall on a
shared machine. The diode and clamp rework in progress will move the pulse
figures: re-run before quoting.

## Answers

1. **Diodes.** Kit values at tt (models_diodes.spice, parameters_fet_tt.spice):

   | diode | cj (fF/um^2) | mj | pb (V) | cjsw (fF/um) | mjsw | php (V) | area term at 0.6 V | perimeter term at 0.6 V |
   |---|---|---|---|---|---|---|---|---|
   | pd2nw_05v5 | 0.7408 | 0.34629 | 0.6587 | 0.0988 | 0.29781 | 0.7418 | 0.592 fF/um^2 | 0.0828 fF/um |
   | pw2nd_05v5 | 1.35 | 0.44 | 0.729 | 0.0360 | 0.0009 | 0.2 | 1.037 fF/um^2 | 0.0360 fF/um |

   Square of side s: pd2nw 0.592 s^2 + 4 x 0.0828 s = 300 fF: s = 22.25 um,
   `area=495 perim=89`; pw2nd 1.037 s^2 + 4 x 0.036 s = 300 fF: s = 16.97 um,
   `area=288 perim=68`. Simulated (`diode_cap`, 2.7 GHz): Dp1 300.4 / 319.2 /
   279.4 fF, Dn1 300.9 / 345.4 / 251.9 fF (tt/ss/ff); 1 MHz agrees to four
   digits.
2. **Corners.** pw2nd's area and sidewall cj both scale with
   `sw_func_nsd_pw_cj`: +14.8 % at ss, -16.3 % at ff; ss/ff = 1.372 against the
   1.222 a +/-10 % band allows. pd2nw moves +6.2 / -7.0 %.
3. **Clamp.** tau between ~120 ns (pulse) and 10 us (ramp: lag = tau x
   0.12 V/us, 0.12 V at 1 us); reference tau ~1 us: R1 `res_xhigh_po` W 0.35
   L 80 (~0.5 Mohm after the model's corrections), C1 MIM 32 x 32 um
   (2.07 pF). Inverters P/N 2/1, 10/5, 200/20 um; Mc W 100 nf 20 mult 20 =
   2000 um of 5 um fingers, L 0.15. Clamp gate in PS: 2.16 / 2.27 / 1.96 V
   (tt/ss/ff); it carries the full 1.33 A.
4. **Pad voltage.** With rs: Dp1 600/495 = 1.21 ohm, Dn1 981/288 = 3.41 ohm,
   i.e. 1.6 V and 4.5 V at 1.33 A on top of the junction drop. PS and ND need
   the clamp: without it the path is a diode in reverse breakdown (bv 11.7 /
   12.69 V in the models) and the pad goes to ~12 V.

## Reference figures (commit 6ac3d29, kit rs on)

| corner | PD (V) | PS (V) | ND (V) | NS (V) | cd_p (fF) | cd_n (fF) | leak (uA) | ramp (mA) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.70 | 4.87 | 7.65 FAIL | 5.48 FAIL | 300.4 | 300.9 | 0.0049 | 0.0011 |
| ss | 2.70 | 4.97 | 7.75 FAIL | 5.48 FAIL | (319.2) | (345.4) | 0.0007 | 0.0010 |
| ff | 2.70 | 4.67 | 7.45 FAIL | 5.48 FAIL | (279.4) | (251.9) | 0.069 | 0.0014 |

(cd rows graded at tt; ss/ff in brackets are reported, not graded.) With the
diodes' intended rs, a 300 fF Dn1 (3.4 ohm) cannot keep NS under 5.0 V:
rs = rs_int / area falls only with area, i.e. with capacitance (stripes add
perimeter, not area), so the NS drop is set by the capacitance target. PS
keeps 0.03-0.33 V of margin. How the course resolves this (diode type,
capacitance target, an unmet row) is outside this key.
