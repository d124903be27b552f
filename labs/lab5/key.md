# Lab 5: instructor's key (not for students; `silt start` does not copy it)

Papers: hand the students `/work/shared/refs` (or the course's copy) as
`refs/`; the handout names the files by number. Reference figures: commit
6ac3d29 (main), kit pad-diode rs on (lib/silt/kit.tcl), `bin/silt ref 5`
with SILT_JOBS=2 on a shared machine; re-run before quoting, the lab-5
figures move with the diode and wiring work in progress.

## Files of the reference

| file | what |
|---|---|
| `ref/params.tcl` | sizes (a Tcl dict); each value says where it comes from |
| `ref/cell.tcl` | Magic script: `::lab5::draw` builds the cell from the params |
| `ref/input_cell.sch` | the LVS schematic, written by `ref/mksch.tcl` from the same params |
| `lvs_setup.tcl` | netgen setup: kit setup, spiral res_generic at 1 %, other metal resistors at 1 %, xhigh_po width property removed |
| `flow.tcl` | grader code: layout, DRC, LVS, extraction + DNW junctions, checks (`tclsh labs/lab5/flow.tcl -layout DIR`, `-fault NAME`, `-pex 1`, `-sim 1`) |

`labs/lab5/starter/input_cell.sch` is drawn by hand (wired topology, same
pins and devices as `mksch.tcl` writes from the starter's params); keep the
two in step when the starter's params change. One difference: the starter
ties the spiral's `sub` pin to VSS (as lab 4). `mksch.tcl` puts a side label
at x-20 while the spiral symbol's `sub` pin is at x+20, so in
`ref/input_cell.sch` the spiral's sub is a floating net (`net1` in the
netlist). LVS does not see it (the spiral's LVS view is one resistor p1-p2),
but the schematic is wrong there.

## Answers

1. **Diodes.** 0.6 V reverse, tt: pd2nw 0.592 fF/um^2 + 0.083 fF/um, pw2nd
   1.037 fF/um^2 + 0.036 fF/um. Reference: Dp1 4 stripes 6 x 20 um (480 um^2,
   208 um, ~301 fF). Dn1 is lab 4's pw2nd_11v0 (1100 um^2, 0.89 ohm with
   the kit's rs_int): 4 stripes 7.01 x 39.23 um (perimeter 370 um), Magic
   type mvndiode with mvpsd taps (Magic writes hvi/hvntm itself; drc(full)
   0); it hides behind the tank, so no capacitance row grades it. Stripes add perimeter at the same capacitance (the current leaves
   a forward junction at its edge), at the price of more sidewall C per area.
   Lab 1's single squares (490 um^2 / 88.5 um, 289 / 68) would put 15-20 mA/um
   on the edge.
2. **Ground ring (Kojima).** h21 and fT are the same for all three layouts
   (Kojima Figs. 2, 3); U is 5 dB higher and fmax 20 GHz higher for types A
   and C than B (Figs. 4, 5), NFmin 0.5 dB lower and Ga 1 dB higher for A
   (Fig. 6). Mechanism: the substrate resistance between the body under the
   outermost source and the nearest ground is in the device's output and
   input networks (a lossy path from drain/source junctions to ground); a
   ring 0.4 um away shorts most of it. fT is the current gain with the output
   AC-shorted, which the substrate network does not enter; U and fmax need
   the output port's loss, NFmin the thermal noise of that resistance.
3. **Inductor ring (Kojima Table 1).** L: none 1.7 nH, closed 1.4, cut at
   20 um 1.5, cut at 2 um 1.5; Q 3.7, 2.3, 3.3, 3.4. A closed ring carries an
   induced current opposite to the spiral's (lower L, the ring's loss lowers
   Q); the cut stops the loop current. Even with a cut any ring lowered L by
   12 % (1.7 -> 1.5 nH), which in a tank tuned with the ring-less L moves f0
   by sqrt(1.7/1.5) - 1 = +6.5 %: outside the +/-5 % `tank_f0` band. The
   course's spiral model (lib/silt/spiral.tcl) has no ring: the extracted f0
   here does not include that shift, which would come on top of the figures
   below. Kojima's spiral (145 um, 3.75 turns, 15 um track) is not ours: the
   -12 % is an order of magnitude to check against, not a correction.
4. **The gap.** 2 and 20 um are the two gaps Kojima measured (Table 1 types
   D and C); between them L and Q did not change. The paper supports
   "between the two measured points the gap does not matter", not a band
   with 20 um as a physical limit: nothing was measured above 20 um, and
   Kojima's conclusion "2 um - 20 um ... is necessary" states the tested range
   as a requirement. A reason for the upper limit that stands on its own:
   the measured range bounds the claim (no data above 20 um), and a larger
   gap costs cell area (`area` row). The row's name and limit stay; its
   reason in spec/spec.tsv can say this.
5. **Re-tuning.** The extracted cell adds C at NT that lab 4's schematic
   does not have (the pw2dn pocket junction is larger in the drawn pocket
   than lab 4's 21 x 21 um estimate, plus wiring). f0 falls; the MIM shrinks.
   Below 2.7 GHz the parallel tank is **capacitive** at 2.7 GHz; the
   Dn1-tank series resonance (below f0) moves further from 2.7 GHz, so the
   loss at 2.7 GHz falls, and rises just below 2.7 GHz (lab 4 key, section
   1). Choosing f0 low buys the graded point and costs the lower band edge.
6. **Pulse.** ND/NS cross Dn1 (rs = 981/area), the spiral (R_ac in its
   model), the clamp (ND) and the metal between them; the wiring R is added
   to the extracted netlist by square counting (flow.tcl wire_r).

## MIM re-centring of the reference (as first measured, diodes as shipped)

Extracted cell with the DNW junctions, diodes as shipped (rs ~ 0); the
figures recorded in the lab-5 handout at commit f41e8f8, not re-run here:

| MIM (um) | f0 tt / ss / ff (GHz) | S21 loss tt / ss / ff (dB) | NF added tt / ss / ff (dB) |
|---|---|---|---|
| 23.5 | 2.601 / 2.552 / 2.652 | 0.433 / 0.435 / 0.462 | 0.216 / 0.177 / 0.281 |
| 22.5 (chosen) | 2.666 / 2.617 / 2.719 | 0.538 / 0.492 / 0.672 | 0.347 / 0.263 / 0.502 |
| 22 | 2.700 / 2.650 / 2.753 | 0.634 / 0.541 / 0.869 | 0.453 / 0.329 / 0.690 |
| 21 | 2.769 / 2.718 / 2.823 | 1.029 / 0.760 / 1.461 | 0.772 / 0.525 / 1.098 |

The loss at 2.7 GHz falls as f0 moves below 2.7 GHz for the reason of
answer 5 (the tank is capacitive there), not because the tank is inductive.

## Reference figures (Dn1 pw2nd_11v0 1100 um^2, kit rs on, wiring R in the netlist)

`SILT_JOBS=2 bin/silt ref 5`, ~67 s wall on the shared machine (load 4-5).
Tank MIM 12.5 x 40 um beside Dn1: the DNW pocket holds Dn1's tap ring and the
MIM only (its bars lie outside), because the pocket's p-well/DNW junction
(2683 um^2 here; 3922 um^2 with the bars inside) is tank C with a wide corner
spread (with 3922 um^2 f0 spanned 2.71-3.01 GHz over ss-ff).

| corner | f0 (GHz) | S21 loss (dB) | NF added (dB) | PD (V) | PS (V) | ND (V) | NS (V) |
|---|---|---|---|---|---|---|---|
| tt | 2.671 | 0.998 FAIL | 0.777 | 2.92 | 4.69 | 6.59 FAIL | 4.86 |
| ss | 2.586 | 0.957 FAIL | 0.638 | 2.92 | 4.75 | 6.75 FAIL | 4.89 |
| ff | 2.766 | 1.102 FAIL | 1.073 FAIL | 2.92 | 4.58 | 6.48 FAIL | 4.83 |

Layout rows: area 0.4889 mm2, DRC 0, LVS match (sizes), dnw_dn1 5.9 um,
diode density 6.39 mA/um, esd_metal 0.921. ND: lab 4's 20000 um lvt clamp
with its 1000 um driver, put into the extracted netlist by hand, gave
6.38 / 6.44 / 6.26 V (before the pulse bench's 10 pF rail capacitance): the clamp is not what holds ND up; the wiring (VDD pin
to clamp 0.39 ohm, spiral p2 to clamp 0.45 ohm) and the spiral's 1.12 ohm are.
Drawn, that clamp (25 rows per column instead of 10) would add 127 um of
height: +0.09 mm2, a 0.58 mm2 tile against the 0.5 mm2 row.

## Test cases (tests/cases/lab5; the reference with edits)

| case | edit | rows that FAIL |
|---|---|---|
| starter | `labs/lab5/starter` as given | layout checks, LVS; benches not run (PAD on no device) |
| broken | ring gap 25 um, cut 1 um, met3 sliver, MIM 16 um | DRC, area, gap, cut, f0, loss (tt), NF added (ss) |
| spiral_short | schematic names 2.5 turns, layout draws 1.5 | LVS |
| clamp_small | big clamp nfet 400 um instead of 8000 um | PS, ND (NS does not cross the clamp: 4.98 V) |
| tank_small | tank MIM 4 x 40 um instead of 12.5 x 40 (ss) | f0, loss, NF added |
| spiral_narrow | tank spiral 2.5 turns, 10 um track, 300 um | ND, NS, f0 |

## Known limits of the flow

- klayout-pex on the full cell exited 1 after 513 s (its own LVS reported
  "Netlists don't match", then its 2.5D engine spent over 5 min on the
  clamp's contacts); it runs on the spiral subcell only (`-pex 1`).
- `extresist` crashes in this Magic build: no series R from extraction.
- Pulse bench tolerances (abstol 1 uA, vntol 10 uV) are in the header of
  `bench/cell_pulse.spice`; the ND peak sits on a ringing edge and moved by
  ~0.2 V between runs and tolerances.
