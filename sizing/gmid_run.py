#!/usr/bin/env python3
"""Build the gm/ID tables in build/gmid/ from benches/gmid.sp at each corner."""

import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "gmid.sp"
KIT = "ihp-sg13g2"

# corner name: (section of cornerMOSlv.lib, temperature in C)
CORNERS = {
    "tt": ("mos_tt", 27),
    "ss_hot": ("mos_ss", 105),
    "ss_cold": ("mos_ss", 0),
    "ff_cold": ("mos_ff", 0),
}

# device index in the deck and its length in um
LENGTHS = {1: 0.13, 2: 0.25, 3: 0.5, 4: 1.0, 5: 2.0, 6: 0.75}
DRAIN_VOLTAGES = (0.3, 0.6)
COLUMNS = ["vgs", "id", "gm_id", "gm_gds", "ft", "id_w"]


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("gmid_run: PDK_ROOT is not set")
    ngspice_dir = Path(pdk_root) / KIT / "libs.tech" / "ngspice"
    spiceinit = ngspice_dir / ".spiceinit"
    corner_lib = ngspice_dir / "models" / "cornerMOSlv.lib"
    for path in (spiceinit, corner_lib):
        if not path.is_file():
            sys.exit(f"gmid_run: {path} not found")
    return spiceinit, corner_lib


def table_name(device, corner, length, vds):
    return f"{device}_{corner}_l{length:g}_vds{vds:g}.txt"


def convert(raw, device, corner, length, vds, out_dir):
    # wrdata writes the sweep scale first; keep the named columns only
    lines = raw.read_text().split("\n")
    header = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    keep = [header.index(name) for name in COLUMNS]
    target = out_dir / table_name(device, corner, length, vds)
    with target.open("w") as handle:
        handle.write(f"# sg13_lv_{device} {corner} l={length:g}u w=5u vds={vds:g} (id in A, ft in Hz, id_w in A/um)\n")
        handle.write(" ".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(row[index] for index in keep) + "\n")
    return target


def run_corner(corner, out_dir, spiceinit, corner_lib):
    section, temp = CORNERS[corner]
    run_dir = out_dir / "run" / corner
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    shutil.copy(spiceinit, run_dir / ".spiceinit")
    (run_dir / "corner.inc").write_text(f".lib {corner_lib} {section}\n.temp {temp}\n")

    env = dict(os.environ, PDK=KIT)
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=run_dir, env=env,
                            capture_output=True, text=True)
    (run_dir / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {corner}, see {run_dir / 'ngspice.log'}")

    written = []
    for device in ("nmos", "pmos"):
        for index, length in LENGTHS.items():
            for vds in DRAIN_VOLTAGES:
                raw = run_dir / f"{device}_{index}_vds{vds:g}.txt"
                if not raw.is_file():
                    raise RuntimeError(f"{raw} was not written, see {run_dir / 'ngspice.log'}")
                written.append(convert(raw, device, corner, length, vds, out_dir))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gmid"), help="table folder")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS), choices=list(CORNERS))
    args = parser.parse_args(argv)

    out_dir = Path(args.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    spiceinit, corner_lib = kit_paths()

    with ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
        jobs = {corner: pool.submit(run_corner, corner, out_dir, spiceinit, corner_lib)
                for corner in args.corners}
        failed = False
        for corner, job in jobs.items():
            try:
                tables = job.result()
                print(f"{corner}: {len(tables)} tables")
            except RuntimeError as error:
                print(f"gmid_run: {error}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
