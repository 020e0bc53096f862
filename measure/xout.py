"""Wiring capacitance from X to OUT in the extracted core, read from $SIGNOFF_NETLIST."""

import collections
import os
import re
import sys
from pathlib import Path

from .waveform import MeasureError, emit

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# fb meets out one level up
OUT_NETS = ("out", "fb")


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk])?f?", text, re.IGNORECASE)
    if not match:
        raise MeasureError(f"not a SPICE value: {text}")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def subcircuit_lines(text, cell):
    """The element lines of one subcircuit, continuations joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            lines.append(line)
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside and line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif inside:
            lines.append(line)
    raise MeasureError(f"no complete subcircuit {cell} in the netlist")


def coupling(text, cell, net, others):
    """Sum of the capacitors between net and each of others: {other: farads}."""
    lines = subcircuit_lines(text, cell)
    nets = set(lines[0].split()[2:])
    for line in lines[1:]:
        nets.update(word for word in line.split()[1:] if "=" not in word)
    for name in (net, *others):
        if name not in nets:
            raise MeasureError(f"net {name} is not in {cell}")
    pairs = capacitors(lines)
    return {other: pairs.get(tuple(sorted((net, other))), 0.0) for other in others}


def capacitors(lines):
    """Capacitors of a subcircuit's lines, summed by unordered net pair: {(a, b): farads}."""
    found = collections.defaultdict(float)
    for line in lines[1:]:
        words = line.split()
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise MeasureError(f"capacitor line without a value: {line}")
        found[tuple(sorted(words[1:3]))] += spice_value(words[3])
    return dict(found)


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise MeasureError("SIGNOFF_NETLIST is not set")
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    found = coupling(text, "core", "x", (*OUT_NETS, "cfo"))
    emit("c_x_out_ff", sum(found[name] for name in OUT_NETS) * 1e15)
    emit("c_x_fb_ff", found["fb"] * 1e15)
    emit("c_x_cfo_ff", found["cfo"] * 1e15)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"core_xout: {error}", file=sys.stderr)
        sys.exit(1)
