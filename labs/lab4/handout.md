# Lab 4: the LC tank in deep n-well

## Goal

Ker et al. put a parallel LC tank in the ESD path of the RF pad, tuned to the
operating frequency, so that at that frequency the pad sees the diode in
series with the tank's resonant impedance instead of the diode alone to
ground. You build that network in SKY130 at 2.7 GHz, tune it with the
kit's parasitics, and find out with numbers **when the tank helps and when it
costs more than it saves**: against frequency, against the inductor's quality
factor and against the pad voltage in the four ESD stress modes.

## Papers

The course hands out its three papers in its `refs/` folder (ask your
instructor where the course keeps it; the files are named by number):
"Ker" is `refs/000_4d74b8b8fd5f03ee.txt`, "Kojima" `refs/001_6e2cd9c9cb89bf52.txt`.
Cite them by equation, figure and table number. This lab uses Ker section
III, eq. (8), Table I, Figs. 4-8, Table II and the conclusion.

## The topology used in this course

The paper's text describes its Fig. 3 (the figure itself is not in the text
you have): the tank is stacked with the n+ diode, and "the deep N-well is used
to isolate the P substrate and the N+ diode" (Ker section III). The course
therefore draws the tank **in Dn1's path only**:

- Dp1 (`sky130_fd_pr__diode_pd2nw_05v5`): anode pad, cathode vdd, as in lab 1.
- Dn1 (`sky130_fd_pr__diode_pw2nd_05v5`, or the kit's `..._pw2nd_11v0`
  junction: compare their capacitance per area and their `rs_int` before you
  choose): cathode (n+) = pad, anode = its isolated p-well, the tank's top
  node, **named `nt`** (the `tank_f0` bench probes it).
- The tank from `nt` to vss: a project spiral (symbol `spiral.sym`, on
  xschem's path when `silt start` opens the schematic; p1 = nt, p2 = vss,
  sub = vss) in parallel with a `cap_mim_m3_1`.
- The deep n-well, drawn as what it is: the isolated p-well / DNW junction
  (`sky130_fd_pr__model__parasitic__diode_pw2dn`, anode nt, cathode DNW) and
  the DNW / substrate junction (`..._diode_ps2dn`, anode vss, cathode DNW),
  with the areas and perimeters of the wells you would draw. DNW goes to vdd.
- The RC power clamp (`clamp.sch`, `clamp.sym`) between vdd and vss.

Diode `area` is in um^2 and `perim` in um (ngspice's sky130 diodes). The
grader gives every pad diode the series resistance the kit intends,
rs = rs_int / area with rs_int = 600 ohm um^2 (pd2nw) and 981 ohm um^2
(pw2nd): use it in your estimates.

What this topology implies for Ker Table II: in PD and PS mode the current
flows pad -> Dp1 -> vdd (-> clamp -> vss) and never crosses the tank, so in
this topology the PD and PS pad voltages **cannot** depend on the number of
turns. Only ND and NS cross the spiral. Ker Table II's PD and PS levels do
fall with more turns; this lab does not reproduce that part of Table II, and
your report must not claim it does (say what the topology predicts).

## What you derive (by hand, before simulating)

1. **Where the tank resonates.** Which capacitances set the tank's parallel
   resonance f0, and which do not? (Hint: is Dn1 in parallel with the tank or
   in series with it?) Show that Dn1 and the tank have a second, series
   resonance, and on which side of f0 it falls.
2. **Detuning.** For a tank tuned a little below 2.7 GHz, is the tank
   inductive or capacitive *at 2.7 GHz*? Which way does that move the series
   resonance of item 1, and what does it do to the loss at 2.7 GHz? Argue it
   from the impedances, then check it with `tank_f0` (it prints `fs_ghz`) and
   `tank_sp`.
3. **The breakeven.** At resonance the tank is a resistance Rp = Q w L in
   series with Dn1 (Q = w L / R of the spiral's series resistance). Model the
   network as a shunt admittance across a 50-ohm line (S21 = 2/(2 + Z0 Y))
   and derive, for Rp much larger than 1/(w Cd), the Rp above which the tank
   network loses *less* than the diodes-only network of lab 1 (same diodes,
   Cd each). Evaluate it for Cd = 300 fF at 2.7 GHz, then the Q a spiral of
   given L needs to get there. Compare with Ker Figs. 6 and 8: when would the
   paper's benefit appear in SKY130?
4. **Table I.** Fill `table1.tcl` (the five L/C pairs of Ker Table I as
   numbers, `f0_ghz`, `table1_f0` (graded), `c_needed_ff`). Compute each
   pair's ideal f0 and the capacitance that would resonate its L at 2.7 GHz.
   Check how each C of the table relates to its drawn MIM size. Then answer:
   which columns could parasitic capacitance bring to 2.7 GHz, which could it
   not, and what f0 error does that leave?
5. **The pulse.** In NS and ND all of the 1.33 A pulse crosses the spiral.
   Estimate V_pad from one diode drop, the diode's rs and the spiral's
   resistance (the spiral's simulation model carries its 2.7 GHz resistance,
   skin effect included, at every frequency). Which track width and turn
   count keep |V_pad| under the limit? What does that do to L and Q, and so
   (item 3) to the loss?

## What you build and hand in

`silt start 4 DIR` copies the starter (`esd_tank.sch` with every device of
the topology placed and wired at placeholder sizes, `clamp.sch`,
`clamp.sym`, `table1.tcl`), the benches and this handout. Hand in the folder
with:

- `esd_tank.sch` sized (pins `pad vdd vss`, tank node `nt`), `clamp.sch`,
  `clamp.sym`, `table1.tcl` filled;
- a short report: items 1-5 above with your numbers, the S21 loss and NF
  added of your network from 2.4 to 3.0 GHz (not only at 2.7 GHz: the rows
  grade one frequency, a receiver uses a band), and a table setting your
  network beside Ker's headline figures: S21 loss and NF added with the tank
  (Ker conclusion: 4.5 turns, 5.88 nH) and diodes-only against the largest
  tank (Ker Figs. 5 and 7, the 12.12 nH values in section IV).

## How it is graded

`silt grade 4 DIR` netlists `esd_tank.sch`, runs the three benches at tt, ss
and ff and grades these rows of `spec/spec.tsv`:

<!-- silt:rows -->
| row | what is measured | limit | unit | corners | bench: measure |
|---|---|---|---|---|---|
| nf_esd | noise figure at 2.7 GHz of the LNA with its ESD network | <= 3.5 | dB | tt ss ff | sys_sp: nf_db |
| s21_loss_tank | S21 loss added by the ESD network with tank at 2.7 GHz (milestone-1 definition) | <= 0.8 | dB | tt ss ff | tank_sp: s21_loss_db |
| nf_added_tank | NF added by the ESD network with tank at 2.7 GHz (milestone-1 definition) | <= 0.8 | dB | tt ss ff | tank_sp: nf_added_db |
| tank_f0 | tank resonance (lab 4 schematic, lab 5 after extraction) | 2.565..2.835 | GHz | tt ss ff | tank_f0: tank_f0_ghz |
| pad_v_pd | peak pad voltage, PD mode (positive pulse, VDD grounded), 1.33 A 100 ns pulse | <= 5.0 | V | tt ss ff | tank_pulse: pad_v_pd |
| pad_v_ps | peak pad voltage, PS mode (positive pulse, VSS grounded), 1.33 A 100 ns pulse | <= 5.0 | V | tt ss ff | tank_pulse: pad_v_ps |
| pad_v_nd | peak pad voltage magnitude, ND mode (negative pulse, VDD grounded), 1.33 A 100 ns pulse | <= 5.0 | V | tt ss ff | tank_pulse: pad_v_nd |
| pad_v_ns | peak pad voltage magnitude, NS mode (negative pulse, VSS grounded), 1.33 A 100 ns pulse | <= 5.0 | V | tt ss ff | tank_pulse: pad_v_ns |
| table1 | the student's ideal f0 of the five L/C pairs of Ker Table I (Tcl), largest relative error against the grader's own computation | <= 0.5 | % | (no corner) | check (Tcl, no bench): table1_err_pct |
| s11_sys | worst S11 over 2.6-2.8 GHz, lab-2 reference LNA behind the lab's ESD network (system) | <= -10 | dB | tt ss ff | sys_sp: s11_worst_db |
| s21_tt_sys | S21 at 2.7 GHz of the system, tt and ff | >= 12 | dB | tt ff | sys_sp: s21_db |
| s21_ss_sys | S21 at 2.7 GHz of the system, ss | >= 8 | dB | ss | sys_sp: s21_db |
| idd_sys | LNA supply current at VDD = 1.2 V in the system (the ESD network's leakage excluded) | <= 3.0 | mA | tt ss ff | sys_sp: idd_ma |
| mu_sys | stability of the system with the package (1 nH bond wire in VDD, 0.5 nH in ground): smallest mu from 0.1 to 20 GHz | >= 1.0 | - | tt ss ff | sys_stab: mu_min |
<!-- /silt:rows -->

S21 loss and NF added are those of the ESD network alone as a two-port
between two 50-ohm ports at the pad, vdd and vss AC ground (Ker Fig. 4
set-up); NF is the IEEE figure with the source at 290 K.
`tank_f0` is the frequency at which the susceptance of everything from `nt`
to AC ground except Dn1 crosses zero (header of `bench/tank_f0.spice`).

## Running a bench by hand

```
silt deck 4 DIR tank_sp tt       # also tank_f0, tank_pulse; corners tt ss ff
```

writes the deck the grader would run on your cell and prints the command that
runs it (`ngspice -b deck.spice` in that folder). Change the `.control`
section of that copy to sweep what you need (e.g. the S21 loss over the band).

## Notes on the models

- The spiral's model (`::silt::spiral::figures NAME` in tclsh with the
  package loaded) gives L, R_dc, R_ac at 2.7 GHz, the capacitance of the track
  to substrate and across the turns, and a one-port Q. That one-port Q
  includes the spiral's own capacitance; the Q that sets the tank's Rp is the
  series Q = w L / R_ac. Report both, named.
- The spiral model has no guard ring. Kojima Table 1 shows what a ring does
  to a spiral's L; lab 5 draws one.
- MIM: C = 2 fF/um^2 x (W + 0.15 um)(L + 0.15 um) in the kit model (plus the
  perimeter term; check with a bench).
- No diode or transistor model here snaps back, heats or breaks down its
  oxide: the pulse bench gives the network's I-V, not a pass/fail of ESD
  robustness.
