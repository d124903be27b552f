# Lab 7: a downconversion mixer behind the protected LNA

## Goal

Design, lay out and sign off the mixer that follows the LNA of labs 2-5:
RF 2.7 GHz, LO 2.6 GHz, IF 100 MHz, VDD 1.2 V, SKY130 devices only. You
choose the topology, size it by hand, draw its schematic and its layout from
one set of sizes, and find out with numbers what the mixer adds to the
receiver: conversion gain, noise, linearity and LO leakage of the mixer
alone and of the protected LNA and mixer as a cascade.

## Papers

The course's `refs/` folder holds no mixer paper; read these from your
library (cite them by chapter, equation and figure number):

- B. Razavi, *RF Microelectronics*, 2nd ed., ch. 6 (mixers), ch. 2
  (nonlinearity, cascades).
- H. Darabi, A. A. Abidi, "Noise in RF-CMOS mixers: a simple physical
  model", IEEE JSSC, Jan. 2000.
- M. T. Terrovitis, R. G. Meyer, "Noise in current-commutating CMOS
  mixers", IEEE JSSC, June 1999.
- T. H. Lee, *The Design of CMOS Radio-Frequency Integrated Circuits*,
  2nd ed., ch. 13.

The LNA in front of your mixer is lab 2's, with the pad diodes of Ker et
al. (`refs/000_4d74b8b8fd5f03ee.txt` in the course's `refs/` folder).

## The cell

The cell is `mixer7` with pins `rf lop lon ifp ifn ib vdd vss` (in that
order): `rf` from the LNA (50 ohm interface), `lop/lon` the differential LO
(1.0 V common mode, 0.3 V peak per side, from the benches), `ifp/ifn` the
differential IF, `ib` a 100 uA bias reference into the cell. The grader
runs its benches on your **extracted layout**; the cascade benches put the
lab-2 reference LNA (with its pad diodes) in front of your mixer.

## What you derive

By hand, before you simulate; one page of equations and numbers:

1. **Topology and stack.** Which topology (single-balanced active, or
   passive with a TIA), and why? The stack at 1.2 V: each device's Vds
   against its Vdsat, and the LO common mode that makes it fit.
2. **Operating point.** The current of the RF device from the 100 uA
   reference and your mirror (mind channel-length modulation at
   L = 0.15 um).
3. **Conversion gain.** The 2/pi of a square-wave commutation, gm and the
   load, and each loss in front of and behind the switches (the coupling
   cap's divider, the tail node, the IF pole).
4. **SSB noise figure** from a 50 ohm source: the source's image band, the
   input termination, the RF device, the loads, the switches (Razavi ch. 6;
   Darabi and Abidi for the switches). Say which term dominates and what
   would reduce it, and what that change costs elsewhere.
5. **IIP3 and input P1dB** of the RF device (mobility degradation), and why
   the simulated figure can differ from your hand figure.
6. **LO leakage** at the IF (single-balanced: the tail current times the
   square wave) and at the RF pin (what a perfectly balanced LO gives, and
   what a 10 % imbalance gives).
7. **The cascade with the LNA.** Friis for the NF, the IIP3 cascade
   formula, the gain; with the LNA figures you measured yourself
   (`silt ref 2`).
8. **The noise method.** ngspice has no periodic noise analysis; the
   `mix_nf` bench estimates the mixer's NF from frozen LO states (see "How
   it is graded"). Before you trust it on your mixer, validate it: run
   `bench/nf_validate.spice` (an ideal commutator, no PDK needed), derive by
   hand the SSB NF of its two cases, and show that the bench reproduces
   them. Say what the method leaves out for a real mixer (what a frozen
   switch cannot show).

## What you build and hand in

`silt start 7 DIR` copies the starter (`params.tcl`, `cell.tcl`,
`mixer7.sch`), the benches and this handout. Hand in the folder with:

- `params.tcl`, `cell.tcl`, `mixer7.sch` (the grader copies exactly these).
  Keep one source of sizes for both views: `params.tcl`, read by `cell.tcl`
  and used (by hand or by a script of yours) for the schematic;
- the note above (items 1-8), with your hand figures next to the grader's,
  and the PNG of your layout.

## How it is graded

`silt grade 7 DIR` runs the layout flow on a copy of your files: Magic
draws `cell.tcl`, full DRC (`drc(full)`, every subcell loaded), netgen LVS
against your schematic (circuits match uniquely, no property errors), and
Magic extracts the cell with its coupling capacitance. The four benches
then run at tt, ss and ff on that extracted netlist, and these rows of
`spec/spec.tsv` are graded:

<!-- silt:rows -->
| row | what is measured | limit | unit | corners | bench: measure |
|---|---|---|---|---|---|
| mix_idd | mixer supply current at VDD = 1.2 V, with its 0.1 mA bias reference, LO on (op point at the LO common mode) | <= 2.0 | mA | tt ss ff | mix_conv: idd_ma |
| mix_cg | mixer conversion gain 2.7 GHz -> 100 MHz, RF pin to differential IF (voltage), -40 dBm | >= 6 | dB | tt ss ff | mix_conv: cg_db |
| mix_p1db | mixer input 1 dB compression, available power from 50 ohm | >= -15 | dBm | tt ss ff | mix_conv: p1db_dbm |
| mix_iip3 | mixer IIP3, two tones at -30 dBm available each | >= -5 | dBm | tt ss ff | mix_ip3: iip3_dbm |
| mix_nf | mixer SSB noise figure, 50 ohm source, T0 = 290 K (LPTV estimate from frozen LO states, validated on an ideal-switch mixer) | <= 16 | dB | tt ss ff | mix_nf: nf_db |
| mix_lo_rf | LO (2.6 GHz) power at the RF pin into 50 ohm, LO with 10 % amplitude imbalance | <= -50 | dBm | tt ss ff | mix_conv: lo_rf_dbm |
| mix_lo_if | LO (2.6 GHz) amplitude at the differential IF pins | <= 100 | mV | tt ss ff | mix_conv: lo_if_mv |
| casc_cg | cascade (protected LNA + mixer) conversion gain, IF amplitude over the 50 ohm source's available voltage, -30 dBm per tone | >= 16 | dB | tt ss ff | casc_ip3: casc_cg_db |
| casc_iip3 | cascade IIP3 (protected LNA + mixer), two tones | >= -18 | dBm | tt ss ff | casc_ip3: casc_iip3_dbm |
| casc_nf | cascade noise figure, protected LNA (sp NF and S21 into 50 ohm) + mixer, Friis | <= 6.5 | dB | tt ss ff | mix_nf: casc_nf_db |
| mix_drc | full DRC (drc(full)) error count of the laid-out mixer core, every subcell loaded | <= 0 | - | tt | mix_layout: drc_errors |
| mix_lvs | netgen LVS of the mixer core against its schematic: 0 = circuits match uniquely with no property errors and the finger census matches (as lvs_fail), 1 otherwise | <= 0 | - | tt | mix_layout: lvs_fail |
<!-- /silt:rows -->

| bench | how |
|---|---|
| mix_conv | transient and Hann-windowed FFT of coherent tones; a power sweep for compression; a 10 %-imbalanced LO for the leakage at the RF pin |
| mix_ip3 | two tones at 2.700 and 2.725 GHz, at -30 and -24 dBm: IIP3 = Pin + (P1 - P3)/2, slopes printed |
| mix_nf | the LPTV estimate below, and the LNA's `sp` NF and S21 for Friis |
| casc_ip3 | the lab-2 LNA driving your mixer, two tones |

Noise: the bench freezes the LO in 16 states, runs `.noise` at 2.7 GHz in
each, scales it by |Z(IF)/Z(RF)|^2 of the IF pins (the IF load acts at the
IF), averages, and divides by the conversion gain squared times the
source's noise. `bench/nf_validate.spice` runs the same steps on an ideal
commutator whose answer you derive in item 8.

## Running a bench by hand

```
silt deck 7 DIR mix_conv tt       # also mix_ip3, mix_nf, casc_ip3; corners tt ss ff
ngspice -b bench/nf_validate.spice   # the noise method on an ideal commutator (no PDK)
```

`silt deck` runs the layout flow on your cell, writes the deck the grader
would run on the extracted netlist and prints the command that runs it
(`ngspice -b deck.spice` in that folder; the figures are printed between
`SILT-BEGIN` and `SILT-END`). Change the `.control` section of that copy to
sweep what you need (e.g. the LO amplitude or common mode). The extracted
netlist of your last grade, with the LNA, is in
`build/grade/lab7/<folder>/flow/dut.spice`.
