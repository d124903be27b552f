# Milestone 7: a downconversion mixer behind the protected LNA (issue 17)

Hand analysis of the lab-7 mixer, the specification rows it fixes
(spec/spec.tsv, ids `mix_*` and `casc_*`), the noise-figure method and its
validation, and the cascade with the lab-2 LNA. Figures measured by the
benches are in section 9; textbook references by chapter at the end
(nothing of them is retyped here).

## 1. Topology, frequencies, ports

- **Single-balanced active (Gilbert half) mixer**: an RF transconductor M1
  (nfet_01v8_lvt, 160/0.15 um) under a switching pair M2/M3 (2 x 40/0.15 um),
  resistive loads RL (res_high_po_2p85, ~315 ohm) to VDD, a MIM CL (~1 pF)
  across the IF pins. Bias: a 100 uA reference into the mirror device Mb
  (8/0.15 um), fed to M1's gate through Rb (xhigh_po, ~21 kohm); the RF
  enters through a MIM Cin (~0.8 pF). Sizes: labs/lab7/ref/params.tcl (one
  source for the schematic, written by mksch.tcl, and the layout, cell.tcl).
- Why active and not passive + TIA: at 1.2 V a passive mixer needs a TIA
  (an op-amp with its own compensation and common-mode loop) to have gain;
  the active single-balanced cell gives ~9 dB with four FETs and fits the
  stack: load drop 0.21 V, switch Vds ~0.7 V, M1 Vds 0.27 V > Vdsat 0.10 V
  (LO common mode 1.0 V). Its cost, which the rows below make visible: the
  LO feeds through to the IF (single-balanced), and M1's noise dominates.
- **Frequencies**: RF 2.7 GHz (the LNA's band), LO 2.6 GHz (low side), IF
  100 MHz. Why 100 MHz: high enough that the image (2.5 GHz) is 200 MHz away
  where a pre-select filter can act and that the IF stage's flicker noise
  (corner of a few MHz for these devices) does not matter; low enough that
  the IF pole (250 MHz, section 3) filters the LO by ~20 dB without costing
  more than 0.6 dB at the IF. All tones are multiples of 12.5 or 50 MHz, so
  every bench samples coherently (bench headers).
- **Ports**: RF from a 50 ohm source; input power is the *available* power
  vs^2/(8 x 50). The mixer input is terminated on chip (2 x res_high_po_5p73
  in parallel, ~55 ohm): the lab-2 LNA was designed and specified into 50
  ohm (its S21, NF and S22 rows), so a terminated interface keeps its
  figures and makes Friis exact (section 7). Measured without it (the two
  Rt removed from the extracted reference, bench casc_ip3, tt): cascade gain
  24.2 dB (the LNA's voltage gain into ~0.2 pF) but cascade IIP3 -16.4 dBm
  instead of -11.4, and the LNA's NF and gain rows no longer describe what
  the mixer sees. The termination trades 3 dB of cascade gain and the
  mixer's NF (section 4) for a defined interface and 5 dB of IIP3.
  IF: differential, high impedance
  (the next stage's input). LO: an ideal differential sine from the bench
  (1.0 V common mode, 0.3 V peak per side: the LO buffer is not this lab's).

## 2. Operating point and current

- Mirror: M1/Mb = 20 by width, but L = 0.15 um and Vds(M1) = 0.27 V against
  Vds(Mb) = Vgs = 0.68 V: channel-length modulation gives ~13, not 20:
  I(M1) = 1.33 mA at tt (measured op). Total with the reference: 1.43 mA.
- Row `mix_idd` <= 2.0 mA: the LNA's budget is 3 mA (row `idd`); a front end
  within 5 mA leaves 2 mA for the mixer.

## 3. Conversion gain

The differential output current is i_rf x sgn(LO); its IF component is
(2/pi) gm v_g, so

    cg = (2/pi) gm RL x a_in x a_IF

with gm = 21.6 mS, RL = 315 ohm: (2/pi) gm RL = 4.33 (12.7 dB). Losses:
a_in = Cin/(Cin + C_gate) = 0.8/(0.8 + 0.25) = 0.76 (-2.4 dB; C_gate is
Cgs + Cgd x (1 + gain to the tail node) of 160 um), tail-node capacitance
(Cdb of M1, Cgs of the switches, ~0.3 pF against 1/(2 gm_sw) ~ 55 ohm):
-0.5 dB, IF pole 1/(2 pi x 2RL x CL) = 250 MHz at 100 MHz: -0.6 dB, finite
LO slope (0.6 V differential peak against ~0.2 V to switch 0.67 mA): ~-0.5 dB.
Hand: 12.7 - 4.0 = **8.7 dB**, pin to IF. Measured 9.06 dB (schematic, tt).
Row `mix_cg` >= 6 dB: behind the LNA's 12 dB, 6 dB of mixer gain keeps a
10 dB-NF IF stage's contribution to the cascade below 0.2 dB.

## 4. Noise figure: method, validation, hand estimate

**Method (LPTV estimate from frozen LO states, bench mix_nf.spice).** ngspice
has no periodic noise analysis. For white generators and a commutation that
is memoryless, the output noise of a periodically switched circuit is the
time average over the LO period of the instantaneous |h(t)|^2 S (Parseval:
the sum over all LO harmonics of the folded sidebands). So: 16 LO phases,
the LO frozen at each (`alter` of the LO sources' DC values), `.noise`
(every generator the kit's models have: BSIM4 channel and flicker noise,
resistor thermal noise, the source) gives S(phase). Memory is the catch: the
input network acts at the RF (Cin, Rb, the termination), the IF load at the
IF. So `.noise` runs at 2.7 GHz (the transfer before the switches at the
frequency where it acts), and each S(phase) is scaled by |Z(100 MHz) /
Z(2.7 GHz)|^2, Z the differential impedance at the IF pins in that state
(an `ac` run with 1 A between the pins). The average over phases, divided by
Gc^2 x 4kT Rs (Gc: small-signal conversion gain from the emf, transient +
FFT), is F (SSB: the image band's source noise counts as added noise),
referred to T0 = 290 K as lab 2 does. What it does not model: noise folded
from LO harmonics sees the input network at 2.7 GHz, not at 3 x 2.6 GHz
(the tail capacitance would filter it more there: the estimate is on the
high side); flicker noise upconverted by the switches (negligible at 100 MHz
IF for these sizes).

**Validation (bench/nf_validate.spice, tests/lab7.test)** on an ideal
commutator (four noiseless behavioural switches) reversing a 50 ohm source:

| case | known answer | method | error |
|---|---|---|---|
| A: load 50 ohm (noisy) with 5 pF across it | pi^2/2 = 6.933 dB | 6.925 dB | -0.008 dB |
| B: open load | pi^2/4 = 3.922 dB | 3.915 dB | -0.007 dB |
| Gc of A | 1/pi = 0.3183 | 0.3176 | -0.2 % |

Case A exercises the IF-impedance correction (its output pole is at 1.3 GHz:
uncorrected, the 2.7 GHz `.noise` would read 8 dB low). An earlier attempt
evaluated `.noise` at the IF: it sees the RF coupling cap at 100 MHz and
would have credited the source with almost no noise; it is not used.

**Hand estimate (SSB, 50 ohm source, ~55 ohm termination).** Signal at the
gate a = Rt/(Rs+Rt) x a_in = 0.524 x 0.76 = 0.40 of the emf. Terms of F,
each relative to the source's noise in the signal band:
source in the image band 1; termination 2 Rs/Rt = 1.8 (both bands);
M1, gamma pi^2 / (4 gm a^2 Rs) = 18.6 for gamma = 1.3; loads,
pi^2/(2 gm^2 RL a^2 Rs) = 4.2; switches (during crossings) ~2.
F ~ 1 + 1 + 1.8 + 18.6 + 4.2 + 2 = 28.6: **14.6 dB**. Measured 14.3 dB
(schematic, tt). M1 dominates because the termination halves and Cin
divides the signal: a larger Cin or more M1 current buys NF back (the
bias_high test case, M1/Mb = 40: 2.87 mA, mixer NF 9.9 dB, cascade 4.2 dB,
but it breaks the 2 mA row and puts 115 mV of LO on the IF). Row
`mix_nf` <= 16 dB: with the LNA's 12 dB, Friis gives the cascade limit of
section 7.

## 5. Linearity: IIP3 and input P1dB

M1 is the first nonlinearity (the switches see a current). With mobility
degradation theta (an assumed effective 1.5 /V lumping mobility degradation
and velocity saturation at L = 0.15 um: BSIM4 has no single theta to read)
and Vov ~0.17 V, the gate-referred A_IIP3 ~ sqrt((8/3) Vov / theta) = 0.55 V; referred to the
emf through a = 0.40: 1.37 V, **+6.7 dBm** available. Measured +0.8 dBm
(schematic, tt): 6 dB below the hand figure, because the tail node (the
switches' 1/gm against the tail capacitance) and the output swing add their
own third order; the bench's two levels show the extrapolation (IM3 slope
2.87, fundamental slope 0.99). P1dB ~ IIP3 - 9.6 dB = -8.8 dBm; measured
-9.1 dBm. Rows: `mix_iip3` >= -5 dBm (keeps the cascade at -18 dBm or more,
section 7); `mix_p1db` >= -15 dBm (the LNA's own output compresses first).

## 6. LO leakage

- **LO at the IF**: the differential output current carries I_tail x sgn(LO),
  whose fundamental is (4/pi) x 1.33 mA = 1.69 mA; into CL (1 pF at 2.6 GHz,
  61 ohm) that is ~100 mV; the switches' drain capacitance to ground takes
  part of it: measured 64.6 mV. Row `mix_lo_if` <= 100 mV: the IF stage's
  input must not be driven out of its range by the LO (1.2 V supply, IF
  signal of ~300 mV at P1dB).
- **LO at the RF pin**: a balanced LO cancels at the tail node (the bench
  measured -189 dBm, meaningless), so the bench gives the LO a 10 % amplitude
  imbalance (1.05 x and 0.95 x 0.3 V): a 15 mV common-mode LO at the switch
  gates, which the tail node follows (gm_sw against the tail capacitance:
  0.96); M1's Cgd (~45 fF) injects 2 pi 2.6 GHz x 45 fF x 14.4 mV = 10.6 uA
  into the gate node, 0.8 of it through Cin into Rs || Rt (26 ohm): 0.22 mV,
  **-63 dBm** into 50 ohm. Measured -67.0 dBm. Row `mix_lo_rf` <= -50 dBm:
  the LNA's reverse isolation (|S12| 32 to 37 dB at 2.7 GHz, measured on the
  lab-2 reference) keeps the LO at the pad below -80 dBm.

## 7. The cascade: protected LNA + mixer

LNA figures measured by this branch, commit 6ac3d29 (labs/lab2 last changed
at 30473c9), `bin/silt ref 2` with the kit's pad-diode rs correction:
S21 12.39 / 11.93 / 13.01 dB, NF 3.303 / 3.517 / 2.995 dB, S22 -13.7 /
-13.4 / -15.3 dB at tt / ss / ff (nf_esd FAILs at ss: 3.517 > 3.5, the
known lab-2 figure). Another helper is redesigning the LNA today: the
cascade benches netlist labs/lab2/ref/lna.sch at grading time, so they will
follow the merged LNA.

- **NF (Friis)**, F = F_LNA + (F_mix - 1)/G_LNA with G_LNA = |S21|^2
  (available gain: S22 < -13 dB). tt: 2.14 + (27.0 - 1)/17.3 = 3.64, 5.61 dB.
  The bench computes it from the same deck's `sp` of the LNA (with the pad
  diodes) and the mixer's NF. Row `casc_nf` <= 6.5 dB: the brief's LNA
  limit of 3.5 dB plus 3 dB for everything behind it.
- **IIP3**: 1/IIP3 = 1/IIP3_LNA + G_LNA/IIP3_mix (powers). The LNA alone
  into 50 ohm (casc_ip3's deck with a 50 ohm load in place of the mixer,
  tt, two tones at -20 dBm): IIP3_LNA = -0.1 dBm. With G_LNA = 17.5 and the
  extracted mixer's +0.26 dBm: 1/(1/0.98 + 17.5/1.06) mW = -12.4 dBm.
  Measured directly (bench casc_ip3: the LNA driving the mixer, two tones)
  -11.4 dBm. Row `casc_iip3` >= -18 dBm.
- **Gain**: 12.4 + 9.06 = 21.5 dB; measured 21.47 dB (row `casc_cg` >= 16 dB).
- Simulator note (bench casc_ip3 header): at ngspice's default reltol the
  LNA's ~1 V bias nodes leave ~1 mV of error: an IM3 slope of 0.9 and a
  gain that moved with level. reltol 1e-5 gives slope 3.3 and the same IIP3
  at both levels.

## 8. Layout, extraction

Magic Tcl (labs/lab7/ref/cell.tcl, from params.tcl) through
labs/lab7/flow.tcl, which calls lab 5's procs (::lab5::magic, drc,
schematic, lvs, diode_units, merge_parallel, png; lab 5 unchanged): the four
FETs by lib/silt/layout.tcl `mos` (fingers, p+ ring, met2 buses), the five
resistors by the kit's generators, two MIMs by `mim`; one met4 track per net.
Full DRC (drc(full)) 0 with every subcell loaded; netgen LVS "Circuits match
uniquely", no property errors (lab 5's setup: FET W/L, MIM W/L, resistor L
compared); area 0.0121 mm2.

Extraction: Magic coupling C (cthresh 0): 54 capacitors. Series R: Magic's
extresist segfaults in this build (toolchain notes) and klayout-pex was not
run on this cell, so the wiring R is counted in squares by the flow
(build/.../wire_r.txt, each net's 1 um met4 track at 0.047 ohm/sq) and is
not in the extracted netlist. End to end: g 6.9 ohm (146 um: Cin sits at
the far right, M1 at the left; in series with a gate whose reactance is
~1 kohm at 2.7 GHz, but its thermal noise adds to M1's), ifp 5.5 / ifn
5.8 ohm in series with the 315 ohm loads (~0.15 dB of gain), vss 5.6 ohm
(the 1.43 mA flows over ~23 um of it: ~1.5 mV), rf 1.7 ohm in series with
the termination, vdd 0.7 ohm, t 1.3 ohm. The next floorplan should put Cin
beside M1; none of these moves a row past its limit.

## 9. Results (bench figures, schematic / extracted layout)

Measured 2026-12-16 by `tclsh labs/lab7/flow.tcl -sim 1` (extracted) and
`-view sch -sim 1` (schematic), SILT_JOBS=2, machine shared by seven helpers.

| row | limit | tt sch / ext | ss sch / ext | ff sch / ext |
|---|---|---|---|---|
| mix_idd (mA) | <= 2.0 | 1.436 / 1.433 | 1.500 / 1.472 | 1.357 / 1.378 |
| mix_cg (dB) | >= 6 | 9.06 / 8.70 | 9.19 / 8.77 | 8.78 / 8.50 |
| mix_p1db (dBm) | >= -15 | -9.15 / -8.90 | -9.84 / -9.39 | -8.90 / -8.82 |
| mix_iip3 (dBm) | >= -5 | 0.81 / 0.26 | 0.38 / -0.06 | 0.95 / 0.33 |
| mix_nf (dB) | <= 16 | 14.32 / 14.65 | 14.48 / 14.87 | 14.18 / 14.44 |
| mix_lo_rf (dBm) | <= -50 | -67.0 / -66.2 | -67.0 / -66.2 | -67.1 / -66.3 |
| mix_lo_if (mV) | <= 100 | 64.6 / 62.3 | 66.8 / 63.5 | 61.8 / 60.6 |
| casc_cg (dB) | >= 16 | 21.47 / 21.06 | 21.15 / 20.68 | 21.76 / 21.41 |
| casc_iip3 (dBm) | >= -18 | -11.52 / -11.36 | -11.55 / -11.24 | -12.19 / -12.16 |
| casc_nf (dB) | <= 6.5 | 5.61 / 5.75 | 6.00 / 6.18 | 5.12 / 5.23 |
| mix_drc, mix_lvs | 0, 0 | 0, 0 | | |

The benches carry `.options rshunt=1e12` since these runs (a floating
extracted metal sliver made the cascade's op singular); re-run on the same
extracted reference it changes no figure beyond the 5th digit
(casc_cg 21.0583 -> 21.0582 dB, the others identical).

Two-tone slopes (extraction, tt): mixer IM3 2.74, fundamental 0.99;
cascade IM3 3.28. Bench times (s, under load): mix_conv 21-28, mix_ip3
17-24, mix_nf 8-20, casc_ip3 16-32 per corner; the layout flow 5 s.
`bin/silt ref 7` (layout flow + 12 bench runs, SILT_JOBS=2, load average
6 to 8 from the other helpers): 78 s wall, 135 s CPU. tests/labs.test for
lab 7 (reference at three corners, three faults and five cases at tt):
365 s wall, ~450 s CPU; tests/lab7.test < 1 s.

## References (by chapter; not retyped)

- B. Razavi, *RF Microelectronics*, 2nd ed., ch. 6 (mixers: single-balanced
  active mixers, conversion gain, noise, LO feedthrough) and ch. 2 (IIP3,
  P1dB, cascades, Friis).
- H. Darabi, A. A. Abidi, "Noise in RF-CMOS mixers: a simple physical
  model", IEEE JSSC 35(1), 2000 (switch noise during crossings).
- M. T. Terrovitis, R. G. Meyer, "Noise in current-commutating CMOS mixers",
  IEEE JSSC 34(6), 1999 (LPTV noise of the commutating pair).
- T. H. Lee, *The Design of CMOS Radio-Frequency Integrated Circuits*, 2nd
  ed., ch. 13 (mixers).
