# ======================================================================
# char.py  cell characterisation into Liberty by ngspice
# ======================================================================
import itertools
import json
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sorrel import corners as corner_table
from sorrel import lef, liberty, measure, paths, spice, subckt, tools
from sorrel.errors import SorrelError

MODELS = "libs.tech/combined/sky130.lib.spice"

# KLU solves the netlists with wire resistance 1.3 to 1.7 times as fast
# as ngspice's default solver, with the same figures to five digits
OPTIONS = ".options noinit klu"

NS, PF, PJ = 1e-9, 1e-12, 1e-12
STEP = 10e-12            # largest step of every transient
RAMP_SHARE = 0.6         # 20% to 80% of a straight ramp
DATA_SLEW = 0.1224745    # ns, slew of D where D is not an index
CONSTRAINT_LOAD = 0.0005  # pF on Q in constraint and pulse runs
PUSH_OUT = 1.10          # a captured edge may be 10% slower than settled
SETTLED = 0.01           # share of the supply that counts as a rail
TOLERANCE = 0.05e-12     # s, final bracket of every bisection
WIDENINGS = 10           # fourfold widenings of a bracket before giving up
WIDE = {"setup": (-1.5 * NS, 2.5 * NS), "hold": (-1.5 * NS, 2.5 * NS), "pulse": (0.0, 3.0 * NS)}


@dataclass(frozen=True)
class Stages:
    """Nets of a flip-flop or synchroniser that the benches preset and
    judge: the first stage's output, and the true and complement node of
    each stage's master and slave latch."""
    first: str
    pairs: tuple
    first_inverted: bool = False

    @property
    def count(self):
        return len(self.pairs)

    @property
    def latches(self):
        """Latch nets by name: master and slave of a flip-flop, master1,
        slave1, master2 and so on in a synchroniser."""
        names = {}
        for number, (master, slave) in enumerate(self.pairs, 1):
            tag = "" if self.count == 1 else str(number)
            names[f"master{tag}"] = master
            names[f"slave{tag}"] = slave
        return names

    @property
    def master(self):
        return self.pairs[0][0]

    @property
    def slave(self):
        return self.pairs[0][1]

    def first_level(self, stored):
        """Level of the first stage's output net while stage 1 stores a value."""
        return 1 - stored if self.first_inverted else stored


LATCH_NAME = re.compile(r"(master|slave)(\d*)")


def latch_kind(name):
    found = LATCH_NAME.fullmatch(name)
    if found is None:
        raise SorrelError(f"{name} is not a latch name")
    return found.group(1)


def latch_stage(name):
    found = LATCH_NAME.fullmatch(name)
    if found is None:
        raise SorrelError(f"{name} is not a latch name")
    return int(found.group(2) or 1)


# the true node of a latch is high while it stores a 1
CELL_NETS = {
    "sosy_dfxmh_1": Stages(first="q", pairs=((("xdut.mb", "xdut.ma"), ("xdut.sa", "xdut.sb")),)),
    "sosy_sync2_1": Stages(first="xdut.sb1", first_inverted=True,
                           pairs=((("xdut.mb1", "xdut.ma1"), ("xdut.sa1", "xdut.sb1")),
                                  (("xdut.mb2", "xdut.ma2"), ("xdut.sa2", "xdut.sb2")))),
}

GROUPS = ["delay", "constraint", "pulse", "static", "energy"]

# The sessions of one cell and corner: each reads the model library
# once, and the groups of a session run in turn.
SESSIONS = (("delay",), ("constraint",), ("pulse", "static", "energy"))

# Seconds of one core that each group took, by cell and corner, as the
# profile of `sorrel char --corners tt,ss -j 6` printed them on six cores
# of the developers' machine, from the Liberty before the benches of the
# fifth change (README section 3.1); jobs are given to workers by these.
# A cell not listed is priced as sosy_dfxmh_1, times STAGE_COST more for
# each further stage.
MEASURED = {
    ("sosy_dfxmh_1", "tt"): {"delay": 55.0, "constraint": 107.8, "pulse": 21.8, "static": 1.0, "energy": 20.3},
    ("sosy_dfxmh_1", "ss"): {"delay": 76.2, "constraint": 139.8, "pulse": 27.3, "static": 1.2, "energy": 21.8},
    ("sosy_sync2_1", "tt"): {"delay": 114.7, "constraint": 249.1, "pulse": 31.0, "static": 2.5, "energy": 51.1},
    ("sosy_sync2_1", "ss"): {"delay": 156.1, "constraint": 275.7, "pulse": 37.9, "static": 3.0, "energy": 61.3},
}
STAGE_COST = 0.75


def ramp(slew_ns):
    """Full 0% to 100% time of a straight ramp whose 20% to 80% slew is given."""
    return slew_ns * NS / RAMP_SHARE


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def subckt_ports(netlist, cell):
    return subckt.read(netlist, cell).ports


def probes(latches):
    """Nodes inside the cell of each latch's (true, complement) pair, as
    the benches preset and measure them."""
    return [name.split(".", 1)[1] for pair in latches for name in pair]


def deck(cell, corner, netlist):
    ports = subckt_ports(netlist, cell)
    nodes = {"CLK": "clk", "D": "d", "Q": "q", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise SorrelError(f"{cell} in {netlist} has ports that the bench cannot drive: {' '.join(unknown)}")
    missing = [port for port in nodes if port not in ports]
    if missing:
        raise SorrelError(f"{cell} in {netlist} lacks ports {' '.join(missing)}")
    stages = CELL_NETS[cell]
    nodeset, forcing = [], []
    for name, (true, complement) in stages.latches.items():
        nodeset += [f"v({true})={{{name}*vdd}}", f"v({complement})={{(1-{name})*vdd}}"]
        for end, net in (("t", true), ("c", complement)):
            forcing += [f"VF_{name}_{end} f_{name}_{end} 0 0", f"SF_{name}_{end} {net} f_{name}_{end} hold 0 force"]
    lines = [
        f"* sorrel char {cell} {corner.name}",
        f".lib \"{paths.kit_file(MODELS)}\" {corner.process}",
        f".include \"{Path(netlist).resolve()}\"",
        f".temp {corner.temp!r}",
        f".param vdd={corner.vdd!r} " + " ".join(f"{name}=0" for name in stages.latches),
        OPTIONS,
        "VPWR vpwr 0 {vdd}",
        "VCLK clk 0 pwl(0 0 1 0)",
        "VD d 0 pwl(0 0 1 0)",
        f"XDUT {' '.join(nodes[port] for port in ports)} {cell}",
        "CLOAD q 0 1e-15",
        # switches that hold each latch node at its preset level through
        # a transient's operating point and let go by RELEASE
        ".model force sw vt=0.5 vh=0.1 ron=1 roff=1e15",
        "VHOLD hold 0 pwl(0 0 1 0)",
        *forcing,
        ".nodeset " + " ".join(nodeset),
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Bench:
    """One held-open ngspice session with the cell, a straight-ramp driver
    on CLK and D, and a load on Q."""

    def __init__(self, cell, corner, netlist, folder, timeout=spice.TIMEOUT):
        self.cell = cell
        self.corner = corner
        self.vdd = corner.vdd
        self.stages = CELL_NETS[cell]
        self.transients = 0
        self.forced = False
        self.session = spice.Session(deck(cell, corner, netlist), folder, timeout)

    def close(self):
        self.session.close()

    def run(self, clock, data, load, stop, extra=()):
        """A transient with CLK and D as pwl points (time, volts) and load
        in farads; returns the waveforms of the ports and the supply. A
        preset before it holds the latches through its operating point."""
        hold = [(0.0, 1.0), (RELEASE / 2, 1.0), (RELEASE, 0.0)] if self.forced else [(0.0, 0.0), (1.0, 0.0)]
        self.session.command(f"alter @vclk[pwl] = {spice.pwl(clock)}",
                             f"alter @vd[pwl] = {spice.pwl(data)}",
                             f"alter @vhold[pwl] = {spice.pwl(hold)}",
                             f"alter cload = {spice.number(load)}")
        self.forced = False
        self.transients += 1
        vectors = ["v(clk)", "v(d)", "v(q)", "i(vpwr)", "i(vclk)", "i(vd)"] + list(extra)
        return self.session.tran(STEP, stop, vectors)

    def preset(self, states):
        """Stored value of each latch for the next transient: switches hold
        its nodes at their levels through the operating point and let go
        by RELEASE. Setting a source needs no new parse of the deck."""
        lines = []
        for name in self.stages.latches:
            lines += [f"alter vf_{name}_t dc = {spice.number(states[name] * self.vdd)}",
                      f"alter vf_{name}_c dc = {spice.number((1 - states[name]) * self.vdd)}"]
        self.session.command(*lines)
        self.forced = True

    def nodeset(self, states):
        """Stored value of each latch, as the .nodeset of the next
        operating point takes it; the deck is parsed again."""
        self.session.command(*(f"alterparam {name}={states[name]}" for name in self.stages.latches), "reset")

    def op(self, clock, data, states):
        """An operating point with the latches free, their values set by
        .nodeset, so that no switch carries current into them."""
        self.nodeset(states)
        self.session.command(f"alter @vhold[pwl] = {spice.pwl([(0.0, 0.0), (1.0, 0.0)])}")
        self.session.command(f"alter @vclk[pwl] = {spice.pwl([(0, clock), (1, clock)])}",
                             f"alter @vd[pwl] = {spice.pwl([(0, data), (1, data)])}")
        return self.session.op(["v(q)", "i(vpwr)", f"v({self.stages.master[0]})", f"v({self.stages.slave[0]})"])


def stage_states(stages, clock, data, stored):
    """Latch values of a cell at rest: each stage holds its stored value
    while CLK is high; while CLK is low each master follows its input,
    D or the stage before."""
    states = {}
    for number, value in enumerate(stored, 1):
        tag = "" if stages.count == 1 else str(number)
        feed = data if number == 1 else stored[number - 2]
        states[f"master{tag}"] = value if clock else feed
        states[f"slave{tag}"] = value
    return states


def levels(vdd, start, edges):
    """pwl points of a digital input: a starting level, then each edge as
    (start time, full ramp time), each edge toggling the level."""
    level = start
    points = [(0.0, level * vdd)]
    for begin, length in edges:
        if begin < points[-1][0] or length <= 0:
            raise SorrelError(f"input edges overlap at {begin:.4g} s")
        if begin > points[-1][0]:
            points.append((begin, level * vdd))
        level = 1 - level
        points.append((begin + length, level * vdd))
    return points


def settled(waves, net, when, value, vdd, what):
    volts = measure.value_at(waves.time, waves[f"v({net})"], when)
    if abs(volts - value * vdd) > SETTLED * vdd:
        raise SorrelError(f"{what}: {net} is {volts:.3f} V at {when / NS:.3f} ns, expected {value * vdd:.3f} V")


def supply_energy(bench, waves, start, end):
    """Energy drawn from VPWR in a window, less the leakage that the
    window's last 10% shows once every node has settled."""
    power = [-bench.vdd * current for current in waves["i(vpwr)"]]
    total = measure.integral(waves.time, power, start, end)
    tail = end - 0.1 * (end - start)
    leakage = measure.integral(waves.time, power, tail, end) / (end - tail)
    return total - leakage * (end - start)


def run_energy(bench, waves, start, end):
    """Energy drawn from VPWR in a window of a run that starts at rest,
    less the leakage that the second half of the run's first LEAD, after
    the preset switches let go and before any input moves, shows. A
    window may end before every node has settled, so its own tail does
    not give the leakage."""
    power = [-bench.vdd * current for current in waves["i(vpwr)"]]
    leakage = measure.integral(waves.time, power, LEAD / 2, LEAD) / (LEAD / 2)
    return measure.integral(waves.time, power, start, end) - leakage * (end - start)


# ----------------------------------------------------------------------
# Delay tables and the energy of Q's arcs
# ----------------------------------------------------------------------

# A delay run starts from a preset state, takes the CLK fall, the D edge
# and the measured CLK rise, and ends once Q has settled. Its length
# after that rise follows the delay and slew measured at the
# neighbouring table point. Every run of sorrel char starts at rest.
LEAD = 0.1 * NS           # quiet time before the first edge of a run
RELEASE = 2e-12           # s, the preset switches are open from here
SETTLE_SLEWS = 4.0        # Q's 20% to 80% slews after its 50% point
SETTLE_MARGIN = 0.2 * NS
MASTER_SETTLE = 0.7 * NS  # after the CLK fall and after the D edge, at tt


def slowness(corner):
    """How much longer than at tt a settle is allowed to take."""
    return 1.0 if corner.process == "tt" else 1.8


def half_period(slew_ns, load_pf, corner):
    """CLK phase long enough for Q to settle at this slew and load, by a
    fixed rule for the heaviest settle: the full-length runs."""
    return ramp(slew_ns) + slowness(corner) * (1.5 * NS + 60 * NS * load_pf)


class Unsettled(SorrelError):
    """A run that ended before Q settled."""


def delay_presets(stages, rising):
    """D before and after the CLK fall that opens the masters, and the
    value that each stage stores while CLK is high before it, so that
    the rising edge after moves Q as a chain clocked from rest does: the
    stage before the last takes Q's new value (D does in a flip-flop),
    and a synchroniser's first stage changes on the same edge. A run
    that moves Q up starts with CLK low and every slave at 0, as the
    full-length runs did, and a first rising edge stores these values."""
    new = 1 if rising else 0
    if stages.count == 1:
        return (1 - new, new), [1 - new]
    if rising:
        return (1, 0), [1] * (stages.count - 1) + [0]
    return (0, 0), [0] * (stages.count - 1) + [1]


def delay_schedule(corner, slew_ns):
    """Start of the CLK fall, of the D edge and of the measured CLK rise
    in a delay run. The fall comes first, because the feedback stack
    nodes that CLK leaves floating carry the charge of the edge that
    floated them, which an operating point does not give."""
    r, rd = ramp(slew_ns), ramp(DATA_SLEW)
    wait = slowness(corner) * MASTER_SETTLE
    fall = LEAD
    data = fall + r + wait
    return fall, data, data + rd + wait


def predicted_stop(neighbour, rising, slew_ns, load_pf):
    """End of a delay run, from the start of its measured CLK ramp, sized
    from the delay and transition in ns that the neighbouring point
    measured: Q's transition grows at most in proportion to the load,
    its delay by at most the growth of the transition and of the CLK
    ramp. None where there is no neighbour."""
    if neighbour is None:
        return None
    key = "rise" if rising else "fall"
    slew, load, results = neighbour
    delay, transition = results[f"cell_{key}"] * NS, results[f"{key}_transition"] * NS
    grown = transition * max(1.0, load_pf / load) * (1.5 if slew_ns > slew else 1.0)
    delay += grown - transition + max(0.0, ramp(slew_ns) - ramp(slew))
    return ramp(slew_ns) / 2 + delay + SETTLE_SLEWS * grown + SETTLE_MARGIN


def delay_run(bench, slew_ns, load_pf, rising, stop=None):
    """The transient of delay_edge: its waveforms, the start of the
    measured CLK ramp and the end of the run."""
    vdd, r, rd = bench.vdd, ramp(slew_ns), ramp(DATA_SLEW)
    full = half_period(slew_ns, load_pf, bench.corner)
    stop = full if stop is None else min(stop, full)
    (before, after), stored = delay_presets(bench.stages, rising)
    if rising:
        # CLK low, every slave at 0 and the first rising edge storing D
        bench.preset(stage_states(bench.stages, 0, before, [0] * bench.stages.count))
        shift = r + slowness(bench.corner) * MASTER_SETTLE
        fall, data_edge, edge = (when + shift for when in delay_schedule(bench.corner, slew_ns))
        clock = levels(vdd, 0, [(LEAD, r), (fall, r), (edge, r)])
    else:
        bench.preset(stage_states(bench.stages, 1, before, stored))
        fall, data_edge, edge = delay_schedule(bench.corner, slew_ns)
        clock = levels(vdd, 1, [(fall, r), (edge, r)])
    data = levels(vdd, before, [(data_edge, rd)] if after != before else [])
    return bench.run(clock, data, load_pf * PF, edge + stop), edge, edge + stop


def delay_edge(bench, slew_ns, load_pf, rising, stop=None):
    """The CLK edges of delay_run, the last of which moves Q: Q's delay
    and 20% to 80% transition in ns, and the energy of the measured
    edge in pJ. The run ends stop after the start of the rising CLK ramp
    (the full-length rule where None), and Q must have settled by then."""
    vdd = bench.vdd
    waves, edge, end = delay_run(bench, slew_ns, load_pf, rising, stop)
    stop = end - edge
    what = f"CLK slew {slew_ns} ns, load {load_pf} pF, Q {'rise' if rising else 'fall'}"
    settled(waves, "q", edge, 0 if rising else 1, vdd, what)
    try:
        settled(waves, "q", end, 1 if rising else 0, vdd, what)
    except SorrelError as error:
        raise Unsettled(f"{error}, the run ended {stop / NS:.3f} ns after the CLK edge") from None
    clock_time = measure.crossing(waves.time, waves["v(clk)"], 0.5 * vdd, True, edge, "CLK")
    output_time = measure.crossing(waves.time, waves["v(q)"], 0.5 * vdd, rising, edge, "Q")
    low, high = measure.transition(waves.time, waves["v(q)"], 0.2 * vdd, 0.8 * vdd, rising, edge, "Q")
    energy = run_energy(bench, waves, edge, end)
    if rising:
        # the charge that the load took from VPWR
        q = waves["v(q)"]
        energy -= load_pf * PF * vdd * (measure.value_at(waves.time, q, end) - measure.value_at(waves.time, q, edge))
    key = "rise" if rising else "fall"
    return {f"cell_{key}": (output_time - clock_time) / NS, f"{key}_transition": (high - low) / NS,
            f"{key}_power": energy / PJ}


def delay_point(bench, slew_ns, load_pf, neighbour=None, note=print):
    """Both Q edges at one table point, each run sized from the
    neighbour's figures where given. A run that ends before Q settles
    is named in one line and run again at full length."""
    results = {}
    for rising in (True, False):
        stop = predicted_stop(neighbour, rising, slew_ns, load_pf)
        try:
            results.update(delay_edge(bench, slew_ns, load_pf, rising, stop))
        except Unsettled as error:
            if stop is None:
                raise
            note(f"{bench.cell} {bench.corner.name}: {error}; run again at full length")
            results.update(delay_edge(bench, slew_ns, load_pf, rising))
    return results


def delay_group(bench, guesses):
    tables = {}
    measured = {}
    for i, slew in enumerate(liberty.SLEWS):
        for j, load in enumerate(liberty.LOADS):
            neighbour = (i, j - 1) if j else (i - 1, 0) if i else None
            results = delay_point(bench, slew, load, measured.get(neighbour))
            measured[(i, j)] = (slew, load, results)
            for key, value in results.items():
                tables.setdefault(key, [[None] * len(liberty.LOADS) for _ in liberty.SLEWS])[i][j] = value
    return tables


# ----------------------------------------------------------------------
# Setup and hold
# ----------------------------------------------------------------------

def least_passing(passes, guess, wide, tolerance=TOLERANCE, widenings=WIDENINGS, what="bisection"):
    """Least value at which passes() holds, for a test that fails below
    some value and passes above it. The bracket starts one tolerance
    wide just below a guess, which is the last result, so that a run
    that finds that result again takes two steps and returns it; the
    bracket widens fourfold until it holds a miss and a pass. Without a
    guess it spans the wide range. Either way it ends no wider than the
    tolerance."""
    if guess is None or not math.isfinite(guess):
        low, high = wide
    else:
        low, high = guess - tolerance, guess
    low_passes, high_passes = passes(low), passes(high)
    width = high - low
    widened = 0
    while not (high_passes and not low_passes):
        if widened == widenings:
            raise SorrelError(f"{what}: no miss and pass found from {low:.4g} to {high:.4g} s")
        widened += 1
        width *= 4
        if not high_passes:
            low, low_passes = high, False
            high = high + width
            high_passes = passes(high)
        else:
            high, high_passes = low, True
            low = low - width
            low_passes = passes(low)
    # a bracket one tolerance wide, as a guess gives, takes no halving,
    # though its width in floating point may be a hair over
    steps = max(0, math.ceil(math.log2((high - low) / tolerance) - 1e-9))
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


CONSTRAINT_SETTLE = 4.0    # settled delays of the first stage after the last input moves
CONSTRAINT_FLOOR = 0.3 * NS
SETTLED_SPAN = 2.0 * NS    # after the CLK edge, of a run with D far from it
PRESET_DATA = 0.5 * NS     # from the end of the first CLK ramp to D's move in a hold run


def later_levels(stages):
    """Levels that the later stages of a synchroniser hold before the
    timed edge, one constraint run each. Stage 2 changing on that edge
    or holding moves the first stage's capture by up to 5 ps at slow CLK
    edges, and a Liberty constraint carries no state. The level of 1
    comes first, the worse state of both setup tables, so that a missed
    offset usually takes one run."""
    return (1, 0) if stages.count > 1 else (0,)


def capture(bench, kind, data_rising, clock_slew_ns, data_slew_ns, offset, settled_delay=None, later=0):
    """One constraint transient. Setup: D takes the new value offset
    before the CLK edge (50% points). Hold: D holds the captured value
    and leaves it offset after the edge. A first CLK cycle stores the old
    value in stage 1 and later in every later stage. The run ends
    CONSTRAINT_SETTLE times the settled delay after the last input
    moves, or SETTLED_SPAN after the CLK edge where the settled delay is
    not yet known, which is the run with D far from the edge. Returns
    the first stage's clock-to-output delay in seconds, or None where it
    does not end on the captured value."""
    vdd, rc, rd = bench.vdd, ramp(clock_slew_ns), ramp(data_slew_ns)
    stages = bench.stages
    # The CLK phases are those of the full-length runs: the feedback stack
    # nodes that CLK leaves floating carry the charge of its edges, and
    # the masters drift for nanoseconds after they open, so that shorter
    # phases move a setup or hold by up to 1.5 ps at ss. The masters
    # follow D and every slave starts at later, which the first CLK rise
    # moves on into stage 2.
    span = 1.0 * NS + rc + rd
    edge = LEAD + 2 * span + 2 * abs(offset)
    clock_middle = edge + rc / 2
    clock = levels(vdd, 0, [(LEAD, rc), ((LEAD + edge) / 2, rc), (edge, rc)])
    if kind == "setup":
        captured = 1 if data_rising else 0
        data_edge = clock_middle - offset - rd / 2
        data = levels(vdd, 1 - captured, [(data_edge, rd)])
    else:
        captured = 0 if data_rising else 1
        data_edge = clock_middle + offset - rd / 2
        data = levels(vdd, 1 - captured, [(LEAD + rc + PRESET_DATA, rd), (data_edge, rd)])
    bench.preset(stage_states(stages, 0, 1 - captured, [later] * stages.count))

    if settled_delay is None:
        # D is far from the edge, before it (setup) or after it (hold),
        # and the first stage has settled long before this
        stop = clock_middle + SETTLED_SPAN
    else:
        moved = max(clock_middle, data_edge + rd)
        stop = min(max(clock_middle, clock_middle + offset) + rd + SETTLED_SPAN,
                   moved + max(CONSTRAINT_SETTLE * settled_delay, CONSTRAINT_FLOOR))
    first = f"v({stages.first})"
    held = [f"v({slave[0]})" for _, slave in stages.pairs[1:]]
    extra = ([] if stages.first == "q" else [first]) + held
    waves = bench.run(clock, data, CONSTRAINT_LOAD * PF, stop, extra=extra)
    level = stages.first_level(captured)
    before = [(first, 1 - level)] + [(net, later) for net in held]
    for net, value in before:
        if abs(measure.value_at(waves.time, waves[net], edge) - value * vdd) > SETTLED * vdd:
            raise SorrelError(f"{kind} bench: the preset state did not hold at {edge / NS:.3f} ns ({net})")
    after = measure.value_at(waves.time, waves[first], stop)
    if abs(after - level * vdd) > SETTLED * vdd:
        return None
    clock_time = measure.crossing(waves.time, waves["v(clk)"], 0.5 * vdd, True, edge, "CLK")
    output = measure.crossing(waves.time, waves[first], 0.5 * vdd, level == 1, edge, stages.first)
    return output - clock_time


def constraint_group(bench, guesses):
    tables = {}
    count = len(liberty.CONSTRAINT_SLEWS)
    for kind in ("setup", "hold"):
        for data_rising in (True, False):
            key = f"{kind}_{'rise' if data_rising else 'fall'}"
            table = [[None] * count for _ in range(count)]
            for i, clock_slew in enumerate(liberty.CONSTRAINT_SLEWS):
                for j, data_slew in enumerate(liberty.CONSTRAINT_SLEWS):
                    value = constraint_point(bench, kind, data_rising, clock_slew, data_slew,
                                             guess_at(guesses, key, i, j))
                    table[i][j] = value / NS
            tables[key] = table
    return tables


def constraint_point(bench, kind, data_rising, clock_slew, data_slew, guess, ended=True, states=None):
    """The least offset in seconds at which the first stage captures with
    its delay within PUSH_OUT of the settled delay of the same state, in
    every state of the later stages (later_levels, or the levels given
    as states), so the larger of the states' offsets. The bracket starts
    just below guess (least_passing). ended=False runs every transient
    to the full-length stop, SETTLED_SPAN past the last input edge."""
    key = f"{kind}_{'rise' if data_rising else 'fall'}"
    states = later_levels(bench.stages) if states is None else states
    settled_delays = {}
    for later in states:
        settled_delays[later] = capture(bench, kind, data_rising, clock_slew, data_slew, 3.0 * NS, later=later)
        if settled_delays[later] is None:
            raise SorrelError(f"{key} bench: no capture with D 3 ns clear of the edge (later stages at {later})")

    def passes(offset):
        for later, settled_delay in settled_delays.items():
            delay = capture(bench, kind, data_rising, clock_slew, data_slew, offset,
                            settled_delay if ended else None, later)
            if delay is None or delay > PUSH_OUT * settled_delay:
                return False
        return True

    return least_passing(passes, guess, WIDE[kind], what=f"{key} at CLK {clock_slew} ns, D {data_slew} ns")


def guess_at(guesses, key, i, j=None):
    table = (guesses or {}).get(key)
    try:
        value = table[i] if j is None else table[i][j]
    except (TypeError, IndexError):
        return None
    return None if value is None else value * NS


# ----------------------------------------------------------------------
# Minimum pulse widths
# ----------------------------------------------------------------------

def pulse_holds(bench, high, slew_ns, width, value):
    """A CLK pulse of the given 50% width (high or low) that must move a
    stored 1 - value to value, after which Q and every latch hold it. A
    flip-flop is preset by CLK edges, a synchroniser by the operating
    point."""
    if bench.stages.count > 1:
        return chain_pulse_holds(bench, high, slew_ns, width, value)
    vdd, r, rd = bench.vdd, ramp(slew_ns), ramp(DATA_SLEW)
    stages = bench.stages
    first_edge = 0.2 * NS
    settle = 1.0 * NS + r
    if high:
        # preset, D changes in the low phase, then the high pulse
        fall = first_edge + r + settle
        data_edge = fall + r + 0.5 * NS
        pulse = data_edge + rd + settle
        clock = levels(vdd, 0, [(first_edge, r), (fall, r), (pulse, r), (pulse + width, r)])
    else:
        # preset, D changes in the high phase, then the low pulse
        data_edge = first_edge + r + 0.5 * NS
        pulse = data_edge + rd + settle
        clock = levels(vdd, 0, [(first_edge, r), (pulse, r), (pulse + width, r)])
    data = levels(vdd, 1 - value, [(data_edge, rd)])
    stop = pulse + width + r + settle
    nets = ["q", stages.master[0], stages.slave[0]]
    # the slave starts at 0 and the master follows D, as from the rest
    # state of a fresh session
    bench.preset(stage_states(stages, 0, 1 - value, [0] * stages.count))
    waves = bench.run(clock, data, CONSTRAINT_LOAD * PF, stop, extra=[f"v({net})" for net in nets[1:]])
    settled(waves, "q", pulse, 1 - value, vdd, "pulse bench preset")
    return all(abs(measure.value_at(waves.time, waves[f"v({net})"], stop) - value * vdd) <= SETTLED * vdd
               for net in nets)


def pulse_presets(count, value):
    """Values stored by stages 1 to count before a pulse: alternating,
    stage 1 holding 1 - value, so that the pulse must flip every latch
    that it opens."""
    return [(1 - value) if number % 2 else value for number in range(1, count + 1)]


def pulse_expected(count, high, value):
    """Latch values after a pulse that moves D = value into stage 1 and
    each stage's value on by one: (masters, slaves), stage by stage. A
    high pulse ends with CLK low, so each later master then follows the
    slave before it."""
    before = [value] + pulse_presets(count, value)
    slaves = before[:count]
    masters = [value] + (slaves[:-1] if high else before[1:count])
    return masters, slaves


def chain_pulse_holds(bench, high, slew_ns, width, value):
    """pulse_holds for a synchroniser: whether the pulse moves D = value
    into stage 1 and each stage's value on by one, after which Q and
    every latch hold what they must. The stages are preset by the
    operating point, so that the pulse must flip the slaves (high pulse)
    or masters (low pulse) of every stage."""
    vdd, r, rd = bench.vdd, ramp(slew_ns), ramp(DATA_SLEW)
    stages = bench.stages
    count = stages.count
    presets = pulse_presets(count, value)
    clock_level = 0 if high else 1

    # CLK low: each master follows the stage before; CLK high: it holds
    bench.preset(stage_states(stages, clock_level, 1 - value, presets))

    settle = 1.0 * NS + r
    data_edge = LEAD
    pulse = data_edge + rd + settle
    clock = levels(vdd, clock_level, [(pulse, r), (pulse + width, r)])
    data = levels(vdd, 1 - value, [(data_edge, rd)])
    stop = pulse + width + r + settle
    nets = [pair[0] for pair in stages.latches.values()]
    waves = bench.run(clock, data, CONSTRAINT_LOAD * PF, stop, extra=[f"v({net})" for net in nets])
    settled(waves, "q", pulse, presets[-1], vdd, "pulse bench preset")

    masters, slaves = pulse_expected(count, high, value)
    expected = {"q": slaves[-1]}
    for number in range(count):
        master, slave = stages.pairs[number]
        expected[master[0]] = masters[number]
        expected[slave[0]] = slaves[number]
    return all(abs(measure.value_at(waves.time, waves[f"v({net})"], stop) - level * vdd) <= SETTLED * vdd
               for net, level in expected.items())


def least_width(bench, high, slew_ns, value, guess):
    # the pulse must reach the rail, so it is never narrower than its ramp
    shortest = ramp(slew_ns)
    if pulse_holds(bench, high, slew_ns, shortest, value):
        return shortest
    passes = lambda width: width >= shortest and pulse_holds(bench, high, slew_ns, width, value)
    return least_passing(passes, guess, (shortest, shortest + WIDE["pulse"][1]),
                         what=f"{'high' if high else 'low'} pulse at CLK {slew_ns} ns, D={value}")


def pulse_group(bench, guesses):
    """Least CLK pulse widths, the wider of the two values that a pulse
    can store being written."""
    tables = {}
    for high in (True, False):
        key = "pulse_high" if high else "pulse_low"
        tables[key] = [max(least_width(bench, high, slew, value, guess_at(guesses, key, i)) for value in (0, 1)) / NS
                       for i, slew in enumerate(liberty.CONSTRAINT_SLEWS)]
    return tables


# ----------------------------------------------------------------------
# Leakage and pin capacitance
# ----------------------------------------------------------------------

def static_group(bench, guesses):
    vdd = bench.vdd
    count = bench.stages.count
    leakage = []
    for clock in (0, 1):
        for data in (0, 1):
            for stored in itertools.product((0, 1), repeat=count):
                point = bench.op(clock * vdd, data * vdd, stage_states(bench.stages, clock, data, stored))
                q = stored[-1]
                if abs(point["v(q)"] - q * vdd) > SETTLED * vdd:
                    raise SorrelError(f"leakage at CLK={clock} D={data}: Q did not hold {q}")
                state = {"clock": clock, "data": data, "q": q, "power": -vdd * point["i(vpwr)"] / 1e-9}
                if count > 1:
                    state["stages"] = list(stored)
                leakage.append(state)
    # pin capacitance by the charge that a D or CLK edge draws from its driver
    r = ramp(DATA_SLEW)
    settle = 2.0 * NS
    start = 0.2 * NS
    capacitance = {}
    for pin, source in (("CLK", "i(vclk)"), ("D", "i(vd)")):
        edges = [(start, r), (start + r + settle, r)]
        quiet = levels(vdd, 0, [])
        clock, data = (levels(vdd, 0, edges), quiet) if pin == "CLK" else (quiet, levels(vdd, 0, edges))
        stop = start + 2 * (r + settle)
        waves = bench.run(clock, data, CONSTRAINT_LOAD * PF, stop)
        rise = -measure.integral(waves.time, waves[source], start, start + r + settle) / vdd
        fall = measure.integral(waves.time, waves[source], start + r + settle, stop) / vdd
        capacitance[pin] = {"rise": rise / PF, "fall": fall / PF}
    return {"leakage": leakage, "capacitance": capacitance}


# ----------------------------------------------------------------------
# Energy with Q unchanged
# ----------------------------------------------------------------------

ENERGY_SETTLE = 0.8 * NS     # after an input ramp, before the next edge or the end, at tt
DATA_SETTLE = 2.0 * NS       # the same in the runs of D edges, at every corner


def energy_group(bench, guesses):
    """Energy of CLK and D edges that leave Q unchanged, each window from
    one edge to the next. The runs start from a preset state and take the
    CLK edges that the full-length runs took before their windows, since
    the feedback stack nodes that CLK leaves floating carry the charge
    of those edges; each phase is settle longer than its ramp."""
    vdd = bench.vdd
    settle = slowness(bench.corner) * ENERGY_SETTLE
    tables = {}
    stages = bench.stages
    for i, slew in enumerate(liberty.SLEWS):
        r = ramp(slew)
        h = r + settle

        # CLK edges with D steady and every stage storing D: a cycle, then
        # the rising and the falling edge measured
        for state in (0, 1):
            bench.preset({name: state for name in stages.latches})
            clock = levels(vdd, 0, [(LEAD + k * h, r) for k in range(4)])
            stop = LEAD + 4 * h
            waves = bench.run(clock, levels(vdd, state, []), CONSTRAINT_LOAD * PF, stop)
            settled(waves, "q", stop, state, vdd, f"CLK energy, D={state}")
            for key, edge in (("rise", 2), ("fall", 3)):
                begin = LEAD + edge * h
                value = run_energy(bench, waves, begin, begin + h) / PJ
                tables.setdefault(f"clock_{state}_{key}", [None] * len(liberty.SLEWS))[i] = value

        # D edges at each CLK level with Q steady low, after a CLK rise
        # (and fall, for CLK low) at the middle slew. The energy of a D
        # edge while CLK is high is a tenth of a femtojoule, which the
        # tail of a short window would move by half, so these runs keep
        # the full-length phases and take the leakage from each window's
        # own settled tail.
        rd, full = ramp(DATA_SLEW), r + DATA_SETTLE
        for level in (0, 1):
            bench.preset({name: 0 for name in stages.latches})
            preset = [(LEAD, rd)] if level else [(LEAD, rd), (LEAD + rd + full, rd)]
            ready = preset[-1][0] + rd + full
            data = levels(vdd, 0, [(ready, r), (ready + r + full, r)])
            stop = ready + 2 * (r + full)
            waves = bench.run(levels(vdd, 0, preset), data, CONSTRAINT_LOAD * PF, stop)
            settled(waves, "q", stop, 0, vdd, f"D energy, CLK={level}")
            for key, begin in (("rise", ready), ("fall", ready + r + full)):
                value = supply_energy(bench, waves, begin, begin + r + full) / PJ
                tables.setdefault(f"data_{level}_{key}", [None] * len(liberty.SLEWS))[i] = value

        # a synchroniser's first stage taking D while Q holds: stage 1
        # changes on the rising edge, stage 2's master on the falling one
        if stages.count > 1:
            for value in (0, 1):
                bench.preset(stage_states(stages, 0, value, [1 - value] * stages.count))
                clock = levels(vdd, 0, [(LEAD, r), (LEAD + h, r)])
                stop = LEAD + 2 * h
                waves = bench.run(clock, levels(vdd, value, []), CONSTRAINT_LOAD * PF, stop,
                                  extra=[f"v({stages.first})"])
                what = f"first-stage energy, D={value}"
                settled(waves, "q", stop, 1 - value, vdd, what)
                settled(waves, stages.first, stop, stages.first_level(value), vdd, what)
                for key, begin in (("rise", LEAD), ("fall", LEAD + h)):
                    energy = run_energy(bench, waves, begin, begin + h) / PJ
                    tables.setdefault(f"first_{value}_{key}", [None] * len(liberty.SLEWS))[i] = energy
    return tables


RUNNERS = {"delay": delay_group, "constraint": constraint_group, "pulse": pulse_group,
           "static": static_group, "energy": energy_group}


# ----------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------

@dataclass
class Job:
    cell: str
    corner: object
    groups: list

    @property
    def cost(self):
        known = MEASURED.get((self.cell, self.corner.name))
        if known is None:
            stages = CELL_NETS[self.cell].count if self.cell in CELL_NETS else 1
            flip_flop = MEASURED.get(("sosy_dfxmh_1", self.corner.name)) or MEASURED[("sosy_dfxmh_1", "tt")]
            known = {group: (1 + STAGE_COST * (stages - 1)) * value for group, value in flip_flop.items()}
        return sum(known[group] for group in self.groups)

    @property
    def name(self):
        return f"{self.cell} {self.corner.name} {'+'.join(self.groups)}"


def assign(jobs, workers):
    """Jobs by worker: the costliest first, each to the worker with the
    least work so far (the lower number of two that have the same), so
    that no worker carries two heavy jobs while another idles."""
    if workers < 1:
        raise SorrelError(f"{workers} workers, not at least one")
    loads, lists = [0.0] * workers, [[] for _ in range(workers)]
    for job in sorted(jobs, key=lambda job: (-job.cost, job.name)):
        worker = min(range(workers), key=lambda number: (loads[number], number))
        lists[worker].append(job)
        loads[worker] += job.cost
    return lists


def plan(cells, corners, workers):
    """The sessions of every cell and corner, shared among the workers."""
    jobs = [Job(cell, corner, list(groups)) for cell in cells for corner in corners for groups in SESSIONS]
    return assign(jobs, workers)


def results_folder(build, cell, corner):
    return Path(build) / "char" / cell / corner.name


def committed_guesses(cell, corner):
    """Constraint tables of the committed Liberty, where it exists, as the
    centres of the bisection brackets."""
    path = paths.ROOT / "lib" / corner.name / f"{cell}.lib"
    if not path.is_file():
        return {}
    return liberty_guesses(liberty.parse(path.read_text(), str(path)), cell)


def run_job(job, build, netlists, guesses, timeout):
    """One session's groups; returns its stalls, seconds and profile."""
    folder = results_folder(build, job.cell, job.corner)
    started = time.monotonic()
    bench = Bench(job.cell, job.corner, netlists[job.cell], folder / "run" / "+".join(job.groups), timeout)
    try:
        for group in job.groups:
            bench.session.group = group
            result = RUNNERS[group](bench, guesses.get((job.cell, job.corner.name), {}))
            (folder / f"{group}.json").write_text(json.dumps(result, indent=1) + "\n")
    finally:
        bench.close()
    return bench.session.stalls, time.monotonic() - started, bench.session.profile


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

def area(cell):
    width, height = lef.size(lef.cell_path(cell))
    return width * height


def when(clock, data, q):
    return "&".join(("" if level else "!") + pin for pin, level in (("CLK", clock), ("D", data), ("Q", q)))


def power_group(when_text, related, template, rise_index, load_index, rise, fall):
    group = liberty.Group("internal_power")
    if when_text:
        group.simple("when", when_text)
    if related:
        group.simple("related_pin", related)
    rows = (lambda values: [values]) if load_index is None else (lambda values: values)
    group.add(liberty.table("rise_power", template, rise_index, load_index, rows(rise)))
    group.add(liberty.table("fall_power", template, rise_index, load_index, rows(fall)))
    return group


def input_pin(name, capacitance, clock):
    pin = liberty.Group("pin", name)
    pin.simple("direction", "input")
    pin.simple("clock", "true" if clock else "false")
    pin.simple("capacitance", (capacitance["rise"] + capacitance["fall"]) / 2)
    pin.simple("rise_capacitance", capacitance["rise"])
    pin.simple("fall_capacitance", capacitance["fall"])
    pin.simple("max_transition", liberty.SLEWS[-1])
    pin.simple("related_ground_pin", "VGND")
    pin.simple("related_power_pin", "VPWR")
    return pin


def state_variables(count):
    """ff variables of each stage, the last one being Q's."""
    return [f"IQ{number}" for number in range(1, count)] + ["IQ"]


def leakage_states(leakage):
    """Leakage by the pins that a when condition can name. A synchroniser's
    earlier stages are not pins, so their states are averaged."""
    grouped = {}
    for state in leakage:
        grouped.setdefault((state["clock"], state["data"], state["q"]), []).append(state["power"])
    return [(key, sum(values) / len(values)) for key, values in grouped.items()]


def cell_group(cell, results):
    """The Liberty cell group of a rising-edge D flip-flop or synchroniser
    from the results of its arc groups."""
    delay, constraint, pulse = results["delay"], results["constraint"], results["pulse"]
    static, energy = results["static"], results["energy"]
    group = liberty.Group("cell", cell)
    group.simple("area", area(cell))
    leakage = static["leakage"]
    group.simple("cell_leakage_power", sum(state["power"] for state in leakage) / len(leakage))
    for (clock, data, q), power in leakage_states(leakage):
        item = group.add(liberty.Group("leakage_power"))
        item.simple("value", power)
        item.simple("when", when(clock, data, q))

    # one ff group a stage, so that the views carry the cell's latency
    variables = state_variables(CELL_NETS[cell].count)
    source = "D"
    for variable in variables:
        state = group.add(liberty.Group("ff", (variable, f"{variable}_N")))
        state.simple("clocked_on", "CLK")
        state.simple("next_state", source)
        source = variable

    for name, kind in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")):
        supply = group.add(liberty.Group("pg_pin", name))
        supply.simple("pg_type", kind)
        supply.simple("voltage_name", name)

    # CLK
    clock = group.add(input_pin("CLK", static["capacitance"]["CLK"], clock=True))
    for level, condition in ((0, "!D&!Q"), (1, "D&Q")):
        clock.add(power_group(condition, None, "power_inputs_1", liberty.SLEWS, None,
                              energy[f"clock_{level}_rise"], energy[f"clock_{level}_fall"]))
    # a synchroniser's first stage changing while Q holds
    for level, condition in ((0, "!D&Q"), (1, "D&!Q")):
        if f"first_{level}_rise" in energy:
            clock.add(power_group(condition, None, "power_inputs_1", liberty.SLEWS, None,
                                  energy[f"first_{level}_rise"], energy[f"first_{level}_fall"]))
    timing = clock.add(liberty.Group("timing"))
    timing.simple("related_pin", "CLK")
    timing.simple("timing_type", "min_pulse_width")
    timing.add(liberty.table("rise_constraint", "constraint_3_0_1", liberty.CONSTRAINT_SLEWS, None, [pulse["pulse_high"]]))
    timing.add(liberty.table("fall_constraint", "constraint_3_0_1", liberty.CONSTRAINT_SLEWS, None, [pulse["pulse_low"]]))

    # D
    data = group.add(input_pin("D", static["capacitance"]["D"], clock=False))
    for level, condition in ((0, "!CLK"), (1, "CLK")):
        data.add(power_group(condition, None, "power_inputs_1", liberty.SLEWS, None,
                             energy[f"data_{level}_rise"], energy[f"data_{level}_fall"]))
    for kind in ("setup", "hold"):
        timing = data.add(liberty.Group("timing"))
        timing.simple("related_pin", "CLK")
        timing.simple("timing_type", f"{kind}_rising")
        for edge in ("rise", "fall"):
            timing.add(liberty.table(f"{edge}_constraint", "vio_3_3_1", liberty.CONSTRAINT_SLEWS,
                                     liberty.CONSTRAINT_SLEWS, constraint[f"{kind}_{edge}"]))

    # Q
    output = group.add(liberty.Group("pin", "Q"))
    output.simple("direction", "output")
    output.simple("function", variables[-1])
    output.simple("max_capacitance", liberty.LOADS[-1])
    output.simple("max_transition", max(max(row) for key in ("rise_transition", "fall_transition") for row in delay[key]))
    output.simple("related_ground_pin", "VGND")
    output.simple("related_power_pin", "VPWR")
    output.add(power_group(None, "CLK", "power_outputs_1", liberty.SLEWS, liberty.LOADS,
                           delay["rise_power"], delay["fall_power"]))
    timing = output.add(liberty.Group("timing"))
    timing.simple("related_pin", "CLK")
    timing.simple("timing_type", "rising_edge")
    timing.simple("timing_sense", "non_unate")
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        timing.add(liberty.table(key, "del_1_7_7", liberty.SLEWS, liberty.LOADS, delay[key]))
    return group


def liberty_guesses(library, cell):
    """Constraint and pulse-width tables of a Liberty cell, keyed as the
    arc groups key their results."""
    group = library.first("cell", cell)
    if group is None:
        return {}
    guesses = {}
    data, clock = group.first("pin", "D"), group.first("pin", "CLK")
    for pin, kinds in ((data, ("setup_rising", "hold_rising")), (clock, ("min_pulse_width",))):
        for timing in (pin.all("timing") if pin is not None else []):
            kind = timing.value("timing_type")
            if kind not in kinds:
                continue
            for edge in ("rise", "fall"):
                table = timing.first(f"{edge}_constraint")
                if table is None:
                    continue
                values = liberty.read_table(table).values
                if kind == "min_pulse_width":
                    guesses["pulse_high" if edge == "rise" else "pulse_low"] = values[0]
                else:
                    guesses[f"{kind.split('_')[0]}_{edge}"] = values
    return guesses


def write_library(cell, corner, build):
    folder = results_folder(build, cell, corner)
    results = {}
    for group in GROUPS:
        path = folder / f"{group}.json"
        try:
            results[group] = json.loads(path.read_text())
        except (OSError, ValueError):
            raise SorrelError(f"no readable results of the {group} group in {path}") from None
    library = liberty.library(cell, corner)
    library.add(cell_group(cell, results))
    path = Path(build) / "lib" / corner.name / f"{cell}.lib"
    text = liberty.dump(library)
    liberty.parse(text, str(path))
    return paths.write_file(path, text)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def register(subparsers):
    parser = subparsers.add_parser("char", help="characterise cells into Liberty by ngspice")
    parser.add_argument("--corners", type=corner_table.corner_list, default=corner_table.corner_list("tt,ss"),
                        metavar="LIST", help="corners, comma-separated (default tt,ss)")
    parser.add_argument("--cells", nargs="+", metavar="CELL", help="cells (default all)")
    parser.add_argument("-j", "--jobs", type=job_count, default=1, metavar="N",
                        help="ngspice sessions at once, one thread each (default 1)")
    parser.add_argument("--build", type=Path, default=paths.ROOT / "build", metavar="DIR",
                        help="build folder with extracted/ (default build/)")
    parser.add_argument("--timeout", type=tools.seconds, default=spice.TIMEOUT, metavar="SECONDS",
                        help=f"time allowed to one ngspice command (default {spice.TIMEOUT} s)")
    parser.set_defaults(func=run)


def job_count(text):
    try:
        value = int(text)
    except ValueError:
        raise SorrelError(f"job count {text} is not a whole number") from None
    if value < 1:
        raise SorrelError(f"job count {text} is below 1")
    return value


def run(args):
    cells = [paths.check_cell(cell) for cell in (args.cells or paths.CELLS)]
    netlists = {}
    for cell in cells:
        netlist = args.build / "extracted" / f"{cell}.spice"
        if not netlist.is_file():
            raise SorrelError(f"missing {netlist} (make extract writes it)")
        subckt.read(netlist, cell).require(probes(CELL_NETS[cell].latches.values()))
        netlists[cell] = netlist
    guesses = {(cell, corner.name): committed_guesses(cell, corner) for cell in cells for corner in args.corners}

    lists = plan(cells, args.corners, args.jobs)
    count = sum(len(jobs) for jobs in lists)
    print(f"sorrel char: {count} jobs on {args.jobs} workers")
    failures = []

    def work(jobs):
        for job in jobs:
            try:
                stalls, seconds, profile = run_job(job, args.build, netlists, guesses, args.timeout)
            except SorrelError as error:
                failures.append(f"{job.name}: {error}")
                print(f"{job.name}: failed", flush=True)
                continue
            again = f" ({stalls} run again with a smaller step)" if stalls else ""
            transients = sum(cost["transients"] for cost in profile.values())
            print(f"{job.name}: {transients} transients{again} in {seconds:.1f} s", flush=True)
            for line in spice.profile_lines(f"  {job.cell} {job.corner.name}", profile):
                print(line, flush=True)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for future in [pool.submit(work, jobs) for jobs in lists if jobs]:
            future.result()
    if failures:
        raise SorrelError(failures[0] + (f" (and {len(failures) - 1} more failed jobs)" if len(failures) > 1 else ""))

    for cell in cells:
        for corner in args.corners:
            print(f"wrote {paths.shown(write_library(cell, corner, args.build))}")
