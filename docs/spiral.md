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
* Sim-view subckt: `L1` (the only ideal element besides the skin section's `L2`),
  `R1 ... sky130_fd_pr__res_generic_m5 w=W l=Leff` with Leff chosen so that the kit's
  simulated model (rsh 0.0275, dw from `libs.tech/combined/continuous/parameters_res_nom.spice`,
  `models_resistors.spice`) gives the model's **R_dc**, then a skin-effect section
  `R4 || L2` with wL2 = 2 R4 at f: Z = 0.8 R4 + j0.4 R4 at f, 0 at DC. R4 =
  (R_ac - R_dc)/0.8 and L1 = L - 0.4 R4/w, so Z(f) = R_ac + jwL exactly while a
  100 ns ESD pulse (L2/R4 = 118 ps) sees R_dc. (Before, R_ac was used at DC: the
  tank spiral of lab 4 showed 1.53 ohm to the pulse instead of 1.12, +0.55 V on NS/ND.)
* Substrate: each half of C_sub goes to `sub` through Rsub = tau/C (`C1 p1 s1`,
  `R2 s1 sub`; `C2 p2 s2`, `R3 s2 sub`), see "Substrate loss" below.
* LVS view: `R1 p1 p2 sky130_fd_pr__res_generic_m5 w=W l=<drawn rm5 length>`.
* Q = -Im(Y11)/Re(Y11) and f_SR from Im(Y11) = 0, p2 and sub grounded; the ngspice bench
  (`flow::bench`) reproduces both (test 3.3).

## Substrate loss

The kit publishes no substrate resistivity (none in `libs.tech`, the Magic or KLayout
tech files). It does publish three spiral models,
`libs.ref/sky130_fd_pr/spice/sky130_fd_pr__ind_{03_90,05_125,05_220}.model.spice`, each
with a shunt C from the winding in series with an R to `sub` (Yue and Wong, IEEE JSSC
33(5), 1998: Cox in series with Rsi). Both scale with the area under the winding
(Cox ~ A, Rsi ~ 1/A), so their product tau = Rsi*Cox is a constant of the process,
independent of the drawn geometry. `::silt::spiral::kit` reads the three pairs:

| kit model | C (fF) | R to sub (ohm) | tau |
|---|---|---|---|
| ind_05_125 | 357 | 3670 | 1.31 ns |
| ind_05_220 | 223.7 | 5358 | 1.20 ns |
| ind_03_90 | 53.8 | 21.56 | 1.16 ps |

and takes the median, **tau = 1.20 ns** (ind_03_90 is 1000x off the other two, most
likely a unit slip in that card; the median keeps one outlier from setting it). Our
model then gives Rsub = tau / (C_sub/2) per port from the drawn geometry's own C_sub:
2258 ohm for the lab-4 tank spiral (530.8 fF a side), 8.7 kohm for the 4.5-turn
`spiral_n4p5_w10_s2_d232` (138 fF a side). At 2.7 GHz w*tau = 20: the substrate branch is mostly a
conductance C/tau (0.44 mS a side for the tank spiral) and only 1/(1+(w tau)^2) = 1/410
of C_sub is still seen as capacitance. The one-port Q of the tank spiral goes from
10.49 (C straight to ground) to 11.85; the 4.5-turn spiral from 5.31 to 6.53, f_SR
4.98 -> 11.2 GHz (its 277 fF of C_sub no longer loads it). Q = wL/R_ac (the Q that
sets a tank's Rp) is unchanged: 15.35 and 7.57.

The worst case for a series R-C shunt is R = 1/(wC), where the branch conductance
peaks at wC/2 (the issue's 20 ohm example sits below it). For the tank spiral that is
R = 111 ohm (tau = 59 ps).

Effect on lab 4 (tt, `bin/silt ref 4` benches on the reference netlist with only
the spiral's Rsub changed):

| spiral substrate | tank_f0 (GHz) | s21_loss_tank (dB) | nf_added_tank (dB) |
|---|---|---|---|
| C straight to ground (tau = 0), new reference | 2.423 | 0.506 | 0.209 |
| **kit fit, tau = 1.20 ns (in force)** | **2.665** | **0.668** | **0.556** |
| worst case, tau = 59 ps (R = 1/wC) | 2.526 | 0.911 | 0.669 |
| old lab-4 reference (MIM 27.8 um, Dn1 289 um^2), tau = 0 | 2.699 | 0.552 | 0.459 |
| old lab-4 reference, tau = 1.20 ns | 3.042 | 1.173 | 0.736 |

The substrate R does two things to the tank: it removes most of the spiral's
530 fF from the tank capacitance (f0 +12.7 % on the old reference, which is why the
reference MIM was re-sized), and it adds a shunt conductance of ~0.44 mS at the tank
node, which takes the tank's Rp = (wL)^2/R_ac = 361 ohm down to 312 ohm. The
old reference, left untuned, would fail tank_f0, loss and NF.

Lab 2's LNA spirals get the same model: Lg's 761 fF, Ld's 650 fF and Ls's 268 fF of
C_sub are now mostly a conductance (Rsub 3.2, 3.7, 8.9 kohm a side); lab 2's reference measured S11 -9.91/-9.46 dB (tt/ss) and S21 9.63 dB
(tt) with it, against -10.60 / 12.39 dB with C_sub to ground (commit 6ac3d29; NF at ss
3.517 -> 3.188 dB): its match must be redone with the
substrate model (issue 13, point 2).

## Measured (this machine, `tclsh layout/spiral_flow.tcl`, `tests/spiral.test`)

Tank spiral `spiral_n4p5_w10_s2_d232` (4.5 turns, refs/000 Table I 5.88 nH row):
L 5.911 nH (Wheeler +1.1%, monomial -1.1%), R_dc 9.653 ohm, R_ac 13.25 ohm,
Q(2.7 GHz) 6.53 (ngspice 6.53) with the substrate R (5.31 with C_sub to ground),
f_SR 11.16 GHz (ngspice 11.25; 4.98 with C_sub to ground), DRC 0, LVS match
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
