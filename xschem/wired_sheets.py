# This script typed the first wired form of five leaf sheets, which have been
# edited by hand since, so its output is no longer equal to them.
import sys

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

class Sheet:
    def __init__(self):
        self.lines = []
    def T(self, text, x, y, size=0.2):
        self.lines.append("T {%s} %g %g 0 0 %g %g {}" % (text, x, y, size, size))
    def C(self, sym, x, y, attrs, rot=0, flip=0):
        self.lines.append("C {%s} %g %g %d %d {%s}" % (sym, x, y, rot, flip, attrs))
    def N(self, pts, lab):
        # polyline split into segments
        for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
            if x1 == x2 and y1 == y2:
                continue
            self.lines.append("N %g %g %g %g {lab=%s}" % (x1, y1, x2, y2, lab))
    def text(self):
        return HEAD + "\n".join(self.lines) + "\n"

def mos(x, y, flip=0):
    s = -1 if flip else 1
    return dict(G=(x - 20 * s, y), top=(x + 20 * s, y - 30), bot=(x + 20 * s, y + 30), B=(x + 20 * s, y))


PF = "sky130_fd_pr/pfet_g5v0d10v5.sym"
NF = "sky130_fd_pr/nfet_g5v0d10v5.sym"
NV = "sky130_fd_pr/nfet_05v0_nvt.sym"
RH = "sky130_fd_pr/res_high_po.sym"
CM = "sky130_fd_pr/cap_mim_m3_1.sym"
CA = "devices/capa.sym"

def pmos_attrs(name, W, L, nf, ad, as_, pd, ps, nrd, nrs):
    return ("name=%s W=%s L=%s nf=%s mult=1 ad=%s as=%s pd=%s ps=%s nrd=%s nrs=%s sa=0 sb=0 sd=0 "
            "model=pfet_g5v0d10v5 spiceprefix=X" % (name, W, L, nf, ad, as_, pd, ps, nrd, nrs))

def mosd(x, y, flip=0):
    s = -1 if flip else 1
    return dict(G=(x - 20 * s, y), T=(x + 20 * s, y - 30), Bt=(x + 20 * s, y + 30), B=(x + 20 * s, y))

def body(s, d, rail_y, lab, flip=0, reach=120, corner_y=None):
    bx, by = d["B"]
    cx = bx - reach if flip else bx + reach
    s.N([(bx, by), (cx, by)], lab)
    return (cx, by)

# pass device sheets
def pass_sheet(gate, enable, m1, m2, c1val, m1_notes, m2_note):
    s = Sheet()
    rail = -400
    # ports
    s.C("iopin.sym", -400, rail, "name=p1 lab=VIN", 0, 1)
    s.C("iopin.sym", 1000, -100, "name=p2 lab=VOUT")
    s.C("ipin.sym", -400, -200, "name=p3 lab=%s" % gate)
    s.C("ipin.sym", -400, -300, "name=p4 lab=%s" % enable)
    # pull-up
    s.C(PF, 0, -300, m2)
    s.T(m2_note, 170, -345)
    s.N([(-400, -300), (-20, -300)], enable)
    s.N([(20, -330), (20, rail)], "VIN")
    s.N([(20, -300), (140, -300)], "VIN")
    s.N([(140, -300), (140, rail)], "VIN")
    s.N([(20, -270), (20, -200)], gate)
    # wire load
    s.C(CA, 460, -300, "name=C1 value=%s" % c1val, 2, 0)
    s.T("estimated wire load", 490, -310)
    s.N([(460, -330), (460, rail)], "VIN")
    s.N([(460, -270), (460, -200)], gate)
    # gate node
    s.N([(-400, -200), (20, -200)], gate)
    s.N([(20, -200), (460, -200)], gate)
    s.N([(460, -200), (740, -200)], gate)
    # pass device
    s.C(PF, 760, -200, m1)
    y = -260
    for n in m1_notes:
        s.T(n, 930, y)
        y += 14 * (n.count("\n") + 1) + 14
    s.N([(780, -230), (780, rail)], "VIN")
    s.N([(780, -200), (900, -200)], "VIN")
    s.N([(900, -200), (900, rail)], "VIN")
    s.N([(780, -170), (780, -100)], "VOUT")
    s.N([(780, -100), (1000, -100)], "VOUT")
    # supply rail
    xs = [-400, 20, 140, 460, 780, 900]
    for a, b in zip(xs, xs[1:]):
        s.N([(a, rail), (b, rail)], "VIN")
    return s

def standby_pass():
    m1 = pmos_attrs("M1", 20, 1, 2, 2.9, 5.8, 20.58, 41.16, 0.0145, 0.0145)
    m2 = pmos_attrs("M2", 1, 0.5, 1, 0.29, 0.29, 2.58, 2.58, 0.29, 0.29)
    return pass_sheet("PGS", "ACTB", m1, m2, "5f",
        ["two 10 um fingers give 50 uA at 2.2 V\nand ss_cold with PGS at 0.77 V, so the\nOTA pair stays in saturation"],
        "minimum size, it only has to lift PGS\nto VIN against OTA leakage")

def active_pass():
    m1 = pmos_attrs("M1", 1500, 1, 30, 435, 435, 1517.4, 1617.4, 0.000193, 0.000193)
    m2 = pmos_attrs("M2", 4, 0.5, 1, 1.16, 1.16, 8.58, 8.58, 0.0725, 0.0725)
    return pass_sheet("PGA", "ACT", m1, m2, "20f",
        ["30 fingers of 50 um, 13.5 mA at ss and 70 C\nwith 1.9 V source-gate and 0.4 V across,\nso 10 mA holds with margin at 2.2 V",
         "junction areas and perimeters from the finger\ngeometry, 15 shared drain strips of 0.58 um"],
        "gate pull-up, lifts the 3 pF pass gate\nto VIN in well under 1 us when\nstandby begins")

sheets = {"tnr_standby_pass": standby_pass, "tnr_active_pass": active_pass}

def nmos_attrs(name, W, L, ad, pd, nr, model="nfet_g5v0d10v5"):
    return ("name=%s W=%s L=%s nf=1 mult=1 ad=%s as=%s pd=%s ps=%s nrd=%s nrs=%s sa=0 sb=0 sd=0 "
            "model=%s spiceprefix=X" % (name, W, L, ad, ad, pd, pd, nr, nr, model))

def follower():
    s = Sheet()
    vss = 250
    s.C("iopin.sym", -400, -300, "name=p1 lab=VIN", 0, 1)
    s.C("iopin.sym", -400, vss, "name=p2 lab=VSS", 0, 1)
    s.C("ipin.sym", -400, -200, "name=p3 lab=OAS")
    s.C("opin.sym", 300, -100, "name=p4 lab=PGA")
    s.C("iopin.sym", 760, -80, "name=p5 lab=VOUT")
    s.C("iopin.sym", 60, 100, "name=p6 lab=IFS")
    s.C("iopin.sym", 660, 100, "name=p7 lab=IBL")
    s.C("ipin.sym", -400, 0, "name=p8 lab=ACT")
    # native follower
    s.C(NV, 0, -200, nmos_attrs("M1", 50, 1, 14.5, 100.58, 0.0058, "nfet_05v0_nvt"))
    s.T("native follower, W/L of 50 at L of 1 um keeps\nOAS light, and at ff and 70 C lifts PGA to\n0.64 V below VIN, where the pass device passes\n1.2 uA against the 8 uA bleed", 170, -275)
    s.N([(-400, -300), (20, -300)], "VIN")
    s.N([(20, -300), (20, -230)], "VIN")
    s.N([(-400, -200), (-20, -200)], "OAS")
    s.N([(20, -170), (20, -100)], "PGA")
    s.N([(20, -100), (20, -30)], "PGA")
    s.N([(20, -100), (300, -100)], "PGA")
    s.N([(20, -200), (140, -200)], "VSS")
    s.N([(140, -200), (140, 0)], "VSS")
    # sink enable
    s.C(NF, 0, 0, nmos_attrs("M2", 4, 1, 1.16, 8.58, 0.0725))
    s.T("sink enable, drops under 30 mV\nat 6 uA so PGA can fall to 0.3 V", 170, -15)
    s.N([(-400, 0), (-100, 0)], "ACT")
    s.N([(-100, 0), (-20, 0)], "ACT")
    s.N([(20, 30), (20, 100)], "IFS")
    s.N([(20, 100), (60, 100)], "IFS")
    s.N([(20, 0), (140, 0)], "VSS")
    s.N([(140, 0), (140, vss)], "VSS")
    # bleed enable
    s.C(NF, 600, 0, nmos_attrs("M3", 4, 1, 1.16, 8.58, 0.0725))
    s.T("bleed enable, the bleed sinks the pass\ncurrent that the follower cannot cut\nat light load", 770, -15)
    s.N([(-100, 0), (-100, 160)], "ACT")
    s.N([(-100, 160), (520, 160)], "ACT")
    s.N([(520, 160), (520, 0)], "ACT")
    s.N([(520, 0), (580, 0)], "ACT")
    s.N([(620, -30), (620, -80)], "VOUT")
    s.N([(620, -80), (760, -80)], "VOUT")
    s.N([(620, 30), (620, 100)], "IBL")
    s.N([(620, 100), (660, 100)], "IBL")
    s.N([(620, 0), (740, 0)], "VSS")
    s.N([(740, 0), (740, vss)], "VSS")
    s.N([(-400, vss), (140, vss)], "VSS")
    s.N([(140, vss), (740, vss)], "VSS")
    return s

def standby_ota():
    s = Sheet()
    top, vss = -450, 250
    s.C("iopin.sym", -700, top, "name=p1 lab=VIN", 0, 1)
    s.C("iopin.sym", -700, vss, "name=p2 lab=VSS", 0, 1)
    s.C("ipin.sym", 700, -150, "name=p3 lab=VREF", 0, 1)
    s.C("ipin.sym", -700, -150, "name=p4 lab=FB")
    s.C("opin.sym", 700, -250, "name=p5 lab=PGS")
    s.C("iopin.sym", 40, 160, "name=p6 lab=ISB")
    s.C("ipin.sym", -700, 60, "name=p7 lab=ACTB")
    pair = nmos_attrs("%s", 25, 2, 7.25, 50.58, 0.0116)
    load = ("name=%s W=2.5 L=20 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 "
            "sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X")
    # input pair
    s.T("input pair, 50 um^2 each for 1.2 mV threshold\nsigma, weak inversion at 50 nA", -650, -120)
    s.T("FB on the diode side, so FB above VREF raises\nPGS and closes the loop through the pass PMOS", -650, -75)
    s.C(NF, -300, -150, pair % "M1")
    s.C(NF, 300, -150, pair % "M2", 0, 1)
    s.N([(-700, -150), (-320, -150)], "FB")
    s.N([(700, -150), (320, -150)], "VREF")
    s.N([(-280, -150), (-160, -150)], "VSS")
    s.N([(280, -150), (160, -150)], "VSS")
    s.N([(-160, -150), (-160, -100)], "VSS")
    s.N([(160, -150), (160, -100)], "VSS")
    s.N([(160, -100), (160, 60)], "VSS")
    s.N([(-160, -100), (-160, vss)], "VSS")
    s.N([(160, 60), (160, vss)], "VSS")
    # mirror load
    s.T("mirror load, 50 um^2 each and strong\ninversion, so its mismatch adds little\nto the input-referred offset", -660, -425)
    s.C(PF, -260, -350, load % "M3", 0, 1)
    s.C(PF, 260, -350, load % "M4")
    s.N([(-280, -380), (-280, top)], "VIN")
    s.N([(280, -380), (280, top)], "VIN")
    s.N([(-280, -350), (-400, -350)], "VIN")
    s.N([(-400, -350), (-400, top)], "VIN")
    s.N([(280, -350), (400, -350)], "VIN")
    s.N([(400, -350), (400, top)], "VIN")
    s.N([(-240, -350), (-200, -350)], "MIR")
    s.N([(-200, -350), (240, -350)], "MIR")
    s.N([(-200, -350), (-200, -250)], "MIR")
    s.N([(-280, -250), (-200, -250)], "MIR")
    s.N([(-200, -250), (-100, -250)], "MIR")
    s.N([(-280, -320), (-280, -250)], "MIR")
    s.N([(-280, -250), (-280, -180)], "MIR")
    s.N([(280, -320), (280, -250)], "PGS")
    s.N([(280, -250), (280, -180)], "PGS")
    s.N([(100, -250), (280, -250)], "PGS")
    s.N([(280, -250), (700, -250)], "PGS")
    xs = [-700, -400, -280, 280, 400]
    for a, b in zip(xs, xs[1:]):
        s.N([(a, top), (b, top)], "VIN")
    # wire loads
    s.C(CA, -100, -220, "name=C1 value=3f")
    s.C("lab_wire.sym", -100, -250, "name=l1 lab=MIR")
    s.T("estimated wire load", -170, -300)
    s.N([(-100, -190), (-100, -100)], "VSS")
    s.N([(-100, -100), (-160, -100)], "VSS")
    s.C(CA, 100, -220, "name=C3 value=5f")
    s.T("estimated wire load", 60, -300)
    s.N([(100, -190), (100, -100)], "VSS")
    s.N([(100, -100), (160, -100)], "VSS")
    # tail
    s.N([(-280, -120), (-280, -60)], "TAIL")
    s.N([(280, -120), (280, -60)], "TAIL")
    s.N([(-280, -60), (0, -60)], "TAIL")
    s.N([(0, -60), (240, -60)], "TAIL")
    s.N([(240, -60), (280, -60)], "TAIL")
    s.N([(0, -60), (0, 30)], "TAIL")
    s.C("lab_wire.sym", 0, -60, "name=l2 lab=TAIL")
    s.C(CA, 240, 10, "name=C2 value=3f")
    s.T("estimated wire load", 310, -5)
    s.N([(240, -60), (240, -20)], "TAIL")
    s.N([(240, 40), (240, vss)], "VSS")
    s.T("tail enable, series with the bias sink so the bias\ngate stays charged in active mode", -650, 85)
    s.C(NF, -20, 60, nmos_attrs("M5", 2, 1, 0.58, 4.58, 0.145))
    s.N([(-700, 60), (-40, 60)], "ACTB")
    s.N([(0, 90), (0, 160)], "ISB")
    s.N([(0, 160), (40, 160)], "ISB")
    s.N([(0, 60), (160, 60)], "VSS")
    xs = [-700, -160, 160, 240]
    for a, b in zip(xs, xs[1:]):
        s.N([(a, vss), (b, vss)], "VSS")
    return s

sheets.update({"tnr_follower": follower, "tnr_standby_ota": standby_ota})

def divider():
    s = Sheet()
    top, vss, col, bcol = -700, 850, -220, 840
    s.C("iopin.sym", -500, top, "name=p1 lab=VOUT", 0, 1)
    s.C("opin.sym", 1500, 600, "name=p2 lab=FB")
    s.C("iopin.sym", -500, vss, "name=p3 lab=VSS", 0, 1)
    for k in range(5):
        s.C("ipin.sym", 560, 300 - 200 * k, "name=p%d lab=TRIM%d" % (4 + k, k))
    res = "W=0.35 L=17.88 model=res_high_po spiceprefix=X mult=1"
    chain = [
        ("R4[15:0]", "VOUT,SEG4[14:0]", "SEG4[14:0],S4", "16 units, next to VOUT so its\nswitch source stays at VOUT"),
        ("R3[7:0]", "S4,SEG3[6:0]", "SEG3[6:0],S3", "8 units"),
        ("R2[3:0]", "S3,SEG2[2:0]", "SEG2[2:0],S2", "4 units"),
        ("R1[1:0]", "S2,SEG1", "SEG1,S1", "2 units"),
        ("R0", None, None, "one unit of 18.75 kohm with its heads,\nthe trim step of 3.75 mV"),
        ("RF[143:0]", "S0,FIXED[142:0]", "FIXED[142:0],FB", "144 fixed units, so code 16\ngives 1.8 V from 1.2 V"),
        ("RB[319:0]", "FB,BOTTOM[318:0]", "BOTTOM[318:0],VSS", "320 units, W of 0.35 um keeps the\nbody capacitance and area small\nat 0.03 percent ratio spread"),
    ]
    lab = 1
    colpts = [vss]
    for i, (name, ptop, pbot, note) in enumerate(chain):
        y = -500 + 200 * i
        s.C(RH, 0, y, "name=%s %s" % (name, res))
        s.T(note, 140, y - 25)
        if ptop:
            s.N([(0, y - 30), (0, y - 60)], ptop)
            s.C("lab_pin.sym", 0, y - 60, "name=l%d lab=%s" % (lab, ptop), 2, 0); lab += 1
            s.N([(0, y + 30), (0, y + 60)], pbot)
            s.C("lab_pin.sym", 0, y + 60, "name=l%d lab=%s" % (lab, pbot), 2, 0); lab += 1
        s.N([(-20, y), (col, y)], "VSS")
        colpts.append(y)
    # R0 wired straight to its taps
    s.N([(0, 270), (0, 200)], "S1")
    s.N([(0, 330), (0, 400)], "S0")
    # switches
    sw = [("M4", "one unit switch of 3.6 kohm,\n1.2 percent of its 16 units"),
          ("M3[1:0]", "two unit switches, on-resistance\nscaled with the weight"),
          ("M2[3:0]", "four unit switches"),
          ("M1[7:0]", "eight unit switches"),
          ("M0[15:0]", "sixteen unit switches, 230 ohm\nacross the single unit")]
    bpts = [top]
    for i, (name, note) in enumerate(sw):
        k = 4 - i
        y = -500 + 200 * i
        s.C(PF, 700, y, pmos_attrs(name, 4, 0.5, 1, 1.16, 1.16, 8.58, 8.58, 0.0725, 0.0725))
        s.T(note, 870, y - 25)
        s.N([(560, y), (680, y)], "TRIM%d" % k)
        s.N([(720, y), (bcol, y)], "VOUT")
        bpts.append(y)
        s.N([(720, y - 30), (720, top if k == 4 else y - 100)], "VOUT" if k == 4 else "S%d" % (k + 1))
        s.N([(720, y + 30), (720, y + 100)], "S%d" % k)
    bpts.sort()
    for a, b in zip(bpts, bpts[1:]):
        s.N([(bcol, a), (bcol, b)], "VOUT")
    # taps, each with its wire load
    s.T("estimated wire load\nof the switch taps", -420, -385)
    for k in range(4, -1, -1):
        y = -400 + 200 * (4 - k)
        net = "S%d" % k
        if k in (1, 0):
            s.N([(720, y), (0, y)], net)
            s.N([(0, y), (-120, y)], net)
        else:
            s.N([(720, y), (-120, y)], net)
        s.N([(-120, y), (-160, y)], net)
        s.C("lab_pin.sym", -160, y, "name=l%d lab=%s" % (lab, net)); lab += 1
        s.C(CA, -120, y + 30, "name=C3[%d] value=3f" % k)
        s.N([(-120, y + 60), (col, y + 60)], "VSS")
        colpts.append(y + 60)
    colpts.sort()
    for a, b in zip(colpts, colpts[1:]):
        s.N([(col, a), (col, b)], "VSS")
    # feedback node
    s.N([(1500, 600), (1400, 600)], "FB")
    s.N([(1400, 600), (1300, 600)], "FB")
    s.N([(1300, 600), (-160, 600)], "FB")
    s.C("lab_pin.sym", -160, 600, "name=l%d lab=FB" % lab); lab += 1
    s.C(CM, 1300, 0, "name=C1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X", 2, 0)
    s.T("1.2 pF keeps FB within 2 dB and 5 degrees\nof its DC ratio up to 10 MHz, the bare\ndivider falls 3 dB at 140 kHz", 1400, -20)
    s.N([(1300, -30), (1300, top)], "VOUT")
    s.N([(1300, 30), (1300, 600)], "FB")
    s.C(CA, 1400, 660, "name=C2 value=15f")
    s.T("estimated wire load, routes\nto both OTA inputs", 1470, 645)
    s.N([(1400, 630), (1400, 600)], "FB")
    s.N([(1400, 690), (1400, vss)], "VSS")
    # rails
    xs = [-500, 720, bcol, 1300]
    for a, b in zip(xs, xs[1:]):
        s.N([(a, top), (b, top)], "VOUT")
    s.N([(-500, vss), (col, vss)], "VSS")
    s.N([(col, vss), (1400, vss)], "VSS")
    return s

sheets["tnr_divider"] = divider
if __name__ == "__main__":
    for name in sys.argv[2:]:
        open("%s/%s.sch" % (sys.argv[1], name), "w").write(sheets[name]().text())
