import sys
from sch import Sheet, fmt as fmtnum


def val(groups):
    return sum(1 / sum(1 / n for n in g) for g in groups)

RU_W, RU_L = 0.69, 7.3      # the one res_high_po unit for r and every RL branch
VSS, VDD = 'vss', 'vdd'


class Grid:
    """Places devices left to right in a band, wrapping at a given count."""
    def __init__(self, x0, y0, per_row, dx=240, dy=200):
        self.x0, self.y0, self.per_row, self.dx, self.dy, self.n = x0, y0, per_row, dx, dy, 0

    def next(self):
        x = self.x0 + (self.n % self.per_row) * self.dx
        y = self.y0 + (self.n // self.per_row) * self.dy
        self.n += 1
        return x, y

    def rows(self):
        return (self.n + self.per_row - 1) // self.per_row


def network(sh, grid, prefix, top, bottom, groups, counter):
    """Series of groups from top to bottom. Each group is a parallel set of strings of units."""
    nodes = [top] + ['%s_%d' % (prefix, i + 1) for i in range(len(groups) - 1)] + [bottom]
    for gi, strings in enumerate(groups):
        a, b = nodes[gi], nodes[gi + 1]
        for si, n in enumerate(strings):
            chain = [a] + ['%s_%d%s%d' % (prefix, gi + 1, 'abcdefgh'[si], k + 1) for k in range(n - 1)] + [b]
            for k in range(n):
                counter[0] += 1
                x, y = grid.next()
                sh.res('R%d' % counter[0], x, y, chain[k], chain[k + 1], VSS, RU_W, RU_L)
    return sum(sum(s) for s in groups)


def build(p):
    sh = Sheet()
    kind = p['kind']
    ports = ['vdd', 'vss', 'inp', 'inn', 'outp', 'outn', 'ibias'] + p['selects']
    for i, name in enumerate(ports):
        sh.pin(name, 'io' if name in ('vdd', 'vss') else ('out' if name.startswith('out') else 'in'), -1400, -1400 + 40 * i)

    rc = [0]
    # bias column
    bx, by = -1000, -1300
    sh.text('BIAS', bx - 40, by - 120, 0.5)
    sh.nfet('MB0', bx, by, 'ibias', 'ibias', VSS, VSS, W=p['wb'], L=p['lb'], nf=p['nfb'], note='ibias diode, 10 uA')
    sh.nfet('MB1', bx, by + 200, 'vbp', 'ibias', VSS, VSS, W=p['wb'], L=p['lb'], nf=p['nfb'], note='feeds pfet diode, 10 uA')
    sh.pfet('MB2', bx + 260, by, 'vbp', 'vbp', VDD, VDD, W=p['wp0'], L=p['lp'], nf=p['nfp0'], note='pfet diode, 10 uA')
    sh.pfet('MB3', bx + 260, by + 200, 'vbin', 'vbp', VDD, VDD, W=p['wp0'], L=p['lp'], nf=p['nfp0'], note='replica feed, 10 uA')
    sh.nfet('MB4', bx + 520, by + 200, 'vbin', 'vbin', 'vsr', 'vsr', W=p['w1'] / p['i1_ratio'], L=p['l1'], nf=1,
            note='M1 replica at M1 current density, body to source')
    sh.res('RS', bx + 520, by + 420, 'vsr', VSS, VSS, W=0.35, L=p['ls'], note='S level, 10 uA x RS')
    sh.cap('CB', bx + 780, by + 200, 'vbin', VSS, W=p['wcb'], L=p['wcb'], note='vbin decoupling')

    # sink gate: X filtered, so sinks copy M2's DC current only
    sh.res('RF1', bx, by + 420, 'xp', 'xfp', VSS, W=0.35, L=p['lrb'], note='X low-pass, 160 kohm a side')
    sh.res('RF2', bx, by + 520, 'xfp', 'xf', VSS, W=0.35, L=p['lrb'])
    sh.res('RF3', bx + 120, by + 420, 'xn', 'xfn', VSS, W=0.35, L=p['lrb'])
    sh.res('RF4', bx + 120, by + 520, 'xfn', 'xf', VSS, W=0.35, L=p['lrb'])
    sh.cap('CF', bx + 260, by + 520, 'xf', VSS, W=p['wcf'], L=p['wcf'])

    # select inverters
    inv_y = by + 700
    sh.text('SELECT COMPLEMENTS', bx - 40, inv_y - 120, 0.5)
    for i, s in enumerate(p['sink_selects']):
        x = bx + 260 * i
        sh.pfet('MI%dP' % (i + 1), x, inv_y, s + 'b', s, VDD, VDD, W=1, L=0.15, nf=1, note='%s complement' % s)
        sh.nfet('MI%dN' % (i + 1), x, inv_y + 120, s + 'b', s, VSS, VSS, W=0.5, L=0.15, nf=1)

    # degeneration
    dx, dy = -1000, -300
    sh.text('DEGENERATION', dx - 40, dy - 120, 0.5)
    rv = round(val(p['r_groups']), 4)
    sh.text('r = %s, unit res_high_po W=%s L=%s' % ('one unit' if rv == 1 else '%s units' % fmtnum(rv), RU_W, RU_L), dx - 40, dy - 70, 0.25)
    g = Grid(dx, dy, 6, dx=120)
    p['units_r'] = network(sh, g, 'rdeg', 'sp', 'sn', p['r_groups'], rc)

    # switched C1: a series cap pair across sp/sn, switch in the middle
    cx0, cy0 = -1000, 300
    sh.text('SWITCHED C1', cx0 - 40, cy0 - 120, 0.5)
    for ci, (wc, sel) in enumerate(zip(p['c1'][1:], p['c1_selects'])):
        a, b = 'c%da' % (ci + 1), 'c%db' % (ci + 1)
        x = cx0 + 300 * ci
        sh.cap('CS%dP' % (ci + 1), x, cy0, 'sp', a, W=wc, L=wc)
        sh.nfet('MC%d' % (ci + 1), x - 20, cy0 + 200, a, sel, b, VSS, W=p['wcs'], L=0.15, nf=1,
                note='closes on %s' % sel)
        sh.cap('CS%dN' % (ci + 1), x, cy0 + 400, b, 'sn', W=wc, L=wc)

    for side, sx in (('p', 0), ('n', 2400)):
        o = {'p': 'n', 'n': 'p'}[side]
        inp, out = 'in' + side, 'out' + side
        x0, y0 = sx, -1400
        S, X, G, C = 's' + side, 'x' + side, 'g' + side, 'c' + side
        sh.text('HALF CIRCUIT %s' % side.upper(), x0 - 40, y0 - 120, 0.5)
        sh.cap('CC' + side, x0, y0, inp, G, W=p['wcc'], L=p['wcc'], note='input coupling, 1.5 pF')
        sh.res('RB' + side, x0 + 200, y0, G, 'vbin', VSS, W=0.35, L=p['lrb'], note='R_b 80 kohm')
        sh.pfet('M5' + side, x0 + 460, y0, X, 'vbp', VDD, VDD, W=p['w5'], L=p['lp'], nf=p['nf5'], note='I1 source, %s:1 mirror' % fmtnum(p['i1_ratio']))
        sh.nfet('M1' + side, x0 + 460, y0 + 200, X, G, S, S, W=p['w1'], L=p['l1'], nf=p['nf1'], note='input, body to source')
        sh.cap('CX' + side, x0 + 720, y0 + 200, X, VSS, W=p['wcx'], L=p['wcx'], note='boost loop margin, 0.25 pF')
        sh.nfet('M2' + side, x0 + 460, y0 + 400, S, X, VSS, VSS, W=p['w2'], L=p['l2'], nf=p['nf2'], note='FVF sink, S at DC')
        sh.nfet('M4' + side, x0 + 720, y0 + 500, C, X, VSS, VSS, W=p['w2'], L=p['l2'], nf=p['nf2'], note='k = 1 copy of M2')
        sh.nfet('M3' + side, x0 + 720, y0 + 340, out, 'vbin', C, C, W=p['w1'], L=p['l1'], nf=p['nf1'],
                note='cascode, source held at S level')
        sh.wire('CWX' + side, x0 + 980, y0 + 200, X, VSS, '5f')
        sh.wire('CWS' + side, x0 + 980, y0 + 400, S, VSS, '5f')
        sh.wire('CWO' + side, x0 + 980, y0 + 600, out, VSS, '10f')

        # load branches
        ly = y0 + 800
        sh.text('LOAD %s' % side.upper(), x0 - 40, ly - 100, 0.4)
        for bi, br in enumerate(p['branches']):
            top = 'lt%d%s' % (bi, side)
            bx_ = x0 + bi * 560
            sh.pfet('MS%d%s' % (bi, side), bx_, ly, top, br['gate'], VDD, VDD, W=br['wsw'], L=0.15, nf=br['nfsw'],
                    note=('opened by %s' % br['gate']) if br['gate'] != VSS else 'always-on dummy switch')
            sh.text('branch %s units' % fmtnum(round(val(br['groups']), 4)), bx_ - 20, ly + 110, 0.2)
            g = Grid(bx_, ly + 200, 4, dx=120)
            network(sh, g, 'rl%d%s' % (bi, side), top, out, br['groups'], rc)

        # dc sinks
        ky = ly + 1400
        sh.text('DC SINKS %s' % side.upper(), x0 - 40, ky - 100, 0.4)
        for ki, sk in enumerate(p['sinks']):
            kx = x0 + ki * 400
            j, k = 'kj%d%s' % (ki, side), 'kk%d%s' % (ki, side)
            sh.nfet('MK%dS%s' % (ki, side), kx, ky, out, sk['sel'] + 'b', j, VSS, W=1, L=0.15, nf=1, note='sink to output')
            sh.nfet('MK%dD%s' % (ki, side), kx + 150, ky, VDD, sk['sel'], j, VSS, W=1, L=0.15, nf=1, note='sink to vdd')
            sh.nfet('MK%dC%s' % (ki, side), kx, ky + 200, j, 'vbin', k, VSS, W=sk['wc'], L=p['l1'], nf=1, note='cascode')
            sh.nfet('MK%dM%s' % (ki, side), kx, ky + 400, k, 'xf', VSS, VSS, W=sk['w'], L=p['l2'], nf=sk['nf'],
                    note='%s x I1' % sk['frac'])

        # switched C1
        cy = ky + 700
        sh.text('C1 %s' % side.upper(), x0 - 40, cy - 100, 0.4)
        sh.cap('CD0' + side, x0, cy, S, VSS, W=p['c1'][0], L=p['c1'][0], note='C1 fixed part')
    return sh


if __name__ == '__main__':
    import json
    import os
    with open(sys.argv[1]) as handle:
        p = json.load(handle)
    sh = build(p)
    source = os.path.basename(sys.argv[1])
    sh.texts.insert(0, 'T {Generated by xschem/gen/stage.py from xschem/gen/%s. Edit those and run make schematics.} '
                       '-1040 -1600 0 0 0.4 0.4 {}' % source)
    sh.write(sys.argv[2])
