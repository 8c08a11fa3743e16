"""Decks for the command benches: the macro at its pins, driven by host pulses."""

import math
import os
import re
import subprocess
from pathlib import Path

from sahmac.measure import MeasureError, crossings, read_wrdata, ring_calibration

ROOT = Path(__file__).resolve().parent.parent
EDGE = 200e-12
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


def pwl(levels, vdd):
    """PWL source text for a list of (time, level) steps, each with a 200 ps edge centred on its time."""
    points = [(0.0, 0.0)]
    level = 0.0
    for time, new in sorted(levels):
        if new == level:
            continue
        points.append((time - EDGE / 2, level * vdd))
        points.append((time + EDGE / 2, new * vdd))
        level = new
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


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


class Macro:
    """One transistor-level run of the macro, its stimulus given as pin steps."""

    saved = ["t1", "t2", "out", "busy", "overflow", "code2", "code1", "code0", "xdut.ring", "vdd"]

    def __init__(self, folder, name):
        self.folder = Path(folder)
        self.name = name
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        self.steps = {pin: [] for pin in PINS}
        self.steps["rst"] = [(20e-9, 1.0)]
        self.after_busy = {}
        self.armed_after = None
        self.clock_until = None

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
        for pin in PINS:
            if pin == "clk" and self.clock_until is not None:
                lines.append(f"bclk clk_s 0 {clock_source(self.clock_until)}")
            elif pin in self.after_busy:
                lines.append(f"v{pin} {pin}_a 0 {pwl(self.steps[pin], self.vdd)}")
                lines.append(f"b{pin} {pin}_s {pin}_a v = {self.reaction(self.after_busy[pin])}")
            else:
                lines.append(f"v{pin} {pin}_s 0 {pwl(self.steps[pin], self.vdd)}")
        if self.after_busy:
            lines += self.host_timer()
        lines += [
            "xdut vdd 0 iref pd rst_n clk t1 t2 clear out busy code2 code1 code0 overflow sahmac",
            "xhost vhost clk_s rst_s pd_s clear_s t1_s t2_s clk rst_n pd clear t1 t2 out busy"
            " code2 code1 code0 overflow host",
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
        lines += [
            ".control",
            "save " + " ".join(saved + (["v(watch)"] if watch else [])),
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

    def reaction(self, pulses):
        """Source expression of pulses placed in ns after the host timer starts, with 200 ps edges."""
        edge = EDGE * 1e9
        terms = []
        for start, width in pulses:
            begin, end = start * 1e9, (start + width) * 1e9
            for offset, sign in ((begin, "+"), (end, "-")):
                terms.append(f"{sign} min(max((v(ramp)*10 - {offset - edge / 2:.6g})/{edge:.6g}, 0), 1)")
        return f"{self.vdd:.6g}*(" + " ".join(terms) + ")"

    def run(self, stop, tmax=1e-9, measure_supply=False, stop_when=None):
        """Simulate and return the saved waveforms by node name."""
        simulate(self.folder, self.name, self.deck(stop, tmax, measure_supply, stop_when))
        names = [node.replace("xdut.", "") for node in self.saved]
        if measure_supply:
            names.append("supply")
        return read_wrdata(self.folder / f"{self.name}.txt", names)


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


RING_DECK = """ring_calibration: the macro's ring path alone, t2 at the pin
.include {header}
.include {netlist}
{iref}
.subckt ring_path vdd vss iref t2 ring
xbias vdd vss iref vss vddl vbn_ring vbp_ring vbn_mult vbp_mult vbn_accx vbp_accx vbn_accy vbp_accy
+ bias_tree
xcond2 t2 t2c vdd vss edge_conditioner
xringen t2c vdd vss vss vdd vdd ring_en sky130_fd_sc_hd__and2_1
xring ring_en ring vddl vss vbn_ring vbp_ring gated_ring
xin_ring ring vss vss vdd vdd ring_n sky130_fd_sc_hd__inv_1
cw_ring ring vss 4f
cw_t2c t2c vss 4f
.ends ring_path
vdd vdd 0 {{vdd}}
xiref vdd iref iref_source
vt2 t2_s 0 {source}
rt2 t2_s t2 500
xdut vdd 0 iref t2 ring ring_path
.control
save v(t2) v(ring) v(vdd)
tran 100p {stop:.6g} 0 1n
wrdata ring_calibration.txt v(t2) v(ring) v(vdd)
quit
.endc
.end
"""


def calibrate_ring(folder, start=50e-9, width=60e-9):
    """First counted ring edge after t2 rises at the pin, and the ring period.

    The run holds the macro's ring path only (bias tree, t2 conditioner, ring enable, ring and
    its load), because the rest of the macro plays no part while t2 alone is high.
    """
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    simulate(folder, "ring_calibration", RING_DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        iref=expand("benches/iref_source.spice"),
        source=pwl(pulse_levels([(start, width)]), vdd), stop=start + width + 10e-9))
    waves = read_wrdata(Path(folder) / "ring_calibration.txt", ["t2", "ring", "vdd"])
    half = waves["vdd"][0] / 2
    rises = crossings(waves["time"], waves["t2"], half, 1)
    if not rises.size:
        raise MeasureError("t2 never rose in the ring calibration")
    return ring_calibration(crossings(waves["time"], waves["ring"], half, 1), rises[0])
