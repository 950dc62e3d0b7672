# ======================================================================
# layout.py  sosy_dfxmh_1 layout generator (Magic Tcl)
# ======================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sorrel import row  # noqa: E402
from sorrel.layout import main  # noqa: E402

NAME = "sosy_dfxmh_1"
SITES = 19
STAGES = [row.Stage(offset=0)]


def build():
    return row.cell(NAME, SITES, STAGES)


if __name__ == "__main__":
    main(build)
