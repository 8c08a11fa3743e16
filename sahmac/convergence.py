"""Solver convergence study of a mac_one run: the same deck rerun at other tolerances and steps.

    python3 -m sahmac.convergence RUN_FOLDER OUT_FOLDER SETTING [SETTING ...]

RUN_FOLDER is a finished `signoff sim` run of mac_one. Each SETTING is a comma-separated list of
tmax_ns, xtrtol and ngspice options, for example reltol=1e-4,tmax_ns=5 or
reltol=1e-3,chgtol=1e-16,xtrtol=2. Each setting reruns the run's deck in its own copy, one ngspice
process a setting and one thread each, and prints out_ns and the CPU seconds it took.
"""

import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from sahmac.bench import OP_START, ROOT
from sahmac.measure import MeasureError, pulse_width, read_wrdata

SAVED = ["t1", "t2", "out", "busy", "overflow", "code2", "code1", "code0", "ring", "vdd"]
PARAMETERS = re.compile(r"code_([0-9.]+)_multiplicand_ns_([0-9.]+)_vdd_([0-9.]+)_wait_ns_([0-9.]+)")


def parse(setting):
    """tmax in seconds, xtrtol or None, and the remaining ngspice options as text."""
    values = dict(field.split("=") for field in setting.split(","))
    tmax = float(values.pop("tmax_ns")) * 1e-9
    xtrtol = values.pop("xtrtol", None)
    return tmax, xtrtol, " ".join(f"{key}={value}" for key, value in values.items())


def rerun(source, target, setting, snapshot, settings_file):
    tmax, xtrtol, options = parse(setting)
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target)
    deck = (target / "mac_one.sp").read_text()
    deck = re.sub(r"^\.include \S*/(header|cells)\.spice$",
                  lambda match: f".include {target.resolve()}/{match.group(1)}.spice", deck,
                  flags=re.MULTILINE)
    deck = re.sub(r"^(tran \S+ \S+ 0 )\S+$", lambda match: f"{match.group(1)}{tmax:.6g}", deck,
                  flags=re.MULTILINE)
    # the setting applies to the op's transient, after the calibration and its plan
    op = f"option {options}\n" if options else ""
    if xtrtol is not None:
        op += f"set xtrtol={xtrtol}\n"
    deck = re.sub(r"^(source plan\.ngs\n)option reltol=\S+\n", lambda match: match.group(1) + op, deck,
                  flags=re.MULTILINE)
    deck = re.sub(r"^shell (\S+) \S+/benches/(\S+)", lambda match:
                  f"shell {match.group(1)} {snapshot.resolve()}/benches/{match.group(2)}", deck,
                  flags=re.MULTILINE)
    (target / "mac_one.sp").write_text(deck)
    shutil.copy(settings_file, target / ".spiceinit")

    code, multiplicand, vdd, wait = PARAMETERS.search(source.name).groups()
    environment = dict(os.environ, SIGNOFF_DIR=str(target.resolve()), SIGNOFF_CODE=code,
                       SIGNOFF_MULTIPLICAND_NS=multiplicand, SIGNOFF_VDD=vdd, SIGNOFF_WAIT_NS=wait)
    for stale in ("mac_one.txt", "plan.ngs", "calibration.txt"):
        (target / stale).unlink(missing_ok=True)
    process = subprocess.Popen(["ngspice", "-b", "mac_one.sp", "-o", "mac_one.log"], cwd=target,
                               env=environment, stdin=subprocess.DEVNULL,
                               stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise MeasureError(f"ngspice failed in {target}")
    waves = read_wrdata(target / "mac_one.txt", SAVED)
    out = pulse_width(waves["time"], waves["out"], waves["vdd"][0] / 2, after=OP_START)
    seconds = usage.ru_utime + usage.ru_stime
    return out, seconds


def main(arguments):
    source, folder, settings = Path(arguments[0]), Path(arguments[1]), arguments[2:]
    folder.mkdir(parents=True, exist_ok=True)

    # The runs call the bench script back for their plan, so they get a copy that edits to the
    # project cannot reach while they run. signoff keeps its ngspice settings beside the runs.
    snapshot = folder / "snapshot"
    for part in ("benches", "sahmac"):
        shutil.rmtree(snapshot / part, ignore_errors=True)
        shutil.copytree(ROOT / part, snapshot / part)
    settings_file = source.parent.parent.parent / "spice" / ".spiceinit"

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(settings)) as pool:
        jobs = {setting: pool.submit(rerun, source, folder / setting.replace(",", "_").replace("=", ""), setting,
                                     snapshot, settings_file)
                for setting in settings}
    failed = False
    for setting, job in jobs.items():
        try:
            out, seconds = job.result()
            print(f"{setting} out_ns = {out * 1e9:.4f} cpu_s = {seconds:.0f}")
        except MeasureError as error:
            print(f"{setting} failed: {error}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
