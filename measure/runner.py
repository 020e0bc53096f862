"""ngspice runs of the command benches, which need one process for each transient.

d_cosim loads the calibration logic once a process, so a deck that holds it can run a single
transient. A command bench therefore writes one deck a run into $SIGNOFF_DIR.
"""

import os
import re
import subprocess
from pathlib import Path

from .waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set")
    return value


def corner():
    return {"folder": Path(environment("SIGNOFF_DIR")),
            "header": environment("SIGNOFF_HEADER"),
            "netlist": environment("SIGNOFF_NETLIST"),
            "vdd": float(environment("SIGNOFF_VDD")),
            "vin_cm": float(environment("SIGNOFF_VIN_CM"))}


def logic_file(folder, votes1=False):
    """The logic wrapper with the project root filled in, optionally with one vote a bit."""
    text = (ROOT / "circuit" / "logic.spice").read_text()
    if votes1:
        text = text.replace("cal.vvp", "cal_votes1.vvp")
    text = text.replace("$ROOT", str(ROOT))
    name = "logic_votes1.spice" if votes1 else "logic.spice"
    (folder / name).write_text(text)
    return folder / name


def bench_deck(path, header, netlist, logic, replace=()):
    """A bench deck with the corner's header and cells, its includes made absolute."""
    lines = path.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            target = (path.parent / match.group(1)).resolve()
            line = f".include {logic if target.name == 'logic.spice' else target}"
        body.append(line)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"
    for old, new in replace:
        if old not in text:
            raise MeasureError(f"{path.name} has no line {old!r} to set")
        text = text.replace(old, new)
    return text


# A transient of the whole circuit now and then stops at a rising CLK edge with ngspice's
# "Timestep too small", a few tenths of a nanosecond into the edge, and any change of setting
# moves the point where it stops (doc/design_notes.rst). Such a run is made once more with the
# time step limited to RETRY_MAX_STEP, which only makes the run finer, and the bench says so.
RETRY_MAX_STEP = "5n"
TIMESTEP = "Timestep too small"
_TRAN = re.compile(r"^(tran\s+\S+\s+\S+)(\s+uic)\s*$", re.IGNORECASE | re.MULTILINE)


def failures(output, returncode):
    """The lines of an ngspice log that make its run worthless, and whether it ran at all."""
    failed = [line for line in output.splitlines()
              if line.lstrip().startswith("Error") or "aborted" in line or TIMESTEP in line
              or "can not be reused" in line]
    if returncode != 0 and not failed:
        failed = [f"exit code {returncode}"]
    return failed


def stopped_on_timestep(failed):
    """True when the only cause in the failure lines is a time step that fell too small."""
    if not any(TIMESTEP in line for line in failed):
        return False
    follow_on = ("tran simulation(s) aborted", "Error: incomplete or empty netlist")
    return all(TIMESTEP in line or line.strip().startswith(follow_on) for line in failed)


def stop_time_us(failed):
    """The simulated time, in us, at which ngspice gave up, as its message states it."""
    for line in failed:
        match = re.search(r"time = ([-+0-9.eE]+)", line)
        if match:
            return f"{float(match.group(1)) * 1e6:.4f}"
    raise MeasureError("the failure lines state no time")


def with_max_step(text, max_step=RETRY_MAX_STEP):
    """The deck with a maximum time step on its one 'tran STEP STOP uic' line."""
    found = _TRAN.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the deck has {len(found)} 'tran STEP STOP uic' lines, one is needed")
    return _TRAN.sub(lambda match: f"{match.group(1)} 0 {max_step}{match.group(2)}", text)


def _run_once(folder, deck_name, text):
    (folder / deck_name).write_text(text)
    log = folder / (deck_name + ".log")
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    return output, failures(output, result.returncode), log


def run_ngspice(folder, deck_name, text):
    output, failed, log = _run_once(folder, deck_name, text)
    if failed and stopped_on_timestep(failed):
        retry_name = deck_name.replace(".sp", "_maxstep.sp")
        print(f"note: {deck_name} stopped at {stop_time_us(failed)} us, its time step too small; "
              f"made again as {retry_name} with the time step limited to {RETRY_MAX_STEP}s")
        output, failed, log = _run_once(folder, retry_name, with_max_step(text))
    if failed:
        raise MeasureError(f"ngspice failed on {log.name[:-4]} ({failed[:1]}), see {log}")
    return output
