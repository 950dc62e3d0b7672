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

# transients of each group at one corner, for planning jobs; a chained
# cell's transient costs about 1.75 times one flip-flop's a stage more
COST = {"delay": 49, "constraint": 180, "pulse": 30, "static": 12, "energy": 28}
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
    nodeset = []
    for name, (true, complement) in stages.latches.items():
        nodeset += [f"v({true})={{{name}*vdd}}", f"v({complement})={{(1-{name})*vdd}}"]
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
        self.session = spice.Session(deck(cell, corner, netlist), folder, timeout)

    def close(self):
        self.session.close()

    def run(self, clock, data, load, stop, extra=()):
        """A transient with CLK and D as pwl points (time, volts) and load
        in farads; returns the waveforms of the ports and the supply."""
        self.session.command(f"alter @vclk[pwl] = {spice.pwl(clock)}",
                             f"alter @vd[pwl] = {spice.pwl(data)}",
                             f"alter cload = {spice.number(load)}")
        self.transients += 1
        vectors = ["v(clk)", "v(d)", "v(q)", "i(vpwr)", "i(vclk)", "i(vd)"] + list(extra)
        return self.session.tran(STEP, stop, vectors)

    def preset(self, states):
        """Stored value of each latch, as the .nodeset of the next
        operating point and transient takes it."""
        self.session.command(*(f"alterparam {name}={states[name]}" for name in self.stages.latches), "reset")

    def op(self, clock, data, states):
        self.preset(states)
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


# ----------------------------------------------------------------------
# Delay tables and the energy of Q's arcs
# ----------------------------------------------------------------------

def half_period(slew_ns, load_pf, corner):
    """CLK phase long enough for Q to settle at this slew and load."""
    slow = 1.0 if corner.process == "tt" else 1.8
    return ramp(slew_ns) + slow * (1.5 * NS + 60 * NS * load_pf)


def delay_point(bench, slew_ns, load_pf):
    vdd, r = bench.vdd, ramp(slew_ns)
    h = half_period(slew_ns, load_pf, bench.corner)
    rd = ramp(DATA_SLEW)
    start = 0.2 * NS

    # CLK edges: preset Q low, then Q rises, then Q falls
    edges = [start + k * h for k in range(6)]
    clock = levels(vdd, 0, [(edge, r) for edge in edges[:5]])
    if bench.stages.count == 1:
        data = levels(vdd, 0, [(start + 1.5 * h, rd), (start + 3.5 * h, rd)])
    else:
        # every stage starts low, and stage 1 takes a 1 at the first edge
        # and a 0 at the second, so Q rises and falls on the same edges
        bench.preset({name: 0 for name in bench.stages.latches})
        data = levels(vdd, 1, [(start + 1.5 * h, rd)])
    waves = bench.run(clock, data, load_pf * PF, edges[5])

    results = {}
    for rising, edge in ((True, 2), (False, 4)):
        begin, end = edges[edge], edges[edge + 1]
        what = f"CLK slew {slew_ns} ns, load {load_pf} pF, Q {'rise' if rising else 'fall'}"
        settled(waves, "q", begin, 0 if rising else 1, vdd, what)
        settled(waves, "q", end, 1 if rising else 0, vdd, what)
        clock_time = measure.crossing(waves.time, waves["v(clk)"], 0.5 * vdd, True, begin, "CLK")
        output_time = measure.crossing(waves.time, waves["v(q)"], 0.5 * vdd, rising, begin, "Q")
        low, high = measure.transition(waves.time, waves["v(q)"], 0.2 * vdd, 0.8 * vdd, rising, begin, "Q")
        energy = supply_energy(bench, waves, begin, end)
        if rising:
            energy -= load_pf * PF * vdd ** 2
        key = "rise" if rising else "fall"
        results[f"cell_{key}"] = (output_time - clock_time) / NS
        results[f"{key}_transition"] = (high - low) / NS
        results[f"{key}_power"] = energy / PJ
    return results


def delay_group(bench, guesses):
    tables = {}
    for i, slew in enumerate(liberty.SLEWS):
        for j, load in enumerate(liberty.LOADS):
            for key, value in delay_point(bench, slew, load).items():
                tables.setdefault(key, [[None] * len(liberty.LOADS) for _ in liberty.SLEWS])[i][j] = value
    return tables


# ----------------------------------------------------------------------
# Setup and hold
# ----------------------------------------------------------------------

def least_passing(passes, guess, wide, tolerance=TOLERANCE, widenings=WIDENINGS, what="bisection"):
    """Least value at which passes() holds, for a test that fails below
    some value and passes above it. The bracket starts two tolerances
    wide around a guess and widens fourfold until it holds a miss and a
    pass, or spans the wide range when there is no guess; either way
    the bracket ends no wider than the tolerance."""
    if guess is None or not math.isfinite(guess):
        low, high = wide
    else:
        low, high = guess - tolerance, guess + tolerance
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
    steps = max(0, math.ceil(math.log2((high - low) / tolerance)))
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def capture(bench, kind, data_rising, clock_slew_ns, data_slew_ns, offset):
    """One constraint transient. Setup: D takes the new value offset
    before the CLK edge (50% points). Hold: D holds the captured value
    and leaves it offset after the edge. Returns Q's clock-to-output
    delay in seconds, or None where the wrong value is captured."""
    vdd, rc, rd = bench.vdd, ramp(clock_slew_ns), ramp(data_slew_ns)
    stages = bench.stages
    span = 1.0 * NS + rc + rd
    first_edge = 0.2 * NS
    edge = first_edge + 2 * span + 2 * abs(offset)
    clock_middle = edge + rc / 2
    clock = levels(vdd, 0, [(first_edge, rc), ((first_edge + edge) / 2, rc), (edge, rc)])

    if kind == "setup":
        captured = 1 if data_rising else 0
        data = levels(vdd, 1 - captured, [(clock_middle - offset - rd / 2, rd)])
    else:
        captured = 0 if data_rising else 1
        preset_end = first_edge + rc + 0.5 * NS
        data = levels(vdd, 1 - captured, [(preset_end, rd), (clock_middle + offset - rd / 2, rd)])

    stop = max(clock_middle, clock_middle + offset) + rd + 2.0 * NS
    first = f"v({stages.first})"
    extra = [] if stages.first == "q" else [first]
    waves = bench.run(clock, data, CONSTRAINT_LOAD * PF, stop, extra=extra)
    level = stages.first_level(captured)
    before = measure.value_at(waves.time, waves[first], edge)
    if abs(before - (1 - level) * vdd) > SETTLED * vdd:
        raise SorrelError(f"{kind} bench: the preset state did not hold at {edge / NS:.3f} ns")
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
                    settled_delay = capture(bench, kind, data_rising, clock_slew, data_slew, 3.0 * NS)
                    if settled_delay is None:
                        raise SorrelError(f"{key} bench: no capture with D 3 ns clear of the edge")

                    def passes(offset):
                        delay = capture(bench, kind, data_rising, clock_slew, data_slew, offset)
                        return delay is not None and delay <= PUSH_OUT * settled_delay

                    guess = guess_at(guesses, key, i, j)
                    value = least_passing(passes, guess, WIDE[kind], what=f"{key} at CLK {clock_slew} ns, D {data_slew} ns")
                    table[i][j] = value / NS
            tables[key] = table
    return tables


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
    stored 1 - value to value, after which Q and every latch hold it."""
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
    """pulse_holds for a synchroniser. The stages are preset by the
    operating point, so that one pulse must flip the slaves (high pulse)
    or masters (low pulse) of every stage, and each latch is judged on
    the value that it must end with."""
    vdd, r, rd = bench.vdd, ramp(slew_ns), ramp(DATA_SLEW)
    stages = bench.stages
    count = stages.count
    presets = pulse_presets(count, value)
    clock_level = 0 if high else 1

    # CLK low: each master follows the stage before; CLK high: it holds
    states = {}
    for number, stored in enumerate(presets, 1):
        feed = (1 - value) if number == 1 else presets[number - 2]
        states[f"master{number}"] = feed if high else stored
        states[f"slave{number}"] = stored
    bench.preset(states)

    settle = 1.0 * NS + r
    data_edge = 0.2 * NS + 0.5 * NS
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

def energy_group(bench, guesses):
    vdd = bench.vdd
    rd = ramp(DATA_SLEW)
    start = 0.2 * NS
    tables = {}
    for i, slew in enumerate(liberty.SLEWS):
        r = ramp(slew)
        h = r + 2.0 * NS

        # CLK edges with D steady and Q equal to D
        for state in (0, 1):
            if bench.stages.count > 1:
                bench.preset({name: state for name in bench.stages.latches})
            clock = levels(vdd, 0, [(start + k * h, r) for k in range(5)])
            data = levels(vdd, state, [])
            waves = bench.run(clock, data, CONSTRAINT_LOAD * PF, start + 5 * h)
            settled(waves, "q", start + 5 * h, state, vdd, f"CLK energy, D={state}")
            for key, edge in (("rise", 2), ("fall", 3)):
                begin = start + edge * h
                value = supply_energy(bench, waves, begin, begin + h) / PJ
                tables.setdefault(f"clock_{state}_{key}", [None] * len(liberty.SLEWS))[i] = value

        # D edges at each CLK level with Q steady low
        for level in (0, 1):
            if bench.stages.count > 1:
                bench.preset({name: 0 for name in bench.stages.latches})
            preset = [(start, rd)] if level else [(start, rd), (start + rd + h, rd)]
            clock = levels(vdd, 0, preset)
            ready = preset[-1][0] + rd + h
            data = levels(vdd, 0, [(ready, r), (ready + r + h, r)])
            stop = ready + 2 * (r + h)
            waves = bench.run(clock, data, CONSTRAINT_LOAD * PF, stop)
            settled(waves, "q", stop, 0, vdd, f"D energy, CLK={level}")
            for key, begin in (("rise", ready), ("fall", ready + r + h)):
                value = supply_energy(bench, waves, begin, begin + r + h) / PJ
                tables.setdefault(f"data_{level}_{key}", [None] * len(liberty.SLEWS))[i] = value

        # a synchroniser's first stage taking D while Q holds: stage 1
        # changes on the rising edge, stage 2's master on the falling one
        if bench.stages.count > 1:
            for value in (0, 1):
                bench.preset({name: 1 - value for name in bench.stages.latches})
                clock = levels(vdd, 0, [(start, r), (start + h, r)])
                stop = start + 2 * h
                waves = bench.run(clock, levels(vdd, value, []), CONSTRAINT_LOAD * PF, stop,
                                  extra=[f"v({bench.stages.first})"])
                what = f"first-stage energy, D={value}"
                settled(waves, "q", stop, 1 - value, vdd, what)
                settled(waves, bench.stages.first, stop, bench.stages.first_level(value), vdd, what)
                for key, begin in (("rise", start), ("fall", start + h)):
                    energy = supply_energy(bench, waves, begin, begin + h) / PJ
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
        scale = 1 + STAGE_COST * (CELL_NETS[self.cell].count - 1) if self.cell in CELL_NETS else 1
        return scale * sum(COST[group] for group in self.groups)

    @property
    def name(self):
        return f"{self.cell} {self.corner.name} {'+'.join(self.groups)}"


def plan(cells, corners, workers):
    """Jobs for the given worker count. Each cell and corner starts as one
    job that runs its groups in turn in one session, so that the model
    library is read once; the costliest job then gives up its costliest
    group to a job of its own while workers are left over."""
    jobs = [Job(cell, corner, list(GROUPS)) for cell in cells for corner in corners]
    while len(jobs) < workers:
        splittable = [job for job in jobs if len(job.groups) > 1]
        if not splittable:
            break
        job = max(splittable, key=lambda job: job.cost)
        group = max(job.groups, key=lambda group: COST[group])
        job.groups.remove(group)
        jobs.append(Job(job.cell, job.corner, [group]))
    return sorted(jobs, key=lambda job: -job.cost)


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
    folder = results_folder(build, job.cell, job.corner)
    started = time.monotonic()
    bench = Bench(job.cell, job.corner, netlists[job.cell], folder / "run" / "+".join(job.groups), timeout)
    try:
        for group in job.groups:
            result = RUNNERS[group](bench, guesses.get((job.cell, job.corner.name), {}))
            (folder / f"{group}.json").write_text(json.dumps(result, indent=1) + "\n")
    finally:
        bench.close()
    return bench.transients, bench.session.stalls, time.monotonic() - started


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

    jobs = plan(cells, args.corners, args.jobs)
    print(f"sorrel char: {len(jobs)} jobs on {args.jobs} workers")
    failures = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_job, job, args.build, netlists, guesses, args.timeout): job for job in jobs}
        for future, job in futures.items():
            try:
                transients, stalls, seconds = future.result()
            except SorrelError as error:
                failures.append(f"{job.name}: {error}")
                print(f"{job.name}: failed", flush=True)
                continue
            again = f" ({stalls} run again with a smaller step)" if stalls else ""
            print(f"{job.name}: {transients} transients{again} in {seconds:.1f} s", flush=True)
    if failures:
        raise SorrelError(failures[0] + (f" (and {len(failures) - 1} more failed jobs)" if len(failures) > 1 else ""))

    for cell in cells:
        for corner in args.corners:
            print(f"wrote {paths.shown(write_library(cell, corner, args.build))}")
