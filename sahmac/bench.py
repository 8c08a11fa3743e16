"""Decks for the command benches: the macro at its pins, driven by host pulses."""

import os
import re
import subprocess
from pathlib import Path

from sahmac.measure import MeasureError, crossings, read_wrdata, ring_calibration

ROOT = Path(__file__).resolve().parent.parent
EDGE = 200e-12
CLOCK_PERIOD = 20e-9
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
PINS = ["clk", "rst", "pd", "clear", "t1", "t2"]


class SimulationError(RuntimeError):
    """ngspice did not finish a run."""


def expand(relative):
    """A project file with its own $ROOT includes written out in place."""
    text = (ROOT / relative).read_text()
    return INCLUDE.sub(lambda match: expand(match.group(1)), text)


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


def clock_levels(stop, start=10e-9, until=None):
    """A 50 MHz clock from start, held low after `until`."""
    steps = []
    time = start
    end = stop if until is None else min(stop, until)
    while time < end:
        steps += [(time, 1.0), (time + CLOCK_PERIOD / 2, 0.0)]
        time += CLOCK_PERIOD
    return steps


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
            if pin in self.after_busy:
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
            "save " + " ".join(saved),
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
            f"bramp 0 ramp i = (((v(armed) > 0.5 && v(busy) < {half:.6g}) || v(ramp) > 0.01)"
            " && v(ramp) < 500) ? 1e-4 : 0",
            "cramp ramp 0 1p",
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
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / f"{self.name}.sp"
        log = self.folder / f"{self.name}.log"
        deck.write_text(self.deck(stop, tmax, measure_supply, stop_when))
        result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name],
                                cwd=self.folder, stdin=subprocess.DEVNULL)
        text = log.read_text(errors="replace") if log.exists() else ""
        if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
            raise SimulationError(f"ngspice failed on {deck}, see {log}")
        names = [node.replace("xdut.", "") for node in self.saved]
        if measure_supply:
            names.append("supply")
        return read_wrdata(self.folder / f"{self.name}.txt", names)


def calibrate_ring(folder, start=300e-9):
    """First counted ring edge after t2 rises at the pin, and the ring period, from a t2-only run."""
    macro = Macro(folder, "ring_calibration")
    macro.steps["clk"] = clock_levels(start + 80e-9)
    macro.steps["t2"] = pulse_levels([(start, 60e-9)])
    waves = macro.run(start + 75e-9)
    half = waves["vdd"][0] / 2
    rises = crossings(waves["time"], waves["t2"], half, 1)
    if not rises.size:
        raise MeasureError("t2 never rose in the ring calibration")
    return ring_calibration(crossings(waves["time"], waves["ring"], half, 1), rises[0])
