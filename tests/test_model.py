"""Tests of the real-number model and of the model bench's parameter fits"""

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FREQUENCY = 6.85e9
STAGE = {
    "input_series_resistance": 0.05, "input_capacitance": 4.0e-12, "input_node_conductance": 1e-8,
    "input_node_capacitance": 7e-15, "coil_node_conductance": 6e-9, "coil_node_capacitance": 26e-15,
    "gate_conductance": 1.8e-4, "gate_capacitance": 85e-15, "vgs_conductance": 5e-4, "vgs_capacitance": 170e-15,
    "gate_source_capacitance": 77e-15, "source_conductance": 8.5e-3, "source_capacitance": 69e-15,
    "feedback_resistance": 326.0, "feedback_capacitance": 836e-15, "cascode_gain": 1.02, "cascode_pole_hz": 22.8e9,
    "output_conductance": 3.6e-4, "output_capacitance": 312e-15, "trim_transconductance": 44e-3,
}


def stage_y(values, frequency):
    """Y matrix at RFIN, LGIN, G, S and X of the stage that the model describes."""
    omega = 2 * math.pi * frequency
    rfin, lgin, gate, source, x = range(5)
    y_cin = 1 / (values["input_series_resistance"] + 1 / (1j * omega * values["input_capacitance"]))
    y_feedback = 1 / (values["feedback_resistance"] + 1 / (1j * omega * values["feedback_capacitance"]))
    y_vgs = values["vgs_conductance"] + 1j * omega * values["vgs_capacitance"]
    cascode = values["cascode_gain"] / (1 + 1j * frequency / values["cascode_pole_hz"])
    gm, body = values["trim_transconductance"], values["source_conductance"]
    y = np.zeros((5, 5), dtype=complex)
    y[rfin, rfin] = values["input_node_conductance"] + 1j * omega * values["input_node_capacitance"] + y_cin
    y[rfin, lgin] = y[lgin, rfin] = -y_cin
    y[lgin, lgin] = values["coil_node_conductance"] + 1j * omega * values["coil_node_capacitance"] + y_cin
    y[gate, gate] = values["gate_conductance"] + 1j * omega * values["gate_capacitance"] + y_vgs + y_feedback
    y[gate, source] = -y_vgs
    y[gate, x] = -y_feedback
    y[source, source] = 1j * omega * (values["source_capacitance"] + values["gate_source_capacitance"]) + gm + body
    y[source, gate] = -(1j * omega * values["gate_source_capacitance"] + gm)
    y[x, x] = y_feedback + values["output_conductance"] + 1j * omega * values["output_capacitance"]
    y[x, gate] = cascode * gm - y_feedback
    y[x, source] = -cascode * (gm + body)
    return y


def test_y_matrix_gives_back_every_stage_parameter():
    print("fitting a stage built from known parameters")
    values, feedback, cascode = bench.from_y_matrix(stage_y(STAGE, FREQUENCY), FREQUENCY)
    for name, expected in STAGE.items():
        assert values[name] == pytest.approx(expected, rel=1e-9), name
    assert feedback.real > 0
    assert abs(cascode) == pytest.approx(1.02 / math.hypot(1, FREQUENCY / 22.8e9), rel=1e-9)


def test_y_matrix_with_a_cascode_that_leads_fails():
    print("fitting a stage whose cascode current leads")
    values = dict(STAGE, cascode_pole_hz=-22.8e9)
    with pytest.raises(bench.BenchError):
        bench.from_y_matrix(stage_y(values, FREQUENCY), FREQUENCY)


def test_balun_fit_gives_back_gain_and_pole():
    print("fitting a one-pole balun")
    frequencies = np.array([3.1e9, 6.85e9, 10.6e9])
    gains = 1.6 / np.sqrt(1 + (frequencies / 12e9) ** 2)
    gain, pole = bench.balun_fit(frequencies, gains)
    assert gain == pytest.approx(1.6, rel=1e-9)
    assert pole == pytest.approx(12e9, rel=1e-9)


def test_balun_fit_with_rising_gain_fails():
    print("fitting a balun whose gain rises")
    with pytest.raises(bench.BenchError):
        bench.balun_fit(np.array([3.1e9, 6.85e9, 10.6e9]), np.array([1.2, 1.4, 1.6]))


# A table with one known answer: a 50 ohm gate termination, gm into 10 mS, every other
# element out of the way, at 290 K
PLAIN = {
    "temperature_c": 16.85, "source_resistance": 50.0, "pad_capacitance": 1e-21, "input_capacitance": 1.0,
    "input_series_resistance": 0.0, "input_node_conductance": 0.0, "input_node_capacitance": 0.0,
    "coil_node_conductance": 0.0, "coil_node_capacitance": 0.0, "gate_coil_inductance": 1e-18,
    "gate_coil_resistance": 0.0, "source_coil_inductance": 1e-18, "source_coil_resistance": 0.0,
    "shunt_coil_inductance": 1e3, "shunt_coil_resistance": 0.0, "series_coil_inductance": 0.0,
    "series_coil_resistance": 0.0, "gate_conductance": 0.02, "gate_capacitance": 0.0, "vgs_conductance": 0.0,
    "vgs_capacitance": 0.0, "gate_source_capacitance": 0.0, "source_conductance": 0.0,
    "source_capacitance": 0.0, "channel_noise_factor": 0.0, "feedback_resistance": 1e12,
    "feedback_capacitance": 1e-21, "cascode_gain": 1.0, "cascode_pole_hz": 1e30, "output_conductance": 0.01,
    "output_capacitance": 0.0, "load_resistance": 0.0, "load_capacitance": 1e-21, "coupling": 1.0,
    "balun_gain": 1.0, "balun_pole_hz": 1e30, "balun_noise": 0.0, "trim_transconductance": 0.01,
    "reference_current": 1e-3,
}

# Low-power parameters and the full-mode ones that they stand for
LOW_POWER = ["output_conductance", "output_capacitance", "coupling", "balun_gain", "balun_pole_hz", "balun_noise"]
PLAIN.update({f"lp_{name}": PLAIN[name] for name in LOW_POWER})


def write_table(path, values, skip=None, extra=""):
    lines = ["# test table"] + [f"{name} {value:.9e}" for name, value in values.items() if name != skip]
    lines += [f"transconductance {code} {0.01 * (code + 1):.9e}" for code in range(32)]
    lines += [f"replica_current {code} {(code + 0.5) * 1e-4:.9e}" for code in range(32)]
    path.write_text("\n".join(lines) + "\n" + extra)


def run_model(folder, values, **kwargs):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    write_table(folder / "table.txt", values, **kwargs)
    sources = [str(ROOT / "benches/model_tb.sv"), str(ROOT / "model/bedside_balun_model.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp")] + sources, check=True)
    return subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+parameters={folder / 'table.txt'}"],
                          capture_output=True, text=True)


def band_lines(result, prefix=""):
    rows = [line.split() for line in result.stdout.splitlines() if line.startswith(f"{prefix}band ")]
    return {(int(row[1]), round(float(row[2]) / 1e6)): [float(value) for value in row[3:]] for row in rows}


def code_lines(result, prefix=""):
    rows = [line.split() for line in result.stdout.splitlines() if line.startswith(f"{prefix}code ")]
    return {int(row[1]): int(row[5]) for row in rows}


def test_model_matched_gate_and_known_gain(tmp_path):
    print("running the model on a 50 ohm gate termination")
    result = run_model(tmp_path, PLAIN)
    assert result.returncode == 0, result.stdout + result.stderr
    band = band_lines(result)
    s11, gain, nf = band[(3, 6850)]
    assert s11 < -40
    assert gain == pytest.approx(20 * math.log10(0.04 / 0.01), abs=1e-3)
    assert nf == pytest.approx(10 * math.log10(2), abs=1e-3)

    # Gain follows the code's own gm, one line a code
    assert band[(0, 3100)][1] == pytest.approx(20 * math.log10(1.0), abs=1e-3)
    assert band[(31, 10600)][1] == pytest.approx(20 * math.log10(32.0), abs=1e-3)


def test_model_100_ohm_gate(tmp_path):
    print("running the model on a 100 ohm gate termination")
    result = run_model(tmp_path, dict(PLAIN, gate_conductance=0.01))
    assert result.returncode == 0, result.stdout + result.stderr
    s11, gain, nf = band_lines(result)[(3, 6850)]
    assert s11 == pytest.approx(20 * math.log10(50 / 150), abs=1e-3)
    assert gain == pytest.approx(12.0412, abs=1e-3)
    assert nf == pytest.approx(10 * math.log10(1.5), abs=1e-3)


def test_model_comparator_flips_after_the_last_lower_replica(tmp_path):
    print("reading the model's comparator at every code")
    result = run_model(tmp_path, PLAIN)
    below = code_lines(result)
    assert [code for code, flag in below.items() if flag] == list(range(10))


@pytest.mark.parametrize("case", ["missing", "garbled", "unknown", "twice"])
def test_model_refuses_a_bad_table(tmp_path, case):
    print(f"running the model on a table with a {case} entry")
    if case == "missing":
        result = run_model(tmp_path, PLAIN, skip="balun_noise")
    elif case == "garbled":
        result = run_model(tmp_path, PLAIN, skip="balun_noise", extra="balun_noise\n")
    elif case == "unknown":
        result = run_model(tmp_path, PLAIN, extra="balun_noyse 1e-9\n")
    else:
        result = run_model(tmp_path, PLAIN, extra="coupling 1.0\n")
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


def test_model_in_low_power_mode_with_the_full_balun_matches_full_mode(tmp_path):
    print("running the model in both modes on one balun")
    values = dict(PLAIN, balun_gain=1.6, balun_pole_hz=12e9, balun_noise=1.2e-9, coupling=0.9,
                  output_capacitance=0.3e-12)
    values.update({f"lp_{name}": values[name] for name in LOW_POWER})
    result = run_model(tmp_path, values)
    assert result.returncode == 0, result.stdout + result.stderr
    full, low = band_lines(result), band_lines(result, "lp_")
    assert len(full) == len(low) == 32 * 31
    assert low == full
    assert code_lines(result, "lp_") == code_lines(result)


def test_model_low_power_gain_follows_gm_r(tmp_path):
    print("running the model with the low-power gm R at half the full mode's")
    result = run_model(tmp_path, dict(PLAIN, lp_balun_gain=0.5))
    assert result.returncode == 0, result.stdout + result.stderr
    full, low = band_lines(result), band_lines(result, "lp_")
    for point, (s11, gain, nf) in full.items():
        assert low[point][0] == pytest.approx(s11, abs=1e-4)
        assert low[point][1] == pytest.approx(gain + 20 * math.log10(0.5), abs=2e-4)
        assert low[point][2] == pytest.approx(nf, abs=1e-4)


def test_model_low_power_x_conductance_sets_the_gain(tmp_path):
    print("running the model with X's low-power conductance at twice the full mode's")
    result = run_model(tmp_path, dict(PLAIN, lp_output_conductance=0.02))
    assert result.returncode == 0, result.stdout + result.stderr
    s11, gain, _ = band_lines(result, "lp_")[(3, 6850)]
    assert s11 < -40
    assert gain == pytest.approx(20 * math.log10(0.04 / 0.02), abs=1e-3)


@pytest.mark.parametrize("name", [f"lp_{name}" for name in LOW_POWER])
def test_model_refuses_a_table_without_a_low_power_parameter(tmp_path, name):
    print(f"running the model on a table without {name}")
    result = run_model(tmp_path, PLAIN, skip=name)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


def test_model_refuses_an_open_mode_input(tmp_path):
    print("running the model with low_power left open")
    write_table(tmp_path / "table.txt", PLAIN)
    (tmp_path / "open_tb.sv").write_text("""module open_tb;
    real frequency = 6.85e9, s11_db, gain_db, noise_figure_db;
    logic [4:0] code = 5'd3;
    logic replica_below;
    bedside_balun_model model (.frequency(frequency), .code(code), .s11_db(s11_db), .gain_db(gain_db),
        .noise_figure_db(noise_figure_db), .replica_below(replica_below));
    initial begin
        #1 $display("gain %f", gain_db);
        $finish;
    end
endmodule
""")
    sources = [str(tmp_path / "open_tb.sv"), str(ROOT / "model/bedside_balun_model.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "open.vvp")] + sources, check=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "open.vvp"), f"+parameters={tmp_path / 'table.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "low_power" in result.stdout + result.stderr


def x_drive(y, frequencies, coupling, balun_gain, balun_pole_hz):
    """A run that drives X, as the blocks deck writes it, for the stage's Y matrix at each frequency."""
    x = bench.PORTS.index("x")
    out = coupling * np.ones(frequencies.size, dtype=complex)
    differential = out * balun_gain / (1 + 1j * frequencies / balun_pole_hz)
    drive = {"frequency": frequencies.astype(complex), "v(out)": out, "v(outp)": differential / 2,
             "v(outn)": -differential / 2}
    for row, node in enumerate(bench.PORTS):
        drive[f"i(vsense_{node})"] = np.array([y(frequency)[row, x] for frequency in frequencies])
    return drive


def test_low_power_fit_gives_back_the_balun_and_x():
    print("fitting the low-power balun and X from a run that drives X")
    frequencies = np.array([3.1e9, 6.85e9, 10.6e9])
    low = dict(STAGE, output_conductance=2.5e-4, output_capacitance=306e-15)
    drive = x_drive(lambda frequency: stage_y(low, frequency), frequencies, 0.9, 1.16, 11.9e9)
    values = bench.low_power_parameters(stage_y(STAGE, FREQUENCY), drive, frequencies, 1, 1.6e-9)
    assert values["lp_output_conductance"] == pytest.approx(2.5e-4, rel=1e-9)
    assert values["lp_output_capacitance"] == pytest.approx(306e-15, rel=1e-9)
    assert values["lp_coupling"] == pytest.approx(0.9, rel=1e-9)
    assert values["lp_balun_gain"] == pytest.approx(1.16, rel=1e-9)
    assert values["lp_balun_pole_hz"] == pytest.approx(11.9e9, rel=1e-9)
    assert values["lp_balun_noise"] == 1.6e-9


@pytest.mark.parametrize("code, below, above, passes", [
    (16, 1.2, 0.0, True), (16, 0.0, 0.0, False), (16, 1.2, 1.2, False), (0, -1.0, 0.0, True),
    (31, 1.2, -1.0, True)])
def test_low_power_code_from_the_strobes(code, below, above, passes):
    print(f"checking the low-power code {code} from strobes reading {below} and {above} V")
    if passes:
        assert bench.low_power_code(code, below, above) == code
    else:
        with pytest.raises(bench.BenchError):
            bench.low_power_code(code, below, above)
