* SILT lab 5: peak pad voltage of the EXTRACTED input cell in the four
* ESD-stress modes (docs/milestone1.md section 7): trapezoid current into
* the pad, 1.33 A peak, 10 ns rise, 100 ns flat, 10 ns fall; PD (+, VDD
* grounded), PS (+, VSS grounded), ND (-, VDD grounded), NS (-, VSS
* grounded); the other rail floats (100 kohm to ground, see below). The LNA
* device's nodes go to the cell's VSS through 1 kohm (it is off and not on
* the pad here; in the LNA its source goes to VSS through Ls, its gate to a
* bias network): with 100 kohm the step collapsed at ff in PD on its nodes
* behind the bus R (measured), with 1 kohm it runs.
* One cell, four transient runs in one process (`alter`), as
* labs/lab4/bench/tank_pulse.spice.
*
* Convergence (issue 8, measured): the earlier form of this bench (four
* copies of the cell in one circuit, grounded rails as ideal 0 V sources)
* stopped with "Timestep too small ... trouble with node vpd_dd#branch".
* Cause, reduced to a 3-line deck (build/lab5 notes in handout.md): the
* kit's pd2nw/pw2nd models carry no effective series resistance (rs is
* area-scaled to ~1e-9 ohm; measured: V(1.33 A) - V(10 mA) = 0.17 V, the
* ideal-diode n*Vt*ln(133)), so at the pulse's fall corner (t = 120 ns) a
* forward diode straight onto an ideal voltage source makes the source
* branch current jump with nothing to limit it, and the step collapses.
* One pulse diode into a 0 V source fails the same way; into 1 mohm it
* runs. So a grounded rail is 1 mohm to ground (as in lab 4), a floating
* rail 10 Mohm. With four copies the common step also stalled at 71 ps
* (PD's corner problem) and, with 1 mohm rails, crawled (> 600 s): one
* cell per run lets each mode keep its own step. No parasitic was removed
* and no tolerance was loosened (method=gear, rshunt, reltol 3e-3..1e-2
* were tried and neither fixed nor sped it up: not used).
* Tolerances (as labs/lab1/bench/esd_pulse.spice): abstol 100 uA, vntol
* 100 uV. With the default abstol (1 pA) ngspice holds ~3 ps steps through
* the flat top (the tank rings at numerical-noise level) and one mode took
* > 300 s; with these it takes 5-6 s. Both are far below the 1.33 A pulse and
* the volts measured; checked on the extracted cell (tt): ND 6.938 V at
* 1e-4/1e-4 vs 6.920 V at abstol 1e-6, vntol 1e-5 (0.3 %), PS 2.550 vs
* 2.569 V (0.7 %), and PS 2.567 V at the defaults.
* Series R of the wiring: in the DUT (flow.tcl wire_r, square counting on
* the drawn straps and vias); the spiral's R is its model's. The kit models
* have no snapback and no thermal failure.
* Floating rail: 100 kohm to ground (issue 12, measured on the extracted
* cell with the wiring R, ff): with 10 Mohm and abstol 1 uA a floating
* node's KCL tolerance is 10 V, its potential is undefined and the step
* collapsed ("timestep too small", trouble with a node of the floating net)
* in PD or NS, a different mode each try; 100 kohm carries < 0.1 mA at
* 10 V, under 1e-4 of the pulse.
* Second method: the extracted cell with the wiring R is ill-conditioned in
* the modes with a floating rail (measured, tt/ss/ff: a step collapse at
* ~3.6 ns in NS or ~15 ns in PD whose time and node move with any change of
* the netlist or the tolerances, e.g. 100 vs 10 kohm on the floating rail).
* A mode whose run stops early is run again with another print step (so
* another maximum step: 50, 20, 30, 70 ps; tstep_xx says which one ran to
* the end); where two of them run they agree within 0.5 % (measured).
* (gear integration was tried first: it ran past 300 s at tt.)
* With Dn1 as pw2nd_11v0 (1100 um2) PD at ff stopped at all four steps
* (trouble with node nt_dn1, run with the grader's .spiceinit, num_threads=1)
* and ran at 8e-11 s (2.9236 V, as tt/ss): four more steps are tried last.
* pad_v_xx: peak |V(pad)| (V); pad_v_xx_flat: |V(pad)| at t = 100 ns.
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
.option abstol=1e-6 vntol=1e-5
Ipad 0 pad PULSE(0 1.33 0 10n 10n 100n 1)
Rdd vdd 0 1m
Rss vss 0 100k
* The rest of the chip on each rail: 10 pF to ground (the lab-2 LNA alone
* puts 43 pF of MIM decoupling between VDD and VSS). Without it the floating
* rail is a node with no capacitance held by a junction at ~0.6 V: with an
* undersized clamp (400-2000 um) PD crawled for 86-153 s at 2-3 ps steps
* (VSS chattering +-15 mV, 27 Newton iterations a step), near the bench's
* 140 s limit; with it 38 s (400 um, tt). Measured on the reference, tt/ss/ff:
* PD and PS move < 0.5 mV, ND -22/-2/0 mV, NS -58/+12/+9 mV, inside this
* bench's own step-to-step spread (ND 6.52-6.63 V over 20-50 ps at tt).
Cdd vdd 0 10p
Css vss 0 10p
Rg lg vss 1k
Rs ls vss 1k
Rd ld vss 1k
Xdut pad vdd vss nt lg ls ld cell5
.control
  * PD: +, VDD grounded, VSS floating
  foreach ts 5e-11 2e-11 3e-11 7e-11 4e-11 6e-11 8e-11 1e-10
    tran $ts 130e-9
    let e = vecmax(time)
    set tstep_pd = $ts
    if e > 129e-9
      break
    end
  end
  let e = vecmax(time)
  let pk = vecmax(abs(v(pad)))
  let fl = abs(v(pad)[length(time)-1])
  meas tran t_pd find v(pad) at=100n
  let fl = abs(t_pd)
  set end_pd = "$&e"
  set pk_pd = "$&pk"
  set fl_pd = "$&fl"
  if e < 129n
    set pk_pd = nan
    set fl_pd = nan
  end
  * PS: +, VSS grounded, VDD floating
  alter Rdd 100k
  alter Rss 1m
  foreach ts 5e-11 2e-11 3e-11 7e-11 4e-11 6e-11 8e-11 1e-10
    tran $ts 130e-9
    let e = vecmax(time)
    set tstep_ps = $ts
    if e > 129e-9
      break
    end
  end
  let e = vecmax(time)
  let pk = vecmax(abs(v(pad)))
  let fl = abs(v(pad)[length(time)-1])
  meas tran t_ps find v(pad) at=100n
  let fl = abs(t_ps)
  set end_ps = "$&e"
  set pk_ps = "$&pk"
  set fl_ps = "$&fl"
  if e < 129n
    set pk_ps = nan
    set fl_ps = nan
  end
  * NS: -, VSS grounded, VDD floating
  alter @ipad[pulse] = [ 0 -1.33 0 10n 10n 100n 1 ]
  foreach ts 5e-11 2e-11 3e-11 7e-11 4e-11 6e-11 8e-11 1e-10
    tran $ts 130e-9
    let e = vecmax(time)
    set tstep_ns = $ts
    if e > 129e-9
      break
    end
  end
  let e = vecmax(time)
  let pk = vecmax(abs(v(pad)))
  let fl = abs(v(pad)[length(time)-1])
  meas tran t_ns find v(pad) at=100n
  let fl = abs(t_ns)
  set end_ns = "$&e"
  set pk_ns = "$&pk"
  set fl_ns = "$&fl"
  if e < 129n
    set pk_ns = nan
    set fl_ns = nan
  end
  * ND: -, VDD grounded, VSS floating
  alter Rdd 1m
  alter Rss 100k
  foreach ts 5e-11 2e-11 3e-11 7e-11 4e-11 6e-11 8e-11 1e-10
    tran $ts 130e-9
    let e = vecmax(time)
    set tstep_nd = $ts
    if e > 129e-9
      break
    end
  end
  let e = vecmax(time)
  let pk = vecmax(abs(v(pad)))
  let fl = abs(v(pad)[length(time)-1])
  meas tran t_nd find v(pad) at=100n
  let fl = abs(t_nd)
  set end_nd = "$&e"
  set pk_nd = "$&pk"
  set fl_nd = "$&fl"
  if e < 129n
    set pk_nd = nan
    set fl_nd = nan
  end
  * trust the artefact: a mode whose run stopped early (timestep too small
  * with every step) prints nan
  echo SILT-BEGIN
  echo "pad_v_pd = $pk_pd"
  echo "pad_v_ps = $pk_ps"
  echo "pad_v_ns = $pk_ns"
  echo "pad_v_nd = $pk_nd"
  echo "pad_v_pd_flat = $fl_pd"
  echo "pad_v_ps_flat = $fl_ps"
  echo "pad_v_ns_flat = $fl_ns"
  echo "pad_v_nd_flat = $fl_nd"
  echo "end_pd = $end_pd"
  echo "end_ps = $end_ps"
  echo "end_ns = $end_ns"
  echo "end_nd = $end_nd"
  echo "tstep_pd = $tstep_pd"
  echo "tstep_ps = $tstep_ps"
  echo "tstep_ns = $tstep_ns"
  echo "tstep_nd = $tstep_nd"
  echo SILT-END
.endc
.end
