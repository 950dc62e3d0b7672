# ======================================================================
# standin.py  scripted ngspice for the session tests
# ======================================================================
import sys
import time

STALL = 'doAnalyses: TRAN:  Timestep too small; time = 1e-9, timestep = 1e-23: trouble with node "v1#branch"'
BENIGN = ("Checking parameters for BSIM 4.5 model xdut.x1:nshort_model.48",
          "Warning: Eta0 = -0.0286127 is negative.")


def say(line, stream=sys.stdout):
    stream.write(line + "\n")
    stream.flush()


def write_wrdata(file, vectors):
    rows = [(0.0, 0.0), (1e-9, 0.5), (2e-9, 1.0)]
    if mode.startswith("op-"):
        # an operating point: one row, the first node's value as its scale
        rows = [(0.9, mode[3:])]
    with open(file, "w") as output:
        output.write(" ".join(["time"] + vectors) + "\n")
        for when, value in rows:
            output.write(" ".join(str(number) for number in [when] + [value] * len(vectors)) + "\n")


mode = sys.argv[1]

# start up
if mode == "exit":
    say("deck.sp: cannot open the deck", sys.stderr)
    sys.exit(1)
say("Circuit: * stand-in deck")
if mode == "hang":
    time.sleep(30)

# command loop
transients = 0
for count, line in enumerate(sys.stdin, start=1):
    line = line.strip()
    if mode == "mute":
        continue
    say(f"ngspice {count} -> {line}")
    words = line.split()
    if not words:
        continue
    if words[0] == "quit":
        break
    if words[0] == "echo":
        say(" ".join(words[1:]))
    elif words[0] == "tran":
        transients += 1
        if mode == "stall-always" or mode == "stall-once" and transients == 1:
            say(STALL, sys.stderr)
            say("run simulation(s) aborted")
            continue
        if mode == "bsim":
            for warning in BENIGN:
                say(warning, sys.stderr)
        if mode == "warning":
            say("Warning: something else", sys.stderr)
        say("No. of Data Rows : 3")
    elif words[0] == "wrdata":
        write_wrdata(words[1], words[2:])
