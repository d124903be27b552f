# The output pin named rfout instead of out: a one-line error naming both.
edits {{file lna.sch map {
  {{name=p2 lab=out}} {{name=p2 lab=rfout}}
  {{name=l19 sig_type=std_logic lab=out}} {{name=l19 sig_type=std_logic lab=rfout}}
  {{name=l20 sig_type=std_logic lab=out}} {{name=l20 sig_type=std_logic lab=rfout}}
}}}
