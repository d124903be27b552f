# Lab 1: the pad ESD network (Dp1, Dn1 and an RC-triggered power clamp)

## Goal

Protect the RF input pad with the prior-art network of Ker et al., Fig. 1: a
diode from the pad to VDD (Dp1), a diode from VSS to the pad (Dn1) and an
active power-rail clamp that lets both diodes work in forward bias in all four
stress modes. Size the diodes for the paper's capacitance, size the clamp so
that it fires on an ESD edge and not on a power-up, and find out what the
pad voltage is during the pulse.

## Papers

The course hands out its papers in its `refs/` folder (ask your instructor
where it is kept): "Ker" is `refs/000_4d74b8b8fd5f03ee.txt`. This lab uses
Ker Fig. 1, section I (the four stress modes) and the diode capacitance given
with Figs. 5 and 7 (300 fF per diode), the number you size for.

## What you derive

1. **Diode sizes.** The junction capacitance at reverse bias VR has the usual
   depletion form, an area term and a perimeter term:

       C = cj A / (1 + VR/pb)^mj  +  cjsw P / (1 + VR/php)^mjsw

   Read cj, mj, pb, cjsw, mjsw, php of `pdiode` and `ndiode` in
   `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice`
   (subcircuits `sky130_fd_pr__diode_pd2nw_05v5`, `..._pw2nd_05v5`, and the
   `..._11v0` junctions, which you may use too), the corner
   values `sw_psd_nw_cj`, `sw_nsd_pw_cj` in
   `continuous/parameters_fet_{tt,ss,ff}.spice` and their normalisation in
   `continuous/models_global.spice`. At the operating point (pad 0.6 V DC,
   VDD 1.2 V, so each diode is reverse biased by 0.6 V) find the square that
   gives 300 fF for each diode. In ngspice 45 `area` is in um^2 and `perim`
   in um (the model's `cj` is per um^2). Check: a 20 x 20 um pd2nw gives
   243 fF at 0.6 V.
2. **Corners.** By how much does each diode's capacitance move at ss and ff,
   and why can no size hold Dn1 within 300 fF +/- 10 % at all three corners?
   (This is why the capacitance rows are graded at tt.)
3. **The clamp's time constant.** The clamp must stay on for the whole pulse
   (10 ns rise, 100 ns flat top) and must not fire on a 0 to 1.2 V supply
   ramp of 10 us. From the lag of the RC node behind VDD on a ramp
   (tau x slope), bound tau from both sides and choose it. Then size R1
   (`res_xhigh_po`), C1 (`cap_mim_m3_1`), three inverters and the clamp NMOS
   Mc (`nfet_01v8`, in fingers: `W` is the total width of one instance, `nf`
   the fingers, `mult` the parallel instances) so that Mc carries 1.33 A at a
   pad voltage under the limit. How fast must the last inverter charge Mc's
   gate?
4. **The pad voltage by hand.** For each mode (table below) write the current
   path and estimate the peak pad voltage: diode forward drop, the diode's
   series resistance rs = rs_int / area (the grader uses rs_int = 600 ohm um^2
   for pd2nw and 981 ohm um^2 for pw2nd) times 1.33 A, and the clamp's Vds.
   Which modes need the clamp, and what would the pad do without it?

| mode | pulse | grounded | current path |
|---|---|---|---|
| PD | + | VDD | pad -> Dp1 (forward) -> vdd |
| PS | + | VSS | pad -> Dp1 -> vdd -> clamp Mc -> vss |
| ND | - | VDD | vdd -> clamp Mc -> vss -> Dn1 (forward) -> pad |
| NS | - | VSS | vss -> Dn1 (forward) -> pad |

## What you build and hand in

`silt start 1 DIR` copies `esd.sch` (the full topology with placeholder
sizes: it netlists and fails the grading), the benches and this handout.
Keep the pins `pad vdd vss` and the clamp gate net named `gate` (the pulse
bench reports its voltage). Hand in `esd.sch` sized, the output of
`silt grade 1 DIR`, and a short report with items 1-4: your hand numbers
beside the simulated ones, and for every row that fails, why.

## How it is graded

`silt grade 1 DIR` runs four benches at tt, ss and ff and grades these rows
of `spec/spec.tsv`:

<!-- silt:rows -->
| row | what is measured | limit | unit | corners | bench: measure |
|---|---|---|---|---|---|
| pad_v_pd | peak pad voltage, PD mode (positive pulse, VDD grounded), 1.33 A 100 ns pulse | <= 5.0 | V | tt ss ff | esd_pulse: pad_v_pd |
| pad_v_ps | peak pad voltage, PS mode (positive pulse, VSS grounded), 1.33 A 100 ns pulse | <= 5.0 | V | tt ss ff | esd_pulse: pad_v_ps |
| pad_v_nd | peak pad voltage magnitude, ND mode (negative pulse, VDD grounded), 1.33 A 100 ns pulse | <= 5.0 | V | tt ss ff | esd_pulse: pad_v_nd |
| pad_v_ns | peak pad voltage magnitude, NS mode (negative pulse, VSS grounded), 1.33 A 100 ns pulse | <= 5.0 | V | tt ss ff | esd_pulse: pad_v_ns |
| cd_p | Dp1 capacitance at 2.7 GHz, pad at 0.6 V, VDD 1.2 V, at tt (ss/ff reported in the lab-1 handout) | 270..330 | fF | tt | diode_cap: cdp_ff |
| cd_n | Dn1 capacitance at 2.7 GHz, pad at 0.6 V, at tt (ss/ff reported in the lab-1 handout) | 270..330 | fF | tt | diode_cap: cdn_ff |
| clamp_leak | power-clamp leakage at VDD = 1.2 V | <= 10 | uA | tt ss ff | clamp_dc: ileak_ua |
| clamp_ramp | peak clamp current during a 0 to 1.2 V supply ramp in 10 us (no false trigger) | <= 1.0 | mA | tt ss ff | clamp_ramp: iramp_ma |
<!-- /silt:rows -->

The pulse (`bench/esd_pulse.spice`): a trapezoid current of 1.33 A (the peak
current of 2 kV HBM through 1.5 kOhm; no ESD level is claimed), 10 ns rise,
100 ns flat top, 10 ns fall, into the pad; four DUT copies, one per mode; the
floating rail has 10 MOhm to ground; every node starts at 0 V (unpowered chip).

## Running a bench by hand

```
silt deck 1 DIR esd_pulse tt      # also diode_cap, clamp_dc, clamp_ramp; corners tt ss ff
```

writes the deck the grader would run on your `esd.sch` and prints the command
that runs it. Plot `v(...pad)` of each mode and the clamp gate to see where
the peak sits (the clamp turning on, or the flat top).

## Validity of the benches

- No diode or MOS model here snaps back, heats, or breaks its oxide; the
  nfet_01v8 model is used far above 1.8 V during the pulse. The pulse bench
  gives the I-V of the network, not a pass/fail of ESD robustness.
- The kit's diode models, as shipped, scale their series resistance by an
  area meant in m^2; with areas in um^2 it comes out ~1e-12 ohm. The grader
  gives every pad diode its intended rs_int (numbers in item 4), so the
  forward drop includes rs x 1.33 A.
- `clamp_ramp` (a transient with `uic`) can abort on some designs; the bench
  then prints `nan` and the row FAILs rather than reporting a peak of the
  part that ran.
