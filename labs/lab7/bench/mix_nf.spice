* SILT lab 7 bench mix_nf: SSB noise figure of the mixer (50 ohm source) by a
* linear periodically time-varying estimate from frozen LO states, and the
* cascade noise figure of the protected LNA + mixer (Friis).
* Method (docs/milestone7.md section 4, validated on an ideal-switch mixer
* with a known answer by bench/nf_validate.spice, tests/lab7.test):
*   1. Gc = |V_IF(100 MHz)| / |emf at 2.7 GHz|, small signal, from a
*      transient + FFT (Hann, coherent), like mix_conv.
*   2. For N = 16 LO phases th over one period, the LO is frozen at
*      lop = CM + A cos th, lon = CM - A cos th; `.noise` at 2.7 GHz gives the
*      output noise density S(th) with every generator of the circuit (the
*      kit's MOS thermal/flicker models, resistors, the source); the transfer
*      before the switches is taken at the RF frequency, where it acts.
*   3. The IF load acts at the IF, not at 2.7 GHz: each S(th) is scaled by
*      |Z(100 MHz)/Z(2.7 GHz)|^2, Z the differential impedance at the IF
*      pins in that state (ac analysis, 1 A between ifp and ifn).
*   4. S_out = mean over th of the scaled S(th) (for white generators and
*      a memoryless commutation, the time average of |h(t)|^2 = sum of the
*      sideband transfers: noise of the image and of the LO harmonics
*      folds in). F = S_out / (Gc^2 4kT Rs) (SSB: the image band's source
*      noise counts as added noise), T = 27 C like the simulation, then
*      referred to T0 = 290 K: F - 1 scaled by 300.15/290 (IEEE).
* Cascade: the lab-2 LNA (with the pad-diode fixture of labs/lab2/bench/
*   lna_sp.spice) is a second, separate circuit in this deck: `sp` gives its
*   S21 and NF at 2.7 GHz into 50 ohm; Friis F = F_lna + (F_mix - 1)/G_lna with
*   G_lna = |S21|^2 (available gain, the LNA output matched: S22 printed).
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
* 1 Tohm from every node to ground: an extracted sliver of metal on no device
* (a floating node) made the op singular and the transient wrong (measured:
* cascade gain 12 dB instead of 21 on a DRC-only defect)
.options rshunt=1e12
Vdd vdd 0 dc 1.2
Ib vdd ib dc {{IB}}
Vlop lop 0 dc {{LO_CM}} sin({{LO_CM}} {{LO_AMP}} 2.6e9)
Vlon lon 0 dc {{LO_CM}} sin({{LO_CM}} -{{LO_AMP}} 2.6e9)
Vs s 0 dc 0 ac 1 sin(0 10m 2.7e9)
Rs s rf 50
X1 rf lop lon ifp ifn ib vdd 0 mixer
* test current for the IF impedance (ac only)
Iz ifp ifn dc 0 ac 0
* --- the protected LNA (lab 2 reference, its pad-diode fixture), for Friis
Vpad vpad 0 dc 0.6
V1 p1 0 dc 0 ac 0 portnum 1 z0 50
Cb1 p1 pad 100p
Cdk pad dk 1n
Ldk dk vpad 1m
Xdp dk vdd sky130_fd_pr__diode_pd2nw_05v5 area={{DP_AREA}} perim={{DP_PERIM}}
Xdn 0 dk sky130_fd_pr__diode_pw2nd_05v5 area={{DN_AREA}} perim={{DN_PERIM}}
XL pad lout vdd 0 lna
V2 lout 0 dc 0 ac 0 portnum 2 z0 50
.control
  set specwindow=hann
  tran 4.8828125e-12 25.9951171875e-9 6e-9
  linearize v(ifp) v(ifn) v(s)
  let vif = v(ifp)-v(ifn)
  fft vif v(s)
  let df = frequency[1]-frequency[0]
  let gc = mag(vif[floor(100e6/df+0.5)])/mag(v(s)[floor(2.7e9/df+0.5)])
  set accplot = $curplot
  let nph = 16
  let sacc = 0
  let i = 0
  while i < nph
    setplot $accplot
    let th = 2*pi*(i+0.5)/nph
    let vp = {{LO_CM}} + {{LO_AMP}}*cos(th)
    let vn = {{LO_CM}} - {{LO_AMP}}*cos(th)
    set vpv = "$&vp"
    set vnv = "$&vn"
    alter vlop dc = $vpv
    alter vlon dc = $vnv
    noise v(ifp,ifn) vs lin 1 2.7e9 2.7e9
    let sn = onoise_spectrum*onoise_spectrum
    set snv = "$&sn"
    alter iz acmag = 1
    alter vs acmag = 0
    ac lin 1 100e6 100e6
    let z = mag(v(ifp)-v(ifn))
    set zifv = "$&z"
    ac lin 1 2.7e9 2.7e9
    let z = mag(v(ifp)-v(ifn))
    set zrfv = "$&z"
    alter iz acmag = 0
    alter vs acmag = 1
    setplot $accplot
    let sacc = sacc + $snv*($zifv/$zrfv)^2
    let i = i + 1
  end
  setplot $accplot
  let sout = sacc/nph
  let f27 = sout/(gc^2*4*1.380649e-23*300.15*50)
  let f_mix = 1 + (f27 - 1)*300.15/290
  let nf_db = 10*log10(f_mix)
  let gc_emf_db = db(gc)
  set nfm = "$&nf_db"
  set fm = "$&f_mix"
  set gce = "$&gc_emf_db"
  * LNA: restore the LO (the op of sp sees the last frozen state: harmless,
  * the circuits are separate) and run sp
  sp lin 1 2.7e9 2.7e9 1
  let f_lna = 1 + (10^(real(NF)/10) - 1)*300.15/290
  let g_lna = mag(s_2_1)^2
  let lna_nf_db = 10*log10(f_lna)
  let lna_s21_db = db(s_2_1)
  let lna_s22_db = db(s_2_2)
  let casc_nf_db = 10*log10(f_lna + ($fm - 1)/g_lna)
  echo SILT-BEGIN
  echo "nf_db = $nfm"
  echo "gc_emf_db = $gce"
  echo "lna_nf_db = $&lna_nf_db"
  echo "lna_s21_db = $&lna_s21_db"
  echo "lna_s22_db = $&lna_s22_db"
  echo "casc_nf_db = $&casc_nf_db"
  echo SILT-END
.endc
.end
