# ======================================================================
# layout.py  sosy_sync2_1 layout generator (Magic Tcl)
# ======================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sorrel import row  # noqa: E402
from sorrel.layout import main  # noqa: E402

NAME = "sosy_sync2_1"
SITES = 31

# The second stage takes sb1 in diffusion, 12 sites after the first, so
# it needs no data inverter of its own; the extra site over the stage
# pitch holds the li1 strap that brings clkp down to its low row.
STAGES = [row.Stage(offset=0, suffix="1"), row.Stage(offset=12 * row.SITE, suffix="2")]

# Clock drivers sized for two stages on the edges that CLK to Q waits
# for: clkn falling (inverter nfet) and clkp rising (buffer pfet). The
# buffer's nfet stays at 0.42 um, since a wider one would push the D
# pin's poly contact off the 0.85 um met1 track.
CLOCK_WIDTHS = ((row.N_WIDTH_OUTPUT, row.P_WIDTH_INPUT), (row.N_WIDTH_INPUT, row.P_WIDTH_OUTPUT))


def build():
    return row.cell(NAME, SITES, STAGES, CLOCK_WIDTHS)


if __name__ == "__main__":
    main(build)
