# ======================================================================
# tools.py  external tool runs with a time-out
# ======================================================================
import math
import os
import signal
import subprocess

from sorrel.errors import SorrelError


def seconds(text):
    """A --timeout argument: a positive, finite number of seconds."""
    try:
        value = float(text)
    except ValueError:
        raise SorrelError(f"time-out {text} is not a number of seconds") from None
    if not math.isfinite(value) or value <= 0:
        raise SorrelError(f"time-out {text} is not a positive number of seconds")
    return value


def run(command, what, timeout, cwd=None, env=None):
    """Run a tool to its end. A run past its time-out is killed with every
    process that it started, so that no child keeps the pipes open."""
    try:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                   start_new_session=True)
    except OSError as error:
        raise SorrelError(f"cannot run {command[0]}: {error.strerror}") from None
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise SorrelError(f"{what} did not finish in {timeout:g} s") from None
    return subprocess.CompletedProcess(command, process.returncode,
                                       stdout.decode("utf-8", errors="replace"),
                                       stderr.decode("utf-8", errors="replace"))
