* SILT datasheet plot bench (not graded): pad voltage against time in the four
* ESD-stress modes, network {{NETNAME}}. Pulse, modes, rails (grounded 1 mohm,
* floating 10 Mohm) and tolerances as labs/lab5/bench/cell_pulse.spice: one
* cell, four transient runs (`alter`), trapezoid 1.33 A, 10 ns rise, 100 ns
* flat top, 10 ns fall. Writes {{RUNDIR}}/pulse_pd.dat ... pulse_ns.dat
* (time in s, v_pad) and prints the peaks to cross-check the graded run.
.lib {{LIB}} {{CORNER}}
{{INCLUDES}}
.option abstol=1e-6 vntol=1e-5
Ipad 0 pad PULSE(0 1.33 0 10n 10n 100n 1)
Rdd vdd 0 1m
Rss vss 0 10Meg
{{NET}}
.control
  set wr_singlescale
  set wr_vecnames
  * PD: +, VDD grounded, VSS floating
  tran 0.05n 130n
  let v_pad = v(pad)
  wrdata {{RUNDIR}}/pulse_pd.dat v_pad
  let pad_v_pd = vecmax(abs(v(pad)))
  * PS: +, VSS grounded, VDD floating
  alter Rdd 10Meg
  alter Rss 1m
  tran 0.05n 130n
  let v_pad = v(pad)
  wrdata {{RUNDIR}}/pulse_ps.dat v_pad
  let pad_v_ps = vecmax(abs(v(pad)))
  * NS: -, VSS grounded, VDD floating
  alter @ipad[pulse] = [ 0 -1.33 0 10n 10n 100n 1 ]
  tran 0.05n 130n
  let v_pad = v(pad)
  wrdata {{RUNDIR}}/pulse_ns.dat v_pad
  let pad_v_ns = vecmax(abs(v(pad)))
  * ND: -, VDD grounded, VSS floating
  alter Rdd 1m
  alter Rss 10Meg
  tran 0.05n 130n
  let v_pad = v(pad)
  wrdata {{RUNDIR}}/pulse_nd.dat v_pad
  let pad_v_nd = vecmax(abs(v(pad)))
  echo SILT-BEGIN
  echo "pad_v_pd = $&tran1.pad_v_pd"
  echo "pad_v_ps = $&tran2.pad_v_ps"
  echo "pad_v_ns = $&tran3.pad_v_ns"
  echo "pad_v_nd = $&pad_v_nd"
  echo SILT-END
.endc
.end
