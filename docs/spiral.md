# The SILT spiral inductor (issue 5)

One parameterised square spiral on met5 with a met4 underpass, three views from one
geometry (`::silt::spiral::geom` in `lib/silt/spiral.tcl`):

| view | where | what |
|---|---|---|
| model | `lib/silt/spiral.tcl` | `parse`, `name`, `figures NAME ?f?`, `subckt NAME ?-lvs? ?-f hz?` |
| layout | `layout/spiral_gen.tcl` (Magic) | track, rm5 over the track, two via4 landings, met4 underpass, p+ guard ring with cut |
| LVS | `lvs/spiral_setup.tcl` (netgen) | kit setup + res_generic_m5/m4 W and L at 1% |
| symbol | `lib/xschem/spiral.sym` | `type=subcircuit`, `spice_primitive=true`, `@spiceprefix@name @pinlist @model` |

Run: `tclsh layout/spiral_flow.tcl ?name? ?-nopex?` -> `build/spiral/<name>/summary.txt`
(`setup/pex.sh` first for the RC step). Tests: `tclsh tests/spiral.test`.

## Parameters

Name `spiral_n<turns>_w<w>_s<s>_d<dout>` (um, `p` = point), whole or half turns.
Layout-only: guard-ring gap `gr_gap` 10 um (refs/001 Table 1 range 2-20 um), cut
`gr_cut` 4 um in the top side (refs/001 Fig. 7 caption), ring width 1.2 um.
Half turns: p1 enters from the left, p2 leaves right. Whole turns: p1 enters from
below, p2 leaves left. Both ports are on met5 (the underpass comes back up through
a second via4 landing). Track width and space >= 1.6 um (met5.1/met5.2).

## Model (sim view)

* L: current-sheet expression (Mohan et al., IEEE JSSC 34(10), 1999), square
  coefficients; `din = dout - 2 n w - 2 (n-1) s`. Checked against modified Wheeler and
  the monomial fit of the same paper (tests 2.1-2.4: within 1.1% for the tank spiral).
* R_dc: met5 squares along the centre line (a corner square counts one square,
  as Magic does) at `resist (allm5)/metal5 29` mohm/sq, underpass at
  `resist (allm4)/metal4 47`, two via4 landings at `contact via4 380` mohm/cut, all from
  `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech` (extract style ngspice, nominal
  variant). Cut count from that file's `squares-grid` of VIA4.
* Skin effect at 2.7 GHz: rho = Rsh * t with t from the tech file's `render MET5 ... 1.26`;
  delta = 1.85 um for met5, R_ac/R_dc = t/(delta(1-exp(-t/delta))) (Yue and Wong 1998)
  = 1.379 (met5), 1.235 (met4). Proximity/current crowding is not modelled.
* C to substrate: tech file `defaultareacap` (6.32 aF/um2 met5) on the whole track,
  `defaultperimeter` (38.85 aF/um) on the exposed edges only (outer edge of the outer
  turn, inner edge of the inner turn, the leads): edges facing the next turn at
  s << 5.4 um height are taken as shielded. Half to each port.
* Port-to-port C: underpass overlap (`defaultoverlap allm5 .. allm4` 68.33 aF/um2, each
  crossing at full voltage) plus the turn-to-turn sidewall C (`defaultsidewall allm5
  155 0.5`, C = c len/(s+0.5)) divided by turns^2 (adjacent turns differ by ~V/turns).
* Sim-view subckt: `L1` (the only ideal element), `R1 ... sky130_fd_pr__res_generic_m5
  w=W l=Leff` with Leff chosen so that the kit's simulated model (rsh 0.0275, dw from
  `libs.tech/combined/continuous/parameters_res_nom.spice`, `models_resistors.spice`)
  gives the model's R_ac at f (default 2.7 GHz; so DC sees R_ac, conservative for the
  ESD pulse), and three C (parasitics, opened in the LVS view).
* LVS view: `R1 p1 p2 sky130_fd_pr__res_generic_m5 w=W l=<drawn rm5 length>`.
* Q = -Im(Y11)/Re(Y11) and f_SR from Im(Y11) = 0, p2 and sub grounded; the ngspice bench
  (`flow::bench`) reproduces both (test 3.3).

## Measured (this machine, `tclsh layout/spiral_flow.tcl`, `tests/spiral.test`)

Tank spiral `spiral_n4p5_w10_s2_d232` (4.5 turns, refs/000 Table I 5.88 nH row):
L 5.911 nH (Wheeler +1.1%, monomial -1.1%), R_dc 9.653 ohm, R_ac 13.25 ohm,
Q(2.7 GHz) 5.31 (ngspice 5.31), f_SR 4.98 GHz (ngspice 4.97), DRC 0, LVS match
(w=10, l=3194.2), kpex R 9.842 ohm (+2.0%).

Model vs klayout-pex 2.5D RC (kpex 0.6.12 from `setup/pex.sh`; run on a copy of the GDS
without the met5 resistor-ID layer 72/13, because with it kpex makes the track a
res_generic_m5 device and gives the track no capacitance: 2.1 fF at p1 measured):

| spiral | model R_dc | kpex R | diff | model C_sub | kpex C to ground+ring | diff | reason |
|---|---|---|---|---|---|---|---|
| n2p5_w8_s2_d100 | 3.041 | 3.142 | +3.3% | 74.0 | 83.6 | +13% | kpex counts terminal/landing squares and corner geometry its own way; fringe |
| n4p5_w10_s2_d232 | 9.653 | 9.842 | +2.0% | 276.5 | 334.1 | +21% | model takes inner edges as fully shielded |
| n7p5_w6_s2_d250 | 28.31 | 28.64 | +1.2% | 290.4 | 410.0 | +41% | narrow track (w=6), more edge per area: the shielding assumption fails |

kpex gives no turn-to-turn C inside one net, so the model's C_turn (34.3 fF for the tank
spiral) is not validated by extraction. Test 4.3.3 (C within 30%) FAILS for the
7.5-turn spiral; it is left failing, not re-tuned.

Kit cards as oracle (`libs.ref/sky130_fd_pr/spice/sky130_fd_pr__ind_*.model.spice`;
turns and inner diameter from the comments in `libs.tech/klayout/lvs/sky130.lvs`,
w, s, dout measured on `sky130_fd_pr__rf_test_coil1..3` in the kit GDS; the kit coils are
octagonal, met3 with met2 underpass, centre-tapped; card L = L1 + L2, the card has no
mutual term). Current-sheet L, nH:

| card | n | din | w | s | dout | card L | square (our model) | octagon coefficients |
|---|---|---|---|---|---|---|---|---|
| ind_03_90 | 3 | 90 | 7.5 | 2.5 | 145 | 1.521 | 1.881 (+23.7%) | 1.629 (+7.1%) |
| ind_05_125 | 5 | 125 | 10 | 5 | 265 | 5.790 | 7.132 (+23.2%) | 6.154 (+6.3%) |
| ind_05_220 | 5 | 220 | 12.5 | 2.5 | 365 | 9.920 | 12.692 (+27.9%) | 10.988 (+10.8%) |

With the right shape the expression lands 6-11% above the kit's cards (which include a
centre tap and no half-to-half coupling); the square model is for square spirals only.
Card R and C are not compared (met3 coils, other stack).

## Open points

* C_sub fringe model underestimates for narrow dense spirals (table above).
* Guard-ring effect on L (refs/001 Fig. 8) is not modelled.
* An xschem `spiral.sch` with lvs_ignore attributes was not made; the Tcl-written
  sim/LVS subckt pair is the interface.
