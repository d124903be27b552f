* SILT lab 1: clamp + diode leakage at VDD = 1.2 V DC, pad at 0.6 V, VSS 0 V.
* ileak_ua = current drawn from the VDD supply (uA): clamp NMOS off-current,
* inverter chain, trigger network and the reverse-biased Dp1.
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
X1 pad vdd vss esd
Vpad pad 0 dc 0.6
Vdd vdd 0 dc 1.2
Vss vss 0 dc 0
.control
  op
  let ileak_ua = -i(vdd)*1e6
  echo SILT-BEGIN
  print ileak_ua
  echo SILT-END
.endc
.end
