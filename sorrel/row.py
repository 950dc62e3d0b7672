# ======================================================================
# row.py  shared row template of the flip-flop and synchronisers
# ======================================================================
from dataclasses import dataclass

from sorrel.errors import SorrelError
from sorrel.layout import RAIL_LI1, SITE, Cell

# ----------------------------------------------------------------------
# Device sizes (nm), as in the schematics
# ----------------------------------------------------------------------
N_WIDTH_INPUT, P_WIDTH_INPUT = 420, 640        # clock and D inverters of one stage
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
POLY_CONTACT_ROW_WIDE = (1075, 1245)           # above n devices wider than 0.42 um
CLKP_ROW_LOW = 510                             # met1 rows: clkp low, clkn middle, clkp high
CLKN_MCON_LOW, CLKN_MCON_HIGH = 1325, 1355
CLKP_ROW_HIGH = 2210
FORWARD_ROW = 930                              # met1 rows for latch feedback wiring
SA_STUB = (425, 595)                           # sa in li1 under the slave feedback clock
FEEDBACK_ROW = 1725
CLKN_BUS = (1210, 1470)
CLKN_DROP = 2480                               # x where clkn leaves the feedback row
NWELL_BOTTOM = 1305
PIN_ROW = (1100, 1270)                         # li1 pins span the met1 track at 1.19 um
CLOCK_STRIP_TOP = 1650                         # CLK strip over the 0.85, 1.19 and 1.53 um tracks

# diffusion contacts: 0.04 um across the gate direction, 0.06 um along it
DIFFUSION_ENCLOSURE = (0.04, 0.06)
SUPPLY = {"VGND", "VPWR"}

# ----------------------------------------------------------------------
# Flop stage, at offset 0 as sosy_dfxmh_1 places it
# ----------------------------------------------------------------------
STAGE_GATES = [
    # name,                x,    n width,                 p width,                 p is hvt, n net, p net
    ("master_input",          2760, WIDTH_TRANSMISSION_GATE, WIDTH_TRANSMISSION_GATE, True,  "clkn", "clkp"),
    ("master_feedback_clock", 3450, WIDTH_TRANSMISSION_GATE, WIDTH_TRANSMISSION_GATE, False, "clkp", "clkn"),
    ("master_feedback_data",  4095, N_WIDTH_FEEDBACK,        P_WIDTH_FEEDBACK,        False, "mb",   "mb"),
    ("master_forward",        4575, N_WIDTH_FORWARD,         P_WIDTH_FORWARD,         False, "ma",   "ma"),
    ("slave_input",           5265, WIDTH_TRANSMISSION_GATE, WIDTH_TRANSMISSION_GATE, True,  "clkp", "clkn"),
    ("slave_feedback_clock",  5955, WIDTH_TRANSMISSION_GATE, WIDTH_TRANSMISSION_GATE, False, "clkn", "clkp"),
    ("slave_feedback_data",   6600, N_WIDTH_FEEDBACK,        P_WIDTH_FEEDBACK,        False, "sb",   "sb"),
    ("slave_forward",         7080, N_WIDTH_FORWARD,         P_WIDTH_FORWARD,         False, "sa",   "sa"),
]

# net, x, gates either side; None is a stack node with no contact
STAGE_NODES = [
    ("ma",   3105, "master_input",          "master_feedback_clock"),
    (None,   3770, "master_feedback_clock", "master_feedback_data"),
    ("VGND", 4335, "master_feedback_data",  "master_forward"),
    ("mb",   4920, "master_forward",        "slave_input"),
    ("sa",   5610, "slave_input",           "slave_feedback_clock"),
    (None,   6275, "slave_feedback_clock",  "slave_feedback_data"),
    ("VGND", 6840, "slave_feedback_data",   "slave_forward"),
    ("sb",   7425, "slave_forward",         None),
]

STAGE_INPUT = 2415        # x of the node that feeds a stage, at offset 0
STAGE_OUTPUT = 7425       # x of the stage's last node, sb
STACK_COLUMN = 6275       # slave feedback stack node, free of li1
CLKP_STRAP_BEFORE = 170   # a later stage's clkp strap, left of its input node
LATCH_NETS = ("ma", "mb", "sa", "sb")
SPLIT_GATES = ("master_input", "master_feedback_clock", "slave_input", "slave_feedback_clock")


@dataclass(frozen=True)
class Gate:
    name: str
    x: int
    n_width: int
    p_width: int
    high_threshold: bool
    n_net: str
    p_net: str
    kind: str         # split, clock_pin, clock_buffer, finger, data_pin, forward, feedback or output
    length: int = 150


@dataclass(frozen=True)
class Node:
    n_net: str        # None for a stack node with no contact
    p_net: str
    x: int
    left: str         # gate names either side, None at a row end
    right: str


@dataclass(frozen=True)
class Stage:
    """One flop stage placed at an x offset, with a suffix on its gate
    and latch net names."""
    offset: int
    suffix: str = ""

    def net(self, name):
        return name + self.suffix if name in LATCH_NETS else name

    def gate(self, name):
        return name + self.suffix

    @property
    def span(self):
        return self.offset + STAGE_INPUT, self.offset + STAGE_OUTPUT

    @property
    def strap(self):
        """x of the li1 strap that brings clkp down to a later stage's low row."""
        return self.offset + STAGE_INPUT - CLKP_STRAP_BEFORE


def supply_pair(net):
    return ("VGND", "VPWR") if net == "VGND" else (net, net)


# ----------------------------------------------------------------------
# Blocks along the row
# ----------------------------------------------------------------------
ONE_STAGE_CLOCK = ((N_WIDTH_INPUT, P_WIDTH_INPUT), (N_WIDTH_INPUT, P_WIDTH_INPUT))


# x of the data inverter at stage offset 0, and the site that a second
# finger of each clock driver adds before it
DATA_INVERTER = 2070
FINGER_SITES = {1: 0, 2: 1}


def clock_drivers(widths=ONE_STAGE_CLOCK, fingers=1, data_x=DATA_INVERTER, lengths=(150, 150)):
    """Clock inverter (CLK to clkn) and buffer (clkn to clkp), each with
    its (n, p) widths per finger and its gate length, sized for the
    stages that they drive."""
    (inverter_n, inverter_p), (buffer_n, buffer_p) = widths
    inverter_length, buffer_length = lengths
    supply = Node("VGND", "VPWR", data_x - 240, "clock_buffer" if fingers == 1 else "clock_buffer_b",
                  "data_inverter")
    if fingers == 1:
        gates = [Gate("clock_inverter", 495, inverter_n, inverter_p, True, "CLK", "CLK", "clock_pin", inverter_length),
                 Gate("clock_buffer", 1590, buffer_n, buffer_p, True, "clkn", "clkn", "clock_buffer", buffer_length)]
        nodes = [Node("VGND", "VPWR", 265, None, "clock_inverter"),
                 Node("clkn", "clkn", 725, "clock_inverter", None),
                 Node("clkp", "clkp", 1245, None, "clock_buffer"),
                 supply]
        return gates, nodes

    # Two fingers each: the outputs sit between their fingers and the
    # fingers are joined in poly under the output's li1.
    gates = [Gate("clock_inverter", 495, inverter_n, inverter_p, True, "CLK", "CLK", "clock_pin", inverter_length),
             Gate("clock_inverter_b", 955, inverter_n, inverter_p, True, "CLK", "CLK", "finger", inverter_length),
             Gate("clock_buffer", 1590, buffer_n, buffer_p, True, "clkn", "clkn", "clock_buffer", buffer_length),
             Gate("clock_buffer_b", 2050, buffer_n, buffer_p, True, "clkn", "clkn", "finger", buffer_length)]
    nodes = [Node("VGND", "VPWR", 265, None, "clock_inverter"),
             Node("clkn", "clkn", 725, "clock_inverter", "clock_inverter_b"),
             Node("VGND", "VPWR", 1270, "clock_inverter_b", "clock_buffer"),
             Node("clkp", "clkp", 1820, "clock_buffer", "clock_buffer_b"),
             supply]
    return gates, nodes


def data_input(stage):
    x = DATA_INVERTER + stage.offset
    gates = [Gate("data_inverter", x, N_WIDTH_INPUT, P_WIDTH_INPUT, True, "D", "D", "data_pin")]
    nodes = [Node("dn", "dn", stage.offset + STAGE_INPUT, "data_inverter", stage.gate("master_input"))]
    return gates, nodes


def flop_stage(stage, following):
    """Master and slave latch of one stage. following names the gate
    that the stage's sb node feeds in diffusion, or None."""
    gates = []
    for name, x, n_width, p_width, high_threshold, n_net, p_net in STAGE_GATES:
        kind = ("split" if name in SPLIT_GATES else "forward" if name.endswith("forward") else "feedback")
        gates.append(Gate(stage.gate(name), x + stage.offset, n_width, p_width, high_threshold,
                          stage.net(n_net), stage.net(p_net), kind))
    nodes = []
    for net, x, left, right in STAGE_NODES:
        n_net, p_net = supply_pair(stage.net(net)) if net else (None, None)
        right = right and stage.gate(right)
        if net == "sb":
            right = following
        nodes.append(Node(n_net, p_net, x + stage.offset, stage.gate(left), right))
    return gates, nodes


def output_inverter(stage):
    x = stage.offset
    gates = [Gate("output_inverter", 8175 + x, N_WIDTH_OUTPUT, P_WIDTH_OUTPUT, True,
                  stage.net("sb"), stage.net("sb"), "output")]
    nodes = [Node("VGND", "VPWR", 7945 + x, None, "output_inverter"),
             Node("Q", "Q", 8405 + x, "output_inverter", None)]
    return gates, nodes


# ----------------------------------------------------------------------
# Row
# ----------------------------------------------------------------------
class Row:
    """A single-height cell of clock drivers, a data inverter, flop
    stages in series and an output inverter."""

    # feedback data gate of each latch and the node that drives it
    FEEDBACK_WIRES = (("master_feedback_data", "mb"), ("slave_feedback_data", "sb"))

    def __init__(self, name, sites, stages, clock_widths=ONE_STAGE_CLOCK, ports=None, fingers=1,
                 clock_lengths=(150, 150), clock_strip_top=CLOCK_STRIP_TOP):
        self.name = name
        self.sites = sites
        self.stages = list(stages)
        self.ports = ports
        if fingers not in FINGER_SITES:
            raise SorrelError(f"{name}: clock drivers of {fingers} fingers are not drawn, only "
                              f"{' or '.join(map(str, FINGER_SITES))}")
        self.fingers = fingers
        self.clock_strip_top = clock_strip_top
        if not self.stages:
            raise SorrelError(f"{name}: a row needs at least one stage")
        self.check_stages()
        self.gates, self.nodes = [], []
        self.add(*clock_drivers(clock_widths, fingers, DATA_INVERTER + self.stages[0].offset, clock_lengths))
        self.add(*data_input(self.stages[0]))
        for stage, following in zip(self.stages, self.stages[1:] + [None]):
            self.add(*flop_stage(stage, following and following.gate("master_input")))
        self.add(*output_inverter(self.stages[-1]))
        self.q_column = self.stages[-1].offset + 8510
        self.check_nodes()
        if self.q_column + 230 > sites * SITE:
            raise SorrelError(f"{name}: Q at x = {self.q_column} nm needs more than {sites} sites")

    def add(self, gates, nodes):
        self.gates += gates
        self.nodes += nodes

    def check_stages(self):
        for number, stage in enumerate(self.stages, 1):
            if stage.offset % SITE:
                raise SorrelError(f"{self.name}: stage {number} at x = {stage.offset} nm is off the "
                                  f"{SITE} nm site grid")
        ordered = sorted(self.stages, key=lambda stage: stage.offset)
        if ordered != self.stages:
            raise SorrelError(f"{self.name}: stages are not in order along the row")
        suffixes = [stage.suffix for stage in self.stages]
        for suffix in suffixes:
            if suffixes.count(suffix) > 1:
                raise SorrelError(f"{self.name}: two stages share the suffix '{suffix}'")
        if self.stages[0].offset < 0:
            raise SorrelError(f"{self.name}: stage 1 at x = {self.stages[0].offset} nm overlaps the data inverter")
        lead = FINGER_SITES[self.fingers] * SITE
        if self.stages[0].offset < lead:
            raise SorrelError(f"{self.name}: stage 1 at x = {self.stages[0].offset} nm overlaps clock drivers of "
                              f"{self.fingers} fingers, which need it at x = {lead} nm or more")
        for number, (first, second) in enumerate(zip(self.stages, self.stages[1:]), 2):
            if second.strap - 85 - 170 < first.span[1] + 85:
                raise SorrelError(f"{self.name}: stage {number} at x = {second.offset} nm overlaps "
                                  f"stage {number - 1} at x = {first.offset} nm")

    def check_nodes(self):
        names = {gate.name for gate in self.gates}
        for node in self.nodes:
            for side in (node.left, node.right):
                if side is not None and side not in names:
                    raise SorrelError(f"{self.name}: node at x = {node.x} nm names no gate {side}")

    def gate(self, name):
        return next(gate for gate in self.gates if gate.name == name)

    # ------------------------------------------------------------------
    # Vertical extents
    # ------------------------------------------------------------------
    @staticmethod
    def span(gate, row):
        """Diffusion y range of one device. Low-threshold pfets stop 0.18 um
        short of the hvtp strip that runs along the top of every row."""
        if row == "n":
            return DIFFUSION_N_BOTTOM, DIFFUSION_N_BOTTOM + gate.n_width
        top = DIFFUSION_P_TOP if gate.high_threshold else DIFFUSION_P_TOP_LOW_THRESHOLD
        return top - gate.p_width, top

    def p_contact_row(self, gate):
        p_bottom = self.span(gate, "p")[0]
        return p_bottom - POLY_CONTACT_TO_PDIFF - 170, p_bottom - POLY_CONTACT_TO_PDIFF

    def common(self, sides, row):
        spans = [self.span(gate, row) for gate in sides]
        return max(y0 for y0, _ in spans), min(y1 for _, y1 in spans)

    def sides(self, node):
        return [self.gate(name) for name in (node.left, node.right) if name]

    @staticmethod
    def input_contact_row(gate):
        return POLY_CONTACT_ROW_N if gate.n_width <= N_WIDTH_INPUT else POLY_CONTACT_ROW_WIDE

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------
    def build(self):
        cell = Cell(self.name, self.sites)
        cell.rails()
        self.diffusion(cell)
        self.poly(cell)
        verticals = self.node_contacts(cell)
        self.split_gates(cell)
        self.inverter_gates(cell, verticals)
        self.metal_rows(cell, verticals)
        self.wells(cell)
        self.labels(cell, verticals)
        return cell

    def diffusion(self, cell):
        for node in self.nodes:
            sides = self.sides(node)
            for row in ("n", "p"):
                layer = "ndiff" if row == "n" else "pdiff"
                y0, y1 = self.common(sides, row)
                if node.n_net is None:
                    cell.box(layer, sides[0].x, y0, sides[1].x, y1)
                else:
                    cell.box(layer, node.x - 125, y0, node.x + 125, y1)
                for gate in sides:
                    gate_bottom, gate_top = self.span(gate, row)
                    half = gate.length // 2
                    # at least 0.25 um of diffusion beyond every gate (poly.7)
                    if node.x > gate.x:
                        x0, x1 = gate.x, max(node.x, gate.x + half + 250)
                    else:
                        x0, x1 = min(node.x, gate.x - half - 250), gate.x
                    cell.box(layer, x0, gate_bottom, x1, gate_top)

    def poly(self, cell):
        for gate in self.gates:
            x = gate.x
            n_bottom, n_top = self.span(gate, "n")
            p_bottom, p_top = self.span(gate, "p")
            half = gate.length // 2
            cell.box("nfet", x - half, n_bottom, x + half, n_top)
            cell.box("pfethvt" if gate.high_threshold else "pfet", x - half, p_bottom, x + half, p_top)
            cell.box("poly", x - half, n_bottom - POLY_ENDCAP, x + half, n_bottom)
            cell.box("poly", x - half, p_top, x + half, p_top + POLY_ENDCAP)
            if gate.kind == "finger":
                partner = self.gate(gate.name[:-len("_b")])
                cell.box("poly", partner.x - half, POLY_CONTACT_ROW_N[0], x + half, POLY_CONTACT_ROW_N[1])
            if gate.n_net == gate.p_net:
                cell.box("poly", x - half, n_top, x + half, p_bottom)
            else:
                cell.box("poly", x - half, n_top, x + half, POLY_CONTACT_ROW_N[0])
                cell.box("poly", x - half, self.p_contact_row(gate)[1], x + half, p_bottom)

    def node_contacts(self, cell):
        """Diffusion contacts and their li1: stubs to the rails, verticals for signals."""
        verticals = {}
        for node in self.nodes:
            if node.n_net is None:
                continue
            x = node.x
            sides = self.sides(node)
            n_bottom, n_top = self.common(sides, "n")
            p_bottom, p_top = self.common(sides, "p")
            if node.n_net in SUPPLY:
                # one cut at the rail side keeps the band free for gate wiring
                cuts = cell.cuts("ndiffc", x - 125, n_bottom, x + 125, n_bottom + 290, DIFFUSION_ENCLOSURE)
                cell.box("locali", x - 165, -RAIL_LI1, x + 165, max(cut[3] for cut in cuts))
                cuts = cell.cuts("pdiffc", x - 125, p_top - 290, x + 125, p_top, DIFFUSION_ENCLOSURE)
                cell.box("locali", x - 165, min(cut[1] for cut in cuts), x + 165, cell.height + RAIL_LI1)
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
            verticals[node.n_net] = (x, bottom, top)
        return verticals

    # ------------------------------------------------------------------
    # Gate contacts and wiring
    # ------------------------------------------------------------------
    @staticmethod
    def mcon(cell, x, y):
        cell.box("viali", x - 85, y - 85, x + 85, y + 85)

    @staticmethod
    def met1_pad(cell, x, y):
        cell.box("metal1", x - 145, y - 115, x + 145, y + 115)

    @staticmethod
    def poly_contact(cell, x, row, wide_x):
        """Poly pad and cut at (x, row); li1 enclosure taken along y."""
        y0, y1 = row
        if wide_x:
            cell.box("poly", x - 165, y0 - 50, x + 165, y1 + 50)
        else:
            cell.box("poly", x - 135, y0 - 80, x + 135, y1 + 80)
        cell.box("polycont", x - 85, y0, x + 85, y1)
        cell.box("locali", x - 85, y0 - 80, x + 85, y1 + 80)

    def split_gates(self, cell):
        # pattern A: n piece up to the clkn row, p piece up to the clkp row above
        # pattern B: n piece down to the clkp row below, p piece down to clkn
        # The poly contact of a low-threshold p device sits lower and leaves no li1
        # room for pattern A's n piece to rise to clkn. That n piece takes clkn from
        # a met1 tab over its own contact instead.
        for gate in self.gates:
            if gate.kind != "split":
                continue
            x = gate.x
            p_row = self.p_contact_row(gate)
            self.poly_contact(cell, x, POLY_CONTACT_ROW_N, True)
            self.poly_contact(cell, x, p_row, True)
            if gate.n_net == "clkn" and gate.high_threshold:
                cell.box("locali", x - 85, POLY_CONTACT_ROW_N[0] - 80, x + 85, CLKN_MCON_LOW + 85)
                self.mcon(cell, x, CLKN_MCON_LOW)
            elif gate.n_net == "clkn":
                y = sum(POLY_CONTACT_ROW_N) // 2
                self.mcon(cell, x, y)
                cell.box("metal1", x - 145, y - 115, x + 145, CLKN_BUS[0])
            else:
                cell.box("locali", x - 85, CLKP_ROW_LOW - 85, x + 85, POLY_CONTACT_ROW_N[1] + 80)
                self.mcon(cell, x, CLKP_ROW_LOW)
                self.met1_pad(cell, x, CLKP_ROW_LOW)
            if gate.p_net == "clkp":
                cell.box("locali", x - 85, p_row[0] - 80, x + 85, CLKP_ROW_HIGH + 85)
                self.mcon(cell, x, CLKP_ROW_HIGH)
                self.met1_pad(cell, x, CLKP_ROW_HIGH)
            else:
                cell.box("locali", x - 85, CLKN_MCON_HIGH - 85, x + 85, p_row[1] + 80)
                self.mcon(cell, x, CLKN_MCON_HIGH)

    def inverter_gates(self, cell, verticals):
        for gate in self.gates:
            x = gate.x
            if gate.kind == "clock_pin":
                # Pad toward the supply, strip on the x = 0.23 um column. The
                # strip reaches down to the 0.85 um track above a wide nfet too,
                # so that CLK keeps its tracks up to clock_strip_top.
                row = self.input_contact_row(gate)
                self.poly_contact(cell, x - 115, row, False)
                cell.box("locali", 145, POLY_CONTACT_ROW_N[0] - 80, 315, self.clock_strip_top)
            elif gate.kind == "clock_buffer":
                # input from the clkn feedback-row run; with two fingers
                # clkp sits right of the gate, so the pad moves to the supply
                row = self.input_contact_row(gate)
                if self.fingers > 1:
                    x -= 115
                self.poly_contact(cell, x, row, False)
                cell.box("locali", x - 85, row[0] - 80, x + 85, FEEDBACK_ROW + 85)
                self.mcon(cell, x, FEEDBACK_ROW)
            elif gate.kind == "data_pin":
                self.poly_contact(cell, x, POLY_CONTACT_ROW_N, False)
                cell.box("locali", x - 85, POLY_CONTACT_ROW_N[0] - 80, x + 85, 1735)
            elif gate.kind in ("forward", "feedback"):
                # forward gates from the forward row, feedback gates from the feedback row
                row_y = FORWARD_ROW if gate.kind == "forward" else FEEDBACK_ROW
                self.poly_contact(cell, x, POLY_CONTACT_ROW_LOOP, False)
                y0 = min(POLY_CONTACT_ROW_LOOP[0] - 80, row_y - 85)
                y1 = max(POLY_CONTACT_ROW_LOOP[1] + 80, row_y + 85)
                cell.box("locali", x - 85, y0, x + 85, y1)
                self.mcon(cell, x, row_y)
            elif gate.kind == "output":
                # pad toward the supply, joined to sb in li1
                self.poly_contact(cell, x - 115, POLY_CONTACT_ROW_WIDE, False)
                sb_x = verticals[gate.n_net][0]
                cell.box("locali", sb_x, POLY_CONTACT_ROW_WIDE[0], x - 115, POLY_CONTACT_ROW_WIDE[1])

    def metal_rows(self, cell, verticals):
        clkn_x = verticals["clkn"][0]
        clkp_x = verticals["clkp"][0]
        last = self.stages[-1]

        # clkn: feedback row from the clock inverter over the D pin, then down
        # to the middle row, which leaves D two met1 tracks open to the west
        drop = CLKN_DROP + self.gate("data_inverter").x - DATA_INVERTER
        self.mcon(cell, clkn_x, FEEDBACK_ROW)
        cell.box("metal1", clkn_x - 145, FEEDBACK_ROW - 115, drop, FEEDBACK_ROW + 115)
        cell.box("metal1", drop - 140, CLKN_BUS[0], drop, FEEDBACK_ROW + 115)
        cell.box("metal1", drop - 140, CLKN_BUS[0],
                 self.gate(last.gate("slave_feedback_clock")).x + 145, CLKN_BUS[1])

        # clkp: high row along the cell, low row along each stage
        for y in (CLKP_ROW_LOW, CLKP_ROW_HIGH):
            self.mcon(cell, clkp_x, y)
            self.met1_pad(cell, clkp_x, y)
        cell.box("metal1", clkp_x, CLKP_ROW_HIGH - 70, self.gate(last.gate("slave_feedback_clock")).x,
                 CLKP_ROW_HIGH + 70)
        start = clkp_x
        for number, stage in enumerate(self.stages):
            if number:
                # The slave's sa stub closes the low row behind each stage, so a
                # later stage takes clkp down from the high row in li1.
                start = stage.strap
                cell.box("locali", start - 85, CLKP_ROW_LOW - 85, start + 85, CLKP_ROW_HIGH + 85)
                for y in (CLKP_ROW_LOW, CLKP_ROW_HIGH):
                    self.mcon(cell, start, y)
                    self.met1_pad(cell, start, y)
            cell.box("metal1", start, CLKP_ROW_LOW - 70, self.gate(stage.gate("slave_input")).x, CLKP_ROW_LOW + 70)

        for stage in self.stages:
            self.latch_rows(cell, verticals, stage)

    def latch_rows(self, cell, verticals, stage):
        def gate_x(name):
            return self.gate(stage.gate(name)).x

        # forward row: latch node to forward gate
        x0, x1 = verticals[stage.net("ma")][0], gate_x("master_forward")
        self.mcon(cell, x0, FORWARD_ROW)
        cell.box("metal1", x0 - 145, FORWARD_ROW - 115, x1 + 145, FORWARD_ROW + 115)

        # sa: in li1 under the clkn tab, up to the forward row at the stack node
        x0, x1 = verticals[stage.net("sa")][0], STACK_COLUMN + stage.offset
        cell.box("locali", x0 - 85, SA_STUB[0], x1 + 85, SA_STUB[1])
        y = sum(SA_STUB) // 2
        self.mcon(cell, x1, y)
        self.met1_pad(cell, x1, y)
        tab_right = gate_x("slave_feedback_clock") + 145
        cell.box("metal1", tab_right + 140, y, x1 + 145, FORWARD_ROW)
        cell.box("metal1", tab_right + 140, FORWARD_ROW - 115, gate_x("slave_forward") + 145, FORWARD_ROW + 115)

        # feedback row: forward output to feedback gate
        for gate, node in self.FEEDBACK_WIRES:
            node_x = verticals[stage.net(node)][0]
            x0, x1 = sorted((gate_x(gate), node_x))
            self.mcon(cell, node_x, FEEDBACK_ROW)
            cell.box("metal1", x0 - 145, FEEDBACK_ROW - 115, x1 + 145, FEEDBACK_ROW + 115)

    # ------------------------------------------------------------------
    # Wells, markers and labels
    # ------------------------------------------------------------------
    def wells(self, cell):
        cell.box("nwell", -190, NWELL_BOTTOM, cell.width + 190, 2910)
        cell.box("pwell", 605, -85, 775, 85)
        cell.hint("NSDM", [(0, -190, cell.width, 1015)])
        cell.hint("PSDM", [(0, 1355, cell.width, 2910)])

        # hvtp everywhere but around the loop pfets, closed by a strip on top
        edge = 75 + 180
        hvt_after = [gate.x for gate in self.gates if gate.kind in ("split", "output") and gate.high_threshold]
        holes = []
        for stage in self.stages:
            for name in ("master_input", "slave_input"):
                x = self.gate(stage.gate(name)).x
                following = min(value for value in hvt_after if value > x)
                holes.append((x + edge, following - edge))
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
        for gate in self.gates:
            if gate.kind == "split":
                npc.append((gate.x - 185, 975, gate.x + 185, self.p_contact_row(gate)[1] + 100))
        cell.hint("NPC", npc)
        cell.hint("STDCELL", [(0, 0, cell.width, cell.height)])

    def labels(self, cell, verticals):
        index = {name: number + 1 for number, (name, _) in enumerate(self.ports)}
        cell.label("CLK", "locali", 145, PIN_ROW[0], 315, PIN_ROW[1], index["CLK"], "input")
        x = self.gate("data_inverter").x
        cell.label("D", "locali", x - 85, PIN_ROW[0], x + 85, PIN_ROW[1], index["D"], "input")
        # Q widens to the right to take the next li1 column
        x, bottom, top = verticals["Q"]
        cell.box("locali", x, bottom, self.q_column + 85, top)
        cell.label("Q", "locali", self.q_column - 85, PIN_ROW[0], self.q_column + 85, PIN_ROW[1],
                   index["Q"], "output")
        cell.label("VGND", "metal1", 145, -85, 315, 85, index["VGND"], "inout", "ground")
        cell.label("VPWR", "metal1", 145, 2635, 315, 2805, index["VPWR"], "inout", "power")
        cell.label("VNB", "pwell", 605, -85, 775, 85, index["VNB"], "inout", "ground")
        cell.label("VPB", "nwell", 605, 2635, 775, 2805, index["VPB"], "inout", "power")
        for net, (x, bottom, top) in verticals.items():
            if net != "Q":
                cell.label(net, "locali", x - 85, 1500, x + 85, 1580)


PORTS = [("CLK", "input"), ("D", "input"), ("VGND", "inout"), ("VNB", "inout"),
         ("VPB", "inout"), ("VPWR", "inout"), ("Q", "output")]


def cell(name, sites, stages, clock_widths=ONE_STAGE_CLOCK, fingers=1, clock_lengths=(150, 150),
         clock_strip_top=CLOCK_STRIP_TOP):
    """The drawn cell of a row of flop stages."""
    return Row(name, sites, stages, clock_widths, PORTS, fingers, clock_lengths, clock_strip_top).build()
