# SILT architecture and contracts

Every lab plugs into the grader through four small contracts. Keep to them and
the grader needs no code per lab.

## 1. Folders

```
bin/silt                 tclsh entry point (verbs: start grade ref fault faults deck sheet spec help)
lib/silt/                one Tcl package `silt` (spec, bench, measure, report, cli, spiral, ...)
lib/silt/tclrun.tcl      runs a student's Tcl in its own sandboxed tclsh (see 5.)
lib/silt/flowrun.tcl     runs a lab's layout flow in the sandbox (see 5.)
lib/silt/hints.tsv       what a student can do about each FAILed spec row (data)
lib/silt/ref_seconds.tsv the reference's run time per bench: the bench time limits (data)
lib/xschem/              the project's own xschem symbols (spiral.sym, ...)
spec/spec.tsv            the specification table (data)
labs/labN/lab.tcl        what the grader needs to know about lab N (data, see 4.)
labs/labN/starter/       what `silt start N DIR` copies
labs/labN/ref/           reference solution (graded by `silt ref N`)
labs/labN/bench/         ngspice bench templates (see 2.)
labs/labN/handout.md
tests/*.test             tcltest files; tests/cases/ (our own inputs, tests/cases/hostile: submissions
                         that attack the grader), tests/fixtures/ (from elsewhere)
docs/datasheet.md        the reference figures (`silt sheet`); docs/plots/ its plot benches (not graded)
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
ngspice process), and any further `{{NAME}}` from the lab's `params` dict
(section 4). Cells of other labs a bench instantiates (the lab-2 reference
LNA behind lab 4's network) are in `{{DUT}}` too: the lab's `parts` key
(section 4). So a deck has

```
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
```

All analyses of one bench run in ONE ngspice process (each process loads the
model library once; below). The bench prints its results, and only its results, between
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
folder, points the deck's `.lib KITLIB CORNER` line at `sky130.CORNER.lib.spice`
beside it (the kit's own section CORNER, line for line, its relative includes
made absolute: `::silt::kit::one_section`) and runs `ngspice -b deck.spice`
there, in the sandbox (section 5),
stopped at the bench's time limit: 5x the reference's own run time of that
bench, at least 30 s (`lib/silt/ref_seconds.tsv`, or `ref_s` in the lab's
bench entry; 300 s when unknown), or the entry's `limit_s` where a legal but
weaker design runs far longer than the reference (lab 5's cell_pulse: an
undersized clamp takes 4.5-5x the reference's time). A run stopped there FAILs its rows with a
note naming the bench, the corner, the limit and the likely cause read from
the log.

Why one section: ngspice reads the includes of every section of a `.lib`
file, not only the one it selects. The kit's combined library has 19
sections, each including `continuous/models_fet.spice` (2 MB), so the kit's
own `.lib .../sky130.lib.spice tt` parses about 40 MB of text per process:
3.1 s on one core, where the one-section file takes 0.2 s and a lab-4 bench
then runs in 0.3 s in all (its pulse bench 2 s). The models are the kit's
files, unchanged; a deck run with either line prints the same measures to
the last digit (tests/framework.test kit-2.1, kit-2.2: tt, ss, ff and a
seeded mc), so the recipe below, which writes the kit's own line, gives the
grader's numbers.

Run by hand, exactly as the grader does (the pad-diode correction of
lib/silt/kit.tcl and the spiral models included):

```
bin/silt deck 2 labs/lab2/ref lna_sp tt
#   deck: .../build/deck/lab2/ref-<hash>/lna_sp-tt/deck.spice
#   run it: cd .../build/deck/lab2/ref-<hash>/lna_sp-tt && ngspice -b deck.spice
```

Or with no SILT code at all (lab 1's `diode_cap`, which has no `params` and
no spirals; without the kit correction its capacitances differ from the
grader's in the fifth digit):

```sh
SILT=/path/to/silt                     # your SILT checkout
mkdir -p /tmp/silt-by-hand && cd /tmp/silt-by-hand
printf 'source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc\nset top_is_subckt 1\nset bespice_listen_port 0\nappend XSCHEM_LIBRARY_PATH :%s/lib/xschem\n' "$SILT" > xschemrc
xschem -n -s -q -x -r -o "$PWD" -N esd.spice "$SILT/labs/lab1/ref/esd.sch" > xschem.log 2>&1
sed -e "s#{{LIB}}#$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice#" -e "s#{{CORNER}}#tt#" \
    -e "s#{{DUT}}#$PWD/esd.spice#" -e "s#{{RUNDIR}}#$PWD#" "$SILT/labs/lab1/bench/diode_cap.spice" > deck.spice
cp "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" .spiceinit
ngspice -b deck.spice
```

(xschem reads the `xschemrc` of the folder it runs in; `tests/framework.test`
runs this block as written.)

## 3. The student's cell

A submission folder holds xschem schematics. The grader netlists the lab's top
cell with xschem in batch into build/ as a subcircuit:

```
xschem -n -s -q -x -r --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
       --tcl 'set top_is_subckt 1' -o OUTDIR cell.sch
```

and the benches instantiate that subcircuit by the pin order given in lab.tcl.
Project symbols live in `lib/xschem/` (added to XSCHEM_LIBRARY_PATH by the grader).

The netlist is then checked line by line against a whitelist
(`::silt::lab::check_netlist`), because it is included into our decks:

- outside a subcircuit only comments;
- `.subckt NAME pins [name=number ...]` where NAME is one of the submission's
  own schematics (`NAME.sch`), never `spiral_*` or `sky130_*` (the grader's
  and the kit's models cannot be replaced), `.ends`, `.param name=number`;
- element lines of the kinds R C L K M X D Q J V I E F G H B whose tokens use
  the characters of names, numbers and expressions (no quotes, `$`, `;`, `\`).

Everything else is refused with its line number (exit 2): `.include`, `.lib`,
`.control`, `.model`, `.func`, XSPICE `a` devices, whether written by a code
block, an attribute or a symbol's `format` string. The lab's `pins` and
`devices` are checked next, and a net touching one device pin is refused as
floating. A submission is an xschem schematic (first line `v {xschem
version=...}`); anything else is refused before a tool reads it.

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
}                                ;# a bench may add ref_s (the reference's seconds) and
                                 ;# limit_s (its own time limit, with the reason beside it; section 2)
params  {}                       ;# extra {{NAME}} values
faults  {
  lna_width_cut {file lna.sch map {{nf=8} {nf=4}} expect_fail {nf_esd s11} corners {tt}}
                                 ;# corners: where the fault shows (default: all)
}
parts   {lna {lab 2 from ref}}   ;# other labs' cells joined into {{DUT}} (system benches; below)
pins    {in out vdd vss}         ;# the cell's pins (order normalised, names checked)
devices {M1 nfet_01v8_lvt}       ;# instances the benches read by name (op points)
```

A fault and a test case are made the same way (`::silt::lab::patch`): a copy
of the reference with text edits, each `from` found exactly once, so a stale
edit stops loudly. A test case folder holding `case.tcl`
(`edits {{file F map {from to ...}} ...}`, with a comment saying what it breaks)
is built under `build/.../case/`; a folder without one is graded as it is.

Spec rows (spec/spec.tsv) name the lab, bench and measure that grade them.

Keys a lab may add (lab 6 uses them):

```
cell     {}                            ;# no schematic of its own ...
parts    {lna 2 esd_tank 4}            ;# ... but other labs' cells: each netlisted from the
                                       ;# submission if it holds CELL.sch, else from labs/labN/ref
                                       ;# (as it stands), checked as lab N checks it, joined into one DUT
                                       ;# (after the lab's own cell, if any); CELL {lab N from ref}
                                       ;# takes lab N's reference even if the folder holds CELL.sch
                                       ;# (labs 4, 5: the sys rows grade the network, the LNA is the
                                       ;# reference); a .subckt two parts share is kept once if identical
inputs   {file monitor.tcl names {MON_VDS_V {0.05 1.8}}}
                                       ;# bench parameters the student chooses: a data dict in the
                                       ;# submission, each a number in its range
analysis {script analysis.tcl proc ::lab6::analyse}
                                       ;# grader Tcl of the lab: bench results -> measures of
                                       ;# rows whose bench is not a template (lab:mc_fit:yield_pct)
```

A test case's case.tcl may add `with {2}`: lab 2's reference files are copied
into the case folder too, so an edit can break a part (a student's own lna.sch).

## 5. Sandbox, run folders, exit codes

A submission is code: xschem evaluates `tcleval(...)` in attributes while it
netlists, lab 5's `cell.tcl` and `params.tcl` run in Magic, labs 3 and 4 run
the student's Tcl. Every tool that reads a submission therefore runs under
bubblewrap (Debian `bubblewrap`, installed by `make setup`) with prlimit
(`::silt::util::sandbox`):

| step | sees read-only | writes | wall / CPU / memory / file size |
|---|---|---|---|
| xschem netlisting | system, kit, the copy of the submission | `netlist/` | 20 s / 20 s / 2 GB / 64 MB |
| ngspice, one bench at one corner | system, kit, this grade's folder | its `run/BENCH-CORNER/` | 5x reference (>= 30 s) / +10 s / 4 GB / 512 MB |
| lab 5 layout flow (Magic, netgen, xschem, KLayout) | system, kit, the copy | `flow/` | 600 s / 1200 s / 4 GB / 512 MB |
| student Tcl (lab 3 `zesd.tcl`, lab 4 `table1.tcl`) | system | its own temporary folder | time_s + 5 s / time_s + 1 s / 256 MB / 1 MB |

Common to all: `--unshare-all` (no network), a private `/tmp` and HOME, the
build tree hidden except what the table names, `--die-with-parent` (bwrap is
the grader's own child: killing or interrupting the grader ends every step) and a PID
namespace (a process a step leaves in the background dies with the step: no
process outlives a grade). Student Tcl also runs in a safe interpreter
(`lib/silt/tclrun.tcl`) and each result is capped at 4096 characters; a
process stopped by a limit gives one line ("time limit exceeded (10 s)",
"memory limit exceeded (256 MB)").

The student's folder is only read, once: `::silt::util::copy_submission`
copies regular files and folders into the run folder and refuses a symbolic
link (naming it), a device or pipe, more than 2000 files or 64 MB. The path
of the student's folder never reaches a deck, a script or a shell: tools get
paths inside the run folder, as list arguments (no `sh -c` strings), and
generated Tcl (the `xschemrc`s) quotes paths as list words.

Run folders: `build/grade/labN/<folder name>-<12 hex of sha256 of the
absolute path>/` (`ref`, `fault-NAME` for the grader's own), with `src/`
(the copy), `netlist/` or `flow/`, `run/BENCH-CORNER/`. A lock
(`<run folder>.lock`, holding the grading process's pid; a stale one is taken
over) lets one grade of a submission run at a time; a second waits. Two
grades at once, of the same or of different folders, give the tables of one
at a time, and the same submission graded twice gives byte-identical tables
(lab 5: the extracted netlist's elements are sorted, Magic writes them in a
different order from run to run).

Environment:

| variable | effect |
|---|---|
| `SILT_BUILD` | the build tree (default `build/`); a plain path (letters, digits, `_ . / + -`): decks and tool scripts name files in it |
| `SILT_JOBS` | ngspice processes at once (default: cores) |
| `SILT_CORNERS` | grade only these corners (e.g. `tt`: a quick look) |
| `SILT_QUIET=1` | no progress lines on stderr |
| `SILT_KIT_AS_SHIPPED=1` | the kit's pad-diode rs as shipped (lib/silt/kit.tcl) |
| `SILT_MALLOC=glibc` | sandboxed steps run with the system's malloc instead of jemalloc (below) |

Allocator: every sandboxed step (ngspice above all) runs with Debian's
jemalloc preloaded (`::silt::util::preload`; `libjemalloc2`, pinned in
`make setup`). `perf` on ngspice 45 loading the whole combined sky130 library
(`.lib ... tt`, one resistor) showed 45 % of its time in glibc's
malloc/free/consolidate; with jemalloc that load fell from 7.4 s to 3.8 s.
Since the runner loads one section (section 2) the gain is 5-10 % of a
bench (lab 4's benches at tt, one core: 0.30 -> 0.29 s, the pulse bench
2.07 -> 1.97 s). It changes no number: a test
(framework.test, alloc-1.1) runs one bench with each allocator and compares
every measure, and the reference tables are byte-identical.

Exit codes: 0 every row PASS; 1 a graded FAIL (or the grader could not finish
a run it started); 2 refused: unusable input (no folder, missing file, not an
xschem schematic, a link, a hostile or malformed netlist, wrong pins, a
floating net) or a bad command line; 3 a lab not in this release. A class
batch (`silt grade N DIR1 DIR2 ...`) exits with the largest.

Staff: `silt grade N CLASS/* --csv class.csv --json class.json` grades one
submission after another (each with its benches in parallel), prints one
progress line per submission on stderr and a summary line; the CSV has one
line per (submission, row, corner) with value, limit, verdict and hint, a
refused submission one line with its reason; the JSON adds the tool versions
and the seed. Every FAIL line carries a hint (`lib/silt/hints.tsv`, or
`hints {ROW TEXT}` in a lab.tcl).


## 6. Figures not yet met (spec/unmet.tsv)

One list for every run that judges the references: the normal grade
(`silt ref N`), the PVT grid (`--pvt`) and Monte Carlo (`--mc N`). A line is
a spec row, a lab, and a point: corner, `temp_c`, `vdd_v`; with the measured
value, the limit, why and what would fix it (`lib/silt/spec.tcl`,
`::silt::spec::unmet`). The point says which run it belongs to, keyed as that
run keys its verdicts:

| run | corner | temp_c, vdd_v | key |
|---|---|---|---|
| grade | one of the row's graded corners | 27, 1.2 (or `a/b/c` lists: a figure that spans the grid itself, lab 6's `pvt_pass`) | `id/corner` |
| `--pvt` | tt ss ff sf fs (sf, fs judged by the ss rows, `::silt::pvt::applies`) | one of -40 27 125, one of 1.08 1.2 1.32 | `id/corner/temp/vdd` |
| `--mc N` | mc, tt_mm (judged by the tt rows), for a row the grade does not grade at that state | 27, 1.2 | `id/state` |

A tt/ss/ff line at 27 C 1.2 V is both a grade line and a PVT line. MC: one
line per row and state, the statistic is the yield: the line is listed when
any run fails, `measured` reads `yield K/N, worst V (run r, seed s)` (the
figure that matters for a product is how many fail and how far the worst
goes; per-run lines would change with every seed). A line no run grades, a
point listed twice, or an empty why or fix is refused.

Each reference fails exactly its listed points, no more, no fewer: the normal
grade in tests/labs.test (`labN-ref-unmet`), a PVT subset in tests/pvt.test;
a `--pvt`/`--mc` run prints its own comparison (a subset run answers only for
the rows and points it graded). `silt ref N --pvt ... --unmet` (or `--mc N
--unmet`) prints the run's failing points as lines of this file, measured
value and limit filled, why and fix EMPTY: the designer writes them (the
cause, measured, and the fix) before the lines go in.
