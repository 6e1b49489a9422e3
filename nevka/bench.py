"""What the converter's benches share: conditions from signoff, the deck around the cells, and the drive."""

import dataclasses
import os
import sys
from pathlib import Path

from nevka.ngspice import Session, SimulationError, Transient

ROOT = Path(__file__).resolve().parent.parent
PARENTS = {"nevka_comparator": [], "nevka_slice": ["nevka_comparator"], "nevka_encoder": [],
           "nevka_core": ["nevka_comparator", "nevka_slice", "nevka_encoder"]}

LOGIC_OHMS = 2000  # a kit flip-flop's output, which drives the trim lines and TM
CLOCK_OHMS = 50
REFERENCE_OHMS = 10
INPUT_OHMS = 50
EDGE = 50e-12

# transient accuracy, from the timestep bench's comparison with a 5 ps run
SOLVER = ("option reltol=2e-4",)
# KLU takes about a third off a clock of the array and the core; on the slice at ss_cold its operating point stalls
SPARSE_LARGE = "option klu"
MAX_STEP = 1e-9

# a decision is read, and the next inputs are set, this far into the period after its sampling edge
READ = 0.6


@dataclasses.dataclass(frozen=True)
class Conditions:
    corner: str
    vdd: float
    temp: float
    vrefp: float
    vrefn: float
    fclk: float
    seed: str
    folder: Path

    @property
    def period(self):
        return 1 / self.fclk

    @property
    def lsb(self):
        return (self.vrefp - self.vrefn) / 32

    def tap(self, position):
        return self.vrefn + position * self.lsb


def conditions():
    try:
        return Conditions(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                          float(os.environ["SIGNOFF_VREFP"]), float(os.environ["SIGNOFF_VREFN"]),
                          float(os.environ["SIGNOFF_FCLK"]), os.environ.get("SIGNOFF_SEED", ""), Path(os.environ["SIGNOFF_DIR"]).resolve())
    except KeyError as missing:
        raise SimulationError(f"not run under signoff: {missing} unset") from None


def run_folder(default=None):
    """signoff's run folder, or the given one when a bench is run by hand."""
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    if default is None:
        raise SimulationError("give the run folder, or run under signoff")
    return Path(default).resolve()


def deck(run, title, parents, body):
    """Write the deck: signoff's header and cells, the parent cells, then the bench."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    supplied = subcircuits(cells)
    wanted = []
    for parent in parents:
        if parent in supplied:
            continue
        for name in PARENTS[parent] + [parent]:
            if name not in wanted:
                wanted.append(name)
    own = [(ROOT / "cells" / f"{name}.spice").read_text() for name in wanted]
    path = run.folder / f"{title.split()[0]}.sp"
    path.write_text("\n".join([f"* {title}", header, cells, *own, *body, ".end", ""]))
    return path


def subcircuits(netlist):
    """Instance lines of each subcircuit in a netlist, by lower-case name, with continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, name = {}, None
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1:
            name = words[1].lower()
            found[name] = []
        elif name and words and words[0].lower().startswith(".ends"):
            name = None
        elif name and words and words[0][0] in "xX":
            found[name].append(words)
    return found


def view(cell):
    """How signoff supplies a parent cell: "extracted" (flat, kit devices alone), "schematic", or None when the
    project's own cells with their wire estimates are simulated."""
    instances = subcircuits(Path(os.environ["SIGNOFF_NETLIST"]).read_text()).get(cell)
    if instances is None:
        return None
    models = [[word for word in words[1:] if "=" not in word][-1] for words in instances]
    return "extracted" if all(model.lower().startswith("sky130_fd_pr__") for model in models) else "schematic"


def supplies(run):
    # the supply node is never called vdd: on a long instance line ngspice reads vdd as the corner's parameter
    return [f"Vvdd supply 0 dc {run.vdd}",
            f"Vrefp refp_source 0 dc {run.vrefp}", f"Rrefp refp_source vrefp {REFERENCE_OHMS}",
            f"Vrefn refn_source 0 dc {run.vrefn}", f"Rrefn refn_source vrefn {REFERENCE_OHMS}"]


def clock(run, first_rise):
    """CLK low until the first rising edge, then a 50% square wave."""
    return [f"Vclk clk_source 0 pulse({' '.join(_clock_pulse(run, first_rise))})", f"Rclk clk_source clk {CLOCK_OHMS}"]


def _clock_pulse(run, first_rise):
    half = run.period / 2
    return [f"{value:g}" for value in (0, run.vdd, first_rise - EDGE / 2, EDGE, EDGE, half - EDGE, run.period)]


def set_supply(session, run):
    """The supply and the clock's high level moved to run.vdd before a new transient; the logic lines follow their users."""
    session.command(f"alter vvdd dc={run.vdd:g}")
    pulse = _clock_pulse(run, run.period / 2)
    session.command(f"alter @vclk[pulse] = [ {' '.join(pulse)} ]")


def input_source(first, lead, tail):
    """VIN through its 50 ohm source: moves with real edges, and a slope from lead before a centre time to tail after it."""
    return [f"Vfrom from 0 dc {first}", f"Vto to 0 dc {first}", "Vat at 0 dc 0", "Vslope slope 0 dc 0", "Vcentre centre 0 dc 0",
            f"Bin in_source 0 v = v(from) + (v(to) - v(from)) * min(max((time - v(at)) / {EDGE:g}, 0), 1)"
            f" + v(slope) * (min(max(time - v(centre), {-lead:g}), {tail:g}) + {lead:g})",
            f"Rin in_source vin {INPUT_OHMS}"]


class Input:
    """The input source of input_source: each move starts at the present value, so the input never jumps."""

    def __init__(self, session, level, lead=0.0, tail=0.0):
        self.session, self.lead, self.tail = session, lead, tail
        self.start, self.target, self.at, self.slope, self.centre = level, level, 0.0, 0.0, 0.0

    def value(self, moment):
        ramp = min(max((moment - self.at) / EDGE, 0), 1)
        sloped = min(max(moment - self.centre, -self.lead), self.tail) + self.lead
        return self.start + (self.target - self.start) * ramp + self.slope * sloped

    def move(self, moment, level, slope=0.0, centre=0.0):
        """Head for a level, or with a slope for one that crosses the level at the centre time."""
        if slope and centre - self.lead < moment:
            raise ValueError("a slope must start after the move that sets it")
        self.start, self.target = self.value(moment), level - slope * self.lead
        self.at, self.slope, self.centre = moment, slope, centre
        for name, value in (("vfrom", self.start), ("vto", self.target), ("vat", self.at), ("vslope", self.slope), ("vcentre", self.centre)):
            self.session.command(f"alter {name} dc={value:.12g}")


def logic_line(name, node, level):
    """A static logic input driven through a flip-flop's output resistance."""
    return [f"V{name} {name}_source 0 dc {level}", f"R{name} {name}_source {node} {LOGIC_OHMS}"]


def ladder(nodes="vrefn vrefp"):
    low, high = nodes.split()
    lines = []
    for slice_index in range(8):
        bottom = low if slice_index == 0 else f"tap{4 * slice_index}"
        top = high if slice_index == 7 else f"tap{4 * slice_index + 4}"
        inner = " ".join(f"tap{4 * slice_index + j}" for j in (1, 2, 3))
        lines.append(f"Xladder{slice_index} {bottom} {top} {inner} 0 nevka_ladder4")
    return lines


def session(run, name):
    return Session(run.folder / f"{name}.log")


def transient_session(run, name, deck_path, large=True):
    """A session with the deck loaded and set up for decisions at consecutive clocks."""
    opened = session(run, name)
    load(opened, deck_path, large)
    return opened


def load(opened, deck_path, large=True, solver=True):
    """A deck in place of the session's circuit, if it has one, with the benches' transient settings.

    libngspice holds one session a process, so a bench of several decks loads them in turn.
    """
    if opened.loaded:
        opened.command("remcirc")
    opened.load(deck_path)
    if solver:
        for line in SOLVER + ((SPARSE_LARGE,) if large else ()):
            opened.command(line)


class Clocks:
    """Consecutive clocks of one transient, each run up to the moment its decision is read.

    The first rising edge is at half a period. Sources altered at a halt act from that moment, which lies in
    the tracking phase before the next sampling edge.
    """

    def __init__(self, run, session, most, max_step=MAX_STEP):
        self.run = run
        self.transient = Transient(session, max_step, (most + 1) * run.period)
        self.edge = -1

    def edge_time(self, edge):
        return (edge + 0.5) * self.run.period

    def read_time(self, edge):
        return self.edge_time(edge) + READ * self.run.period

    def next(self):
        """Run through the next sampling edge to its reading moment, and return that moment."""
        self.edge += 1
        moment = self.read_time(self.edge)
        self.transient.run_to(moment)
        return moment

    def skip(self, count):
        for _ in range(count):
            self.next()


def source(words):
    """Say where the figures come from: the schematic, or a drawn cell's extraction."""
    print(f"figures: {words}", flush=True)


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def main(body):
    """Run a bench, so that any failure ends it with a message and a non-zero exit."""
    try:
        body()
    except Exception as error:
        print(f"bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
