* SILT lab 1: four-mode current-pulse bench (PD, PS, ND, NS) for cell esd (pins pad vdd vss)
*
* Pulse (fixed at milestone 1): trapezoid current, 1.33 A peak (2 kV HBM peak
* current through 1.5 kOhm; no ESD level is claimed), 10 ns rise, 100 ns flat
* top, 10 ns fall (TLP-like). Four copies of the DUT, one per stress mode, each
* with its own source, simulated in one transient run:
*   PD: +pulse into pad, VDD grounded, VSS floating
*   PS: +pulse into pad, VSS grounded, VDD floating
*   ND: -pulse into pad, VDD grounded, VSS floating
*   NS: -pulse into pad, VSS grounded, VDD floating
* A floating rail is held by 10 MOhm to ground (bench only); every node starts
* at 0 V (unpowered chip). pad_v_xx = peak |v(pad)| relative to the grounded
* rail (V). In PS mode the grounded VSS pin carries the clamp current
* (vdd floats, Dn1 is reverse biased): clamp_i_ps_a = peak |i(VSS pin)| (A);
* clamp_vg_ps_v = peak v(gate) (clamp gate net, must be named "gate").
*
* Validity: the kit diode models have no snapback, no self-heating and no
* breakdown beyond bv (pd2nw 12.69 V, pw2nd 11.7 V at tt); the MOS models are
* not characterised above 1.8 V. Loaded in ngspice 45 with area/perim in um^2/um,
* the kit's diode series resistance rs becomes ~1e-12 Ohm (see handout.md), so
* the forward diode drop here is the junction only.
*
* Numerics: that ~1e-12 Ohm rs makes the diode's internal-node current noisy at
* the 1e-4 A level (floating-point round-off through 1e12 S). With the default
* abstol = 1 pA ngspice rejects step after step and never finishes (measured:
* >15 min for 130 ns). abstol = 100 uA is far below the 1.33 A pulse and the
* mA-level clamp currents of interest. tmax = 10 ps on the rising edge
* resolves the sub-ns overshoot while the clamp turns on (tmax 20 ps vs 5 ps
* changed PS by 60 mV); the whole pulse then runs with tmax = 1 ns.
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
.option abstol=1e-4 vntol=1e-4

.param ipk=1.33

* PD
Xpd pad_pd 0 vss_pd esd
Rpd vss_pd 0 10Meg
Ipd 0 pad_pd PULSE(0 {ipk} 1n 10n 10n 100n 1)
* PS (VSS pin grounded through a 0 V ammeter)
Xps pad_ps vdd_ps vss_ps esd
Rps vdd_ps 0 10Meg
Vps_vss vss_ps 0 0
Ips 0 pad_ps PULSE(0 {ipk} 1n 10n 10n 100n 1)
* ND
Xnd pad_nd 0 vss_nd esd
Rnd vss_nd 0 10Meg
Ind 0 pad_nd PULSE(0 {-ipk} 1n 10n 10n 100n 1)
* NS
Xns pad_ns vdd_ns 0 esd
Rns vdd_ns 0 10Meg
Ins 0 pad_ns PULSE(0 {-ipk} 1n 10n 10n 100n 1)

.control
  * run 1: the rising edge with fine steps (the clamp turns on within ~1 ns)
  tran 0.1n 16n 0 10p
  let e_pd = vecmax(abs(v(pad_pd)))
  let e_ps = vecmax(abs(v(pad_ps)))
  let e_nd = vecmax(abs(v(pad_nd)))
  let e_ns = vecmax(abs(v(pad_ns)))
  let e_ips = vecmax(abs(i(vps_vss)))
  * run 2: the whole pulse (flat top, fall) with steps set by the tolerances
  tran 0.1n 130n 0 1n
  let pad_v_pd = vecmax(abs(v(pad_pd)))
  if tran1.e_pd > pad_v_pd
    let pad_v_pd = tran1.e_pd
  end
  let pad_v_ps = vecmax(abs(v(pad_ps)))
  if tran1.e_ps > pad_v_ps
    let pad_v_ps = tran1.e_ps
  end
  let pad_v_nd = vecmax(abs(v(pad_nd)))
  if tran1.e_nd > pad_v_nd
    let pad_v_nd = tran1.e_nd
  end
  let pad_v_ns = vecmax(abs(v(pad_ns)))
  if tran1.e_ns > pad_v_ns
    let pad_v_ns = tran1.e_ns
  end
  let clamp_i_ps_a = vecmax(abs(i(vps_vss)))
  if tran1.e_ips > clamp_i_ps_a
    let clamp_i_ps_a = tran1.e_ips
  end
  let clamp_vg_ps_v = vecmax(v(xps.gate))
  * an aborted transient (timestep too small) leaves partial waveforms: nan then
  let tend1 = tran1.time[length(tran1.time)-1]
  let tend2 = time[length(time)-1]
  echo SILT-BEGIN
  if tend1 > 15.9e-9 & tend2 > 129.9e-9
    print pad_v_pd pad_v_ps pad_v_nd pad_v_ns
    print clamp_i_ps_a clamp_vg_ps_v
  else
    echo "pad_v_pd = nan"
    echo "pad_v_ps = nan"
    echo "pad_v_nd = nan"
    echo "pad_v_ns = nan"
  end
  echo SILT-END
.endc
.end
