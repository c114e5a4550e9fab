"""Writes doc/runs/cpu.txt, the processor time of each bench run of the last whole signoff
run (make test), from the run logs under build/signoff/NAME/spec/. Give it the user and
system minutes and the wall time that `time .ci/run` printed for the same run.

usage: python3 scripts/cpu_table.py USER_MIN SYS_MIN WALL_MIN"""

import os
import pathlib
import re
import sys

CONFIGS = ["daylight_sar", "cdac", "comparator", "sampler"]
BENCH_LIMIT_MIN = 20
CI_LIMIT_MIN = 160

NGSPICE = re.compile(r"^Total elapsed time \(seconds\) = ([\d.]+)", re.M)
PYTHON = re.compile(r"^\w+: cpu ([\d.]+) s$", re.M)
TIMES = re.compile(r"^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$", re.M)


def run_minutes(text):
    """(minutes, how) of one run log, or None when it holds no time."""
    found = PYTHON.findall(text)
    if found:
        return float(found[-1]) / 60, "cpu"
    found = TIMES.findall(text)
    if len(found) >= 2:
        seconds = sum(60 * float(m) + float(s) for pair in found[-2:]
                      for m, s in (pair[0:2], pair[2:4]))
        return seconds / 60, "cpu"
    found = NGSPICE.findall(text)
    if found:
        return sum(float(value) for value in found) / 60, "elapsed"
    return None


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    user, system, wall = (float(value) for value in argv[1:])
    rows = []
    missing = []
    for config in CONFIGS:
        spec = pathlib.Path("build/signoff") / config / "spec"
        if not spec.is_dir():
            print(f"cpu_table: no {spec}, run make test first", file=sys.stderr)
            return 1
        logs = sorted(list(spec.glob("*/*/run.log")) + list(spec.glob("*/*/command.log")))
        for log in logs:
            bench, where = log.parent.parent.name, log.parent.name
            found = run_minutes(log.read_text(errors="replace"))
            if found is None:
                missing.append(f"{config} {bench} {where}")
            else:
                rows.append((config, bench, where, *found))

    lines = [
        "# made by scripts/cpu_table.py from the run logs of one whole run of .ci/run",
        f"# machine: {os.cpu_count()} cores",
        f"# .ci/run: {user + system:.1f} CPU-minutes (user {user:.1f}, system {system:.1f}), "
        f"{wall:.1f} minutes of wall time; at most {CI_LIMIT_MIN} CPU-minutes",
        "# cpu: user and system time of the bench's own process and its simulations",
        "# elapsed: ngspice's own run time of a single-threaded run, which bounds its CPU time;",
        "#   it leaves out the kit's library load before the run, about 4 to 12 s",
        "# Runs of the planted faults are made in copies of the project and are counted in the",
        "# total only.",
        "",
        f"{'config':<14}{'bench':<20}{'where':<16}{'minutes':>9}  how",
    ]
    over = []
    for config, bench, where, minutes, how in rows:
        lines.append(f"{config:<14}{bench:<20}{where:<16}{minutes:>9.2f}  {how}")
        if minutes > BENCH_LIMIT_MIN:
            over.append(f"{bench} {where}")
    lines.append("")
    lines.append(f"bench runs listed: {len(rows)}, {sum(row[3] for row in rows):.1f} minutes")
    lines.append(f"bench runs over {BENCH_LIMIT_MIN} minutes: {', '.join(over) or 'none'}")
    lines.append(f"runs without a time in their log: {', '.join(missing) or 'none'}")
    text = "\n".join(lines) + "\n"
    pathlib.Path("doc/runs").mkdir(parents=True, exist_ok=True)
    pathlib.Path("doc/runs/cpu.txt").write_text(text)
    print(text, end="")
    return 1 if over or missing or user + system > CI_LIMIT_MIN else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
