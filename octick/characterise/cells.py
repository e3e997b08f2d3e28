import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import CharError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "central.limits.toml"

# INDEX VECTORS (ns, pF)

# The kit's 7 x 7 grid. A slower CLK edge lets a TSPC cell's n-latch pull QB down before X
# has discharged, so the clock's index stops at 0.3294 ns, the slowest grid point at which
# bench slow_clk holds Q within 0.12 V at ff, 1.32 V and 125 C.
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
CLOCK_SLEWS = SLEWS[:4]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
CONSTRAINED_SLEWS = [0.0186, 1.263, 2.5074]
CONSTRAINT_CLOCK_SLEWS = [0.0186, 0.174, 0.3294]
WIDTH_SLEWS = [0.0186, 0.51636, 1.263, 2.5074]
WIDTH_CLOCK_SLEWS = [0.0186, 0.0966, 0.174, 0.3294]

# The pulse shrinker's Y stops short of its rail within the pulse above about 0.05 pF (0.92 V
# of 1.08 V at 0.06 pF at ss), so its loads end at 0.045 pF, where it reaches 95 % of VDD.
PULSE_SLEWS = [0.0186, 0.0966, 0.3294, 1.263, 2.5074]
PULSE_LOADS = [0.001, 0.004, 0.008, 0.0135, 0.0234, 0.033, 0.045]


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    ff: dict
    data: str | None = None       # D of a flip-flop
    reset: str | None = None      # active-low asynchronous clear
    clock: str = "CLK"
    output: str = "Q"
    toggles: bool = False         # Q <= !Q on every rising clock edge
    max_transition: dict = field(default_factory=dict)
    state: str | None = "qb"      # internal node set by .ic at the start of each run

    def slews(self, pin):
        return CLOCK_SLEWS if pin == self.clock else SLEWS


CELLS = {
    "oc_tspc_dff_1": Cell(
        name="oc_tspc_dff_1", inputs=("D", "CLK"), data="D",
        ff={"clocked_on": "CLK", "next_state": "D"}),
    "oc_tspc_dffr_1": Cell(
        name="oc_tspc_dffr_1", inputs=("D", "CLK", "RESET_B"), data="D", reset="RESET_B",
        ff={"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}),
    "oc_tspc_div2_1": Cell(
        name="oc_tspc_div2_1", inputs=("CLK",), toggles=True,
        ff={"clocked_on": "CLK", "next_state": "IQN"}),
}


@dataclass(frozen=True)
class Shrinker:
    """A cell that gives one pulse on its output at each rising edge of its input."""
    name: str
    inputs: tuple = ("A",)
    output: str = "Y"
    state: str | None = None


SHRINKERS = {"oc_pshrink_1": Shrinker(name="oc_pshrink_1")}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def corners(path=LIMITS):
    try:
        spec = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CharError(f"{path}: {e}") from None
    found = []
    for entry in spec.get("corner", []):
        try:
            found.append(Corner(name=entry["name"], process=entry["process"],
                                vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                                res=entry.get("res", "typ"), cap=entry.get("cap", "typ")))
        except (KeyError, TypeError, ValueError) as e:
            raise CharError(f"{path}: corner {entry.get('name', '?')} lacks {e}") from None
    if not found:
        raise CharError(f"{path}: no [[corner]]")
    return found


def subckt_ports(netlist, name):
    """The port order of the cell's .subckt line in the extracted netlist."""
    try:
        text = Path(netlist).read_text()
    except OSError:
        raise CharError(f"{netlist} is missing: run `signoff extract signoff/central.toml` first") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharError(f"{netlist} has no .subckt {name}")
