# Lab 2: instructor's key (not for students; `silt start` does not copy it)

Papers: hand the students `/work/shared/refs` (or the course's copy) as
`refs/`. Reference: `labs/lab2/ref/lna.sch`, hand sizing `ref/size.tcl`,
noise budget `noise_budget.md`. Figures: commit 6ac3d29 (main), kit
pad-diode rs on (lib/silt/kit.tcl), SILT_JOBS=2 on a shared machine. Lab 2
is being redesigned: re-run `bin/silt ref 2` before quoting.

## Reference

M1 nfet_01v8_lvt W=700 nf=70 L=0.15; M2 (cascode, gate to vdd) W=560 nf=56;
Lg spiral_n2p5_w30_s2_d400 (3.53 nH), Ls spiral_n1p5_w30_s3_d200 (0.55 nH),
Ld spiral_n2p5_w30_s2_d350 (2.77 nH, no tank MIM), Co 16x16 MIM, Rref
xhigh_po_0p35 L=2.1, MB W=10 nf=1, Rb L=10.

`bin/silt ref 2` (32 s wall): 17 passed, 1 failed.

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| vds margin (V) | 0.455 | 0.413 | 0.502 | >= 0.05 |
| idd (mA) | 2.310 | 2.069 | 2.885 | <= 3.0 |
| S11 worst (dB) | -10.60 | -10.80 | -10.33 | <= -10 |
| S21 (dB) | 12.39 | 11.93 | 13.01 | >= 12 tt/ff, >= 8 ss |
| NF with ESD (dB, 290 K) | 3.303 | **3.517 FAIL** | 2.995 | <= 3.5 |
| mu min | 1.00004 | 1.00004 | 1.00004 | >= 1 |

With the diodes' intended rs the reference fails NF at ss by 0.017 dB.
mu's minimum sits at 0.1 GHz, where |S22| ~ 0.9999 (the output MIM is an
open at DC) and mu tends to 1 from above for any passive-like port: the row
has a 4e-5 margin there.

## Hand analysis vs simulation (`tclsh labs/lab2/ref/size.tcl`, tt)

| element | hand | drawn / simulated |
|---|---|---|
| Cin at the gate | Cgg + W(cgso + 2 cgdo) = 0.956 pF | 0.95 pF (ac, Ls shorted) |
| wT = gm/(Cgs + W cgso) | 8.77e10 rad/s (fT 14.0 GHz) | - |
| Ls = Rs/wT (Ker eq. (1)) | 0.570 nH | 0.548 nH (-4 %) |
| Lg = 1/(w0^2 Cin) - Ls | 3.06 nH | 3.53 nH (+15 %) |
| gate Z (Lg removed) | 26.6 - 52.3j ohm | 22.9 - 60.4j ohm |
| Zin at the pad, with diodes and the spiral's C | 52.6 + 20.1j ohm, S11 -14.2 dB | 41.3 + 21.2j ohm, S11 -12.2 dB |
| Rref = (VDD - Vgs)/Iref | 17.8 kohm | xhigh_po L=2.1 |

Answers to the derivation items: overlaps (cgso = cgdo = 0.239 fF/um) add
W x cgso = 0.17 pF to Cgs and, Miller-doubled by the cascode, 0.33 pF through
Cgd: the gate shows 0.95 pF, not the intrinsic 0.45 pF. The +15 % on Lg: the
spiral's 139 fF across its turns makes 3.53 nH act as 4.10 nH at 2.7 GHz (its
SRF is 3.7 GHz), and the 2 x 300 fF pad diodes plus the spiral's 380 fF to
substrate on each side transform the gate impedance (size.tcl step 2).
Bias by a mirror: Vth is +50 mV at ss and -66 mV at ff against tt
(docs/milestone1.md section 1); a fixed Vgs of 0.70 V carries 12.4 uA/um at tt but 5.5 at ss.

## Native cascode (optional item)

`labs/lab2/ref_nvt/lna.sch`: M2 = nfet_03v3_nvt L=0.5 W=400 nf=40, gate at
0.48 V from a divider (xhigh_po, ~6 uA) bypassed by 4 x 30x30 um MIM; Ld
spiral_n2p5_w30_s2_d375. `bin/silt grade 2 labs/lab2/ref_nvt` at 6ac3d29:

| row | lvt tt / ss / ff | native tt / ss / ff | limit |
|---|---|---|---|
| vds margin (V) | 0.455 / 0.413 / 0.502 | 0.446 / 0.413 / 0.472 | >= 0.05 |
| idd (mA) | 2.31 / 2.07 / 2.89 | 2.28 / 2.07 / 2.72 | <= 3.0 |
| S21 (dB) | 12.39 / 11.93 / 13.01 | 11.50 / 11.14 / 12.00 | >= 12 tt/ff |
| NF with ESD (dB) | 3.30 / 3.52 / 3.00 | 3.11 / 3.27 / 2.93 | <= 3.5 |
| S11 worst (dB) | -10.60 / -10.80 / -10.33 | -12.92 / -13.60 / -11.91 | <= -10 |

The native variant fails S21 at tt and ff (by 0.50 and 0.002 dB). At the
same current the native has less gm (L = 0.5 against 0.15 um). The lvt
cascode with its gate at VDD already leaves ~0.5 V across M2: a native
cascode earns its place when the cascode gate must sit low (a stacked mixer,
a lower VDD), not here.
