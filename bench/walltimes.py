"""Wall time of each bench from the run folders that signoff leaves, printed as a table."""

import sys
from dataclasses import dataclass
from pathlib import Path


@dataclass
class BenchTime:
    bench: str
    runs: int
    longest_s: float
    longest_run: str
    total_s: float


def run_seconds(command_file):
    """Seconds from a run's command line being written to its log's last write.

    signoff writes NAME.log.cmd as it starts a run and NAME.log as the run's output.
    """
    log = command_file.with_suffix("")
    if not log.is_file():
        raise ValueError(f"{command_file} has no log {log.name} beside it")
    seconds = log.stat().st_mtime - command_file.stat().st_mtime
    if seconds < 0:
        raise ValueError(f"{log} is older than {command_file.name}")
    return seconds


def bench_times(spec_folders):
    """Runs, longest run and summed wall time of each bench under the given spec folders."""
    runs = {}
    for spec in spec_folders:
        spec = Path(spec)
        if not spec.is_dir():
            raise ValueError(f"{spec} is not a folder")
        for command_file in sorted(spec.glob("*/*/*.log.cmd")):
            bench, run = command_file.parent.parent.name, command_file.parent.name
            runs.setdefault(bench, []).append((run_seconds(command_file), f"{spec.parent.name}:{run}"))
    if not runs:
        raise ValueError("no bench runs under " + ", ".join(str(spec) for spec in spec_folders))

    times = []
    for bench, items in sorted(runs.items()):
        longest, name = max(items)
        times.append(BenchTime(bench, len(items), longest, name, sum(seconds for seconds, _ in items)))
    return times


def table(times):
    lines = ["bench          runs  longest_s  total_s  longest run"]
    for item in times:
        lines.append(f"{item.bench:<13} {item.runs:5d}  {item.longest_s:9.1f}  {item.total_s:7.1f}  {item.longest_run}")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m bench.walltimes BUILD_SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    folders = sorted(Path(arguments[0]).glob("*/spec"))
    try:
        print(table(bench_times(folders or [Path(arguments[0]) / "spec"])))
    except (OSError, ValueError) as error:
        print(f"bench wall times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
