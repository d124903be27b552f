* SILT datasheet plot bench (not graded): impedance of the LC tank against
* frequency, network {{NETNAME}}. The tank is everything from the node nt
* (Dn1's p-well anode) to AC ground except Dn1 (labs/lab4/bench/tank_f0.spice).
* The sheet copies the network's netlist with a 0 V source `vsense_dn1` in
* series with Dn1 (between pad and Dn1's cathode), so the current Dn1 pushes
* into the tank is measured: Z_tank = V(nt) / I(Dn1). Pad driven at 0.6 V DC
* (AC 1 V), VDD 1.2 V and VSS AC ground; the pad's own |Z| is written too.
* Writes {{RUNDIR}}/z.dat: frequency (Hz) ztank_ohm ztank_deg zpad_ohm.
.lib {{LIB}} {{CORNER}}
{{INCLUDES}}
Vpad pad 0 dc 0.6 ac 1
Vdd vdd 0 dc 1.2
Vss vss 0 dc 0
{{NET}}
.control
  ac lin 401 1e9 5e9
  let zt = v({{NT}})/i({{SENSE}})
  let ztank_ohm = mag(zt)
  let ztank_deg = 180/pi*ph(zt)
  let zpad_ohm = mag(v(pad)/(-i(vpad)))
  set wr_singlescale
  set wr_vecnames
  wrdata {{RUNDIR}}/z.dat ztank_ohm ztank_deg zpad_ohm
  * resonance: the phase of Z_tank crosses 0 from inductive to capacitive
  * (Im Y_tank = 0, the definition of labs/lab4/bench/tank_f0.spice)
  meas ac f_zero when ztank_deg=0 fall=1
  let f0_ghz = f_zero/1e9
  let zmax_ohm = vecmax(ztank_ohm)
  echo SILT-BEGIN
  print f0_ghz zmax_ohm
  echo SILT-END
.endc
.end
