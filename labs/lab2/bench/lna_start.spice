* SILT lab 2 bench lna_start: does the bias start? A self-biased reference
* (beta multiplier) has a second, zero-current operating point; its start-up
* circuit must leave it. VDD ramps from 0 to {{VDD}} in 10 us (a slow board
* supply, the hard case for a start-up that relies on coupling) and stays
* there to 200 us; the LNA's supply current at the end (mean over 190-200 us)
* is compared with the DC operating point at {{VDD}} computed first (`op`).
*   start_ratio = idd at 200 us / idd of the op   (1: started)
*   t_start_us: when idd first reaches 95 % of the op (the reference takes
*   tens of us: its PMOS gates are charged by uA currents)
* Input AC-coupled to 50 ohm, output on 50 ohm, as in lna_sp.spice.
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
.options temp={{TEMP}}
Vdd vdd 0 dc {{VDD}} pwl(0 0 10u {{VDD}})
Rs1 in1 0 50
Cb1 in1 in 100p
X1 in out vdd 0 lna
Rl out 0 50
.control
  op
  let idd_op_ma = -i(vdd)*1000
  set idd_op_ma = "$&idd_op_ma"
  tran 50n 200u
  let idd_end_ma = -i(vdd)[length(i(vdd)) - 1]*1000
  meas tran idd_avg avg i(vdd) from=190u to=200u
  let idd_start_ma = -idd_avg*1000
  let start_ratio = idd_start_ma/$idd_op_ma
  let idd_t = -i(vdd)*1000/$idd_op_ma
  meas tran t95 when idd_t=0.95 rise=1
  let t_start_us = t95*1e6
  echo SILT-BEGIN
  echo "idd_op_ma = $idd_op_ma"
  print idd_start_ma idd_end_ma start_ratio
  print t_start_us
  echo SILT-END
.endc
.end
