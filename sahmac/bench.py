"""Decks for the command benches: the macro at its pins, driven by host pulses."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from sahmac.measure import MeasureError, bin_centre, crossings, read_wrdata, ring_calibration

ROOT = Path(__file__).resolve().parent.parent
EDGE = 200e-12
# host variants by SIGNOFF_BUFFERED_HOST: 500 ohm sources with 200 ps edges, or kit buf_2
# drivers whose inputs get 100 ps edges
HOSTS = {0: ("host", EDGE), 1: ("host_buffered", 100e-12)}
CLOCK_PERIOD = 20e-9
# tanh(35 sin(wt)) rises from 10 to 90 % in 200 ps at 50 MHz
CLOCK_SHARPNESS = 35
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
PINS = ["clk", "rst", "pd", "clear", "t1", "t2"]
# ngspice goes on after some failures, such as a d_cosim library that did not load
FAILURE = re.compile(r"^\s*error|cannot open shared library|failed to load", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    """ngspice did not finish a run."""


def expand(relative):
    """A project file with its own $ROOT includes written out in place, and $ROOT resolved."""
    text = (ROOT / relative).read_text()
    text = INCLUDE.sub(lambda match: expand(match.group(1)), text)
    return text.replace("$ROOT", str(ROOT))


def pwl(levels, vdd, edge=EDGE):
    """PWL source text for a list of (time, level) steps, each with an edge centred on its time."""
    points = [(0.0, 0.0)]
    level = 0.0
    for time, new in sorted(levels):
        if new == level:
            continue
        points.append((time - edge / 2, level * vdd))
        points.append((time + edge / 2, new * vdd))
        level = new
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def pulse_levels(pulses):
    """Steps of a list of (start, width) pulses."""
    steps = []
    for start, width in pulses:
        steps += [(start, 1.0), (start + width, 0.0)]
    return steps


def clock_source(until, start=10e-9):
    """Behavioural source text of a 50 MHz clock whose first rising edge is at `start`.

    A squared sine has 200 ps edges (10 to 90 %) and no corners, so unlike a PWL clock it does
    not force a short time step at every edge. The clock is switched on and off half a period
    away from its edges, where it is flat at 0 V, and it stops before `until` or at it.
    """
    cycles = math.ceil((until - start) / CLOCK_PERIOD)
    opens = start - CLOCK_PERIOD / 4
    closes = start + (cycles - 0.25) * CLOCK_PERIOD
    phase = f"2*pi*{1 / CLOCK_PERIOD:.6g}*(time-{start:.6g})"
    return (f"v = (time > {opens:.6g} && time < {closes:.6g})"
            f" ? {{vdd}}*0.5*(1+tanh({CLOCK_SHARPNESS}*sin({phase}))) : 0")


def simulate(folder, name, text):
    """Run one deck in batch mode in its own folder, and fail on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name],
                            cwd=folder, stdin=subprocess.DEVNULL)
    output = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or FAILURE.search(output):
        raise SimulationError(f"ngspice failed on {deck}, see {log}")


# Every macro run calibrates its own ring in a first, short transient of the same netlist in the
# same ngspice session: the reset flush and a t2 pulse alone. The bench script then places its
# pulses from the ring it measured, and a second transient runs the ops from the start. The
# calibration runs at the default tolerance, since the op checks its own ring edges and only needs
# T2 within 10 % of a period, and at ff_hot the ring is slow until the first flush is over.
CALIBRATION_T2 = (390e-9, 60e-9)
CALIBRATION_RELTOL = 1e-3
OP_START = 400e-9
# pulses that a transient must not see are moved this far out
PARK = 100e-6
NOMINAL_RING = (0.63e-9, 5.86e-9)
COUNT_STOP = 5
PLAN = "plan.ngs"


def op_reltol():
    """The relative tolerance that signoff's header sets for the benches, as text."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    found = re.findall(r"^\.options?\b.*\breltol=(\S+)", header, flags=re.MULTILINE | re.IGNORECASE)
    if not found:
        raise SimulationError("the header sets no reltol for the ops")
    return found[-1]


class Macro:
    """One transistor-level run of the macro, its stimulus given as pin steps.

    The run stops after the calibration pulse, the bench script is called again with --plan to
    place its pulses from the measured ring (see `plan`), and the run resumes with them. Pulses
    placed after busy falls take their times from DC sources, so the plan can move them too.
    """

    saved = ["t1", "t2", "out", "busy", "overflow", "code2", "code1", "code0", "xdut.ring", "vdd"]

    def __init__(self, folder, name):
        self.folder = Path(folder)
        self.name = name
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        self.host, self.edge = HOSTS[int(float(os.environ.get("SIGNOFF_BUFFERED_HOST", "0")))]
        self.steps = {pin: [] for pin in PINS}
        self.steps["rst"] = [(20e-9, 1.0)]
        self.calibration = [CALIBRATION_T2]
        self.after_busy = {}
        self.armed_after = None
        self.clock_until = None

    def sources(self, calibrating):
        """Source lines of every pin. The calibration sees its own t2 pulse and the reset, the
        ops see the bench's pulses, and each keeps the other's pulses parked."""
        lines = []
        for pin in PINS:
            if pin == "clk" and self.clock_until is not None:
                lines.append(f"bclk clk_s 0 {clock_source(self.clock_until)}")
                continue
            steps = self.steps[pin]
            if calibrating and pin != "rst":
                steps = [(time + PARK, level) for time, level in steps]
            if pin == "t2":
                shift = 0.0 if calibrating else PARK
                steps = pulse_levels([(start + shift, width) for start, width in self.calibration]) + steps
            if pin in self.after_busy:
                lines.append(f"v{pin} {pin}_a 0 {pwl(steps, self.vdd, self.edge)}")
                lines.append(f"b{pin} {pin}_s {pin}_a v = {self.reaction(pin)}")
                for name, value in self.reaction_times(pin):
                    lines.append(f"v{name} {name} 0 dc {value:.6g}")
            else:
                lines.append(f"v{pin} {pin}_s 0 {pwl(steps, self.vdd, self.edge)}")
        return lines

    def deck(self, stop, tmax, measure_supply=False, stop_when=None):
        lines = [f"{self.name}: SAHMAC at its pins"]
        for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            lines.append(f".include {os.environ[variable]}")
        for part in ("spice/sahmac.spice", "benches/iref_source.spice", "benches/host.spice"):
            lines.append(expand(part))
        lines += [
            "vdd vdd 0 {vdd}",
            "vhost vhost 0 {vdd}",
            "xiref vdd iref iref_source",
        ]
        lines += self.sources(calibrating=True)
        if self.after_busy:
            lines += self.host_timer()
        lines += [
            "xdut vdd 0 iref pd rst_n clk t1 t2 clear out busy code2 code1 code0 overflow sahmac",
            "xhost vhost clk_s rst_s pd_s clear_s t1_s t2_s clk rst_n pd clear t1 t2 out busy"
            f" code2 code1 code0 overflow {self.host}",
        ]
        saved = [f"v({node})" for node in self.saved]
        if measure_supply:
            saved.append("i(vdd)")
        watch = []
        if stop_when:
            # The run ends at the first crossing of the node while the condition holds.
            node, direction, condition = stop_when
            resting = 0 if direction > 0 else self.vdd
            lines.append(f"bwatch watch 0 v = ({condition}) ? v({node}) : {resting}")
            compare = "gt" if direction > 0 else "lt"
            watch = [f"stop when v(watch) {compare} {self.vdd / 2:.6g}"]
        start, width = self.calibration[-1]
        script = Path(sys.argv[0]).resolve()
        lines += [
            ".control",
            "save " + " ".join(saved + (["v(watch)"] if watch else [])),
            f"option reltol={CALIBRATION_RELTOL:g}",
            f"tran 100p {start + width + 5e-9:.6g} 0 {tmax:.6g}",
            "wrdata calibration.txt v(t2) v(xdut.ring) v(vdd)",
            f"shell {sys.executable} {script} --plan",
            f"source {PLAN}",
            f"option reltol={op_reltol()}",
            *watch,
            f"tran 100p {stop:.6g} 0 {tmax:.6g}",
            f"wrdata {self.name}.txt " + " ".join(saved),
            "quit",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def host_timer(self):
        """A host that reacts to busy: `ramp` counts 0.1 V per ns from the first fall of busy
        after `armed_after`, and keeps counting once started."""
        half = self.vdd / 2
        return [
            f"barm 0 armed i = (time > {self.armed_after:.6g} && v(busy) > {half:.6g}) ? 1e-5 : 0",
            "carm armed 0 1p",
            "rarm armed 0 1e12",
            f"bramp 0 ramp i = (((v(armed) > 0.5 && v(busy) < {half:.6g}) || v(ramp) > 0.01)"
            " && v(ramp) < 500) ? 1e-4 : 0",
            "cramp ramp 0 1p",
            "rramp ramp 0 1e12",
        ]

    def reaction_times(self, pin):
        """Names and values (ns after busy falls) of the DC sources that time a reacting pin."""
        times = []
        for index, (start, width) in enumerate(self.after_busy[pin]):
            times.append((f"react_{pin}_{index}_on", start * 1e9))
            times.append((f"react_{pin}_{index}_off", (start + width) * 1e9))
        return times

    def reaction(self, pin):
        """Source expression of pulses placed after the host timer starts, with the host's edges."""
        edge = self.edge * 1e9
        terms = []
        for name, _ in self.reaction_times(pin):
            sign = "+" if name.endswith("_on") else "-"
            terms.append(f"{sign} min(max((v(ramp)*10 - v({name}) + {edge / 2:.6g})/{edge:.6g}, 0), 1)")
        return f"{self.vdd:.6g}*(" + " ".join(terms) + ")"

    def plan(self):
        """ngspice commands that move the bench's pulses to where this run's ring puts them."""
        lines = ["*ng_script"]
        for line in self.sources(calibrating=False):
            name, _, text = line.partition(" ")
            if line.startswith("v") and " pwl(" in line:
                points = text[text.index("pwl(") + 4:-1]
                lines.append(f"alter @{name}[pwl] = [ {points} ]")
            elif line.startswith("vreact_"):
                lines.append(f"alter {name} dc = {text.split()[-1]}")
        return "\n".join(lines) + "\n"

    def run(self, stop, tmax=5e-9, measure_supply=False, stop_when=None):
        """Simulate and return the saved waveforms by node name.

        The 5 ns maximum step is the one of the convergence study. Clock edges set the step
        while the clock runs.
        """
        plan = self.folder / PLAN
        plan.unlink(missing_ok=True)
        simulate(self.folder, self.name, self.deck(stop, tmax, measure_supply, stop_when))
        if not plan.exists():
            raise SimulationError(f"the run in {self.folder} was not planned from its calibration")
        names = [node.replace("xdut.", "") for node in self.saved]
        if measure_supply:
            names.append("supply")
        return read_wrdata(self.folder / f"{self.name}.txt", names)


def edges_in_pulse(waves, after):
    """The first t2 pulse after `after` (its rise and fall) and the ring's rising edges inside it."""
    time = waves["time"]
    half = waves["vdd"][0] / 2
    rises = crossings(time, waves["t2"], half, 1)
    falls = crossings(time, waves["t2"], half, -1)
    rises, falls = rises[rises > after], falls[falls > after]
    if not rises.size or not falls.size:
        raise MeasureError("the t2 pulse is missing")
    edges = crossings(time, waves["ring"], half, 1)
    return rises[0], falls[0], edges[(edges > rises[0]) & (edges < falls[0])]


def calibration(folder):
    """First counted ring edge after the calibration pulse rises at the pin, and the ring period.

    The sequencer counts five edges and then stops the ring, so only those are used.
    """
    waves = read_wrdata(Path(folder) / "calibration.txt", ["t2", "ring", "vdd"])
    rise, _, edges = edges_in_pulse(waves, 0.0)
    return ring_calibration(edges[:COUNT_STOP], rise)


def own_ring_check(waves, start, code, period):
    """The op's own ring edges against its intended code: the bin offset of T2 as a share of P.

    Raises when the ring gave another count or T2 sits more than 10 % of P off the bin centre.
    """
    rise, fall, edges = edges_in_pulse(waves, start)
    if min(edges.size, COUNT_STOP) != code:
        raise MeasureError(f"the ring gave {edges.size} edges in t2, code {code} was intended")
    offset = (fall - rise) - bin_centre(edges[0] - rise, period, code)
    if abs(offset) > 0.1 * period:
        raise MeasureError(f"t2 sits {offset * 1e9:.3f} ns off its bin centre")
    return offset


def planning():
    """True when ngspice has called the bench script to place its pulses."""
    return "--plan" in sys.argv[1:]


def write_plan(folder, build):
    """Place the bench's pulses from this run's calibration and write them as ngspice commands.

    `build(first, period)` returns the bench's macro. The pulses move but keep their number, so
    every source keeps its count of points and can be altered in place.
    """
    first, period = calibration(folder)
    planned = build(first, period).plan()
    nominal = build(*NOMINAL_RING).plan()
    if [len(line.split()) for line in planned.splitlines()] != \
            [len(line.split()) for line in nominal.splitlines()]:
        raise MeasureError("the calibrated pulses do not match the deck's sources point for point")
    (Path(folder) / PLAN).write_text(planned)
