# SILT: an LC-tank ESD-protected 2.7 GHz LNA input on SKY130

On a fresh machine of this kind (Debian, sky130A under `$PDK_ROOT`, ngspice,
xschem, magic, netgen, klayout on PATH):

```
make setup && bin/silt ref 2      # install, check the tools, grade lab 2's reference LNA at tt/ss/ff
make test                          # the whole test suite (tcltest); ends "N passed, N failed"
```

`bin/silt spec` prints the specification table; `bin/silt ref 1` and
`bin/silt ref 4` grade the ESD network without and with the LC tank;
`bin/silt ref 5` signs off the laid-out input cell;
`make spiral` builds, checks and extracts the 4.5-turn tank spiral.
The reference figures, corner by corner, with plots and provenance:
[docs/datasheet.md](docs/datasheet.md) (`bin/silt sheet` writes it).

## What it is

A graded lab course, and its grader, on protecting a 2.7 GHz LNA input with a
resonant LC-tank ESD network (Ker et al., see `../shared/refs/INDEX.md`).
Students work from the shell:

| command | does |
|---|---|
| `silt start N DIR [--no-open]` | copies lab N's starter, benches and handout to `DIR/labN` (never overwrites), opens the schematic in xschem |
| `silt grade N DIR` | netlists the student's schematic with xschem, runs the lab's ngspice benches at every corner in parallel, each step in a bubblewrap sandbox (docs/architecture.md, 5), prints one row per (spec row, corner) with a hint under each FAIL and `grade lab N: P passed, F failed`; exit 0 all pass, 1 a FAIL, 2 refused input |
| `silt ref N` | the same on the reference solution |
| `silt grade N DIR --pvt` / `--mc N` | the lab's benches over 5 corners x -40/27/125 C x 1.08/1.2/1.32 V, or N Monte Carlo runs (`mc` and `tt_mm`, seeds 1..N); min/typ/max or mean/sigma/yield per row (lib/silt/pvt.tcl; not part of `silt ref`) |
| `silt fault N NAME` | breaks a copy of the reference in a named way; exit 0 only if the grader catches it |
| `silt faults N` | lists lab N's faults and the rows each must fail |
| `silt deck N DIR BENCH CORNER` | writes the ngspice deck the grader would run on the submission in DIR, and prints the one command that runs it by hand |
| `silt grade N CLASSDIR/* --csv F --json F` | grades a class one submission after another (a progress line each, a summary), rows with hints for staff |
| `silt sheet [--no-plots]` | grades every reference and writes the datasheet [docs/datasheet.md](docs/datasheet.md) (brief figure, limit, min / typ / max over tt/ss/ff, worst corner, schematic against extracted, rows not met, provenance) and its plots docs/img/*.png (S21/S11/NF, tank impedance, pulse waveforms, spiral L and Q, the cell's layout); progress on stderr |
| `silt spec` | the specification table: limit in force, the brief's figure, the reason |

Labs:

- 1 pad diodes + RC power clamp, four-mode pulse
- 2 cascode LNA at 1.2 V
- 3 the cost of Z_ESD (compared, not graded)
- 4 the LC tank
- 5 the input cell laid out (DRC, LVS, extraction)
- 6 the protected LNA (lab 2 + lab 4) over process, temperature and supply, and a fixed-seed Monte Carlo read with King et al.'s monitor regression (`monitor.tcl`, `fit.tcl`; no schematic)
- 7 a single-balanced downconversion mixer (2.7 GHz to 100 MHz) behind the protected LNA, laid out and signed off on its extracted layout, with the LNA + mixer cascade

State of this release: labs 1, 2, 4, 5, 6 and 7 are graded (`silt ref N`,
`silt grade N DIR`; `silt fault N NAME` where lab.tcl names faults); lab 3 is
compared. `bin/silt ref 5`
lays the input cell out in Magic, runs full DRC, LVS, extraction and the
benches on the extracted cell; `tclsh labs/lab5/flow.tcl` runs the layout flow
alone.
Lab 6 grades the system at five process corners x three temperatures x three
supplies and the student's Monte Carlo analysis (`fit.tcl`) against the
grader's own, per section (`mc`, `tt_mm`).
Lab 7 grades the mixer on its extracted layout (`labs/lab7/flow.tcl`: DRC,
LVS, extraction) and the cascade with the lab-2 LNA; its noise method is
validated on an ideal commutator (`labs/lab7/bench/nf_validate.spice`).
The rows a reference does not meet, with their measured values and causes,
are listed in `spec/unmet.tsv`; the figures are in
[docs/datasheet.md](docs/datasheet.md).

## Layout

```
bin/silt            CLI (tclsh 8.6)
lib/silt/           the Tcl package: spec, bench (templates, parallel runner), measure, report, lab, cli, spiral
lib/xschem/         the project's own xschem symbols
spec/spec.tsv       the specification table (data), fixed at milestone 1: docs/milestone1.md
labs/labN/          lab.tcl (what the grader needs), starter/, ref/, bench/, handout.md
docs/               datasheet.md (the reference figures and plots, `silt sheet`), architecture.md (the contracts),
                    milestone1.md (hand analysis), plots/ (the datasheet's plot benches and gnuplot scripts)
tests/              tcltest files; tests/cases/ (our inputs), tests/fixtures/ (from elsewhere)
build/              everything generated (git-ignored)
```

## Setup notes

`make setup` (`setup/setup.sh`) installs from Debian, versions pinned,
`xvfb` and `xauth` (to test `silt start` with a real xschem window),
`gnuplot-nox` and `imagemagick` (the datasheet's plots), `bubblewrap` (the
grader's sandbox) and `libjemalloc2` (ngspice's allocator), and klayout-pex
from PyPI into `build/venv-pex` (RC extraction); it checks ngspice, xschem,
magic, netgen, klayout and the kit files, naming whatever is missing. The EDA
tools and the sky130A kit come with the machine image; they are not installed
by this project.

Benches load one section of the kit's model library (the kit's own text, its
includes made absolute): ngspice reads every section of a `.lib` file, so the
kit's own line costs 3-5 s a process and one section 0.2 s, with the same
numbers (docs/architecture.md, 2).

CI: `.ci/run` runs `make setup`, then the suite (`tests/all.tcl`, what `make
test` runs), two test units at a time on a 2-core machine. It prints every
reference's table (value, limit in force, verdict and the brief's figure, at
tt/ss/ff), what each planted fault made the grader say, the stage times, the
list of figures not yet met (`spec/unmet.tsv`) and `N passed, N failed`.
Besides the normal grades it holds labs 2, 4 and 5 over the whole PVT grid
and by 30-run Monte Carlo to `spec/unmet.tsv`, value by value, and the
committed datasheet to a fresh table. A clean clone on 2 cores
(`taskset -c 0,1 bash .ci/run`) takes 10-12 minutes (measured 2026-12-16).
