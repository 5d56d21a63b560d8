"""Small helper that types out a regular xschem schematic."""

class Sch:
    def __init__(self, title, generator):
        self.lines = ['v {xschem version=3.4.6 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.lines.append(f'T {{{title}}} -100 -400 0 0 0.5 0.5 {{}}')
        self.lines.append(f'T {{Typed out by xschem/gen/{generator}. Edit the script, not this file.}} '
                          '-100 -360 0 0 0.25 0.25 {}')
        self.count = 0

    def label(self, x, y, net, right):
        self.count += 1
        flip = 1 if right else 0
        self.lines.append(f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.count} lab={net}}}')

    def note(self, x, y, text):
        self.lines.append(f'T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}')

    def mos(self, kind, x, y, name, d, g, s, b, w, l, ng=1, note=None, rf=False):
        sym = {'n': 'sg13_lv_nmos', 'p': 'sg13_lv_pmos'}[kind]
        model = sym
        if rf:
            sym = 'sg13_lv_rf_nmos'
            extra = ' rfmode=1 lvs_model=rfnmos'
        else:
            extra = ''
        self.lines.append(f'C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model={model}{extra} spiceprefix=X}}')
        top, bottom = (d, s) if kind == 'n' else (s, d)
        self.label(x + 20, y - 30, top, True)
        self.label(x - 20, y, g, False)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x + 20, y, b, True)
        if note:
            self.note(x + 70, y - 20, note)

    def res(self, kind, x, y, name, p, m, w, l, body='VSS', note=None):
        self.lines.append(f'C {{sg13g2_pr/{kind}.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} model={kind} body={body} spiceprefix=X b=0 m=1}}')
        self.label(x, y - 30, p, False)
        self.label(x, y + 30, m, False)
        if note:
            self.note(x + 30, y - 20, note)

    def cap(self, x, y, name, p, m, w, l, note=None):
        self.lines.append(f'C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}')
        self.label(x, y - 30, p, False)
        self.label(x, y + 30, m, False)
        if note:
            self.note(x + 30, y - 20, note)

    def wire_load(self, x, y, name, net, c, note=None):
        self.lines.append(f'C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={c} spiceprefix=X}}')
        self.label(x, y - 30, net, False)
        self.label(x, y + 30, 'VSS', False)
        if note:
            self.note(x + 30, y - 20, note)

    def pins(self, x, y, ports):
        for i, (kind, net) in enumerate(ports):
            self.count += 1
            self.lines.append(f'C {{{kind}.sym}} {x} {y + 20 * i} 0 0 {{name=p{self.count} lab={net}}}')

    def write(self, path):
        with open(path, 'w') as f:
            f.write('\n'.join(self.lines) + '\n')
