# Lab 7: a downconversion mixer behind the protected LNA

## Goal

Design, lay out and sign off the mixer that follows the LNA of labs 2-5:
RF 2.7 GHz, LO 2.6 GHz, IF 100 MHz, VDD 1.2 V, SKY130 devices only. The
cell is `mixer7` with pins `rf lop lon ifp ifn ib vdd vss` (in that order):
`rf` from the LNA (50 ohm interface), `lop/lon` the differential LO
(1.0 V common mode, 0.3 V peak per side, from the benches), `ifp/ifn` the
differential IF, `ib` a 100 uA bias reference into the cell. The grader
runs its benches on your **extracted layout** and judges every `mix_*` and
`casc_*` row of `silt spec` at tt, ss and ff; the cascade rows put the lab-2
reference LNA (with its pad diodes) in front of your mixer.

```
silt start 7 DIR          # params.tcl, cell.tcl, mixer7.sch, the benches, this handout
silt grade 7 DIR/lab7     # layout -> DRC -> LVS -> extraction -> benches -> rows
```

## What to derive (by hand, before you simulate)

Hand in a short note (one page of equations and numbers) with:

1. The topology and why (single-balanced active, or passive with a TIA),
   the stack at 1.2 V: each device's Vds against its Vdsat, and the LO
   common mode that makes it fit.
2. The operating point: the current of the RF device from the 100 uA
   reference and your mirror (mind channel-length modulation at L = 0.15 um).
3. The conversion gain: the 2/pi of a square-wave commutation, gm and the
   load, and each loss in front of and behind the switches (the coupling
   cap's divider, the tail node, the IF pole).
4. The SSB noise figure from a 50 ohm source: the source's image band, the
   input termination, the RF device, the loads, the switches (Razavi ch. 6;
   Darabi and Abidi 2000 for the switches). Say which term dominates and
   what would reduce it.
5. IIP3 and input P1dB of the RF device (mobility degradation), and why the
   simulated figure can be lower.
6. The LO leakage at the IF (single-balanced: the tail current times the
   square wave) and at the RF pin (what a perfectly balanced LO gives, and
   what a 10 % imbalance gives).
7. The cascade with the LNA: Friis for the NF, the IIP3 cascade formula,
   the gain; with the LNA figures you measured yourself (`silt ref 2`).

## What to hand in

- `params.tcl`, `cell.tcl`, `mixer7.sch` (the grader copies exactly these);
  one source of sizes for both views is how the reference does it
  (`mksch.tcl` writes the schematic from `params.tcl`).
- The note above, with your hand figures next to the grader's.

## How it is graded

`silt grade 7` runs `flow.tcl` on a copy of your files: Magic draws
`cell.tcl`, full DRC (`drc(full)`, every subcell loaded) must give 0
(`mix_drc`), netgen LVS against your schematic must match with no property
errors (`mix_lvs`), Magic extracts the cell with its coupling capacitance,
and the four benches run at tt, ss, ff on that netlist:

| bench | rows | how |
|---|---|---|
| mix_conv | mix_idd, mix_cg, mix_p1db, mix_lo_rf, mix_lo_if | transient + Hann FFT of coherent tones, a power sweep for compression, a 10 %-imbalanced LO for the RF-pin leakage |
| mix_ip3 | mix_iip3 | two tones 2.700/2.725 GHz at -30 and -24 dBm: IIP3 = Pin + (P1 - P3)/2, slopes printed |
| mix_nf | mix_nf, casc_nf | LPTV estimate from 16 frozen LO states (see below), and the LNA's `sp` NF and S21 for Friis |
| casc_ip3 | casc_cg, casc_iip3 | the lab-2 LNA driving your mixer, two tones |

Noise: ngspice has no periodic noise analysis. The bench freezes the LO in
16 states, runs `.noise` at 2.7 GHz in each, scales it by |Z(IF)/Z(RF)|^2 of
the IF pins (the IF load acts at the IF), averages, and divides by the
conversion gain squared times the source's noise. `bench/nf_validate.spice`
runs the same steps on an ideal commutator whose answer is known (pi^2/2
and pi^2/4); run it (no PDK needed) and check it before you trust the
method on your mixer. docs/milestone7.md section 4 gives the reasoning.

## Bench commands by hand

From the folder `silt start` made (the grader's own netlist of your cell
is in `build/grade/lab7/<name>/flow/dut.spice`; it also holds the LNA):

```
cp $PDK_ROOT/sky130A/libs.tech/ngspice/spinit .spiceinit
sed -e "s#{{LIB}}#$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice#" \
    -e "s#{{CORNER}}#tt#" -e "s#{{DUT}}#$PWD/dut.spice#" -e "s#{{RUNDIR}}#$PWD#" \
    -e 's/{{IB}}/100u/; s/{{LO_CM}}/1.0/g; s/{{LO_AMP}}/0.3/g' \
    -e 's/{{IP3_PIN}}/30/; s/{{CASC_PIN}}/30/' \
    -e 's/{{DP_AREA}}/490/; s/{{DP_PERIM}}/88.5/; s/{{DN_AREA}}/289/; s/{{DN_PERIM}}/68/' \
    bench/mix_conv.spice > deck.spice
ngspice -b deck.spice          # figures between SILT-BEGIN and SILT-END
ngspice -b bench/nf_validate.spice
```

The layout flow alone (DRC, LVS, extraction; `-sim 1` also runs the
benches and prints the rows; `-view sch` runs them on the schematic):

```
tclsh labs/lab7/flow.tcl -layout DIR/lab7 -out build/my7 -sim 1
```

## References (read, do not copy)

- B. Razavi, *RF Microelectronics*, 2nd ed., ch. 6 (mixers), ch. 2 (nonlinearity, cascades).
- H. Darabi, A. A. Abidi, "Noise in RF-CMOS mixers: a simple physical model", IEEE JSSC, Jan. 2000.
- M. T. Terrovitis, R. G. Meyer, "Noise in current-commutating CMOS mixers", IEEE JSSC, June 1999.
- T. H. Lee, *The Design of CMOS Radio-Frequency Integrated Circuits*, 2nd ed., ch. 13.
