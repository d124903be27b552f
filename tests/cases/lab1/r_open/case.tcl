# The trigger resistor's top end relabelled rc instead of vdd: the RC has no
# pull-up, this R-on-top clamp stays ON (leakage and ramp rows fail).
edits {{file esd.sch map {{{name=l_r1_top sig_type=std_logic lab=vdd}} {{name=l_r1_top sig_type=std_logic lab=rc}}}}}
