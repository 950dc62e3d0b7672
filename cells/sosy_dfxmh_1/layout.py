# ======================================================================
# layout.py  sosy_dfxmh_1 layout generator (Magic Tcl)
# ======================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sorrel.layout import RAIL_LI1, Cell, main  # noqa: E402

NAME = "sosy_dfxmh_1"
SITES = 19

# ----------------------------------------------------------------------
# Device sizes (nm), as in the schematic
# ----------------------------------------------------------------------
N_WIDTH_INPUT, P_WIDTH_INPUT = 420, 640        # clock and D inverters
WIDTH_TRANSMISSION_GATE = 420                  # transmission gates and feedback clock devices
N_WIDTH_FORWARD, P_WIDTH_FORWARD = 640, 840    # loop, forward inverter
N_WIDTH_FEEDBACK, P_WIDTH_FEEDBACK = 640, 840  # loop, feedback data devices
N_WIDTH_OUTPUT, P_WIDTH_OUTPUT = 650, 1000

# ----------------------------------------------------------------------
# Vertical plan (nm)
# ----------------------------------------------------------------------
DIFFUSION_N_BOTTOM = 235
DIFFUSION_P_TOP = 2485
DIFFUSION_P_TOP_LOW_THRESHOLD = 2350
HVTP_STRIP_BOTTOM = 2530                       # hvtp strip along the top edge, to 2.91 um
POLY_ENDCAP = 130
POLY_CONTACT_ROW_N = (845, 1015)               # above narrow n devices
POLY_CONTACT_TO_PDIFF = 235                    # licon.9 with psdm.5a, under narrow p devices
POLY_CONTACT_ROW_LOOP = (1070, 1240)
POLY_CONTACT_ROW_OUTPUT = (1075, 1245)
CLKP_ROW_LOW = 510                             # met1 rows: clkp low, clkn middle, clkp high
CLKN_MCON_LOW, CLKN_MCON_HIGH = 1325, 1355
CLKP_ROW_HIGH = 2210
FORWARD_ROW = 930                              # met1 rows for latch feedback wiring
SA_STUB = (425, 595)                           # sa in li1 under the slave feedback clock
FEEDBACK_ROW = 1725
CLKN_BUS = (1210, 1470)
NWELL_BOTTOM = 1305

# ----------------------------------------------------------------------
# Placement along x (nm): gates and diffusion nodes
# ----------------------------------------------------------------------
# gate: name, x, n width, p width, p is hvt, n net, p net (split gates)
GATES = [
    ("clock_inverter",        495,  N_WIDTH_INPUT,           P_WIDTH_INPUT,           True,  "CLK",  "CLK"),
    ("clock_buffer",          1590, N_WIDTH_INPUT,           P_WIDTH_INPUT,           True,  "clkn", "clkn"),
    ("data_inverter",         2070, N_WIDTH_INPUT,           P_WIDTH_INPUT,           True,  "D",    "D"),
    ("master_input",          2760, WIDTH_TRANSMISSION_GATE, WIDTH_TRANSMISSION_GATE, True,  "clkn", "clkp"),
    ("master_feedback_clock", 3450, WIDTH_TRANSMISSION_GATE, WIDTH_TRANSMISSION_GATE, False, "clkp", "clkn"),
    ("master_feedback_data",  4095, N_WIDTH_FEEDBACK,        P_WIDTH_FEEDBACK,        False, "mb",   "mb"),
    ("master_forward",        4575, N_WIDTH_FORWARD,         P_WIDTH_FORWARD,         False, "ma",   "ma"),
    ("slave_input",           5265, WIDTH_TRANSMISSION_GATE, WIDTH_TRANSMISSION_GATE, True,  "clkp", "clkn"),
    ("slave_feedback_clock",  5955, WIDTH_TRANSMISSION_GATE, WIDTH_TRANSMISSION_GATE, False, "clkn", "clkp"),
    ("slave_feedback_data",   6600, N_WIDTH_FEEDBACK,        P_WIDTH_FEEDBACK,        False, "sb",   "sb"),
    ("slave_forward",         7080, N_WIDTH_FORWARD,         P_WIDTH_FORWARD,         False, "sa",   "sa"),
    ("output_inverter",       8175, N_WIDTH_OUTPUT,          P_WIDTH_OUTPUT,          True,  "sb",   "sb"),
]

# node: net of n side, net of p side, x, gates either side; None is a
# stack node with no contact
NODES = [
    ("VGND", "VPWR", 265,  None,                    "clock_inverter"),
    ("clkn", "clkn", 725,  "clock_inverter",        None),
    ("clkp", "clkp", 1245, None,                    "clock_buffer"),
    ("VGND", "VPWR", 1830, "clock_buffer",          "data_inverter"),
    ("dn",   "dn",   2415, "data_inverter",         "master_input"),
    ("ma",   "ma",   3105, "master_input",          "master_feedback_clock"),
    (None,   None,   3770, "master_feedback_clock", "master_feedback_data"),
    ("VGND", "VPWR", 4335, "master_feedback_data",  "master_forward"),
    ("mb",   "mb",   4920, "master_forward",        "slave_input"),
    ("sa",   "sa",   5610, "slave_input",           "slave_feedback_clock"),
    (None,   None,   6275, "slave_feedback_clock",  "slave_feedback_data"),
    ("VGND", "VPWR", 6840, "slave_feedback_data",   "slave_forward"),
    ("sb",   "sb",   7425, "slave_forward",         None),
    ("VGND", "VPWR", 7945, None,                    "output_inverter"),
    ("Q",    "Q",    8405, "output_inverter",       None),
]

SPLIT_GATES = ("master_input", "master_feedback_clock", "slave_input", "slave_feedback_clock")
STACK_COLUMN = 6275                            # slave feedback stack node, free of li1
SUPPLY = {"VGND", "VPWR"}
Q_COLUMN = 8510

# diffusion contacts: 0.04 um across the gate direction, 0.06 um along it
DIFFUSION_ENCLOSURE = (0.04, 0.06)
PORTS = [("CLK", "input"), ("D", "input"), ("VGND", "inout"), ("VNB", "inout"),
         ("VPB", "inout"), ("VPWR", "inout"), ("Q", "output")]


def gate_map():
    return {gate[0]: gate for gate in GATES}


def span(gate, row):
    """Diffusion y range of one device. Low-threshold pfets stop 0.18 um short
    of the hvtp strip that runs along the top of every row."""
    if row == "n":
        return DIFFUSION_N_BOTTOM, DIFFUSION_N_BOTTOM + gate[2]
    top = DIFFUSION_P_TOP if gate[4] else DIFFUSION_P_TOP_LOW_THRESHOLD
    return top - gate[3], top


def p_contact_row(gate):
    p_bottom = span(gate, "p")[0]
    return p_bottom - POLY_CONTACT_TO_PDIFF - 170, p_bottom - POLY_CONTACT_TO_PDIFF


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
                gate_bottom, gate_top = span(gate, row)
                # at least 0.25 um of diffusion beyond every gate (poly.7)
                if x > gate[1]:
                    x0, x1 = gate[1], max(x, gate[1] + 75 + 250)
                else:
                    x0, x1 = min(x, gate[1] - 75 - 250), gate[1]
                cell.box(layer, x0, gate_bottom, x1, gate_top)


def poly(cell):
    for gate in GATES:
        name, x, n_width, p_width, high_threshold, n_net, p_net = gate
        n_bottom, n_top = span(gate, "n")
        p_bottom, p_top = span(gate, "p")
        cell.box("nfet", x - 75, n_bottom, x + 75, n_top)
        cell.box("pfethvt" if high_threshold else "pfet", x - 75, p_bottom, x + 75, p_top)
        cell.box("poly", x - 75, n_bottom - POLY_ENDCAP, x + 75, n_bottom)
        cell.box("poly", x - 75, p_top, x + 75, p_top + POLY_ENDCAP)
        if n_net == p_net:
            cell.box("poly", x - 75, n_top, x + 75, p_bottom)
        else:
            cell.box("poly", x - 75, n_top, x + 75, POLY_CONTACT_ROW_N[0])
            cell.box("poly", x - 75, p_contact_row(gate)[1], x + 75, p_bottom)


def node_contacts(cell):
    """Diffusion contacts and their li1: stubs to the rails, verticals for signals."""
    gates = gate_map()
    verticals = {}
    for n_net, p_net, x, left, right in NODES:
        if n_net is None:
            continue
        sides = [gates[name] for name in (left, right) if name]
        n_bottom, n_top = common(sides, "n")
        p_bottom, p_top = common(sides, "p")
        if n_net in SUPPLY:
            # one cut at the rail side keeps the band free for gate wiring
            cuts = cell.cuts("ndiffc", x - 125, n_bottom, x + 125, n_bottom + 290,
                             DIFFUSION_ENCLOSURE)
            cell.box("locali", x - 165, -RAIL_LI1, x + 165, max(cut[3] for cut in cuts))
            cuts = cell.cuts("pdiffc", x - 125, p_top - 290, x + 125, p_top,
                             DIFFUSION_ENCLOSURE)
            cell.box("locali", x - 165, min(cut[1] for cut in cuts), x + 165,
                     cell.height + RAIL_LI1)
            continue
        # verticals keep 0.17 um of li1 space to the rails
        n_cuts = cell.cuts("ndiffc", x - 125, max(n_bottom, DIFFUSION_N_BOTTOM + 40), x + 125,
                           n_top, DIFFUSION_ENCLOSURE)
        if p_top - p_bottom >= 290:
            p_cuts = cell.cuts("pdiffc", x - 125, p_bottom, x + 125,
                               min(p_top, DIFFUSION_P_TOP - 40), DIFFUSION_ENCLOSURE)
        else:
            # where a low-threshold pfet meets a transmission gate the two
            # diffusions overlap by 0.285 um: the 0.06 um side runs along x
            p_cuts = cell.cuts("pdiffc", x - 145, p_bottom, x + 145, p_top, (0.06, 0.04))
        bottom = min(cut[1] for cut in n_cuts) - 80
        top = max(cut[3] for cut in p_cuts) + 80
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
    # The poly contact of a low-threshold p device sits lower and leaves no li1
    # room for pattern A's n piece to rise to clkn. That n piece takes clkn from
    # a met1 tab over its own contact instead.
    gates = gate_map()
    for name in SPLIT_GATES:
        gate = gates[name]
        _, x, _, _, high_threshold, n_net, p_net = gate
        p_row = p_contact_row(gate)
        poly_contact(cell, x, POLY_CONTACT_ROW_N, True)
        poly_contact(cell, x, p_row, True)
        if n_net == "clkn" and high_threshold:
            cell.box("locali", x - 85, POLY_CONTACT_ROW_N[0] - 80, x + 85, CLKN_MCON_LOW + 85)
            mcon(cell, x, CLKN_MCON_LOW)
        elif n_net == "clkn":
            y = sum(POLY_CONTACT_ROW_N) // 2
            mcon(cell, x, y)
            cell.box("metal1", x - 145, y - 115, x + 145, CLKN_BUS[0])
        else:
            cell.box("locali", x - 85, CLKP_ROW_LOW - 85, x + 85, POLY_CONTACT_ROW_N[1] + 80)
            mcon(cell, x, CLKP_ROW_LOW)
            met1_pad(cell, x, CLKP_ROW_LOW)
        if p_net == "clkp":
            cell.box("locali", x - 85, p_row[0] - 80, x + 85, CLKP_ROW_HIGH + 85)
            mcon(cell, x, CLKP_ROW_HIGH)
            met1_pad(cell, x, CLKP_ROW_HIGH)
        else:
            cell.box("locali", x - 85, CLKN_MCON_HIGH - 85, x + 85, p_row[1] + 80)
            mcon(cell, x, CLKN_MCON_HIGH)


def inverter_gates(cell, verticals):
    gates = gate_map()

    # CLK pin: pad toward the supply, strip on the x = 0.23 um column
    x = gates["clock_inverter"][1]
    poly_contact(cell, x - 115, POLY_CONTACT_ROW_N, False)
    cell.box("locali", 145, POLY_CONTACT_ROW_N[0] - 80, 315, 1650)

    # clock buffer input from the clkn feedback-row run
    x = gates["clock_buffer"][1]
    poly_contact(cell, x, POLY_CONTACT_ROW_N, False)
    cell.box("locali", x - 85, POLY_CONTACT_ROW_N[0] - 80, x + 85, FEEDBACK_ROW + 85)
    mcon(cell, x, FEEDBACK_ROW)

    # D pin strip
    x = gates["data_inverter"][1]
    poly_contact(cell, x, POLY_CONTACT_ROW_N, False)
    cell.box("locali", x - 85, POLY_CONTACT_ROW_N[0] - 80, x + 85, 1735)

    # loop inverters: forward gates from the forward row, feedback gates
    # from the feedback row
    for name, row_y in (("master_forward", FORWARD_ROW), ("slave_forward", FORWARD_ROW),
                        ("master_feedback_data", FEEDBACK_ROW),
                        ("slave_feedback_data", FEEDBACK_ROW)):
        x = gates[name][1]
        poly_contact(cell, x, POLY_CONTACT_ROW_LOOP, False)
        y0 = min(POLY_CONTACT_ROW_LOOP[0] - 80, row_y - 85)
        y1 = max(POLY_CONTACT_ROW_LOOP[1] + 80, row_y + 85)
        cell.box("locali", x - 85, y0, x + 85, y1)
        mcon(cell, x, row_y)

    # output inverter: pad toward the supply, joined to sb in li1
    x = gates["output_inverter"][1]
    poly_contact(cell, x - 115, POLY_CONTACT_ROW_OUTPUT, False)
    sb_x = verticals["sb"][0]
    cell.box("locali", sb_x, POLY_CONTACT_ROW_OUTPUT[0], x - 115, POLY_CONTACT_ROW_OUTPUT[1])


def metal_rows(cell, verticals):
    gates = gate_map()
    clkn_x = verticals["clkn"][0]
    clkp_x = verticals["clkp"][0]

    # clkn: feedback row from the clock inverter over the D pin, then down
    # to the middle row, which leaves D two met1 tracks open to the west
    mcon(cell, clkn_x, FEEDBACK_ROW)
    drop = 2480
    cell.box("metal1", clkn_x - 145, FEEDBACK_ROW - 115, drop, FEEDBACK_ROW + 115)
    cell.box("metal1", drop - 140, CLKN_BUS[0], drop, FEEDBACK_ROW + 115)
    cell.box("metal1", drop - 140, CLKN_BUS[0], gates["slave_feedback_clock"][1] + 145,
             CLKN_BUS[1])

    # clkp: low and high rows
    for y in (CLKP_ROW_LOW, CLKP_ROW_HIGH):
        mcon(cell, clkp_x, y)
        met1_pad(cell, clkp_x, y)
    cell.box("metal1", clkp_x, CLKP_ROW_LOW - 70, gates["slave_input"][1], CLKP_ROW_LOW + 70)
    cell.box("metal1", clkp_x, CLKP_ROW_HIGH - 70, gates["slave_feedback_clock"][1],
             CLKP_ROW_HIGH + 70)

    # forward row: latch node to forward gate
    x0, x1 = verticals["ma"][0], gates["master_forward"][1]
    mcon(cell, x0, FORWARD_ROW)
    cell.box("metal1", x0 - 145, FORWARD_ROW - 115, x1 + 145, FORWARD_ROW + 115)

    # sa: in li1 under the clkn tab, up to the forward row at the stack node
    x0, x1 = verticals["sa"][0], STACK_COLUMN
    cell.box("locali", x0 - 85, SA_STUB[0], x1 + 85, SA_STUB[1])
    y = sum(SA_STUB) // 2
    mcon(cell, x1, y)
    met1_pad(cell, x1, y)
    tab_right = gates["slave_feedback_clock"][1] + 145
    cell.box("metal1", tab_right + 140, y, x1 + 145, FORWARD_ROW)
    cell.box("metal1", tab_right + 140, FORWARD_ROW - 115, gates["slave_forward"][1] + 145,
             FORWARD_ROW + 115)

    # feedback row: forward output to feedback gate
    for gate, node in (("master_feedback_data", "mb"), ("slave_feedback_data", "sb")):
        x0, x1 = gates[gate][1], verticals[node][0]
        mcon(cell, x1, FEEDBACK_ROW)
        cell.box("metal1", x0 - 145, FEEDBACK_ROW - 115, x1 + 145, FEEDBACK_ROW + 115)


# ----------------------------------------------------------------------
# Wells, markers and ports
# ----------------------------------------------------------------------
def wells(cell):
    cell.box("nwell", -190, NWELL_BOTTOM, cell.width + 190, 2910)
    cell.box("pwell", 605, -85, 775, 85)
    cell.hint("NSDM", [(0, -190, cell.width, 1015)])
    cell.hint("PSDM", [(0, 1355, cell.width, 2910)])
    gates = gate_map()

    # hvtp everywhere but around the loop pfets, closed by a strip on top
    edge = 75 + 180
    holes = [(gates["master_input"][1] + edge, gates["slave_input"][1] - edge),
             (gates["slave_input"][1] + edge, gates["output_inverter"][1] - edge)]
    spans, start = [], 0
    for x0, x1 in holes:
        spans.append((start, 1250, x0, 2910))
        start = x1
    spans.append((start, 1250, cell.width, 2910))
    spans.append((0, HVTP_STRIP_BOTTOM, cell.width, 2910))
    cell.hint("HVTP", spans)

    # npc as the kit's cells draw it, a band across the row, so that it
    # merges with a neighbour's; split gates add their upper pads
    npc = [(0, 975, cell.width, 1345)]
    for name in SPLIT_GATES:
        x = gates[name][1]
        npc.append((x - 185, 975, x + 185, p_contact_row(gates[name])[1] + 100))
    cell.hint("NPC", npc)
    cell.hint("STDCELL", [(0, 0, cell.width, cell.height)])


def ports(cell, verticals):
    index = {name: number + 1 for number, (name, _) in enumerate(PORTS)}
    cell.label("CLK", "locali", 145, 1100, 315, 1270, index["CLK"], "input")
    x = gate_map()["data_inverter"][1]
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
    main(build)
