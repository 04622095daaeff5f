"""Places kit devices with a lab_pin on every pin (xschem 3.4 format) for the trim-interface
leaf cells; tools/io_sch/{ls_up,trim_sw,cmp_rd}.py type out cells/NAME.sch with it (the sizes
and their reasons are in those scripts: edit them, then run `make io-sch`)."""
OFF = {
 'nmos': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
 'pmos': {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)},
 'res':  {'P': (0, -30), 'M': (0, 30)},
}
SYM = {'hvn': ('sg13g2_pr/sg13_hv_nmos.sym', 'nmos', 'sg13_hv_nmos'),
       'lvn': ('sg13g2_pr/sg13_lv_nmos.sym', 'nmos', 'sg13_lv_nmos'),
       'hvp': ('sg13g2_pr/sg13_hv_pmos.sym', 'pmos', 'sg13_hv_pmos'),
       'rhigh': ('sg13g2_pr/rhigh.sym', 'res', 'rhigh'),
       'rppd': ('sg13g2_pr/rppd.sym', 'res', 'rppd')}

class Sch:
    def __init__(self, title):
        self.lines = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
                      'T {%s} 0 -260 0 0 0.3 0.3 {}' % title]
        self.nl = 0
        self.np = 0
    def pins(self, kind, names, x0=-400, y0=-200, dy=40):
        sym = {'in': 'ipin.sym', 'out': 'opin.sym', 'io': 'iopin.sym'}
        for i, (k, n) in enumerate(names):
            self.np += 1
            x = x0 if k != 'out' else x0 + 120
            self.lines.append('C {%s} %d %d 0 0 {name=p%d lab=%s}' % (sym[k], x, y0 + i * dy, self.np, n))
    def lab(self, x, y, n, flip):
        self.nl += 1
        self.lines.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, flip, self.nl, n))
    def mos(self, name, typ, x, y, w, l, nets, why, ng=1):
        sym, kind, model = SYM[typ]
        self.lines.append('C {%s} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X}'
                          % (sym, x, y, name, l, w, ng, model))
        for p, n in nets.items():
            dx, dy = OFF[kind][p]
            self.lab(x + dx, y + dy, n, 0 if p == 'G' else 1)
        self.lines.append('T {%s: %s} %d %d 0 0 0.2 0.2 {}' % (name, why, x + 60, y - 50))
    def res(self, name, typ, x, y, w, l, p, m, why, b=0):
        sym, kind, model = SYM[typ]
        self.lines.append('C {%s} %d %d 0 0 {name=%s w=%s l=%s model=%s body=VSS spiceprefix=X b=%d m=1}'
                          % (sym, x, y, name, w, l, model, b))
        self.lab(x, y - 30, p, 1); self.lab(x, y + 30, m, 1)
        self.lines.append('T {%s: %s} %d %d 0 0 0.2 0.2 {}' % (name, why, x + 40, y - 50))
    def text(self, s, x, y):
        self.lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (s, x, y))
    def write(self, path):
        open(path, 'w').write('\n'.join(self.lines) + '\n')
