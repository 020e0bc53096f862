import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_caps_netlist_is_what_its_script_types():
    typed = subprocess.run([sys.executable, str(ROOT / "circuit" / "caps_gen.py")],
                           capture_output=True, text=True, check=True).stdout
    assert typed == (ROOT / "circuit" / "caps.spice").read_text()


def test_bench_clock_is_what_its_script_types():
    typed = subprocess.run([sys.executable, str(ROOT / "benches" / "include" / "clock_gen.py")],
                           capture_output=True, text=True, check=True).stdout
    assert typed == (ROOT / "benches" / "include" / "clock.spice").read_text()
