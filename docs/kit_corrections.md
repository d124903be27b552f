# Kit corrections

The grader simulates the kit's models as the kit intends. Where a model file
contradicts itself, the correction is applied in one place
(`lib/silt/kit.tcl`), to every bench deck (`::silt::bench::prepare`) and every
netlist of a graded cell (`::silt::lab::grade`), and `SILT_KIT_AS_SHIPPED=1`
turns it off to show the as-shipped figure. All figures in the course are
with the correction unless they say "as shipped".

## 1. Pad-diode series resistance (`rs_int`)

### The evidence

File: `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice`
(the file `combined/sky130.lib.spice` loads for every corner).

| line | text | what it says |
|---|---|---|
| 610-612 | `.subckt sky130_fd_pr__diode_pw2nd_05v5 a c` ... `.param rs_int = {981*1e-12}` | the series resistance law of the N+/p-well diode |
| 614 | `Dsky130_fd_pr__diode_pw2nd_05v5 a c ndiode area = {area} pj = {perim}` | the instance area goes to the diode as given |
| 627 | `+ cj = {sw_nsd_pw_cj*1e-12}` | `sw_nsd_pw_cj` = 1.35e-3 F/m^2 (parameters_fet_tt.spice:23) times 1e-12: F per um^2 |
| 643 | `+ rs = {rs_int}` | rs = 981e-12 |
| 644 | `+ ik = {1.3e-009/1e-12}` | the area-scaled current, per um^2 |
| 1108-1110 | `.subckt sky130_fd_pr__diode_pd2nw_05v5` ... `.param rs_int = {600*1e-12}` | the same for the P+/n-well diode |
| 1126, 1142 | `+ cj = {sw_psd_nw_cj*1e-12}`, `+ rs = {rs_int}` | same pattern |
| 686-688, 1187 | `sky130_fd_pr__diode_pw2nd_11v0` / `pd2nw_11v0`: `.param rs_int = {981*1e-12}` / `{600*1e-12}` | the 11 V junctions carry the same line |
| 419-422 | `.subckt sky130_fd_pr__diode_pw2nd_05v5_esd c0 c1` / `xd1 a1 c1 sky130_fd_pr__diode_pw2nd_05v5 area = {area*1.54} perim = {perim} rs_int = {0*1e-12}` / `Rsky130_fd_pr__diode_pw2nd_05v5_esd c0 a1 r = 1.1101` | the kit's own ESD diode: internal rs set to 0 and an explicit 1.1101 ohm in series |
| 913-916 | `sky130_fd_pr__diode_pd2nw_05v5_esd`: the same, `r = 1.1101` | |

### The unit argument

ngspice scales a diode's area-proportional parameters by the instance `area`:
cj and js multiply by it, **rs divides by it** (rs_eff = rs / area). The
capacitance comes out right only with `area` in um^2 (toolchain note: 20x20 um
gives ~304 fF with `area=400`; `area=4e-10` would give 1e-12 of that), and the
model file is written for that: every area-proportional parameter carries a
`*1e-12` (cj in F/um^2, line 627) or `/1e-12` (ik, line 644) that converts a
per-m^2 figure to per-um^2. For a parameter that *multiplies* by area the
conversion is *1e-12; rs *divides* by area, so the same conversion is /1e-12
(ohm*m^2 -> ohm*um^2 is x1e12). The file applies *1e-12 to rs as well: a
600 ohm*um^2 law becomes 600e-12 "ohm*um^2", and a 490 um^2 Dp1 simulates with
1.2e-12 ohm instead of 1.22 ohm. Read as ohm*um^2, `rs_int` gives 1.22 ohm for
Dp1 (600/490) and 3.4 ohm for a 289 um^2 Dn1 (981/289), the usual size of the
spreading resistance of a 20 um junction. The kit's own ESD wrappers (lines
419-422, 913-916) support this reading: they switch the internal law off and
add **1.1101 ohm**, exactly the order that 600 ohm*um^2 gives for the wrapper's
typical area (600/540 um^2 = 1.11 ohm), and 12 orders of magnitude above what
the as-shipped law gives. `showmod` confirms what ngspice uses: rs = 6e-10 for
a pd2nw instance before the division by area; with the instance override
`rs_int=600` a 480 um^2 diode measured 1.251 ohm (toolchain note).

### The correction

`lib/silt/kit.tcl` appends `rs_int=600` (pd2nw_05v5, pd2nw_11v0) or
`rs_int=981` (pw2nd_05v5, pw2nd_11v0) to every X instance of those models in
every deck and DUT netlist, unless the instance sets `rs_int` itself. With
`SILT_KIT_AS_SHIPPED=1` it leaves the instances alone and gives each deck the
tolerances the as-shipped ~1e-12 ohm needs (`.option abstol=1e-4 vntol=1e-4`:
with default tolerances a 130 ns pulse crawled past the 300 s bench timeout).

Not corrected: the parasitic DNW junctions (`model__parasitic__diode_pw2dn`,
`ps2dn`) carry `rs = {900*1e-12}` in the `.model` card itself (lines 148, 224,
301), with no `rs_int` to override; they conduct only in the lab-4 tank's
pocket, where their series R is not in an ESD path.

## 2. Measured: as shipped and corrected

`bin/silt ref N` with and without `SILT_KIT_AS_SHIPPED=1`, ngspice 45, 1.33 A
100 ns pulse, pad at 0.6 V for the RF figures; 8 shared cores, load 5-12.

### The references as they were (before this redesign)

Lab 1: Dp1 pd2nw_05v5 495 um^2, Dn1 pw2nd_05v5 288 um^2 (300 fF each), clamp
2000 um nfet_01v8. Lab 4: Dp1 490 um^2, Dn1 289 um^2 behind the
spiral_n1p5_w60_s2_d450 tank (the spiral model then had no substrate R).

| lab | row | as shipped tt / ss / ff | corrected tt / ss / ff |
|---|---|---|---|
| 1 | pad_v_pd (V) | 1.088 / 1.088 / 1.088 | 2.700 / 2.700 / 2.701 |
| 1 | pad_v_ps (V) | 3.855 / 4.058 / 3.552 | 4.869 / 4.971 / 4.665 |
| 1 | pad_v_nd (V) | 3.715 / 3.919 / 3.174 | **7.650 / 7.752 / 7.446** |
| 1 | pad_v_ns (V) | 0.951 / 0.951 / 0.951 | **5.483 / 5.482 / 5.484** |
| 4 | pad_v_pd (V) | 1.089 / 1.089 / 1.089 | 2.718 / 2.718 / 2.718 |
| 4 | pad_v_ps (V) | 2.623 / 2.749 / 2.467 | 3.903 / 3.961 / 3.801 |
| 4 | pad_v_nd (V) | 4.361 / 4.425 / 4.252 | **8.868 / 8.938 / 8.777** |
| 4 | pad_v_ns (V) | 3.183 / 3.187 / 3.195 | **7.68 (tt, whole pulse)**; the grade said 6.137 / 6.207 / 6.022 |
| 4 | s21_loss_tank (dB) | 0.553 / 0.534 / 0.577 | 0.552 / 0.540 / 0.571 |
| 4 | nf_added_tank (dB) | 0.457 / 0.424 / 0.493 | 0.459 / 0.426 / 0.496 |
| 4 | tank_f0 (GHz) | 2.700 / 2.684 / 2.716 | 2.699 / 2.683 / 2.715 |

The lab-4 NS figures the grade printed (6.14 V at tt) came from a transient
that aborted ("timestep too small") partway through the pulse: the old bench
took the peak of the part that ran. The whole pulse gives 7.68 V at tt (flat
top 7.51 V = Dn1 5.48 V + 1.33 A x the spiral's 1.53 ohm). The benches now
print nan for a run that aborts.

The correction moves the pad voltages by volts and the RF figures by less
than 0.01 dB: at 2.7 GHz Dn1's 3.4 ohm is in series with its 196 ohm
reactance, a loss of order (R/X)^2.

### The references now (this redesign, with the correction)

| lab | row | as shipped tt / ss / ff | corrected tt / ss / ff | margin (worst) |
|---|---|---|---|---|
| 1 | pad_v_pd (V) | 1.089 / 1.089 / 1.089 | 2.701 / 2.701 / 2.701 | 46 % |
| 1 | pad_v_ps (V) | 2.846 / 2.994 / 2.648 | 3.562 / 3.610 / 3.511 | 28 % |
| 1 | pad_v_nd (V) | 2.620 / 2.754 / 2.417 | 4.719 / 4.768 / 4.668 | 4.6 % |
| 1 | pad_v_ns (V) | 0.838 / 0.838 / 0.838 | 3.859 / 3.859 / 3.859 | 23 % |
| 1 | cd_p / cd_n (fF, tt) | 300.4 / 314.6 | 300.4 / 314.5 | band 270..330 |
| 4 | pad_v_pd (V) | 1.089 / 1.089 / 1.089 | 2.718 / 2.718 / 2.718 | 46 % |
| 4 | pad_v_ps (V) | 2.539 / 2.684 / 2.411 | 3.717 / 3.779 / 3.647 | 24 % |
| 4 | pad_v_nd (V) | 3.496 / 3.573 / 3.434 | 4.665 / 4.736 / 4.627 | 5.3 % |
| 4 | pad_v_ns (V) | 2.488 / 2.511 / 2.507 | 3.696 / 3.687 / 3.677 | 26 % |
| 4 | s21_loss_tank (dB) | 0.657 / 0.639 / 0.727 | 0.668 / 0.647 / 0.743 | 7 % |
| 4 | nf_added_tank (dB) | 0.552 / 0.487 / 0.656 | 0.556 / 0.493 / 0.656 | 18 % |
| 4 | tank_f0 (GHz) | 2.666 / 2.622 / 2.712 | 2.665 / 2.621 / 2.711 | 2.2 % (ss) |

Every row of labs 1 and 4 passes at tt, ss and ff; spec/unmet.tsv lists none.
The pad voltages of labs 1 and 4 are measured from the unpowered state (every
node at 0 V, `tran ... uic`, since 2026-12-16; the bench headers say why):
against the earlier operating-point start they moved by at most 17 mV
corrected (lab 4 ND at tt, 4.682 -> 4.665 V, inside the bench's own
step-size spread: 4.68-4.70 V for tmax 50/10 ps, 4.686 V from either start at
2 ps) and 15 mV as shipped.

## 3. What the redesign does, and why (numbers for the handouts)

With an honest rs the ESD voltages are set by resistances, not junctions:

- **NS = Dn1 alone**: V = 0.95 V (junction at 1.33 A) + 1.33 A x 981/A_Dn1.
  With pw2nd_05v5 at the cd_n ceiling (330 fF, ~316 um^2) that is about 5.1 V: no
  size of that junction meets 5.0 V within the capacitance row, and in this
  model the series R depends on area only (rs/area; perimeter adds only
  cjsw, 0.036 fF/um), so fingers or stripes do not help the simulated figure
  (they do help the real spreading R and the current density per edge,
  which lab 5's layout checks). The kit's pw2nd_11v0 junction has
  0.85 fF/um^2 at 0 V against 1.35: at 314.5 fF it is 432 um^2 (20.8 um
  square), rs = 2.27 ohm, NS = 3.86 V.
- **ND = NS + the clamp**: the clamp's gate is driven from the same collapsed
  rail, so the clamp is a gate-to-drain-tied MOSFET: at 1.0 V gate = drain,
  nfet_01v8 L = 0.15 carries 0.085 mA/um, nfet_01v8_lvt 0.134 mA/um (tt; ss
  0.067 / 0.109). The 2000 um nfet_01v8 clamp dropped 2.17 V; 20000 um of lvt
  drops 0.86 V, with the inverter chain scaled so the rail never stalls
  below the lvt threshold (last stage 1200 um pfet). Leakage at ff 0.60 uA
  (row 10 uA, graded at 27 C), power-up ramp 8.3 uA (row 1 mA). Not graded
  but measured: at 125 C the leakage is 11.5 uA (tt) and 50 uA (ff), of which
  ~30 uA is the 1200 um driver pfet and ~13 uA the lvt clamp (the old 2000 um
  clamp: 6.6 uA at ff 125 C). A 32000 um regular-Vt clamp with a 600 um driver
  halves it (24.8 uA) for +0.04 V on ND (4.805 V at ss): the trade a PVT row
  on clamp_leak would have to settle.
- **Lab 4**: NS and ND also carry the spiral: 1.12 ohm DC (the sim view now
  uses R_dc for the pulse and R_ac at 2.7 GHz, docs/spiral.md) = 1.49 V at
  1.33 A. Dn1 is not graded by a capacitance row there (it hides behind the
  tank), so it is 1100 um^2 of pw2nd_11v0 (~770 fF, 0.89 ohm); its deep
  n-well pocket grows with it (p-well 1382 um^2, DNW 1695 um^2) and the MIM
  is retuned (30.6 x 30.6 um) for f0 2.62-2.71 GHz over ss-ff.
- Starter and handout figures (as shipped -> corrected), reference sizes:
  Dp1 495 um^2 1.22 ohm; Dn1 (05v5, 288 um^2) 3.41 ohm -> NS 5.48 V;
  Dn1 (11v0, 432 um^2) 2.27 ohm -> NS 3.86 V, ND 4.72 V (tt).
