# Milestone 1: the specification fixed by hand analysis

The brief's limits are confirmed or revised here, once, from hand analysis with
numbers simulated or computed on SKY130. After this document `spec/spec.tsv`
is fixed; a change needs a new issue. Equation, figure and table numbers refer
to the papers in `../shared/refs/` (INDEX.md there): "Ker" is
000_4d74b8b8fd5f03ee.txt, "Kojima" 001_…, "King" 002_….

Outcome in one line: **every brief limit is kept as written**; the pad-voltage
limit the brief left open is set to **5.0 V** for a stated pulse; six rows are
added (stability, two diode capacitances, clamp leakage, clamp false trigger,
and the supply row made measurable as headroom).

## 1. The input device: wT of nfet_01v8_lvt at the bias

Bench: `docs/milestone1/nfet_wt.spice` on the cell `tests/cases/framework/nfet`
(4 fingers x 2 um, L = 0.15 um), VDS = 0.6 V (the input device of a cascode at
1.2 V sees about half the supply). fT = gm / (2 pi Cgs): the wT = gm/Cgs that
Ker eq. (1) uses to set the real part of the input impedance. The last column,
gm / (2 pi Cgg), is printed by the bench alongside (`ft_cgg_ghz`) for
comparison only; an earlier version of this table used it under the fT
heading. Run by hand as docs/architecture.md section 2 shows (parameters VDS,
VGS); every row below is that bench's output (ngspice 45, sky130A).

| corner | VGS (V) | Id/W (uA/um) | gm/Id (1/V) | Cgs/W (fF/um) | fT = gm/(2 pi Cgs) (GHz) | gm/(2 pi Cgg) (GHz) |
|---|---|---|---|---|---|---|
| tt | 0.60 | 2.1 | 20.7 | 0.47 | 14.6 | 11.2 |
| tt | 0.65 | 5.5 | 18.3 | 0.51 | 31.7 | 24.9 |
| tt | 0.70 | 12.4 | 15.0 | 0.54 | 55.3 | 44.4 |
| tt | 0.80 | 38.3 | 8.9 | 0.58 | 93.5 | 77.3 |
| ss | 0.70 | 5.5 | 18.1 | 0.50 | 31.6 | 24.5 |
| ff | 0.70 | 27.5 | 11.2 | 0.58 | 84.0 | 70.9 |

Both are intrinsic figures: BSIM4's op-point `cgs`/`cgg` leave out the
overlap capacitances (`cgso = cgdo = 0.239 fF/um` in the kit's lvt model
cards), which at this bias add almost half again to Cgs and, through the
Miller effect on Cgd, more (labs/lab2/handout.md measures the difference on
the LNA: 0.45 pF intrinsic against 0.95 pF at the gate). The fT of a drawn
device is therefore well below both columns; the table ranks bias points, it
does not predict the matched LNA's wT.

Vth is 0.573 V (tt), 0.623 V (ss), 0.507 V (ff) at this size. The ss corner
moves the device by about 50 mV of overdrive: a fixed VGS bias would lose more
than half its current at ss, so the LNA must be biased by a current mirror
(its VGS follows Vth), not by a resistor divider.

Choice for the course: about 12 uA/um at tt (VGS near 0.70 V, gm/Id = 15,
intrinsic fT = gm/(2 pi Cgs) = 55 GHz), i.e. moderate inversion, the usual optimum of NF per mA.
With the 3 mA budget less ~0.3 mA for the bias mirror, Id = 2.5 mA gives
W = 2.5 mA / 12.4 uA/um = 200 um (fingers, e.g. 40 x 5 um), gm = 15 x 2.5 mA
= 37 mS, Cgs = 0.54 fF/um x 200 um = 107 fF.

## 2. Matching: Ker eq. (1) and the inductor it asks for

Ker eq. (1) sets the real part of the input impedance to wT Ls = Rs = 50 ohm
and the reactive part to zero at w0 with Lg + Ls resonating Cgs. At 2.7 GHz
(w0 = 1.696e10 rad/s):

- With Cgs = 107 fF alone, Lg + Ls = 1/(w0^2 Cgs) = 32.5 nH: far too large for
  a met5 spiral of useful Q (section 4). The device's own Cgs is too small at
  2.7 GHz for a practical Lg; this is the normal situation in a 130 nm-class
  process.
- An extra MIM capacitor Cex from gate to source raises the total to
  Ct = Cgs + Cex. With Lg + Ls = 10.5 nH, Ct = 1/(w0^2 x 10.5 nH) = 331 fF,
  so Cex = 224 fF. The effective wT becomes gm/Ct = 0.037/331 fF = 1.12e11
  rad/s (17.8 GHz), and eq. (1) gives Ls = 50/1.12e11 = 0.45 nH.
- The pad diodes (2 x 300 fF = 600 fF, |X| = 98 ohm at 2.7 GHz) shunt the pad
  ahead of Lg. They form, with Lg, an L-section; the match must be designed
  with them in place (the lab-2 benches put them in front of the LNA).

## 3. Expected S21 and NF (Ker eqs. (3) to (5))

Transconductance of the matched stage, eq. (3) with Z_ESD removed (infinite):
Gm = wT/(2 w0 Rs) = 1.12e11/(2 x 1.696e10 x 50) = 66 mS. A load tank of a
~3 nH met5 spiral with Q ~ 10 has Rp = Q w0 L ~ 510 ohm; in parallel with the
50 ohm port, 46 ohm. S21 = 2 Gm (Rp || 50) = 6.1, i.e. **15.7 dB** at tt.
At ss the mirror holds Id, so gm moves little (gm/Id at a fixed current
density changes by <20 % between corners in the table above); what ss costs is
Q of the diodes and spirals and a larger Cgs share: a few dB at most, against
7.7 dB of margin to 8 dB. **>= 12 dB at tt and
>= 8 dB at ss are reachable; both brief limits are kept.**

NF, eq. (5): the device term is 1 + gamma chi' gd0 Rs (w0/wT)^2. With
w0/wT = 0.152, gd0 ~ gm/0.85 = 43.5 mS and gamma chi' ~ 1, the term is 0.05
(0.2 dB). The series resistance of Lg dominates: Lg = 10 nH at Q = 10 has
R = w0 L / Q = 17 ohm, adding 10 log(1 + 17/50) = 1.3 dB. The diodes' series
resistance (kit model rs, ~1 ohm for 20 um squares) and the remaining ESD term
of eq. (5) add ~0.3 dB; the cascode and load ~0.3 dB. Expected NF with ESD:
**2.1 to 2.8 dB: the brief's 3.5 dB is kept**, with the warning that an Lg of
Q below ~7 would break it (the lab-2 handout shows the sensitivity).

Supply 1.2 V: the cascode stack (input device Vdsat ~0.12 V at 12 uA/um, the
cascode's Vdsat ~0.12 V) plus Ls's DC drop (<0.02 V) and the load spiral's DC
drop (~0.01 V) leaves ~0.9 V to share between two VDS: it fits. To make the
brief's "supply 1.2 V" a row that can fail, it is graded as the smallest
Vds - Vdsat of the two devices at VDD = 1.2 V, >= 50 mV.

Current <= 3 mA: kept (2.5 mA in the core plus the mirror).

## 4. Q of a met5 spiral

Sheet resistance of met5: 27.5 mohm/sq nominal, 23-32 mohm/sq over corners
(`$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_*.spice`,
`sw_sky130_fd_pr__res_generic_m5_rs`, used by `models_resistors.spice`'s
res_generic_m5). A 10 nH spiral of 15 um track is ~4 mm long: 270 squares,
7.4 ohm DC. Met5 is ~1.26 um thick and aluminium's skin depth at 2.7 GHz is
~1.6 um, so skin effect raises R by only ~10-20 %; current crowding in inner
turns adds more. DC Q = w0 L / R = 23; expected at 2.7 GHz with substrate
loss: **Q ~ 10-15**. The spiral issue computes this from the drawn geometry.

## 5. The tank (Ker Fig. 3, Table I)

The tank sits between Dn1's anode and VSS, isolated in deep n-well. Its
parallel resonance is set by the capacitance from the tank node to AC ground
alone: the MIM, the spiral's own capacitance and the isolated p-well / deep
n-well junction. Dn1 is not part of it: Dn1's 300 fF sits in series between
the pad and the tank, so it cannot change the frequency at which the tank's
own susceptance is zero. What Dn1 does set is a second resonance, the series
resonance of Dn1 with the tank, which falls below the tank's f0 where the
tank is inductive; at that frequency the pad sees only the tank's and Dn1's
series loss (lab 4, bench `tank_f0`, measure `fs_ghz`).

The Ker paper's choice for 2 kV HBM is 4.5 turns (5.88 nH, Ker conclusion
and Table II); with 5.9 nH, C = 1/(w0^2 L) = 589 fF in total at the tank
node, of which the spiral's parasitics (~50-100 fF for a 200 um spiral) and
the well junction come first: MIM ~450-500 fF (cap_mim_m3_1 ~2 fF/um^2: about
16 x 16 um). The tank's DC resistance is in the ESD path of the NS and ND
modes (section 7).

## 6. The RC-triggered clamp

The trigger must fire on an ESD edge (10 ns rise, section 7) and stay off on a
supply ramp of 10 us or slower. With RC = 1 us: the 10 ns edge is 100 times
faster than RC, so the trigger node follows VDD and the clamp's gate is driven
for the whole 100 ns pulse (the RC holds it for ~1 us); the 10 us ramp is 10
times slower, so the RC node lags VDD by only VDD x RC/t_ramp = 0.12 V, below
the inverter threshold. RC = 1 us, e.g. 500 kohm (xhigh_po) with 2 pF (MIM).

## 7. The four-mode pulse and the pad-voltage limit

Pulse (all modes, in simulation only): a trapezoid current into the pad,
**1.33 A peak, 10 ns rise, 100 ns flat, 10 ns fall** (TLP-like). 1.33 A is
the peak current of a 2 kV HBM discharge through the model's 1.5 kohm; the
paper's target is 2 kV HBM (Ker conclusion, Table II). No ESD level is
claimed: the kit's models have no snapback, no thermal failure, and the
diodes' bv only; the bench shows the voltage the LNA's gate would see if every
device survived.

Modes: PD (+pulse, VDD grounded), PS (+, VSS grounded), ND (-, VDD
grounded), NS (-, VSS grounded); the other rail is left floating (10 Mohm to
ground in the bench), as in the four-mode test the paper cites.

Limit: the LNA input is the gate of a nfet_01v8_lvt whose oxide is 4.148 nm
(`toxe` in the kit's nfet_01v8_lvt model cards). 12 MV/cm across 4.148 nm is
4.98 V: **|V_pad| <= 5.0 V in every mode**. 12 MV/cm is a DC (long-time)
breakdown field of thin oxide. Oxide breakdown is time-dependent: the shorter
the stress, the higher the field the oxide withstands, so under a 100 ns
pulse the oxide's breakdown voltage lies above 5.0 V. The limit is therefore
conservative for this pulse, with an unstated margin (no pulsed-oxide data
for sky130 is used here); it is kept as set. The diodes themselves (05v5 devices) do
not limit below that in forward conduction. Current density width of the
diodes (lab 5's layout check): 1.33 A through one 300 fF diode of ~24 um
side = ~14 mA per um of perimeter edge; the lab-5 check holds it at the drawn
perimeter.

Hand estimate of the PS mode: Dp1 forward ~0.9 V + 1.33 A x (diode rs ~1 ohm)
+ clamp VDS at 1.33 A. A clamp of ~2000 um nfet_01v8 with its gate at ~VDD
carries 1.33 A at VDS ~1.5-2 V: pad ~3.5-4.2 V, below 5.0 V. NS/ND with the
tank add 1.33 A x R_DC(spiral): a 5.9 nH spiral of ~5 ohm adds ~6.6 V, which
**breaks the 5.0 V limit unless the tank's spiral is wide**. That is exactly
the paper's Table II trend (more turns, lower robustness), and lab 4 must show
it with numbers, not hide it.

## 8. How "S21 loss" and "NF added by the ESD network" are measured

We follow the paper's two-port method (Ker Fig. 4, Figs. 5-8): the ESD network
alone is a two-port between two 50-ohm ports at the pad (port 1 the pad, port
2 the same node continued to the LNA side through a zero-length through);
VDD and VSS are AC ground.

- `s21_loss_db` = -20 log10 |S21| of that two-port at 2.7 GHz (ngspice `.sp`).
- `nf_added_db` = NF of that two-port at 2.7 GHz from ngspice `.sp` with noise
  on (for a passive network at 290 K this equals its available-gain loss,
  which the bench also prints as a check).

Noise figures in SILT are IEEE noise figures, with the source at T0 = 290 K.
ngspice's `.sp` NF takes the source at the circuit temperature (27 C) and is
already in dB; the benches convert: F(290 K) = 1 + (F(27 C) - 1) x 300.15/290
(+0.07 to +0.09 dB on the LNA; labs/lab2/noise_budget.md checks `.sp` against
`.noise` to 4-5 digits).

Both with the tank (labs 4, 5; limit 0.8 dB each) and the diodes-only network
(lab 1's Fig. 1, printed for comparison: the paper measured 1.05 dB loss
without the tank, Ker Fig. 5).

## 9. The rows, fixed

`bin/silt spec` prints the table. Brief rows: supply (as headroom), current,
S11, S21 tt, S21 ss, NF with ESD, S21 loss with tank, NF added with tank, tank
f0 after extraction (+/-5 % of 2.7 GHz), pad voltage (four rows, 5.0 V), tile
area. Added: mu (stability), cd_p, cd_n (300 fF +/-10 % at tt: the kit moves junction capacitance by +14.8/-16.3 % at ss/ff, which is process, not design), clamp leakage
(10 uA), clamp false trigger (1 mA on a 10 us ramp).

## 10. What later work found against this analysis (no limit changed)

- The kit's pad-diode models, as shipped, give an effective series resistance
  of ~1e-12 ohm (`rs` scaled by an area typed in um^2), not the ~1 ohm assumed
  in sections 3 and 7. The grader now gives every pad diode its intended
  rs_int (600 ohm um^2 for pd2nw, 981 ohm um^2 for pw2nd; lib/silt/kit.tcl):
  1.22 ohm for a 490 um^2 Dp1 and 3.39 ohm for a 289 um^2 Dn1, the order of
  magnitude sections 3 and 7 assumed (`SILT_KIT_AS_SHIPPED=1` shows the
  as-shipped figures).
- Section 1's fT column was first computed with Cgg; it is now gm/(2 pi Cgs)
  (55.3 GHz at tt, 0.70 V, against 44.4 GHz with Cgg). No limit depends on it:
  sections 2 and 3 work from gm and Cgs directly. Section 5 no longer puts
  Dn1 in the tank's resonance, and section 7 states that 12 MV/cm is a DC
  field, which makes 5.0 V conservative for a 100 ns pulse. No limit changed.
- Met5 spirals reach a series Q of ~13 at 2.7 GHz only with 30 um tracks
  (labs/lab2/handout.md, docs/spiral.md), so the Lg of section 2 was realised
  as a 3.5 nH spiral with the pad diodes taking part in the match; the lab-2
  reference meets NF <= 3.5 dB with 0.015 dB to spare at ss (T0 = 290 K).
- The paper-like narrow tank spiral (4.5 turns, 10 um) drops 12-13 V across its
  own resistance in the NS/ND modes (labs/lab4/handout.md): section 7's warning
  held; the lab-4 reference uses a 60 um, 1.5-turn spiral to stay below 5.0 V.
