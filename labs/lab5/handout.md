# Lab 5: the input cell in layout

You lay out the whole input cell (Ker Fig. 3 network: pad diodes Dp1/Dn1,
the LC tank in deep n-well, the RC power clamp, plus the LNA input device)
in Magic from a Tcl script, and sign it off: full DRC, LVS, extraction and
re-simulation of the extracted netlist at tt, ss and ff.

## Files

| file | what |
|---|---|
| `ref/params.tcl` | sizes (a Tcl dict); each value says where it comes from |
| `ref/cell.tcl` | Magic script: `::lab5::draw` builds the cell from the params |
| `ref/input_cell.sch` | the LVS schematic, written by `ref/mksch.tcl` from the same params |
| `lvs_setup.tcl` | netgen setup: `lvs/spiral_setup.tcl` (kit setup, res_generic at 1 %) + the other metal resistors at 1 %, xhigh_po width property removed |
| `flow.tcl` | grader code: layout, DRC, LVS, extraction + DNW junctions, checks (`::lab5::run`, called by `bin/silt grade 5`) |
| `lab.tcl` | the lab for the grader (benches cell_f0/cell_sp/cell_pulse; layout rows from the flow; faults) |
| `bench/cell_*.spice` | benches on the EXTRACTED netlist (subckt `cell5`) |
| `starter/` | floorplan and placeholders (cell.tcl, params.tcl, input_cell.sch from mksch.tcl) |
| `lib/silt/layout.tcl` | generators (`::silt::layout::mag`, inside Magic) and the layout rule checks (`::silt::layout`, plain tclsh on a .mag) |

Grade: `bin/silt grade 5 DIR` (DIR holds cell.tcl, params.tcl,
input_cell.sch; the grader copies it). Flow alone: `tclsh labs/lab5/flow.tcl
-layout DIR` (`-fault NAME`, `-pex 1` for klayout-pex on the spiral subcell,
`-sim 1` to run the benches here too). Everything goes to `build/lab5/<run>/`; `summary.txt` holds one
`name = value` a line.

## Sign-off steps and how each is trusted

- **DRC**: a second Magic process loads the written `.mag` files and runs
  `drc(full)`. `drc.log` lists the cells loaded against the cells used by
  the `.mag` files: a DRC run whose subcells did not load still says 0, so
  a missing cell fails the step.
- **LVS**: netgen, layout (Magic `ext2spice lvs`) against the xschem LVS
  netlist. The spiral is not a black box: its LVS view (one
  `res_generic_m5` of the drawn rm5 W and L, `::silt::spiral::subckt -lvs`)
  is appended to the schematic netlist. The verdict needs "Circuits match
  uniquely" and no "Property errors were found".
  Diode area/perimeter: Magic writes um2 x 1e12 and um x 1e6 (the kit's
  extraction rule `a=area*1E12 p=perim*1E6`); ngspice's sky130 diodes and
  the schematic use um2 and um, so the layout netlist is scaled by 1e-12 and
  1e-6 before the comparison and before simulation.
- **Extraction**: Magic capacitance extraction (`extract do coupling`, no
  series R: `extresist` crashes in this Magic build). The spiral cell stays
  a subcircuit; for simulation its extracted definition (a res_generic_m5)
  is replaced by the project's spiral model (L, R at 2.7 GHz, its C), and
  the parent-level caps to the spiral's track are dropped (the model has
  them). Parallel identical fingers become one instance with `m=N` (exact).
  Series R of the spiral comes from its drawn rm5 `res_generic_m5` device
  (replaced by the spiral model's R for simulation); there is no Magic
  extresist here. klayout-pex (2.5D, RC) is a second opinion on the spiral
  subcell only (`-pex 1`, capped at 180 s; the spiral helper's
  `layout/spiral_flow.tcl` does the same). On the full cell it exited 1
  after 513 s: its own KLayout LVS reported "Netlists don't match", its 2.5D
  engine then spent over 5 min on the clamp's ~30000 contacts and stopped
  after warning that the pd2nw cathode terminal (on the well) has no
  conductor node (`build/lab5/ref/kpex.log`). Not fixed.
- **DNW junctions (flow step `junctions`)**: Magic's sky130 rules do not
  extract the isolated p-well / DNW junction nor the DNW / substrate
  junction. The flow measures them on the written `.mag`
  (`::silt::layout::dnw_junctions`: DNW rectangle; p-well = DNW minus its
  n-well ring) and adds them to the extracted cell as the kit's
  `model__parasitic__diode_pw2dn` (NT to VDD) and `..._ps2dn` (VSS to VDD),
  the two models lab 4's schematic uses (`junctions.txt`). Reference:
  pw2dn 1695 um2 / 173 um before the MIM re-centring; the n-well ring's
  outer overhang to substrate is not added.

## Layout rule checks (`::silt::layout`, each prints value, limit, PASS/FAIL)

| check | measured | limit | why |
|---|---|---|---|
| `ring_dist` | distance from the LNA device's outermost source diffusion to the nearest p+ tap, larger of the two source sides | <= 1.0 um | Kojima (refs/001) Fig. 1: types A/C with D = 0.4 um gain 5 dB in U and 20 GHz in fmax over type B at 50 um; nothing between was measured, so the limit keeps the ring within a few times the paper's 0.4 um |
| `spiral_gap` | gap between the spiral's met5 and the guard ring's inner edge, every side (leads excluded) | 2..20 um | Kojima Table 1 and its conclusion: 2-20 um keeps L and Q stable |
| `spiral_cut` | for each ring layer (p+ tap, li, met1) the largest gap along the ring; the smallest over layers | >= 2 um | Kojima Fig. 7: the cut (4 um there) stops the induced ring current; a loop closed in any layer would carry it |
| `dnw_dn1` | smallest distance from Dn1 (pw2nd) to the deep n-well edge | >= 1.37 um | kit values read from the Magic tech file: n-well overlap inside DNW 1.03 um (nwell.5a) plus n+ diode to n-well spacing 0.34 um |
| `dnw_tank_mim` | the tank MIM inside the DNW pocket | >= 0 um | the tank sits in the isolated pocket (Ker section III) |
| `diode_width_dp1/dn1` | 1.33 A / drawn junction perimeter | <= 10 mA/um | the milestone-1 pulse (section 7) puts all of 1.33 A through one diode; the kit models have no failure current, so the limit is a project choice: milestone 1 estimates ~14 mA/um for a single square 300 fF diode, and 10 mA/um asks for stripes (more perimeter at the same capacitance) with 30 % margin under that figure |

The spiral keeps its guard ring on the p-substrate, outside the DNW pocket:
Kojima's ring is "on pwell" (Fig. 7), and a DNW under it would float it
from the substrate it is meant to hold.

## Diode sizes (lab 5's own)

Capacitance at 0.6 V reverse bias, tt, from an ngspice `.ac` of the kit
models with area-only and perimeter-only devices: pd2nw 0.592 fF/um2 +
0.083 fF/um; pw2nd 1.037 fF/um2 + 0.036 fF/um. Four stripes each: Dp1
4 x 6 x 20 um (480 um2, 208 um: ~301 fF), Dn1 4 x 4.2 x 17 um (285.6 um2,
169.6 um: ~302 fF). Lab 1's reference uses single diodes of the same
capacitance (490 um2 / 88.5 um, 289 um2 / 68 um); the stripes here exist for the
`diode_width` row (1.33 A over the drawn perimeter <= 10 mA/um), which lab 1
does not grade.

## The reference (what it is made of)

| block | from | size |
|---|---|---|
| tank spiral | lab 4 `esd_tank.sch` L1 | spiral_n1p5_w60_s2_d450 (1.39 nH, R_dc 1.12 ohm, R_ac 1.53 ohm) |
| tank MIM | lab 4 C1 27.8 um, re-centred here | 22.5 x 22.5 um (see below) |
| clamp | lab 4 `clamp.sch` | R xhigh_po L 70, MIM 31.5 x 31.5, inverter p 400 / n 40 um, big nfet 8000 um (2 columns x 10 rows x 80 x 5 um) |
| LNA input device | lab 2 `lna.sch` M1 | nfet_01v8_lvt 70 x 10 um, L 0.15, ground ring 0.4 um from the outer sources |
| Dp1 / Dn1 | this lab | striped, ~300 fF each |

The floorplan was first drawn around a 300 um spiral; the lab-4 spiral is
450 um, so `cell.tcl` moves each region as one block (`::silt::layout::mag::base`)
by what the spiral needs on that side: the left column 76 um, rails 75 um
above and below, the right rail 105 um. The clamp's 8000 um device sits in two
columns of 10 rows so the bottom band does not grow. Cell 706.9 x 685.4 um = 0.4846 mm2.

Why the lab-4 spiral and not the first 300 um, 2.5-turn, 30 um one: on the
extracted cell with that spiral ND peaked at 6.94 V (tt, FAIL): the negative
pulse crosses the clamp and then the spiral's series R (R_ac 3.1 ohm in the
model, x 1.33 A = 4.1 V). Lab 4 reached the same conclusion on the schematic.

## Issue 8 results (2026-12-16, measured)

Tank MIM re-centred on the EXTRACTED netlist (with the DNW junctions; the
extracted cell adds C that lab 4's schematic does not have: the pw2dn pocket
junction is 1264 um2 here against 441 um2 in lab 4). Sweep (extracted, tt/ss/ff):

| MIM (um) | f0 (GHz) | S21 loss (dB) | NF added (dB) |
|---|---|---|---|
| 27.8 (lab 4) | 2.345 / 2.302 / 2.391 | 0.33 (tt) | 0.05 (tt) |
| 23.5 | 2.601 / 2.552 / 2.652 | 0.433 / 0.435 / 0.462 | 0.216 / 0.177 / 0.281 |
| 22.5 (chosen) | 2.666 / 2.617 / 2.719 | 0.538 / 0.492 / 0.672 | 0.347 / 0.263 / 0.502 |
| 22 | 2.700 / 2.650 / 2.753 | 0.634 / 0.541 / 0.869 (ff FAIL) | 0.453 / 0.329 / 0.690 |
| 21 | 2.769 / 2.718 / 2.823 | 1.029 / 0.760 / 1.461 | 0.772 / 0.525 / 1.098 |

The loss at 2.7 GHz falls as f0 moves below 2.7 GHz: below its resonance the
tank is inductive and cancels part of the diode capacitance. A tank tuned to
exactly 2.70 GHz fails the ff loss row; 22.5 um sits 1.3 % low at tt (inside
the +/-2 % target) and passes everything. f0 at ss is 3.1 % low (limit 5 %).

`bin/silt ref 5`: 29 passed, 0 failed, 41-45 s wall on 8 cores.

| row | tt | ss | ff | limit | worst margin |
|---|---|---|---|---|---|
| tank_f0 (GHz) | 2.666 (-1.3 %) | 2.617 | 2.719 | 2.565..2.835 | 0.052 GHz (ss) |
| s21_loss_tank (dB) | 0.538 | 0.492 | 0.672 | <= 0.8 | 0.13 dB (ff) |
| nf_added_tank (dB) | 0.347 | 0.263 | 0.502 | <= 0.8 | 0.30 dB (ff) |
| pad_v_pd (V) | 1.06 | 1.06 | 1.06 | <= 5 | 3.94 V |
| pad_v_ps (V) | 2.57 | 2.68 | 2.40 | <= 5 | 2.32 V (ss) |
| pad_v_nd (V) | 4.36 | 4.49 | 4.40 | <= 5 | 0.51 V (ss) |
| pad_v_ns (V) | 3.15 | 3.23 | 3.19 | <= 5 | 1.77 V (ss) |

Layout rows (flow): drc_errors 0 (log: every subcell loaded), LVS match without
property errors, area 0.4846 mm2, ring_dist 0.4 um, spiral_gap 9.7 um,
spiral_cut 4 um, dnw_dn1 5.3 um, diode density 7.84 mA/um (Dn1; Dp1 6.39).
Flow (layout, DRC, LVS, extraction, junctions, checks, PNG): 11.5 s.
Faults: `guard_ring_removed` fails ring_dist (and DRC, LVS), `dnw_removed`
fails lvs_fail and dnw_dn1; a schematic naming one turn more than the layout
draws (test case `spiral_short`) fails LVS.

Pulse bench: abstol 1 uA, vntol 10 uV (header of `bench/cell_pulse.spice`).
With the defaults ngspice held ~3 ps steps through the flat top and one
corner took more than 300 s; with abstol 100 uA the PD run with its VSS rail
floating on 10 Mohm lost convergence at ss (the rail's current is below that
tolerance). At 1e-6/1e-5 each corner takes 30-60 s. Numerical spread of the ND
peak (the ringing edge): 4.51 V at abstol 1e-4, 4.44 V at 1e-6, and 4.36-4.56 V
between runs at tt/ss; the 0.44 V margin covers it.

The PNG (`build/lab5/ref/input_cell.png`, in every flow run) shows a large
areaid.lowTapDensity (81/14) rectangle: Magic's GDS writer puts this
chip-level marker on every top cell (kit tech file: `bbox top`, shrunk by
250 um). It is not drawn by the project and plays no part in the Magic DRC
used here; a KLayout DRC of this GDS as a block would need it removed.

## Test cases (tests/cases/lab5, each the reference with edits in `case.tcl`)

| case | edit | rows that FAIL (measured) |
|---|---|---|
| starter | `labs/lab5/starter` as given | layout checks, LVS; benches not run (PAD on no device) |
| broken | ring gap 25 um, cut 1 um, 0.1 um met3 sliver, MIM 16 um | DRC 1, area 0.95 mm2, gap, cut, f0 3.12 GHz, loss 1.27 dB (tt), NF added 1.31 dB (ss) |
| spiral_short | schematic names 2.5 turns, layout draws 1.5 | LVS |
| clamp_small | big clamp nfet 400 um instead of 8000 um (layout and schematic) | PS 9.96 V, ND 12.2 V (tt) |
| spiral_narrow | tank spiral 2.5 turns, 10 um track, 300 um | ND 12.6 V, NS 13.4 V, f0 1.74 GHz (tt) |

An open Dp1 (the via stack from its plate to the PAD strap left out) was run
by hand: PD 14.9 V and PS 15.8 V at ff, but the transient (pad in Dn1's
reverse breakdown) runs past the 300 s bench timeout at tt and ss, so it is
not a test case. With the kit diodes' rs ~ 0 and no series R in the extraction,
PD is one forward drop (1.06 V) for any drawn Dp1.
