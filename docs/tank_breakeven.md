# Does the LC tank earn its place in SKY130? (issue 13 point 3)

Short answer: **not for this course's ESD duty.** With the kit's intended diode
series resistance (docs/kit_corrections.md) and the spiral's substrate loss
(docs/spiral.md), the lab-1 network (diodes only) meets the four pad-voltage
rows with 0.31 dB of S21 loss and 0.02 dB of added NF; the lab-4 tank network
that meets the same rows costs 0.67 dB and 0.56 dB. The numbers below show why,
and where the tank would pay.

All figures at 2.7 GHz, Z0 = 50 ohm, pad at 0.6 V, ngspice 45, kit corners
tt / ss / ff; w = 2 pi 2.7 GHz = 1.696e10 rad/s.

## 1. The breakeven

Diodes only (Ker Fig. 1): the pad sees jw(Cp + Cn). Tank network (Ker Fig. 3):
Dn1 in series with a parallel tank that is resistive at f0, Rp = Q w L with
Q = wL/R. Dn1's branch admittance is jwCn / (1 + jwCnRp): with x = wCnRp it
adds a conductance wCn x/(1+x^2) and keeps a susceptance wCn/(1+x^2). The
loss of a shunt Y between two Z0 ports is 20 log|1 + Y Z0/2|. Equal loss
gives, for Cp = Cn = Cd, b = wCdZ0/2 small and x >> 1 (2b/x = 3b^2):

    Rp_breakeven = 4 / (3 Z0 w^2 Cd^2)

| Cd (Dn1) | diodes-only loss | Rp breakeven (exact, bisection) | 4/(3 Z0 w^2 Cd^2) |
|---|---|---|---|
| 300 fF (Cp = Cn) | 0.272 dB | 1030 ohm | 1030 ohm |
| 770 fF (lab-4 Dn1, Cp = 300 fF) | 0.813 dB | 264 ohm | 156 ohm (x >> 1 fails) |

(ideal capacitors, loss 20 log|1 + Y Z0/2| with the branch admittance above,
Rp found by bisection.)

## 2. What SKY130 spirals give

Rp = (wL)^2/R_ac from `::silt::spiral::figures`, in parallel with the substrate
conductance 1/Rsub of the tank-side port (docs/spiral.md, tau = 1.20 ns):

| spiral | L (nH) | R_dc / R_ac (ohm) | Q = wL/R_ac | Rp | Rp with substrate |
|---|---|---|---|---|---|
| spiral_n1p5_w60_s2_d450 (lab-4 reference) | 1.388 | 1.124 / 1.534 | 15.35 | 361 | **312** |
| spiral_n2p5_w60_s2_d500 (best with R_dc <= 2.2 ohm) | 2.86 | 1.78 / - | 19.9 | - | **592** |
| spiral_n2p5_w50_s2_d450 | 2.80 | 1.97 / - | 17.6 | - | 585 |
| met4 under met5, strapped (estimate: R x 0.047/(0.029+0.047)) on n2p5_w60_d500 | 2.86 | 1.10 / - | ~32 | - | ~770 |
| spiral_n4_w10_s2_d400 (largest Rp found, any R_dc) | 12.63 | 17.3 / - | 9.0 | 1931 | 1379 |

Scan: turns 1-4, width 10-100 um, outer 200-500 um, space 2 um, keeping a
tank capacitor >= 50 fF after the spiral's own C and ~0.3 pF of DNW pocket.

**The ESD duty caps R_dc.** In NS and ND the whole 1.33 A flows through the
spiral: ND = clamp (0.86 V) + Dn1 (0.95 V + 1.33 A x 981/A) + 1.33 A x R_dc
<= 5.0 V. With Dn1 infinitely large R_dc <= 2.4 ohm; with the lab-4 Dn1
(1100 um^2, 0.89 ohm) R_dc <= 1.5 ohm. Every spiral with Rp above the 300 fF
breakeven (1030 ohm) has R_dc >= 5.4 ohm (spiral_n3p5_w30_s2_d500: 1079 ohm,
5.4 ohm, 7.2 V of drop). Within R_dc <= 2.2
ohm the best is 592 ohm (770 ohm estimated with met4 strapped under met5): 1.7x
and 1.3x short of the breakeven.

**The deep n-well pocket caps Dn1.** The tank capacitance is 1/(w^2 L): 2.50 pF
at 1.388 nH, 1.21 pF at 2.86 nH. Dn1's isolated p-well adds its junction to
the DNW (pw2dn, ~0.38 fF/um^2 at 0 V) to that budget. Measured on lab 4 with
spiral_n2p5_w60_s2_d500 (tt):

| Dn1 (pw2nd_11v0) | MIM | tank_f0 | loss / NF added | ND / NS |
|---|---|---|---|---|
| 1100 um^2 | 12.6 um | 2.671 GHz | **0.444 / 0.343 dB** | **5.77** / 4.78 V (FAIL) |
| 1500 um^2 | 8 um | 2.749 GHz | - | **5.46** / 4.43 V (FAIL) |
| 1800 um^2 | 6 um | 2.711 GHz | 0.374 / 0.374 dB | **5.26** / 4.33 V (FAIL) |
| 2400 um^2 | 2 um (smallest) | 2.592 GHz (ss 2.439: below the band) | 0.370 / 0.331 dB | **5.10** / 4.09 V (FAIL) |

So the higher-Q spiral cuts the tank's RF cost by ~0.2-0.3 dB but cannot carry
the pulse: at 2400 um^2 Dn1's DNW pocket already fills the 1.21 pF tank budget
(the MIM is down to 2 um and f0 falls out of the band at ss) while ND is still
5.10 V.

## 3. Measured, same ESD duty

| network | loss tt / ss / ff (dB) | NF added tt / ss / ff (dB) | ND tt / ss / ff (V) | NS (V) |
|---|---|---|---|---|
| lab 1 reference, diodes only (Dp1 495 um^2, Dn1 11v0 432 um^2, 20000 um lvt clamp) | **0.305 / 0.371 / 0.239** | **0.021 / 0.026 / 0.016** | 4.719 / 4.768 / 4.668 | 3.859 |
| lab 4 reference, tank network (Dn1 11v0 1100 um^2 behind spiral_n1p5_w60_s2_d450, same clamp) | 0.668 / 0.647 / 0.743 | 0.556 / 0.493 / 0.656 | 4.665 / 4.736 / 4.627 | 3.696 |
| lab 4's diodes without the tank (tank_sp's diodes-only comparison) | 0.878 / 1.085 / 0.669 | 0.042 / 0.054 / 0.030 | - | - |

(Lab-1 loss/NF measured with tank_sp's diodes-only circuit on lab 1's diodes.)

- For the **same ESD duty** (ND within 5 % of the limit in both) the tank
  network costs +0.36 dB of S21 and +0.54 dB of NF at tt. The tank does not
  earn its place.
- For the **same diodes** the tank does lower S21 loss (0.668 against 0.878 dB
  at tt): with Dn1 at ~770 fF the breakeven is 264 ohm and the reference's
  312 ohm clears it. That is Ker's argument (Figs. 6 and 8: larger diodes
  behind the tank), and it holds here only in S21.
- **In NF it never pays.** A diode's capacitance is reactive: its loss in a
  50-ohm S21 is mismatch, which the LNA's input match absorbs; its added noise
  is only its small rs (0.02-0.05 dB). The tank turns that reactance into a
  conductance 1/Rp that dissipates: 0.5-0.66 dB of added noise. A comparison
  in 50-ohm S21 (as in the paper and in the s21_loss_tank row) flatters the tank.

## 4. Where it would pay

Rp >= 1030 ohm at 300 fF needs Q >= 1030/(wL): Q >= 44 at 1.39 nH, >= 10 at
5.9 nH (the paper's 4.5-turn spiral), with R_dc small enough for the pulse.
SKY130's met5 (29 mohm/sq, 1.26 um) gives Q = wL/R_ac of 15-20 for wide
1.5-2.5-turn spirals and 7-9 at 5.9-12 nH, whose R_dc (9-17 ohm) the ESD pulse
cannot tolerate. A process with a thick (3-4 um) top copper, a lower ESD
current, or a tank placed where the ESD current does not flow (not the course's
topology) would be needed. None of these is available in this course.

Kept unchanged for that reason: the lab-4 reference spiral stays
spiral_n1p5_w60_s2_d450 (the `make spiral` / tests/spiral.test flow and lab 5's
layout are untouched by the spiral choice); its Dn1, DNW pocket, MIM and clamp
changed (docs/kit_corrections.md section 3).
