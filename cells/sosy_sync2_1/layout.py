# ======================================================================
# layout.py  sosy_sync2_1 layout generator (Magic Tcl)
# ======================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sorrel import row  # noqa: E402
from sorrel.layout import main  # noqa: E402

NAME = "sosy_sync2_1"
SITES = 32

# Each clock driver has two fingers for the two stages' load, and the
# fingers take one site more, so stage 1 starts one site later. The
# second stage takes sb1 in diffusion, 12 sites after the first, and the
# extra site over the stage pitch holds the li1 strap that brings clkp
# down to its low row.
#
# Two fingers share their output diffusion, so they carry less of their
# own load than two flip-flop drivers and were 4% to 8% fast at 0.15 um.
# The inverter takes 0.17 um gates and the buffer 0.16 um, with each
# width set for its length, so that clkn and clkp reach every latch within
# 5% of the flip-flop's delays and slews. The inverter's 0.425 um nfets
# set where the master closes, and so Tw, between tt and ss
# (doc/comparison.rst, section 7.1).
FINGERS = 2
CLOCK_WIDTHS = ((425, 660), (420, 640))
CLOCK_LENGTHS = (170, 160)
STAGES = [row.Stage(offset=row.SITE, suffix="1"), row.Stage(offset=13 * row.SITE, suffix="2")]

# In the routed block the router ran rptr_sync3's own D net and another
# net in met1 over two of CLK's three points, so the CLK strip reaches
# up to the 1.87 um track for a fourth.
CLOCK_STRIP_TOP = 1955


def build():
    return row.cell(NAME, SITES, STAGES, CLOCK_WIDTHS, FINGERS, CLOCK_LENGTHS, CLOCK_STRIP_TOP)


if __name__ == "__main__":
    main(build)
