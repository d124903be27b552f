* nfet_01v8_lvt operating point: Id, gm, Cgg, Cgs at VDS = {{VDS}} V, VGS = {{VGS}} V;
* ft_ghz = gm/(2 pi Cgs), the wT = gm/Cgs of Ker eq. (1); ft_cgg_ghz = gm/(2 pi Cgg) for comparison.
* Both are intrinsic: BSIM4's op-point cgs/cgg leave out the overlap capacitances (cgso, cgdo).
* DUT: a cell `nfet d g s b` (tests/cases/framework/nfet: 4 fingers x 2 um, L = 0.15 um)
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
Vd d 0 {{VDS}}
Vg g 0 {{VGS}}
X1 d g 0 0 nfet
.control
save all @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs] @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
op
let id_ua = -i(vd)*1e6
let gm_ms = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let cgg_ff = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]*1e15
let cgs_ff = -@m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs]*1e15
let ft_ghz = gm_ms*1e-3/(2*pi*cgs_ff*1e-15)/1e9
let ft_cgg_ghz = gm_ms*1e-3/(2*pi*cgg_ff*1e-15)/1e9
let vth_v = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vdsat_v = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo SILT-BEGIN
print id_ua gm_ms cgg_ff cgs_ff ft_ghz ft_cgg_ghz vth_v vdsat_v
echo SILT-END
.endc
.end
