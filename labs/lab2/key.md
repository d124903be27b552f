# Lab 2: instructor's key (not for students; `silt start` does not copy it)

Papers: hand the students `/work/shared/refs` (or the course's copy) as
`refs/`. Reference: `labs/lab2/ref/lna.sch` (drawn by `ref/gen_lna.py`), hand sizing
`ref/size.tcl`, noise budget `noise_budget.md`. Figures: branch lna2 on main 7a3934f,
kit pad-diode rs on (lib/silt/kit.tcl), lossy spiral model (docs/spiral.md), lab 4's
reference ESD network (Dn1 1100 um^2 pw2nd_11v0 behind the tank), SILT_JOBS=2 on a
shared machine.

## Reference (issue 13, re-tuned after the spiral substrate loss)

M1 nfet_01v8_lvt W=600 nf=60 L=0.15; M2 (cascode, gate on vdd through Rc, Cc 4 x
30x30 MIM) W=300 nf=30; Lg spiral_n2p5_w30_s2_d430 (4.00 nH, R_ac 4.8 ohm), Ls
spiral_n1p5_w30_s3_d225 (0.68 nH), Ld spiral_n3p5_w30_s2_d420 (5.59 nH, no tank MIM),
Co 12x12 MIM, Ro high_po_0p69 L=1 (~1 kohm); Cdec 24 x 30x30 MIM bare plus 60 x 30x30
behind Rdec; bias: beta multiplier MN3/MN4/Rs/MP5/MP6 with start-up MS1-MS3, MP7
(4 units) into MB W=32 nf=2 (MB:M1 = 32:600) under its replica cascode MBc W=16
(gate on vc, like M2: MB sees M1's Vds), Rb L=10 to the gate.

Matched with the tank network in place and with lab 2's 600 fF diode fixture at
once: the two differ by ~Dn1's capacitance at the pad, so Lg/Ls sit between the two
optima (lab 2's S11 better than -16 dB, the system's better than -11.4 dB).

`bin/silt ref 2` (35 s wall): 21 passed, 0 failed. `bin/silt ref 4` system rows
(45 s wall for the whole lab): all pass.

| row | tt | ss | ff | limit | worst margin |
|---|---|---|---|---|---|
| vds margin (V) | 0.422 | 0.371 | 0.482 | >= 0.05 | - |
| idd (mA) | 2.492 | 2.526 | 2.627 | <= 3.0 | 12 % (ff) |
| S11 worst, lab-2 fixture (dB) | -19.32 | -16.93 | -18.68 | <= -10 | 69 % |
| S21, lab-2 fixture (dB) | 14.20 | 14.51 | 13.67 | >= 12 tt/ff, >= 8 ss | 14 % (ff) |
| NF, lab-2 fixture (dB, 290 K) | 2.698 | 2.747 | 2.608 | <= 3.5 | 22 % |
| mu min, lab-2 package bench | 1.065 | 1.067 | 1.064 | >= 1 | 6 % |
| S11 worst, system (dB) | -13.53 | -15.20 | -11.31 | <= -10 | 13 % (ff) |
| S21, system (dB) | 13.65 | 14.09 | 12.93 | >= 12 tt/ff, >= 8 ss | 8 % (ff) |
| NF with ESD, system (dB, 290 K) | 3.187 | 3.145 | 3.234 | <= 3.5 | 8 % (ff) |
| mu min, system + package | 1.040 | 1.038 | 1.065 | >= 1 | 4 % (ss) |
| bias_start | 1.000 | 1.000 | 1.000 | 0.95..1.05 | - |

Below the 10 % goal: system S21 at ff (8 %), system NF at tt/ff (9 %/8 %), mu.
mu: below the band mu = 1/|S22| set by Ro (1.1); its minimum sits at 15-20 GHz,
where S12 ~ S21 ~ 0.75 (a passive, nearly lossless path through the chip's ground):
with an ideal ground (down-bond) the system gives 1.104, with an ideal VDD wire 1.084,
with both wires 1.035 (tt). No output snubber or decoupling change moved it (tried:
R-C from out or d to vss, Cdec 0-30 units, Rdec): the fix is a second ground bond
or a down-bond (bench/package), not a drawn part. Cdec 24 units (undamped) keeps
mu > 1 in band at cold/high VDD (with 8 units: 0.84 at ss/-40 C/1.32 V, 2.4 GHz).

Over PVT (`bin/silt ref 2 --pvt`, `bin/silt ref 4 --pvt`: tt ss ff sf fs x -40/27/125 C
x 1.08/1.2/1.32 V) every row passes at -40 and 27 C except Idd at ff/27 C/1.32 V
(3.06 mA) and system S11 at sf/-40 C/1.08 V (-9.71 dB). At 125 C NF fails at every
corner (system 4.2-4.8 dB, lab-2 fixture 3.6-4.2 dB) and Idd at 1.2/1.32 V (3.2-4.1 mA):
the constant-gm reference raises the current with temperature (tt 1.2 V: 1.89 mA at
-40 C, 2.49 at 27 C, 3.28 at 125 C) to hold gm, and the added noise still scales with T.
The replica cascode MBc holds the current over VDD: 2.31-2.66 mA at 27 C, 1.08-1.32 V
(2.06-2.91 mA with MB's drain on its gate, M1's DIBL at Vds 0.41-0.61 V against MB's 0.62 V).
Monte Carlo, 30 runs, seed 1 (`--mc 30`): S21 lab-2 14.17 +/- 0.48 dB (mc) and
14.16 +/- 0.23 (tt_mm), system 13.62 +/- 0.35 / 13.62 +/- 0.27, all 30/30; Idd
2.56 +/- 0.21 mA (mc, one run 3.08 mA: 29/30), 2.52 +/- 0.17 (tt_mm, 30/30).

## Hand analysis vs simulation (`tclsh labs/lab2/ref/size.tcl`, tt)

The hand steps are those of the first reference (M1 700 um, resistor-fed mirror); the
re-tuned sizes above started from them (size.tcl header).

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
