* SILT lab 1: pad diode capacitance bench for cell esd (pins pad vdd vss)
* Pad at 0.6 V DC, VDD 1.2 V, VSS 0 V (both diodes reverse biased by 0.6 V).
* A 1 V AC source on the pad; the AC current into the VDD pin is Dp1's, the AC
* current into the VSS pin is Dn1's (the clamp sits between two AC grounds).
* C = |imag(I)| / (2 pi f), at 2.7 GHz (graded) and 1 MHz (reported).
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
X1 pad vdd vss esd
Vpad pad 0 dc 0.6 ac 1
Vdd vdd 0 dc 1.2
Vss vss 0 dc 0
.control
  ac lin 1 2.7e9 2.7e9
  let cdp_ff = abs(imag(i(vdd)))/(2*pi*2.7e9)*1e15
  let cdn_ff = abs(imag(i(vss)))/(2*pi*2.7e9)*1e15
  ac lin 1 1e6 1e6
  let cdp_1meg_ff = abs(imag(i(vdd)))/(2*pi*1e6)*1e15
  let cdn_1meg_ff = abs(imag(i(vss)))/(2*pi*1e6)*1e15
  let cdp_ff = ac1.cdp_ff
  let cdn_ff = ac1.cdn_ff
  echo SILT-BEGIN
  print cdp_ff cdn_ff
  print cdp_1meg_ff cdn_1meg_ff
  echo SILT-END
.endc
.end
