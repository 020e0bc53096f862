"""CPU time of a command, totalled by the sign-off run folder that each of its processes works in.

    python3 -m measure.cputime --out build/cputime.txt -- .ci/run

The command's process tree is read from /proc every half second. A process is charged to the
folder it last worked in, and the command's own total from wait4 gives what the samples missed
(processes shorter than a sample, and the last half second of each).
"""

import argparse
import os
import re
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

from .waveform import MeasureError

INTERVAL = 0.5
TICKS = os.sysconf("SC_CLK_TCK")
RUN_FOLDER = re.compile(r"/build/signoff/([^/]+)(?:/([^/]+))?(?:/([^/]+))?")


def parse_stat(text):
    """Parent pid, start time and user plus system CPU (in ticks) from /proc/PID/stat."""
    # the command name is in parentheses and may itself hold spaces and parentheses
    close = text.rfind(")")
    if close < 0:
        raise MeasureError(f"no command name in stat line {text[:40]!r}")
    fields = text[close + 1:].split()
    if len(fields) < 20:
        raise MeasureError(f"stat line has {len(fields)} fields after the name")
    try:
        parent, user, system, start = int(fields[1]), int(fields[11]), int(fields[12]), int(fields[19])
    except ValueError as error:
        raise MeasureError(f"stat line is not numeric: {error}") from error
    return parent, start, user + system


def bench_of(folder, project):
    """(origin, configuration, bench) of a working folder; other folders go to the build.

    A folder outside the project under build/signoff is a fault's copy of the project.
    """
    match = RUN_FOLDER.search(str(folder) + "/")
    if not match:
        return ("project", "-", "build, tests and sign-off itself")
    origin = "project" if str(folder).startswith(str(project) + "/") else "fault copy"
    config, second, third = match.groups()
    if second == "spec" and third:
        return (origin, config, third)
    return (origin, config, second or "-")


def descendants(parents, root):
    children = defaultdict(list)
    for pid, parent in parents.items():
        children[parent].append(pid)
    found, stack = {root}, [root]
    while stack:
        pid = stack.pop()
        for child in children.get(pid, ()):
            if child not in found:
                found.add(child)
                stack.append(child)
    return found


def snapshot(root):
    """{(pid, start): (ticks, folder)} of root and every living descendant of it."""
    parents, stats = {}, {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            stat = Path(f"/proc/{entry}/stat").read_text()
            folder = os.readlink(f"/proc/{entry}/cwd")
        except OSError:
            continue
        parent, start, ticks = parse_stat(stat)
        parents[int(entry)] = parent
        stats[int(entry)] = (start, ticks, folder)
    return {(pid, stats[pid][0]): (stats[pid][1], stats[pid][2])
            for pid in descendants(parents, root) if pid in stats}


def totals(seen, project):
    """CPU seconds and process count by (origin, configuration, bench)."""
    table = defaultdict(lambda: [0.0, 0])
    for ticks, folder in seen.values():
        row = table[bench_of(folder, project)]
        row[0] += ticks / TICKS
        row[1] += 1
    return dict(table)


def report(table, total_seconds, wall_seconds):
    lines = ["origin configuration bench processes cpu_min"]
    for (origin, config, bench), (seconds, count) in sorted(table.items()):
        lines.append(f"{origin.replace(' ', '_')} {config} {bench.replace(' ', '_')} {count} {seconds / 60:.2f}")
    sampled = sum(seconds for seconds, _ in table.values())
    lines.append(f"# sampled {sampled / 60:.2f} CPU-min of {total_seconds / 60:.2f} (user plus sys of the "
                 f"whole command), wall {wall_seconds / 60:.2f} min")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("command", nargs="+")
    arguments = parser.parse_args(argv)

    project = Path.cwd().resolve()
    start = time.monotonic()
    child = subprocess.Popen(arguments.command)
    seen = {}
    while True:
        try:
            seen.update(snapshot(child.pid))
        except MeasureError as error:
            print(f"cputime: {error}", file=sys.stderr)
        pid, status, usage = os.wait4(child.pid, os.WNOHANG)
        if pid:
            break
        time.sleep(INTERVAL)
    wall = time.monotonic() - start
    code = os.waitstatus_to_exitcode(status)
    total = usage.ru_utime + usage.ru_stime

    text = report(totals(seen, project), total, wall)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(text, end="")
    return code


if __name__ == "__main__":
    sys.exit(main())
