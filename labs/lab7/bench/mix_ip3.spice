* SILT lab 7 bench mix_ip3: input third-order intercept of the mixer from a
* two-tone transient + FFT (Hann, coherent), with the extrapolation shown.
* Tones 2.700 and 2.725 GHz (IF 100 and 125 MHz), LO 2.6 GHz: the IM3
*   products 2f1-f2 = 2.675 GHz and 2f2-f1 = 2.750 GHz land at IF 75 and
*   150 MHz. The plan keeps every second-order product (f2-f1 = 25 MHz,
*   2f-2LO = 200/250 MHz, f1+f2-2LO = 225 MHz) off the IM3 bins: a 50 MHz
*   spacing put f2-f1 on the lower IM3 bin (measured: slope ~1, not 3).
*   All tones are multiples of 12.5 MHz, two bins or more apart (ngspice's
*   Hann window spreads a coherent tone over its two neighbour bins): an
*   80 ns window (16384 points, 4.88 ps) after 6 ns settling.
* Each tone has available power pin_dbm from a 50 ohm source (port
*   convention of mix_conv). At each level, IIP3 = Pin + (P1 - P3)/2 with
*   P1 the weaker IF fundamental and P3 the stronger IM3 product (dB
*   ratios of IF amplitudes: the load cancels). Two levels, 6 dB apart,
*   show the extrapolation holds: the IM3 slope (dB/dB) should be ~3 and the
*   fundamental's ~1; iip3_dbm is from the lower level.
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
Rs s rf 50
X1 rf lop lon ifp ifn ib vdd 0 mixer
.control
  set specwindow=hann
  compose pin_dbm values 0 6
  let pin_dbm = pin_dbm - {{IP3_PIN}}
  set lvplot = $curplot
  let p1 = pin_dbm*0
  let p3 = pin_dbm*0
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
    set d1v = "$&d1"
    set d3v = "$&d3"
    setplot $lvplot
    let p1[j] = $d1v
    let p3[j] = $d3v
    let j = j + 1
  end
  setplot $lvplot
  let iip3_each = pin_dbm + (p1 - p3)/2
  let im3_slope = (p3[1]-p3[0])/(pin_dbm[1]-pin_dbm[0])
  let fund_slope = (p1[1]-p1[0])/(pin_dbm[1]-pin_dbm[0])
  let iip3_dbm = iip3_each[0]
  * the extrapolation, level by level: Pin, IF fundamental and IM3 (dBV), IIP3
  print pin_dbm p1 p3 iip3_each
  echo SILT-BEGIN
  echo "iip3_dbm = $&iip3_dbm"
  let iip3_hi_dbm = iip3_each[1]
  echo "iip3_hi_dbm = $&iip3_hi_dbm"
  echo "im3_slope = $&im3_slope"
  echo "fund_slope = $&fund_slope"
  echo SILT-END
.endc
.end
