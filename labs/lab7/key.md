# Lab 7 key (instructor's answers; `silt start` does not copy this file)

The reference is labs/lab7/ref (params.tcl -> mksch.tcl -> mixer7.sch, and
cell.tcl for the layout). Derivations in full: docs/milestone7.md; the
numbers a student's note should land near:

| item | hand | reference, schematic tt | extracted tt |
|---|---|---|---|
| 1. stack | load 0.21 V, switch Vds ~0.7 V, M1 Vds 0.27 V > Vdsat 0.10 V at LO CM 1.0 V | | |
| 2. I(M1) | 2 mA by width ratio; ~1.3 mA with CLM (Vds 0.27 vs 0.68 V) | total 1.436 mA | 1.433 mA |
| 3. conversion gain | (2/pi) gm RL = 12.7 dB, less 4 dB of losses: 8.7 dB | 9.06 dB | 8.70 dB |
| 4. SSB NF (50 ohm) | F ~ 28.6: 14.6 dB; M1 dominates (term 18.6 of 28.6) | 14.32 dB | 14.65 dB |
| 5. IIP3 | +6.7 dBm (theta model, M1 only) | +0.81 dBm | +0.26 dBm |
| 5. P1dB | IIP3 - 9.6 dB | -9.15 dBm | -8.90 dBm |
| 6. LO at IF | (4/pi) I_tail / (omega CL) ~ 100 mV | 64.6 mV | 62.3 mV |
| 6. LO at RF | balanced: 0; 10 % imbalance: ~ -63 dBm | -67.0 dBm | -66.2 dBm |
| 7. cascade NF | 2.14 + 26.0/17.3 = 3.64: 5.61 dB | 5.61 dB | 5.75 dB |
| 7. cascade IIP3 | 1/(1/IIP3_LNA + G/IIP3_mix), LNA -0.1 dBm: -12.4 dBm | -11.52 dBm | -11.36 dBm |
| 7. cascade gain | 12.4 + 9.1 = 21.5 dB | 21.47 dB | 21.06 dB |

(LNA: lab-2 reference at commit 6ac3d29, S21 12.39 dB, NF 3.303 dB at tt.)

Item 8, the noise method (handout; docs/milestone7.md section 4 in full):
`ngspice -b bench/nf_validate.spice` prints nf_a_db = 6.925 (known
pi^2/2 = 6.933 dB: 50 ohm load, the commutator halves the signal and both
resistors are noisy) and nf_b_db = 3.915 (pi^2/4 = 3.922 dB: open load, the
textbook ideal hard-switching commutator), gc_a = 0.3176 (1/pi = 0.3183).
Case A exercises the |Z(IF)/Z(RF)|^2 correction (its IF pole sits at
1.3 GHz: uncorrected, the 2.7 GHz `.noise` reads 8 dB low). What the
frozen-LO method leaves out: noise folded from LO harmonics is transferred
through the input network at 2.7 GHz instead of at 3 x 2.6 GHz +/- IF
(where the tail capacitance filters more: the estimate is on the high
side), and flicker noise upconverted by the switches (negligible at a
100 MHz IF for these sizes). A student who validates on case B only has not
checked the IF-impedance scaling.

Sizes: the reference keeps one source of sizes with a script
(labs/lab7/ref/mksch.tcl writes mixer7.sch from params.tcl); a student may
draw the schematic by hand from params.tcl.

Answers to the "why" questions:

- Why the simulated IIP3 is 6 dB below the hand figure: the hand model has
  only M1's mobility degradation; the tail node (switch 1/gm against ~0.3 pF)
  and the load swing add third order of their own.
- What reduces the NF: the termination (2 Rs/Rt = 1.8) and the Cin divider
  (a = 0.40 overall) cost most; a larger Cin (0.8 -> 2 pF takes a_in from
  0.76 to ~0.9) or more M1 current (gm) reduce M1's dominant term
  gamma pi^2/(4 gm a^2 Rs). Removing the termination helps the mixer's NF
  and raises the cascade gain (24.2 dB measured) but costs 5 dB of cascade
  IIP3 (-16.4 dBm) and leaves the LNA's 50 ohm figures (and Friis) without
  meaning.
- Why the LO at the RF pin needs the imbalance: a perfectly balanced
  differential LO cancels at the tail node (the bench measured -189 dBm);
  only the common-mode part (imbalance, mismatch, layout asymmetry)
  reaches M1's drain and, through Cgd, the input.

Common student errors the grader catches (tests/cases/lab7, faults):

| error | rows that fail |
|---|---|
| switches too small (8 um; `switch_small`, LVS-consistent) | mix_cg, mix_p1db, mix_iip3, mix_nf, casc_cg (measured 1.3 dB, -15.2 dBm, -6.4 dBm, 18.7 dB, 12.5 dB in fault lo_switch_small) |
| IF cap too small (`cl_small`) | mix_lo_if |
| a DRC slip (`drc_sliver`) | mix_drc only |
| mirror halved (`bias_high`) | mix_idd (2.87 mA), mix_lo_if (115 mV); NF improves to 9.9 dB: the trade the 2 mA row forbids |
| layout and schematic disagree (faults lo_switch_small, tail_open, if_load_shorted) | mix_lvs and the performance rows the fault breaks; if_load_shorted merges ifp and ifn into one extracted pin, so no bench runs and every bench row FAILs as missing |
| the starter as given (pins only) | mix_lvs and every bench row (benches not run: pins on no device) |
