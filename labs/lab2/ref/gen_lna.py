# Writes labs/lab2/ref/lna.sch (python3 gen_lna.py lna.sch): the issue-13 reference drawn
# as placed symbols with wire labels. Sizes were tuned by simulation (see size.tcl's header).
# generates labs/lab2/ref/lna.sch (run once; the schematic is the source)
import sys
out=[]
def hdr():
    out.append("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}")
n=[0]
def pin(x,y,lab):
    n[0]+=1; out.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{n[0]} sig_type=std_logic lab={lab}}}")
def mos(sym,x,y,attrs,d,g,s,b,p=False):
    out.append(f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{{attrs}}}")
    if p: pin(x+20,y-30,s); pin(x+20,y+30,d)
    else: pin(x+20,y-30,d); pin(x+20,y+30,s)
    pin(x-20,y,g); pin(x+20,y,b)
def fetattrs(name,model,W,nf,L,mult=1):
    return f"""name={name}
L={L}
W={W}
nf={nf}
mult={mult}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X"""
def two(sym,x,y,attrs,a,b,sub=None):
    out.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
    pin(x,y-30,a); pin(x,y+30,b)
    if sub: pin(x-20 if 'res' in sym else x+20,y,sub)
hdr()
for i,(lab) in enumerate(['in','out','vdd','vss']):
    out.append(f"C {{iopin.sym}} -200 {-200+40*i} 0 0 {{name=p{i+1} lab={lab}}}")
# RF path
two('spiral.sym',0,300,'name=Lg spiceprefix=X model=spiral_n2p5_w30_s2_d430','in','g','vss')
mos('nfet_01v8_lvt',400,300,fetattrs('M1','nfet_01v8_lvt',600,60,0.15),'d1','g','s','vss')
mos('nfet_01v8_lvt',400,100,fetattrs('M2','nfet_01v8_lvt',300,30,0.15),'d','vc','d1','vss')
two('spiral.sym',600,400,'name=Ls spiceprefix=X model=spiral_n1p5_w30_s3_d225','s','vss','vss')
two('spiral.sym',600,0,'name=Ld spiceprefix=X model=spiral_n3p5_w30_s2_d420','vdd','d','vss')
two('sky130_fd_pr/cap_mim_m3_1.sym',800,100,'name=Co model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X','d','out')
# Ro ~1 kohm: the output's DC path; it also sets |S22| below the band (mu there = 1/|S22| ~ 1.1)
two('sky130_fd_pr/res_high_po_0p69.sym',900,100,'name=Ro L=1 model=res_high_po_0p69 spiceprefix=X mult=1','out','vss','vss')
# cascode gate: filtered from vdd, its own MIM to vss
two('sky130_fd_pr/res_xhigh_po_0p35.sym',200,-100,'name=Rc L=2 model=res_xhigh_po_0p35 spiceprefix=X mult=1','vdd','vc','vss')
two('sky130_fd_pr/cap_mim_m3_1.sym',300,-100,'name=Cc model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X','vc','vss')
# supply decoupling: a bare MIM bank and a bank damped by Rdec (the 1 nH / 0.5 nH package resonance)
two('sky130_fd_pr/cap_mim_m3_1.sym',1100,100,'name=Cdec model=cap_mim_m3_1 W=30 L=30 MF=24 spiceprefix=X','vdd','vss')
two('sky130_fd_pr/res_generic_po.sym',1200,100,'name=Rdec W=20 L=2 model=res_generic_po mult=1','vdd','vdr')
two('sky130_fd_pr/cap_mim_m3_1.sym',1300,100,'name=Cdr model=cap_mim_m3_1 W=30 L=30 MF=60 spiceprefix=X','vdr','vss')
# bias: beta multiplier (constant gm), start-up, mirror into MB
mos('nfet_01v8_lvt',0,700,fetattrs('MN3','nfet_01v8_lvt',8,1,2),'vbn','vbn','vss','vss')
mos('nfet_01v8_lvt',200,700,fetattrs('MN4','nfet_01v8_lvt',8,1,2,mult=4),'vbp','vbn','nr','vss')
two('sky130_fd_pr/res_high_po_0p35.sym',300,800,'name=Rs L=2.5 model=res_high_po_0p35 spiceprefix=X mult=1','nr','vss','vss')
mos('pfet_01v8_lvt',0,500,fetattrs('MP6','pfet_01v8_lvt',40,1,4),'vbn','vbp','vdd','vdd',p=True)
mos('pfet_01v8_lvt',200,500,fetattrs('MP5','pfet_01v8_lvt',40,1,4),'vbp','vbp','vdd','vdd',p=True)
mos('pfet_01v8_lvt',400,500,fetattrs('MP7','pfet_01v8_lvt',40,1,4,mult=4),'nb','vbp','vdd','vdd',p=True)
mos('pfet_01v8',600,500,fetattrs('MS1','pfet_01v8',0.42,1,10),'su','vss','vdd','vdd',p=True)
mos('nfet_01v8_lvt',600,700,fetattrs('MS2','nfet_01v8_lvt',1,1,2),'su','vbn','vss','vss')
mos('nfet_01v8_lvt',800,700,fetattrs('MS3','nfet_01v8_lvt',1,1,0.5),'vbp','su','vbn','vss')
# MB's drain behind MBc (gate on vc like M2, same current density): MB sees M1's Vds,
# so the 0.15 um devices' DIBL no longer carries VDD into the mirror ratio
mos('nfet_01v8_lvt',400,700,fetattrs('MB','nfet_01v8_lvt',32,2,0.15),'x','nb','vss','vss')
mos('nfet_01v8_lvt',400,900,fetattrs('MBc','nfet_01v8_lvt',16,1,0.15),'nb','vc','x','vss')
two('sky130_fd_pr/res_xhigh_po_0p35.sym',500,850,'name=Rb L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1','nb','g','vss')
out.append("T {lab 2 LNA, reference (issue 13): inductively degenerated cascode LNA, 2.7 GHz, VDD 1.2 V, matched behind the lab-4 tank network} -200 -400 0 0 0.4 0.4 {}")
out.append("T {Lg in-g, Ls s-vss, Ld vdd-d (spirals); M2 gate on vc = vdd through Rc, held by Cc; Co/Ro output coupling and low-frequency load; Cdec + (Rdec, Cdr) supply decoupling damped against the bond wires; beta multiplier MN3/MN4/Rs/MP5/MP6 with start-up MS1-MS3, MP7 into MB (MB:M1 = 32:600) under its replica cascode MBc} -200 -350 0 0 0.25 0.25 {}")
open(sys.argv[1],'w').write('\n'.join(out)+'\n')
