# ======================================================================
# layout.py  sosy_dfxmh_1 layout generator (Magic Tcl)
# ======================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sorrel.layout import RAIL_LI1, Cell  # noqa: E402

NAME = "sosy_dfxmh_1"
SITES = 19

# ----------------------------------------------------------------------
# Device sizes (nm), as in the schematic
# ----------------------------------------------------------------------
WN, WP = 420, 640          # clock and D inverters
WTG = 420                  # transmission gates and feedback clock devices
WNF, WPF = 640, 840        # loop, forward inverter
WNB, WPB = 640, 840        # loop, feedback data devices
WNO, WPO = 650, 1000       # output

# ----------------------------------------------------------------------
# Vertical plan (nm)
# ----------------------------------------------------------------------
NB = 235                   # n diffusion bottom
PT = 2485                  # p diffusion top
SVT_TOP = 2350             # p diffusion top of low-threshold pfets
HVTP_STRIP = 2530          # hvtp strip along the top edge, to 2.91 um
ENDCAP = 130
RN = (845, 1015)           # poly contact row above narrow n devices
RP = (1660, 1830)          # poly contact row below narrow p devices
RX = (1070, 1240)          # poly contact row of the loop inverters
RO = (1075, 1245)          # poly contact row of the output inverter
B_Y = 510                  # met1 rows: clkp low, clkn middle, clkp high
M_LOW, M_HIGH = 1325, 1355
T_Y = 2210
A_Y = 930                  # met1 rows for latch feedback wiring
C_Y = 1725
M_BUS = (1210, 1470)
NWELL_Y = 1305

# ----------------------------------------------------------------------
# Placement along x (nm): gates and diffusion nodes
# ----------------------------------------------------------------------
# gate: name, x, n width, p width, p is hvt, n net, p net (split gates)
GATES = [
    ("clk", 495, WN, WP, True, "CLK", "CLK"),
    ("clkp", 1590, WN, WP, True, "clkn", "clkn"),
    ("d", 2070, WN, WP, True, "D", "D"),
    ("min", 2760, WTG, WTG, True, "clkn", "clkp"),
    ("mfc", 3450, WTG, WTG, True, "clkp", "clkn"),
    ("mfd", 4095, WNB, WPB, False, "mb", "mb"),
    ("mf", 4575, WNF, WPF, False, "ma", "ma"),
    ("sin", 5265, WTG, WTG, True, "clkp", "clkn"),
    ("sfc", 5955, WTG, WTG, True, "clkn", "clkp"),
    ("sfd", 6600, WNB, WPB, False, "sb", "sb"),
    ("sf", 7080, WNF, WPF, False, "sa", "sa"),
    ("out", 8175, WNO, WPO, True, "sb", "sb"),
]

# node: net of n side, net of p side, x, gates either side; None is a
# stack node with no contact
NODES = [
    ("VGND", "VPWR", 265, None, "clk"),
    ("clkn", "clkn", 725, "clk", None),
    ("clkp", "clkp", 1245, None, "clkp"),
    ("VGND", "VPWR", 1830, "clkp", "d"),
    ("dn", "dn", 2415, "d", "min"),
    ("ma", "ma", 3105, "min", "mfc"),
    (None, None, 3770, "mfc", "mfd"),
    ("VGND", "VPWR", 4335, "mfd", "mf"),
    ("mb", "mb", 4920, "mf", "sin"),
    ("sa", "sa", 5610, "sin", "sfc"),
    (None, None, 6275, "sfc", "sfd"),
    ("VGND", "VPWR", 6840, "sfd", "sf"),
    ("sb", "sb", 7425, "sf", None),
    ("VGND", "VPWR", 7945, None, "out"),
    ("Q", "Q", 8405, "out", None),
]

SUPPLY = {"VGND", "VPWR"}
Q_COLUMN = 8510

# diffusion contacts: 0.04 um across the gate direction, 0.06 um along it
SIDE = (0.04, 0.06)
PORTS = [("CLK", "input"), ("D", "input"), ("VGND", "inout"), ("VNB", "inout"),
         ("VPB", "inout"), ("VPWR", "inout"), ("Q", "output")]


def gate_map():
    return {gate[0]: gate for gate in GATES}


def span(gate, row):
    """Diffusion y range of one device. Low-threshold pfets stop 0.18 um short
    of the hvtp strip that runs along the top of every row."""
    if row == "n":
        return NB, NB + gate[2]
    top = PT if gate[4] else SVT_TOP
    return top - gate[3], top


def common(sides, row):
    spans = [span(gate, row) for gate in sides]
    return max(y0 for y0, _ in spans), min(y1 for _, y1 in spans)


# ----------------------------------------------------------------------
# Diffusion, gates and contacts
# ----------------------------------------------------------------------
def diffusion(cell):
    gates = gate_map()
    for n_net, p_net, x, left, right in NODES:
        sides = [gates[name] for name in (left, right) if name]
        for row in ("n", "p"):
            layer = "ndiff" if row == "n" else "pdiff"
            y0, y1 = common(sides, row)
            if n_net is None:
                cell.box(layer, sides[0][1], y0, sides[1][1], y1)
            else:
                cell.box(layer, x - 125, y0, x + 125, y1)
            for gate in sides:
                gy0, gy1 = span(gate, row)
                # at least 0.25 um of diffusion beyond every gate (poly.7)
                if x > gate[1]:
                    x0, x1 = gate[1], max(x, gate[1] + 75 + 250)
                else:
                    x0, x1 = min(x, gate[1] - 75 - 250), gate[1]
                cell.box(layer, x0, gy0, x1, gy1)


def poly(cell):
    for gate in GATES:
        name, x, wn, wp, hvt, n_net, p_net = gate
        nb, nt = span(gate, "n")
        pb, pt = span(gate, "p")
        cell.box("nfet", x - 75, nb, x + 75, nt)
        cell.box("pfethvt" if hvt else "pfet", x - 75, pb, x + 75, pt)
        cell.box("poly", x - 75, nb - ENDCAP, x + 75, nb)
        cell.box("poly", x - 75, pt, x + 75, pt + ENDCAP)
        if n_net == p_net:
            cell.box("poly", x - 75, nt, x + 75, pb)
        else:
            cell.box("poly", x - 75, nt, x + 75, RN[0])
            cell.box("poly", x - 75, RP[1], x + 75, pb)


def node_contacts(cell):
    """Diffusion contacts and their li1: stubs to the rails, verticals for signals."""
    gates = gate_map()
    verticals = {}
    for n_net, p_net, x, left, right in NODES:
        if n_net is None:
            continue
        sides = [gates[name] for name in (left, right) if name]
        n0, n1 = common(sides, "n")
        p0, p1 = common(sides, "p")
        if n_net in SUPPLY:
            # one cut at the rail side keeps the band free for gate wiring
            cut = cell.cuts("ndiffc", x - 125, n0, x + 125, n0 + 290, SIDE)
            cell.box("locali", x - 165, -RAIL_LI1, x + 165, max(c[3] for c in cut))
            cut = cell.cuts("pdiffc", x - 125, p1 - 290, x + 125, p1, SIDE)
            cell.box("locali", x - 165, min(c[1] for c in cut), x + 165, cell.height + RAIL_LI1)
            continue
        # verticals keep 0.17 um of li1 space to the rails
        n_cuts = cell.cuts("ndiffc", x - 125, max(n0, NB + 40), x + 125, n1, SIDE)
        if p1 - p0 >= 290:
            p_cuts = cell.cuts("pdiffc", x - 125, p0, x + 125, min(p1, PT - 40), SIDE)
        else:
            # where a low-threshold pfet meets a transmission gate the two
            # diffusions overlap by 0.285 um: the 0.06 um side runs along x
            p_cuts = cell.cuts("pdiffc", x - 145, p0, x + 145, p1, (0.06, 0.04))
        bottom = min(c[1] for c in n_cuts) - 80
        top = max(c[3] for c in p_cuts) + 80
        cell.box("locali", x - 85, bottom, x + 85, top)
        verticals[n_net] = (x, bottom, top)
    return verticals


# ----------------------------------------------------------------------
# Gate contacts and wiring
# ----------------------------------------------------------------------
def mcon(cell, x, y):
    cell.box("viali", x - 85, y - 85, x + 85, y + 85)


def met1_pad(cell, x, y):
    cell.box("metal1", x - 145, y - 115, x + 145, y + 115)


def poly_contact(cell, x, row, wide_x):
    """Poly pad and cut at (x, row); li1 enclosure taken along y."""
    y0, y1 = row
    if wide_x:
        cell.box("poly", x - 165, y0 - 50, x + 165, y1 + 50)
    else:
        cell.box("poly", x - 135, y0 - 80, x + 135, y1 + 80)
    cell.box("polycont", x - 85, y0, x + 85, y1)
    cell.box("locali", x - 85, y0 - 80, x + 85, y1 + 80)


def split_gates(cell):
    # pattern A: n piece up to the clkn row, p piece up to the clkp row above
    # pattern B: n piece down to the clkp row below, p piece down to clkn
    gates = gate_map()
    for name in ("min", "mfc", "sin", "sfc"):
        _, x, _, _, _, n_net, p_net = gates[name]
        poly_contact(cell, x, RN, True)
        poly_contact(cell, x, RP, True)
        if n_net == "clkn":
            cell.box("locali", x - 85, RN[0] - 80, x + 85, M_LOW + 85)
            mcon(cell, x, M_LOW)
            cell.box("locali", x - 85, RP[0] - 80, x + 85, T_Y + 85)
            mcon(cell, x, T_Y)
            met1_pad(cell, x, T_Y)
        else:
            cell.box("locali", x - 85, B_Y - 85, x + 85, RN[1] + 80)
            mcon(cell, x, B_Y)
            met1_pad(cell, x, B_Y)
            cell.box("locali", x - 85, M_HIGH - 85, x + 85, RP[1] + 80)
            mcon(cell, x, M_HIGH)


def inverter_gates(cell, verticals):
    gates = gate_map()

    # CLK pin: pad toward the supply, strip on the x = 0.23 um column
    x = gates["clk"][1]
    poly_contact(cell, x - 115, RN, False)
    cell.box("locali", 145, RN[0] - 80, 315, 1650)

    # clock buffer input from the clkn row
    x = gates["clkp"][1]
    poly_contact(cell, x, RN, False)
    cell.box("locali", x - 85, RN[0] - 80, x + 85, M_LOW + 85)
    mcon(cell, x, M_LOW)

    # D pin strip
    x = gates["d"][1]
    poly_contact(cell, x, RN, False)
    cell.box("locali", x - 85, RN[0] - 80, x + 85, 1735)

    # loop inverters: forward gates from row a, back gates from row c
    for name, row_y in (("mf", A_Y), ("sf", A_Y), ("mfd", C_Y), ("sfd", C_Y)):
        x = gates[name][1]
        poly_contact(cell, x, RX, False)
        y0 = min(RX[0] - 80, row_y - 85)
        y1 = max(RX[1] + 80, row_y + 85)
        cell.box("locali", x - 85, y0, x + 85, y1)
        mcon(cell, x, row_y)

    # output inverter: pad toward the supply, joined to sb in li1
    x = gates["out"][1]
    poly_contact(cell, x - 115, RO, False)
    sb_x = verticals["sb"][0]
    cell.box("locali", sb_x, RO[0], x - 115, RO[1])


def metal_rows(cell, verticals):
    gates = gate_map()
    clkn_x = verticals["clkn"][0]
    clkp_x = verticals["clkp"][0]

    # clkn: middle row, lifted over the D pin
    mcon(cell, clkn_x, M_LOW)
    jog0, jog1 = 1660, 2480
    cell.box("metal1", clkn_x - 145, M_BUS[0], jog0 + 140, M_BUS[1])
    cell.box("metal1", jog0, M_BUS[0], jog0 + 140, C_Y + 115)
    cell.box("metal1", jog0, C_Y - 115, jog1, C_Y + 115)
    cell.box("metal1", jog1 - 140, M_BUS[0], jog1, C_Y + 115)
    cell.box("metal1", jog1 - 140, M_BUS[0], gates["sfc"][1] + 145, M_BUS[1])

    # clkp: low and high rows
    for y in (B_Y, T_Y):
        mcon(cell, clkp_x, y)
        met1_pad(cell, clkp_x, y)
    cell.box("metal1", clkp_x, B_Y - 70, gates["sin"][1], B_Y + 70)
    cell.box("metal1", clkp_x, T_Y - 70, gates["sfc"][1], T_Y + 70)

    # row a: latch node to forward gate; row c: forward output to back gate
    for node, gate in (("ma", "mf"), ("sa", "sf")):
        x0, x1 = verticals[node][0], gates[gate][1]
        mcon(cell, x0, A_Y)
        cell.box("metal1", x0 - 145, A_Y - 115, x1 + 145, A_Y + 115)
    for gate, node in (("mfd", "mb"), ("sfd", "sb")):
        x0, x1 = gates[gate][1], verticals[node][0]
        mcon(cell, x1, C_Y)
        cell.box("metal1", x0 - 145, C_Y - 115, x1 + 145, C_Y + 115)


# ----------------------------------------------------------------------
# Wells, markers and ports
# ----------------------------------------------------------------------
def wells(cell):
    cell.box("nwell", -190, NWELL_Y, cell.width + 190, 2910)
    cell.box("pwell", 605, -85, 775, 85)
    cell.hint("NSDM", [(0, -190, cell.width, 1015)])
    cell.hint("PSDM", [(0, 1355, cell.width, 2910)])
    gates = gate_map()

    # hvtp everywhere but around the loop pfets, closed by a strip on top
    edge = 75 + 180
    holes = [(gates["mfc"][1] + edge, gates["sin"][1] - edge),
             (gates["sfc"][1] + edge, gates["out"][1] - edge)]
    spans, start = [], 0
    for x0, x1 in holes:
        spans.append((start, 1250, x0, 2910))
        start = x1
    spans.append((start, 1250, cell.width, 2910))
    spans.append((0, HVTP_STRIP, cell.width, 2910))
    cell.hint("HVTP", spans)

    # npc as the kit's cells draw it, a band across the row, so that it
    # merges with a neighbour's; split gates add their upper pads
    npc = [(0, 975, cell.width, 1345)]
    for name in ("min", "mfc", "sin", "sfc"):
        x = gates[name][1]
        npc.append((x - 185, 975, x + 185, RP[1] + 100))
    cell.hint("NPC", npc)
    cell.hint("STDCELL", [(0, 0, cell.width, cell.height)])


def ports(cell, verticals):
    index = {name: number + 1 for number, (name, _) in enumerate(PORTS)}
    cell.label("CLK", "locali", 145, 1100, 315, 1270, index["CLK"], "input")
    x = gate_map()["d"][1]
    cell.label("D", "locali", x - 85, 1100, x + 85, 1270, index["D"], "input")
    # Q widens to the right to take the li1 column at x = 8.51 um
    x, bottom, top = verticals["Q"]
    cell.box("locali", x, bottom, Q_COLUMN + 85, top)
    cell.label("Q", "locali", Q_COLUMN - 85, 1100, Q_COLUMN + 85, 1270, index["Q"], "output")
    cell.label("VGND", "metal1", 145, -85, 315, 85, index["VGND"], "inout", "ground")
    cell.label("VPWR", "metal1", 145, 2635, 315, 2805, index["VPWR"], "inout", "power")
    cell.label("VNB", "pwell", 605, -85, 775, 85, index["VNB"], "inout", "ground")
    cell.label("VPB", "nwell", 605, 2635, 775, 2805, index["VPB"], "inout", "power")
    for net, (x, bottom, top) in verticals.items():
        if net != "Q":
            cell.label(net, "locali", x - 85, 1500, x + 85, 1580)


def build():
    cell = Cell(NAME, SITES)
    cell.rails()
    diffusion(cell)
    poly(cell)
    verticals = node_contacts(cell)
    split_gates(cell)
    inverter_gates(cell, verticals)
    metal_rows(cell, verticals)
    wells(cell)
    ports(cell, verticals)
    return cell


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUT.tcl")
    build().write(sys.argv[1])
