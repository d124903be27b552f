* SILT lab 1: normal power-up must not fire the clamp.
* VDD ramps 0 -> 1.2 V in 10 us and stays (unpowered start), VSS 0 V, pad held
* by 100 kOhm to ground (a bias resistor: a pad held only by reverse-biased
* junctions and 10 MOhm stalled the step control, 'timestep too small' at node
* pad with Dn1 reversed, even at abstol 10 uA); uic: every node starts at 0 V, no operating point. iramp_ma = peak current drawn from the VDD supply (mA)
* during 0..20 us: an upper bound of the clamp NMOS current (it also holds the
* displacement current of the rail capacitance, ~pF x 0.12 V/us = sub-uA).
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
X1 pad vdd 0 esd
Rpad pad 0 100k
Vdd vdd 0 PWL(0 0 10u 1.2 20u 1.2)
.control
  tran 10n 20u 0 50n uic
  let iramp_ma = vecmax(abs(i(vdd)))*1e3
  let iramp_end_ua = abs(i(vdd)[length(i(vdd))-1])*1e6
  * a transient that aborted (timestep too small) leaves a partial waveform:
  * report nan then, never a peak of the part that ran
  let tend = time[length(time)-1]
  echo SILT-BEGIN
  if tend > 19.9e-6
    print iramp_ma
  else
    echo "iramp_ma = nan"
  end
  echo SILT-END
  print iramp_end_ua
.endc
.end
