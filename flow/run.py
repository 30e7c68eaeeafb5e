#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
FOLDERS = {
    "RESULTS_DIR": "results",
    "LOG_DIR": "logs",
    "REPORTS_DIR": "reports",
    "OBJECTS_DIR": "objects",
}


def flow_variable(make, environment, name):
    printed = subprocess.run([*make, f"print-{name}"], env=environment, check=True,
                             capture_output=True, text=True).stdout
    for line in printed.splitlines():
        if line.startswith(f"{name}: "):
            return line.split(": ", 1)[1].split()
    raise RuntimeError(f"the flow does not print {name}")


def run(work):
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ["FLOW_HOME"]

    # Yosys's abc hangs with a long TMPDIR, or with TERM unset or dumb.
    environment = dict(os.environ, TMPDIR="/tmp", TERM="xterm")

    # make only compares time stamps, so the folders are emptied to drop results of an older configuration
    for path in [*(work / name for name in FOLDERS.values()), *work.glob("timing_*.rpt")]:
        if path.is_dir():
            shutil.rmtree(path)
        elif path.exists():
            path.unlink()

    # place and route
    # make runs in the work folder, so no tool writes into the installed flow.
    make = ["make", "-f", f"{flow_home}/Makefile", "-C", str(work), f"DESIGN_CONFIG={FLOW}/config.mk",
            f"FLOW_HOME={flow_home}", f"WORK_HOME={work}", "NUM_CORES=1",
            *(f"{key}={work / name}" for key, name in FOLDERS.items())]
    subprocess.run([*make, "finish"], env=environment, check=True, stdout=sys.stderr)

    # timing with one corner's Liberty a session
    results = work / "results"
    for corner in flow_variable(make, environment, "CORNERS"):
        liberty = flow_variable(make, environment, f"{corner.upper()}_LIB_FILES")
        timing = dict(environment, LIBERTY=" ".join(liberty), ODB=str(results / "6_final.odb"),
                      SPEF=str(results / "6_final.spef"), SDC=str(FLOW / "constraint.sdc"))
        with open(work / f"timing_{corner}.rpt", "w") as report:
            subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                            str(FLOW / "timing.tcl")],
                           cwd=work, env=timing, check=True, stdout=report, stderr=sys.stderr)


if __name__ == "__main__":
    run(sys.argv[1] if len(sys.argv) > 1 else "build/flow")
