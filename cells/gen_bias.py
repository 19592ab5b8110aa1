#!/usr/bin/env python3
# Writes bias.sch beside this script.
import os
import sys

out = []
label_count = [0]

def um(x):
    return f"{x:g}u"

def junction(w):
    area = w * 0.34
    perim = 2 * (w + 0.34)
    return f"as={area:.4g}p ad={area:.4g}p ps={perim:.4g}u pd={perim:.4g}u"

def label(x, y, net, right):
    label_count[0] += 1
    flip = 1 if right else 0
    out.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
               f"{{name=l{label_count[0]} sig_type=std_logic lab={net}}}")

def mos(kind, name, x, y, w, l, d, g, s, b):
    sym = f"sg13g2_pr/sg13_hv_{kind}.sym"
    out.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} l={um(l)} w={um(w)} ng=1 m=1 "
               f"model=sg13_hv_{kind} spiceprefix=X\n{junction(w)}\n"
               'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m '
               'as=@as ad=@ad ps=@ps pd=@pd"}')
    dy = -30 if kind == "nmos" else 30
    label(x + 20, y + dy, d, True)
    label(x - 20, y, g, False)
    label(x + 20, y - dy, s, True)
    label(x + 20, y, b, True)

def rppd(name, x, y, w, l, top, bottom):
    out.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w:g}e-6 l={l:g}e-6 "
               f"model=rppd body=VSS spiceprefix=X b=0 m=1}}")
    label(x, y - 30, top, True)
    label(x, y + 30, bottom, True)

def cap(name, x, y, value, top, bottom):
    out.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
    label(x, y - 30, top, True)
    label(x, y + 30, bottom, True)

def pin(kind, name, x, y):
    out.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p_{name.lower()} lab={name}}}")

def text(body, x, y, size=0.2):
    out.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

out.append("v {xschem version=3.4.7 file_version=1.2}")
out.append("G {}")
out.append("K {}")
out.append("V {}")
out.append("S {}")
out.append("E {}")

# ports in subcircuit order
ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IREF"), ("ipin", "PD")]
ports += [("opin", f"IBN{k}") for k in range(4)]
ports += [("opin", f"IBP{k}") for k in range(2)]
for index, (kind, name) in enumerate(ports):
    pin(kind, name, -700, -900 + 40 * index)

text("Cascoded bias: 1.25 uA in at IREF, four 5 uA sinks, two 5 uA sources", -700, -1000, 0.4)

# NMOS reference
text("NMOS reference", -250, -860, 0.3)
for index in range(4):
    top = "IREF" if index == 0 else f"rn{index}"
    bottom = "VBN" if index == 3 else f"rn{index + 1}"
    rppd(f"RN{index + 1}", -200, -800 + 110 * index, 0.5, 77.6, top, bottom)
text("4 x 40 kohm rppd. Its 0.2 V drop plus the VGS step\nfrom mirror to cascode unit holds every NMOS tail\nnear 0.28 V, inside the 0.5 V compliance floor", -180, -420)
mos("nmos", "MNR2", 0, -300, 8, 2, "VBN", "IREF", "ref_tail", "VSS")
mos("nmos", "MNR1", 0, -150, 4, 8, "ref_tail", "VBN", "VSS", "VSS")
text("cascode unit 8u/2u, wide for low VGS and VDSAT", 40, -340)
text("IREF doubles as the NMOS cascode gate line", -250, -40)
text("mirror unit 4u/8u, long for matching and ro", 40, -110)

# NMOS copy feeding the PMOS reference
text("NMOS copy into PMOS reference", 250, -400, 0.3)
mos("nmos", "MNC2", 300, -300, 8, 2, "VCP", "IREF", "copy_tail", "VSS")
mos("nmos", "MNC1", 300, -150, 4, 8, "copy_tail", "VBN", "VSS", "VSS")
text("1:1 units, 1.25 uA", 340, -200)

# PMOS reference
text("PMOS reference", 550, -860, 0.3)
mos("pmos", "MPR1", 600, -750, 8, 8, "pref_tail", "VBP", "VDD", "VDD")
mos("pmos", "MPR2", 600, -600, 16, 2, "VBP", "VCP", "pref_tail", "VDD")
text("mirror unit 8u/8u, long for matching and ro", 640, -790)
text("cascode unit 16u/2u, wide for low VSG", 640, -560)
for index in range(4):
    top = "VBP" if index == 0 else f"rp{index}"
    bottom = "VCP" if index == 3 else f"rp{index + 1}"
    rppd(f"RP{index + 1}", 950, -800 + 110 * index, 0.5, 77.6, top, bottom)
text("4 x 40 kohm rppd, 0.2 V\nfrom VBP down to VCP", 970, -420)

# sinks, four units each
for sink in range(4):
    x0 = 1400 + sink * 1200
    text(f"Sink {sink}, 5 uA from 4 reference units", x0 - 40, -400, 0.3)
    for unit in range(4):
        x = x0 + unit * 260
        mos("nmos", f"MS{sink}C{unit + 1}", x, -300, 8, 2, f"IBN{sink}", "IREF", f"sink{sink}_tail", "VSS")
        mos("nmos", f"MS{sink}M{unit + 1}", x, -150, 4, 8, f"sink{sink}_tail", "VBN", "VSS", "VSS")

text("Outputs repeat the reference units instead of using m, so every\ndevice draws its own mismatch and the 1:4 ratio tracks.", 1400, -30)

# sources, four units each
for source in range(2):
    x0 = 1400 + source * 1200
    text(f"Source {source}, 5 uA from 4 reference units", x0 - 40, -860, 0.3)
    for unit in range(4):
        x = x0 + unit * 260
        mos("pmos", f"MQ{source}M{unit + 1}", x, -750, 8, 8, f"source{source}_tail", "VBP", "VDD", "VDD")
        mos("pmos", f"MQ{source}C{unit + 1}", x, -600, 16, 2, f"IBP{source}", "VCP", f"source{source}_tail", "VDD")

# power-down clamps
text("Power-down clamps", -250, 80, 0.3)
mos("nmos", "MNPD1", 0, 200, 1, 0.45, "IREF", "PD", "VSS", "VSS")
mos("nmos", "MNPD2", 300, 200, 1, 0.45, "VBN", "PD", "VSS", "VSS")
mos("pmos", "MPPD1", 600, 200, 1, 0.4, "VBP", "PDB", "VDD", "VDD")
mos("pmos", "MPPD2", 900, 200, 1, 0.4, "VCP", "PDB", "VDD", "VDD")
text("switches at minimum length", 40, 260)
text("MNPD1 also takes whatever current the core\nstill delivers into IREF during power-down.", -250, 320)

mos("pmos", "MPINV", 1400, 120, 1, 0.4, "PDB", "PD", "VDD", "VDD")
mos("nmos", "MNINV", 1400, 280, 1, 0.45, "PDB", "PD", "VSS", "VSS")
text("PD inverter, minimum size,\ndrives the clamp gates only", 1440, 200)

# wire loads
text("Wire loads", 3000, 80, 0.3)
cap("C1", 3000, 200, "20f", "VBN", "VSS")
cap("C2", 3200, 200, "20f", "IREF", "VSS")
cap("C3", 3400, 200, "20f", "VDD", "VBP")
cap("C4", 3600, 200, "20f", "VDD", "VCP")
text("estimates: 20 fF of routing on each gate line,\nuntil layout replaces them", 3000, 260)

text("Generated by gen_bias.py. Edit the script and run it with python3, never this file.", -250, -1000)

with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "bias.sch"), "w") as handle:
    handle.write("\n".join(out) + "\n")
