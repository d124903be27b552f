* SILT lab 7 bench mix_conv: conversion gain, input 1 dB compression, LO
* feedthrough (RF and IF ports) and supply current of the mixer, by transient
* + FFT (Hann window, coherent tones).
* Tones: LO 2.6 GHz, RF 2.7 GHz, IF 100 MHz, all multiples of 50 MHz; the
*   window is 20 ns (one period of 50 MHz: 2 IF periods, 52 LO periods)
*   sampled at 4096 points (4.88 ps, 79 points per LO period), after 6 ns of
*   settling (IF load RC ~0.2 ns; the gate bias is set by the op point).
*   With coherent tones and ngspice's Hann window (scaled to unit coherent
*   gain, checked on v(s)), a tone's amplitude is the magnitude of its bin.
* Port convention: the RF source is 50 ohm with emf amplitude vs; the input
*   power is the AVAILABLE power vs^2/(8*50); the mixer input is not matched
*   (high impedance), so the pin sees ~vs. Conversion gain cg_db = IF
*   differential amplitude / RF pin amplitude (voltage gain, pin to IF).
* LO: ideal differential sine from the bench (an LO buffer's job), common
*   mode {{LO_CM}} V, {{LO_AMP}} V peak per side. Bias: {{IB}} into pin ib
*   (a reference current from the chip's bias block).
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
Vs s 0 dc 0 sin(0 1m 2.7e9)
Rs s rf 50
X1 rf lop lon ifp ifn ib vdd 0 mixer
.control
  op
  * supply current includes the 0.1 mA reference (Ib hangs on vdd)
  let idd_ma = -i(vdd)*1e3
  set idd = "$&idd_ma"
  set specwindow=hann
  * sweep of available input power (dBm)
  * (compose reads "-40 -25" as a subtraction: offsets from -40 dBm instead)
  compose pin_dbm values 0 15 25 28 31 34 37 40 43
  let pin_dbm = pin_dbm - 40
  set pinplot = $curplot
  let gain = pin_dbm*0
  let np = length(pin_dbm)
  let lo_if_mv = 0
  let j = 0
  while j < np
    setplot $pinplot
    let vs_amp = sqrt(8*50*1e-3*10^(pin_dbm[j]/10))
    set vsa = "$&vs_amp"
    alter @vs[sin] = [ 0 $vsa 2.7e9 ]
    tran 4.8828125e-12 25.9951171875e-9 6e-9
    linearize v(ifp) v(ifn) v(rf) v(s)
    let vif = v(ifp)-v(ifn)
    fft vif v(rf) v(s)
    let df = frequency[1]-frequency[0]
    let kif = floor(100e6/df+0.5)
    let krf = floor(2.7e9/df+0.5)
    let klo = floor(2.6e9/df+0.5)
    let g = db(mag(vif[kif])/mag(v(rf)[krf]))
    let lif = mag(vif[klo])*1e3
    set gv = "$&g"
    set lifv = "$&lif"
    setplot $pinplot
    let gain[j] = $gv
    if j = 0
      let lo_if_mv = $lifv
    end
    let j = j + 1
  end
  setplot $pinplot
  let cg_db = gain[0]
  * input P1dB: first point 1 dB below the small-signal gain, linear
  * interpolation with the point before it; nan if no compression by +2 dBm
  let p1db_dbm = 0
  let found = 0
  let j = 1
  while j < np
    if found = 0
      if gain[j] < cg_db - 1
        let a = cg_db - 1 - gain[j-1]
        let b = gain[j] - gain[j-1]
        let p1db_dbm = pin_dbm[j-1] + (pin_dbm[j]-pin_dbm[j-1])*a/b
        let found = 1
      end
    end
    let j = j + 1
  end
  print pin_dbm gain
  * no compression within the sweep: nan (the row FAILs as missing)
  set p1 = "$&p1db_dbm"
  if found = 0
    set p1 = nan
  end
  * LO feedthrough to the RF port: RF source off, LO with a 10 % amplitude
  * imbalance (a real LO buffer's; a perfectly balanced LO cancels the
  * fundamental at the tail node and the figure would mean nothing)
  alter @vs[sin] = [ 0 0 2.7e9 ]
  set cg = "$&cg_db"
  set lif = "$&lo_if_mv"
  let a_hi = {{LO_AMP}}*1.05
  let a_lo = -{{LO_AMP}}*0.95
  set ahi = "$&a_hi"
  set alo = "$&a_lo"
  alter @vlop[sin] = [ {{LO_CM}} $ahi 2.6e9 ]
  alter @vlon[sin] = [ {{LO_CM}} $alo 2.6e9 ]
  tran 4.8828125e-12 25.9951171875e-9 6e-9
  linearize v(rf)
  fft v(rf)
  let klo = floor(2.6e9/(frequency[1]-frequency[0])+0.5)
  let lo_rf_dbm = 10*log10(mag(v(rf)[klo])^2/(2*50)/1e-3)
  set lrf = "$&lo_rf_dbm"
  echo SILT-BEGIN
  echo "idd_ma = $idd"
  echo "cg_db = $cg"
  echo "p1db_dbm = $p1"
  echo "lo_rf_dbm = $lrf"
  echo "lo_if_mv = $lif"
  echo SILT-END
.endc
.end
