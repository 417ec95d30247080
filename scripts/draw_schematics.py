# Each comment line inside a source's .subckt starts a group of devices and is drawn as that group's label.
# Devices are connected by net labels on their pins.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ROOT / "leaves"


def parse(path):
    cells, label, current = {}, None, None
    for line in path.read_text().splitlines():
        text = line.strip()
        if not text:
            continue
        if text.startswith("*"):
            label = text.lstrip("* ").strip() if current is not None else None
            continue
        words = text.split()
        if words[0] == ".subckt":
            current = {"ports": words[2:], "groups": []}
            cells[words[1]] = current
            continue
        if words[0] == ".ends":
            current = None
            continue
        if current is None:
            raise SystemExit(f"{path}: device outside a .subckt: {text}")
        positional = [word for word in words if "=" not in word]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        device = {"name": positional[0][1:], "nodes": positional[1:-1], "model": positional[-1], "par": params}
        if label is not None:
            current["groups"].append({"label": label, "devs": []})
            label = None
        if not current["groups"]:
            raise SystemExit(f"{path}: {device['name']} has no group label above it")
        current["groups"][-1]["devs"].append(device)
    return cells


# ROWS OF GROUPS: (group index, device names or None for all, show the label)
LAYOUT = {
    'matching_stage': [[(0, None, 1), (3, None, 1)], [(1, None, 1), (2, None, 1)]],
    'suppression_divider': [[(0, None, 1)], [(1, None, 1)]],
    'cancelling_stage': [[(1, None, 1), (5, None, 1), (16, None, 1), (4, None, 1)],
                         [(0, None, 1), (3, None, 1), (2, None, 1)],
                         [(6, None, 1), (7, None, 1), (8, None, 1)],
                         [(9, None, 1), (10, None, 1), (11, None, 1), (12, None, 1)],
                         [(13, None, 1), (14, None, 1), (15, None, 1)]],
    'trim_dac': [[(0, None, 1)],
                 [(1, ['u0_1', 'u1_1', 'u1_2', 'u2_1', 'u2_2', 'u2_3', 'u2_4'], 1)],
                 [(1, ['u3_%d' % i for i in range(1, 9)], 0)],
                 [(2, None, 1)]],
    'bias_generator': [[(0, None, 1), (1, None, 1), (2, None, 1)],
                       [(3, None, 1), (4, None, 1), (5, None, 1), (6, None, 1)],
                       [(7, None, 1), (8, None, 1)],
                       [(9, None, 1)],
                       [(10, None, 1), (11, None, 1), (12, None, 1)]],
}

PINS = {  # (left, right, top, bottom) with directions
    'matching_stage': ({'rf_in': 'in', 'vbp': 'in'}, {'x': 'inout', 'y': 'out'}),
    'suppression_divider': ({'x': 'inout', 'y': 'inout'}, {'a': 'inout'}),
    'cancelling_stage': ({'a': 'in', 'y': 'in', 'vb2': 'in', 'vbc': 'in', 'vbn': 'in', 'pdb': 'in'},
                         {'g3': 'inout', 'out': 'out', 'vbinj': 'out'}),
    'trim_dac': ({'trim3': 'in', 'trim2': 'in', 'trim1': 'in', 'trim0': 'in', 'vpd': 'in'}, {'iout': 'out', 'ioff': 'out'}),
    'bias_generator': ({'iref': 'in', 'vbinj': 'inout'}, {'vbp': 'out', 'vb2': 'out', 'vbc': 'out', 'vpd': 'out', 'pdb': 'out'}),
}

ROW_PITCH = 260
PITCH = {'mos': 200, 'cap': 140, 'res': 160, 'iso': 160}
CHAR = 8.0  # text width per character at size 0.3


def kind(dev):
    if dev['model'].startswith('sg13_lv_'):
        return 'mos'
    if dev['model'] == 'isolbox':
        return 'iso'
    return 'cap' if dev['model'] == 'cap_cmim' else 'res'


class Sheet:
    def __init__(self):
        self.inst = {}   # device name -> C line
        self.lines = []  # labels, wires, texts
        self.count = 0

    def label(self, x, y, net, right=True):
        self.count += 1
        self.lines.append('C {devices/lab_pin.sym} %g %g 0 %d {name=l%d sig_type=std_logic lab=%s}'
                          % (x, y, 1 if right else 0, self.count, net))

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append('N %g %g %g %g {lab=%s}' % (x1, y1, x2, y2, net))

    def text(self, x, y, words):
        self.lines.append('T {%s} %g %g 0 0 0.3 0.3 {}' % (words, x, y))

    def mos(self, dev, x, y):
        d, g, s, b = dev['nodes']
        p = dev['par']
        self.inst[dev['name']] = ('C {sg13g2_pr/%s.sym} %g %g 0 0 {name=%s l=%s w=%s ng=%s m=1 model=%s spiceprefix=X}'
                                  % (dev['model'], x, y, dev['name'], p['l'], p['w'], p['ng'], dev['model']))
        top, bottom = (d, s) if dev['model'].endswith('nmos') else (s, d)
        self.label(x - 20, y, g, right=False)
        if b == top:
            self.wire(x + 20, y, x + 20, y - 30, b)
        elif b == bottom:
            self.wire(x + 20, y, x + 20, y + 30, b)
        else:
            self.wire(x + 20, y, x + 28, y, b)
            self.wire(x + 28, y, x + 28, y - 40, b)
            self.label(x + 28, y - 40, b)
        rise = 50 if b in (top, bottom) else 70
        self.wire(x + 20, y - 30, x + 20, y - rise, top)
        self.label(x + 20, y - rise, top)
        self.wire(x + 20, y + 30, x + 20, y + 50, bottom)
        self.label(x + 20, y + 50, bottom)

    def cap(self, dev, x, y):
        p = dev['par']
        self.inst[dev['name']] = ('C {sg13g2_pr/cap_cmim.sym} %g %g 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}'
                                  % (x, y, dev['name'], p['w'], p['l']))

    def res(self, dev, x, y):
        plus, minus, body = dev['nodes']
        assert body == 'vss'
        p = dev['par']
        self.inst[dev['name']] = ('C {sg13g2_pr/rppd.sym} %g %g 0 0 {name=%s w=%s l=%s model=rppd body=vss spiceprefix=X b=%s m=1}'
                                  % (x, y, dev['name'], p['w'], p['l'], p['b']))
        self.wire(x, y - 30, x, y - 50, plus)
        self.label(x, y - 50, plus)
        self.wire(x, y + 30, x, y + 50, minus)
        self.label(x, y + 50, minus)

    def iso(self, dev, x, y):
        isosub, nwell, substrate = dev['nodes']
        p = dev['par']
        self.inst[dev['name']] = ('C {sg13g2_pr/isolbox.sym} %g %g 0 0 {name=%s model=isolbox l=%s w=%s spiceprefix=X}'
                                  % (x, y, dev['name'], p['l'], p['w']))
        self.wire(x, y - 60, x, y - 80, isosub)
        self.label(x, y - 80, isosub)
        self.wire(x, y, x + 30, y, nwell)
        self.label(x + 30, y, nwell)
        self.wire(x, y + 60, x, y + 80, substrate)
        self.label(x, y + 80, substrate)

    def cap_bank(self, devs, x, y):
        top, bottom = devs[0]['nodes']
        assert all(dev['nodes'] == [top, bottom] for dev in devs)
        xs = [x + i * PITCH['cap'] for i in range(len(devs))]
        for dev, xi in zip(devs, xs):
            self.cap(dev, xi, y)
            self.wire(xi, y - 30, xi, y - 60, top)
            self.wire(xi, y + 30, xi, y + 60, bottom)
        for a, b in zip(xs, xs[1:]):
            self.wire(a, y - 60, b, y - 60, top)
            self.wire(a, y + 60, b, y + 60, bottom)
        self.label(xs[0], y - 60, top, right=False)
        self.label(xs[0], y + 60, bottom, right=False)


def schematic(name):
    cell = CELLS[name]
    sheet = Sheet()
    for row_index, row in enumerate(LAYOUT[name]):
        y = row_index * ROW_PITCH
        x0 = 0
        for group_index, names, show in row:
            group = cell['groups'][group_index]
            devs = group['devs'] if names is None else [d for n in names for d in group['devs'] if d['name'] == n]
            assert len(devs) == (len(group['devs']) if names is None else len(names))
            kinds = {kind(d) for d in devs}
            text_x = None
            if kinds == {'cap'} and len(devs) > 1 and all(d['nodes'] == devs[0]['nodes'] for d in devs):
                width = len(devs) * PITCH['cap'] + 40
                sheet.cap_bank(devs, x0 + 80, y)
            else:
                x = x0 + 100
                for dev in devs:
                    k = kind(dev)
                    if k == 'mos':
                        sheet.mos(dev, x, y)
                    elif k == 'res':
                        sheet.res(dev, x - 40, y)
                    elif k == 'iso':
                        sheet.iso(dev, x, y)
                    else:
                        # the kit symbol prints its C expression unevaluated to the left
                        cx = x + 280
                        if text_x is None:
                            text_x = cx - 60
                        sheet.cap(dev, cx, y)
                        sheet.wire(cx, y - 30, cx, y - 50, dev['nodes'][0])
                        sheet.label(cx, y - 50, dev['nodes'][0])
                        sheet.wire(cx, y + 30, cx, y + 50, dev['nodes'][1])
                        sheet.label(cx, y + 50, dev['nodes'][1])
                    x += PITCH[k] if k != 'cap' else 440
                width = x - x0
            if show:
                words = cell['groups'][group_index]['label']
                sheet.text(text_x if text_x is not None else x0 + 20, y - 115, words)
                start = (text_x if text_x is not None else x0 + 20) - x0
                width = max(width, start + len(words) * CHAR + 60)
            x0 += width
    # ports
    left, right = PINS[name]
    pins = []
    for index, port in enumerate(cell['ports']):
        direction = left.get(port) or right.get(port) or 'inout'
        symbol = {'in': 'ipin', 'out': 'opin', 'inout': 'iopin'}[direction]
        pins.append('C {devices/%s.sym} %g %g 0 0 {name=p%d lab=%s}' % (symbol, -300, -130 + 40 * index, index + 1, port))
    order = [d['name'] for g in cell['groups'] for d in g['devs']]
    body = ['v {xschem version=3.4.7 file_version=1.2', '}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    body += [sheet.inst[n] for n in order]
    body += sheet.lines
    body += pins
    body.append('T {typed out by scripts/draw_schematics.py from leaves/%s.spice; edit the source} -300 -220 0 0 0.3 0.3 {}' % name)
    return '\n'.join(body) + '\n'


def symbol(name):
    cell = CELLS[name]
    left, right = PINS[name]
    lefts = [p for p in cell['ports'] if p in left]
    rights = [p for p in cell['ports'] if p in right]
    supplies = [p for p in cell['ports'] if p in ('vdd', 'vss')]
    rows = max(len(lefts), len(rights), 1)
    half = 20 * rows
    width = 80
    pos = {}
    for i, p in enumerate(lefts):
        pos[p] = (-width - 20, -half + 20 + 40 * i, left[p])
    for i, p in enumerate(rights):
        pos[p] = (width + 20, -half + 20 + 40 * i, right[p])
    if 'vdd' in supplies:
        pos['vdd'] = (0, -half - 20, 'inout')
    if 'vss' in supplies:
        pos['vss'] = (0, half + 20, 'inout')
    out = ['v {xschem version=3.4.7 file_version=1.2', '}', 'G {}',
           'K {type=subcircuit', 'format="@name @pinlist @symname"', 'template="name=x1"', '}',
           'V {}', 'S {}', 'E {}']
    out.append('L 4 %g %g %g %g {}' % (-width, -half, width, -half))
    out.append('L 4 %g %g %g %g {}' % (-width, half, width, half))
    out.append('L 4 %g %g %g %g {}' % (-width, -half, -width, half))
    out.append('L 4 %g %g %g %g {}' % (width, -half, width, half))
    texts = []
    for p in cell['ports']:
        x, y, direction = pos[p]
        if x < 0:
            out.append('L 4 %g %g %g %g {}' % (x, y, -width, y))
            texts.append('T {%s} %g %g 0 0 0.2 0.2 {}' % (p, -width + 5, y - 6))
        elif x > 0:
            out.append('L 4 %g %g %g %g {}' % (width, y, x, y))
            texts.append('T {%s} %g %g 0 1 0.2 0.2 {}' % (p, width - 5, y - 6))
        elif y < 0:
            out.append('L 4 %g %g %g %g {}' % (x, y, x, -half))
            texts.append('T {%s} %g %g 0 0 0.2 0.2 {}' % (p, 5, -half + 2))
        else:
            out.append('L 4 %g %g %g %g {}' % (x, half, x, y))
            texts.append('T {%s} %g %g 0 0 0.2 0.2 {}' % (p, 5, half - 14))
    for p in cell['ports']:
        x, y, direction = pos[p]
        out.append('B 5 %g %g %g %g {name=%s dir=%s}' % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, p, direction))
    out += texts
    out.append('T {@symname} %g %g 0 0 0.3 0.3 {}' % (-width, -half - 40))
    out.append('T {@name} %g %g 0 0 0.25 0.25 {}' % (-width, half + 5))
    return '\n'.join(out) + '\n'


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "xschem"
    out.mkdir(parents=True, exist_ok=True)
    for source in sorted(SOURCES.glob("*.spice")):
        for name, cell in parse(source).items():
            CELLS[name] = cell
    if sorted(CELLS) != sorted(LAYOUT):
        raise SystemExit(f"leaves/ holds {sorted(CELLS)}, the drawing knows {sorted(LAYOUT)}")
    for name in CELLS:
        (out / f"{name}.sch").write_text(schematic(name))
        (out / f"{name}.sym").write_text(symbol(name))


CELLS = {}

if __name__ == "__main__":
    main()
