# Lab 2 reference LNA: noise budget at 2.7 GHz

Note (issue 13): the figures below are of the reference before issue 13 (M1 700 um,
resistor bias). The current reference (M1 600 um, Ls spiral_n1p5_w30_s3_d225, Ld
spiral_n3p5_w30_s2_d420, beta-multiplier bias mirrored through a replica cascode, tuned behind the lab-4 tank with the lossy
spiral model) gives, by `lna_noise.spice` (27 C, kit diode rs on; with diodes):

| corner | NF (dB, source at 27 C) | NF (T0 = 290 K) | src % | Lg % | Ls % | Ld % | M1 % | M2 % | NF no diodes (290 K) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.629 | 2.698 | 54.6 | 7.2 | 1.3 | 0.5 | 19.2 | 9.1 | 2.673 |
| ss | 2.677 | 2.747 | 54.0 | 7.5 | 1.3 | 0.5 | 18.8 | 9.6 | 2.669 |
| ff | 2.541 | 2.608 | 55.7 | 7.0 | 1.2 | 0.5 | 19.6 | 7.9 | 2.630 |

The cascode M2 (300 um at 2.5 mA) is now the second device after M1; the diode
share (`pct_b_dio`) and `pct_b_rest` print empty in that run (not chased); the
no-diode copy's rest (Rc/Ro/beta multiplier/Rdec and the pad diodes absent) is 7.9 %.

Bench: `labs/lab2/bench/lna_noise.spice` (runnable by hand per docs/architecture.md 2,
params DP_AREA 490 DP_PERIM 88.5 DN_AREA 289 DN_PERIM 68 from lab.tcl).
DUT: `labs/lab2/ref/lna.sch` as committed on arrival (netlist `build/grade/lab2/ref/netlist/lna.spice`
from `bin/silt ref 2`): M1 = M2 = nfet_01v8_lvt W=700 nf=70 L=0.15, Lg spiral_n2p5_w30_s3_d400,
Ls spiral_n1p5_w30_s3_d200, Ld spiral_n2p5_w20_s3_d300, Cd 10x10, Co 17x17, Rref L=2, MB W=10, Rb L=10.
ngspice 45, 27 C, one `.noise` point at 2.7 GHz with per-device summary (`pts_per_summary` = 1).

## Headline: the "5 dB" was a bench bug; the reference NF is 3.20 dB (tt)

ngspice 45 returns the `.sp` vector `NF` **already in dB**. Check (ran): a 50 ohm series
resistor between two 50 ohm ports (F = 2 exactly) gives `NF = 3.0103`, and
10*log10(3.0103) = 4.79. The old `lna_sp.spice` took `10*log10(real(NF))` again:
10*log10(3.197) = 5.047, which is exactly the reported tt "5.05 dB"
(ss 3.418 -> 5.338, ff 2.878 -> 4.592). Fixed in `lna_sp.spice` (`nf_db = real(NF[10])`).
The same double log affects the colleague's "ideal Q=100: 1.3 dB, Q=12: 3.26, Q=7: 4.2" and
"real spirals >= 4.58 dB" numbers: they are 10^(x/10) dB, i.e. about 1.35, 2.12, 2.63 and 2.87 dB.

## .sp NF and .noise NF agree

| corner | sp nf_db (fixed bench) | .noise F, with diodes | .noise, no diodes | with diodes, T0 = 290 K |
|---|---|---|---|---|
| tt | 3.1965 | 3.1965 | 3.4937 | 3.275 |
| ss | 3.418  | 3.4185 | 3.7452 | 3.501 |
| ff | 2.878  | 2.8785 | 3.1331 | 2.952 |

`.noise` F = (total output noise) / (output noise of the 50 ohm source resistor), load
resistor `noisy=0`; `inoise^2/(4kT*50)` at T = 300.15 K gives the same number (3.19651 at tt).
Agreement with sp to 4-5 digits means ngspice's sp NF (a) excludes the load's noise (the
two-port definition) and (b) takes the source at the circuit temperature 27 C, not the
IEEE T0 = 290 K. Rescaled to 290 K (added noise x 300.15/290) the figures rise by 0.07-0.09 dB
(last column); the grader uses sp `nf_db` at 27 C as the spec row says "noise figure", so the
ss margin is 0.08 dB at 27 C and would be -0.001 dB at T0 = 290 K. Flagged for the lead.

Why the colleague's cross-check disagreed: the load was noisy (its noise is not part of a
two-port NF: +0.17 dB at tt), and the spectrum of the second run was read from an
unnamed current plot. Mixing check (ran): the no-diode copy in its own process gives
3.49371 dB, identical to 6 digits with the second analysis of the two-analysis process,
provided each result is read from its own plot (`noise1`, then `noise2`; with a single
frequency point ngspice makes no integrated-noise plot, so the second spectrum is
`noise2`). The no-diode copy **is** noisier (3.49 vs 3.20 dB): not an artefact; the input
match was designed with the diodes' 2 x ~300 fF shunt, and without them the gate-node
network gives less voltage gain to the source, so M1's share rises (27 -> 35 %).

## Budget (share of total output noise power = share of input-referred noise power)

| contributor | tt % | ss % | ff % | tt no diodes % | tt NF if removed (dB) |
|---|---|---|---|---|---|
| 50 ohm source (= 100/F) | 47.90 | 45.51 | 51.54 | 44.73 | |
| Lg: res_generic_m5 R1 of spiral_n2p5_w30_s3_d400 | 9.64 | 9.66 | 9.78 | 5.85 | 2.76 |
| Ls: R1 of spiral_n1p5_w30_s3_d200 | 1.27 | 1.24 | 1.37 | 0.98 | 3.14 |
| Ld (load tank): R1 of spiral_n2p5_w20_s3_d300 | 2.20 | 2.44 | 1.83 | 2.39 | 3.10 |
| M1, all BSIM4 sources | 27.37 | 27.00 | 27.25 | 34.84 | 1.81 |
| ... of which channel thermal (`id`) | 26.07 | 25.55 | 26.07 | - | |
| M2 cascode, all sources | 11.62 | 14.15 | 8.22 | 11.21 | 2.66 |
| MB mirror device | 1.5e-3 | 1.5e-3 | 1.4e-3 | 1.5e-3 | 3.20 |
| Rb, Rref (head resistors; body see note) | 2e-4 | 2e-4 | 2e-4 | 2e-4 | 3.20 |
| pad diodes Dp1 + Dn1 | 9e-8 | 8e-8 | 9e-8 | - | 3.20 |
| spiral substrate/turn capacitors, MIM caps | 0 (noiseless) | 0 | 0 | 0 | |
| rest (100 - sum) | <1e-13 | <1e-13 | <1e-13 | <1e-13 | |

"NF if removed" = 10 log10(F (1 - share)), the NF with that one source silenced and nothing else changed.

Reading: the added noise (52 % of the total at tt) is M1 27 % (mostly channel thermal; the
rest its body-resistance network rbdb/rbpb/rbps/rbpd/rbsb and rd/rs), the cascode M2 12 %
(its source sees the large d1 node capacitance of two 700 um devices, so its channel noise
is not degenerated at 2.7 GHz; worst at ss 14 %), Lg's series resistance 10 %, Ld 2 %, Ls 1 %.
The pad diodes (reverse-biased; shot noise of pA leakage), the bias mirror and the bias
resistors are negligible. The spiral model's substrate network is two ideal capacitors to
`sub` plus a turn capacitor: it adds no noise of its own; it acts only through the match
(Lg's 379 fF at the gate node is part of the gate-node capacitance the match resonates).

## Limits of these numbers (model, not bench)

- `sky130_fd_pr__res_xhigh_po`'s body `rbody` is a voltage-dependent resistor; ngspice treats
  it as a B-source, which has no noise. Estimate of the missing Rb body noise by hand: its
  noise scales as sqrt(Rbody/Rhead) = sqrt(~73 k / ~112 ohm) ~ 25 times the head's amplitude,
  i.e. ~0.1 % of the total: negligible, but not simulated.
- The lvt model has `rgatemod = 0` (no gate resistance) and `tnoimod = 1`: no distributed
  poly-gate resistance noise; a 70-finger, 10 um/finger device with single-side contacts
  would add some. The NF is optimistic by that amount.
- The spiral's R is an ideal res_generic_m5 sized to the model's 2.7 GHz R_ac (skin effect
  included), no substrate loss resistance: project model, unchanged.

## After task B (reference as now committed: M2 W=560, Lg spiral_n2p5_w30_s2_d400, Ld spiral_n2p5_w30_s2_d350, no Cd, Co 16x16, Rref L=2.1)

| contributor | tt % | ss % | ff % | tt no diodes % |
|---|---|---|---|---|
| source | 47.87 | 45.67 | 51.26 | 44.40 |
| Lg | 9.84 | 9.90 | 9.95 | 5.94 |
| Ls | 1.21 | 1.18 | 1.31 | 0.95 |
| Ld | 1.78 | 1.97 | 1.48 | 1.95 |
| M1 (of which id) | 28.40 (27.04) | 28.05 (26.53) | 28.22 (27.00) | 36.29 |
| M2 | 10.90 | 13.22 | 7.79 | 10.48 |
| MB, Rb/Rref heads, diodes | < 0.002 | < 0.002 | < 0.002 | < 0.002 |

NF (.noise = sp): 3.199 / 3.403 / 2.902 dB; at T0 = 290 K: 3.278 / 3.485 / 2.976 dB;
no diodes: 3.526 / 3.763 / 3.184 dB. What sets the floor now: M1 (28 %) and the cascode (11-13 %)
together 40 % of the noise power; Lg's series R 10 % (its qs 13.5 is already near the
best of the 682 geometries in /tmp/lab2/geoscan.txt, max qs 15.2 at 4.9 nH).
