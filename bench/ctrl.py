"""Control logic: the self-checking pa_ctrl testbench in Icarus, failed checks and unknown outputs."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "pa_ctrl.sv", ROOT / "bench" / "pa_ctrl_tb.sv"]
TOP = "pa_ctrl_tb"
FIGURES = ("failures", "unknowns")
COMPLETED = re.compile(r"ran (\d+) cycles and (\d+) checks")


def parse(text):
    """Figures of a finished run; raises ValueError unless every figure appears once and the run ended."""
    found = {}
    completed = 0
    for line in text.splitlines():
        line = line.strip()
        if COMPLETED.fullmatch(line):
            cycles, checks = (int(group) for group in COMPLETED.fullmatch(line).groups())
            if cycles == 0 or checks == 0:
                raise ValueError(f"the bench ran nothing: {line!r}")
            completed += 1
            continue
        name = line.split("=", 1)[0].strip()
        if name not in FIGURES:
            continue
        match = re.fullmatch(rf"{name} = (\d+)", line)
        if not match:
            raise ValueError(f"garbled line: {line!r}")
        if name in found:
            raise ValueError(f"{name} printed twice")
        found[name] = int(match.group(1))

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError("missing: " + ", ".join(missing))
    if completed != 1:
        raise ValueError("the bench did not complete" if completed == 0 else "completion printed twice")
    return found


def run(workdir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found")
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / f"{TOP}.vvp"

    compiled = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image)]
                              + [str(path) for path in SOURCES],
                              cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog exited with {compiled.returncode}")

    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=workdir, capture_output=True, text=True)
    log = simulated.stdout + simulated.stderr
    (workdir / "vvp.log").write_text(log)
    sys.stderr.write(log)
    if simulated.returncode != 0:
        raise RuntimeError(f"vvp exited with {simulated.returncode}")
    return parse(simulated.stdout)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl")
    try:
        figures = run(workdir)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
