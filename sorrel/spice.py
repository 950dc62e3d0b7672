# ======================================================================
# spice.py  held-open ngspice sessions and waveform reading
# ======================================================================
import itertools
import math
import os
import re
import select
import selectors
import signal
import subprocess
import time
from pathlib import Path

from sorrel.errors import SorrelError, clip

TIMEOUT = 600  # s for one command; a transient of a row cell takes well under 10 s

# ngspice reports most failures on standard output and still goes on
TROUBLE = re.compile(r"^\s*(error|fatal)\b|failed!|timestep too small|simulation\(s\) aborted|"
                     r"no such command|singular matrix|cannot recover|unknown (parameter|device|model)",
                     re.IGNORECASE)


# ngspice can stall on a pwl breakpoint that a time step lands next to,
# by chance of the step sequence; the same transient with a slightly
# smaller largest step goes through
STALL = re.compile(r"timestep too small", re.IGNORECASE)
RETRY_STEPS = (1.0, 0.97, 0.93)


# the kit's ss models trip BSIM4's parameter check, which warns and goes
# on; a transient that a stop condition ends says so on standard error
BENIGN = re.compile(r"^(Checking parameters for BSIM 4\.5 model \S+|Warning: Eta0 = \S+ is negative\.|"
                    r"\d+ : condition met: stop +when .*|doAnalyses: pause requested|tran simulation interrupted)$")


class Stalled(SorrelError):
    """A transient that stopped with its time step too small."""


def number(value):
    """A time or value as ngspice reads it, with every digit of the double."""
    value = float(value)
    if not math.isfinite(value):
        raise SorrelError(f"not a finite number for ngspice: {value}")
    return repr(value)


def printed(text, what):
    """A number that ngspice printed, which must be finite."""
    try:
        value = float(text)
    except ValueError:
        raise SorrelError(f"{what}: unreadable number {clip(text, 40)}") from None
    if not math.isfinite(value):
        raise SorrelError(f"{what}: ngspice gave {text}")
    return value


def pwl(points):
    """The vector of an ngspice pwl source from (time, value) pairs."""
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SorrelError(f"pwl times do not rise: {times}")
    return "[ " + " ".join(f"{number(time)} {number(value)}" for time, value in points) + " ]"


# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

class Waves:
    """Vectors of one analysis, read from an ngspice wrdata file."""

    def __init__(self, columns):
        self.columns = columns
        self.time = columns["time"]

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise SorrelError(f"no vector {name} in the simulation output") from None


def read_wrdata(path, names):
    """Parse a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SorrelError(f"cannot read simulation output {path}: {error.strerror}") from None
    if not lines:
        raise SorrelError(f"simulation output {path} is empty")
    header = lines[0].split()
    wanted = ["time"] + [name.lower() for name in names]
    if [name.lower() for name in header] != wanted:
        raise SorrelError(f"simulation output {path} has columns {header}, expected {wanted}")
    rows = []
    for number_, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SorrelError(f"{path}:{number_}: unreadable line: {clip(line.strip())}") from None
        if not all(math.isfinite(value) for value in row):
            raise SorrelError(f"{path}:{number_}: a value is not finite: {clip(line.strip())}")
        if len(row) != len(wanted):
            raise SorrelError(f"{path}:{number_}: {len(row)} values, expected {len(wanted)}")
        rows.append(row)
    if len(rows) < 2:
        raise SorrelError(f"simulation output {path} has fewer than two points")
    return Waves({name: [row[index] for row in rows] for index, name in enumerate(wanted)})


# ----------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------

class Session:
    """One ngspice process, held open so that the model library is read
    once, and driven command by command through its pipe mode."""

    def __init__(self, deck, folder, timeout=TIMEOUT, program="ngspice"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.timeout = timeout
        self.count = itertools.count(1)
        self.stalls = 0
        # cost by the caller's group: transients, simulated and wall seconds
        self.group = "other"
        self.profile = {}
        self.inside = True   # the set-up below is no group's
        self.transcript = self.folder / "session.txt"
        (self.folder / "deck.sp").write_text(deck)
        (self.folder / ".spiceinit").write_text("set num_threads=1\n")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.log = None
        try:
            self.process = subprocess.Popen(
                [program, "-p", "deck.sp"], cwd=self.folder, env=environment,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                start_new_session=True)
        except OSError as error:
            raise SorrelError(f"cannot run {program}: {error.strerror}") from None
        self.log = self.transcript.open("w")
        self.buffers = {"stdout": b"", "stderr": b""}
        self.selector = selectors.DefaultSelector()
        self.selector.register(self.process.stdout, selectors.EVENT_READ, "stdout")
        self.selector.register(self.process.stderr, selectors.EVENT_READ, "stderr")
        try:
            self.command("set numdgt=15", "set wr_singlescale", "set wr_vecnames")
        except SorrelError:
            self.close()
            raise
        self.inside = False

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                pass
        self.kill()
        try:
            self.process.stdin.close()
        except OSError:
            pass
        self.selector.close()
        self.process.stdout.close()
        self.process.stderr.close()
        if self.log:
            self.log.close()

    def kill(self):
        if self.process.poll() is None:
            os.killpg(self.process.pid, signal.SIGKILL)
            self.process.wait()

    def fail(self, message, kind=SorrelError):
        raise kind(f"ngspice in {self.folder}: {message}")

    def command(self, *lines):
        """Send lines and return what ngspice printed for them. A line
        that ngspice marks as an error, or any text on standard error,
        raises a SorrelError."""
        return self.timed(lambda: self.send(*lines))

    def send(self, *lines):
        marker = f"@@sorrel {next(self.count)}"
        text = "\n".join(lines) + f"\necho {marker}\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except OSError:
            self.drain()
            self.fail(f"the process has ended ({self.excerpt()})")
        output = self.read_until(marker)
        errors = self.buffers["stderr"].decode(errors="replace").strip()
        self.buffers["stderr"] = b""
        self.log.write(output + "\n" + errors + ("\n" if errors else ""))
        troubles = [line for line in errors.splitlines() if line.strip() and not BENIGN.match(line.strip())]
        troubles += [line for line in output.splitlines()
                                          if TROUBLE.search(line) and not line.lstrip().startswith("ngspice")]
        if troubles:
            first = troubles[0].strip()
            self.fail(clip(first), Stalled if STALL.search(first) else SorrelError)
        return output

    def read_until(self, marker):
        deadline = time.monotonic() + self.timeout
        while True:
            text = self.buffers["stdout"].decode(errors="replace")
            lines = text.split("\n")
            if marker in (line.strip() for line in lines[:-1]):
                index = [line.strip() for line in lines].index(marker)
                self.buffers["stdout"] = "\n".join(lines[index + 1:]).encode()
                self.take_errors()
                return "\n".join(lines[:index])
            remaining = deadline - time.monotonic()
            if remaining <= 0:
                self.kill()
                self.fail(f"no answer in {self.timeout:g} s")
            events = self.selector.select(remaining)
            for key, _ in events:
                chunk = os.read(key.fileobj.fileno(), 65536)
                if not chunk:
                    self.selector.unregister(key.fileobj)
                    if not self.selector.get_map():
                        self.fail(f"the process has ended ({self.excerpt()})")
                    continue
                self.buffers[key.data] += chunk

    def take_errors(self):
        """Read what standard error holds already. ngspice wrote it before
        the marker on standard output, but the two pipes are read apart."""
        stream = self.process.stderr
        if stream not in (key.fileobj for key in self.selector.get_map().values()):
            return
        while select.select([stream], [], [], 0)[0]:
            chunk = os.read(stream.fileno(), 65536)
            if not chunk:
                self.selector.unregister(stream)
                return
            self.buffers["stderr"] += chunk

    def drain(self, timeout=5):
        """Read what an ended process left in its pipes, for the error."""
        deadline = time.monotonic() + timeout
        while self.selector.get_map() and time.monotonic() < deadline:
            for key, _ in self.selector.select(max(0.0, deadline - time.monotonic())):
                chunk = os.read(key.fileobj.fileno(), 65536)
                if chunk:
                    self.buffers[key.data] += chunk
                else:
                    self.selector.unregister(key.fileobj)

    def excerpt(self):
        lines = (self.buffers["stderr"] + self.buffers["stdout"]).decode(errors="replace").split("\n")
        lines = [line.strip() for line in lines if line.strip()]
        return clip(lines[-1]) if lines else "no output"

    # analyses

    def timed(self, work, transients=0, simulated=lambda result: 0.0):
        """work(), its seconds added to the current group of the profile
        with the transients and the time simulated(result) that it ran.
        A call inside another is part of the outer one's cost."""
        if self.inside:
            return work()
        started, result = time.monotonic(), None
        self.inside = True
        try:
            result = work()
            return result
        finally:
            self.inside = False
            cost = self.profile.setdefault(self.group, {"transients": 0, "simulated_s": 0.0, "seconds": 0.0})
            cost["transients"] += transients
            cost["simulated_s"] += simulated(result)
            cost["seconds"] += time.monotonic() - started

    def tran(self, step, stop, vectors, file="tran.txt"):
        """A transient with the given largest step, and its vectors. A run
        that a stop condition ended early counts to its end."""
        return self.timed(lambda: self.run_tran(step, stop, vectors, file), 1,
                          lambda waves: stop if waves is None else waves.time[-1])

    def run_tran(self, step, stop, vectors, file):
        path = self.folder / file
        for share in RETRY_STEPS:
            path.unlink(missing_ok=True)
            largest = step * share
            try:
                self.command(f"tran {number(largest)} {number(stop)} 0 {number(largest)}")
            except Stalled:
                self.stalls += 1
                continue
            self.command(f"wrdata {file} " + " ".join(vectors))
            return read_wrdata(path, vectors)
        self.fail(f"transient to {stop:.4g} s stalled at every step in {RETRY_STEPS}")

    def op(self, vectors, file="op.txt"):
        return self.timed(lambda: self.run_op(vectors, file))

    def run_op(self, vectors, file):
        path = self.folder / file
        path.unlink(missing_ok=True)
        self.command("op", f"wrdata {file} " + " ".join(vectors))
        lines = path.read_text().splitlines() if path.is_file() else []
        if len(lines) != 2:
            self.fail(f"operating point output {file} has {len(lines)} lines, expected 2")
        header, values = lines[0].split(), lines[1].split()
        try:
            values = [printed(value, "operating point") for value in values]
        except SorrelError as error:
            self.fail(f"{error} in {clip(lines[1])}")
        # wrdata puts the first node's voltage as a scale before the values
        if [name.lower() for name in header[1:]] != [name.lower() for name in vectors] \
                or len(values) != len(header):
            self.fail(f"operating point output {file} has columns {header}")
        return dict(zip((name.lower() for name in vectors), values[1:]))


def merge_profiles(*profiles):
    """The sum of several sessions' profiles, group by group."""
    total = {}
    for profile in profiles:
        for group, cost in profile.items():
            into = total.setdefault(group, {"transients": 0, "simulated_s": 0.0, "seconds": 0.0})
            for key in into:
                into[key] += cost[key]
    return total


def profile_lines(name, profile):
    """One printed line a group: transients, simulated time and seconds."""
    return [f"{name} {group}: {cost['transients']} transients, {cost['simulated_s'] / 1e-9:.1f} ns simulated, "
            f"{cost['seconds']:.1f} s" for group, cost in profile.items()]
