* SILT lab 7 bench casc_ip3: the protected LNA (lab 2 reference, behind the
* pad-diode fixture of labs/lab2/bench/lna_sp.spice) driving the mixer
* directly (the mixer's 50 ohm input termination is the LNA's load):
* cascade conversion gain and cascade IIP3 from a two-tone transient + FFT,
* as mix_ip3 (tones 2.700/2.725 GHz, IM3 at IF 75/150 MHz, 80 ns Hann window
* of 12.5 MHz bins, 6 ns settling; levels -{{CASC_PIN}} dBm and 6 dB higher per tone).
* casc_cg_db = IF differential amplitude / (emf/2): the voltage gain from a
* matched 50 ohm source's available voltage to the IF pins.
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
Vs1 s1 0 dc 0 sin(0 1m 2.70e9)
Vs2 s s1 dc 0 sin(0 1m 2.725e9)
Rs s p1 50
* bench DC block, pad-diode fixture (AC-coupled, held at the pad's 0.6 V)
Vpad vpad 0 dc 0.6
Cb1 p1 pad 100p
Cdk pad dk 1n
Ldk dk vpad 1m
Xdp dk vdd sky130_fd_pr__diode_pd2nw_05v5 area={{DP_AREA}} perim={{DP_PERIM}}
Xdn 0 dk sky130_fd_pr__diode_pw2nd_05v5 area={{DN_AREA}} perim={{DN_PERIM}}
XL pad rf vdd 0 lna
X1 rf lop lon ifp ifn ib vdd 0 mixer
* ngspice's default tolerances (reltol 1e-3 of ~1 V bias nodes) leave ~1 mV of
* error: measured, an IM3 slope of 0.9 and a gain that moved with level at
* -35 dBm; these tolerances give slope 2.8 and the same IIP3 at both levels
.options reltol=1e-5 vntol=1e-9 abstol=1e-14
.control
  set specwindow=hann
  compose pin_dbm values 0 6
  let pin_dbm = pin_dbm - {{CASC_PIN}}
  set lvplot = $curplot
  let p1 = pin_dbm*0
  let p3 = pin_dbm*0
  let g = pin_dbm*0
  let j = 0
  while j < 2
    setplot $lvplot
    let a = sqrt(8*50*1e-3*10^(pin_dbm[j]/10))
    set av = "$&a"
    alter @vs1[sin] = [ 0 $av 2.70e9 ]
    alter @vs2[sin] = [ 0 $av 2.725e9 ]
    tran 4.8828125e-12 85.9951171875e-9 6e-9
    linearize v(ifp) v(ifn)
    let vif = v(ifp)-v(ifn)
    fft vif
    let df = frequency[1]-frequency[0]
    let f1 = min(mag(vif[floor(100e6/df+0.5)]), mag(vif[floor(125e6/df+0.5)]))
    let f3 = max(mag(vif[floor(75e6/df+0.5)]), mag(vif[floor(150e6/df+0.5)]))
    let d1 = db(f1)
    let d3 = db(f3)
    let gg = db(mag(vif[floor(100e6/df+0.5)])/($av/2))
    set d1v = "$&d1"
    set d3v = "$&d3"
    set ggv = "$&gg"
    setplot $lvplot
    let p1[j] = $d1v
    let p3[j] = $d3v
    let g[j] = $ggv
    let j = j + 1
  end
  setplot $lvplot
  let iip3_each = pin_dbm + (p1 - p3)/2
  let im3_slope = (p3[1]-p3[0])/(pin_dbm[1]-pin_dbm[0])
  let casc_iip3_dbm = iip3_each[0]
  let casc_cg_db = g[0]
  print pin_dbm g p1 p3 iip3_each
  echo SILT-BEGIN
  echo "casc_cg_db = $&casc_cg_db"
  echo "casc_iip3_dbm = $&casc_iip3_dbm"
  echo "casc_im3_slope = $&im3_slope"
  echo SILT-END
.endc
.end
