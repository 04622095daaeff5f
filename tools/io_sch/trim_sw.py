import os; from sch import Sch
W = dict(inn=('4u','0.45u',1), inp=('10u','0.4u',1), fbn=('20u','0.45u',2), fbp=('40u','0.4u',4), fbdn=('10u','0.45u',1), fbdp=('20u','0.4u',2),
         cc1n=('2u','0.45u',1), cc1p=('12u','0.4u',2), cc2n=('10u','0.45u',1), cc2p=('4u','0.4u',1), midn=('1u','0.45u',1), midp=('2u','0.4u',1),
         hdr=('8u','0.5u',1), ftr=('2u','0.5u',1), rseg=('0.5e-6','50e-6'))
s = Sch('trim_sw: hv transmission gates of the trim configuration and the VMID divider (powered only in trim) (typed out by tools/io_sch/trim_sw.py)')
s.pins('io', [('io','VDD'),('io','VSS')])
s.pins('io', [('io','IN'),('io','FB'),('io','INP'),('io','INN'),('io','CCA1'),('io','CCB1'),('io','CCA2'),('io','CCB2')], y0=-120)
s.pins('in', [('in','TM'),('in','TMB'),('in','TD'),('in','TDB')], y0=220)
def tg(x, a, b, gn, gp, kn, kp, why_n, why_p):
    wn, ln, ngn = W[kn]; wp, lp, ngp = W[kp]
    s.mos('MN_'+x, 'hvn', X[0], 0, wn, ln, {'D':a,'G':gn,'S':b,'B':'VSS'}, why_n, ng=ngn)
    s.mos('MP_'+x, 'hvp', X[0], 200, wp, lp, {'D':a,'G':gp,'S':b,'B':'VDD'}, why_p, ng=ngp)
    X[0] += 450
X = [0]
tg('in','IN','INP','TMB','TM','inn','inp',
   'S_in n, closed at TM=0: Ron ~2.5k with the p at mid-rail, ss; sees only ~0.5 pF',
   'S_in p: 2.5x n width for the weaker hole mobility; carries the upper half of 0..VDD')
tg('fb','FB','INN','TDB','TD','fbn','fbp',
   'S_fb n, closed at TD=0: in the loop, Ron <= 400 Ohm 0..VDD at ss (pole >= 25 x UGF with 0.5 pF)',
   'S_fb p: 2x n width, 4 fingers; sets Ron above mid-rail')
tg('fbd','INP','INP','TDB','TD','fbdn','fbdp',
   'dummy of S_fb on INP (drain and source on INP), half its width, switched with it, so that part of the kick that S_fb and S_mid_n give INN at each decision lands on INP too; at nominal tt the decision bias measured ~+0.25 mV with and without it (docs/failures.md 17): the input switching is not balanced yet',
   'dummy of S_fb p: half of S_fb p')
tg('cc1','CCA1','CCB1','TDB','TD','cc1n','cc1p',
   'S_cc1 n, closed at TD=0, on GP (~VDD-0.7 V) where it barely conducts: minimum, little charge',
   'S_cc1 p: carries GP; Ron ~0.55 kOhm < Rz/5 (Rz 3.5 kOhm); small, so its charge injected into GP when the decision opens it is a fraction of an LSB')
tg('cc2','CCA2','CCB2','TDB','TD','cc2n','cc2p',
   'S_cc2 n: carries GN (~0.7 V), Ron ~0.3 kOhm; W L (Vgs-Vt) equal to that of S_cc1 p, so the channel charges that the two put on GP and GN when a decision opens them cancel (GP and GN move together through the class-AB pair); unbalanced they kicked OUT by -0.5 V',
   'S_cc2 p: barely conducts at GN: small')
tg('midp','VMID','INP','TM','TMB','midn','midp',
   'S_mid_p n, closed at TM=1: only holds inp at VMID through the ~50 kOhm divider, so minimum-size-ish',
   'S_mid_p p: 2x n; small to keep charge injection and INP loading low')
tg('midn','VMID','INN','TD','TDB','midn','midp',
   'S_mid_n n, closed at TD=1: as S_mid_p, holds inn at VMID (same node as inp: no differential error)',
   'S_mid_n p: as S_mid_p')
wh, lh, _ = W['hdr']; wf, lf, _ = W['ftr']
s.mos('MPH','hvp',X[0],0,wh,lh,{'D':'RT','G':'TMB','S':'VDD','B':'VDD'},'divider header, on at TM=1: ~0.5 kOhm at ss, VMID 0.15 % under VDD/2; off at TM=0: no current, the chain and VMID rest at VSS (defined)')
rw, rl = W['rseg']
nodes = ['RT','R1','R2','R3','VMID','R5','R6','R7','VSS']
for i in range(8):
    s.res('R%d' % (i+1), 'rppd', X[0]+300, i*100, rw, rl, nodes[i], nodes[i+1],
          ('rppd 100 sq ~26 kOhm: 8 in series >= 180 kOhm at ff 105 C keep the divider <= 20 uA at 3.6 V; rppd, not rhigh: tc +170 ppm/K, so ~54 kOhm out at ss' if i == 0 else 'as R1'))
s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..', 'cells', 'trim_sw.sch'))
