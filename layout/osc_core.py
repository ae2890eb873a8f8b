# ==============================================================================
# osc_core.py  KLayout drawing of the MCBTA oscillator core
# ==============================================================================
# Devices sit in rows of single-finger PCells. Every terminal is taken down (a
# resistor's far end up) on its own Metal2 column to a Metal3 track of its net in
# the row's own channel. Metal4 links join the tracks of a net across channels.
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

# ------------------------------------------------------------------------------
# schematic
# ------------------------------------------------------------------------------
# One line a device: name, kind, then D G S B W L for a MOS, A B W L for an rppd
# and TOP BOTTOM W L for a cmim. Sizes in um; the finger split is set by the rows.
MCBTA_PORTS = "vdd vss pdb pd itail bp casp casn nk w p n gw ga gp"
MCBTA = """
MTD   pmos itail itail vdd  vdd  2   2
MT    pmos tail  itail vdd  vdd  6   2
MTO   pmos itail pdb   vdd  vdd  0.5 0.13
MA    pmos ga    p     tail tail 4   2
MB    pmos gb    n     tail tail 4   2
MDA1  nmos sa    ga    vss  vss  3   1
MDA2  nmos ga    casn  sa   vss  3   0.5
MDB1  nmos sb    gb    vss  vss  3   1
MDB2  nmos gb    casn  sb   vss  3   0.5
MCB1  nmos sc    gb    vss  vss  3   1
MCB2  nmos gp    casn  sc   vss  3   0.5
MPD1  pmos tp    gp    vdd  vdd  4   1
MPD2  pmos gp    casp  tp   vdd  4   0.5
MWS1  pmos ws    bp    vdd  vdd  6   2
MWS2  pmos w     casp  ws   vdd  6   0.5
MWD1  nmos swd   gw    vss  vss  4   1
MWD2  nmos w     casn  swd  vss  4   0.5
RW    rppd w     gw              0.5 170
MWK   nmos gw    nk    vss  vss  4   2
MPS1  pmos ps    bp    vdd  vdd  4   2
MPS2  pmos p     casp  ps   vdd  4   0.5
MPK1  nmos spk   gw    vss  vss  4   1
MPK2  nmos p     casn  spk  vss  4   0.5
MOA   nmos ga    pd    vss  vss  0.5 0.13
MOB   nmos gb    pd    vss  vss  0.5 0.13
MOW   nmos w     pd    vss  vss  0.5 0.13
MOP   pmos gp    pdb   vdd  vdd  0.5 0.13
"""

CONVEYOR_N_PORTS = "vdd vss bp casp casn gw n"
MCBTA_N = """
MNS1  pmos ns    bp    vdd  vdd  4   2
MNS2  pmos n     casp  ns   vdd  4   0.5
MNK1  nmos snk   gw    vss  vss  4   1
MNK2  nmos n     casn  snk  vss  4   0.5
"""

COPY_PORTS = "vdd vss z ga gp casp casn"
MCBTA_Z = """
MZP1  pmos tz    gp    vdd  vdd  4   1
MZP2  pmos z     casp  tz   vdd  4   0.5
MZN1  nmos sz    ga    vss  vss  3   1
MZN2  nmos z     casn  sz   vss  3   0.5
"""

PORTS = "vdd vss pd eq itail1 itail2 icm ibias w1 fb2 n1 fb1 iout_i iout_q idet_i idet_q"
OSC_CORE = """
MIP   pmos pdb   pd    vdd  vdd  0.5 0.13
MIN   nmos pdb   pd    vss  vss  0.3 0.13
MBD   pmos ibias ibias vdd  vdd  2   2
MBO   pmos ibias pdb   vdd  vdd  0.5 0.13
MBN   pmos casn  ibias vdd  vdd  1   2
MBND  nmos casn  casn  vss  vss  0.3 6
MBM   pmos nb    ibias vdd  vdd  1   2
MBMD  nmos nb    nb    vss  vss  2   2
MBP   nmos casp  nb    vss  vss  2   2
MBPD  pmos casp  casp  vdd  vdd  0.5 4
MBK1  pmos kb    ibias vdd  vdd  2   2
MBK2  pmos nk    casp  kb   vdd  2   0.5
MBKD  nmos nk    nk    vss  vss  4   2
MBOC  nmos casn  pd    vss  vss  0.5 0.13
MBON  nmos nb    pd    vss  vss  0.5 0.13
MBOK  nmos nk    pd    vss  vss  0.5 0.13
MCD   pmos icm   icm   vdd  vdd  2   2
MCO   pmos icm   pdb   vdd  vdd  0.5 0.13
MC1   pmos cs1   icm   vdd  vdd  12  2
MC1C  pmos p1    casp  cs1  vdd  12  0.5
MC2   pmos cs2   icm   vdd  vdd  2   2
MC2C  pmos n2    casp  cs2  vdd  2   0.5
R1    rppd p1    vss             0.5 108
C1    cmim n1    vss             44  44
C2    cmim p2    c2z             44  44
RZ    rppd c2z   vss             0.5 9.5
RR1   rppd n2    r21             0.5 108
RR2   rppd r21   r22             0.5 108
RR3   rppd r22   r23             0.5 108
RR4   rppd r23   r24             0.5 108
RR5   rppd r24   r25             0.5 108
RR6   rppd r25   vss             0.5 108
CR    cmim n2    vss             26  26
MEQ1  nmos n1    eq    p1   vss  0.5 0.13
MEQ2  nmos p2    eq    n2   vss  0.5 0.13
"""

# instance, cell, nets on its ports
INSTANCES = [
    ("x1",  MCBTA,    MCBTA_PORTS,      "vdd vss pdb pd itail1 ibias casp casn nk w1 p1 n1 gw1 ga1 gp1"),
    ("x1n", MCBTA_N,  CONVEYOR_N_PORTS, "vdd vss ibias casp casn gw1 n1"),
    ("x1f", MCBTA_Z,  COPY_PORTS,       "vdd vss fb1    ga1 gp1 casp casn"),
    ("x1w", MCBTA_Z,  COPY_PORTS,       "vdd vss w2     ga1 gp1 casp casn"),
    ("x1q", MCBTA_Z,  COPY_PORTS,       "vdd vss iout_q ga1 gp1 casp casn"),
    ("x1r", MCBTA_Z,  COPY_PORTS,       "vdd vss iout_q ga1 gp1 casp casn"),
    ("x1d", MCBTA_Z,  COPY_PORTS,       "vdd vss idet_q ga1 gp1 casp casn"),
    ("x2",  MCBTA,    MCBTA_PORTS,      "vdd vss pdb pd itail2 ibias casp casn nk w2 p2 n2 gw2 ga2 gp2"),
    ("x2f", MCBTA_Z,  COPY_PORTS,       "vdd vss fb2    ga2 gp2 casp casn"),
    ("x2i", MCBTA_Z,  COPY_PORTS,       "vdd vss iout_i ga2 gp2 casp casn"),
    ("x2j", MCBTA_Z,  COPY_PORTS,       "vdd vss iout_i ga2 gp2 casp casn"),
    ("x2d", MCBTA_Z,  COPY_PORTS,       "vdd vss idet_i ga2 gp2 casp casn"),
]


class Device:
    def __init__(self, name, kind, nets, w, l):
        self.name, self.kind, self.nets, self.w, self.l = name, kind, nets, w, l


def read_table(text, prefix="", ports=None):
    devices = {}
    for line in text.strip().splitlines():
        fields = line.split()
        name, kind = fields[0].lower(), fields[1]
        count = 4 if kind in ("nmos", "pmos") else 2
        nets = []
        for net in fields[2:2 + count]:
            if ports is not None:
                net = ports.get(net, prefix + "_" + net)
            nets.append(net)
        w, l = (float(v) for v in fields[2 + count:4 + count])
        key = (prefix + "." + name) if prefix else name
        devices[key] = Device(key, kind, nets, w, l)
    return devices


def flatten():
    devices = read_table(OSC_CORE)
    for name, table, ports, nets in INSTANCES:
        devices.update(read_table(table, name, dict(zip(ports.split(), nets.split()))))
    return devices


DEVICES = flatten()

# ------------------------------------------------------------------------------
# placement
# ------------------------------------------------------------------------------
# Rows from bottom to top. A segment is a finger order, "d" a dummy, and every
# other token names a device; a device is split into as many equal fingers as it
# has tokens. A pmos segment gets its own well on the named net. Each palindromic
# order puts every device of a mirror or copy group on one centroid.
def seg(order, well=None, at=None, **names):
    return {"order": order.split(), "well": well, "at": at, "names": names}


def copy_group(k, order):
    """Bottom and cascode devices of the pair loads (A, B), the gp leg (C) and the copies."""
    x = "x%d" % k
    letters = {"A": x + ".mda1", "B": x + ".mdb1", "C": x + ".mcb1", "OA": x + ".moa", "OB": x + ".mob"}
    cascodes = {"A": x + ".mda2", "B": x + ".mdb2", "C": x + ".mcb2"}
    for c in set(order.split()) - {"A", "B", "C", "d"}:
        letters[c] = x + c.lower() + ".mzn1"
        cascodes[c] = x + c.lower() + ".mzn2"
    return letters, cascodes


# Each MCBTA has its own column of the floorplan, its conveyor on the left and its
# pair, mirror and copy groups from GROUP on.
X1 = 0.0
X2 = 62.0
GROUP = 21.0

# The copy or mirror whose drain net moves the quadrature most sits innermost: the
# w2 copy in MCBTA1, the gp2 and gb2 legs in MCBTA2. Each output has two copies
# (Q and R, I and J) and each detector copy (D) is one.
ORDER1 = "d A B C F Q R W D D W R Q F C B A d"
ORDER2 = "d F I J A B C D D C B A J I F d"
GA1, GA1C = copy_group(1, ORDER1)
GA2, GA2C = copy_group(2, ORDER2)

ROWS = [
    # C1 and C2 side by side beside the resistors, CR above C1, the shift resistors
    # on either side of CR (corners in um)
    ("passives", "passive", [
        seg("d d RR1 RR2 RR3 R1 RR4 RR5 RR6 d d"),
        seg("d RZ d"),
        seg("C1 C2 CR", at=[(29.0, 0.0), (76.0, 0.0), (44.0, 52.0)]),
        seg("A B", at=[(30.0, 100.0), (72.0, 100.0)], A="x1.rw", B="x2.rw")]),
    ("nmos_bias", "nmos", [
        seg("d N C O K E d", N="min", C="mboc", O="mbon", K="mbok", E="meq1"),
        seg("d P D D P d", P="mbp", D="mbmd"),
        # each shift sink on the side of its own MCBTA, to keep gw short
        seg("d A A K K B B d", A="x1.mwk", B="x2.mwk", K="mbkd"),
        seg("d Q d", Q="meq2"),
        seg("d K d", K="mbnd")]),
    ("nmos_bottom", "nmos", [
        seg("d W P N N P W O d", at=X1, W="x1.mwd1", P="x1.mpk1", N="x1n.mnk1", O="x1.mow"),
        seg(ORDER1 + " OA OB d", at=X1 + GROUP, **GA1),
        seg("d d P W W P d O d", at=X2, W="x2.mwd1", P="x2.mpk1", O="x2.mow"),
        seg(ORDER2 + " OA OB d", at=X2 + GROUP, **GA2)]),
    ("nmos_cascode", "nmos", [
        seg("d W P N N P W d", at=X1, W="x1.mwd2", P="x1.mpk2", N="x1n.mnk2"),
        seg(ORDER1, at=X1 + GROUP, **GA1C),
        seg("d d P W W P d d", at=X2, W="x2.mwd2", P="x2.mpk2"),
        seg(ORDER2, at=X2 + GROUP, **GA2C)]),
    ("pmos_tail", "pmos", [
        seg("d T T T D D T T T O d", well="vdd", at=X1, T="x1.mt", D="x1.mtd", O="x1.mto"),
        seg("d A B B A d", well="x1_tail", A="x1.ma", B="x1.mb"),
        seg("d T T T D D T T T O d", well="vdd", at=X2, T="x2.mt", D="x2.mtd", O="x2.mto"),
        seg("d A B B A d", well="x2_tail", A="x2.ma", B="x2.mb")]),
    ("pmos_cascode", "pmos", [
        seg("d W P N N P W d", well="vdd", at=X1, W="x1.mws2", P="x1.mps2", N="x1n.mns2"),
        seg("d S F Q R W D D W R Q F S d", well="vdd", at=X1 + GROUP, S="x1.mpd2", F="x1f.mzp2",
            W="x1w.mzp2", Q="x1q.mzp2", R="x1r.mzp2", D="x1d.mzp2"),
        seg("d d P W W P d d", well="vdd", at=X2, W="x2.mws2", P="x2.mps2"),
        seg("d F I J S D D S J I F d", well="vdd", at=X2 + GROUP, S="x2.mpd2", F="x2f.mzp2",
            I="x2i.mzp2", J="x2j.mzp2", D="x2d.mzp2"),
        seg("d K K L K K G d", well="vdd", K="mc1c", L="mc2c", G="mbk2")]),
    ("pmos_gp", "pmos", [
        seg("d S F Q R W D D W R Q F S O d", well="vdd", at=X1 + GROUP, S="x1.mpd1", F="x1f.mzp1",
            W="x1w.mzp1", Q="x1q.mzp1", R="x1r.mzp1", D="x1d.mzp1", O="x1.mop"),
        seg("d F I J S D D S J I F O d", well="vdd", at=X2 + GROUP, S="x2.mpd1", F="x2f.mzp1",
            I="x2i.mzp1", J="x2j.mzp1", D="x2d.mzp1", O="x2.mop")]),
    ("pmos_bp", "pmos", [
        seg("d W P N w p d W w N P W d p w K R B M R K w p d W P N w W d p w N P W d", well="vdd",
            W="x1.mws1", P="x1.mps1", N="x1n.mns1", w="x2.mws1", p="x2.mps1",
            R="mbd", B="mbn", M="mbm", K="mbk1")]),
    ("pmos_icm", "pmos", [
        seg("d A A A A A D B A A B D A A A A A d", well="vdd", A="mc1", B="mc2", D="mcd"),
        seg("d I B C d", well="vdd", I="mip", B="mbo", C="mco"),
        seg("d K d", well="vdd", K="mbpd")]),
]

# ------------------------------------------------------------------------------
# geometry
# ------------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "nwell": (31, 0), "metal3_text": (30, 25),
}
VIA          = 0.19
COLUMN_PITCH = 0.5       # Metal2 columns, 0.2 wide
TRACK        = 0.24      # Metal3 track width
TRACK_PITCH  = 0.5
LINK         = 0.24      # Metal4 link width
LINK_PITCH   = 0.6
GATE_Y       = -0.47     # gate contact centre below the Activ
RING         = 0.4       # substrate ring Activ width
SEGMENT_GAP  = {"nmos": 1.5, "pmos": 4.5}

layout = pya.Layout()
layout.dbu = 0.001
L = {key: layout.layer(*value) for key, value in LAYERS.items()}
pcells = {}


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    cell.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return pcells[key]


def place(cell, child, x, y, trans=pya.DTrans.R0):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(trans, pya.DVector(snap(x), snap(y)))))


def um(value):
    return "%gu" % round(value, 4)


def via1_down(cell, x, y):
    # Metal1 pad with its end caps along y, Metal2 pad to start the column
    square(cell, "via1", x, y, VIA)
    box(cell, "metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box(cell, "metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


class Terminal:
    def __init__(self, net, x, y, up=False, layer="metal2"):
        self.net, self.x, self.y, self.up, self.layer = net, x, y, up, layer


def fingers(row_kind, segment):
    """Device and finger width of each token, dummies sized like their neighbour."""
    counts = {}
    for token in segment["order"]:
        if token != "d":
            counts[token] = counts.get(token, 0) + 1
    slots = []
    for token in segment["order"]:
        if token == "d":
            slots.append(None)
            continue
        device = DEVICES[segment["names"][token]]
        assert device.kind == row_kind, device.name
        width = round(device.w / counts[token], 3)
        # narrower fingers come out of the PCell with dog-bone Activ
        assert width >= 0.3 and abs(width * 200 - round(width * 200)) < 1e-6, device.name
        slots.append((device, width, device.l))
    for i, slot in enumerate(slots):
        if slot is None:
            near = [s for s in slots[i + 1:] + slots[:i][::-1] if s is not None]
            slots[i] = ("dummy", near[0][1], near[0][2])
    return slots


# ---- MOS rows -------------------------------------------------------------------
def mos_finger(cell, kind, x, width, length, nets, terminals, gates):
    place(cell, pcell(kind, w=um(width), l=um(length), ng=1), x, 0)
    drain, gate, source = nets
    x_source = x + 0.15
    x_drain = x + length + 0.53
    x_gate = x + 0.34 + length / 2
    x_gate_column = x_gate if length >= 0.7 else x_drain + COLUMN_PITCH

    # gate contact below the Activ, poly widened to hold it
    pad = max(length, 0.3)
    box(cell, "poly", x + 0.34, -0.32, x + 0.34 + length, -0.18)
    box(cell, "poly", x_gate - pad / 2, GATE_Y - 0.15, x_gate + pad / 2, GATE_Y + 0.15)
    square(cell, "cont", x_gate, GATE_Y, 0.16)
    bar = (x_gate - 0.2, max(x_gate + 0.2, x_gate_column + 0.145))
    box(cell, "metal1", bar[0], GATE_Y - 0.13, bar[1], GATE_Y + 0.13)
    gates.append((gate, x_gate_column, bar))

    # source and drain pads stretched to the Metal1 minimum area on narrow fingers
    for x_column in (x_source, x_drain):
        via1_down(cell, x_column, 0.145)
        box(cell, "metal1", x_column - 0.105, 0.0, x_column + 0.105, 0.45)
    terminals += [Terminal(source, x_source, 0.145), Terminal(drain, x_drain, 0.145)]
    if x_gate_column > x_drain:
        return x_gate_column + COLUMN_PITCH - 0.15
    return x_drain + 0.4


def gate_bus(cell, gates, terminals):
    """Neighbouring fingers on one gate net share a Metal1 bus and one column."""
    runs = []
    for gate in gates:
        if runs and runs[-1][-1][0] == gate[0]:
            runs[-1].append(gate)
        else:
            runs.append([gate])
    for run in runs:
        net, x_column, _ = run[len(run) // 2]
        box(cell, "metal1", run[0][2][0], GATE_Y - 0.13, run[-1][2][1], GATE_Y + 0.13)
        via1_down(cell, x_column, GATE_Y)
        terminals.append(Terminal(net, x_column, GATE_Y))


def ntap_strip(cell, net, x1, x2, y, tie_x, terminals):
    """Well ties above the fingers, strapped on Metal1 to a column at the right end."""
    n = max(1, int((x2 - x1) // 10) + 1)
    step = (x2 - x1 - 1.0) / max(n - 1, 1)
    for i in range(n):
        place(cell, pcell("ntap1", w="1u", l="1u"), x1 + i * step, y)
    box(cell, "metal1", x1, y + 0.3, tie_x + 0.145, y + 0.7)
    square(cell, "via1", tie_x, y + 0.5, VIA)
    box(cell, "metal2", tie_x - 0.1, y + 0.355, tie_x + 0.1, y + 0.645)
    terminals.append(Terminal(net, tie_x, y + 0.5))
    return tie_x


def substrate_ring(cell, x1, y1, x2, y2, terminals, tie_x):
    """p+ ring (Activ, pSD, Cont, Metal1) on vss round a row of nmos."""
    r = RING
    for bx1, by1, bx2, by2 in ((x1 - r, y1 - r, x2 + r, y1), (x1 - r, y2, x2 + r, y2 + r),
                               (x1 - r, y1, x1, y2), (x2, y1, x2 + r, y2)):
        box(cell, "activ", bx1, by1, bx2, by2)
        box(cell, "metal1", bx1, by1, bx2, by2)
        box(cell, "psd", bx1 - 0.2, by1 - 0.2, bx2 + 0.2, by2 + 0.2)
        length = max(bx2 - bx1, by2 - by1)
        along_x = (bx2 - bx1) >= (by2 - by1)
        count = int((length - 0.3) // 0.5) + 1
        start = ((bx1 if along_x else by1) + (length - (count - 1) * 0.5) / 2)
        for i in range(count):
            c = start + i * 0.5
            if along_x:
                square(cell, "cont", c, (by1 + by2) / 2, 0.16)
            else:
                square(cell, "cont", (bx1 + bx2) / 2, c, 0.16)
    y_tie = y1 - r / 2
    square(cell, "via1", tie_x, y_tie, VIA)
    box(cell, "metal2", tie_x - 0.1, y_tie - 0.145, tie_x + 0.1, y_tie + 0.145)
    terminals.append(Terminal("vss", tie_x, y_tie))


def mos_row(cell, kind, segments):
    terminals = []
    rail = "vss" if kind == "nmos" else "vdd"
    x = 0.0
    top = 0.0
    for segment in segments:
        slots = fingers(kind, segment)
        if segment["at"] is not None:
            assert x <= segment["at"], (kind, segment["order"])
            x = segment["at"]
        x_start = x
        well = segment["well"] or rail
        gates = []
        for device, width, length in slots:
            if device == "dummy":
                nets = (well, well, well)
            else:
                drain, gate, source, bulk = device.nets
                assert bulk == (well if kind == "pmos" else "vss"), device.name
                nets = (drain, gate, source)
            top = max(top, width)
            x_end_activ = x + length + 0.68
            x = mos_finger(cell, kind, x, width, length, nets, terminals, gates)
        gate_bus(cell, gates, terminals)
        segment["span"] = (x_start, x_end_activ, max(s[1] for s in slots))
        if kind == "pmos":
            x_start, x_end, height = segment["span"]
            tie_x = ntap_strip(cell, well, x_start, x_end, height + 1.0, x + 0.15, terminals)
            box(cell, "psd", x_start - 0.3, -0.8, x_end + 0.3, height + 0.3)
            box(cell, "nwell", x_start - 0.5, -1.0, tie_x + 0.6, height + 2.5)
            x = tie_x + 0.15
        x += SEGMENT_GAP[kind]
    if kind == "nmos":
        tie_x = x - SEGMENT_GAP[kind] + 0.2
        substrate_ring(cell, -1.0, -1.6, tie_x + 0.6, top + 1.0, terminals, tie_x)
    return terminals


# ---- resistors and capacitors -----------------------------------------------------
def resistor_row(cell, segments):
    terminals = []
    x = 0.0
    for segment in segments:
        lengths = [DEVICES[t.lower()].l for t in segment["order"] if t != "d"]
        for token in segment["order"]:
            if token == "d":
                nets, length = ("vss", "vss"), lengths[0]
            else:
                device = DEVICES[token.lower()]
                nets, length = device.nets, device.l
                assert device.kind == "rppd" and device.w == 0.5
            place(cell, pcell("rppd", w="0.5u", l=um(length), b=0), x, 0)
            for net, y, up in ((nets[0], -0.28, False), (nets[1], length + 0.28, True)):
                square(cell, "via1", x + 0.25, y, VIA)
                box(cell, "metal2", x + 0.15, y - 0.145, x + 0.35, y + 0.145)
                terminals.append(Terminal(net, x + 0.25, y, up))
            x += 2.0
        x += 1.0
    return terminals


def capacitor_row(cell, segment):
    terminals = []
    for token, (x, y) in zip(segment["order"], segment["at"]):
        device = DEVICES[token.lower()]
        assert device.kind == "cmim"
        top_net, bottom_net = device.nets
        place(cell, pcell("cmim", w=um(device.w), l=um(device.l)), x, y)
        terminals += capacitor_pins(cell, x, y, top_net, bottom_net)
    return terminals


# The shift resistors are folded into four legs and turned over, so that both pins
# face the channel above the row. The PCell's l is the length of one leg, and the
# extracted netlist keeps it with b, so the legs are shortened by the body length
# that the kit's rppd model adds for each bend (2 weff / 1.85 + ps at ps = 0.18 um).
FOLDS = 3
BEND  = 0.727
folded = []


def folded_resistors(cell, segment):
    terminals = []
    for token, (x, y) in zip(segment["order"], segment["at"]):
        device = DEVICES[segment["names"][token]]
        assert device.kind == "rppd" and device.w == 0.5
        resistor = pcell("rppd", w="0.5u", l=um(snap((device.l - FOLDS * BEND) / (FOLDS + 1))), b=FOLDS)
        place(cell, resistor, x, y, pya.DTrans.M0)
        pins = sorted(s.dbox.center() for s in resistor.each_shape(L["metal1"]))
        for net, pin in zip(device.nets, pins):
            px, py = snap(x + pin.x), snap(y - pin.y)
            square(cell, "via1", px, py, VIA)
            box(cell, "metal2", px - 0.1, py - 0.145, px + 0.1, py + 0.145)
            terminals.append(Terminal(net, px, py, True))
        body = resistor.dbbox()
        folded.append((x + body.left, y - body.top, x + body.right, y - body.bottom))
    return terminals


def capacitor_pins(cell, x, y, top_net, bottom_net):
    terminals = []

    # top plate: TopMetal1 tab down to a Metal5 island, then Via4 to a column
    box(cell, "topmetal1", x + 2.0, y - 4.0, x + 4.0, y + 0.5)
    box(cell, "metal5", x + 2.2, y - 3.8, x + 3.8, y - 2.2)
    square(cell, "topvia1", x + 3.0, y - 2.8, 0.42)
    square(cell, "via4", x + 3.0, y - 3.4, VIA)
    box(cell, "metal4", x + 2.9, y - 3.545, x + 3.1, y - 3.255)
    terminals.append(Terminal(top_net, x + 3.0, y - 3.4, layer="metal4"))

    # bottom plate: Via4 at its lower edge, outside the MIM
    square(cell, "via4", x + 8.0, y - 0.3, VIA)
    box(cell, "metal4", x + 7.9, y - 0.445, x + 8.1, y - 0.155)
    terminals.append(Terminal(bottom_net, x + 8.0, y - 0.3, layer="metal4"))
    return terminals


# ------------------------------------------------------------------------------
# assembly and routing
# ------------------------------------------------------------------------------
QUIET = {"vdd", "vss", "casn", "casp", "pd", "pdb", "eq", "ibias", "icm", "itail1", "itail2", "nb"}


def channel_nets(terminals, up=False):
    """Tracks from the far side of the channel to the near one. Signal nets with
    the most columns come nearest to their row, so that their columns are short."""
    columns = {}
    for t in terminals:
        columns[t.net] = columns.get(t.net, 0) + 1
    order = sorted(columns, key=lambda n: (n not in QUIET, columns[n] if n not in QUIET else -columns[n], n))
    return order[::-1] if up else order


def build(path):
    top = layout.create_cell("osc_core")
    placed = []
    for name, kind, segments in ROWS:
        row = layout.create_cell(name)
        if kind in ("nmos", "pmos"):
            terminals = mos_row(row, kind, segments)
        else:
            bank = resistor_row(row, [s for s in segments if s["at"] is None])
            terminals = list(bank)
            for segment in segments:
                if segment["at"] is not None and segment["names"]:
                    terminals += folded_resistors(row, segment)
                elif segment["at"] is not None:
                    terminals += capacitor_row(row, segment)
        placed.append((row, terminals))

    # channels: one below every row, one above the resistors for their far ends
    channels = []
    offsets = []
    y = 0.0
    for row, terminals in placed:
        down = [t for t in terminals if not t.up]
        up = [t for t in terminals if t.up]
        nets = channel_nets(down)
        tracks = {net: y + 0.6 + i * TRACK_PITCH for i, net in enumerate(nets)}
        channels.append((tracks, down))
        y += 0.6 + len(nets) * TRACK_PITCH + 0.6
        bbox = row.dbbox()
        oy = snap(y - bbox.bottom)
        place(top, row, 0, oy)
        offsets.append(oy)
        for t in terminals:
            t.y += oy
        y = oy + bbox.top + 0.8
        if up:
            nets = channel_nets(up, up=True)
            tracks = {net: y + 0.6 + i * TRACK_PITCH for i, net in enumerate(nets)}
            channels.append((tracks, up))
            y += 0.6 + len(nets) * TRACK_PITCH + 0.6

    # every column must be clear of its neighbours in the same channel
    for tracks, terminals in channels:
        xs = sorted(t.x for t in terminals if t.layer == "metal2")
        for a, b in zip(xs, xs[1:]):
            assert b - a >= COLUMN_PITCH - 1e-6, (a, b)

    # A net in more than one channel gets a Metal4 link near its columns, moved
    # sideways until it clears every other Metal4 shape over its height. The rails
    # get theirs at the left edge.
    spans = {}
    for tracks, terminals in channels:
        for net, yt in tracks.items():
            spans.setdefault(net, []).append(yt)
    taken = [(t.x, min(t.y, tracks[t.net]), max(t.y, tracks[t.net]))
             for tracks, terminals in channels for t in terminals if t.layer == "metal4"]

    # no link runs over the resistors, where it would couple to every unit
    x1, x2 = min(t.x for t in bank) - 1.0, max(t.x for t in bank) + 1.0
    y1, y2 = min(t.y for t in bank), max(t.y for t in bank)
    taken += [(x1 + 0.3 * i, y1, y2) for i in range(int((x2 - x1) / 0.3) + 1)]
    for x1, y1, x2, y2 in folded:
        y1, y2 = y1 + offsets[0], y2 + offsets[0]
        taken += [(x1 - 0.3 + 0.3 * i, y1, y2) for i in range(int((x2 - x1 + 0.6) / 0.3) + 1)]
    link_x = {}
    left = min(row.dbbox().left for row, _ in placed)
    for i, net in enumerate(("vss", "vdd")):
        link_x[net] = left - 1.5 - i * LINK_PITCH
        taken.append((link_x[net], min(spans[net]) - 0.5, max(spans[net]) + 0.5))
    for net in sorted(spans, key=lambda n: -(max(spans[n]) - min(spans[n]))):
        if len(spans[net]) < 2 or net in link_x:
            continue
        y1, y2 = min(spans[net]) - 0.5, max(spans[net]) + 0.5
        xs = sorted(t.x for _, terminals in channels for t in terminals if t.net == net)
        centre = xs[len(xs) // 2]
        for step in range(400):
            x = snap(centre + (step + 1) // 2 * LINK_PITCH * (1 if step % 2 else -1))
            if all(abs(x - tx) >= LINK_PITCH - 1e-6 or ty2 < y1 or ty1 > y2 for tx, ty1, ty2 in taken):
                break
        else:
            raise RuntimeError("no room for the link of " + net)
        link_x[net] = x
        taken.append((x, y1, y2))

    labelled = set()
    ports = set(PORTS.split())
    for tracks, terminals in channels:
        for t in terminals:
            yt = tracks[t.net]
            end = yt + 0.145 if t.up else yt - 0.145
            box(top, t.layer, t.x - 0.1, end, t.x + 0.1, t.y)
            square(top, "via2" if t.layer == "metal2" else "via3", t.x, yt, VIA)
        for net, yt in tracks.items():
            xs = [t.x for t in terminals if t.net == net]
            if net in link_x and len(spans[net]) > 1:
                xs.append(link_x[net])
                square(top, "via3", link_x[net], yt, VIA)
            x1, x2 = min(xs) - 0.3, max(xs) + 0.3
            box(top, "metal3", x1, yt - TRACK / 2, x2, yt + TRACK / 2)
            if net in ports and net not in labelled:
                top.shapes(L["metal3_text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x1 + 0.2, yt))))
                labelled.add(net)
    for net, x in link_x.items():
        ys = spans[net]
        box(top, "metal4", x - LINK / 2, min(ys) - 0.3, x + LINK / 2, max(ys) + 0.3)

    missing = ports - labelled
    assert not missing, missing
    # every device drawn, each in one segment only
    used = [name for _, _, segments in ROWS for s in segments
            for name in set(s["names"].values()) | {t.lower() for t in s["order"] if not s["names"]} - {"d"}]
    assert sorted(used) == sorted(DEVICES), set(DEVICES) ^ set(used)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    top_only = pya.SaveLayoutOptions()
    top_only.add_cell(top.cell_index())
    layout.write(path, top_only)
    box_um = top.dbbox()
    print("osc_core: %d devices, %.1f x %.1f um, %s" % (len(DEVICES), box_um.width(), box_um.height(), path))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/osc_core.gds")
