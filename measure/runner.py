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
            "temp": float(environment("SIGNOFF_TEMP")),
            "vin_cm": float(environment("SIGNOFF_VIN_CM"))}


def logic_file(folder, short=False):
    """The logic wrapper with the project root filled in.

    short picks the wrapper that make rtl writes for the transistor benches, whose logic tracks
    for a short length with one vote a bit.
    """
    source = ROOT / "build" / "rtl" / "logic_short.spice" if short else ROOT / "circuit" / "logic.spice"
    try:
        text = source.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the logic wrapper {source} (make rtl): {error}") from error
    text = text.replace("$ROOT", str(ROOT))
    name = "logic_short.spice" if short else "logic.spice"
    (folder / name).write_text(text)
    return folder / name


def subcircuits_of(text):
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))


def bench_deck(path, header, netlist, logic, replace=()):
    """A bench deck with the corner's header and cells, its includes made absolute.

    An include whose subcircuits the cells already hold is left out, so a drawn block's
    extracted netlist is not replaced by its schematic.
    """
    try:
        supplied = subcircuits_of(Path(netlist).read_text())
    except OSError as error:
        raise MeasureError(f"cannot read the cells {netlist}: {error}") from error
    lines = path.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            target = (path.parent / match.group(1)).resolve()
            if target.name == "logic.spice":
                line = f".include {logic}"
            else:
                defined = subcircuits_of(target.read_text()) if target.is_file() else set()
                if defined and defined <= supplied:
                    continue
                line = f".include {target}"
        body.append(line)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"
    for old, new in replace:
        if old not in text:
            raise MeasureError(f"{path.name} has no line {old!r} to set")
        text = text.replace(old, new)
    return text


TIMESTEP = "Timestep too small"


def failures(output, returncode):
    """The lines of an ngspice log that make its run worthless, and whether it ran at all."""
    failed = [line for line in output.splitlines()
              if line.lstrip().startswith("Error") or "aborted" in line or TIMESTEP in line
              or "can not be reused" in line]
    if returncode != 0 and not failed:
        failed = [f"exit code {returncode}"]
    return failed


def run_ngspice(folder, deck_name, text):
    (folder / deck_name).write_text(text)
    log = folder / (deck_name + ".log")
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    failed = failures(output, result.returncode)
    if failed:
        raise MeasureError(f"ngspice failed on {deck_name} ({failed[:1]}), see {log}")
    return output
