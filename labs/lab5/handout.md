# Lab 5: the input cell in layout

## Goal

Lay out the whole input cell of labs 1, 2 and 4 (pad diodes Dp1 and Dn1, the
LC tank in deep n-well, the RC power clamp, and the LNA's input device) in
Magic from a Tcl script, and sign it off as a tape-out reviewer would: full
DRC, LVS against its schematic, extraction, and the lab-4 benches re-run on
the **extracted** cell at tt, ss and ff. The parasitics the schematic did not
have move the tank; you re-tune it on the extracted netlist.

## Papers

The course hands out its papers in its `refs/` folder (ask your instructor
where it is kept): "Ker" is `refs/000_4d74b8b8fd5f03ee.txt`, "Kojima"
`refs/001_6e2cd9c9cb89bf52.txt`. This lab uses Ker section III (the tank in
deep n-well) and Kojima's two experiments: the transistor's ground ring
(Figs. 1-6) and the inductor's guard ring (Fig. 7, Figs. 8-9, Table 1).

## What you derive

1. **Diode geometry.** From the kit's area and perimeter junction
   capacitances at 0.6 V reverse bias (lab 1), size Dp1 and Dn1 for ~300 fF
   each as several stripes, so that 1.33 A spread over the drawn junction
   perimeter stays within the `diode_density` row. Why do stripes help at
   the same capacitance?
2. **The transistor's ground ring (Kojima Figs. 1-6).** Kojima compares a
   ground ring 0.4 um from the outermost source with one 50 um away. Which
   figures of merit change (U, fmax, NFmin, associated gain) and which do
   not (h21, fT)? Explain the mechanism in terms of the substrate resistance
   between the ground contact and the outermost source, and why fT, which is
   measured with the output shorted, does not see it.
3. **The inductor's guard ring (Kojima Fig. 7, Table 1).** Read Table 1 for
   the four layouts (none, closed ring, ring with a cut at 20 um and at
   2 um). What does a closed ring do to L and Q, and why (the induced ring
   current)? What does even a cut ring do to L, in percent, and by how much
   would that move a tank's f0 if the tank was tuned with the ring-less L?
   Compare with the `tank_f0` band. The course's spiral model has no ring:
   say what your extracted f0 does not include.
4. **The gap row.** Kojima measured two gaps, 2 and 20 um. What does the
   paper support between them, and what does it not say outside them?
5. **Re-tuning after extraction.** Which extracted capacitances land on the
   tank node (`NT`), and which way do they move f0? Re-size the MIM on the
   extracted netlist. Before you choose where to put f0 inside its band,
   work out (lab 4, item 2) whether the tank is inductive or capacitive at
   2.7 GHz when f0 sits below 2.7 GHz, and what that does to the loss at
   2.7 GHz and to the loss across 2.6-2.8 GHz.
6. **The pulse.** Which drawn resistances are in the ND and NS current paths,
   and which of them does the extraction here include (see "how the sign-off
   steps are trusted")?

## What you build and hand in

`silt start 5 DIR` copies the starter: `cell.tcl` (a Magic script with the
floorplan and placeholders), `params.tcl` (every size as a Tcl dict, each
value with where it comes from), `input_cell.sch` (the LVS schematic, wired,
at placeholder sizes), the benches and this handout. Hand in the folder with
the three files completed and a short report: items 1-6 with your numbers,
the PNG of your layout, and the graded table.

`input_cell.sch` and the layout must agree device by device (LVS): the pins
are `PAD VDD VSS NT LNA_G LNA_S LNA_D`, the tank node is `NT`.

## How it is graded

`silt grade 5 DIR` runs the layout flow on a copy of your folder (Magic
layout from `cell.tcl`, full DRC, netgen LVS, extraction, the deep n-well
junctions, the layout checks, a PNG) and then the benches on the extracted
netlist, and grades these rows of `spec/spec.tsv`:

<!-- silt:rows -->
| row | what is measured | limit | unit | corners | bench: measure |
|---|---|---|---|---|---|
| nf_esd | noise figure at 2.7 GHz of the LNA with its ESD network | <= 3.5 | dB | tt ss ff | sys_sp: nf_db |
| s21_loss_tank | S21 loss added by the ESD network with tank at 2.7 GHz (milestone-1 definition) | <= 0.8 | dB | tt ss ff | cell_sp: s21_loss_db |
| nf_added_tank | NF added by the ESD network with tank at 2.7 GHz (milestone-1 definition) | <= 0.8 | dB | tt ss ff | cell_sp: nf_added_db |
| tank_f0 | tank resonance (lab 4 schematic, lab 5 after extraction) | 2.565..2.835 | GHz | tt ss ff | cell_f0: tank_f0_ghz |
| pad_v_pd | peak pad voltage, PD mode (positive pulse, VDD grounded), 1.33 A 100 ns pulse | <= 5.0 | V | tt ss ff | cell_pulse: pad_v_pd |
| pad_v_ps | peak pad voltage, PS mode (positive pulse, VSS grounded), 1.33 A 100 ns pulse | <= 5.0 | V | tt ss ff | cell_pulse: pad_v_ps |
| pad_v_nd | peak pad voltage magnitude, ND mode (negative pulse, VDD grounded), 1.33 A 100 ns pulse | <= 5.0 | V | tt ss ff | cell_pulse: pad_v_nd |
| pad_v_ns | peak pad voltage magnitude, NS mode (negative pulse, VSS grounded), 1.33 A 100 ns pulse | <= 5.0 | V | tt ss ff | cell_pulse: pad_v_ns |
| area | input cell tile area (bounding box) | <= 0.5 | mm2 | tt | cell_layout: area_mm2 |
| drc_errors | full DRC (drc(full)) error count of the laid-out input cell, every subcell loaded | <= 0 | - | tt | cell_layout: drc_errors |
| lvs_fail | netgen LVS of the input cell against its schematic: 0 = circuits match uniquely with no property errors and the finger census (fingers per model, L and finger width; netgen merges fingers) matches, 1 otherwise | <= 0 | - | tt | cell_layout: lvs_fail |
| ring_dist | ground (p+ tap) ring to the outermost source of the LNA input device | <= 1.0 | um | tt | cell_layout: ring_dist_um |
| spiral_gap | spiral to guard-ring gap (smallest side) | 2..20 | um | tt | cell_layout: spiral_gap_um |
| spiral_cut | length of the cut in the spiral's guard ring (tap, li and met1) | >= 2 | um | tt | cell_layout: spiral_cut_um |
| dnw_dn1 | enclosure of Dn1's p-well by the deep n-well pocket | >= 1.37 | um | tt | cell_layout: dnw_dn1_um |
| diode_density | largest pulse current per um of diode junction edge, Dp1 and Dn1, at 1.33 A | <= 10 | mA/um | tt | cell_layout: diode_ma_per_um |
| s11_sys | worst S11 over 2.6-2.8 GHz, lab-2 reference LNA behind the lab's ESD network (system) | <= -10 | dB | tt ss ff | sys_sp: s11_worst_db |
| s21_tt_sys | S21 at 2.7 GHz of the system, tt and ff | >= 12 | dB | tt ff | sys_sp: s21_db |
| s21_ss_sys | S21 at 2.7 GHz of the system, ss | >= 8 | dB | ss | sys_sp: s21_db |
| esd_metal | largest ratio, over every recorded ESD-path metal shape (rails, straps, diode combs, clamp buses), of its share of the 1.33 A 100 ns pulse per um of width to the metal's pulse limit (met1/met2 74, met3/met4 186, met5 288 mA/um) | <= 1.0 | - | tt | cell_layout: esd_metal_ratio |
<!-- /silt:rows -->

## Running a bench by hand

```
silt deck 5 DIR cell_sp tt        # also cell_f0, cell_pulse; corners tt ss ff
```

writes the deck the grader would run (on your extracted cell) and prints the
command that runs it. Change the `.control` section of that copy to look at
the loss over the band or at the pulse waveform.

## How the sign-off steps are trusted

- **DRC**: a second Magic process loads the written `.mag` files and runs
  `drc(full)`; the log lists the cells loaded against the cells used. A DRC
  run whose subcells did not load still says 0, so a missing cell fails.
- **LVS**: netgen, layout (Magic `ext2spice lvs`) against the netlist of
  `input_cell.sch`. The spiral is compared as what is drawn (one met5
  resistor of the drawn width and length). The verdict needs "Circuits match
  uniquely" and no property errors. Diode area and perimeter: Magic writes
  um^2 x 1e12 and um x 1e6 (the kit's extraction rule); the layout netlist is
  scaled to um^2 and um before comparison and simulation.
- **Extraction**: capacitance only (`extract do coupling`), no series
  resistance of wires. For simulation the spiral's extracted definition is
  replaced by the project's spiral model (L, R at 2.7 GHz, its C) and the
  caps to the spiral's track are dropped (the model has them).
- **Deep n-well junctions**: Magic's sky130 rules do not extract the isolated
  p-well / DNW junction nor the DNW / substrate junction. The flow measures
  them on the layout and adds them as the kit's `diode_pw2dn` (NT to VDD) and
  `diode_ps2dn` (VSS to VDD), the two models of lab 4's schematic.
- The PNG of the layout shows a large `areaid.lowTapDensity` rectangle that
  Magic's GDS writer adds to every top cell; it is not drawn by you and plays
  no part in the Magic DRC used here.

## Layout checks (what each measures and why)

| check | measured | why |
|---|---|---|
| `ring_dist` | distance from the LNA device's outermost source diffusion to the nearest p+ tap, larger of the two sides | Kojima types A and C (0.4 um) against B (50 um): a close ground cuts the substrate resistance seen by the outermost source (item 2) |
| `spiral_gap` | gap between the spiral's met5 and the guard ring's inner edge, every side | Kojima Table 1 measured L and Q at 2 um and at 20 um (types C, D); item 4 |
| `spiral_cut` | per ring layer (p+ tap, li, met1) the largest gap along the ring; the smallest over layers | Kojima Fig. 7: the cut stops the induced ring current; a loop closed in any layer carries it |
| `dnw_dn1` | smallest distance from Dn1 to the deep n-well edge | the kit's enclosure rules for an isolated p-well in DNW (Magic tech file) |
| `dnw_tank_mim` | the tank MIM inside the DNW pocket | the tank sits in the isolated pocket (Ker section III) |
| `diode_width_dp1/dn1` | 1.33 A / drawn junction perimeter | the kit models have no failure current; the limit asks for stripes |

The spiral's guard ring sits on the p-substrate outside the DNW pocket:
Kojima's ring is on p-well (Fig. 7), and a DNW under it would float it from
the substrate it is meant to hold.
