# ======================================================================
# corners.py  characterisation corners of the library
# ======================================================================
from dataclasses import dataclass

from sorrel.errors import SorrelError


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    liberty: str

    def library(self, cell):
        """Library name of one cell's Liberty file at this corner."""
        return f"{cell}__{self.liberty}"


# short name   process  VDD   temperature  Liberty name
CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25.0, "tt_025C_1v80"),
    "ss": Corner("ss", "ss", 1.60, 100.0, "ss_100C_1v60"),
}


def corner(name):
    if name not in CORNERS:
        raise SorrelError(f"unknown corner {name} (corners: {', '.join(CORNERS)})")
    return CORNERS[name]


def corner_list(text):
    """Corners from a comma-separated list such as tt,ss, each once."""
    names = [name.strip() for name in text.split(",")]
    if not text.strip() or any(not name for name in names):
        raise SorrelError(f"corner list '{text}' has an empty entry")
    if len(set(names)) != len(names):
        raise SorrelError(f"corner list '{text}' names a corner twice")
    return [corner(name) for name in names]
