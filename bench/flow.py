"""Place and route of pa_ctrl, then its slack at the slow and fast corners and its routing violations."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SLACK = re.compile(r"worst slack (max|min) (\S+)")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
CORNERS = {
    "slow": ["slow_hot", "slow_cold"],
    "fast": ["fast_cold", "fast_hot"],
}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no report {path}")
    return path.read_text()


def slacks(text):
    """Worst setup (max) and hold (min) slack in ns from report_worst_slack."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = SLACK.fullmatch(line.strip())
        if not match:
            raise ValueError(f"unparsed line: {line!r}")
        kind, number = match.groups()
        value = float(number)
        if not math.isfinite(value):
            raise ValueError(f"no finite slack: {line!r}")
        if kind in found:
            raise ValueError(f"worst {kind} slack given twice")
        found[kind] = value
    missing = {"max", "min"} - found.keys()
    if missing:
        raise ValueError("no worst slack for " + " and ".join(sorted(missing)))
    return found


def worst_slack(texts):
    """Least setup or hold slack over the reports of several corners."""
    return min(value for text in texts for value in slacks(text).values())


def drc_violations(text):
    """Markers in the detailed router's report, one 'violation type' line each."""
    lines = [line for line in text.splitlines() if line.strip()]
    count = sum(1 for line in lines if line.lstrip().startswith("violation type:"))
    if lines and not count:
        raise ValueError("route report holds no violation entries but is not empty")
    return count


def antenna_violations(log):
    """Net violations of the last check_antennas in the detailed route log."""
    counts = ANTENNA.findall(log)
    if not counts:
        raise ValueError("no antenna check in the route log")
    return int(counts[-1])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), str(work)], check=True,
                   stdout=sys.stderr)

    figures = {}
    for group, corners in CORNERS.items():
        texts = [read(work / f"timing_{corner}.rpt") for corner in corners]
        for corner, text in zip(corners, texts):
            found = slacks(text)
            print(f"{corner}: max paths {found['max']:.4f} ns, min paths {found['min']:.4f} ns",
                  file=sys.stderr)
        figures[f"slack_{group}_ns"] = worst_slack(texts)

    drc = drc_violations(read(work / "reports" / "5_route_drc.rpt"))
    antenna = antenna_violations(read(work / "logs" / "5_2_route.log"))
    print(f"route: {drc} DRC markers, {antenna} antenna nets", file=sys.stderr)

    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    print(f"violations = {drc + antenna}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # any failure voids the run
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
