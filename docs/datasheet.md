# SILT datasheet: the LC-tank ESD-protected 2.7 GHz LNA input (SKY130)

Written by `bin/silt sheet` from the reference solutions of the labs; do not edit by hand.
`tests/sheet.test` regenerates the tables and compares every number with this file.

## Conditions

- 27 C, VDD = 1.2 V, the kit's process corners tt, ss and ff (sections of `libs.tech/combined/sky130.lib.spice`); the benches of each lab (`labs/labN/bench/`) set the rest (ports, pad level 0.6 V, pulse shape).
- Views (column "lab, view"):
  - lab 1: pad diodes Dp1/Dn1 and the RC power clamp, no tank (xschem schematic)
  - lab 2: the cascode LNA with the pad diodes on its input (schematic)
  - lab 4: the ESD network with the LC tank in deep n-well (schematic)
  - lab 5: the laid-out input cell, Magic C extraction with the wiring R by square counting (post-layout)
  - lab 6: the system (lab-2 LNA behind lab 4's network) over the PVT grid and Monte Carlo (schematic)
  - lab 7: the mixer core laid out, C extraction (post-layout), and the LNA + mixer cascade
- min / typ / max over the corners a row is graded at; typ is tt. Worst corner: the one with the least margin; margin: distance inside the limit in the row's unit (negative: outside).
- brief: the brief's figure as written; limit: the limit in force (`spec/spec.tsv`; `bin/silt spec` gives each revised limit's reason).
- PVT worst: the value with the least margin over the grid (corners tt ss ff sf fs x -40/27/125 C x 1.08/1.2/1.32 V; benches whose supply is `{{VDD}}`), with its point. Monte Carlo mean / sigma / min / yield: the kit's `mc` section (process variation), 30 runs, seeds 1-30 (`silt ref N --mc 30` also gives the mismatch section `tt_mm`). Runs: lab 2 --pvt; lab 4 --pvt; lab 5 --pvt; lab 2 --mc 30; lab 4 --mc 30; lab 5 --mc 30 --benches sys_sp; "-": a row those runs do not grade.
- Numbers have 4 significant digits.

## Figures

| row | lab, view | unit | brief | limit | min | typ (tt) | max | worst corner | margin | result | PVT worst | MC mean | MC sigma | MC min | MC yield |
|---|---|---|---|---|--:|--:|--:|---|--:|---|--:|--:|--:|--:|--:|
| vdd_headroom | 2 sch | V | supply 1.2 V | >= 0.05 | 0.3709 | 0.4221 | 0.4816 | ss | 0.3209 | PASS | 0.2562 (ss 1.08 V 125 C) | 0.4216 | 0.008505 | 0.4018 | 100.0 % of 30 |
| idd | 2 sch | mA | <= 3 mA | <= 3.0 | 2.492 | 2.492 | 2.627 | ff | 0.373 | PASS | 4.05 (ff 1.32 V 125 C) | 2.559 | 0.2091 | 2.245 | 96.7 % of 30 |
| s11 | 2 sch | dB | <= -10 dB over 2.6-2.8 GHz | <= -10 | -19.32 | -19.32 | -16.93 | ss | 6.933 | PASS | -15.08 (sf 1.08 V -40 C) | -19.41 | 1.041 | -21.16 | 100.0 % of 30 |
| s21_tt | 2 sch | dB | >= 12 dB at tt | >= 12 | 13.67 | 14.2 | 14.2 | ff | 1.667 | PASS | 12.14 (ff 1.08 V 125 C) | 14.17 | 0.4811 | 12.88 | 100.0 % of 30 |
| s21_ss | 2 sch | dB | >= 8 dB at ss | >= 8 | 14.51 | - | 14.51 | ss | 6.512 | PASS | 12.01 (fs 1.08 V 125 C) | - | - | - | - |
| nf_esd | 2 sch | dB | <= 3.5 dB | <= 3.5 | 2.608 | 2.698 | 2.747 | ss | 0.7534 | PASS | 4.151 (ss 1.08 V 125 C) | 2.699 | 0.1326 | 2.433 | 100.0 % of 30 |
| nf_esd | 4 sch | dB | <= 3.5 dB | <= 3.5 | 3.145 | 3.187 | 3.234 | ff | 0.2664 | PASS | 4.814 (sf 1.08 V 125 C) | 3.176 | 0.1075 | 2.933 | 100.0 % of 30 |
| nf_esd | 5 ext | dB | <= 3.5 dB | <= 3.5 | 3.355 | 3.437 | 3.606 | ff | -0.106 | **NOT MET** at ff | 5.318 (sf 1.08 V 125 C) | 3.417 | 0.09607 | 3.181 | 80.0 % of 30 |
| mu | 2 sch | - | - | >= 1.0 | 1.064 | 1.065 | 1.066 | ff | 0.06425 | PASS | 1.058 (sf 1.08 V 125 C) | 1.065 | 0.0002628 | 1.065 | 100.0 % of 30 |
| s21_loss_tank | 4 sch | dB | <= 0.8 dB | <= 0.8 | 0.6474 | 0.6679 | 0.7428 | ff | 0.0572 | PASS | - | 0.6679 | 0.001317 | 0.6633 | 100.0 % of 30 |
| s21_loss_tank | 5 ext | dB | <= 0.8 dB | <= 0.8 | 0.9569 | 0.9978 | 1.102 | ff | -0.3016 | **NOT MET** at tt, ss, ff | - | - | - | - | - |
| nf_added_tank | 4 sch | dB | <= 0.8 dB | <= 0.8 | 0.4935 | 0.5557 | 0.6562 | ff | 0.1438 | PASS | - | 0.5557 | 0.001932 | 0.5489 | 100.0 % of 30 |
| nf_added_tank | 5 ext | dB | <= 0.8 dB | <= 0.8 | 0.6384 | 0.7766 | 1.073 | ff | -0.2732 | **NOT MET** at ff | - | - | - | - | - |
| tank_f0 | 4 sch | GHz | 2.7 GHz +/-5% | 2.565..2.835 | 2.621 | 2.665 | 2.711 | ss | 0.05557 | PASS | - | 2.665 | 0.001098 | 2.663 | 100.0 % of 30 |
| tank_f0 | 5 ext | GHz | 2.7 GHz +/-5% | 2.565..2.835 | 2.586 | 2.671 | 2.766 | ss | 0.02116 | PASS | - | - | - | - | - |
| pad_v_pd | 1 sch | V | below a limit set at milestone 1 | <= 5.0 | 2.701 | 2.701 | 2.701 | tt | 2.299 | PASS | - | - | - | - | - |
| pad_v_pd | 4 sch | V | below a limit set at milestone 1 | <= 5.0 | 2.718 | 2.718 | 2.718 | ss | 2.282 | PASS | - | 2.718 | 1.05e-05 | 2.718 | 100.0 % of 30 |
| pad_v_pd | 5 ext | V | below a limit set at milestone 1 | <= 5.0 | 2.923 | 2.924 | 2.924 | tt | 2.076 | PASS; bench log error at ss, ff (see below) | - | - | - | - | - |
| pad_v_ps | 1 sch | V | below a limit set at milestone 1 | <= 5.0 | 3.511 | 3.562 | 3.61 | ss | 1.39 | PASS | - | - | - | - | - |
| pad_v_ps | 4 sch | V | below a limit set at milestone 1 | <= 5.0 | 3.647 | 3.717 | 3.779 | ss | 1.221 | PASS | - | 3.718 | 0.01062 | 3.698 | 100.0 % of 30 |
| pad_v_ps | 5 ext | V | below a limit set at milestone 1 | <= 5.0 | 4.584 | 4.688 | 4.748 | ss | 0.2519 | PASS; bench log error at ss, ff (see below) | - | - | - | - | - |
| pad_v_nd | 1 sch | V | below a limit set at milestone 1 | <= 5.0 | 4.668 | 4.719 | 4.768 | ss | 0.2322 | PASS | - | - | - | - | - |
| pad_v_nd | 4 sch | V | below a limit set at milestone 1 | <= 5.0 | 4.627 | 4.665 | 4.736 | ss | 0.264 | PASS | - | 4.674 | 0.01188 | 4.65 | 100.0 % of 30 |
| pad_v_nd | 5 ext | V | below a limit set at milestone 1 | <= 5.0 | 6.483 | 6.586 | 6.745 | ss | -1.745 | **NOT MET** at tt, ss, ff; bench log error at ss, ff (see below) | - | - | - | - | - |
| pad_v_ns | 1 sch | V | below a limit set at milestone 1 | <= 5.0 | 3.859 | 3.859 | 3.859 | tt | 1.141 | PASS | - | - | - | - | - |
| pad_v_ns | 4 sch | V | below a limit set at milestone 1 | <= 5.0 | 3.677 | 3.696 | 3.696 | tt | 1.304 | PASS | - | 3.696 | 0.001106 | 3.694 | 100.0 % of 30 |
| pad_v_ns | 5 ext | V | below a limit set at milestone 1 | <= 5.0 | 4.833 | 4.861 | 4.885 | ss | 0.1147 | PASS; bench log error at ss, ff (see below) | - | - | - | - | - |
| cd_p | 1 sch | fF | 300 fF (paper) | 270..330 | 300.4 | 300.4 | 300.4 | tt | 29.58 | PASS | - | - | - | - | - |
| cd_n | 1 sch | fF | 300 fF (paper) | 270..330 | 314.5 | 314.5 | 314.5 | tt | 15.48 | PASS | - | - | - | - | - |
| clamp_leak | 1 sch | uA | - | <= 10 | 0.016 | 0.07421 | 0.5969 | ff | 9.403 | PASS | - | - | - | - | - |
| clamp_ramp | 1 sch | mA | - | <= 1.0 | 0.006719 | 0.006719 | 0.008278 | ff | 0.9917 | PASS | - | - | - | - | - |
| area | 5 ext | mm2 | <= 0.5 mm2 | <= 0.5 | 0.4889 | 0.4889 | 0.4889 | tt | 0.0111 | PASS | - | - | - | - | - |
| table1 | 4 sch | % | - | <= 0.5 | 0.00139 | - | 0.00139 | - | 0.4986 | PASS | - | - | - | - | - |
| drc_errors | 5 ext | - | zero errors on the kit's full DRC deck (brief) | <= 0 | 0 | 0 | 0 | tt | 0 | PASS | - | - | - | - | - |
| lvs_fail | 5 ext | - | matches its schematic in LVS with pins and device sizes (brief) | <= 0 | 0 | 0 | 0 | tt | 0 | PASS | - | - | - | - | - |
| ring_dist | 5 ext | um | - | <= 1.0 | 0.4 | 0.4 | 0.4 | tt | 0.6 | PASS | - | - | - | - | - |
| spiral_gap | 5 ext | um | - | 2..20 | 9.7 | 9.7 | 9.7 | tt | 7.7 | PASS | - | - | - | - | - |
| spiral_cut | 5 ext | um | - | >= 2 | 4 | 4 | 4 | tt | 2 | PASS | - | - | - | - | - |
| dnw_dn1 | 5 ext | um | - | >= 1.37 | 5.9 | 5.9 | 5.9 | tt | 4.53 | PASS | - | - | - | - | - |
| diode_density | 5 ext | mA/um | - | <= 10 | 6.39 | 6.39 | 6.39 | tt | 3.61 | PASS | - | - | - | - | - |
| pvt_pass | 6 sch | - | - | >= 9 | 4 | 6 | 6 | sf | -5 | **NOT MET** at tt, ss, ff, sf, fs | - | - | - | - | - |
| mc_yield | 6 sch | % | - | >= 100 | 100 | - | 100 | mc | 0 | PASS | - | - | - | - | - |
| mc_fit_gm | 6 sch | % | - | <= 0.5 | 0 | - | 0 | mc | 0.5 | PASS | - | - | - | - | - |
| mc_fit_cgs | 6 sch | % | - | <= 0.5 | 0 | - | 0 | mc | 0.5 | PASS | - | - | - | - | - |
| mc_fit_r | 6 sch | - | - | >= 0.9 | 0.9973 | - | 1 | mc | 0.09733 | PASS | - | - | - | - | - |
| mc_sigma_gm | 6 sch | % | - | <= 0.1 | 0 | - | 1.773e-14 | mc | 0.1 | PASS | - | - | - | - | - |
| mc_sigma_s21 | 6 sch | - | - | 0.667..1.5 | 0.9069 | - | 0.9929 | mc | 0.2399 | PASS | - | - | - | - | - |
| mc_stats | 6 sch | % | - | <= 1 | 2.039e-14 | - | 2.306e-14 | tt_mm | 1 | PASS | - | - | - | - | - |
| mix_idd | 7 ext | mA | - | <= 2.0 | 1.378 | 1.433 | 1.472 | ss | 0.528 | PASS | - | - | - | - | - |
| mix_cg | 7 ext | dB | - | >= 6 | 8.497 | 8.704 | 8.766 | ff | 2.497 | PASS | - | - | - | - | - |
| mix_p1db | 7 ext | dBm | - | >= -15 | -9.392 | -8.903 | -8.824 | ss | 5.608 | PASS | - | - | - | - | - |
| mix_iip3 | 7 ext | dBm | - | >= -5 | -0.0597 | 0.2614 | 0.3313 | ss | 4.94 | PASS | - | - | - | - | - |
| mix_nf | 7 ext | dB | - | <= 16 | 14.44 | 14.65 | 14.87 | ss | 1.134 | PASS | - | - | - | - | - |
| mix_lo_rf | 7 ext | dBm | - | <= -50 | -66.35 | -66.21 | -66.16 | ss | 16.16 | PASS | - | - | - | - | - |
| mix_lo_if | 7 ext | mV | - | <= 100 | 60.6 | 62.3 | 63.53 | ss | 36.47 | PASS | - | - | - | - | - |
| casc_cg | 7 ext | dB | - | >= 16 | 22.19 | 22.87 | 23.13 | ff | 6.189 | PASS | - | - | - | - | - |
| casc_iip3 | 7 ext | dBm | - | >= -18 | -15.03 | -14.18 | -13.49 | ss | 2.966 | PASS | - | - | - | - | - |
| casc_nf | 7 ext | dB | - | <= 6.5 | 4.67 | 4.67 | 4.733 | ff | 1.767 | PASS | - | - | - | - | - |
| mix_drc | 7 ext | - | - | <= 0 | 0 | 0 | 0 | tt | 0 | PASS | - | - | - | - | - |
| mix_lvs | 7 ext | - | - | <= 0 | 0 | 0 | 0 | tt | 0 | PASS | - | - | - | - | - |
| s11_sys | 4 sch | dB | <= -10 dB over 2.6-2.8 GHz | <= -10 | -15.2 | -13.53 | -11.31 | ff | 1.308 | PASS | -9.707 (sf 1.08 V -40 C) | -13.61 | 0.4095 | -14.52 | 100.0 % of 30 |
| s11_sys | 5 ext | dB | <= -10 dB over 2.6-2.8 GHz | <= -10 | -14.22 | -14.06 | -11.2 | ff | 1.204 | PASS | -8.773 (sf 1.08 V -40 C) | -14.14 | 0.4207 | -15.32 | 100.0 % of 30 |
| s21_tt_sys | 4 sch | dB | >= 12 dB at tt | >= 12 | 12.93 | 13.65 | 13.65 | ff | 0.929 | PASS | 11.39 (ff 1.08 V 125 C) | 13.62 | 0.3995 | 12.93 | 100.0 % of 30 |
| s21_tt_sys | 5 ext | dB | >= 12 dB at tt | >= 12 | 12.68 | 13.48 | 13.48 | ff | 0.684 | PASS | 11.19 (ff 1.08 V 125 C) | 13.53 | 0.3771 | 12.93 | 100.0 % of 30 |
| s21_ss_sys | 4 sch | dB | >= 8 dB at ss | >= 8 | 14.09 | - | 14.09 | ss | 6.086 | PASS | 11.56 (fs 1.08 V 125 C) | - | - | - | - |
| s21_ss_sys | 5 ext | dB | >= 8 dB at ss | >= 8 | 13.95 | - | 13.95 | ss | 5.946 | PASS | 11.48 (fs 1.08 V 125 C) | - | - | - | - |
| idd_sys | 4 sch | mA | <= 3 mA | <= 3.0 | 2.492 | 2.492 | 2.627 | ff | 0.373 | PASS | 4.06 (ff 1.32 V 125 C) | 2.538 | 0.2435 | 2.156 | 93.3 % of 30 |
| mu_sys | 4 sch | - | - | >= 1.0 | 1.038 | 1.04 | 1.065 | ss | 0.03803 | PASS | 1.033 (ss 1.2 V -40 C) | 1.044 | 0.007995 | 1.037 | 100.0 % of 30 |
| bias_start | 2 sch | - | - | 0.95..1.05 | 1 | 1 | 1 | tt | 0.05 | PASS | 1 (tt 1.08 V -40 C) | 1 | 1.208e-06 | 1 | 100.0 % of 30 |
| esd_metal | 5 ext | - | - | <= 1.0 | 0.921 | 0.921 | 0.921 | tt | 0.079 | PASS | - | - | - | - | - |

Rows:

- `vdd_headroom` (V): supply 1.2 V: smallest Vds-Vdsat of the LNA stack (input device, cascode) at VDD = 1.2 V
- `idd` (mA): LNA supply current at VDD = 1.2 V
- `s11` (dB): worst S11 over 2.6-2.8 GHz, LNA with pad diodes
- `s21_tt` (dB): S21 at 2.7 GHz, LNA with pad diodes, tt and ff
- `s21_ss` (dB): S21 at 2.7 GHz, LNA with pad diodes, ss
- `nf_esd` (dB): noise figure at 2.7 GHz of the LNA with its ESD network
- `mu` (-): stability: smallest mu (Edwards-Sinsky) from 0.1 to 20 GHz
- `s21_loss_tank` (dB): S21 loss added by the ESD network with tank at 2.7 GHz (milestone-1 definition)
- `nf_added_tank` (dB): NF added by the ESD network with tank at 2.7 GHz (milestone-1 definition)
- `tank_f0` (GHz): tank resonance (lab 4 schematic, lab 5 after extraction)
- `pad_v_pd` (V): peak pad voltage, PD mode (positive pulse, VDD grounded), 1.33 A 100 ns pulse
- `pad_v_ps` (V): peak pad voltage, PS mode (positive pulse, VSS grounded), 1.33 A 100 ns pulse
- `pad_v_nd` (V): peak pad voltage magnitude, ND mode (negative pulse, VDD grounded), 1.33 A 100 ns pulse
- `pad_v_ns` (V): peak pad voltage magnitude, NS mode (negative pulse, VSS grounded), 1.33 A 100 ns pulse
- `cd_p` (fF): Dp1 capacitance at 2.7 GHz, pad at 0.6 V, VDD 1.2 V, at tt (ss/ff reported in the lab-1 handout)
- `cd_n` (fF): Dn1 capacitance at 2.7 GHz, pad at 0.6 V, at tt (ss/ff reported in the lab-1 handout)
- `clamp_leak` (uA): power-clamp leakage at VDD = 1.2 V
- `clamp_ramp` (mA): peak clamp current during a 0 to 1.2 V supply ramp in 10 us (no false trigger)
- `area` (mm2): input cell tile area (bounding box)
- `table1` (%): the student's ideal f0 of the five L/C pairs of Ker Table I (Tcl), largest relative error against the grader's own computation
- `drc_errors` (-): full DRC (drc(full)) error count of the laid-out input cell, every subcell loaded
- `lvs_fail` (-): netgen LVS of the input cell against its schematic: 0 = circuits match uniquely with no property errors and the finger census (fingers per model, L and finger width; netgen merges fingers) matches, 1 otherwise
- `ring_dist` (um): ground (p+ tap) ring to the outermost source of the LNA input device
- `spiral_gap` (um): spiral to guard-ring gap (smallest side)
- `spiral_cut` (um): length of the cut in the spiral's guard ring (tap, li and met1)
- `dnw_dn1` (um): enclosure of Dn1's p-well by the deep n-well pocket
- `diode_density` (mA/um): largest pulse current per um of diode junction edge, Dp1 and Dn1, at 1.33 A
- `pvt_pass` (-): the LNA system (lab 2 LNA, lab 4 ESD network) at -40/27/125 C x VDD 1.08/1.2/1.32 V: points (of 9 per corner) meeting S21 (s21_tt; s21_ss at ss, sf, fs), S11 (s11), NF (nf_esd) and Idd (idd)
- `mc_yield` (%): the LNA system, 30-run fixed-seed Monte Carlo about tt (mc: process, tt_mm: mismatch; seed 1): runs with S21 >= the s21_tt limit at 2.7 GHz
- `mc_fit_gm` (%): fit.tcl's gm(design) = a*gm(monitor) + b and r (King Table 2 form) against the grader's fit of the same runs: largest of |da|/a, |db|/mean gm(design), |dr|
- `mc_fit_cgs` (%): fit.tcl's Cgs(design) = a*Cgs(monitor) + b and r against the grader's fit of the same runs (as mc_fit_gm)
- `mc_fit_r` (-): r of fit.tcl's gm fit: the monitor bias tracks the design bias on the same instance
- `mc_sigma_gm` (%): fit.tcl's predicted sigma of gm at the design bias from the monitor record (sigma_d^2 = a^2 sigma_m^2 + sigma_res^2) against the grader's
- `mc_sigma_s21` (-): fit.tcl's predicted sigma of S21 (King term through dS21/dgm plus the bias-current term) over the simulated sigma of the 30 runs
- `mc_stats` (%): fit.tcl's Table 3 means and Cgs sigma, Cpk of S21 against s21_tt, and yield, against the grader's: largest relative error (yield: difference in points of %)
- `mix_idd` (mA): mixer supply current at VDD = 1.2 V, with its 0.1 mA bias reference, LO on (op point at the LO common mode)
- `mix_cg` (dB): mixer conversion gain 2.7 GHz -> 100 MHz, RF pin to differential IF (voltage), -40 dBm
- `mix_p1db` (dBm): mixer input 1 dB compression, available power from 50 ohm
- `mix_iip3` (dBm): mixer IIP3, two tones at -30 dBm available each
- `mix_nf` (dB): mixer SSB noise figure, 50 ohm source, T0 = 290 K (LPTV estimate from frozen LO states, validated on an ideal-switch mixer)
- `mix_lo_rf` (dBm): LO (2.6 GHz) power at the RF pin into 50 ohm, LO with 10 % amplitude imbalance
- `mix_lo_if` (mV): LO (2.6 GHz) amplitude at the differential IF pins
- `casc_cg` (dB): cascade (protected LNA + mixer) conversion gain, IF amplitude over the 50 ohm source's available voltage, -30 dBm per tone
- `casc_iip3` (dBm): cascade IIP3 (protected LNA + mixer), two tones
- `casc_nf` (dB): cascade noise figure, protected LNA (sp NF and S21 into 50 ohm) + mixer, Friis
- `mix_drc` (-): full DRC (drc(full)) error count of the laid-out mixer core, every subcell loaded
- `mix_lvs` (-): netgen LVS of the mixer core against its schematic: 0 = circuits match uniquely with no property errors and the finger census matches (as lvs_fail), 1 otherwise
- `s11_sys` (dB): worst S11 over 2.6-2.8 GHz, lab-2 reference LNA behind the lab's ESD network (system)
- `s21_tt_sys` (dB): S21 at 2.7 GHz of the system, tt and ff
- `s21_ss_sys` (dB): S21 at 2.7 GHz of the system, ss
- `idd_sys` (mA): LNA supply current at VDD = 1.2 V in the system (the ESD network's leakage excluded)
- `mu_sys` (-): stability of the system with the package (1 nH bond wire in VDD, 0.5 nH in ground): smallest mu from 0.1 to 20 GHz
- `bias_start` (-): LNA supply current after VDD ramps from 0 V in 10 us (200 us), over its DC operating point
- `esd_metal` (-): largest ratio, over every recorded ESD-path metal shape (rails, straps, diode combs, clamp buses), of its share of the 1.33 A 100 ns pulse per um of width to the metal's pulse limit (met1/met2 74, met3/met4 186, met5 288 mA/um)

## Schematic against extracted (lab 4 against lab 5)

| row | unit | corner | lab 4 schematic | lab 5 extracted | extracted - schematic | limit | note |
|---|---|---|--:|--:|--:|---|---|
| nf_esd | dB | tt | 3.187 | 3.437 | 0.2498 | <= 3.5 |  |
| nf_esd | dB | ss | 3.145 | 3.355 | 0.2095 | <= 3.5 |  |
| nf_esd | dB | ff | 3.234 | 3.606 | 0.3724 | <= 3.5 |  |
| s21_loss_tank | dB | tt | 0.6679 | 0.9978 | 0.3298 | <= 0.8 |  |
| s21_loss_tank | dB | ss | 0.6474 | 0.9569 | 0.3095 | <= 0.8 |  |
| s21_loss_tank | dB | ff | 0.7428 | 1.102 | 0.3588 | <= 0.8 |  |
| nf_added_tank | dB | tt | 0.5557 | 0.7766 | 0.2209 | <= 0.8 |  |
| nf_added_tank | dB | ss | 0.4935 | 0.6384 | 0.145 | <= 0.8 |  |
| nf_added_tank | dB | ff | 0.6562 | 1.073 | 0.4171 | <= 0.8 |  |
| tank_f0 | GHz | tt | 2.665 | 2.671 | 0.006769 | 2.565..2.835 |  |
| tank_f0 | GHz | ss | 2.621 | 2.586 | -0.0344 | 2.565..2.835 |  |
| tank_f0 | GHz | ff | 2.711 | 2.766 | 0.05447 | 2.565..2.835 |  |
| pad_v_pd | V | tt | 2.718 | 2.924 | 0.2056 | <= 5.0 |  |
| pad_v_pd | V | ss | 2.718 | 2.923 | 0.2052 | <= 5.0 | lab 5 bench log error |
| pad_v_pd | V | ff | 2.718 | 2.923 | 0.2052 | <= 5.0 | lab 5 bench log error |
| pad_v_ps | V | tt | 3.717 | 4.688 | 0.9705 | <= 5.0 |  |
| pad_v_ps | V | ss | 3.779 | 4.748 | 0.9688 | <= 5.0 | lab 5 bench log error |
| pad_v_ps | V | ff | 3.647 | 4.584 | 0.9368 | <= 5.0 | lab 5 bench log error |
| pad_v_nd | V | tt | 4.665 | 6.586 | 1.921 | <= 5.0 |  |
| pad_v_nd | V | ss | 4.736 | 6.745 | 2.009 | <= 5.0 | lab 5 bench log error |
| pad_v_nd | V | ff | 4.627 | 6.483 | 1.856 | <= 5.0 | lab 5 bench log error |
| pad_v_ns | V | tt | 3.696 | 4.861 | 1.164 | <= 5.0 |  |
| pad_v_ns | V | ss | 3.687 | 4.885 | 1.198 | <= 5.0 | lab 5 bench log error |
| pad_v_ns | V | ff | 3.677 | 4.833 | 1.156 | <= 5.0 | lab 5 bench log error |
| s11_sys | dB | tt | -13.53 | -14.06 | -0.5262 | <= -10 |  |
| s11_sys | dB | ss | -15.2 | -14.22 | 0.9802 | <= -10 |  |
| s11_sys | dB | ff | -11.31 | -11.2 | 0.104 | <= -10 |  |
| s21_tt_sys | dB | tt | 13.65 | 13.48 | -0.167 | >= 12 |  |
| s21_tt_sys | dB | ff | 12.93 | 12.68 | -0.245 | >= 12 |  |
| s21_ss_sys | dB | ss | 14.09 | 13.95 | -0.14 | >= 8 |  |

## Not met

From `spec/unmet.tsv` (the reference's figures that fail a row, with why and the fix).

| row | lab | condition | measured | limit | why | fix |
|---|---|---|---|---|---|---|
| pvt_pass | 6 | tt, -40/27/125 C, 1.08/1.2/1.32 V, schematic | 6 of 9 points | >= 9 | 125 C at 1.08/1.2/1.32 V: NF 4.57/4.38/4.25 dB, Idd 3.29/3.63 mA at 1.2/1.32 V; the constant-gm bias raises the LNA current with temperature (tt 1.89/2.49/3.28 mA at -40/27/125 C) and the added noise (F-1) grows about as T/290: NF 4.2-4.8 dB and Idd above 3.0 mA at 125 C | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1, or an NF/Idd limit stated for 125 C with a written reason; measured by labs 2 and 4 with --pvt |
| pvt_pass | 6 | ss, -40/27/125 C, 1.08/1.2/1.32 V, schematic | 6 of 9 points | >= 9 | 125 C at 1.08/1.2/1.32 V: NF 4.65/4.37/4.23 dB, Idd 3.27/3.59 mA at 1.2/1.32 V; the constant-gm bias raises the LNA current with temperature (tt 1.89/2.49/3.28 mA at -40/27/125 C) and the added noise (F-1) grows about as T/290: NF 4.2-4.8 dB and Idd above 3.0 mA at 125 C | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1, or an NF/Idd limit stated for 125 C with a written reason; measured by labs 2 and 4 with --pvt |
| pvt_pass | 6 | ff, -40/27/125 C, 1.08/1.2/1.32 V, schematic | 5 of 9 points | >= 9 | 27 C/1.32 V Idd 3.06 mA; 125 C: NF 4.59/4.39/4.22 dB, Idd 3.06-4.11 mA, S21 11.39 dB at 1.08 V; the constant-gm bias raises the LNA current with temperature (tt 1.89/2.49/3.28 mA at -40/27/125 C) and the added noise (F-1) grows about as T/290: NF 4.2-4.8 dB and Idd above 3.0 mA at 125 C | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1, or an NF/Idd limit stated for 125 C with a written reason; measured by labs 2 and 4 with --pvt |
| pvt_pass | 6 | sf, -40/27/125 C, 1.08/1.2/1.32 V, schematic | 4 of 9 points | >= 9 | -40 C/1.08 V S11 -9.71 dB; 27 C/1.08 V NF 3.59 dB; 125 C: NF 4.81/4.52/4.36 dB, Idd 3.28/3.76 mA; the constant-gm bias raises the LNA current with temperature (tt 1.89/2.49/3.28 mA at -40/27/125 C) and the added noise (F-1) grows about as T/290: NF 4.2-4.8 dB and Idd above 3.0 mA at 125 C | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1, or an NF/Idd limit stated for 125 C with a written reason; measured by labs 2 and 4 with --pvt |
| pvt_pass | 6 | fs, -40/27/125 C, 1.08/1.2/1.32 V, schematic | 6 of 9 points | >= 9 | 125 C: NF 4.59/4.36/4.22 dB, Idd 3.25/3.56 mA at 1.2/1.32 V; the constant-gm bias raises the LNA current with temperature (tt 1.89/2.49/3.28 mA at -40/27/125 C) and the added noise (F-1) grows about as T/290: NF 4.2-4.8 dB and Idd above 3.0 mA at 125 C | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1, or an NF/Idd limit stated for 125 C with a written reason; measured by labs 2 and 4 with --pvt |
| idd | 2 | tt, 125 C, 1.2 V, schematic | 3.27215 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd | 2 | tt, 125 C, 1.32 V, schematic | 3.60777 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd | 2 | ss, 125 C, 1.2 V, schematic | 3.25548 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd | 2 | ss, 125 C, 1.32 V, schematic | 3.5764 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd | 2 | ff, 27 C, 1.32 V, schematic | 3.06361 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd | 2 | ff, 125 C, 1.08 V, schematic | 3.01498 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd | 2 | ff, 125 C, 1.2 V, schematic | 3.51216 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd | 2 | ff, 125 C, 1.32 V, schematic | 4.04953 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd | 2 | sf, 125 C, 1.2 V, schematic | 3.25869 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd | 2 | sf, 125 C, 1.32 V, schematic | 3.72839 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd | 2 | fs, 125 C, 1.2 V, schematic | 3.22731 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd | 2 | fs, 125 C, 1.32 V, schematic | 3.53258 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| nf_esd | 2 | tt, 125 C, 1.08 V, schematic | 3.96688 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 2 | tt, 125 C, 1.2 V, schematic | 3.74707 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 2 | tt, 125 C, 1.32 V, schematic | 3.59216 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 2 | ss, 125 C, 1.08 V, schematic | 4.15122 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 2 | ss, 125 C, 1.2 V, schematic | 3.84777 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 2 | ss, 125 C, 1.32 V, schematic | 3.69043 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 2 | ff, 125 C, 1.08 V, schematic | 3.82571 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 2 | ff, 125 C, 1.2 V, schematic | 3.59288 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 2 | sf, 125 C, 1.08 V, schematic | 4.01199 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 2 | sf, 125 C, 1.2 V, schematic | 3.67364 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 2 | fs, 125 C, 1.08 V, schematic | 4.10474 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 2 | fs, 125 C, 1.2 V, schematic | 3.84889 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 2 | fs, 125 C, 1.32 V, schematic | 3.69554 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| idd | 2 | mc, 27 C, 1.2 V, schematic | yield 29/30, worst 3.07974 mA (run 17, seed 17) | <= 3.0 | process draws move the bias current: Idd yield 29/30, worst 3.07974 mA (run 17, seed 17); the mirror device MB and the reference draw their process separately | a nominal Idd near 2.35 mA (measured: 30/30) at the cost of S21/NF margin at ff, or larger bias devices |
| nf_esd | 4 | tt, 125 C, 1.08 V, schematic | 4.57177 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 4 | tt, 125 C, 1.2 V, schematic | 4.37849 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 4 | tt, 125 C, 1.32 V, schematic | 4.24641 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 4 | ss, 125 C, 1.08 V, schematic | 4.64609 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 4 | ss, 125 C, 1.2 V, schematic | 4.36831 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 4 | ss, 125 C, 1.32 V, schematic | 4.23044 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 4 | ff, 125 C, 1.08 V, schematic | 4.58596 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 4 | ff, 125 C, 1.2 V, schematic | 4.38547 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 4 | ff, 125 C, 1.32 V, schematic | 4.22258 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 4 | sf, 27 C, 1.08 V, schematic | 3.58821 dB | <= 3.5 | sf at 27 C and 1.08 V: the slow nFET at the lowest supply gives M1 the least gm (the bias holds gm over process only to first order); 0.09 dB over | more gm at low supply (a larger M1 or a bias whose gm tracks the nFET corner) or NF margin at 27 C as for 125 C |
| nf_esd | 4 | sf, 125 C, 1.08 V, schematic | 4.81376 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 4 | sf, 125 C, 1.2 V, schematic | 4.51772 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 4 | sf, 125 C, 1.32 V, schematic | 4.35826 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 4 | fs, 125 C, 1.08 V, schematic | 4.58993 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 4 | fs, 125 C, 1.2 V, schematic | 4.35609 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| nf_esd | 4 | fs, 125 C, 1.32 V, schematic | 4.22093 dB | <= 3.5 | the added noise (F-1) grows about as T/290 and the channel noise of M1 with it; NF 3.5 dB has no margin left at 125 C (27 C: 2.7 dB lab 2, 3.2 dB system) | lower the system's NF at 27 C by ~1 dB (a tank with less loss: docs/tank_breakeven.md; lower-R Lg) or an NF limit stated for 125 C with a written reason |
| s11_sys | 4 | sf, -40 C, 1.08 V, schematic | -9.7065 dB | <= -10 | sf at -40 C and 1.08 V: the lowest current of the grid (about 1.4 mA) moves M1's input real part below the 50 ohm match; 0.29 dB over | a match centred with more margin at low current (Ls, Lg), or a bias that holds the current at -40 C |
| s21_tt_sys | 4 | ff, 125 C, 1.08 V, schematic | 11.3916 dB | >= 12 | ff at 125 C and 1.08 V: gm falls with mobility at 125 C and the cascode loses headroom at 1.08 V; 0.61 dB under | more headroom at 1.08 V (a lower cascode gate) or gain margin at 27 C |
| idd_sys | 4 | tt, 125 C, 1.2 V, schematic | 3.28083 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd_sys | 4 | tt, 125 C, 1.32 V, schematic | 3.61719 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd_sys | 4 | ss, 125 C, 1.2 V, schematic | 3.2642 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd_sys | 4 | ss, 125 C, 1.32 V, schematic | 3.58581 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd_sys | 4 | ff, 27 C, 1.32 V, schematic | 3.06361 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd_sys | 4 | ff, 125 C, 1.08 V, schematic | 3.02282 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd_sys | 4 | ff, 125 C, 1.2 V, schematic | 3.52107 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd_sys | 4 | ff, 125 C, 1.32 V, schematic | 4.05955 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd_sys | 4 | sf, 125 C, 1.2 V, schematic | 3.26736 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd_sys | 4 | sf, 125 C, 1.32 V, schematic | 3.73807 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd_sys | 4 | fs, 125 C, 1.2 V, schematic | 3.23589 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd_sys | 4 | fs, 125 C, 1.32 V, schematic | 3.54183 mA | <= 3.0 | the constant-gm (beta-multiplier) bias raises the LNA current with temperature: tt 1.89/2.49/3.28 mA at -40/27/125 C (lab 2 key), more at ff and 1.32 V | a bias that holds the current over temperature (PTAT+CTAT sum) with gm kept by a wider M1; or a current limit stated for 125 C with a written reason |
| idd_sys | 4 | mc, 27 C, 1.2 V, schematic | yield 28/30, worst 3.15533 mA (run 15, seed 15) | <= 3.0 | process draws move the bias current: Idd yield 28/30, worst 3.15533 mA (run 15, seed 15); the mirror device MB and the reference draw their process separately | a nominal Idd near 2.35 mA (measured: 30/30) at the cost of S21/NF margin at ff, or larger bias devices |
| pad_v_nd | 5 | tt, 27 C, 1.2 V, extracted | 6.586 V | <= 5.0 | negative pulse from VDD: clamp (8000 um nfet_01v8), VDD and VSS wiring (VDD pin to clamp 0.39 ohm, spiral p2 to clamp 0.45 ohm), spiral (R_dc 1.12 ohm), Dn1 (pw2nd_11v0 1100 um2, 0.89 ohm); NS, the same without the clamp, is 4.83-4.89 V; lab 4's 20000 um lvt clamp and 1000 um driver in the same netlist gave 6.38/6.44/6.26 V (measured before the bench's 10 pF rail capacitance) | less series R on the ND path: a spiral of lower R_dc and the VSS return from p2 to the clamp shortened (both sides of the spiral), then lab 4's clamp (25 rows of 80 x 5 um per column instead of 10: +127 um of height, +0.09 mm2, tile 0.58 mm2 > 0.5) |
| pad_v_nd | 5 | ss, 27 C, 1.2 V, extracted | 6.745 V | <= 5.0 | negative pulse from VDD: clamp (8000 um nfet_01v8), VDD and VSS wiring (VDD pin to clamp 0.39 ohm, spiral p2 to clamp 0.45 ohm), spiral (R_dc 1.12 ohm), Dn1 (pw2nd_11v0 1100 um2, 0.89 ohm); NS, the same without the clamp, is 4.83-4.89 V; lab 4's 20000 um lvt clamp and 1000 um driver in the same netlist gave 6.38/6.44/6.26 V (measured before the bench's 10 pF rail capacitance) | less series R on the ND path: a spiral of lower R_dc and the VSS return from p2 to the clamp shortened (both sides of the spiral), then lab 4's clamp (25 rows of 80 x 5 um per column instead of 10: +127 um of height, +0.09 mm2, tile 0.58 mm2 > 0.5) |
| pad_v_nd | 5 | ff, 27 C, 1.2 V, extracted | 6.483 V | <= 5.0 | negative pulse from VDD: clamp (8000 um nfet_01v8), VDD and VSS wiring (VDD pin to clamp 0.39 ohm, spiral p2 to clamp 0.45 ohm), spiral (R_dc 1.12 ohm), Dn1 (pw2nd_11v0 1100 um2, 0.89 ohm); NS, the same without the clamp, is 4.83-4.89 V; lab 4's 20000 um lvt clamp and 1000 um driver in the same netlist gave 6.38/6.44/6.26 V (measured before the bench's 10 pF rail capacitance) | less series R on the ND path: a spiral of lower R_dc and the VSS return from p2 to the clamp shortened (both sides of the spiral), then lab 4's clamp (25 rows of 80 x 5 um per column instead of 10: +127 um of height, +0.09 mm2, tile 0.58 mm2 > 0.5) |
| s21_loss_tank | 5 | tt, 27 C, 1.2 V, extracted | 0.998 dB | <= 0.8 | the tank loop carries the wiring R (MIM top to spiral p2 1.0 ohm around the spiral) beside the spiral's; the p-well/DNW junction of Dn1's pocket (2683 um2) is a lossy part of the tank C | a tank loop without the 1.0 ohm return (MIM beside the spiral's inner terminal), a smaller DNW pocket, a spiral of higher Q |
| s21_loss_tank | 5 | ss, 27 C, 1.2 V, extracted | 0.957 dB | <= 0.8 | the tank loop carries the wiring R (MIM top to spiral p2 1.0 ohm around the spiral) beside the spiral's; the p-well/DNW junction of Dn1's pocket (2683 um2) is a lossy part of the tank C | a tank loop without the 1.0 ohm return (MIM beside the spiral's inner terminal), a smaller DNW pocket, a spiral of higher Q |
| s21_loss_tank | 5 | ff, 27 C, 1.2 V, extracted | 1.102 dB | <= 0.8 | the tank loop carries the wiring R (MIM top to spiral p2 1.0 ohm around the spiral) beside the spiral's; the p-well/DNW junction of Dn1's pocket (2683 um2) is a lossy part of the tank C | a tank loop without the 1.0 ohm return (MIM beside the spiral's inner terminal), a smaller DNW pocket, a spiral of higher Q |
| nf_added_tank | 5 | ff, 27 C, 1.2 V, extracted | 1.073 dB | <= 0.8 | as s21_loss_tank; at ff f0 is 2.766 GHz (the pocket junction's C spread moves it) | as s21_loss_tank |
| nf_esd | 5 | ff, 27 C, 1.2 V, extracted | 3.606 dB | <= 3.5 | the lab-2 LNA behind the extracted cell: the cell's tank loss at ff (1.10 dB, see s21_loss_tank) adds to the LNA's 2.6 dB; the schematic system (lab 4) gives 3.23 dB at ff | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank), as for s21_loss_tank |
| nf_esd | 5 | tt, 27 C, 1.08 V, extracted | 3.52 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | tt, 125 C, 1.08 V, extracted | 4.836 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | tt, 125 C, 1.2 V, extracted | 4.65694 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | tt, 125 C, 1.32 V, extracted | 4.50134 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | ss, 27 C, 1.08 V, extracted | 3.53861 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | ss, 125 C, 1.08 V, extracted | 4.87797 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | ss, 125 C, 1.2 V, extracted | 4.60665 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | ss, 125 C, 1.32 V, extracted | 4.47337 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | ff, 27 C, 1.08 V, extracted | 3.6886 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | ff, 125 C, 1.08 V, extracted | 4.95527 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | ff, 125 C, 1.2 V, extracted | 4.78708 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | ff, 125 C, 1.32 V, extracted | 4.65553 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | sf, 27 C, 1.08 V, extracted | 4.07189 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | sf, 27 C, 1.2 V, extracted | 3.86175 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | sf, 27 C, 1.32 V, extracted | 3.76744 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | sf, 125 C, 1.08 V, extracted | 5.31825 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | sf, 125 C, 1.2 V, extracted | 5.06869 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | sf, 125 C, 1.32 V, extracted | 4.94891 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | fs, 125 C, 1.08 V, extracted | 4.79307 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | fs, 125 C, 1.2 V, extracted | 4.56363 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | fs, 125 C, 1.32 V, extracted | 4.4317 dB | <= 3.5 | the extracted cell's tank loss (s21_loss_tank 0.96-1.10 dB at 27 C) leaves the system NF 3.2-3.6 dB at 27 C 1.2 V; the slow nFET and low supply (sf, 1.08 V) lower M1's gm, and at 125 C the added noise grows about as T/290 | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| s11_sys | 5 | ff, -40 C, 1.2 V, extracted | -9.9493 dB | <= -10 | at -40 C (and sf at 1.08 V) the bias current falls (about 1.4 mA at sf -40 C) and M1's input real part drops below the 50 ohm the match was centred on; the extracted cell adds its pad capacitance | a match centred with margin at low current (Ls, Lg) or a bias that holds the current at -40 C |
| s11_sys | 5 | sf, -40 C, 1.08 V, extracted | -8.77292 dB | <= -10 | at -40 C (and sf at 1.08 V) the bias current falls (about 1.4 mA at sf -40 C) and M1's input real part drops below the 50 ohm the match was centred on; the extracted cell adds its pad capacitance | a match centred with margin at low current (Ls, Lg) or a bias that holds the current at -40 C |
| s11_sys | 5 | sf, -40 C, 1.2 V, extracted | -8.95726 dB | <= -10 | at -40 C (and sf at 1.08 V) the bias current falls (about 1.4 mA at sf -40 C) and M1's input real part drops below the 50 ohm the match was centred on; the extracted cell adds its pad capacitance | a match centred with margin at low current (Ls, Lg) or a bias that holds the current at -40 C |
| s11_sys | 5 | sf, -40 C, 1.32 V, extracted | -8.97889 dB | <= -10 | at -40 C (and sf at 1.08 V) the bias current falls (about 1.4 mA at sf -40 C) and M1's input real part drops below the 50 ohm the match was centred on; the extracted cell adds its pad capacitance | a match centred with margin at low current (Ls, Lg) or a bias that holds the current at -40 C |
| s11_sys | 5 | sf, 27 C, 1.08 V, extracted | -9.80872 dB | <= -10 | at -40 C (and sf at 1.08 V) the bias current falls (about 1.4 mA at sf -40 C) and M1's input real part drops below the 50 ohm the match was centred on; the extracted cell adds its pad capacitance | a match centred with margin at low current (Ls, Lg) or a bias that holds the current at -40 C |
| s21_tt_sys | 5 | tt, 125 C, 1.08 V, extracted | 11.8987 dB | >= 12 | at 125 C gm falls with mobility and at 1.08 V the cascode loses headroom; the extracted cell's tank loss (1.0-1.1 dB) leaves less gain margin than the schematic system | lower the extracted tank's loss, or more headroom at 1.08 V (a lower cascode gate) |
| s21_tt_sys | 5 | ff, 125 C, 1.08 V, extracted | 11.1879 dB | >= 12 | at 125 C gm falls with mobility and at 1.08 V the cascode loses headroom; the extracted cell's tank loss (1.0-1.1 dB) leaves less gain margin than the schematic system | lower the extracted tank's loss, or more headroom at 1.08 V (a lower cascode gate) |
| s21_tt_sys | 5 | ff, 125 C, 1.2 V, extracted | 11.8657 dB | >= 12 | at 125 C gm falls with mobility and at 1.08 V the cascode loses headroom; the extracted cell's tank loss (1.0-1.1 dB) leaves less gain margin than the schematic system | lower the extracted tank's loss, or more headroom at 1.08 V (a lower cascode gate) |
| nf_esd | 5 | mc, 27 C, 1.2 V, extracted | yield 24/30, worst 3.62577 dB (run 26, seed 26) | <= 3.5 | the system NF at 27 C has 0.07 dB margin at tt on the extracted cell (3.43 dB): process and mismatch draws of the LNA current move it over 3.5 dB | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |
| nf_esd | 5 | tt_mm, 27 C, 1.2 V, extracted | yield 23/30, worst 3.67127 dB (run 11, seed 11) | <= 3.5 | the system NF at 27 C has 0.07 dB margin at tt on the extracted cell (3.43 dB): process and mismatch draws of the LNA current move it over 3.5 dB | lower the extracted tank's loss (the MIM-to-spiral return's 1 ohm, the DNW pocket junction inside the tank) so the system NF at 27 C returns to lab 4's 3.2 dB, then the 125 C points as for lab 4 |

Bench runs whose ngspice log reports an error (their values are not to be trusted):

- lab 5 cell_pulse/ss: `doAnalyses: TRAN:  Timestep too small; time = 1.12672e-08, timestep = 6.25e-23: trouble with node "xdut.xcell.nt_dn1"`
- lab 5 cell_pulse/ff: `doAnalyses: TRAN:  Timestep too small; time = 2.24424e-08, timestep = 6.25e-23: trouble with node "xdut.xcell.nt_dn1"`

## Plots

### S21, S11 and NF: LNA alone

![S21, S11 and NF: LNA alone](img/lna_sp_alone.png)

Bench docs/plots/plot_lna_sp.spice. At 2.7 GHz, S21/NF (dB): tt 13.98/2.67, ss 14.40/2.67, ff 13.35/2.63.

### S21, S11 and NF: LNA with pad diodes (lab 2 bench)

![S21, S11 and NF: LNA with pad diodes (lab 2 bench)](img/lna_sp_diodes.png)

Bench docs/plots/plot_lna_sp.spice. At 2.7 GHz, S21/NF (dB): tt 14.20/2.70, ss 14.51/2.75, ff 13.67/2.61.

### S21, S11 and NF: LNA with the LC-tank network (lab 4 schematic)

![S21, S11 and NF: LNA with the LC-tank network (lab 4 schematic)](img/lna_sp_tank.png)

Bench docs/plots/plot_lna_sp.spice. At 2.7 GHz, S21/NF (dB): tt 13.65/3.19, ss 14.08/3.15, ff 12.93/3.23.

### S21, S11 and NF: LNA with the extracted input cell (lab 5, post-layout)

![S21, S11 and NF: LNA with the extracted input cell (lab 5, post-layout)](img/lna_sp_cell.png)

Bench docs/plots/plot_lna_sp.spice. At 2.7 GHz, S21/NF (dB): tt 13.48/3.44, ss 13.95/3.35, ff 12.68/3.61.

### Tank impedance against frequency

![Tank impedance against frequency](img/tank_z.png)

Z_tank = V(nt)/I(Dn1), bench docs/plots/plot_tank_z.spice. Phase zero (resonance) and peak |Z|, lab 4 schematic then lab 5 extracted: tt 2.666 GHz, 299 ohm; ss 2.622 GHz, 295 ohm; ff 2.712 GHz, 303 ohm; tt 2.674 GHz, 293 ohm; ss 2.588 GHz, 247 ohm; ff 2.767 GHz, 317 ohm. The graded tank_f0 is the same definition.

### Pad voltage in the four ESD-stress modes

![Pad voltage in the four ESD-stress modes](img/pulse.png)

At tt; bench docs/plots/plot_pulse.spice (abstol 1 uA, vntol 10 uV as labs/lab5/bench/cell_pulse.spice). Peak |V(pad)| (V): lab 1 PD 2.701 PS 3.562 ND 4.719 NS 3.859; lab 4 PD 2.718 PS 3.717 ND 4.670 NS 3.697; lab 5 PD 2.924 PS 4.688 ND 6.608 NS 4.943; DIFFERENT FROM THE GRADED PEAKS (more than 1 %): lab 5 NS: graded 4.861 V, plot bench 4.943 V; see the bench-log errors under Not met.

### Tank spiral: L and Q against frequency

![Tank spiral: L and Q against frequency](img/spiral.png)

spiral_n1p5_w60_s2_d450, model of lib/silt/spiral.tcl (skin effect per frequency): at 2.7 GHz L = 1.388 nH, R_ac = 1.534 ohm, Q = 11.8; self-resonance 8.4 GHz.

## Provenance

- generated by `bin/silt sheet` on 2026-12-16 19:14 UTC from commit 7a265e3ec9bc
- tools: ngspice-45, XSCHEM V3.4.7, magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, gnuplot 6.0 patchlevel 2
- kit: /opt/pdk/sky130A (open_pdks sky130A; Magic tech file version 1.0.493; no SOURCES file in this install), models `libs.tech/combined/sky130.lib.spice` md5 9c31f657d1172b651eb57a13aa27d292, each run loading the one section it names (its text, includes absolute: lib/silt/kit.tcl)
- `.spiceinit` of every run: the kit's `libs.tech/ngspice/spinit` (md5 8474e100052c2b1c4a44ce357d919a31) plus `set num_threads=1` (lib/silt/bench.tcl)
- pad-diode series resistance corrected on every instance: rs_int = 600 (pd2nw) and 981 (pw2nd) ohm*um^2 (lib/silt/kit.tcl)
- seeds: the graded benches draw nothing at random (tt/ss/ff sections, no mc); Monte Carlo seeds: 1..30 (mc), run k seeded k (lib/silt/pvt.tcl)

