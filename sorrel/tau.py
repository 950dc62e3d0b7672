# ======================================================================
# tau.py  metastability resolution against the kit reference
# ======================================================================
import csv
import hashlib
import io
import json
import math
import re
import time
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sorrel import char, liberty, measure, offsets, paths, spice, subckt, tools
from sorrel import corners as corner_table
from sorrel.errors import SorrelError

NS, PS, FF = 1e-9, 1e-12, 1e-15

# kit reference of each cell and how many of it the cell stands for
REFERENCES = {"sosy_dfxmh_1": ("sky130_fd_sc_hd__dfxtp_1", 1),
              "sosy_sync2_1": ("sky130_fd_sc_hd__dfxtp_1", 2)}

# latch nodes (true, complement) of the kit references, read from their
# extracted netlists: the true node is high while the latch stores a 1
KIT_NETS = {
    "sky130_fd_sc_hd__dfxtp_1": char.Stages(first=None, pairs=((("xdut.a_634_159", "xdut.a_466_413"),
                                                                 ("xdut.a_891_413", "xdut.a_1059_315")),)),
}

# CLK level at which each latch holds
HOLDING = {"master": 1, "slave": 0}

SLEW = 0.1224745           # ns, CLK and D, the middle of the kit's slew index
OFFSETS = (1e-14, 1e-15, 1e-16)   # s, from the balance offset, both sides
PRECISION = 1e-18          # s, final bracket of the balance offset
COARSE = 1e-12             # s, bracket below which the tight settings apply
TIGHT_REACH = 1e-15        # s, widest tight bracket around a committed offset
SPREAD = 0.05              # largest relative spread of the local slopes
RESOLVED = 1.2             # V between the latch nodes
STOP_APART = RESOLVED + 0.1   # V between the latch nodes at which a bisection run ends
BISECTION_EDGE = 1.5 * NS  # start of the CLK ramp that a bisection run times
APART_FROM = BISECTION_EDGE + 0.3 * NS   # after the end of that ramp
RESOLVE_SPAN = {"tt": 3.0 * NS, "ss": 6.0 * NS}
LOOSE = ("reltol=1e-3 abstol=1e-12 vntol=1e-6", 10 * PS)
TIGHT = ("reltol=1e-6 abstol=1e-15 vntol=1e-9", 1 * PS)

NUDGE = 0.25e-3            # V on each node, so the two runs start 1 mV apart
FIT_LOW, FIT_HIGH = 5e-3, 100e-3
REGEN_SPAN = 1.0 * NS
# hand taus after the release at which a decay run ends: from 1 mV apart
# each run needs about 7.5 taus to pass half the supply, and the hand
# check lies within 30% of the decay
DECAY_TAUS = 15
RELEASE = 2e-12            # s, the forcing switches are open from here

CLOCK_PERIOD = 2.0 * NS    # 500 MHz
DATA_RATE = 50e6           # Hz of data edges, for the printed MTBF
WARM_CYCLES, ENERGY_CYCLES = 2, 10
ENERGY_LOAD = 5 * FF
LOAD_POINTS = (2, 5)       # third and sixth load index points of the reference

KIT_LIBERTY = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
BUILD = paths.ROOT / "build"


class NoFit(SorrelError):
    """A figure that the design's waveforms do not give, such as a decay
    that never regenerates. The other figures still stand."""


# ----------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------

def local_slopes(points):
    """Slopes of resolution time against -ln d between neighbouring
    offsets, from (d, time) pairs."""
    ordered = sorted(points, key=lambda point: -point[0])
    slopes = []
    for (d0, t0), (d1, t1) in zip(ordered, ordered[1:]):
        slopes.append((t1 - t0) / (math.log(d0) - math.log(d1)))
    return slopes


def fit_resolution(sides):
    """tau and the intercept of each side from {side: [(d, t), ...]}. The
    line is t = b - tau ln d, with one tau for every side. The fit fails
    when the local slopes spread by more than SPREAD."""
    slopes = []
    for side, points in sides.items():
        distinct = len({d for d, _ in points})
        if distinct < 3 or distinct != len(points):
            raise NoFit(f"the {side} side has {len(points)} points at {distinct} offsets, the fit needs 3 offsets once each")
        if any(not (math.isfinite(d) and d > 0 and math.isfinite(t)) for d, t in points):
            raise NoFit(f"the {side} side has an offset or time that is not a finite positive number")
        slopes += local_slopes(points)
    if min(slopes) <= 0:
        raise NoFit(f"a local slope is not positive ({min(slopes) / PS:.2f} ps)")
    spread = max(slopes) / min(slopes) - 1
    if spread > SPREAD:
        raise NoFit(f"local slopes from {min(slopes) / PS:.2f} to {max(slopes) / PS:.2f} ps "
                    f"spread by {100 * spread:.1f}%, more than {100 * SPREAD:g}%")

    # one slope, an intercept a side
    numerator = denominator = 0.0
    means = {}
    for side, points in sides.items():
        xs = [-math.log(d) for d, _ in points]
        ys = [t for _, t in points]
        mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
        means[side] = (mx, my)
        numerator += sum((x - mx) * (y - my) for x, y in zip(xs, ys))
        denominator += sum((x - mx) ** 2 for x in xs)
    tau = numerator / denominator
    intercepts = {side: my - tau * mx for side, (mx, my) in means.items()}
    return tau, intercepts, slopes


def window(tau, intercepts):
    """Tw in seconds: the offsets left unresolved t after the clock edge
    span Tw exp(-t / tau), summed over the capture and the miss side."""
    if set(intercepts) != {"capture", "miss"}:
        raise SorrelError(f"the window needs the capture and the miss side, not {sorted(intercepts)}")
    return sum(math.exp(intercepts[side] / tau) for side in ("capture", "miss"))


def decay_fit(times, difference):
    """tau of a latch and its growth over REGEN_SPAN in dB, from the
    difference between the two runs. tau is the inverse slope of ln of
    the difference from FIT_LOW to FIT_HIGH; it is None where the
    difference never gets there."""
    start = measure.value_at(times, difference, times[0])
    if not start > 0:
        raise SorrelError(f"decay: the two runs start {start * 1e3:.3f} mV apart, not in the sense given")
    end = times[0] + REGEN_SPAN
    if times[-1] < end:
        raise SorrelError(f"decay: the runs stop at {times[-1] / NS:.3f} ns, before {end / NS:.3f} ns")
    regen_db = 20 * math.log10(max(abs(measure.value_at(times, difference, end)), 1e-30) / start)
    try:
        low = measure.crossing(times, difference, FIT_LOW, True, name="decay difference")
        high = measure.crossing(times, difference, FIT_HIGH, True, low, "decay difference")
    except SorrelError:
        peak = max(difference)
        return None, regen_db, f"the difference reached {peak * 1e3:.2f} mV, never {FIT_HIGH * 1e3:g} mV"
    samples = [(t, math.log(v)) for t, v in zip(times, difference) if low <= t <= high and v > 0]
    if len(samples) < 3:
        return None, regen_db, f"{len(samples)} samples between {FIT_LOW * 1e3:g} and {FIT_HIGH * 1e3:g} mV"
    mt = sum(t for t, _ in samples) / len(samples)
    mv = sum(v for _, v in samples) / len(samples)
    slope = (sum((t - mt) * (v - mv) for t, v in samples) / sum((t - mt) ** 2 for t, _ in samples))
    if slope <= 0:
        return None, regen_db, "the difference does not grow between the fit levels"
    return 1 / slope, regen_db, None


def worst_ratio(ours, reference, what):
    """The largest ratio of a figure to the reference's, over the keys
    that both give; a key of one side alone is an error."""
    if not ours or set(ours) != set(reference):
        raise SorrelError(f"{what}: the cell gives {sorted(ours)} and the reference {sorted(reference)}")
    for side, values in (("cell", ours), ("reference", reference)):
        for key, value in values.items():
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise SorrelError(f"{what}: the {side}'s {key} is {value}, not a positive number")
    return max(ours[key] / reference[key] for key in ours)


def mtbf_latches(latches):
    """Latches whose holding phases count toward MTBF: those of every
    stage but the last, which samples. A flip-flop counts its own stage,
    since the flip-flop after it samples."""
    stages = max(char.latch_stage(name) for name in latches)
    return [name for name in latches if char.latch_stage(name) <= max(1, stages - 1)]


def first_master(latches):
    """The first stage's master, where the bisection runs."""
    return next(name for name in latches if char.latch_kind(name) == "master" and char.latch_stage(name) == 1)


def mtbf(clock_hz, data_hz, window_s, latch_taus):
    """MTBF in seconds of a flip-flop followed by another on the same
    clock, each latch of the first resolving for its half period:
    exp(sum of (T / 2) / tau) / (Tw fc fd)."""
    if min(clock_hz, data_hz, window_s) <= 0 or not latch_taus or min(latch_taus) <= 0:
        raise SorrelError("MTBF needs positive rates, window and latch taus")
    half = 0.5 / clock_hz
    return math.exp(sum(half / tau for tau in latch_taus)) / (window_s * clock_hz * data_hz)


def hand_tau(capacitance, transconductance, conductance):
    """C / gm of a latch whose two nodes differ: 1 / s for the growing
    root of (Ca s + ga)(Cb s + gb) = Ga Gb, where C is a node's
    capacitance, g its conductance and G the transconductance into it."""
    (ca, cb), (ga, gb), (oa, ob) = capacitance, transconductance, conductance
    if min(ca, cb, ga, gb) <= 0 or min(oa, ob) < 0:
        raise NoFit("hand check: a capacitance, conductance or transconductance is not positive "
                    f"({ca}, {cb}, {ga}, {gb}, {oa}, {ob})")
    b = ca * ob + cb * oa
    c = oa * ob - ga * gb
    if c >= 0:
        raise NoFit("hand check: the loop gain at the balance point is below one")
    rate = (-b + math.sqrt(b * b - 4 * ca * cb * c)) / (2 * ca * cb)
    return 1 / rate


# ----------------------------------------------------------------------
# Netlists and benches
# ----------------------------------------------------------------------

def read_netlist(path, cell):
    """Devices and wiring capacitance of one flat subcircuit, by net. The
    pieces of a net that wire resistance splits are taken as one node."""
    found = subckt.read(path, cell)
    devices = []
    for device in found.devices:
        ends = (subckt.net(node) for node in (device.drain, device.gate, device.source, device.body))
        devices.append(subckt.Device(device.name, *ends, device.model))
    for a, b, _ in found.resistors:
        if subckt.net(a) != subckt.net(b):
            raise SorrelError(f"{path}: a resistor joins nets {subckt.net(a)} and {subckt.net(b)}")
    wiring = {}
    for a, b, farads in found.capacitors:
        nets = {subckt.net(a), subckt.net(b)}
        if len(nets) == 1:
            continue
        for name in nets:
            wiring[name] = wiring.get(name, 0.0) + farads
    return devices, wiring


def netlist_digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise SorrelError(f"cannot read {path}: {error.strerror}") from None


def models(corner, header):
    """Model lines: signoff's header where given, else the kit's library."""
    if header:
        if not Path(header).is_file():
            raise SorrelError(f"missing model header {header}")
        return [f".include \"{Path(header).resolve()}\""]
    return [f".lib \"{paths.kit_file(char.MODELS)}\" {corner.process}", f".temp {corner.temp!r}"]


def model_sections():
    """The .include files and .param lines of each section of the kit's
    model library."""
    library = paths.kit_file(char.MODELS)
    sections, current = {}, None
    for line in paths.read_text(library, "model library").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            current = sections[words[1]] = ([], set())
        elif words and words[0].lower() == ".endl":
            current = None
        elif current is not None and words and words[0].lower() == ".include":
            current[0].append((library.parent / words[1].strip('"')).resolve())
        elif current is not None and words and words[0].lower() == ".param":
            current[1].add(" ".join(words))
    return sections


def model_set(corner, header):
    """The section of the kit's model library that a run loads, as a kit
    reference records it. signoff's header includes a section's files
    one by one; a header that matches no section is named as itself."""
    if not header:
        return f"{char.MODELS} {corner.process}"
    sections = model_sections()
    includes, params = [], set()
    for line in paths.read_text(header, "model header").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".include":
            includes.append((Path(header).parent / words[1].strip('"')).resolve())
        elif len(words) == 3 and words[0].lower() == ".lib" and \
                Path(words[1].strip('"')).resolve() == paths.kit_file(char.MODELS).resolve():
            if words[2] not in sections:
                raise SorrelError(f"model header {header} names section {words[2]}, which {char.MODELS} lacks")
            includes += sections[words[2]][0]
            params |= sections[words[2]][1]
        elif words and words[0].lower() == ".param":
            params.add(" ".join(words))
    for name, (files, settings) in sections.items():
        if includes == files and settings <= params:
            return f"{char.MODELS} {name}"
    return f"{header} ({len(includes)} files, no section of {char.MODELS})"


def cell_stages(cell):
    stages = char.CELL_NETS.get(cell) or KIT_NETS.get(cell)
    if stages is None:
        raise SorrelError(f"no latch nets are known for {cell}")
    return stages


def stage_count(cell):
    return cell_stages(cell).count


def latch_nets(cell):
    return cell_stages(cell).latches


def latch_deck(cell, corner, netlist, header):
    """One cell with CLK and D drivers, and switches that tie or force
    each latch's nodes during the operating point and let go at RELEASE."""
    ports = char.subckt_ports(netlist, cell)
    nodes = {"CLK": "clk", "D": "d", "Q": "q", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
    if sorted(ports) != sorted(nodes):
        raise SorrelError(f"{cell} in {netlist} has ports {' '.join(ports)}, the bench drives {' '.join(nodes)}")
    lines = [f"* sorrel tau {cell} {corner.name}", *models(corner, header),
             f".include \"{Path(netlist).resolve()}\"",
             f".param supply={corner.vdd!r}",
             char.OPTIONS,
             "VPWR vpwr 0 {supply}",
             "VCLK clk 0 pwl(0 0 1 0)",
             "VD d 0 pwl(0 0 1 0)",
             f"XDUT {' '.join(nodes[port] for port in ports)} {cell}",
             "CLOAD q 0 1e-15",
             ".model force sw vt=0.5 vh=0.1 ron=1 roff=1e15"]
    nodeset = []
    for latch, (true, complement) in latch_nets(cell).items():
        lines += [f"VTIE_{latch} tie_{latch} 0 0",
                  f"STIE_{latch} {true} {complement} tie_{latch} 0 force",
                  f"VHOLD_{latch} hold_{latch} 0 pwl(0 0 1 0)"]
        for end, net in (("true", true), ("complement", complement)):
            lines += [f"VF_{latch}_{end} f_{latch}_{end} 0 0",
                      f"SF_{latch}_{end} {net} f_{latch}_{end} hold_{latch} 0 force"]
            nodeset.append(f"v({net})={{{latch}_{end}}}")
        lines.append(f".param {latch}_true=0 {latch}_complement=0")
    # the first master's nodes apart once CLK has risen, which a
    # bisection run stops on; zero before, while the latch holds the old D
    true, complement = latch_nets(cell)[first_master(latch_nets(cell))]
    lines.append(f"BAPART apart 0 V=u(time-{spice.number(APART_FROM)})*(v({true})-v({complement}))")
    lines += [".nodeset " + " ".join(nodeset), ".end"]
    return "\n".join(lines) + "\n"


class LatchBench:
    """A held-open session on one cell for bisection and decay runs."""

    def __init__(self, cell, corner, netlist, header, folder, timeout):
        self.cell = cell
        self.corner = corner
        self.vdd = corner.vdd
        self.nets = latch_nets(cell)
        self.transients = 0
        self.settings = None
        self.session = spice.Session(latch_deck(cell, corner, netlist, header), folder, timeout)

    def close(self):
        self.session.close()

    def use(self, settings):
        if settings != self.settings:
            self.session.command(f"option {settings[0]}")
            self.settings = settings

    def sources(self, clock, data):
        self.session.command(f"alter @vclk[pwl] = {spice.pwl(clock)}", f"alter @vd[pwl] = {spice.pwl(data)}")

    def tran(self, settings, stop, vectors):
        self.use(settings)
        self.transients += 1
        return self.session.tran(settings[1], stop, vectors)


# ----------------------------------------------------------------------
# Offset bisection
# ----------------------------------------------------------------------

class Bisection:
    """The data edge against the rising CLK edge, for one data sense. An
    offset is how long D's 50% point comes before CLK's."""

    def __init__(self, bench, rising):
        self.bench = bench
        self.rising = rising
        vdd = bench.vdd
        self.ramp = char.ramp(SLEW)
        self.edge = BISECTION_EDGE
        self.clock_middle = self.edge + self.ramp / 2

        # a first pulse stores the old D in both latches
        preset = [(0.2 * NS, self.ramp), (0.7 * NS, self.ramp)]
        self.clock = char.levels(vdd, 0, preset + [(self.edge, self.ramp)])
        self.stop = self.edge + RESOLVE_SPAN[bench.corner.name]
        self.true, self.complement = bench.nets[first_master(bench.nets)]
        old = 0 if rising else 1
        params = []
        for latch in bench.nets:
            params += [f"alterparam {latch}_true={old * vdd!r}", f"alterparam {latch}_complement={(1 - old) * vdd!r}"]
        bench.session.command(*params, "reset")
        bench.settings = None
        # a run ends once the master has resolved past RESOLVED either way;
        # one still balanced runs to the stop
        bench.session.command(f"stop when v(apart) > {STOP_APART!r}", f"stop when v(apart) < {-STOP_APART!r}")

    def run(self, offset, settings):
        start = self.clock_middle - offset - self.ramp / 2
        if start <= 0.7 * NS + self.ramp:
            raise SorrelError(f"offset {offset / NS:.4g} ns puts the data edge before the bench starts")
        data = char.levels(self.bench.vdd, 0 if self.rising else 1, [(start, self.ramp)])
        self.bench.sources(self.clock, data)
        return self.bench.tran(settings, self.stop, ["v(clk)", f"v({self.true})", f"v({self.complement})"])

    def difference(self, waves):
        return [a - b for a, b in zip(waves[f"v({self.true})"], waves[f"v({self.complement})"])]

    def captures(self, offset, settings):
        """Whether the master ends on the new value; its sign decides, so
        a run still balanced at the stop is decided too."""
        final = self.difference(self.run(offset, settings))[-1]
        return (final > 0) == self.rising

    def balance(self, guess):
        """The balance offset t0 to PRECISION. A committed offset centres a
        tight bracket, which widens fourfold while its ends do not miss
        and capture, up to TIGHT_REACH. Past that, and without a guess,
        coarse steps with the loose settings go from the wide range to
        COARSE, then tight steps from a bracket whose ends the tight
        settings confirm, as if there were no committed offset."""
        if guess is not None and abs(guess) < offsets.LIMIT:
            found = self.tight_bracket(guess - PRECISION / 2, guess + PRECISION / 2, TIGHT_REACH)
            if found is not None:
                return self.halve(*found)
        wide = (-offsets.LIMIT, offsets.LIMIT)
        if self.captures(wide[0], LOOSE) or not self.captures(wide[1], LOOSE):
            raise NoFit(f"the master does not capture with D {wide[1] / NS:g} ns ahead of CLK "
                        f"and miss with D {-wide[0] / NS:g} ns behind it")
        high = char.least_passing(lambda offset: self.captures(offset, LOOSE), None, wide,
                                  tolerance=COARSE, what=f"balance offset, D {'rise' if self.rising else 'fall'}")
        low = high - COARSE
        for _ in range(char.WIDENINGS):
            low_captures, high_captures = self.captures(low, TIGHT), self.captures(high, TIGHT)
            if high_captures and not low_captures:
                break
            if low_captures:
                low -= COARSE
            if not high_captures:
                high += COARSE
        else:
            raise NoFit("balance offset: the tight settings found no miss and capture within "
                        f"{char.WIDENINGS} ps of the coarse bracket")
        return self.halve(low, high)

    def tight_bracket(self, low, high, reach):
        """A bracket (low, high) whose high end captures and low end misses
        with the tight settings, widened fourfold from the one given,
        keeping the end that is right; None once it would span more than
        reach."""
        low_captures, high_captures = self.captures(low, TIGHT), self.captures(high, TIGHT)
        width = high - low
        while not (high_captures and not low_captures):
            width *= 4
            if width > reach:
                return None
            if not high_captures:
                low, low_captures = high, False
                high += width
                high_captures = self.captures(high, TIGHT)
            else:
                high, high_captures = low, True
                low -= width
                low_captures = self.captures(low, TIGHT)
        return low, high

    def halve(self, low, high):
        while high - low > PRECISION:
            middle = (low + high) / 2
            if self.captures(middle, TIGHT):
                high = middle
            else:
                low = middle
        return (low + high) / 2

    def resolution(self, offset):
        """Time from the CLK 50% point to the last time the master's nodes
        come RESOLVED apart, in the sense that they end in."""
        waves = self.run(offset, TIGHT)
        difference = self.difference(waves)
        sense = 1 if difference[-1] > 0 else -1
        clock_time = measure.crossing(waves.time, waves["v(clk)"], 0.5 * self.bench.vdd, True, self.edge, "CLK")
        last = None
        for index in range(1, len(waves.time)):
            if waves.time[index] <= clock_time:
                continue
            before, now = sense * difference[index - 1] - RESOLVED, sense * difference[index] - RESOLVED
            if before < 0 <= now:
                share = -before / (now - before)
                last = waves.time[index - 1] + share * (waves.time[index] - waves.time[index - 1])
        if last is None or sense * difference[-1] < RESOLVED:
            raise NoFit(f"offset {offset!r} s: the master was not {RESOLVED} V apart by {self.stop / NS:.2f} ns")
        return last - clock_time


def bisection_edge(bench, rising, guess):
    """t0, the resolution times and the fit for one data sense."""
    bisection = Bisection(bench, rising)
    sides = {"capture": [], "miss": []}
    result = {"points": sides}
    try:
        bench.session.group = "offset bisection"
        t0 = result["t0"] = bisection.balance(guess)
        bench.session.group = "resolution"
        for d in OFFSETS:
            sides["capture"].append((d, bisection.resolution(t0 + d)))
            sides["miss"].append((d, bisection.resolution(t0 - d)))
        tau, intercepts, slopes = fit_resolution(sides)
    except NoFit as error:
        result["no_fit"] = str(error)
        return result
    result.update(tau=tau, intercepts=intercepts, slopes=slopes, window=window(tau, intercepts),
                  window_capture=math.exp(intercepts["capture"] / tau))
    return result


# ----------------------------------------------------------------------
# Latch decay
# ----------------------------------------------------------------------

def flat(level, vdd):
    return [(0.0, level * vdd), (1.0, level * vdd)]


def decay_latch(bench, latch, netlist, cell, start="balance"):
    """Decay tau, regen_db and the hand check of one latch in its
    holding phase. The runs start from the loop's own balance point;
    start="tied" starts them from the tie's voltage instead, which is
    wrong wherever the two inverters differ and is kept for its test."""
    if start not in ("balance", "tied"):
        raise SorrelError(f"decay start {start} is neither balance nor tied")
    session, vdd = bench.session, bench.vdd
    true, complement = bench.nets[latch]
    clock = HOLDING[char.latch_kind(latch)]

    # every latch preset to D = 0, then the held one balanced by a tie
    params = []
    for name in bench.nets:
        params += [f"alterparam {name}_true=0", f"alterparam {name}_complement={vdd!r}"]
    session.command(*params, "reset")
    bench.settings = None
    bench.sources(flat(clock, vdd), flat(0, vdd))
    session.command(f"alter vtie_{latch} dc = 1")
    tied = session.op([f"v({true})", f"v({complement})"])[f"v({true})"]
    session.command(f"alterparam {latch}_true={tied!r}", f"alterparam {latch}_complement={tied!r}", "reset")
    bench.sources(flat(clock, vdd), flat(0, vdd))

    # the loop's own balance point
    names = [f"v({true})", f"v({complement})"]
    point = session.op(names)
    balance = (point[names[0]], point[names[1]])
    if not all(0.1 * vdd < value < 0.9 * vdd for value in balance):
        note = (f"the operating point found no balance point ({balance[0]:.4f} V, {balance[1]:.4f} V "
                f"from a tie at {tied:.4f} V)")
    else:
        note = None
    try:
        hand = hand_check(bench, latch, netlist, cell)
    except NoFit as error:
        hand = {"tau": None, "no_fit": str(error)}
    if start == "tied":
        balance = (tied, tied)

    # two runs pushed apart along the difference, ended DECAY_TAUS hand
    # taus after the release, or run again to the full span where they
    # have not resolved apart by then
    full = RELEASE + max(REGEN_SPAN, RESOLVE_SPAN[bench.corner.name])
    stop = full if hand["tau"] is None else min(full, RELEASE + max(REGEN_SPAN, DECAY_TAUS * hand["tau"]))

    def apart(waves, t):
        return measure.value_at(waves.time, waves[names[0]], t) - measure.value_at(waves.time, waves[names[1]], t)

    plus, minus = pushed_runs(bench, latch, balance, names, stop)
    if stop < full and not resolved_apart((apart(plus, plus.time[-1]), apart(minus, minus.time[-1])), vdd):
        plus, minus = pushed_runs(bench, latch, balance, names, full)
    times = [t for t in plus.time if t >= RELEASE]
    difference = [apart(plus, t) - apart(minus, t) for t in times]
    tau, regen_db, reason = decay_fit(times, difference)
    ends = (apart(plus, times[-1]), apart(minus, times[-1]))
    if tau is not None and not resolved_apart(ends, vdd):
        tau, reason = None, f"the two runs did not resolve apart (they end {ends[0]:.3f} V and {ends[1]:.3f} V)"
    if note is not None:
        tau, reason = None, note
    return {"tied": tied, "balance": list(balance), "tau": tau, "regen_db": regen_db,
            "no_fit": reason, "hand": hand, "ends": list(ends), "start": difference[0]}


def pushed_runs(bench, latch, balance, names, stop):
    """The two decay runs of a latch, its nodes pushed NUDGE each way off
    the balance point and let go at RELEASE."""
    session = bench.session
    # a control edge of 1 ps, since a sharper one can stall the first step
    session.command(f"alter @vhold_{latch}[pwl] = {spice.pwl([(0.0, 1.0), (RELEASE / 2, 1.0), (RELEASE, 0.0)])}")
    runs = {}
    for sense in (1, -1):
        session.command(f"alter vf_{latch}_true dc = {spice.number(balance[0] + sense * NUDGE)}",
                        f"alter vf_{latch}_complement dc = {spice.number(balance[1] - sense * NUDGE)}")
        runs[sense] = bench.tran(TIGHT, stop, names)
    session.command(f"alter @vhold_{latch}[pwl] = {spice.pwl([(0.0, 0.0), (1.0, 0.0)])}")
    return runs[1], runs[-1]


def resolved_apart(ends, vdd):
    """Whether the run pushed up ends high and the run pushed down ends
    low, each past half the supply."""
    return ends[0] > 0.5 * vdd and ends[1] < -0.5 * vdd


# ----------------------------------------------------------------------
# Hand check
# ----------------------------------------------------------------------

DEVICE_PARAMETERS = ("gm", "gds", "gmbs", "cgg", "cdd", "css", "capbd", "capbs")


def device_path(device):
    return f"m.xdut.{device.name}.m{device.model}"


def hand_check(bench, latch, netlist, cell):
    """C / gm of the latch at its balance point. A node's C is its wiring
    plus the gate, drain and source capacitance of what it touches, with
    the nodes that an on device joins to it (an open transmission gate,
    a feedback stack). Its gm is that of the devices whose gate is the
    other node and whose channel reaches it."""
    devices, wiring = read_netlist(netlist, cell)
    vdd = bench.vdd
    rails = {"VGND", "VNB", "VPWR", "VPB"}
    true, complement = (net.split(".", 1)[1] for net in bench.nets[latch])

    ports = {"CLK": "v(clk)", "D": "v(d)", "Q": "v(q)"}
    vectors = {net: ports.get(net, f"v(xdut.{net})") for net in {device.gate for device in devices} - rails}
    volts = bench.session.op(sorted(set(vectors.values())))
    level = {net: volts[vector] for net, vector in vectors.items()}
    level.update({"VGND": 0.0, "VNB": 0.0, "VPWR": vdd, "VPB": vdd})

    def on(device):
        gate = level.get(device.gate)
        if gate is None:
            return False
        return gate > 0.9 * vdd if "nfet" in device.model else gate < 0.1 * vdd

    lines = [f"print @{device_path(device)}[{name}]" for device in devices for name in DEVICE_PARAMETERS]
    output = bench.session.command(*lines)
    values = {}
    for line in output.splitlines():
        found = re.match(r"^\s*@(\S+)\[(\w+)\]\s*=\s*(\S+)\s*$", line)
        if found:
            key = (found.group(1).lower(), found.group(2))
            values[key] = spice.printed(found.group(3), f"hand check, {found.group(1)}[{found.group(2)}]")
    for device in devices:
        for name in DEVICE_PARAMETERS:
            if (device_path(device), name) not in values:
                raise SorrelError(f"hand check: ngspice printed no {name} of {device_path(device)}")

    def joined(node, other):
        found, frontier = {node}, [node]
        while frontier:
            net = frontier.pop()
            for device in devices:
                if not on(device) or device.gate in (node, other):
                    continue
                for a, b in ((device.drain, device.source), (device.source, device.drain)):
                    if a == net and b not in found and b not in rails and b != other:
                        found.add(b)
                        frontier.append(b)
        return found

    def capacitance(nets):
        total = sum(wiring.get(net, 0.0) for net in nets)
        for device in devices:
            path = device_path(device)
            if device.gate in nets:
                total += values[(path, "cgg")]
            if device.drain in nets:
                total += values[(path, "cdd")] + values[(path, "capbd")]
            if device.source in nets:
                total += values[(path, "css")] + values[(path, "capbs")]
        return total

    def parameter(device, name):
        return abs(values[(device_path(device), name)])

    def transconductance(node, nets, other):
        """A driver that reaches the node through a stack node loses the
        share of its current that its own gds takes from that node."""
        total = 0.0
        for device in devices:
            if device.gate != other:
                continue
            for end in (device.drain, device.source):
                if end == node:
                    total += parameter(device, "gm")
                elif end in nets:
                    path = sum(parameter(pass_device, "gm") + parameter(pass_device, "gds")
                               + parameter(pass_device, "gmbs") for pass_device in devices
                               if on(pass_device) and pass_device.gate not in (node, other)
                               and end in (pass_device.drain, pass_device.source))
                    total += parameter(device, "gm") * path / (path + parameter(device, "gds"))
        return total

    def conductance(nets):
        return sum(abs(values[(device_path(device), "gds")]) for device in devices
                   if (device.drain in nets) != (device.source in nets))

    true_nets, complement_nets = joined(true, complement), joined(complement, true)
    caps = (capacitance(true_nets), capacitance(complement_nets))
    gms = (transconductance(true, true_nets, complement), transconductance(complement, complement_nets, true))
    gdss = (conductance(true_nets), conductance(complement_nets))
    return {"tau": hand_tau(caps, gms, gdss), "capacitance": list(caps), "gm": list(gms), "gds": list(gdss),
            "nets": [sorted(true_nets), sorted(complement_nets)]}


# ----------------------------------------------------------------------
# Clock to Q and energy, beside the reference
# ----------------------------------------------------------------------

def pair_deck(cell, reference, corner, netlists, header):
    """The cell and its reference on one CLK, each with its own D, supply
    and load, since a synchroniser's Q follows D later than the
    reference's."""
    lines = [f"* sorrel tau {cell} beside {reference} {corner.name}", *models(corner, header)]
    for path in dict.fromkeys(netlists.values()):
        lines.append(f".include \"{Path(path).resolve()}\"")
    lines += [f".param supply={corner.vdd!r}", char.OPTIONS, "VCLK clk 0 pwl(0 0 1 0)"]
    for tag, name in (("dut", cell), ("ref", reference)):
        ports = char.subckt_ports(netlists[name], name)
        nodes = {"CLK": "clk", "D": f"d_{tag}", "Q": f"q_{tag}", "VGND": "0", "VNB": "0",
                 "VPB": f"vpwr_{tag}", "VPWR": f"vpwr_{tag}"}
        if sorted(ports) != sorted(nodes):
            raise SorrelError(f"{name} has ports {' '.join(ports)}, the bench drives {' '.join(nodes)}")
        lines += [f"VD_{tag} d_{tag} 0 pwl(0 0 1 0)",
                  f"VPWR_{tag} vpwr_{tag} 0 {{supply}}",
                  f"X{tag} {' '.join(nodes[port] for port in ports)} {name}",
                  f"CLOAD_{tag} q_{tag} 0 1e-15"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def reference_loads(reference, corner):
    """The third and sixth load index points of the reference's clock to
    Q table in the kit's Liberty at this corner, in farads."""
    path = paths.kit_file(KIT_LIBERTY.format(corner.liberty))
    start = re.compile(r'^\s*cell\s*\(\s*"?' + re.escape(reference) + r'"?\s*\)\s*\{')
    lines, depth = [], 0
    with open(path) as kit:
        for line in kit:
            if not lines and not start.match(line):
                continue
            lines.append(line)
            depth += line.count("{") - line.count("}")
            if depth == 0:
                break
    if not lines:
        raise SorrelError(f"{path} has no cell {reference}")
    library = liberty.parse("library (kit) {\n" + "".join(lines) + "}\n", str(path))
    group = library.first("cell")
    for pin in group.all("pin"):
        if pin.name != "Q":
            continue
        for timing in pin.all("timing"):
            rise = timing.first("cell_rise")
            if rise is not None:
                index = liberty.read_table(rise).index_2
                if index is None or len(index) <= max(LOAD_POINTS):
                    raise SorrelError(f"{path}: {reference} Q cell_rise has no sixth load point")
                return [index[point] * 1e-12 for point in LOAD_POINTS]
    raise SorrelError(f"{path}: {reference} has no cell_rise on pin Q")


def outcome(check, *arguments):
    """A check on the cell's waveforms whose failure is the design's, not
    the simulation's."""
    try:
        return check(*arguments)
    except SorrelError as error:
        raise NoFit(str(error)) from None


def pair_run(session, clock, data, loads, stop):
    """data holds the D waveform of the cell and of the reference."""
    session.command(f"alter @vclk[pwl] = {spice.pwl(clock)}", f"alter @vd_dut[pwl] = {spice.pwl(data[0])}",
                    f"alter @vd_ref[pwl] = {spice.pwl(data[1])}",
                    f"alter cload_dut = {spice.number(loads[0])}", f"alter cload_ref = {spice.number(loads[1])}")
    vectors = ["v(clk)", "v(q_dut)", "v(q_ref)", "i(vpwr_dut)", "i(vpwr_ref)"]
    return session.tran(char.STEP, stop, vectors)


def clock_to_q(session, vdd, load, corner, latency=(1, 1)):
    """Q rise and Q fall delay of both cells at one load, CLK at SLEW and
    D settled long before each edge. latency gives the rising edges from
    D to Q of the cell and the reference; the later one sets the edges
    that are timed, and each cell's D moves that many edges before."""
    r = char.ramp(SLEW)
    half = char.half_period(SLEW, load * 1e12, corner)
    start = 0.2 * NS
    most = max(latency)
    edges = [start + k * half for k in range(2 * most + 4)]
    clock = char.levels(vdd, 0, [(edge, r) for edge in edges[:-1]])
    data = [char.levels(vdd, 0, [(start + (2 * (most - count) + 1.5) * half, r),
                                 (start + (2 * (most - count) + 3.5) * half, r)]) for count in latency]
    waves = pair_run(session, clock, data, (load, load), edges[-1])
    delays = {}
    for tag in ("dut", "ref"):
        for rising, edge in ((True, 2 * most), (False, 2 * most + 2)):
            what = f"clock to Q of {tag} at {load / FF:.3g} fF, Q {'rise' if rising else 'fall'}"
            outcome(char.settled, waves, f"q_{tag}", edges[edge], 0 if rising else 1, vdd, what)
            outcome(char.settled, waves, f"q_{tag}", edges[edge + 1], 1 if rising else 0, vdd, what)
            clock_time = measure.crossing(waves.time, waves["v(clk)"], 0.5 * vdd, True, edges[edge], "CLK")
            output = outcome(measure.crossing, waves.time, waves[f"v(q_{tag})"], 0.5 * vdd, rising, edges[edge],
                             f"q_{tag}")
            delays[(tag, "rise" if rising else "fall")] = output - clock_time
    return delays


def cycle_energy(session, vdd, state):
    """VPWR energy of one CLK cycle of each cell with D and every stage
    steady, over ENERGY_CYCLES after WARM_CYCLES."""
    r = char.ramp(SLEW)
    start = 0.2 * NS
    cycles = WARM_CYCLES + ENERGY_CYCLES
    edges = []
    for k in range(cycles):
        edges += [(start + k * CLOCK_PERIOD, r), (start + (k + 0.5) * CLOCK_PERIOD, r)]
    clock = char.levels(vdd, 0, edges)
    stop = start + cycles * CLOCK_PERIOD
    steady = char.levels(vdd, state, [])
    waves = pair_run(session, clock, (steady, steady), (ENERGY_LOAD, ENERGY_LOAD), stop)
    begin = start + WARM_CYCLES * CLOCK_PERIOD
    energy = {}
    for tag in ("dut", "ref"):
        outcome(char.settled, waves, f"q_{tag}", begin, state, vdd, f"energy of {tag} with D={state}")
        outcome(char.settled, waves, f"q_{tag}", stop, state, vdd, f"energy of {tag} with D={state}")
        power = [-vdd * current for current in waves[f"i(vpwr_{tag})"]]
        energy[tag] = measure.integral(waves.time, power, begin, stop) / ENERGY_CYCLES
    return energy


def pair_group(cell, reference, corner, netlists, header, folder, timeout):
    session = spice.Session(pair_deck(cell, reference, corner, netlists, header), folder, timeout)
    session.group = "pair runs"
    try:
        vdd = corner.vdd
        result = {"loads": reference_loads(reference, corner), "transients": 0}
        try:
            tcq = {}
            for name, load in zip(("light", "heavy"), result["loads"]):
                result["transients"] += 1
                latency = (stage_count(cell), stage_count(reference))
                for (tag, edge), value in clock_to_q(session, vdd, load, corner, latency).items():
                    tcq.setdefault(tag, {})[f"{edge}_{name}"] = value
            result["tcq"] = tcq
        except NoFit as error:
            result["tcq_no_fit"] = str(error)
        try:
            energy = {}
            for state in (0, 1):
                result["transients"] += 1
                for tag, value in cycle_energy(session, vdd, state).items():
                    energy.setdefault(tag, {})[f"d{state}"] = value
            result["energy"] = energy
        except NoFit as error:
            result["energy_no_fit"] = str(error)
        result["profile"] = session.profile
        return result
    finally:
        session.close()


# ----------------------------------------------------------------------
# Clock edges at each latch, beside sosy_dfxmh_1
# ----------------------------------------------------------------------

CLOCK_REFERENCE = "sosy_dfxmh_1"
CLOCK_RULE = 5.0           # %, from sosy_dfxmh_1: clock delays and slews at each latch, CLK widths
CLOCK_NETS = {"clkn": False, "clkp": True}   # whether the net moves with CLK
# the first drawn sosy_sync2_1's clkn was still 20 mV short of the rail
# 1 ns after CLK fell at ss
CLOCK_PHASE = 2.0 * NS
CLOCK_QUANTITIES = ("delay", "slew")
# a 10 ps largest step, as in the delay runs, moved a clock slew by
# 0.66 ps from a 0.25 ps step's, and 2 ps keeps every figure within 0.05 ps
CLOCK_STEP = 2e-12

# the input gate and the clocked feedback of a master sit on its
# complement node (ma), those of a slave on its true node (sa)
STORAGE = {"master": 1, "slave": 0}


def clocked_gates(path, cell):
    """Gate pieces of clkn and clkp at each latch, {latch: {net: [piece]}}.
    A latch's clocked devices have the net on the gate and the latch's
    storage node on the drain or source. Each net must reach both the
    input gate and the feedback of every latch."""
    found = subckt.read(path, cell)
    devices = [(device.gate, *(subckt.net(node) for node in (device.drain, device.gate, device.source)))
               for device in found.devices]
    # A clocked feedback device ends on a stack node that it shares with
    # its data device alone. The input gate ends on a net that a driver
    # and the other half of the transmission gate share too. Telling the
    # two apart by the stack, not by the data device's gate, keeps a latch
    # whose feedback is miswired measurable.
    touches = Counter(end for _, drain, _, source in devices for end in {drain, source})
    gates = {}
    for latch, pair in latch_nets(cell).items():
        nets = [name.split(".", 1)[1] for name in pair]
        storage = nets[STORAGE[char.latch_kind(latch)]]
        gates[latch] = {}
        for clock in CLOCK_NETS:
            parts = {"input gate": set(), "feedback": set()}
            for piece, drain, gate, source in devices:
                if gate != clock or storage not in (drain, source):
                    continue
                far = source if drain == storage else drain
                parts["feedback" if touches[far] == 2 else "input gate"].add(piece)
            for part, pieces in parts.items():
                if not pieces:
                    raise SorrelError(f"{paths.shown(path)}: the {latch} of {cell} has no device gated by {clock} "
                                      f"in its {part} on {storage}")
            gates[latch][clock] = sorted(parts["input gate"] | parts["feedback"])
    return gates


def clock_deck(cell, corner, netlists, header):
    """The cell and sosy_dfxmh_1 on one CLK, D low, ENERGY_LOAD on each Q,
    and every latch of both preset to D."""
    lines = [f"* sorrel tau {cell} clock edges beside {CLOCK_REFERENCE} {corner.name}", *models(corner, header)]
    for path in dict.fromkeys(netlists.values()):
        lines.append(f".include \"{Path(path).resolve()}\"")
    lines += [f".param supply={corner.vdd!r}", char.OPTIONS,
              "VPWR vpwr 0 {supply}", "VCLK clk 0 pwl(0 0 1 0)", "VD d 0 0"]
    nodeset = []
    for tag, name in (("dut", cell), ("ref", CLOCK_REFERENCE)):
        for true, complement in latch_nets(name).values():
            for node, level in ((true, 0.0), (complement, corner.vdd)):
                nodeset.append(f"v(x{tag}.{node.split('.', 1)[1]})={level!r}")
        ports = char.subckt_ports(netlists[name], name)
        nodes = {"CLK": "clk", "D": "d", "Q": f"q_{tag}", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
        if sorted(ports) != sorted(nodes):
            raise SorrelError(f"{name} has ports {' '.join(ports)}, the bench drives {' '.join(nodes)}")
        lines += [f"X{tag} {' '.join(nodes[port] for port in ports)} {name}",
                  f"CLOAD_{tag} q_{tag} 0 {spice.number(ENERGY_LOAD)}"]
    lines += [".nodeset " + " ".join(nodeset), ".end"]
    return "\n".join(lines) + "\n"


def clock_edges(waves, tag, gates, measured, vdd):
    """Delay from CLK's 50% point to each net's 50% point, and its 20% to
    80% slew, at each latch of one instance and each CLK edge."""
    found = {}
    clock_wave = waves["v(clk)"]
    for latch, nets in gates.items():
        for net, pieces in nets.items():
            for edge, begin in measured.items():
                clock_rising = edge == "rise"
                rising = CLOCK_NETS[net] == clock_rising
                clock_time = measure.crossing(waves.time, clock_wave, 0.5 * vdd, clock_rising, begin, "CLK")
                chosen = None
                for piece in pieces:
                    node, what = f"x{tag}.{piece}", f"{net} at the {latch} of x{tag} ({piece})"
                    outcome(char.settled, waves, node, begin, 0 if rising else 1, vdd, what)
                    wave = waves[f"v({node})"]
                    middle = outcome(measure.crossing, waves.time, wave, 0.5 * vdd, rising, begin, what)
                    first, last = outcome(measure.transition, waves.time, wave, 0.2 * vdd, 0.8 * vdd, rising,
                                          begin, what)
                    figures = {"delay": middle - clock_time, "slew": last - first, "piece": piece}
                    # the latch has switched once its last clocked gate has, so of
                    # two pieces of one net the later is taken
                    if chosen is None or figures["delay"] > chosen["delay"]:
                        chosen = figures
                found.setdefault(latch, {}).setdefault(net, {})[edge] = chosen
    return found


def clock_group(cell, corner, netlists, header, folder, timeout):
    """Clock delays and slews at every latch of the cell and of
    sosy_dfxmh_1, in one transient with a CLK rise from rest and a fall.
    netlists holds the cell's and the reference's; a lone entry serves
    both."""
    gates = {"dut": clocked_gates(netlists[cell], cell),
             "ref": clocked_gates(netlists[CLOCK_REFERENCE], CLOCK_REFERENCE)}
    session = spice.Session(clock_deck(cell, corner, netlists, header), folder, timeout)
    session.group = "clock"
    try:
        vdd = corner.vdd
        measured = {"rise": 0.2 * NS, "fall": 0.2 * NS + CLOCK_PHASE}
        clock = char.levels(vdd, 0, [(edge, char.ramp(SLEW)) for edge in measured.values()])
        nodes = sorted({f"x{tag}.{piece}" for tag, latches in gates.items()
                        for nets in latches.values() for pieces in nets.values() for piece in pieces})
        vectors = ["v(clk)", "v(q_dut)", "v(q_ref)"] + [f"v({node})" for node in nodes]
        session.command(f"alter @vclk[pwl] = {spice.pwl(clock)}")
        waves = session.tran(CLOCK_STEP, measured["fall"] + CLOCK_PHASE, vectors)
        result = {"transients": 1, "gates": gates}
        try:
            for tag in gates:
                for when in (0.0, waves.time[-1]):
                    outcome(char.settled, waves, f"q_{tag}", when, 0, vdd, f"clock run of x{tag} with D low")
            result["edges"] = {tag: clock_edges(waves, tag, gates[tag], measured, vdd) for tag in gates}
        except NoFit as error:
            result["clock_no_fit"] = str(error)
        result["profile"] = session.profile
        return result
    finally:
        session.close()


def worst_deviation(ours, reference, what):
    """The largest |ours / reference - 1| in percent over the keys that
    both give, and its key; a key of one side alone is an error."""
    if not ours or set(ours) != set(reference):
        raise SorrelError(f"{what}: the cell gives {sorted(ours)} and the reference {sorted(reference)}")
    for side, values in (("cell", ours), ("reference", reference)):
        for key, value in values.items():
            if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise SorrelError(f"{what}: the {side}'s {key} is {value}, not a positive number")
    key = max(ours, key=lambda name: abs(ours[name] / reference[name] - 1))
    return 100 * abs(ours[key] / reference[key] - 1), key


def within_rule(percent):
    return percent <= CLOCK_RULE


def clock_figures(clock, reasons):
    """Each latch's clock delays and slews in ps, sosy_dfxmh_1's beside
    them, and clock_rule_pct: the worst deviation of any of the cell's
    from the reference's latch of the same kind."""
    if "edges" not in clock:
        reasons.append(f"no clock_rule_pct: {clock['clock_no_fit']}")
        return {}
    found, ours, reference = {}, {}, {}
    for tag, prefix in (("dut", "clock"), ("ref", "clock_ref")):
        for latch, nets in clock["edges"][tag].items():
            for net, edges in nets.items():
                for edge, figures in edges.items():
                    for quantity in CLOCK_QUANTITIES:
                        found[f"{prefix}_{latch}_{net}_{edge}_{quantity}_ps"] = figures[quantity] / PS
    references = clock["edges"]["ref"]
    for latch, nets in clock["edges"]["dut"].items():
        kind = char.latch_kind(latch)
        if kind not in references:
            raise SorrelError(f"clock_rule_pct: {CLOCK_REFERENCE} has no {kind} latch for the {latch}")
        for net, edges in nets.items():
            for edge, figures in edges.items():
                for quantity in CLOCK_QUANTITIES:
                    key = f"{latch} {net} {edge} {quantity}"
                    ours[key] = figures[quantity]
                    reference[key] = references[kind][net][edge][quantity]
    found["clock_rule_pct"], clock["worst"] = worst_deviation(ours, reference, "clock_rule_pct")
    return found


# ----------------------------------------------------------------------
# CLK widths and sign-off figures against sosy_dfxmh_1
# ----------------------------------------------------------------------

SIGNOFF_CONFIG = paths.ROOT / "signoff" / "sorrel.toml"
SIGNOFF_VALUES = BUILD / "signoff" / "sorrel" / "spec" / "values.csv"
SIGNOFF_COLUMNS = ["row", "where", "value", "unit", "netlist"]
WIDTH_SIDES = {"high": "rise_constraint", "low": "fall_constraint"}


def clock_widths(path, cell):
    """Least CLK high and low widths in ns of a cell's Liberty file, from
    its min_pulse_width timing on pin CLK, by side and CLK slew."""
    library = liberty.parse(paths.read_text(path, "Liberty file"), str(path))
    group = library.first("cell", cell)
    if group is None:
        raise SorrelError(f"{path} has no cell {cell}")
    pin = group.first("pin", "CLK")
    if pin is None:
        raise SorrelError(f"{path}: {cell} has no pin CLK")
    timings = [timing for timing in pin.all("timing")
               if timing.value("timing_type") == "min_pulse_width" and timing.value("related_pin") == "CLK"]
    if len(timings) != 1:
        raise SorrelError(f"{path}: pin CLK of {cell} has {len(timings)} min_pulse_width timings, not one")
    widths = {}
    for side, kind in WIDTH_SIDES.items():
        found = timings[0].first(kind)
        if found is None:
            raise SorrelError(f"{path}: the min_pulse_width timing of {cell} has no {kind}")
        table = liberty.read_table(found)
        if table.index_2 is not None:
            raise SorrelError(f"{path}: the {kind} of {cell}'s min_pulse_width has two indices, not one")
        for slew, width in zip(table.index_1, table.values[0]):
            widths[f"{side} width at {slew:g} ns"] = width
    return widths


def signoff_values(path=SIGNOFF_VALUES):
    """signoff's spec/values.csv by row and place, {(row, where): [value]}."""
    lines = list(csv.reader(io.StringIO(paths.read_text(path, "signoff values file"))))
    if not lines or lines[0] != SIGNOFF_COLUMNS:
        raise SorrelError(f"{path} begins {lines[0] if lines else 'with nothing'}, not with signoff's "
                          f"columns {','.join(SIGNOFF_COLUMNS)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(SIGNOFF_COLUMNS):
            raise SorrelError(f"{path}:{number}: {len(fields)} fields, not {len(SIGNOFF_COLUMNS)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise SorrelError(f"{path}:{number}: value '{fields[2][:40]}' is not a number") from None
        if not math.isfinite(value):
            raise SorrelError(f"{path}:{number}: value {fields[2]} is not finite")
        values.setdefault((fields[0], fields[1]), []).append(value)
    return values


def spec_figures(config=SIGNOFF_CONFIG):
    """The figure of each [[spec]] row of a signoff configuration and of
    the files that it includes, by row name."""
    figures, pending, seen = {}, [Path(config)], set()
    while pending:
        path = pending.pop()
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        try:
            data = tomllib.loads(paths.read_text(path, "signoff configuration"))
        except tomllib.TOMLDecodeError as error:
            raise SorrelError(f"{path} is not TOML: {error}") from None
        include = data.get("include", [])
        pending += [paths.ROOT / name for name in ([include] if isinstance(include, str) else include)]
        for row in data.get("spec", []):
            if not isinstance(row, dict) or not isinstance(row.get("name"), str):
                raise SorrelError(f"{path}: a [[spec]] row has no name")
            figures[row["name"]] = row.get("figure")
    return figures


def signoff_figure(values, figures, figure, corner):
    """The value that signoff judged of one bench figure at one corner,
    taken through the [[spec]] rows that name it."""
    names = [name for name, found in figures.items() if found == figure]
    if not names:
        raise SorrelError(f"no [[spec]] row has the figure {figure}, so signoff records no value of it")
    found = {value for name in names for value in values.get((name, corner), [])}
    if len(found) != 1:
        raise SorrelError(f"signoff's values hold {len(found)} values of {figure} at {corner} "
                          f"(rows {', '.join(names)}), not one")
    return found.pop()


def window_deviation(values, figures, bench, corner):
    """How far in percent a cell's Tw at a corner lies from sosy_dfxmh_1's."""
    ours = signoff_figure(values, figures, f"{bench}.window_ps", corner)
    reference = signoff_figure(values, figures, "tau_dfxmh_1.window_ps", corner)
    return worst_deviation({"window_ps": ours}, {"window_ps": reference}, f"{bench} window_ps at {corner}")[0]


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# Seconds that each job of sosy_sync2_1's run at tt took with its five
# sessions on two cores, as its profile printed them (README section
# 3.2); the two data edges share the bisection's and resolution's. Jobs
# start longest first, so that the shortest fill in at the end.
JOB_COST = {"pair": 71.8, "rise": 70.3, "fall": 70.3, "decay": 40.8, "clock": 12.3}


def latch_job(kind, cell, corner, netlist, header, folder, timeout, guess=None):
    """One data edge's bisection (kind rise or fall), from the committed
    balance offset guess where there is one, or the decay of every latch."""
    bench = LatchBench(cell, corner, netlist, header, folder / kind, timeout)
    try:
        if kind in ("rise", "fall"):
            result = bisection_edge(bench, kind == "rise", guess)
        else:
            bench.session.group = "decay"
            result = {"latches": {latch: decay_latch(bench, latch, netlist, cell) for latch in bench.nets}}
        result["transients"] = bench.transients
        result["profile"] = bench.session.profile
        return result
    finally:
        bench.close()


def cell_jobs(cell, corner, netlist, header, folder, timeout, guesses=None, reference=None, clock=None):
    """The jobs of one cell at one corner, by kind: each data sense of the
    bisection, the decay of every latch and, beside a reference, clock to
    Q and energy. guesses holds the committed balance offsets by data
    edge; clock holds the netlists of the clock edge run beside
    sosy_dfxmh_1."""
    subckt.read(netlist, cell).require(char.probes(latch_nets(cell).values()))
    if clock is not None:
        for name, path in clock.items():
            clocked_gates(path, name)
    guesses = guesses or {}
    jobs = {kind: (latch_job, (kind, cell, corner, netlist, header, folder, timeout, guesses.get(kind)))
            for kind in ("rise", "fall")}
    jobs["decay"] = (latch_job, ("decay", cell, corner, netlist, header, folder, timeout))
    if reference is not None:
        netlists = {cell: netlist, reference[0]: reference[1]}
        jobs["pair"] = (pair_group, (cell, reference[0], corner, netlists, header, folder / "pair", timeout))
    if clock is not None:
        jobs["clock"] = (clock_group, (cell, corner, clock, header, folder / "clock", timeout))
    return jobs


def job_order(keys):
    """Job keys, whose last part is the kind, longest first by JOB_COST."""
    return sorted(keys, key=lambda key: (-JOB_COST.get(key[-1] if isinstance(key, tuple) else key, 0.0), str(key)))


def run_jobs(jobs, workers):
    """Results of each job by key, run on workers sessions at once, the
    longest first."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(jobs[key][0], *jobs[key][1]) for key in job_order(jobs)}
        return {key: futures[key].result() for key in jobs}


def totals(results, started):
    """Seconds, transients and the merged profile of one cell's runs."""
    runs = [result for result in results.values() if isinstance(result, dict)]
    results["seconds"] = time.monotonic() - started
    results["transients"] = sum(result["transients"] for result in runs)
    results["profile"] = spice.merge_profiles(*(result.get("profile", {}) for result in runs))
    return results


def measure_cell(cell, corner, netlist, header, folder, workers, timeout, reference=None, clock=None, guesses=None):
    """Every run of one cell at one corner, in parallel sessions (see
    cell_jobs)."""
    jobs = cell_jobs(cell, corner, netlist, header, folder, timeout, guesses, reference, clock)
    started = time.monotonic()
    return totals(run_jobs(jobs, workers), started)


def summary(results):
    """tau, Tw and the decay of each latch from one cell's runs; a
    figure that the waveforms do not give is left out with its reason."""
    figures, reasons = {}, []
    edges = [results[kind] for kind in ("rise", "fall")]
    for kind, edge in zip(("rise", "fall"), edges):
        if "tau" in edge:
            figures[f"tau_{kind}_ps"] = edge["tau"] / PS
            figures[f"window_{kind}_ps"] = edge["window"] / PS
            figures[f"window_{kind}_capture_ps"] = edge["window_capture"] / PS
        else:
            reasons.append(f"no tau for D {kind}: {edge['no_fit']}")
    if all("tau" in edge for edge in edges):
        figures["tau_ps"] = sum(edge["tau"] for edge in edges) / 2 / PS
        figures["window_ps"] = sum(edge["window"] for edge in edges) / 2 / PS
    for latch, decay in results["decay"]["latches"].items():
        figures[f"regen_{latch}_db"] = decay["regen_db"]
        if decay["hand"]["tau"] is None:
            reasons.append(f"no hand check for the {latch}: {decay['hand']['no_fit']}")
        else:
            figures[f"hand_tau_{latch}_ps"] = decay["hand"]["tau"] / PS
        if decay["tau"] is None:
            reasons.append(f"no decay tau for the {latch}: {decay['no_fit']}")
        else:
            figures[f"decay_tau_{latch}_ps"] = decay["tau"] / PS
    taus = [figures.get(f"decay_tau_{latch}_ps") for latch in mtbf_latches(results["decay"]["latches"])]
    if "window_ps" in figures and None not in taus:
        figures["mtbf_s"] = mtbf(1 / CLOCK_PERIOD, DATA_RATE, figures["window_ps"] * PS, [tau * PS for tau in taus])
    return figures, reasons


# ----------------------------------------------------------------------
# Kit references
# ----------------------------------------------------------------------

def read_reference(path, reference, corner, netlist, models_used):
    """The reference's figures from make tau-kit, which must have been
    made at this corner from the netlist now at that path, with the
    models that the cell's run uses."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError:
        raise SorrelError(f"missing kit reference {path} (make tau-kit writes it)") from None
    except ValueError as error:
        raise SorrelError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict) or data.get("corner") != corner.name:
        raise SorrelError(f"{path} was made at corner {data.get('corner') if isinstance(data, dict) else None}, "
                          f"not {corner.name}")
    cells = data.get("cells")
    if not isinstance(cells, dict):
        raise SorrelError(f"{path} has no table of cells")
    entry = cells.get(reference)
    if not isinstance(entry, dict):
        raise SorrelError(f"{path} holds no figures of {reference}")
    digest, name = netlist_digest(netlist), str(paths.shown(netlist))
    if entry.get("netlist") != name or entry.get("sha256") != digest:
        raise SorrelError(f"{paths.shown(path)} was made from {entry.get('netlist')} (sha256 "
                          f"{str(entry.get('sha256'))[:12]}), not from {name} as it is now (sha256 {digest[:12]})")
    if entry.get("models") != models_used:
        raise SorrelError(f"{paths.shown(path)} was made with the models {entry.get('models')}, "
                          f"and this run uses {models_used}")
    figures = entry.get("figures")
    if not isinstance(figures, dict):
        raise SorrelError(f"{path} has no figures of {reference}")
    for key, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SorrelError(f"{path}: {reference}'s {key} is {value!r}, not a finite number")
    return figures


def kit(cells, corners, netlists, out, workers, timeout):
    """make tau-kit: each reference at each corner into OUT/CORNER.json.
    The jobs of every corner share the workers, longest first."""
    guesses = {(cell, corner.name): offsets.guesses(cell, corner.name) for cell in cells for corner in corners}
    jobs, folders = {}, {}
    for corner in corners:
        for cell in cells:
            folder = folders[(corner.name, cell)] = BUILD / "tau" / "run" / cell / corner.name
            for kind, job in cell_jobs(cell, corner, netlists[cell], None, folder, timeout,
                                       guesses[(cell, corner.name)]).items():
                jobs[(corner.name, cell, kind)] = job
    started = time.monotonic()
    done = run_jobs(jobs, workers)
    for corner in corners:
        entries = {}
        for cell in cells:
            results = totals({kind: done[(corner.name, cell, kind)] for kind in ("rise", "fall", "decay")}, started)
            figures, reasons = summary(results)
            folder = folders[(corner.name, cell)]
            (folder / "results.json").write_text(json.dumps({"cell": cell, "corner": corner.name, "results": results,
                                                             "figures": figures, "reasons": reasons},
                                                            indent=1, default=str) + "\n")
            if reasons:
                raise SorrelError(f"{cell} at {corner.name}: " + "; ".join(reasons))
            netlist = netlists[cell]
            entries[cell] = {"netlist": str(paths.shown(netlist)), "sha256": netlist_digest(netlist),
                             "models": model_set(corner, None), "figures": figures,
                             "t0": offsets.found(results), "transients": results["transients"]}
            print(f"{cell} {corner.name}: {results['transients']} transients")
            for line in spice.profile_lines(f"  {cell} {corner.name}", results["profile"]):
                print(line)
        target = Path(out) / f"{corner.name}.json"
        paths.write_file(target, json.dumps({"corner": corner.name, "cells": entries}, indent=1) + "\n")
        print(f"wrote {paths.shown(target)}")
    print(f"sorrel tau --kit: {sum(len(corners) for _ in cells)} runs in {time.monotonic() - started:.1f} s")


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def register(subparsers):
    parser = subparsers.add_parser("tau", help="tau and window by bisection and latch decay, beside the kit reference")
    parser.add_argument("cell", nargs="+", help="a library cell, or with --kit the kit references")
    parser.add_argument("--corner", default="tt", help="corner of a cell's run (default tt)")
    parser.add_argument("--corners", default="tt,ss", help="corners of a --kit run (default tt,ss)")
    parser.add_argument("--netlist", type=Path, help="extracted netlist of the cell (default build/extracted/CELL.spice)")
    parser.add_argument("--header", type=Path, help="model lines to include, such as signoff's header")
    parser.add_argument("--reference", type=Path, help="kit figures (default build/tau/kit/CORNER.json)")
    parser.add_argument("--work", type=Path, help="run folder (default build/tau/run/CELL/CORNER)")
    parser.add_argument("--kit", action="store_true", help="measure kit references into build/tau/kit")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="parallel ngspice sessions (default 4)")
    parser.add_argument("--timeout", type=tools.seconds, default=spice.TIMEOUT,
                        help="seconds for one ngspice command (default 600)")
    parser.set_defaults(func=run)


def extracted(cell):
    path = BUILD / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise SorrelError(f"missing {paths.shown(path)} (signoff extract writes it)")
    return path


def run(args):
    if args.jobs < 1:
        raise SorrelError(f"-j {args.jobs} is not a positive number of sessions")
    if args.kit:
        known = {reference for reference, _ in REFERENCES.values()}
        for cell in args.cell:
            if cell not in known:
                raise SorrelError(f"{cell} is not a kit reference (references: {', '.join(sorted(known))})")
        netlists = {cell: extracted(cell) for cell in args.cell}
        kit(args.cell, corner_table.corner_list(args.corners), netlists, BUILD / "tau" / "kit", args.jobs, args.timeout)
        return 0

    if len(args.cell) != 1:
        raise SorrelError("one cell at a time")
    cell = paths.check_cell(args.cell[0])
    corner = corner_table.corner(args.corner)
    netlist = args.netlist or extracted(cell)
    if not Path(netlist).is_file():
        raise SorrelError(f"missing netlist {netlist}")
    reference, count = REFERENCES[cell]
    reference_netlist = extracted(reference)
    clock_netlists = {cell: netlist}
    if cell != CLOCK_REFERENCE:
        clock_netlists[CLOCK_REFERENCE] = extracted(CLOCK_REFERENCE)
    kit_figures = read_reference(args.reference or BUILD / "tau" / "kit" / f"{corner.name}.json",
                                 reference, corner, reference_netlist, model_set(corner, args.header))

    guesses = offsets.guesses(cell, corner.name)

    folder = args.work or BUILD / "tau" / "run" / cell / corner.name
    results = measure_cell(cell, corner, netlist, args.header, folder, args.jobs, args.timeout,
                           (reference, reference_netlist), clock_netlists, guesses)
    figures, reasons = summary(results)
    figures.update(ratios(figures, kit_figures, results["pair"], count, reasons, list(results["decay"]["latches"])))
    figures.update(clock_figures(results["clock"], reasons))
    (folder / "results.json").write_text(json.dumps({"cell": cell, "corner": corner.name, "results": results,
                                                     "figures": figures, "reasons": reasons},
                                                    indent=1, default=str) + "\n")
    for name in FIGURES + sorted(set(figures) - set(FIGURES)):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    for reason in reasons:
        print(f"sorrel tau: {reason}")
    if "worst" in results["clock"]:
        print(f"sorrel tau: clock_rule_pct is set by the {results['clock']['worst']}")
    for edge in ("rise", "fall"):
        if guesses[edge] is None:
            print(f"sorrel tau: no committed balance offset of {cell} D {edge} at {corner.name}, "
                  f"so its bisection started wide")
    for line in spice.profile_lines(f"sorrel tau: {cell} {corner.name}", results["profile"]):
        print(line)
    print(f"sorrel tau: {cell} {corner.name}, {results['transients']} transients in {results['seconds']:.1f} s")
    return 0


# the bench's figures first, in this order
FIGURES = ["tau_ps", "decay_tau_ps", "agree_pct", "regen_db", "window_ps", "tau_ratio", "tcq_ratio", "energy_ratio",
           "clock_rule_pct"]


def ratios(figures, kit_figures, pair, count, reasons, names=tuple(HOLDING)):
    """The bench's figures against the reference. names are the cell's
    latches; each is held to the reference's latch of the same kind."""
    first = first_master(names)
    found = {"regen_db": figures[f"regen_{first}_db"]}
    if f"decay_tau_{first}_ps" in figures:
        found["decay_tau_ps"] = figures[f"decay_tau_{first}_ps"]
        if "tau_ps" in figures:
            found["agree_pct"] = 100 * abs(figures["tau_ps"] - found["decay_tau_ps"]) / figures["tau_ps"]
    latches = {latch: figures.get(f"decay_tau_{latch}_ps") for latch in names}
    if all(value is not None for value in latches.values()):
        reference = {latch: kit_figures.get(f"decay_tau_{char.latch_kind(latch)}_ps") for latch in names}
        found["tau_ratio"] = worst_ratio(latches, reference, "tau_ratio")
    else:
        reasons.append("no tau_ratio, since a latch has no decay tau")
    if "tcq" in pair:
        found["tcq_ratio"] = worst_ratio(pair["tcq"]["dut"], pair["tcq"]["ref"], "tcq_ratio")
    else:
        reasons.append(f"no tcq_ratio: {pair['tcq_no_fit']}")
    if "energy" in pair:
        reference_energy = {state: count * value for state, value in pair["energy"]["ref"].items()}
        found["energy_ratio"] = worst_ratio(pair["energy"]["dut"], reference_energy, "energy_ratio")
    else:
        reasons.append(f"no energy_ratio: {pair['energy_no_fit']}")
    for key in ("tau_ps", "window_ps"):
        if key in kit_figures:
            found[f"ref_{key}"] = kit_figures[key]
    for latch in HOLDING:
        if f"decay_tau_{latch}_ps" in kit_figures:
            found[f"ref_decay_tau_{latch}_ps"] = kit_figures[f"decay_tau_{latch}_ps"]
    for tag in ("dut", "ref"):
        for key, value in pair.get("tcq", {}).get(tag, {}).items():
            found[f"tcq_{key}_{tag}_ps"] = value / PS
        for key, value in pair.get("energy", {}).get(tag, {}).items():
            found[f"energy_{key}_{tag}_fj"] = value / FF
    return found
