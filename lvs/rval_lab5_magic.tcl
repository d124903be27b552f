source /work/wt/layout/lib/silt/layout.tcl
namespace eval ::silt::layout::mag { namespace export * }
namespace import ::silt::layout::mag::w ::silt::layout::mag::vs ::silt::layout::mag::r ::silt::layout::mag::pin
proc cellv {name body} {
  ::silt::layout::mag::newcell $name
  uplevel #0 $body
  magic::select top cell
  magic::gds write $name.gds
}
# V1: PAD strap up to Dn1 (one met4+met5 record)
cellv v_pad_dn1 {
  w PAD A B {m4 m5} -367.2 -188.2 -343.2 -22.7 v
  pin A m5 -367.2 -188.2 -343.2 -187.7
  pin B m5 -367.2 -23.2 -343.2 -22.7
}
# V2: NT from Dn1's anode strap over the MIM plate and the bridge to p1's met5
cellv v_nt {
  w NT A n1 {m2 m3} -342.4 0.2 -337.4 7.2 h
  r m3 -338.4 -15.0 -316.8 6.6
  w NT n2 n3 m3 -316.8 -12.0 -241.2 3.0 h
  vs NT n3 B 3 5 -297.2 -11.0 -241.2 2.0
  pin A m2 -342.4 0.2 -341.9 7.2
  pin B m5 -269.7 -5 -268.7 -4
}
# V3: the VSS riser, met3+met4 then met4 alone then met3+met4
cellv v_riser {
  w VSS A n1 {m3 m4} -312 -251.2 -300 -15.5 v
  w VSS n1 n2 m4 -312 -15.5 -300 6 v
  w VSS n2 B {m3 m4} -312 6 -300 101.2 v
  pin A m4 -312 -251.2 -300 -250.7
  pin B m4 -312 100.7 -300 101.2
}
quit -noprompt
