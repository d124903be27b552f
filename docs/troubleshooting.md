# Troubleshooting

Symptom -> cause -> fix, one entry each, from failures met while building and
running SILT. The contracts are in architecture.md.

## Opening a lab

**xschem shows every device as "---MISSING SYMBOL---".**
xschem was started without the kit's xschemrc (the sky130 symbols) or without
`lib/xschem` (the spiral symbol). `silt start` writes an `xschemrc` into the
lab folder that loads both; xschem reads the `xschemrc` of the folder it is
started in. Fix: `cd` into the lab folder and run `xschem lna.sch` there (the
command `silt start` prints). A lab started before this release has no
`xschemrc`: start it again into a new folder and copy your schematic over.

**"PDK_ROOT is not set".**
The kit is found through `$PDK_ROOT` (the folder holding `sky130A`). Fix:
`export PDK_ROOT=/opt/pdk` (or wherever `sky130A` is) before `silt`.

## Grading (exit 2: refused, nothing simulated)

**"X is not an xschem schematic".**
The file does not start with `v {xschem version=...}` (saved by another tool,
renamed, or an empty file). Fix: save it from xschem.

**"refusing the symbolic link ... (-> ...)".**
The grader copies a submission and never follows a link out of it. Fix:
replace the link with the file itself (`cp --remove-destination TARGET LINK`).

**"netlist line N: '.include' (.lib, .control, .model ...) is not allowed".**
Something in the schematic (a code block, an attribute, a symbol's `format`)
wrote a line that is not a circuit element. Benches own analyses, includes
and models. Fix: delete the code block or attribute; use the kit's symbols.

**".subckt spiral_... (sky130_...) would replace a model the grader or the kit owns".**
A schematic of the submission has the name of one of the grader's spiral
models or of a kit device. Fix: rename your schematic and its symbol.

**"X.sch pins are {...}; the lab needs {...}".**
A pin is misnamed, missing or extra. Pin order does not matter; names do.
Fix: name the ipin/opin/iopin symbols as the handout says.

**"floating net 'net3' in lna: only XM1 connects to it".**
A wire ends unconnected (xschem names such nets net1, net2 ...). A floating
node makes the operating point singular. Fix: open the schematic, find the
named element, connect its pin.

**"xschem did not finish netlisting X.sch in 20 s".**
Netlisting takes well under a second; code in an attribute (`tcleval(...)`)
is running or waiting. Fix: remove it.

## Grading (exit 1: a row FAILs)

**"bench B at CORNER stopped at its time limit (N s, 5x the reference's M s)".**
The simulation ran far longer than the reference's: an element value orders of
magnitude off (W in um written as metres, nf or m huge), an oscillating loop,
or a transient that cannot converge ("timestep too small"). Fix: `silt deck N
DIR B CORNER` writes the exact deck and prints the command that runs it; run
it and read ngspice's messages.

**A FAIL row.** Under every FAIL line a `hint:` names the path, the element
and the direction to move (lib/silt/hints.tsv).

**Lab 3/4: "table1.tcl: time limit exceeded (10 s)" / "memory limit exceeded (256 MB)" / "result too large".**
Your Tcl runs in its own small process: one loop without end, one huge number
(`7**30000000`) or string stops it. Fix: return plain numbers, a few per call.

## Running the grader

**ngspice at ff fails with "Pclm ... is not positive".**
ngspice ran without the kit's `spinit` as `.spiceinit` in its folder. The
grader copies it into every run folder; a deck run by hand needs it too (`silt
deck` writes it).

**A deck run by hand sits 3-5 s before it simulates anything.**
It loads the kit's whole combined library: ngspice reads the includes of every
section of `.lib .../sky130.lib.spice tt` (19 sections, each including the
2 MB `models_fet.spice`), not only `tt`'s: 5.0 s on one core, 3.1 s with
jemalloc preloaded. The grader's decks name a
one-section copy instead (`sky130.tt.lib.spice` in the run folder: the kit's
section, its includes absolute; architecture.md, 2), which loads in 0.2 s and
gives the same numbers. Fix: run the deck `silt deck` writes, or point your
`.lib` line at that file.

**"bubblewrap (bwrap) is not installed".**
The grader never runs a submission outside its sandbox. Fix: `make setup`.

**setup: "MISSING a working sandbox: 'bwrap --unshare-all' fails here".**
User or PID namespaces are disabled (a container without them, or
`kernel.unprivileged_userns_clone=0` for a non-root user). Fix: run as root in
the CI container, or enable user namespaces.

**"the build folder '...' must be a plain path".**
`SILT_BUILD` (or the checkout's path) holds a space, a quote or another
character that decks and Magic scripts would split. Fix: point `SILT_BUILD` at
a plain path, e.g. `/tmp/silt-build`.

**"waiting for another grade of the same submission (lock ...)".**
Another grade of the same folder is running; this one waits for it. A lock
left by a grade that was killed is taken over once its pid is gone.

**Magic reports DRC 0 but the cell is empty or wrong.**
A subcell failed to load and Magic checked nothing of it. The lab-5 flow
checks the log and every `use` line (drc.log: "missing", "load errors").
