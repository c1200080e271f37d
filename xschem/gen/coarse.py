import sys, json, math

CFG = dict(
    # resistor unit (res_high_po), every ratio-critical resistor is built from it
    ru_w=2.85, ru_l=6.10,
    # elements as (series units, string units, parallel strings)
    rl=(0, 5, 1), h0=(4, 3, 4), h1=(3, 1, 7), h2=(1, 1, 4), h3=(0, 1, 2),
    # bias and input resistors (W 1.41, ratio not critical)
    rb_l=346.2, rs_l=229.0, rz_l=142.1, rd_l=89.9,
    # devices
    w1=300, nf1=20, l1=0.25,        # input pair
    wc=200, nfc=20,                 # input cascode
    w2=12, nf2=4, l2=0.5,           # M2 and M4
    w3=40, nf3=20, l3=0.3,          # M2 cascode and output cascode
    wp=60, nfp=20, lp=1,            # I1 sources
    wsw0=6.4,                       # always-on switch width, others scale by conductance
    # capacitors: input coupling, X compensation, C1 per half branch (W=L, um)
    cc=27.5, cx_fixed=6.9, cx_sw=9.9, c1=(0, 8.5, 13.6, 21.7),
)

def units_value(el):
    a, p, q = el
    return a + (p / q if p else 0)

class Sheet:
    def __init__(self):
        self.lines = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.n = {'M': 0, 'R': 0, 'C': 0, 'l': 0, 'p': 0}
        self.points = {}
    def lab(self, x, y, net, right=False):
        key = (round(x, 3), round(y, 3))
        if key in self.points:
            raise SystemExit(f'label clash at {key}: {self.points[key]} and {net}')
        self.points[key] = net
        self.n['l'] += 1
        self.lines.append(f'C {{devices/lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.n["l"]} sig_type=std_logic lab={net}}}')
    def pin(self, kind, x, y, net):
        self.n['p'] += 1
        self.lines.append(f'C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{self.n["p"]} lab={net}}}')
    def text(self, x, y, s, size=0.25):
        self.lines.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}')
    def fet(self, kind, x, y, d, g, s, b, W, L, nf, note=None):
        self.n['M'] += 1
        name = f'M{self.n["M"]}'
        attrs = (f'name={name}\nL={L}\nW={W}\nnf={nf}\nmult=1\n'
                 "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
                 "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
                 "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
                 "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
                 "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
                 f'sa=0 sb=0 sd=0\nmodel={kind}_01v8\nspiceprefix=X\n')
        self.lines.append(f'C {{sky130_fd_pr/{kind}_01v8.sym}} {x} {y} 0 0 {{{attrs}}}')
        top, bot = (d, s) if kind == 'nfet' else (s, d)
        self.lab(x + 20, y - 30, top, True)
        self.lab(x - 20, y, g)
        self.lab(x + 20, y + 30, bot, True)
        self.lab(x + 20, y, b, True)
        if note:
            self.text(x + 60, y - 20, note, 0.2)
        return name
    def res(self, x, y, p, m, W, L, mult=1, b='vss'):
        self.n['R'] += 1
        self.lines.append(f'C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name=R{self.n["R"]}\nW={W}\nL={L}\nmodel=res_high_po\nspiceprefix=X\nmult={mult}}}')
        self.lab(x, y - 30, p, True)
        self.lab(x, y + 30, m, True)
        self.lab(x - 20, y, b)
    def cap(self, x, y, top, bot, W, L):
        self.n['C'] += 1
        self.lines.append(f'C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name=C{self.n["C"]} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}')
        self.lab(x, y - 30, top, True)
        self.lab(x, y + 30, bot, True)

def element(sh, x, y, a_node, b_node, el, prefix, W, L):
    """Series units then a string repeated in parallel; returns the column height used."""
    a, p, q = el
    chain = [a_node]
    count = a + p
    for i in range(count - 1):
        chain.append(f'{prefix}_{i + 1}')
    chain.append(b_node)
    for i in range(count):
        mult = 1 if i < a else q
        sh.res(x, y + 80 * i, chain[i], chain[i + 1], W, L, mult)
    return 80 * count

def build(cfg):
    sh = Sheet()
    for k, (kind, net) in enumerate([('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'inp'), ('ipin', 'inn'),
                                     ('opin', 'outp'), ('opin', 'outn'), ('ipin', 'ibias'), ('ipin', 't1'),
                                     ('ipin', 't2'), ('ipin', 't3')]):
        sh.pin(kind, -400, -1400 + 30 * k, net)
    W, L = cfg['ru_w'], cfg['ru_l']

    # BIAS
    sh.text(-400, -1000, 'BIAS', 0.4)
    sh.fet('nfet', -380, -800, 'ibias', 'ibias', 'vss', 'vss', 4, 1, 1, 'ibias diode, 10 uA')
    sh.fet('nfet', -380, -600, 'pg', 'ibias', 'vss', 'vss', 4, 1, 1, '10 uA into the pg diode')
    sh.fet('nfet', -380, -400, 'pg2', 'ibias', 'vss', 'vss', 4, 1, 1, '10 uA into the pg2 diode')
    sh.fet('pfet', -100, -800, 'pg', 'pg', 'vdd', 'vdd', cfg['wp'] / cfg['nfp'], cfg['lp'], 1, 'I1 reference, 1/20 of each I1 source')
    sh.fet('pfet', -100, -600, 'pg2', 'pg2', 'vdd', 'vdd', 12, 1, 4, 'low overdrive for the vcg branch')
    sh.fet('pfet', 150, -800, 'vcg', 'pg2', 'vdd', 'vdd', 12, 1, 4, '10 uA, room for vcg at ss_cold')
    sh.res(150, -700, 'vcg', 'vinb', 1.41, cfg['rd_l'])
    sh.text(190, -720, 'sets Y - S, 0.16 V at tt', 0.2)
    sh.fet('nfet', 130, -580, 'vinb', 'vinb', 'sra', 'sra', cfg['w1'] / cfg['nf1'], cfg['l1'], 1, 'input bias replica, one M1 finger')
    sh.res(150, -480, 'sra', 'vss', 1.41, cfg['rs_l'])
    sh.text(190, -500, 'S level, 0.48 V at tt', 0.2)
    sh.fet('pfet', 400, -800, 'vcas', 'pg', 'vdd', 'vdd', cfg['wp'] / cfg['nfp'], cfg['lp'], 1, '10 uA')
    sh.fet('nfet', 380, -680, 'vcas', 'vcas', 'srb', 'vss', cfg['w3'] / cfg['nf3'], cfg['l3'], 1, 'cascode bias replica, one finger')
    sh.res(400, -580, 'srb', 'vss', 1.41, cfg['rz_l'])
    sh.text(440, -600, 'M2 and M4 drains, 0.30 V at tt', 0.2)
    sh.fet('pfet', 650, -800, 't3b', 't3', 'vdd', 'vdd', 2, 0.15, 1, 'inverter pull-up')
    sh.fet('nfet', 630, -680, 't3b', 't3', 'vss', 'vss', 1, 0.15, 1, 't3 inverter for the X cap switch')

    # INPUT COUPLING
    sh.text(-400, -250, 'INPUT COUPLING', 0.4)
    for i, (pin, g) in enumerate([('inp', 'gp'), ('inn', 'gn')]):
        x = -380 + 250 * i
        sh.cap(x, -150, pin, g, cfg['cc'], cfg['cc'])
        sh.res(x + 100, -150, g, 'vinb', 1.41, cfg['rb_l'])
    sh.text(-380, -60, 'Cc 1.53 pF, R_b 80 kohm, corner 1.3 MHz at tt', 0.2)

    # HALF CIRCUITS
    for i, s in enumerate('pn'):
        x0 = 1000 + 900 * i
        o = 'outp' if s == 'p' else 'outn'
        sh.text(x0, -1000, f'HALF CIRCUIT {s.upper()}', 0.4)
        sh.fet('pfet', x0, -880, f'x{s}', 'pg', 'vdd', 'vdd', cfg['wp'], cfg['lp'], cfg['nfp'], 'I1 source, 187 uA at tt')
        sh.fet('nfet', x0, -760, f'x{s}', 'vcg', f'y{s}', f'y{s}', cfg['wc'], 0.15, cfg['nfc'],
               'input cascode, body on Y, keeps Cgd of M1 off X')
        sh.fet('nfet', x0, -640, f'y{s}', f'g{s}', f's{s}', f's{s}', cfg['w1'], cfg['l1'], cfg['nf1'],
               'M1, body on S in its own isolated p-well, gm1 4.1 mS')
        sh.fet('nfet', x0, -520, f's{s}', 'vcas', f'z{s}', 'vss', cfg['w3'], cfg['l3'], cfg['nf3'],
               'M2 cascode, holds gds of M2 out of the r current')
        sh.fet('nfet', x0, -400, f'z{s}', f'x{s}', 'vss', 'vss', cfg['w2'], cfg['l2'], cfg['nf2'], 'M2')
        sh.fet('nfet', x0 + 400, -400, f'd{s}', f'x{s}', 'vss', 'vss', cfg['w2'], cfg['l2'], cfg['nf2'], 'M4 = M2, k = 1')
        sh.fet('nfet', x0 + 400, -520, o, 'vcas', f'd{s}', 'vss', cfg['w3'], cfg['l3'], cfg['nf3'],
               'output cascode, drain of M4 at the drain of M2')
        element(sh, x0 + 650, -1300, o, 'vdd', cfg['rl'], f'rl{s}', W, L)
        sh.text(x0 + 700, -1320, 'RL, six units, 4.87 kohm', 0.2)
        sh.cap(x0 + 250, -250, f'x{s}', 'vss', cfg['cx_fixed'], cfg['cx_fixed'])
        sh.text(x0 + 150, -320, '0.22 pF, loop margin', 0.2)
        sh.cap(x0 + 400, -250, f'x{s}', f'cx{s}', cfg['cx_sw'], cfg['cx_sw'])
        sh.text(x0 + 420, -320, '0.10 pF', 0.2)
        sh.fet('nfet', x0 + 380, -150, f'cx{s}', 't3b', 'vss', 'vss', 10, 0.15, 2,
               'X cap off at code 24, where the loop needs the bandwidth')

    # DEGENERATION
    sh.text(2900, -1140, 'DEGENERATION BRANCHES', 0.4)
    sh.text(2900, -1080, f'unit res_high_po W {W} L {L}, every RL and r from it', 0.25)
    gates = ['vdd', 't1', 't2', 't3']
    for k in range(4):
        el = cfg[f'h{k}']
        x0 = 2900 + 450 * k
        hv = units_value(el)
        wsw = cfg['wsw0'] * units_value(cfg['h0']) / hv
        nfsw = max(1, round(wsw / 4.4))
        for j, s in enumerate('pn'):
            element(sh, x0 + 200 * j, -900, f's{s}', f'm{k}{s}', el, f'r{k}{s}', W, L)
            if cfg['c1'][k] > 0:
                sh.cap(x0 + 200 * j + 100, -900, f's{s}', f'm{k}{s}', cfg['c1'][k], cfg['c1'][k])
        if cfg['c1'][k] > 0:
            sh.text(x0 + 20, -990, 'C1 halves, zero on the load pole', 0.2)
        else:
            sh.text(x0 + 20, -990, 'no C1, the S parasitics set this zero', 0.2)
        note = 'always-on dummy switch' if k == 0 else f'switch, same fraction of its branch'
        sh.fet('nfet', x0 + 80, -150, f'm{k}p', gates[k], f'm{k}n', 'vss', round(wsw, 2), 0.15, nfsw, note)
    return sh

GENERATED = 'T {Generated by xschem/gen/coarse.py from xschem/gen/coarse.json. Edit those and run make schematics.} -1400 -1700 0 0 0.4 0.4 {}'


if __name__ == '__main__':
    cfg = dict(CFG)
    with open(sys.argv[1]) as handle:
        cfg.update(json.load(handle))
    sh = build(cfg)
    lines = list(sh.lines)
    lines.insert(6, GENERATED)
    open(sys.argv[2], 'w').write('\n'.join(lines) + '\n')
