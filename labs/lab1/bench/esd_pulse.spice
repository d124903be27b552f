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
* not characterised above 1.8 V. The diodes carry the kit's intended series
* resistance (rs_int, docs/kit_corrections.md), applied by the grader.
*
* Numerics: default tolerances. (With the as-shipped ~1e-12 ohm diode rs this
* bench needed abstol = 100 uA and still took ~80 s per corner; with the
* intended rs it runs in ~1 s after the 4 s model load.) One transient, tmax
* 50 ps: tmax 5 ps / 20 ps / 50 ps / 200 ps gave the four pad voltages within
* 1 mV of each other on the reference.
.lib {{LIB}} {{CORNER}}
.include {{DUT}}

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
  tran 0.1n 130n 0 50p
  let pad_v_pd = vecmax(abs(v(pad_pd)))
  let pad_v_ps = vecmax(abs(v(pad_ps)))
  let pad_v_nd = vecmax(abs(v(pad_nd)))
  let pad_v_ns = vecmax(abs(v(pad_ns)))
  let clamp_i_ps_a = vecmax(abs(i(vps_vss)))
  let clamp_vg_ps_v = vecmax(v(xps.gate))
  * an aborted transient (timestep too small) leaves partial waveforms: nan then
  let tend = time[length(time)-1]
  echo SILT-BEGIN
  if tend > 129.9e-9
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
