* SILT lab 7: validation of the mix_nf method on a mixer whose noise figure
* is known: an ideal single-balanced commutator (four noiseless behavioural
* switches, 1 kS on / 1 pS off) that reverses a 50 ohm source into a load.
*   Case A: load RL = 50 ohm (noisy) across ifp-ifn, CL = 5 pF across it
*     (an IF pole at 1.3 GHz: the |Z(IF)/Z(RF)| correction is exercised).
*     V_IF = sgn(LO) vs/2: Gc = (2/pi)/2; output noise 4kT 50 (1/4 + 1/4);
*     F_SSB = (1/2) / (1/pi^2) = pi^2/2 = 6.933 dB.
*   Case B: RL = 1 Gohm (open): Gc = 2/pi, output noise 4kT 50;
*     F_SSB = pi^2/4 = 3.922 dB (the textbook figure of an ideal
*     hard-switching commutator).
* Same steps as mix_nf.spice: Gc from transient + FFT (Hann, coherent), LO
* frozen in 16 states, `.noise` at 2.7 GHz scaled by |Z(100 MHz)/Z(2.7 GHz)|^2.
* No PDK needed: ngspice -b nf_validate.spice (tests/lab7.test runs it).
Vs s 0 dc 0 ac 1 sin(0 10m 2.7e9)
Rs s rf 50
Vlop lop 0 dc 1 sin(0.5 0.5 2.6e9)
Vlon lon 0 dc 0 sin(0.5 -0.5 2.6e9)
B1 rf ifp I = v(rf,ifp)*(v(lop) > 0.5 ? 1e3 : 1e-12)
B2 0 ifn I = v(0,ifn)*(v(lop) > 0.5 ? 1e3 : 1e-12)
B3 rf ifn I = v(rf,ifn)*(v(lon) > 0.5 ? 1e3 : 1e-12)
B4 0 ifp I = v(0,ifp)*(v(lon) > 0.5 ? 1e3 : 1e-12)
RL ifp ifn 50
CL ifp ifn 5p
Iz ifp ifn dc 0 ac 0
.control
  set specwindow=hann
  let k = 0
  while k < 2
    if k = 1
      alter rl = 1e9
    end
    tran 4.8828125e-12 25.9951171875e-9 6e-9
    linearize v(ifp) v(ifn) v(s)
    let vif = v(ifp)-v(ifn)
    fft vif v(s)
    let df = frequency[1]-frequency[0]
    let gc = mag(vif[floor(100e6/df+0.5)])/mag(v(s)[floor(2.7e9/df+0.5)])
    set gcv = "$&gc"
    set accplot = $curplot
    let sacc = 0
    let i = 0
    while i < 16
      setplot $accplot
      let c = cos(2*pi*(i+0.5)/16)
      let vp = 0.5 + 0.5*c
      let vn = 0.5 - 0.5*c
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
    * the known answers are for source and load at one temperature (27 C)
    let nf = 10*log10(sacc/16/(gc^2*4*1.380649e-23*300.15*50))
    if k = 0
      set nfa = "$&nf"
      set gca = "$gcv"
    else
      set nfb = "$&nf"
      set gcb = "$gcv"
    end
    let k = k + 1
  end
  echo SILT-BEGIN
  echo "gc_a = $gca"
  echo "nf_a_db = $nfa"
  echo "gc_b = $gcb"
  echo "nf_b_db = $nfb"
  echo SILT-END
.endc
.end
