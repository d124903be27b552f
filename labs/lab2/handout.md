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
7. Name the input device M1 and the cascode M2: `lna_op` reads their Vds and Vdsat by
   these names (the grader stops with a one-line message otherwise).
8. Check headroom (lna_op), S/NF (lna_sp), mu (lna_stab) at tt/ss/ff.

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
| nf_db (with ESD, source at T0 = 290 K) | 3.278 | 3.485 | 2.976 | <= 3.5 | 0.015 dB (ss) |
| mu_min | 1.00004 | 1.00004 | 1.00004 | >= 1 | 4e-5 (at 0.1 GHz) |
| k_min | 6.0 | 8.1 | 4.1 | - | - |

mu: the minimum sits at the lowest frequency (0.1 GHz), where |S22| ~ 0.9999 (the
output MIM is an open at DC) and |S11| ~ 0.998; mu then tends to 1 from above for any passive-like port.
It is stable (K >= 4), but the row has only a 4e-5 margin and no case makes it FAIL.

## Hand analysis vs simulation (tolerance: 20 % on element values)
`ref/size.tcl` (tt op point, W=700, 2.31 mA), run with `tclsh labs/lab2/ref/size.tcl`:

| element | hand | drawn / simulated | difference |
|---|---|---|---|
| Cin at the gate | Cgg 0.454 pF + W(cgso + 2 cgdo) = 0.956 pF | 0.95 pF (ac, Ls shorted, 0.1-1 GHz) | 1 % |
| wT = gm/(Cgs + W cgso) | 8.77e10 rad/s (fT 14.0 GHz) | - | - |
| Ls = Rs/wT (Ker eq. 1, refs/000) | 0.570 nH | 0.548 nH (spiral_n1p5_w30_s3_d200) | -4 % |
| Lg = 1/(w0^2 Cin) - Ls | 3.06 nH | 3.53 nH (spiral_n2p5_w30_s2_d400) | +15 % |
| gate Z (Lg removed) | 26.6 - 52.3j ohm | 22.9 - 60.4j ohm | |
| Zin at the pad, with diodes and the spiral's C | 52.6 + 20.1j ohm, S11 -14.2 dB | 41.3 + 21.2j ohm, S11 -12.2 dB | |
| Rref = (VDD - Vgs)/Iref | 17.8 kohm | ~14.5 kohm (xhigh_po L=2.1) | -20 % |

Why the first version of this table was wrong by 2x (Lg 7.2 nH): ngspice's op-point
`cgg`/`cgs` of BSIM4 are the intrinsic charges only. The overlap capacitances of the kit
model (`cgso = cgdo = 2.39e-10 F/m` in `sky130_fd_pr__nfet_01v8_lvt__tt.pm3.spice`) add
W*cgso = 0.17 pF to Cgs and, Miller-doubled by the cascode, 0.33 pF through Cgd: the gate
shows 0.95 pF, not 0.45 pF. Read the capacitances from an ac bench or add the overlaps.
The remaining +15 % on Lg is the input being a pi network, not a series RLC: the spiral's
139 fF across its turns makes 3.53 nH act as 4.10 nH at 2.7 GHz (its SRF is 3.7 GHz), and
the 2 x 300 fF pad diodes plus the spiral's 380 fF to substrate on each side transform the
gate impedance (step 2 of `size.tcl`, complex arithmetic by hand). The simulated gate
impedance was measured by cutting the Lg-g connection in a copy of the netlist and driving
g with a 1 A ac current source (the bias still arrives through Rb).

## Noise budget
See `noise_budget.md` (bench `bench/lna_noise.spice`). For the final reference at tt:
source 47.9 %, M1 28.4 %, M2 10.9 % (ss 13.2 %), Lg 9.8 %, Ld 1.8 %, Ls 1.2 %,
bias and diodes < 0.01 %. .noise NF = sp NF (3.199 / 3.403 / 2.902 dB, both with the source at 27 C).

## Cascode comparison (lvt vs native 3.3 V nvt cascode)
`ref_nvt/lna.sch`: M2 = nfet_03v3_nvt L=0.5 (its minimum) W=400 nf=40. A native device
conducts at Vgs ~ 0 (-0.05 V here), so with its gate at VDD the d1 node would sit at
~1.2 V and M2 would have no Vds (first try: margin -0.06 V, FAIL). The variant biases the
gate at 0.48 V from a divider (Rc1 L=24, Rc2 L=16, xhigh_po, ~6 uA) bypassed by a 4 x 30x30 um
MIM (7.2 pF); Ld is retuned to spiral_n2p5_w30_s2_d375 for the native's drain capacitance.
Same Co, same input. Graded with `bin/silt grade 2 labs/lab2/ref_nvt` (also test case `nvt`):

| row | lvt tt/ss/ff | native tt/ss/ff | limit |
|---|---|---|---|
| vds margin (V) | 0.455/0.413/0.502 | 0.446/0.413/0.472 | >= 0.05 |
| idd (mA) | 2.31/2.07/2.89 | 2.28/2.07/2.72 | <= 3.0 |
| S21 (dB) | 12.42/11.96/13.03 | 11.53/11.17/12.02 | >= 12 tt/ff, >= 8 ss |
| S12 (dB) | -34.9/-37.0/-32.0 | -30.9/-31.4/-30.4 | - |
| NF with ESD (dB, 290 K) | 3.28/3.49/2.98 | 3.09/3.23/2.91 | <= 3.5 |
| S11 worst (dB) | -10.60/-10.81/-10.33 | -12.91/-13.60/-11.90 | <= -10 |

The native variant passes every row but S21 at tt (11.53 dB: FAIL by 0.47 dB; ff passes by 0.02 dB) and
isolates 4 dB worse. Where the dB go (tt, bypass varied, nothing else changed): 2/4/8/100 x
30x30 MIM give S21 11.25/11.53/11.68/11.82 dB: even an ideal gate ground leaves the native
0.6 dB below the lvt cascode, whose gate sits on the bench's ideal VDD. At the same 2.3 mA the
native has gm 29.6 mS against the lvt's 46.4 mS (L = 0.5 vs 0.15 um), with Cgs 0.25 vs 0.29 pF.
The headroom argument for a native cascode does not apply at 1.2 V here: the lvt cascode with
its gate at VDD already leaves 0.56 V across M2. A native cascode earns its place when the
cascode gate must sit low (a stacked mixer, a lower VDD), not in this LNA.
