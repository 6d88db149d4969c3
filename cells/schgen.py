"""Types out an xschem schematic from a device list: each device placed on its own, its pins joined by
net labels (lab_pin) on the sky130 symbols' pin ends, with the reason for its size as a text beside it.

Used by cells/ladder_sch.py, sensor_sch.py, comp_sch.py and outmirror_sch.py, each of which writes its
cells/NAME.sch; run them from the repository root (python3 cells/NAME_sch.py). Pin offsets of the
symbols: nfet/pfet G (-20,0), B (+20,0), top (+20,-30) (nfet D, pfet S), bottom (+20,+30) (nfet S,
pfet D); res_high_po P (0,-30), M (0,+30), B (-20,0); npn C (+20,-30), B (-20,0), E (+20,+30).
"""
MOSX = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'"\npd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
        'as="\'int((nf+2)/2) * W/nf * 0.29\'"\nps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
        'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\nsa=0 sb=0 sd=0')
class Sch:
    def __init__(s, header_lines):
        s.out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        s.n = 0; s.y0 = 0
        for i, t in enumerate(header_lines):
            s.out.append(f"T {{{t}}} -400 {-300 + 20*i} 0 0 0.3 0.3 {{}}")
    def lab(s, x, y, net):
        s.n += 1
        s.out.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{s.n} sig_type=std_logic lab={net}}}")
    def pins(s, ports):
        for i, (kind, p) in enumerate(ports):
            s.out.append(f"C {{{kind}.sym}} -400 {-100 + 20*i} 0 0 {{name=p{i+1} lab={p}}}")
    def mos(s, x, y, name, model, W, L, d, g, src, b, note):
        s.out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={L}\nW={W}\nnf=1\nmult=1\n{MOSX}\nmodel={model}\nspiceprefix=X\n}}")
        p = model.startswith("pfet")
        top, bot = (src, d) if p else (d, src)
        s.lab(x+20, y-30, top); s.lab(x-20, y, g); s.lab(x+20, y+30, bot); s.lab(x+20, y, b)
        s.out.append(f"T {{{name}: {note}}} {x+60} {y-10} 0 0 0.2 0.2 {{}}")
    def res(s, x, y, name, W, L, p, m, b, note):
        s.out.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\nW={W}\nL={L}\nmodel=res_high_po\nspiceprefix=X\nmult=1}}")
        s.lab(x, y-30, p); s.lab(x, y+30, m); s.lab(x-20, y, b)
        s.out.append(f"T {{{name}: {note}}} {x+30} {y-10} 0 0 0.2 0.2 {{}}")
    def npn(s, x, y, name, model, c, b, e, sub, note):
        s.out.append(f"C {{sky130_fd_pr/npn_05v5.sym}} {x} {y} 0 0 {{name={name}\nmodel={model}\nm=1\nspiceprefix=X\n}}")
        s.lab(x+20, y-30, c); s.lab(x-20, y, b); s.lab(x+20, y+30, e); s.lab(x+20, y, sub)
        s.out.append(f"T {{{name}: {note}}} {x+60} {y-10} 0 0 0.2 0.2 {{}}")
    def text(s, x, y, t):
        s.out.append(f"T {{{t}}} {x} {y} 0 0 0.2 0.2 {{}}")
    def write(s, path):
        open(path, "w").write("\n".join(s.out) + "\n")
