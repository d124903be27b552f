# The start-up device MS3 of the beta multiplier disabled (its gate on vss):
# the DC solver still finds the biased state, but a supply ramping from 0 V
# leaves the reference in its zero-current state and the LNA never turns on.
edits {{file lna.sch map {
  {{name=l67 sig_type=std_logic lab=su}} {{name=l67 sig_type=std_logic lab=vss}}
}}}
