* SILT lab 5: tank resonance of the EXTRACTED input cell (spec row tank_f0).
* {{DUT}} is the extracted netlist written by labs/lab5/ref/flow.tcl
* (subckt cell5: PAD VDD VSS NT LNA_G LNA_S LNA_D; Magic C extraction, the
* spiral by the project's model, diode units converted).
* Definition as lab 4 (labs/lab4/bench/tank_f0.spice): the frequency where
* the susceptance of the tank seen at its node NT (Dn1's p-well anode)
* towards AC ground crosses zero, found without opening the cell:
* V(PAD)/V(NT) = 1 + Y_tank/(jw Cd) is real and equal to 1 exactly there.
* Also printed: the series resonance of Dn1 with the tank (fs_ghz) and |Z|
* at the pad at 2.7 GHz.  The LNA device is biased off (gate at 0 V).
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
Vpad pad 0 dc 0.6 ac 1
Vdd vdd 0 dc 1.2
Vss vss 0 dc 0
Vg lg 0 dc 0
Vd ld 0 dc 1.2
Xdut pad vdd vss nt lg 0 ld cell5
.control
  ac lin 2001 1e9 5e9
  let x = real(v(pad)/v(nt))
  meas ac f0 when x=1 rise=1
  meas ac fs when x=0 rise=1
  let tank_f0_ghz = f0/1e9
  let fs_ghz = fs/1e9
  let zp = mag(v(pad)/(-i(vpad)))
  meas ac zpad_27 find zp at=2.7e9
  let zpad_ohm = zpad_27
  echo SILT-BEGIN
  print tank_f0_ghz fs_ghz zpad_ohm
  echo SILT-END
.endc
.end
