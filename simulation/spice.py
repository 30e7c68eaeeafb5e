"""Batch ngspice runs."""

import re
import subprocess
from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# failure markers that ngspice can print while still exiting with 0
FAILURE_PATTERNS = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"^\s*\.?meas(ure)?\b.*\bfailed!", re.IGNORECASE),
)


def compose(title, header, netlist, body, includes=()):
    """Deck text: title line, corner header, netlist, extra includes, body, .end."""
    lines = [title.strip().splitlines()[0] if title.strip() else "deck"]
    for path in (header, netlist, *includes):
        path = Path(path)
        if not path.is_file():
            raise RuntimeError(f"include file {path} does not exist")
        lines.append(f".include {path.resolve()}")
    lines.append(body.rstrip())
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(deck_text, workdir, name="deck", timeout_s=3600):
    """Run a deck in batch in workdir and return its standard output.

    ngspice's notes go to standard error, which is kept in its own file, because
    written into the same file they can land inside an echoed line. Both are
    searched for failures.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    errors = workdir / f"{name}.err"
    deck.write_text(deck_text)

    with log.open("w") as out, errors.open("w") as err:
        try:
            completed = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=workdir, stdout=out, stderr=err,
                timeout=timeout_s, check=False,
            )
        except FileNotFoundError:
            raise RuntimeError("ngspice is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"{deck}: ngspice ran longer than {timeout_s} s, log in {log}") from None

    text = log.read_text(errors="replace")
    error_text = errors.read_text(errors="replace")
    if completed.returncode != 0:
        raise RuntimeError(f"{deck}: ngspice exited with {completed.returncode}, log in {log}\n"
                           f"{tail(text + error_text)}")
    failures = failure_lines(text) + failure_lines(error_text)
    if failures:
        raise RuntimeError(f"{deck}: ngspice reported failures, log in {log} and {errors}\n" + "\n".join(failures[:10]))
    return text


def failure_lines(text):
    return [line for line in text.splitlines() if any(pattern.search(line) for pattern in FAILURE_PATTERNS)]


def tail(text, count=20):
    return "\n".join(text.splitlines()[-count:])
