#!/bin/sh
# rval_lab5.sh -- klayout-pex check of the lab-5 square-counting R (issue 12):
# three wiring paths of the reference cell drawn alone by the same drawing
# procs (lvs/rval_lab5_magic.tcl: the PAD strap to Dn1, the NT path from
# Dn1's anode strap over the MIM plate and the bridge to the p1 via stack,
# the VSS riser), labels A and B at their ends; kpex 2.5D --mode R; R(A-B)
# by ngspice with 1 A. Compare with `r_..._ohm` in the flow's wire_r.txt.
# Measured (2026-12-16, 55 s): kpex / square counting (flow wire_r):
#   PAD strap to Dn1  0.1268 / 0.1237 ohm (r_pad_to_dn1, -2.5 %)
#   NT Dn1 -> p1      0.1803 / 0.1629 ohm (r_nt_dn1_to_p1, -9.6 %: the MIM
#                     plate is counted as one full-width square; the current
#                     enters it over 7 um and leaves over 15 um)
#   VSS riser         0.7513 / 0.7322 ohm (VSS_mr -> VSS_lna, -2.5 %)
#   sh lvs/rval_lab5.sh OUTDIR
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/rval_lab5}
mkdir -p "$out"; cd "$out"
sed "s#/work/wt/layout#$root#" "$root/lvs/rval_lab5_magic.tcl" > mk.tcl
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" mk.tcl < /dev/null > mk.log 2>&1
for v in v_pad_dn1 v_nt v_riser; do
    rm -rf "out_$v"
    PDK=sky130A "$root/build/venv-pex/bin/kpex" --pdk sky130A --gds "$v.gds" --cell "$v" --2.5D --mode R --out-dir "out_$v" > "$v.log" 2>&1
    nl=$(ls out_$v/*/${v}_k25d_pex_netlist.spice)
    printf '* R(A-B)\n.include %s\nX1 a 0 %s\nI1 0 a dc 1\n.control\nop\nprint v(a)\n.endc\n.end\n' "$nl" "$v" > "r_$v.sp"
    echo "$v kpex R(A-B) = $(ngspice -b r_$v.sp 2>&1 | sed -n 's/^v(a) = //p') ohm"
done
