"""Pass count, code spread and worst figures of the mismatch samples"""

import re
import sys
from pathlib import Path

FIGURES = ["match_pass", "trim_code", "trim_err", "s11_max_db", "gain_min_db", "s11_untrimmed_db",
           "gain_untrimmed_db"]


def sample_figures(log):
    values = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)$", log.read_text())
        if len(found) != 1:
            return None
        values[name] = float(found[0])
    return values


def main(out, samples):
    runs = sorted(Path(out, "runs", "spec", "rf").glob("*_sample_*"),
                  key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    rows, failed = [], []
    for folder in runs:
        values = sample_figures(folder / "command.log") if (folder / "command.log").exists() else None
        if values is None:
            failed.append(folder.name)
        else:
            rows.append((int(folder.name.rsplit("_", 1)[1]), values))

    print("Mismatch samples of the rf bench at ss_1p08V_m20C, every cell extracted, from make mismatch")
    print(f"Command: signoff sim signoff/bedside_balun.toml rf --corner ss_1p08V_m20C --samples {samples} -j 4")
    print(Path(out, "time.txt").read_text().strip() if Path(out, "time.txt").exists() else "no time recorded")
    print()
    print("| Sample | Code | S11 (dB) | Least gain (dB) | Passes |")
    print("|---|---|---|---|---|")
    for sample, values in rows:
        print(f"| {sample} | {values['trim_code']:.0f} | {values['s11_max_db']:.2f} | {values['gain_min_db']:.2f} "
              f"| {'yes' if values['match_pass'] else 'no'} |")
    print()
    if rows:
        codes = [values["trim_code"] for _, values in rows]
        passed = sum(1 for _, values in rows if values["match_pass"])
        print(f"samples run: {len(runs)} of {samples}, with figures: {len(rows)}")
        print(f"passing both the s11 and gain rows with their own code: {passed} of {samples}")
        print(f"trim codes: {min(codes):.0f} to {max(codes):.0f}")
        print(f"TRIM_ERR raised: {sum(1 for _, values in rows if values['trim_err'])}")
        print(f"worst S11 after trim: {max(values['s11_max_db'] for _, values in rows):.2f} dB")
        print(f"least gain after trim: {min(values['gain_min_db'] for _, values in rows):.2f} dB")
        print(f"before trim, at code 16: S11 {min(v['s11_untrimmed_db'] for _, v in rows):.2f} to "
              f"{max(v['s11_untrimmed_db'] for _, v in rows):.2f} dB, least gain "
              f"{min(v['gain_untrimmed_db'] for _, v in rows):.2f} to {max(v['gain_untrimmed_db'] for _, v in rows):.2f} dB")
    if failed:
        print(f"samples that gave no figures ({len(failed)}): {', '.join(failed)}")
    return 0 if len(rows) == samples else 1


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 benches/mismatch/collect.py OUT SAMPLES")
    sys.exit(main(sys.argv[1], int(sys.argv[2])))
