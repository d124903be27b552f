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

## Diode sizes (lab 5's own, to be reconciled with lab 1)

Capacitance at 0.6 V reverse bias, tt, from an ngspice `.ac` of the kit
models with area-only and perimeter-only devices: pd2nw 0.592 fF/um2 +
0.083 fF/um; pw2nd 1.037 fF/um2 + 0.036 fF/um. Four stripes each: Dp1
4 x 6 x 20 um (480 um2, 208 um: ~301 fF), Dn1 4 x 4.2 x 17 um (285.6 um2,
169.6 um: ~302 fF).

## Issue 8 results (2026-12-16, measured)

Tank re-centred on the EXTRACTED netlist (with the DNW junctions): tank
MIM 23.9 -> 18.6 um. MIM sweep (extracted f0 tt/ss/ff GHz): 16: 2.877/2.809/2.951;
18: 2.725/2.664/2.791 (ff S21 loss 0.92 dB, fails); 18.6: chosen; 19.2: 2.624/2.565/2.687.

`bin/silt ref 5` (load average 10-25 from other jobs on the machine):

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| tank_f0 (GHz) | 2.674 (-1.0 %) | 2.614 | 2.738 | 2.565..2.835 |
| s21_loss_tank (dB) | 0.552 | 0.502 | 0.680 | <= 0.8 |
| nf_added_tank (dB) | 0.373 | 0.291 | 0.521 | <= 0.8 |
| pad_v_* | timed out (300 s) | timed out | timed out | <= 5 V |

Layout rows (flow, tt): drc_errors 0, lvs_fail 0, area 0.2809 mm2, ring_dist
0.4 um, spiral_gap 9.7 um, spiral_cut 4 um, dnw_dn1 5.3 um, diode_density
7.84 mA/um: all PASS. Flow (layout, DRC, LVS, extraction, junctions,
checks): 8 s. Whole `silt ref 5`: 10 min 11 s wall, of which the pulse
benches are the rest (they hit the 300 s bench timeout).

Pulse bench: it no longer stops ("Timestep too small" at the pulse's fall
corner: the kit diodes have no effective series R, and a forward diode into
an ideal 0 V source fails the same way in a 3-line deck; 1 mohm rails as in
lab 4 fix it, see the bench header). It is slow: in the flat top ngspice
holds ~3 ps steps (the tank rings at numerical-noise level), ~3 ms per
point, so the four modes need more than 300 s per corner. Open.
