# Lab 1: the pad ESD network (Dp1, Dn1 and an RC-triggered power clamp)

The circuit is the prior-art ESD protection of Ker et al., Fig. 1
(`../shared/refs/000_4d74b8b8fd5f03ee.txt`): a double diode at the RF pad and an
active power-rail clamp that lets both diodes work in forward bias in all four
stress modes. The paper's diodes are 300 fF each (its Section III, the text
under Fig. 5 and Fig. 7); that is the number you size for.

## What you do

1. `silt start 1 DIR` copies `starter/esd.sch`. It has the full topology with
   placeholder sizes (diode `area=1 perim=4`, all transistors `W=1`, a tiny RC):
   it netlists, and it fails the grading.
2. Size Dp1 (`sky130_fd_pr__diode_pd2nw_05v5`, anode pad, cathode vdd) and Dn1
   (`sky130_fd_pr__diode_pw2nd_05v5`, anode vss, cathode pad) for 300 fF each at
   the operating point (pad 0.6 V DC, VDD 1.2 V, so each is reverse biased by 0.6 V).
3. Size the clamp: R1 (`res_xhigh_po`), C1 (`cap_mim_m3_1`), three inverters and
   the clamp NMOS Mc (`nfet_01v8`, in fingers: `W` is the total width of one
   instance, `nf` the fingers, `mult` the parallel instances).
4. Keep the pins `pad vdd vss` and the clamp gate net named `gate` (the pulse
   bench reports its voltage).
5. `silt grade 1 DIR`.

## Diode sizing: the arithmetic from the kit's model parameters

Source: `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice`
(subcircuits `sky130_fd_pr__diode_pd2nw_05v5` and `sky130_fd_pr__diode_pw2nd_05v5`,
models `pdiode` and `ndiode`), the corner values of `sw_psd_nw_cj` and
`sw_nsd_pw_cj` in `continuous/parameters_fet_{tt,ss,ff}.spice`, and their
normalisation `sw_func_* = sw_*/nominal` in `continuous/models_global.spice`.

In ngspice 45 the instance takes `area` in um^2 and `perim` in um (the model's
`cj` is `sw_..._cj*1e-12`, i.e. F/um^2; the kit xschem `diode.sym` passes the
numbers you type through unchanged, so type um^2 and um). The junction capacitance
at reverse bias VR is the usual depletion form

    C = cj*A / (1 + VR/pb)^mj  +  cjsw*P / (1 + VR/php)^mjsw

| diode | cj (fF/um^2, tt) | mj | pb (V) | cjsw (fF/um, tt) | mjsw | php (V) | area term at 0.6 V | perimeter term at 0.6 V |
|---|---|---|---|---|---|---|---|---|
| pd2nw_05v5 | 0.7408 | 0.34629 | 0.6587 | 0.0988 | 0.29781 | 0.7418 | 0.592 fF/um^2 | 0.0828 fF/um |
| pw2nd_05v5 | 1.35 | 0.44 | 0.729 | 0.0360 | 0.0009 | 0.2 | 1.037 fF/um^2 | 0.0360 fF/um |

For a square of side s: pd2nw 0.592 s^2 + 4 x 0.0828 s = 300 fF gives s = 22.25 um,
`area=495 perim=89`; pw2nd 1.037 s^2 + 4 x 0.036 s = 300 fF gives s = 16.97 um,
`area=288 perim=68`. (A lead check: 20 x 20 um pd2nw gives 243 fF, which is this
formula at 0.6 V.) Simulated (bench `diode_cap`):

| corner | cdp_ff (2.7 GHz) | cdn_ff (2.7 GHz) | cdp_1meg_ff | cdn_1meg_ff |
|---|---|---|---|---|
| tt | 300.4 | 301.0 | 300.4 | 301.0 |
| ss | 319.2 | 345.6 | 319.2 | 345.6 |
| ff | 279.4 | 251.9 | 279.4 | 251.9 |

2.7 GHz and 1 MHz agree to four digits: the models' series resistance is negligible
here (see "Validity" below).

**cd_n cannot meet 270..330 fF at all three corners with any size.** Both the area
and the sidewall cj of pw2nd scale with `sw_func_nsd_pw_cj`: +14.8 % at ss
(sw_nsd_pw_cj 1.55e-3 vs 1.35e-3) and -16.3 % at ff (1.13e-3). The ss/ff ratio is
1.372, the band allows 330/270 = 1.222. Sized to 300 fF at tt (as the issue asks)
Dn1 fails at ss (346 fF) and at ff (252 fF). pd2nw moves only +6.2 %/-7.0 % and passes.

## The clamp

Ker's Fig. 1 clamp: R1 from vdd to node `rc`, C1 from `rc` to vss, an odd number of
inverters, and a large NMOS Mc between the rails.

- ESD event (rail rises in ~ns): `rc` lags vdd by the time constant, stays near vss,
  `gate` goes to vdd and Mc conducts. The clamp stays on for roughly tau after
  the rail rises, so tau must cover the 10 ns rise + 100 ns flat top.
- Power-up (0 to 1.2 V in 10 us): `rc` follows vdd with a lag of tau x slope
  = tau x 0.12 V/us; with tau = 1 us that is 0.12 V, below any threshold, so the
  gate stays low.
- Reference: R1 `res_xhigh_po W=0.35 L=80` (2000 ohm/sq nominal, about 0.46 to 0.55 MOhm
  after the model's width/length corrections), C1 `cap_mim_m3_1` 32 x 32 um (2.07 pF):
  tau ~ 1 us, between 120 ns and 10 us by a factor ~8 each way.
- Inverters with P/N widths 2/1, 10/5 and 200/20 um, Mc `W=100 nf=20 mult=20`
  = 2000 um of 5 um fingers, L = 0.15 um. The last PMOS (200 um) charges Mc's gate
  (several pF) within a fraction of a ns.

## The four stress modes and the bench

`bench/esd_pulse.spice`: a trapezoid current of 1.33 A (2 kV HBM peak current through
1.5 kOhm; no ESD level is claimed), 10 ns rise, 100 ns flat top, 10 ns fall, into the
pad. Four DUT copies in one netlist, one per mode; the floating rail has 10 MOhm to
ground; every node starts at 0 V (unpowered chip).

| mode | pulse | grounded | current path |
|---|---|---|---|
| PD | + | VDD | pad -> Dp1 (forward) -> vdd |
| PS | + | VSS | pad -> Dp1 -> vdd -> clamp Mc -> vss |
| ND | - | VDD | vdd -> clamp Mc -> vss -> Dn1 (forward) -> pad |
| NS | - | VSS | vss -> Dn1 (forward) -> pad |

PS and ND need the clamp: without it the only path is Dn1 or Dp1 in reverse
breakdown (bv 11.7 V / 12.69 V in the models), and the pad goes to ~12 V.

## Reference results (ngspice 45, sky130A, runs of labs/lab1/ref/esd.sch)

| corner | pad_v_pd | pad_v_ps | pad_v_nd | pad_v_ns | clamp_i_ps_a | clamp_vg_ps_v | cdp_ff | cdn_ff | ileak_ua | iramp_ma |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.088 | 3.855 | 3.715 | 0.951 | 1.331 | 2.165 | 300.4 | 301.0 | 0.0049 | 0.0011 |
| ss | 1.088 | 4.058 | 3.919 | 0.951 | 1.330 | 2.267 | 319.2 | 345.6 (FAIL) | 0.0007 | 0.0010 |
| ff | 1.088 | 3.552 | 3.174 | 0.951 | 1.330 | 1.962 | 279.4 | 251.9 (FAIL) | 0.069 | 0.0014 |

Margins to the 5.0 V limit: PS 1.15 / 0.94 / 1.45 V, ND 1.28 / 1.08 / 1.83 V
(tt/ss/ff). The PS and ND peaks sit in the first ~0.2 ns of the pulse (the clamp
turning on); the flat-top value is lower (PS ~3.2 V at tt).

## Validity of the bench (read this before trusting a number)

- **Diode series resistance.** The kit's `rs` is `600e-12` (pd2nw) and `981e-12`
  (pw2nd), written for area in m^2; with the um^2 areas ngspice needs, rs/area is
  ~1e-12 ohm, so the simulated forward drop is the junction alone (1.09 V at 1.33 A).
  If rs is read as ohm x m^2 (1.21 ohm for Dp1, 3.41 ohm for Dn1 at these sizes),
  a diagnostic run with those two resistors added outside the models gave at tt:
  PD 2.70 V, PS 4.87 V, ND 7.66 V, NS 5.49 V: ND and NS would exceed 5.0 V.
  The graded bench uses the kit models unchanged.
- That ~1e-12 ohm rs also makes ngspice's current convergence noisy (round-off
  through a 1e12 S conductance): the benches set `abstol` to 100 uA (pulse) and
  10 uA (ramp). With the default 1 pA the pulse bench did not finish in 15 minutes.
- No snapback, no self-heating, no oxide breakdown in the models; the nfet_01v8
  model is used far above 1.8 V during the pulse. The pulse bench gives the I-V of
  the network, not a pass/fail of ESD robustness.
- `clamp_ramp` (tran with `uic`) can abort on some designs (seen: diodes shrunk to
  100 fF at tt, the starter at ff); the bench then prints `nan` (the row FAILs)
  rather than a peak of the part that ran.

## Files

- `ref/esd.sch` reference (written by `ref/gen_esd.py`, which also writes the starter).
- `bench/esd_pulse.spice`, `bench/diode_cap.spice`, `bench/clamp_dc.spice`,
  `bench/clamp_ramp.spice`.
