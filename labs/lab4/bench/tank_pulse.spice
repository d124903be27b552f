* SILT lab 4: peak pad voltage of esd_tank in the four ESD-stress modes
* (docs/milestone1.md section 7): trapezoid current into the pad, 1.33 A peak,
* 10 ns rise, 100 ns flat, 10 ns fall; PD (+, VDD grounded), PS (+, VSS
* grounded), ND (-, VDD grounded), NS (-, VSS grounded); the other rail floats
* (10 Mohm to ground). One cell, four transient runs in one process: `alter`
* sets the polarity and which rail is grounded (1 mohm) or floating (10 Mohm).
* The kit models have no snapback and no thermal failure: the numbers are the
* voltages the LNA gate would see if every device survived.
* pad_v_xx: peak |V(pad)| (V); pad_v_xx_flat: |V(pad)| at t = 100 ns (the
* flat top, where the spiral is a resistor).
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
Ipad 0 pad PULSE(0 1.33 0 10n 10n 100n 1)
Rdd vdd 0 1m
Rss vss 0 10Meg
Xdut pad vdd vss esd_tank
.control
  * PD: +, VDD grounded, VSS floating
  alter Rdd 1m
  alter Rss 10Meg
  alter @ipad[pulse] = [ 0 1.33 0 10n 10n 100n 1 ]
  tran 0.05n 130n
  let pad_v_pd = vecmax(abs(v(pad)))
  meas tran t_pd find v(pad) at=100n
  let pad_v_pd_flat = abs(t_pd)
  * PS: +, VSS grounded, VDD floating
  alter Rdd 10Meg
  alter Rss 1m
  tran 0.05n 130n
  let pad_v_ps = vecmax(abs(v(pad)))
  meas tran t_ps find v(pad) at=100n
  let pad_v_ps_flat = abs(t_ps)
  * NS: -, VSS grounded, VDD floating
  alter @ipad[pulse] = [ 0 -1.33 0 10n 10n 100n 1 ]
  tran 0.05n 130n
  let pad_v_ns = vecmax(abs(v(pad)))
  meas tran t_ns find v(pad) at=100n
  let pad_v_ns_flat = abs(t_ns)
  * ND: -, VDD grounded, VSS floating
  alter Rdd 1m
  alter Rss 10Meg
  tran 0.05n 130n
  let pad_v_nd = vecmax(abs(v(pad)))
  meas tran t_nd find v(pad) at=100n
  let pad_v_nd_flat = abs(t_nd)
  let pad_v_pd = tran1.pad_v_pd
  let pad_v_ps = tran2.pad_v_ps
  let pad_v_ns = tran3.pad_v_ns
  let pad_v_pd_flat = tran1.pad_v_pd_flat
  let pad_v_ps_flat = tran2.pad_v_ps_flat
  let pad_v_ns_flat = tran3.pad_v_ns_flat
  echo SILT-BEGIN
  print pad_v_pd pad_v_ps pad_v_nd pad_v_ns
  print pad_v_pd_flat pad_v_ps_flat pad_v_nd_flat pad_v_ns_flat
  echo SILT-END
.endc
.end
