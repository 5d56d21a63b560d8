"""Model records at every corner"""

import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bedside_balun.toml"
LIMITS = ROOT / "signoff/bedside_balun.limits.toml"
RECORDS = ROOT / "doc/records"
RUNS = ROOT / "build/records"
WORKERS = 3
COLUMNS = range(0, 31, 2)
FIGURES = ["trim_code", "model_trim_code", "model_gain_db", "transistor_gain_db", "gain_error_db",
           "s11_error_db", "nf_error_db", "least_gain_step_db"]


def commit():
    found = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return found.stdout.strip() or "unknown"


def run_corner(corner):
    """The model bench at one corner, in its own folder."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0", "--out",
               str((RUNS / corner).relative_to(ROOT))]
    print(f"records: {' '.join(command)}")
    sys.stdout.flush()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (RUNS / f"{corner}.log").write_text(done.stdout + done.stderr)
    return " ".join(command), done.returncode


def printed(log):
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in FIGURES:
            values[words[0]] = words[2]
    return values


def table(title, rows, frequencies, column):
    header = "code " + " ".join(f"{frequency / 1e9:6.2f}" for frequency in frequencies)
    lines = [f"## {title}", header]
    for code in range(32):
        lines.append(f"{code:4d} " + " ".join(f"{rows[code][point][column]:6.2f}" for point in COLUMNS))
    return lines


def write_corner(corner, command, status, stamp):
    folder = RUNS / corner / "spec/model" / corner
    head = [f"# Model records at {corner}, made by `make records` at commit {stamp}:",
            f"# {command}, then the model (model/bedside_balun_model.sv) in Icarus through benches/model_tb.sv.",
            "# Figures come from the real-number model, whose parameters come from block simulations",
            "# on the extraction of the drawn cells and the schematics of the bias generator and comparator."]
    log_path, model_log = folder / "command.log", folder / "model.log"
    parameters = folder / "model_parameters.txt"
    if status != 0 or not (log_path.exists() and model_log.exists() and parameters.exists()):
        reason = (RUNS / f"{corner}.log").read_text().strip().splitlines()[-3:]
        lines = head + [f"FAILED (exit status {status})"] + [f"# {line}" for line in reason]
        (RECORDS / f"model_{corner}.txt").write_text("\n".join(lines) + "\n")
        return corner, "failed", {}

    # Band lines: code, frequency, S11, gain and noise figure
    rows = [[] for _ in range(32)]
    for line in model_log.read_text().splitlines():
        words = line.split()
        if words[:1] == ["band"]:
            rows[int(words[1])].append([float(word) for word in words[2:]])
    if any(len(row) != 31 for row in rows):
        raise SystemExit(f"records: the model log at {corner} lacks band lines")
    frequencies = [rows[0][point][0] for point in COLUMNS]
    values = printed(log_path.read_text())
    lines = head + ["", "## Bench figures"] + [f"{name} = {values.get(name, 'missing')}" for name in FIGURES]
    lines += [""] + table("Voltage gain (dB), code by frequency (GHz)", rows, frequencies, 2)
    lines += [""] + table("abs S11 (dB), code by frequency (GHz)", rows, frequencies, 1)
    lines += [""] + table("Noise figure (dB), code by frequency (GHz)", rows, frequencies, 3)
    (RECORDS / f"model_{corner}.txt").write_text("\n".join(lines) + "\n")
    (RECORDS / f"parameters_{corner}.txt").write_text(
        f"# Written by `make records` at commit {stamp} from {command}\n" + parameters.read_text())
    return corner, "passed" if len(values) == len(FIGURES) else "incomplete", values


def main():
    corners = [entry["name"] for entry in tomllib.loads(LIMITS.read_text())["corner"]]
    RECORDS.mkdir(parents=True, exist_ok=True)
    RUNS.mkdir(parents=True, exist_ok=True)
    stamp = commit()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(run_corner, corners))

    results = [write_corner(corner, command, status, stamp) for corner, (command, status) in zip(corners, runs)]
    summary = [f"# Model records made by `make records` at commit {stamp}, one line a corner", ""]
    for corner, status, values in results:
        figures = ", ".join(f"{name} {value}" for name, value in values.items())
        summary.append(f"{corner}: {status}" + (f": {figures}" if figures else ""))
        print(f"records: {corner} {status}")
    (RECORDS / "summary.txt").write_text("\n".join(summary) + "\n")
    return 0 if all(status == "passed" for _, status, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
