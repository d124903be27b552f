#!/usr/bin/env python3
"""Writes labs/lab1/ref/esd.sch (ref) or labs/lab1/starter/esd.sch (starter) with
exact pin coordinates. Usage: python3 gen_esd.py OUTDIR ref|starter"""
import sys, os

out, variant = sys.argv[1], sys.argv[2]
os.makedirs(out, exist_ok=True)

# pin offsets (rot 0, flip 0) read from the kit / xschem symbols' B 5 boxes
PINS = {
    'sky130_fd_pr/nfet_01v8.sym': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'sky130_fd_pr/pfet_01v8.sym': {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)},
    'sky130_fd_pr/nfet_01v8_lvt.sym': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'sky130_fd_pr/res_xhigh_po.sym': {'P': (0, -30), 'M': (0, 30), 'B': (-20, 0)},
    'sky130_fd_pr/cap_mim_m3_1.sym': {'c0': (0, -30), 'c1': (0, 30)},
    'sky130_fd_pr/diode.sym': {'d1': (0, -30), 'd0': (0, 30)},
    'clamp.sym': {'vdd': (0, -60), 'vss': (0, 60)},
}
FET_EXTRA = ('ad="expr(\'int((@nf + 1)/2) * @W / @nf * 0.29\')" '
             'pd="expr(\'2*int((@nf + 1)/2) * (@W / @nf + 0.29)\')" '
             'as="expr(\'int((@nf + 2)/2) * @W / @nf * 0.29\')" '
             'ps="expr(\'2*int((@nf + 2)/2) * (@W / @nf + 0.29)\')" '
             'nrd="expr(\'0.29 / @W \')" nrs="expr(\'0.29 / @W \')" sa=0 sb=0 sd=0')

class Sch:
    def __init__(s):
        s.lines, s.n, s.ox = [], 0, 0
    def text(s, x, y, t, size=0.3):
        x += s.ox
        s.lines.append('T {%s} %d %d 0 0 %s %s {}' % (t, x, y, size, size))
    def comp(s, sym, x, y, attrs):
        x += s.ox
        s.lines.append('C {%s} %d %d 0 0 {%s}' % (sym, x, y, attrs))
        return {k: (x - s.ox + dx, y + dy) for k, (dx, dy) in PINS.get(sym, {}).items()}
    def lab(s, p, net, left=False, name=None):
        p = (p[0] + s.ox, p[1]); s.n += 1
        s.lines.append('C {lab_pin.sym} %d %d 0 %d {name=%s sig_type=std_logic lab=%s}'
                       % (p[0], p[1], 1 if left else 0, name or 'l%d' % s.n, net))
    def port(s, p, net):
        p = (p[0] + s.ox, p[1]); s.n += 1
        s.lines.append('C {iopin.sym} %d %d 0 1 {name=p%d lab=%s}' % (p[0], p[1], s.n, net))
    def wire(s, a, b, net):
        a = (a[0] + s.ox, a[1]); b = (b[0] + s.ox, b[1])
        s.lines.append('N %d %d %d %d {lab=%s}' % (a[0], a[1], b[0], b[1], net))
    def write(s, path):
        with open(path, 'w') as f:
            f.write('v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n')
            f.write('\n'.join(s.lines) + '\n')

ref = variant == 'ref'
# ----- sizes: the starter leaves them as obvious placeholders -------------
if ref:
    dp = 'area=495 perim=89'      # 22.25 x 22.25 um  -> ~300 fF at 0.6 V reverse (tt)
    # Dn1 carries NS and ND alone: the 11v0 junction has 0.85 fF/um^2 at 0 V
    # (pw2nd_05v5 1.35), so 300 fF buys 1.5x the area and 1/1.5 the series R
    # (rs = 981 ohm*um^2 / area, docs/kit_corrections.md): NS 5.48 -> 3.86 V
    dnm = 'diode_pw2nd_11v0'
    dn = 'area=432 perim=83.14'   # 20.78 x 20.78 um -> 314.5 fF at 0.6 V reverse (tt)
    # ND = NS + clamp drop: the clamp must hold 1.33 A at < 1 V, where its gate
    # (driven from the same collapsed rail) is < 1 V too: 20000 um of lvt NMOS,
    # and a driver chain tapered to charge its gate within the 10 ns rise
    rtrig = 'W=0.35 L=80'
    ctrig = 'W=32 L=32'
    inv = [('W=2 nf=1 mult=4', 'W=1 nf=1 mult=4'),
           ('W=10 nf=2 mult=6', 'W=5 nf=1 mult=12'),
           ('W=50 nf=10 mult=24', 'W=20 nf=4 mult=6')]
    big = 'W=100 nf=20 mult=200'
    mcm = 'nfet_01v8_lvt'
else:
    dp = 'area=1 perim=4'
    dn = 'area=1 perim=4'
    dnm = 'diode_pw2nd_05v5'
    mcm = 'nfet_01v8'
    rtrig = 'W=0.35 L=1'
    ctrig = 'W=2 L=2'
    inv = [('W=1 nf=1 mult=1', 'W=1 nf=1 mult=1')] * 3
    big = 'W=1 nf=1 mult=1'

# ================= esd.sch ================================================
s = Sch()
s.text(-260, -480, 'Lab 1: pad ESD network (Ker et al., Fig. 1): Dp1, Dn1 and an RC-triggered power clamp', 0.4)
if ref:
    s.text(-260, -445, 'Diodes sized for 300 fF each at pad 0.6 V, VDD 1.2 V (area um^2, perim um; see handout.md)', 0.25)
else:
    s.text(-260, -445, 'STARTER: the sizes below are PLACEHOLDERS (area=1, W=1 ...). Size Dp1/Dn1 for 300 fF and the clamp; see handout.md', 0.25)
s.port((-200, 0), 'pad'); s.wire((-200, 0), (0, 0), 'pad')
s.port((-200, -220), 'vdd'); s.wire((-200, -220), (0, -220), 'vdd')
s.port((-200, 220), 'vss'); s.wire((-200, 220), (0, 220), 'vss')
p = s.comp('sky130_fd_pr/diode.sym', 0, -100,
           'name=Dp1 model=diode_pd2nw_05v5 %s spiceprefix=X' % dp)
s.wire(p['d0'], (0, 0), 'pad'); s.wire(p['d1'], (0, -220), 'vdd')
p = s.comp('sky130_fd_pr/diode.sym', 0, 100,
           'name=Dn1 model=%s %s spiceprefix=X' % (dnm, dn))
s.wire(p['d1'], (0, 0), 'pad'); s.wire(p['d0'], (0, 220), 'vss')
s.text(90, -110, 'Dp1: anode pad, cathode vdd', 0.2)
s.text(90, 90, 'Dn1: anode vss, cathode pad', 0.2)
s.wire((0, -220), (300, -220), 'vdd'); s.wire((300, -220), (300, -200), 'vdd')
s.wire((0, 220), (300, 220), 'vss'); s.wire((300, 220), (300, 200), 'vss')

# ================= clamp.sch ==============================================
c = s
c.ox = 420
c.text(-120, -380, 'RC-triggered power-rail clamp: R1-C1 timer, three inverters, clamp NMOS Mc', 0.4)
c.text(-120, -350, 'During ESD vdd jumps and rc lags (tau = R1*C1): rc low -> gate high -> Mc conducts.', 0.25)
c.text(-120, -325, 'At power-up (10 us ramp) rc follows vdd: gate stays low.', 0.25)
if not ref:
    c.text(-120, -300, 'STARTER: all sizes are PLACEHOLDERS; choose R1, C1, the inverters and Mc.', 0.25)
c.wire((-120, -200), (1000, -200), 'vdd')
c.wire((-120, 200), (1000, 200), 'vss')
# trigger resistor R1 (vdd -> rc) and capacitor C1 (rc -> vss)
p = c.comp('sky130_fd_pr/res_xhigh_po.sym', 0, -110, 'name=R1 %s model=res_xhigh_po spiceprefix=X mult=1' % rtrig)
c.lab(p['P'], 'vdd', name='l_r1_top'); c.lab(p['B'], 'vss', left=True); rtop = p['M']
p = c.comp('sky130_fd_pr/cap_mim_m3_1.sym', 0, 110, 'name=C1 model=cap_mim_m3_1 %s MF=1 spiceprefix=X' % ctrig)
c.wire(p['c1'], (0, 200), 'vss')
c.wire(rtop, (0, 0), 'rc'); c.wire((0, 0), p['c0'], 'rc'); c.lab((0, 0), 'rc', left=True)
innet = 'rc'; x0 = 0
for k, (wp, wn) in enumerate(inv):
    x = 200 + 220 * k
    outnet = ['inv1', 'inv2', 'gate'][k]
    pp = c.comp('sky130_fd_pr/pfet_01v8.sym', x, -90,
                'name=MP%d L=0.15 %s %s model=pfet_01v8 spiceprefix=X' % (k + 1, wp, FET_EXTRA))
    pn = c.comp('sky130_fd_pr/nfet_01v8.sym', x, 90,
                'name=MN%d L=0.15 %s %s model=nfet_01v8 spiceprefix=X' % (k + 1, wn, FET_EXTRA))
    c.wire(pp['S'], (pp['S'][0], -200), 'vdd'); c.lab(pp['B'], 'vdd')
    c.wire(pn['S'], (pn['S'][0], 200), 'vss'); c.lab(pn['B'], 'vss')
    c.wire(pp['G'], (pp['G'][0], 0), innet); c.wire((pp['G'][0], 0), pn['G'], innet)
    c.wire((x0, 0), (pp['G'][0], 0), innet)
    c.wire(pp['D'], (pp['D'][0], 0), outnet); c.wire((pp['D'][0], 0), pn['D'], outnet)
    c.lab((pp['D'][0], 0), outnet)
    innet, x0 = outnet, pp['D'][0]
pm = c.comp('sky130_fd_pr/%s.sym' % mcm, 940, 0,
            'name=Mc L=0.15 %s %s model=%s spiceprefix=X' % (big, FET_EXTRA, mcm))
c.wire((x0, 0), pm['G'], 'gate')
c.wire(pm['D'], (pm['D'][0], -200), 'vdd'); c.wire(pm['S'], (pm['S'][0], 200), 'vss')
c.lab(pm['B'], 'vss')
c.write(os.path.join(out, 'esd.sch'))

