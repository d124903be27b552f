# Lab 2: inductively degenerated cascode LNA, 2.7 GHz, VDD 1.2 V (SKY130)

## Goal

Design the LNA whose input the course protects: an inductively degenerated
cascode at 2.7 GHz from a 1.2 V supply and at most 3 mA, matched to 50 ohm
**with the pad diodes of lab 1 in place**, unconditionally stable with the
package's bond wires, and with its noise figure inside the budget at every
corner. The course's product is the protected LNA: lab 4 grades your
reference-style LNA again behind the LC-tank ESD network (its `*_sys` rows),
so the match must hold with both input networks.

## Papers

The course hands out its papers in its `refs/` folder (ask your instructor
where it is kept): "Ker" is `refs/000_4d74b8b8fd5f03ee.txt`. This lab uses
Ker eq. (1) (the input impedance of the inductively degenerated stage) and
Fig. 2 (the LNA with Z_ESD at its input).

## What you derive

1. **Operating point.** Run `nfet_op` for the input device at the current
   density you choose and read gm, Cgs, Cgg, Id, Vgs and Vdsat (`size.tcl`
   takes these numbers). BSIM4's op-point `cgs` and `cgg` in ngspice are the
   intrinsic charges only: find the overlap capacitances `cgso`, `cgdo` in the
   kit's model card (`sky130_fd_pr__nfet_01v8_lvt__tt.pm3.spice`) and add
   W x cgso to Cgs, and W x cgdo to Cgd, Miller-multiplied by the cascode's
   gain from gate to the cascode node. How large is the difference?
2. **Width and fingers** for that density within the current budget.
3. **Ls** from wT Ls = Rs (Ker eq. (1)), with wT = gm / Cgs including the
   overlap.
4. **Lg** from the input resonance at 2.7 GHz. The input is not a series RLC:
   the pad diodes (2 x ~300 fF) and the spiral's own capacitances make it a
   pi network. Compute the gate impedance and transform it through Lg and the
   shunt capacitances with complex arithmetic (`size.tcl` step 2) until the
   pad sees 50 ohm. Why does a spiral act larger than its L near its
   self-resonance? The lab-4 network puts a different capacitance at the pad
   (Dn1 sits behind the tank): estimate how far apart the two optima of Lg
   are, and choose where to sit between them.
5. **Spirals.** Pick them from the project's spiral model
   (`::silt::spiral::figures NAME` gives L, R_dc, R_ac, Q and the
   capacitances): best series Q for Lg (it carries the signal and its R adds
   noise directly), small Ls, Ld sized to resonate the drain node. The model's
   capacitance to substrate reaches ground through a resistance (docs/spiral.md):
   at 2.7 GHz it is a shunt loss at each end of the spiral, not a capacitor
   you can tune with. Does a wider track raise the Q you actually get?
6. **Bias.** A current mirror (why not a resistor divider? compare Vth at
   ss and ff), the mirror ratio, Rb to isolate the gate. Feed the mirror from
   an on-chip reference that holds the current over supply and temperature
   (a constant-gm / beta multiplier, or better): what does it hold constant,
   and what does that do to Idd at 125 C? A self-biased reference has a
   zero-current state: add a start-up and check it (`lna_start`). Mirror
   devices at different Vds: how much does a 0.15 um device's current move
   with its Vds?
7. **Output**: Co (MIM) between the drain tank and the 50-ohm load sets S22
   and S21; the resistor that gives `out` its DC path sets |S22| below the
   band, and mu there is about 1/|S22|.
   **Stability with the package** (`lna_stab`: 1 nH in VDD, 0.5 nH in ground):
   where does mu reach its minimum, and which element moves it? On-chip
   decoupling (how much, damped by what) against the bond-wire resonance.
8. **Headroom** at 1.2 V: both devices saturated, how much Vds - Vdsat is
   left?
9. **Noise budget** (`lna_noise`): which devices contribute what share of
   the output noise, and how close to the limit is the worst corner?

## What you build and hand in

`silt start 2 DIR` copies `lna.sch` (the topology, placeholder sizes),
`size.tcl` (the hand sizing, procs to fill), the benches and this handout.
Name the input device M1 and the cascode M2: `lna_op` reads their Vds and
Vdsat by these names (the grader stops with a one-line message otherwise).
Keep the pins `in out vdd vss`.

Hand in `lna.sch`, `size.tcl` filled, the output of `silt grade 2 DIR` and a
short report: items 1-9 with a table "hand value / drawn or simulated /
difference" for Cin, wT, Ls, Lg, the gate impedance and Rref (tolerance 20 %
on element values; explain larger differences), and the noise budget.

## How it is graded

`silt grade 2 DIR` runs `lna_op`, `lna_sp` and `lna_stab` at tt, ss and ff
with lab 1's pad diodes in front of the LNA, and grades these rows of
`spec/spec.tsv`:

<!-- silt:rows -->
| row | what is measured | limit | unit | corners | bench: measure |
|---|---|---|---|---|---|
| vdd_headroom | supply 1.2 V: smallest Vds-Vdsat of the LNA stack (input device, cascode) at VDD = 1.2 V | >= 0.05 | V | tt ss ff | lna_op: vds_margin_v |
| idd | LNA supply current at VDD = 1.2 V | <= 3.0 | mA | tt ss ff | lna_op: idd_ma |
| s11 | worst S11 over 2.6-2.8 GHz, LNA with pad diodes | <= -10 | dB | tt ss ff | lna_sp: s11_worst_db |
| s21_tt | S21 at 2.7 GHz, LNA with pad diodes, tt and ff | >= 12 | dB | tt ff | lna_sp: s21_db |
| s21_ss | S21 at 2.7 GHz, LNA with pad diodes, ss | >= 8 | dB | ss | lna_sp: s21_db |
| nf_esd | noise figure at 2.7 GHz of the LNA with its ESD network | <= 3.5 | dB | tt ss ff | lna_sp: nf_db |
| mu | stability: smallest mu (Edwards-Sinsky) from 0.1 to 20 GHz | >= 1.0 | - | tt ss ff | lna_stab: mu_min |
| bias_start | LNA supply current after VDD ramps from 0 V in 10 us (200 us), over its DC operating point | 0.95..1.05 | - | tt ss ff | lna_start: start_ratio |
<!-- /silt:rows -->

NF is the IEEE noise figure with the source at 290 K (ngspice's `.sp` NF
takes the source at the circuit temperature, 27 C, and is already in dB; the
bench converts). mu is the Edwards-Sinsky stability factor from 0.1 to
20 GHz: mu > 1 at every frequency is unconditional stability.

## Running a bench by hand

```
silt deck 2 DIR lna_sp tt      # also lna_op, lna_stab; corners tt ss ff
```

writes the deck the grader would run on your `lna.sch` and prints the
command that runs it. `nfet_op` and `lna_noise` are not graded: they are your
sizing and noise-budget tools. Run them by filling their placeholders by hand
(`nfet_op` needs only the kit library and a corner; set WTOT, NF, JD in its
`.param` line):

```
cd DIR/lab2 && mkdir -p run && cd run
sed -e "s#{{LIB}}#$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice#" \
    -e "s#{{CORNER}}#tt#" ../bench/nfet_op.spice > deck.spice
cp $PDK_ROOT/sky130A/libs.tech/ngspice/spinit .spiceinit && ngspice -b deck.spice
```

For `lna_noise` also replace `{{DUT}}` by the netlist `silt deck 2 DIR lna_sp
tt` wrote beside its deck, and the diode sizes `{{DP_AREA}}` 490,
`{{DP_PERIM}}` 88.5, `{{DN_AREA}}` 289, `{{DN_PERIM}}` 68 (lab 1's 300 fF).

## Optional: a native cascode

Replace M2 by a native `nfet_03v3_nvt` (L = 0.5 um, its minimum). A native
device conducts at Vgs ~ 0: where must its gate sit for M1 to keep its Vds,
and what does that cost (a divider, its bypass)? Compare S21, S12, NF and
S11 with the lvt cascode at the same current and say when a native cascode
earns its place.
