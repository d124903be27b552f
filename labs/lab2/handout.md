# Lab 2: inductively degenerated cascode LNA, 2.7 GHz, VDD 1.2 V (SKY130)

Spec rows (spec/spec.tsv, fixed): vdd_headroom, idd, s11, s21_tt, s21_ss, nf_esd, mu.
Benches: `bench/lna_op.spice`, `bench/lna_sp.spice`, `bench/lna_stab.spice` (graded);
`bench/nfet_op.spice` (op point per width for sizing), `bench/lna_noise.spice` (noise budget, not graded).
Grade with `bin/silt grade 2 DIR`; the reference with `bin/silt ref 2`.

## Design steps
1. Op point: run `nfet_op.spice` for the input device at the chosen current density;
   read gm, Cgg, wT, Vgs, Vdsat (`size.tcl` takes these numbers).
2. Width and fingers: 10 um fingers (W/nf = 10), W1 = 700 um at ~2.3 mA.
3. Ls from wT Ls = Rs (Ker, refs/000, eq. 1); Lg from the input resonance at 2.7 GHz.
4. Pick spirals from their model (`::silt::spiral::figures`): best series Q for Lg
   (it carries the signal), small Ls; Ld sized so that it resonates the drain node.
5. Bias: mirror MB (one 10 um finger) : M1 = 1:70, Rref from (VDD - Vgs)/Iref; Rb isolates the gate.
6. Output: Co (MIM) between the tank and the 50 ohm load sets S22 and S21.
7. Check headroom (lna_op), S/NF (lna_sp), mu (lna_stab) at tt/ss/ff.

## Reference (labs/lab2/ref/lna.sch) and figures per corner (bin/silt ref 2)
M1 nfet_01v8_lvt W=700 nf=70 L=0.15; M2 (cascode, gate to vdd) W=560 nf=56;
Lg spiral_n2p5_w30_s2_d400 (3.53 nH), Ls spiral_n1p5_w30_s3_d200 (0.55 nH),
Ld spiral_n2p5_w30_s2_d350 (2.77 nH, no tank MIM), Co 16x16 MIM, Rref xhigh_po_0p35 L=2.1,
MB W=10 nf=1, Rb L=10.

| row | tt | ss | ff | limit | worst margin |
|---|---|---|---|---|---|
| vds_margin_v (V) | 0.455 | 0.413 | 0.502 | >= 0.05 | 0.36 |
| idd_ma | 2.310 | 2.069 | 2.885 | <= 3.0 | 0.115 mA (ff) |
| s11_worst_db | -10.60 | -10.81 | -10.33 | <= -10 | 0.33 dB (ff) |
| s21_db | 12.42 | 11.96 | 13.03 | >= 12 tt/ff, >= 8 ss | 0.42 dB (tt) |
| nf_db | 3.199 | 3.403 | 2.902 | <= 3.5 | 0.10 dB (ss) |
| mu_min | 1.00004 | 1.00004 | 1.00004 | >= 1 | 4e-5 (at 0.1 GHz) |
| k_min | 6.0 | 8.1 | 4.1 | - | - |

mu: the minimum sits at the lowest frequency (0.1 GHz), where |S22| ~ 0.9999 (the
output MIM is an open at DC) and |S11| ~ 0.998; mu then tends to 1 from above for any passive-like port.
It is stable (K >= 4), but the row has only a 4e-5 margin and no case makes it FAIL.

## Hand analysis vs simulation (tolerance: 20 % on element values)
`ref/size.tcl` (tt op point, W=700, 2.31 mA): wT = 1.02e11 rad/s; Ls = Rs/wT = 0.49 nH vs
0.55 nH used (12 %); Rref 17.8 kohm hand vs ~14.5 kohm drawn (xhigh_po, L=2.1: the mirror
current also depends on M1's Vds, 20 %). Lg: the series-RLC formula gives 7.2 nH, but
3.5 nH matches in simulation: the formula ignores the 2 x 300 fF pad diodes and the
spiral's substrate capacitors on both sides of Lg (0.38 pF each); the input is a pi network, not a
series RLC. This is outside the tolerance and is left for the handout exercise (open item).

## Noise budget
See `noise_budget.md` (bench `bench/lna_noise.spice`). For the final reference at tt:
source 47.9 %, M1 28.4 %, M2 10.9 % (ss 13.2 %), Lg 9.8 %, Ld 1.8 %, Ls 1.2 %,
bias and diodes < 0.01 %. .noise NF = sp NF (3.199 / 3.403 / 2.902 dB).

## Cascode comparison (lvt vs native 3.3 V nvt cascode)
`ref_nvt/lna.sch` = the reference with M2 changed to nfet_03v3_nvt L=0.5 W=560 nf=56, gate
still at vdd. With a native device the cascode's Vgs is near 0, so d1 sits near VDD and M2 has
no Vds: vds_margin -0.059/-0.027/-0.084 V (FAIL), idd 4.43/3.52/6.63 mA (FAIL: M1 at high Vds),
S21 7.99 (tt) / 9.18 (ss) / 7.59 (ff) dB. Only the lvt cascode fits 1.2 V with the gate at VDD.
Tried (scratch, not in the repo): M2 gate on the mirror node nb with a 30x30 MIM to ground:
margin 0.46 V, idd 2.67/2.42/3.14 mA, S21 10.7/10.4/11.1 dB, NF 2.91/3.06/2.74 dB: close, needs Ld/Co retuned.
S12 of the lvt reference: -35 dB (tt).
