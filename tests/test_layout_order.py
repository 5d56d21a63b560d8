"""Swapped order lists stop the layout scripts"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "order_swaps.txt"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def cases():
    rows = []
    for line in CASES.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split("|")]
        if len(fields) != 5:
            raise ValueError(f"{CASES.name}: cannot read the case {line!r}")
        rows.append(fields)
    return rows


def run_magic(script, folder):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    if not MAGICRC.is_file():
        pytest.fail(f"no Magic start-up file at {MAGICRC}")
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)], cwd=folder,
                          capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("script, variable, planned, swapped, message", cases())
def test_swapped_list_stops_the_script(tmp_path, script, variable, planned, swapped, message):
    layout = tmp_path / "layout"
    shutil.copytree(ROOT / "layout", layout)
    target = layout / Path(script).name
    text = target.read_text()
    found = [match for match in re.finditer(rf"(?m)^set {variable} \{{([^}}]*)\}}", text)
             if match.group(1).split() == planned.strip("{}").split()]
    assert len(found) == 1, f"{script} does not set {variable} to the planned list once"
    target.write_text(text[:found[0].start()] + f"set {variable} {swapped}" + text[found[0].end():])

    # Magic stops on the error, so the GDS is never written
    build = tmp_path / "build"
    build.mkdir()
    result = run_magic(target, build)
    output = result.stdout + result.stderr
    print(output[-2000:])
    assert message in output
    assert not any(build.glob("*.gds")), "the script wrote a GDS from a swapped list"


@pytest.mark.parametrize("script", sorted({case[0] for case in cases()}))
def test_planned_list_passes(tmp_path, script):
    result = run_magic(ROOT / script, tmp_path)
    output = result.stdout + result.stderr
    print(output[-2000:])
    assert "checked" in output
    assert any(tmp_path.glob("*.gds")), f"{script} wrote no GDS from its planned list"
