* SILT lab 1: four-mode current-pulse bench (PD, PS, ND, NS) for cell esd (pins pad vdd vss)
*
* Pulse (fixed at milestone 1): trapezoid current, 1.33 A peak (2 kV HBM peak
* current through 1.5 kOhm; no ESD level is claimed), 10 ns rise, 100 ns flat
* top, 10 ns fall (TLP-like). One DUT, four transient runs in one process;
* `alter` sets the polarity and which rail is grounded (1 mohm) or floating
* (10 Mohm):
*   PD: +pulse into pad, VDD grounded, VSS floating
*   PS: +pulse into pad, VSS grounded, VDD floating
*   ND: -pulse into pad, VDD grounded, VSS floating
*   NS: -pulse into pad, VSS grounded, VDD floating
* A floating rail is held by 10 MOhm to ground (bench only); every node starts
* at 0 V (unpowered chip). pad_v_xx = peak |v(pad)| relative to the grounded
* rail (V); pad_v_xx_flat = |v(pad)| at 100 ns. In PS mode the grounded VSS
* pin carries the clamp current (vdd floats, Dn1 is reverse biased):
* clamp_i_ps_a = peak |v(vss)|/1 mohm (A); clamp_vg_ps_v = peak v(gate)
* (clamp gate net, must be named "gate").
*
* Validity: the kit diode models have no snapback, no self-heating and no
* breakdown beyond bv (pd2nw 12.69 V, pw2nd 11.7 V at tt); the MOS models are
* not characterised above 1.8 V. The diodes carry the kit's intended series
* resistance (rs_int, docs/kit_corrections.md), applied by the grader.
*
* Numerics: default tolerances. (With the as-shipped ~1e-12 ohm diode rs this
* bench needed abstol = 100 uA and still took ~80 s per corner; with the
* intended rs it runs in ~1 s after the model load.) tmax 50 ps: tmax
* 5 ps / 20 ps / 50 ps / 200 ps gave the four pad voltages within 1 mV of
* each other on the reference.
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

Ipad 0 pad PULSE(0 1.33 1n 10n 10n 100n 1)
Rdd vdd 0 1m
Rss vss 0 10Meg
X1 pad vdd vss esd

.control
  * PD: +, VDD grounded, VSS floating
  alter Rdd 1m
  alter Rss 10Meg
  alter @ipad[pulse] = [ 0 1.33 1n 10n 10n 100n 1 ]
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
  let clamp_i_ps_a = vecmax(abs(v(vss)))/1m
  let clamp_vg_ps_v = vecmax(v(x1.gate))
  if time[length(time)-1] < 129.9e-9
    * stopped at 15 V: the peak stands (a FAIL); else aborted: -1, printed nan
    if pad_v_ps < 15
      let pad_v_ps = -1
    end
    let pad_v_ps_flat = -1
  end
  * NS: -, VSS grounded, VDD floating
  alter @ipad[pulse] = [ 0 -1.33 1n 10n 10n 100n 1 ]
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
  let r = tran2.clamp_i_ps_a
  echo "clamp_i_ps_a = $&r"
  let r = tran2.clamp_vg_ps_v
  echo "clamp_vg_ps_v = $&r"
  echo SILT-END
.endc
.end
