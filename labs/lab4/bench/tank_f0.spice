* SILT lab 4: resonance of the LC tank of esd_tank (Ker Fig. 3) in the schematic.
* Definition (tank_f0_ghz): the frequency at which the tank's susceptance, seen
* at its top node nt (Dn1's p-well anode) towards AC ground, crosses zero.
* "Tank" = everything from nt to AC ground except Dn1: spiral (its model's C),
* MIM, and the isolated p-well to deep n-well junction (DNW on vdd = AC ground).
* Measured without opening the cell: drive the pad, VDD and VSS AC grounds;
* with Dn1 a capacitance, V(pad)/V(nt) = 1 + Y_tank/(jw Cd) is real and equal
* to 1 exactly where Im(Y_tank) = 0 (independent of Cd and of Dp1, which hangs
* on the driven pad). The cell must name the tank node "nt".
* Also printed: the series resonance of Dn1 with the tank (fs_ghz, where
* V(pad)/V(nt) = 0) and the pad's |Z| at 2.7 GHz.
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
Vpad pad 0 dc 0.6 ac 1
Vdd vdd 0 dc 1.2
Vss vss 0 dc 0
Xdut pad vdd vss esd_tank
.control
  ac lin 2001 1e9 5e9
  let x = real(v(pad)/v(xdut.nt))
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
