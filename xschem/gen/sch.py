FET_ATTR = """ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""

PINS = {
    'nfet': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pfet': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
    'res': {'P': (0, -30), 'M': (0, 30), 'B': (-20, 0)},
    'cap': {'c0': (0, -30), 'c1': (0, 30)},
    'capa': {'p': (0, -30), 'm': (0, 30)},
}


def fmt(v):
    if isinstance(v, float):
        s = ('%.4f' % v).rstrip('0').rstrip('.')
        return s
    return str(v)


class Sheet:
    def __init__(self):
        self.items = []
        self.pins = []
        self.texts = []
        self.devices = []  # (kind, name, nets, params)

    def pin(self, name, kind, x, y):
        sym = {'io': 'iopin', 'in': 'ipin', 'out': 'opin'}[kind]
        self.pins.append('C {devices/%s.sym} %d %d 0 0 {name=p_%s lab=%s}' % (sym, x, y, name, name))

    def text(self, s, x, y, size=0.3):
        self.texts.append('T {%s} %d %d 0 0 %s %s {}' % (s, x, y, size, size))

    def _labels(self, kind, x, y, nets):
        out = []
        for pin, (dx, dy) in PINS[kind].items():
            net = nets[pin]
            flip = 0 if dx < 0 else 1
            if kind in ('res', 'cap', 'capa') and dx == 0:
                flip = 1
            out.append('C {devices/lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (
                x + dx, y + dy, flip, len(self.items) * 10 + len(out), net))
        return out

    def fet(self, kind, name, x, y, d, g, s, b, W, L, nf=1, note=None):
        nets = {'D': d, 'G': g, 'S': s, 'B': b}
        body = 'name=%s\nW=%s\nL=%s\nnf=%d\nmult=1\n%s\nmodel=%s_01v8\nspiceprefix=X' % (
            name, fmt(W), fmt(L), nf, FET_ATTR, kind)
        self.items.append('C {sky130_fd_pr/%s_01v8.sym} %d %d 0 0 {%s\n}' % (kind, x, y, body))
        self.items += self._labels(kind, x, y, nets)
        self.devices.append((kind, name, nets, dict(W=W, L=L, nf=nf)))
        if note:
            self.text(note, x + 60, y - 50, 0.2)

    def nfet(self, *a, **k):
        self.fet('nfet', *a, **k)

    def pfet(self, *a, **k):
        self.fet('pfet', *a, **k)

    def res(self, name, x, y, p, m, b, W, L, note=None):
        body = 'name=%s\nW=%s\nL=%s\nmodel=res_high_po\nspiceprefix=X\nmult=1' % (name, fmt(W), fmt(L))
        self.items.append('C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {%s}' % (x, y, body))
        self.items += self._labels('res', x, y, {'P': p, 'M': m, 'B': b})
        self.devices.append(('res', name, {'P': p, 'M': m, 'B': b}, dict(W=W, L=L)))
        if note:
            self.text(note, x + 30, y - 50, 0.2)

    def cap(self, name, x, y, c0, c1, W, L, note=None):
        self.items.append('C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}' % (
            x, y, name, fmt(W), fmt(L)))
        self.items += self._labels('cap', x, y, {'c0': c0, 'c1': c1})
        self.devices.append(('cap', name, {'c0': c0, 'c1': c1}, dict(W=W, L=L)))
        if note:
            self.text(note, x + 30, y - 50, 0.2)

    def wire(self, name, x, y, p, m, value, note='wire estimate'):
        self.items.append('C {devices/capa.sym} %d %d 0 0 {name=%s m=1 value=%s}' % (x, y, name, value))
        self.items += self._labels('capa', x, y, {'p': p, 'm': m})
        self.devices.append(('capa', name, {'p': p, 'm': m}, dict(value=value)))
        if note:
            self.text(note, x + 30, y - 50, 0.2)

    def write(self, path):
        with open(path, 'w') as f:
            f.write('v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n')
            for t in self.texts:
                f.write(t + '\n')
            for p in self.pins:
                f.write(p + '\n')
            for i in self.items:
                f.write(i + '\n')
