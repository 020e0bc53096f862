import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def sizes(line):
    return dict(re.findall(r"\b(w|l|ng)=(\S+)", line))


@pytest.mark.parametrize("device, copy", [("xm6", "xm6copy"), ("xmz", "xmzcopy")])
def test_loop_probe_copies_match_the_ota(device, copy):
    ota = {line.split()[0]: line.split(";")[0] for line in (ROOT / "circuit/ota.spice").read_text().splitlines()
           if line.strip()}
    deck = {line.split()[0]: line for line in (ROOT / "benches/loop.sp").read_text().splitlines() if line.strip()}
    assert sizes(deck[copy]) == sizes(ota[device])
    assert len(sizes(deck[copy])) == 3
