# SILT architecture and contracts

Every lab plugs into the grader through four small contracts. Keep to them and
the grader needs no code per lab.

## 1. Folders

```
bin/silt                 tclsh entry point (verbs: start grade ref fault sheet spec help)
lib/silt/                one Tcl package `silt` (spec, bench, measure, report, cli, spiral, ...)
lib/xschem/              the project's own xschem symbols (spiral.sym, ...)
spec/spec.tsv            the specification table (data)
labs/labN/lab.tcl        what the grader needs to know about lab N (data, see 4.)
labs/labN/starter/       what `silt start N DIR` copies
labs/labN/ref/           reference solution (graded by `silt ref N`)
labs/labN/bench/         ngspice bench templates (see 2.)
labs/labN/handout.md
tests/*.test             tcltest files; tests/cases/ (our own inputs), tests/fixtures/ (from elsewhere)
build/                   everything generated (git-ignored)
```

## 2. Bench templates

A bench is a complete ngspice deck a designer can run by hand after replacing
its placeholders. Placeholders are `{{NAME}}`; the grader always fills

| placeholder | value |
|---|---|
| `{{LIB}}` | `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` |
| `{{CORNER}}` | `tt`, `ss`, `ff`, ... |
| `{{DUT}}` | absolute path of the netlist of the student's cell(s) (`.subckt` definitions) |
| `{{RUNDIR}}` | absolute path of the private run folder |

and `{{TEMP}}` (27, C) and `{{VDD}}` (1.2, V), which `--pvt` sets per point
(lib/silt/pvt.tcl: a bench that reads the supply from `{{VDD}}` and the
temperature from `{{TEMP}}` runs its nine temperature/supply points in one
ngspice process), and any further `{{NAME}}` from the lab's `params` dict or
`uses` key (section 4). So a deck has

```
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
```

All analyses of one bench run in ONE ngspice process (the model library takes
~3.6 s to load). The bench prints its results, and only its results, between
two marker lines, one `name = value` a line:

```
.control
  ...
  echo SILT-BEGIN
  print s21_db nf_db          $ each a scalar: prints "s21_db = 1.234e+01"
  echo "pad_v_ps = $&pad_v_ps" $ same format by echo
  echo SILT-END
.endc
```

Names say what and which unit: `s21_db`, `s11_worst_db`, `nf_db`, `idd_ma`,
`pad_v_ps`, `cd_ff`, `tank_f0_ghz`. A measure that cannot be computed is left
out or printed as `nan`; the grader reports it as missing and the row FAILs.
Do not write files outside `{{RUNDIR}}`.

The runner copies `libs.tech/ngspice/spinit` as `.spiceinit` into each run
folder and runs `ngspice -b deck.spice` there.

Run by hand:

```
sed -e "s#{{LIB}}#$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice#" \
    -e "s#{{CORNER}}#tt#" -e "s#{{DUT}}#$PWD/dut.spice#" -e "s#{{RUNDIR}}#$PWD#" \
    labs/lab2/bench/lna_sp.spice > deck.spice
cp $PDK_ROOT/sky130A/libs.tech/ngspice/spinit .spiceinit && ngspice -b deck.spice
```

## 3. The student's cell

A submission folder holds xschem schematics. The grader netlists the lab's top
cell with xschem in batch into build/ as a subcircuit:

```
xschem -n -s -q -x -r --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
       --tcl 'set top_is_subckt 1' -o OUTDIR cell.sch
```

and the benches instantiate that subcircuit by the pin order given in lab.tcl.
Project symbols live in `lib/xschem/` (added to XSCHEM_LIBRARY_PATH by the grader).

Spirals: a spiral instance names its geometry in its model name,
`spiral_n<turns>_w<width um>_s<space um>_d<outer um>` with `p` for a decimal
point (`spiral_n4p5_w10_s2_d200`), pins `p1 p2 sub`. The grader finds every such
name in the netlist and appends the `.subckt` that `::silt::spiral::subckt`
writes for it, so geometry has one source.

## 4. labs/labN/lab.tcl

A Tcl dict (data, no procs):

```
title   "..."
cell    lna                      ;# top schematic lna.sch, netlisted as .subckt lna
files   {lna.sch}                ;# what a submission must contain
benches {
  lna_sp {template bench/lna_sp.spice corners {tt ss ff}}
}
params  {}                       ;# extra {{NAME}} values
faults  {
  lna_width_cut {file lna.sch map {{nf=8} {nf=4}} expect_fail {nf_esd s11} corners {tt}}
                                 ;# corners: where the fault shows (default: all)
}
uses    {LNA {lab 2 cell lna}}   ;# {{LNA}} = netlist of lab 2's reference lna (system benches)
pins    {in out vdd vss}         ;# the cell's pins (order normalised, names checked)
devices {M1 nfet_01v8_lvt}       ;# instances the benches read by name (op points)
```

A fault and a test case are made the same way (`::silt::lab::patch`): a copy
of the reference with text edits, each `from` found exactly once, so a stale
edit stops loudly. A test case folder holding `case.tcl`
(`edits {{file F map {from to ...}} ...}`, with a comment saying what it breaks)
is built under `build/.../case/`; a folder without one is graded as it is.

Spec rows (spec/spec.tsv) name the lab, bench and measure that grade them.
