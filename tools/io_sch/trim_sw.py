import os; from sch import Sch
W = dict(inn=('4u','0.45u',1), inp=('10u','0.4u',1), fbn=('20u','0.45u',2), fbp=('40u','0.4u',4), fbdn=('10u','0.45u',1), fbdp=('20u','0.4u',2),
         cc1n=('2u','0.45u',1), cc1p=('12u','0.4u',2), cc2n=('10u','0.45u',1), cc2p=('4u','0.4u',1), midn=('1u','0.45u',1), midp=('2u','0.4u',1),
         hdr=('8u','0.5u',1), ftr=('2u','0.5u',1), rseg=('0.5e-6','50e-6'),
         d1n=('1u','0.45u',1), d1p=('2u','0.4u',1), tfn=('0.6u','0.6u',1), tfp=('1.2u','0.6u',1),
         nfn=('6u','0.45u',1), nfp=('12u','0.4u',2), pfn=('6u','0.45u',1), pfp=('20u','0.4u',2),
         yn=('1u','0.45u',1), yp=('2u','0.4u',1), c1n=('1u','0.45u',1), c1p=('2u','0.4u',1), tcn=('1u','0.45u',1), tcp=('2u','0.4u',1),
         ncn=('2u','0.45u',1), ncp=('6u','0.4u',1), pcn=('2u','0.45u',1), pcp=('8u','0.4u',1))
s = Sch('trim_sw: hv transmission gates of the trim configuration, their gate drivers and the VMID divider (powered only in trim) (typed out by tools/io_sch/trim_sw.py)')
s.pins('io', [('io','VDD'),('io','VSS')])
s.pins('io', [('io','IN'),('io','FB'),('io','INP'),('io','INN'),('io','CCA1'),('io','CCB1'),('io','CCA2'),('io','CCB2')], y0=-120)
s.pins('in', [('in','TM'),('in','TMB'),('in','TDB')], y0=220)
X = [0]

def pair(name, nn, pn, kn, kp, why_n, why_p):
    wn, ln, ngn = W[kn]; wp, lp, ngp = W[kp]
    s.mos('MN_'+name, 'hvn', X[0], 0, wn, ln, nn, why_n, ng=ngn)
    s.mos('MP_'+name, 'hvp', X[0], 200, wp, lp, pn, why_p, ng=ngp)
    X[0] += 450

def tg(name, a, b, gn, gp, kn, kp, why_n, why_p):
    pair(name, {'D':a,'G':gn,'S':b,'B':'VSS'}, {'D':a,'G':gp,'S':b,'B':'VDD'}, kn, kp, why_n, why_p)

def inv(name, a, y, kn, kp, why_n, why_p):
    pair(name, {'D':y,'G':a,'S':'VSS','B':'VSS'}, {'D':y,'G':a,'S':'VDD','B':'VDD'}, kn, kp, why_n, why_p)

# input and feedback switches
tg('in','IN','INP','TMB','TM','inn','inp',
   'S_in n, closed at TM=0: Ron ~2.5k with the p at mid-rail, ss; sees only ~0.5 pF',
   'S_in p: 2.5x n width for the weaker hole mobility; carries the upper half of 0..VDD')
tg('fb','FB','INN','NF','PF','fbn','fbp',
   'S_fb n, closed at TDEC=0: in the loop, Ron <= 400 Ohm 0..VDD at ss (pole >= 25 x UGF with 0.5 pF)',
   'S_fb p: 2x n width, 4 fingers; sets Ron above mid-rail')
tg('fbd','INP','INP','NF','PF','fbdn','fbdp',
   'dummy of S_fb on INP (drain and source on INP), half its width, switched with it: INP takes the half of the channel charge that S_fb leaves on INN',
   'dummy of S_fb p: half of S_fb p')
tg('midp','VMID','INP','TM','TMB','midn','midp',
   'S_mid_p n, closed at TM=1: only holds inp at VMID through the ~50 kOhm divider, so minimum-size-ish',
   'S_mid_p p: 2x n; small to keep charge injection and INP loading low')
tg('midn','VMID','INN','PF','NF','midn','midp',
   'S_mid_n n, closed at TDEC=1: as S_mid_p, holds inn at VMID (same node as inp: no differential error)',
   'S_mid_n p: as S_mid_p')

# Miller switches
tg('cc1','CCA1','CCB1','NC','PC','cc1n','cc1p',
   'S_cc1 n, closed at TDEC=0, on DN2 (~VDD-0.3 V) where it barely conducts: minimum, little charge',
   'S_cc1 p: carries DN2, the n-side folding node (cascoded Miller); Ron ~0.55 kOhm; small, so its charge when it opens is a fraction of an LSB')
tg('cc2','CCA2','CCB2','NC','PC','cc2n','cc2p',
   'S_cc2 n: carries DP2 (~0.3 V), the p-side folding node, Ron ~0.3 kOhm; W L (Vgs-Vt) near that of S_cc1 p, so the charges that the two put into the summing stage when they open largely cancel',
   'S_cc2 p: barely conducts at DP2: small')

# input switch drivers from TDB alone
inv('d1','TDB','D','d1n','d1p',
    'one edge for all decision switches: TDB alone drives them, since the shifter pulls TDB down ~2 ns before TD rises and the input switches kicked INN by up to -79 mV in that gap',
    'as its n')
inv('nf','D','NF','nfn','nfp',
    'NF (n gates of S_fb, p gate of S_mid_n): widths against the loads so NF and PF cross mid-rail together on both edges',
    'NF rises through this p')
tg('tf','TDB','E','VDD','VSS','tfn','tfp',
   'always-on pass gate: matches the delay of d1, so PF = not TDB arrives with NF = TDB',
   'as its n')
inv('pf','E','PF','pfn','pfp',
    'PF (p gates of S_fb, n gate of S_mid_n): ~1.7x the gate load of NF',
    'PF rises through this p, to match NF falling through nf n')

# Miller switch drivers: one gate behind the input switches on both edges
inv('y','D','Y','yn','yp',
    'Y follows TDB one gate late, so S_cc opens and closes ~1 ns after S_fb. A 40 ns delay here (a starved inverter on a capacitor, with a NAND) stopped most decide runs with a time step too small as S_cc opened, and the matched edges alone keep the decision within +-1/2 LSB',
    'as its n')
inv('c1','Y','YB','c1n','c1p','first of two inverters to NC','as its n')
inv('nc','YB','NC','ncn','ncp','NC (n gates of S_cc): falls with PC rising, so the charges of S_cc1 p and S_cc2 n reach DN2 and DP2 together','NC rises through this p')
tg('tc','Y','F','VDD','VSS','tcn','tcp','always-on pass gate: matches the delay of c1','as its n')
inv('pc','F','PC','pcn','pcp','PC (p gates of S_cc)','PC rises through this p, to match NC falling')

# VMID divider
wh, lh, _ = W['hdr']; wf, lf, _ = W['ftr']
s.mos('MPH','hvp',X[0],0,wh,lh,{'D':'RT','G':'TMB','S':'VDD','B':'VDD'},'divider header, on at TM=1: ~0.5 kOhm at ss, VMID 0.15 % under VDD/2; off at TM=0: no current')
s.mos('MNH','hvn',X[0],200,wf,lf,{'D':'RT','G':'TMB','S':'VSS','B':'VSS'},'divider clamp, on at TM=0: with MPH an inverter, so RT is driven to VSS in normal mode; with RT left on the off header alone the operating point hit a singular matrix inside an rppd at 3.6 V, -40 C')
rw, rl = W['rseg']
nodes = ['RT','R1','R2','R3','VMID','R5','R6','R7','VSS']
for i in range(8):
    s.res('R%d' % (i+1), 'rppd', X[0]+300, i*100, rw, rl, nodes[i], nodes[i+1],
          ('rppd 100 sq ~26 kOhm: 8 in series >= 180 kOhm at ff 105 C keep the divider <= 20 uA at 3.6 V; rppd, not rhigh: tc +170 ppm/K, so ~54 kOhm out at ss' if i == 0 else 'as R1'))
s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..', 'cells', 'trim_sw.sch'))
