"""Batch ngspice runs"""

import os
import re
import shutil
import subprocess
from pathlib import Path

# Lines that ngspice prints without stopping when a run is no longer valid
FAILURE_SIGNS = ("simulation interrupted", "timestep too small", "unable to open",
                 "mismatched xspice/co-simulator", "could not find", "no such")


class SimulationError(Exception):
    pass


def failure(line):
    return bool(re.match(r"(?i)\s*(error|fatal)\b", line)) or any(sign in line.lower() for sign in FAILURE_SIGNS)


def run(deck_path, log_path=None):
    """Run one deck in its own folder on one thread; fail on any error line or exit status.

    A run is stopped at its first failure line, because a co-simulation whose
    Verilog did not load waits for it forever.
    """
    deck_path = Path(deck_path)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    log_path = Path(log_path) if log_path else deck_path.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    bad = []
    with open(log_path, "w") as log:
        # Line-buffer ngspice's output so that its notes on stderr do not split printed values
        command = ["ngspice", "-b", deck_path.name]
        if shutil.which("stdbuf"):
            command = ["stdbuf", "-oL"] + command
        process = subprocess.Popen(command, cwd=deck_path.parent,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   env=environment, text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            if failure(line):
                bad.append(line.strip())
                process.kill()
                break
        process.stdout.close()
        status = process.wait()
    text = log_path.read_text(errors="replace")
    if status != 0 or bad:
        detail = bad[0] if bad else f"exit status {status}"
        raise SimulationError(f"{deck_path.name}: {detail} (see {log_path})")
    return text
