#!/usr/bin/env python3
"""Types out circuit/caps.spice, the unit capacitor array, one instance a unit."""

import sys

UNIT = "cap_cmim w=11.5u l=11.5u"

GROUPS = [
    ("Csp, 16 Cu", [("XCsp", 16, "x botp", "11.5 um square is one 200 fF unit")]),
    ("Csn, 16 Cu", [("XCsn", 16, "y botn", "same unit, matches Csp")]),
    ("Cfx, 1 Cu main and 3 Cu switched", [("XCfx", 1, "x cfo", "same unit, the whole Cf at gain 16"),
                                          ("XCfx", 3, "xe cfoe", "same unit, joined at gain 4")]),
    ("Cfy, 1 Cu main and 3 Cu switched", [("XCfy", 1, "y vcm", "same unit, matches Cfx"),
                                          ("XCfy", 3, "ye vcm", "same unit, matches the switched Cfx units")]),
    ("dummies", [("XCdi", 9, "vss vss", "same unit, fills the 7 x 7 centroid grid"),
                 ("XCdr", 32, "vss vss", "same unit, ring around the grid")]),
]


def lines():
    yield "* Capacitor array, unit Cu = 200 fF (typed out by circuit/caps_gen.py)"
    yield ".subckt caps botp x cfo xe cfoe botn y ye vcm vss"
    yield ""
    yield "* Top plate (PLUS) faces x, xe, y and ye. The bottom plate (MINUS) carries the larger parasitic and is"
    yield "* placed on the driven nodes."
    for title, runs in GROUPS:
        yield ""
        yield f"* {title}"
        counts = {}
        for prefix, count, nodes, reason in runs:
            for _ in range(count):
                counts[prefix] = counts.get(prefix, 0) + 1
                yield f"{prefix}{counts[prefix]} {nodes} {UNIT} ; {reason}"
    yield ".ends caps"


if __name__ == "__main__":
    sys.stdout.write("\n".join(lines()) + "\n")
