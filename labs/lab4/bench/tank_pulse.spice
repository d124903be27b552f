* SILT lab 4: peak pad voltage of esd_tank in the four ESD-stress modes
* (docs/milestone1.md section 7): trapezoid current into the pad, 1.33 A peak,
* 10 ns rise, 100 ns flat, 10 ns fall; PD (+, VDD grounded), PS (+, VSS
* grounded), ND (-, VDD grounded), NS (-, VSS grounded); the other rail floats
* (10 Mohm to ground). One cell, four transient runs in one process: `alter`
* sets the polarity and which rail is grounded (1 mohm) or floating (10 Mohm).
* The kit models have no snapback and no thermal failure: the numbers are the
* voltages the LNA gate would see if every device survived.
* pad_v_xx: peak |V(pad)| (V); pad_v_xx_flat: |V(pad)| at t = 100 ns (the
* flat top, where the spiral is its DC resistance). A run that aborts
* (timestep too small) gives nan for its mode, never the peak of the part
* that ran (an aborted NS run once reported 6.14 V where the whole pulse
* gives 7.5 V). Default tolerances; with the kit's intended diode rs each
* 130 ns run takes well under a second after the model load.
* Runs stop when |V(pad)| passes 15 V (3x the limit): a pad that high has
* failed, and a junction pushed into breakdown made the step control crawl
* (a cell without Dp1: > 5 min for one mode); the peak so far is printed.
* Start: the unpowered chip, every node at 0 V (`uic`). With no source on,
* that is the DC solution; the operating-point solver, left to find it on the
* 10 Mohm floating rail, landed once in 30 Monte Carlo draws (lab 4, mc seed
* 20) on a spurious state (pad -2.48 V, VSS -4.71 V with no current in: its
* printed initial transient solution) and ND read 9.06 V; from 0 V, 4.67 V.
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
  stop when v(pad) > 15
  tran 0.1n 130n 0 50p uic
  delete all
  let pad_v_pd = vecmax(abs(v(pad)))
  meas tran t_pd find v(pad) at=100n
  let pad_v_pd_flat = abs(t_pd)
  if time[length(time)-1] < 129.9e-9
    * stopped at 15 V: the peak stands (a FAIL); else aborted: -1, printed nan
    if pad_v_pd < 15
      let pad_v_pd = -1
    end
    let pad_v_pd_flat = -1
  end
  * PS: +, VSS grounded, VDD floating
  alter Rdd 10Meg
  alter Rss 1m
  stop when v(pad) > 15
  tran 0.1n 130n 0 50p uic
  delete all
  let pad_v_ps = vecmax(abs(v(pad)))
  meas tran t_ps find v(pad) at=100n
  let pad_v_ps_flat = abs(t_ps)
  if time[length(time)-1] < 129.9e-9
    * stopped at 15 V: the peak stands (a FAIL); else aborted: -1, printed nan
    if pad_v_ps < 15
      let pad_v_ps = -1
    end
    let pad_v_ps_flat = -1
  end
  * NS: -, VSS grounded, VDD floating
  alter @ipad[pulse] = [ 0 -1.33 0 10n 10n 100n 1 ]
  stop when v(pad) < -15
  tran 0.1n 130n 0 50p uic
  delete all
  let pad_v_ns = vecmax(abs(v(pad)))
  meas tran t_ns find v(pad) at=100n
  let pad_v_ns_flat = abs(t_ns)
  if time[length(time)-1] < 129.9e-9
    * stopped at 15 V: the peak stands (a FAIL); else aborted: -1, printed nan
    if pad_v_ns < 15
      let pad_v_ns = -1
    end
    let pad_v_ns_flat = -1
  end
  * ND: -, VDD grounded, VSS floating
  alter Rdd 1m
  alter Rss 10Meg
  stop when v(pad) < -15
  tran 0.1n 130n 0 50p uic
  delete all
  let pad_v_nd = vecmax(abs(v(pad)))
  meas tran t_nd find v(pad) at=100n
  let pad_v_nd_flat = abs(t_nd)
  if time[length(time)-1] < 129.9e-9
    * stopped at 15 V: the peak stands (a FAIL); else aborted: -1, printed nan
    if pad_v_nd < 15
      let pad_v_nd = -1
    end
    let pad_v_nd_flat = -1
  end
  echo SILT-BEGIN
  let r = tran1.pad_v_pd
  if r < 0
    echo "pad_v_pd = nan"
  else
    echo "pad_v_pd = $&r"
  end
  let r = tran1.pad_v_pd_flat
  if r < 0
    echo "pad_v_pd_flat = nan"
  else
    echo "pad_v_pd_flat = $&r"
  end
  let r = tran2.pad_v_ps
  if r < 0
    echo "pad_v_ps = nan"
  else
    echo "pad_v_ps = $&r"
  end
  let r = tran2.pad_v_ps_flat
  if r < 0
    echo "pad_v_ps_flat = nan"
  else
    echo "pad_v_ps_flat = $&r"
  end
  let r = tran3.pad_v_ns
  if r < 0
    echo "pad_v_ns = nan"
  else
    echo "pad_v_ns = $&r"
  end
  let r = tran3.pad_v_ns_flat
  if r < 0
    echo "pad_v_ns_flat = nan"
  else
    echo "pad_v_ns_flat = $&r"
  end
  let r = tran4.pad_v_nd
  if r < 0
    echo "pad_v_nd = nan"
  else
    echo "pad_v_nd = $&r"
  end
  let r = tran4.pad_v_nd_flat
  if r < 0
    echo "pad_v_nd_flat = nan"
  else
    echo "pad_v_nd_flat = $&r"
  end
  echo SILT-END
.endc
.end
