# SILT datasheet: the LC-tank ESD-protected 2.7 GHz LNA input (SKY130)

Written by `bin/silt sheet` from the reference solutions of the labs; do not edit by hand.
`tests/sheet.test` regenerates the tables and compares every number with this file.

## Conditions

- 27 C, VDD = 1.2 V, the kit's process corners tt, ss and ff (sections of `libs.tech/combined/sky130.lib.spice`); the benches of each lab (`labs/labN/bench/`) set the rest (ports, pad level 0.6 V, pulse shape).
- Views (column "lab, view"):
  - lab 1: pad diodes Dp1/Dn1 and the RC power clamp, no tank (xschem schematic)
  - lab 2: the cascode LNA with the pad diodes on its input (schematic)
  - lab 4: the ESD network with the LC tank in deep n-well (schematic)
  - lab 5: the laid-out input cell, Magic C extraction (post-layout)
- min / typ / max over the corners a row is graded at; typ is tt. Worst corner: the one with the least margin; margin: distance inside the limit in the row's unit (negative: outside).
- brief: the brief's figure as written; limit: the limit in force (`spec/spec.tsv`; `bin/silt spec` gives each revised limit's reason).
- PVT worst (supply and temperature grid) and Monte Carlo mean / sigma / min / yield: filled from the PVT and Monte Carlo runs when they are given to the sheet; "-" where there are none.
- Numbers have 4 significant digits.

## Figures

| row | lab, view | unit | brief | limit | min | typ (tt) | max | worst corner | margin | result | PVT worst | MC mean | MC sigma | MC min | MC yield |
|---|---|---|---|---|--:|--:|--:|---|--:|---|--:|--:|--:|--:|--:|
| vdd_headroom | 2 sch | V | supply 1.2 V | >= 0.05 | 0.4132 | 0.4549 | 0.5023 | ss | 0.3632 | PASS | - | - | - | - | - |
| idd | 2 sch | mA | <= 3 mA | <= 3.0 | 2.069 | 2.31 | 2.885 | ff | 0.1147 | PASS | - | - | - | - | - |
| s11 | 2 sch | dB | <= -10 dB over 2.6-2.8 GHz | <= -10 | -10.8 | -10.6 | -10.33 | ff | 0.326 | PASS | - | - | - | - | - |
| s21_tt | 2 sch | dB | >= 12 dB at tt | >= 12 | 12.39 | 12.39 | 13.01 | tt | 0.3921 | PASS | - | - | - | - | - |
| s21_ss | 2 sch | dB | >= 8 dB at ss | >= 8 | 11.93 | - | 11.93 | ss | 3.931 | PASS | - | - | - | - | - |
| nf_esd | 2 sch | dB | <= 3.5 dB | <= 3.5 | 2.995 | 3.303 | 3.517 | ss | -0.0174 | **FAIL** at ss (not in spec/unmet.tsv) | - | - | - | - | - |
| mu | 2 sch | - | - | >= 1.0 | 1.00004 | 1.00004 | 1.00004 | tt | 4e-5 | PASS | - | - | - | - | - |
| s21_loss_tank | 4 sch | dB | <= 0.8 dB | <= 0.8 | 0.5395 | 0.5523 | 0.5709 | ff | 0.2291 | PASS | - | - | - | - | - |
| s21_loss_tank | 5 ext | dB | <= 0.8 dB | <= 0.8 | 0.4511 | 0.4894 | 0.6196 | ff | 0.1804 | PASS | - | - | - | - | - |
| nf_added_tank | 4 sch | dB | <= 0.8 dB | <= 0.8 | 0.426 | 0.4589 | 0.4961 | ff | 0.3039 | PASS | - | - | - | - | - |
| nf_added_tank | 5 ext | dB | <= 0.8 dB | <= 0.8 | 0.2777 | 0.3638 | 0.5376 | ff | 0.2624 | PASS | - | - | - | - | - |
| tank_f0 | 4 sch | GHz | 2.7 GHz +/-5% | 2.565..2.835 | 2.683 | 2.699 | 2.715 | ss | 0.1176 | PASS | - | - | - | - | - |
| tank_f0 | 5 ext | GHz | 2.7 GHz +/-5% | 2.565..2.835 | 2.615 | 2.665 | 2.718 | ss | 0.05017 | PASS | - | - | - | - | - |
| pad_v_pd | 1 sch | V | below a limit set at milestone 1 | <= 5.0 | 2.7 | 2.7 | 2.701 | ff | 2.299 | PASS | - | - | - | - | - |
| pad_v_pd | 4 sch | V | below a limit set at milestone 1 | <= 5.0 | 2.718 | 2.718 | 2.718 | ss | 2.282 | PASS; bench log error at tt, ss, ff (see below) | - | - | - | - | - |
| pad_v_pd | 5 ext | V | below a limit set at milestone 1 | <= 5.0 | 2.725 | 2.725 | 2.725 | tt | 2.275 | PASS | - | - | - | - | - |
| pad_v_ps | 1 sch | V | below a limit set at milestone 1 | <= 5.0 | 4.665 | 4.869 | 4.971 | ss | 0.02889 | PASS | - | - | - | - | - |
| pad_v_ps | 4 sch | V | below a limit set at milestone 1 | <= 5.0 | 3.801 | 3.903 | 3.961 | ss | 1.039 | PASS; bench log error at tt, ss, ff (see below) | - | - | - | - | - |
| pad_v_ps | 5 ext | V | below a limit set at milestone 1 | <= 5.0 | 3.793 | 3.897 | 3.957 | ss | 1.043 | PASS | - | - | - | - | - |
| pad_v_nd | 1 sch | V | below a limit set at milestone 1 | <= 5.0 | 7.446 | 7.65 | 7.752 | ss | -2.752 | **FAIL** at tt, ss, ff (not in spec/unmet.tsv) | - | - | - | - | - |
| pad_v_nd | 4 sch | V | below a limit set at milestone 1 | <= 5.0 | 8.777 | 8.868 | 8.938 | ss | -3.938 | **FAIL** at tt, ss, ff (not in spec/unmet.tsv); bench log error at tt, ss, ff (see below) | - | - | - | - | - |
| pad_v_nd | 5 ext | V | below a limit set at milestone 1 | <= 5.0 | 8.794 | 8.907 | 8.955 | ss | -3.955 | **FAIL** at tt, ss, ff (not in spec/unmet.tsv) | - | - | - | - | - |
| pad_v_ns | 1 sch | V | below a limit set at milestone 1 | <= 5.0 | 5.482 | 5.483 | 5.484 | ff | -0.4844 | **FAIL** at tt, ss, ff (not in spec/unmet.tsv) | - | - | - | - | - |
| pad_v_ns | 4 sch | V | below a limit set at milestone 1 | <= 5.0 | 6.022 | 6.137 | 6.207 | ss | -1.207 | **FAIL** at tt, ss, ff (not in spec/unmet.tsv); bench log error at tt, ss, ff (see below) | - | - | - | - | - |
| pad_v_ns | 5 ext | V | below a limit set at milestone 1 | <= 5.0 | 7.734 | 7.735 | 7.747 | ss | -2.747 | **FAIL** at tt, ss, ff (not in spec/unmet.tsv) | - | - | - | - | - |
| cd_p | 1 sch | fF | 300 fF (paper) | 270..330 | 300.4 | 300.4 | 300.4 | tt | 29.58 | PASS | - | - | - | - | - |
| cd_n | 1 sch | fF | 300 fF (paper) | 270..330 | 300.9 | 300.9 | 300.9 | tt | 29.12 | PASS | - | - | - | - | - |
| clamp_leak | 1 sch | uA | - | <= 10 | 0.0006836 | 0.004889 | 0.06879 | ff | 9.931 | PASS | - | - | - | - | - |
| clamp_ramp | 1 sch | mA | - | <= 1.0 | 0.001006 | 0.001059 | 0.001441 | ff | 0.9986 | PASS | - | - | - | - | - |
| area | 5 ext | mm2 | <= 0.5 mm2 | <= 0.5 | 0.4846 | 0.4846 | 0.4846 | tt | 0.0154 | PASS | - | - | - | - | - |
| table1 | 4 sch | % | - | <= 0.5 | 0.00139 | - | 0.00139 | - | 0.4986 | PASS | - | - | - | - | - |
| drc_errors | 5 ext | - | zero errors on the kit's full DRC deck (brief) | <= 0 | 0 | 0 | 0 | tt | 0 | PASS | - | - | - | - | - |
| lvs_fail | 5 ext | - | matches its schematic in LVS with pins and device sizes (brief) | <= 0 | 0 | 0 | 0 | tt | 0 | PASS | - | - | - | - | - |
| ring_dist | 5 ext | um | - | <= 1.0 | 0.4 | 0.4 | 0.4 | tt | 0.6 | PASS | - | - | - | - | - |
| spiral_gap | 5 ext | um | - | 2..20 | 9.7 | 9.7 | 9.7 | tt | 7.7 | PASS | - | - | - | - | - |
| spiral_cut | 5 ext | um | - | >= 2 | 4 | 4 | 4 | tt | 2 | PASS | - | - | - | - | - |
| dnw_dn1 | 5 ext | um | - | >= 1.37 | 5.3 | 5.3 | 5.3 | tt | 3.93 | PASS | - | - | - | - | - |
| diode_density | 5 ext | mA/um | - | <= 10 | 7.84 | 7.84 | 7.84 | tt | 2.16 | PASS | - | - | - | - | - |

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
- `lvs_fail` (-): netgen LVS of the input cell against its schematic: 0 = circuits match uniquely with no property errors, 1 otherwise
- `ring_dist` (um): ground (p+ tap) ring to the outermost source of the LNA input device
- `spiral_gap` (um): spiral to guard-ring gap (smallest side)
- `spiral_cut` (um): length of the cut in the spiral's guard ring (tap, li and met1)
- `dnw_dn1` (um): enclosure of Dn1's p-well by the deep n-well pocket
- `diode_density` (mA/um): largest pulse current per um of diode junction edge, Dp1 and Dn1, at 1.33 A

## Schematic against extracted (lab 4 against lab 5)

| row | unit | corner | lab 4 schematic | lab 5 extracted | extracted - schematic | limit | note |
|---|---|---|--:|--:|--:|---|---|
| s21_loss_tank | dB | tt | 0.5523 | 0.4894 | -0.06296 | <= 0.8 |  |
| s21_loss_tank | dB | ss | 0.5395 | 0.4511 | -0.08839 | <= 0.8 |  |
| s21_loss_tank | dB | ff | 0.5709 | 0.6196 | 0.04874 | <= 0.8 |  |
| nf_added_tank | dB | tt | 0.4589 | 0.3638 | -0.09511 | <= 0.8 |  |
| nf_added_tank | dB | ss | 0.426 | 0.2777 | -0.1483 | <= 0.8 |  |
| nf_added_tank | dB | ff | 0.4961 | 0.5376 | 0.04151 | <= 0.8 |  |
| tank_f0 | GHz | tt | 2.699 | 2.665 | -0.0339 | 2.565..2.835 |  |
| tank_f0 | GHz | ss | 2.683 | 2.615 | -0.06746 | 2.565..2.835 |  |
| tank_f0 | GHz | ff | 2.715 | 2.718 | 0.002487 | 2.565..2.835 |  |
| pad_v_pd | V | tt | 2.718 | 2.725 | 0.006874 | <= 5.0 | lab 4 bench log error |
| pad_v_pd | V | ss | 2.718 | 2.725 | 0.006873 | <= 5.0 | lab 4 bench log error |
| pad_v_pd | V | ff | 2.718 | 2.725 | 0.006875 | <= 5.0 | lab 4 bench log error |
| pad_v_ps | V | tt | 3.903 | 3.897 | -0.006269 | <= 5.0 | lab 4 bench log error |
| pad_v_ps | V | ss | 3.961 | 3.957 | -0.003914 | <= 5.0 | lab 4 bench log error |
| pad_v_ps | V | ff | 3.801 | 3.793 | -0.008133 | <= 5.0 | lab 4 bench log error |
| pad_v_nd | V | tt | 8.868 | 8.907 | 0.03929 | <= 5.0 | lab 4 bench log error |
| pad_v_nd | V | ss | 8.938 | 8.955 | 0.01705 | <= 5.0 | lab 4 bench log error |
| pad_v_nd | V | ff | 8.777 | 8.794 | 0.01743 | <= 5.0 | lab 4 bench log error |
| pad_v_ns | V | tt | 6.137 | 7.735 | 1.598 | <= 5.0 | lab 4 bench log error |
| pad_v_ns | V | ss | 6.207 | 7.747 | 1.54 | <= 5.0 | lab 4 bench log error |
| pad_v_ns | V | ff | 6.022 | 7.734 | 1.712 | <= 5.0 | lab 4 bench log error |

## Not met

From `spec/unmet.tsv` (the reference's figures that fail a row, with why and the fix).

spec/unmet.tsv does not exist in this tree.

Failing in this run but not listed in spec/unmet.tsv:

- nf_esd, lab 2: fails at ss and is not listed in spec/unmet.tsv
- pad_v_nd, lab 1: fails at tt, ss, ff and is not listed in spec/unmet.tsv
- pad_v_nd, lab 4: fails at tt, ss, ff and is not listed in spec/unmet.tsv
- pad_v_nd, lab 5: fails at tt, ss, ff and is not listed in spec/unmet.tsv
- pad_v_ns, lab 1: fails at tt, ss, ff and is not listed in spec/unmet.tsv
- pad_v_ns, lab 4: fails at tt, ss, ff and is not listed in spec/unmet.tsv
- pad_v_ns, lab 5: fails at tt, ss, ff and is not listed in spec/unmet.tsv

Bench runs whose ngspice log reports an error (their values are not to be trusted):

- lab 4 tank_pulse/tt: `doAnalyses: TRAN:  Timestep too small; time = 7.64909e-09, timestep = 6.25e-23: trouble with node "vdd"`
- lab 4 tank_pulse/ss: `doAnalyses: TRAN:  Timestep too small; time = 7.75513e-09, timestep = 6.25e-23: trouble with node "vdd"`
- lab 4 tank_pulse/ff: `doAnalyses: TRAN:  Timestep too small; time = 7.45758e-09, timestep = 6.25e-23: trouble with node "vdd"`

## Plots

### S21, S11 and NF: LNA alone

![S21, S11 and NF: LNA alone](img/lna_sp_alone.png)

Bench docs/plots/plot_lna_sp.spice. At 2.7 GHz, S21/NF (dB): tt 11.67/3.61, ss 11.16/3.85, ff 12.36/3.26.

### S21, S11 and NF: LNA with pad diodes (lab 2 bench)

![S21, S11 and NF: LNA with pad diodes (lab 2 bench)](img/lna_sp_diodes.png)

Bench docs/plots/plot_lna_sp.spice. At 2.7 GHz, S21/NF (dB): tt 12.39/3.30, ss 11.93/3.52, ff 13.01/2.99.

### S21, S11 and NF: LNA with the LC-tank network (lab 4 schematic)

![S21, S11 and NF: LNA with the LC-tank network (lab 4 schematic)](img/lna_sp_tank.png)

Bench docs/plots/plot_lna_sp.spice. At 2.7 GHz, S21/NF (dB): tt 11.75/3.80, ss 11.31/3.98, ff 12.37/3.52.

### S21, S11 and NF: LNA with the extracted input cell (lab 5, post-layout)

![S21, S11 and NF: LNA with the extracted input cell (lab 5, post-layout)](img/lna_sp_cell.png)

Bench docs/plots/plot_lna_sp.spice. At 2.7 GHz, S21/NF (dB): tt 11.94/3.68, ss 11.58/3.79, ff 12.39/3.55.

### Tank impedance against frequency

![Tank impedance against frequency](img/tank_z.png)

Z_tank = V(nt)/I(Dn1), bench docs/plots/plot_tank_z.spice. Phase zero (resonance) and peak |Z|, lab 4 schematic then lab 5 extracted: tt 2.700 GHz, 360 ohm; ss 2.684 GHz, 363 ohm; ff 2.716 GHz, 372 ohm; tt 2.666 GHz, 428 ohm; ss 2.617 GHz, 394 ohm; ff 2.719 GHz, 439 ohm. The graded tank_f0 is the same definition.

### Pad voltage in the four ESD-stress modes

![Pad voltage in the four ESD-stress modes](img/pulse.png)

At tt; bench docs/plots/plot_pulse.spice (abstol 1 uA, vntol 10 uV as labs/lab5/bench/cell_pulse.spice). Peak |V(pad)| (V): lab 1 PD 2.701 PS 4.870 ND 7.651 NS 5.482; lab 4 PD 2.718 PS 3.903 ND 8.868 NS 7.681; lab 5 PD 2.725 PS 3.897 ND 8.907 NS 7.735; DIFFERENT FROM THE GRADED PEAKS (more than 1 %): lab 4 NS: graded 6.137 V, plot bench 7.681 V; see the bench-log errors under Not met.

### Tank spiral: L and Q against frequency

![Tank spiral: L and Q against frequency](img/spiral.png)

spiral_n1p5_w60_s2_d450, model of lib/silt/spiral.tcl (skin effect per frequency): at 2.7 GHz L = 1.388 nH, R_ac = 1.534 ohm, Q = 10.5; self-resonance 4.8 GHz.

### The input cell laid out

![The input cell laid out](img/input_cell.png)

Lab 5 flow: KLayout render of the Magic GDS, all layers.

## Provenance

- generated by `bin/silt sheet` on 2026-12-16 11:45 UTC from commit b6e0303063fd
- tools: ngspice-45, XSCHEM V3.4.7, magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, gnuplot 6.0 patchlevel 2
- kit: /opt/pdk/sky130A (open_pdks sky130A; Magic tech file version 1.0.493; no SOURCES file in this install), models `libs.tech/combined/sky130.lib.spice` md5 9c31f657d1172b651eb57a13aa27d292
- `.spiceinit` of every run: the kit's `libs.tech/ngspice/spinit` (md5 8474e100052c2b1c4a44ce357d919a31) plus `set num_threads=1` (lib/silt/bench.tcl)
- pad-diode series resistance corrected on every instance: rs_int = 600 (pd2nw) and 981 (pw2nd) ohm*um^2 (lib/silt/kit.tcl)
- seeds: the graded benches draw nothing at random (tt/ss/ff sections, no mc); Monte Carlo seeds: no Monte Carlo results were given to this sheet

