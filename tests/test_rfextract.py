"""Tests of the RF extraction"""

import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from rfextract import band, noise, rawfile, sparams, strap, tones
from rfextract.ngspice import SimulationError, run

CASES = Path(__file__).parent / "cases"


def simulate(tmp_path, case, replace=None):
    text = (CASES / case).read_text()
    for old, new in (replace or {}).items():
        text = text.replace(old, new)
    deck = tmp_path / case
    deck.write_text(text)
    print(f"running ngspice on {case}")
    run(deck)
    return tmp_path


def load_reflection_db(tmp_path, resistance):
    folder = simulate(tmp_path, "load.sp", {"{rload}": str(resistance)})
    plot = rawfile.read_one(folder / "load.raw")
    z_in = sparams.input_impedance(plot["v(port)"], plot["v(src)"])
    return sparams.db20(sparams.reflection(z_in))


def test_matched_load_reflects_nothing(tmp_path):
    assert np.all(load_reflection_db(tmp_path, 50) < -40)


def test_double_load_reflects_a_third(tmp_path):
    assert load_reflection_db(tmp_path, 100) == pytest.approx(20 * np.log10(1 / 3), abs=0.01)


def test_half_load_reflects_a_third_too(tmp_path):
    assert load_reflection_db(tmp_path, 25) == pytest.approx(-9.54, abs=0.01)


def test_z_matrix_of_loads():
    z = np.zeros((2, 1, 1), dtype=complex)
    z[0, 0, 0] = 50
    z[1, 0, 0] = 100
    s = sparams.z_to_s(z)
    assert abs(s[0, 0, 0]) < 1e-9
    assert s[1, 0, 0].real == pytest.approx(1 / 3)


def test_attenuator_noise_figure_at_290_kelvin(tmp_path):
    folder = simulate(tmp_path, "attenuator.sp", {".control": ".temp 16.85\n.control"})
    plot = rawfile.read_one(folder / "noise.raw")
    figure = noise.noise_figure_db(plot["inoise_spectrum"], 50.0, 16.85)
    assert figure == pytest.approx(10 * np.log10(2), abs=0.02)


def test_attenuator_noise_figure_when_hot(tmp_path):
    folder = simulate(tmp_path, "attenuator.sp", {".control": ".temp 85\n.control"})
    plot = rawfile.read_one(folder / "noise.raw")
    figure = noise.noise_figure_db(plot["inoise_spectrum"], 50.0, 85.0)
    expected = 10 * np.log10(1 + (358.15 / 290.0))
    assert figure == pytest.approx(expected, abs=0.02)


def test_noise_factor_below_one_fails():
    density = np.sqrt(4 * noise.BOLTZMANN * noise.T0 * 50.0 * 0.5)
    with pytest.raises(ValueError):
        noise.noise_figure_db([density], 50.0, 16.85)


def test_swapped_outputs_shift_phase_by_half_a_turn(tmp_path):
    folder = simulate(tmp_path, "outputs.sp")
    plot = rawfile.read_one(folder / "outputs.raw")
    straight = sparams.differential_phase_deg(plot["v(outp)"], plot["v(outn)"], plot["v(in)"])
    swapped = sparams.differential_phase_deg(plot["v(outn)"], plot["v(outp)"], plot["v(in)"])
    shift = np.mod(swapped - straight, 360.0)
    assert np.allclose(shift, 180.0)
    assert np.allclose(sparams.phase_error_deg(plot["v(outp)"], plot["v(outn)"]), 0.0)
    assert np.allclose(sparams.differential_gain_db(plot["v(outp)"], plot["v(outn)"], plot["v(in)"]),
                       20 * np.log10(3.0))


def test_phase_error_of_skewed_outputs():
    plus = np.array([np.exp(1j * np.radians(100.0))])
    minus = np.array([np.exp(1j * np.radians(-70.0))])
    assert sparams.phase_error_deg(plus, minus)[0] == pytest.approx(10.0)
    assert sparams.phase_error_deg(minus, plus)[0] == pytest.approx(10.0)


def test_amplitude_imbalance_in_both_orders():
    print("outputs of 2 and 1: imbalance +6.02 dB, swapped -6.02 dB")
    larger = np.array([2.0 + 0.0j, 0.0 + 2.0j])
    smaller = np.array([-1.0 + 0.0j, 0.0 - 1.0j])
    assert np.allclose(sparams.amplitude_imbalance_db(larger, smaller), 6.0206, atol=1e-3)
    assert np.allclose(sparams.amplitude_imbalance_db(smaller, larger), -6.0206, atol=1e-3)
    assert band.greatest([3e9, 6e9], np.abs(sparams.amplitude_imbalance_db(smaller, larger)), 3e9, 6e9) > 6.0


def test_missing_output_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "absent.raw")


def test_truncated_output_fails(tmp_path):
    folder = simulate(tmp_path, "load.sp", {"{rload}": "50"})
    lines = (folder / "load.raw").read_text().splitlines()
    cut = folder / "cut.raw"
    cut.write_text("\n".join(lines[:-4]) + "\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_garbled_output_fails(tmp_path):
    folder = simulate(tmp_path, "load.sp", {"{rload}": "50"})
    text = (folder / "load.raw").read_text().replace("e+09", "x+09", 1)
    garbled = folder / "garbled.raw"
    garbled.write_text(text)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(garbled)


def test_missing_vector_fails(tmp_path):
    folder = simulate(tmp_path, "load.sp", {"{rload}": "50"})
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_one(folder / "load.raw")["v(outp)"]


def test_failed_simulation_raises(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nr1 a 0 {undefined}\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        run(deck)


def test_worst_values_in_both_orders():
    frequency = np.array([1e9, 3.1e9, 6e9, 10.6e9, 20e9])
    rising = np.array([100.0, 1.0, 2.0, 5.0, -100.0])
    falling = np.array([100.0, 5.0, 2.0, 1.0, -100.0])
    for values in (rising, falling):
        assert band.greatest(frequency, values, 3.1e9, 10.6e9) == 5.0
        assert band.least(frequency, values, 3.1e9, 10.6e9) == 1.0
        assert band.spread(frequency, values, 3.1e9, 10.6e9) == 4.0


def test_channel_spreads_find_a_bump_in_either_order():
    frequency = np.linspace(3.1e9, 10.6e9, 7501)
    for sign in (1.0, -1.0):
        values = np.where(np.abs(frequency - 6489.6e6) < 100e6, sign * 5.0, 0.0) + frequency / 1e9
        spreads = band.channel_spreads(frequency, values, 3.1e9, 10.6e9)
        assert sorted(spreads) == [1, 2, 3, 5, 6, 8, 9, 10, 12, 13, 14]
        assert spreads[1] == pytest.approx(0.4992, abs=2e-3)
        assert spreads[5] == pytest.approx(5.35, abs=0.01)
        assert max(spreads, key=spreads.get) == 5


def test_channel_outside_the_band_fails():
    with pytest.raises(ValueError):
        band.channel_spreads(np.linspace(3.1e9, 10e9, 100), np.ones(100), 3.1e9, 10e9)


def test_empty_band_fails():
    with pytest.raises(ValueError):
        band.least(np.array([1e9, 2e9]), np.array([1.0, 2.0]), 3.1e9, 10.6e9)


def test_mu_of_unilateral_two_ports():
    s = np.zeros((2, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.5
    s[0, 1, 1] = 0.5
    s[1, 1, 1] = 2.0
    s[:, 1, 0] = 3.0
    assert sparams.mu(s) == pytest.approx([2.0, 0.5])


def test_mu_of_feedback_two_port():
    s = np.array([[[0.2, 0.4], [0.4, 0.2]]], dtype=complex)
    expected = (1 - 0.04) / (abs(0.2 - (0.04 - 0.16) * 0.2) + 0.16)
    assert sparams.mu(s)[0] == pytest.approx(expected)


def test_ideal_balun_into_differential_mode():
    s = np.zeros((1, 3, 3), dtype=complex)
    s[0, 1, 0] = 0.5
    s[0, 2, 0] = -0.5
    mixed = sparams.single_to_differential(s)
    assert mixed[0, 1, 0] == pytest.approx(0.5 * np.sqrt(2))
    s[0, 2, 0] = 0.5
    assert abs(sparams.single_to_differential(s)[0, 1, 0]) < 1e-12


def test_group_delay_of_a_pure_delay():
    frequency = np.linspace(3.1e9, 10.6e9, 301)
    _, delay = sparams.group_delay(frequency, 2.0 * np.exp(-2j * np.pi * frequency * 60e-12))
    assert delay == pytest.approx(np.full(300, 60e-12), rel=1e-9)


def test_group_delay_of_a_single_pole():
    frequency = np.linspace(1e9, 20e9, 2001)
    tau = 10e-12
    middle, delay = sparams.group_delay(frequency, 1 / (1 + 2j * np.pi * frequency * tau))
    omega = 2 * np.pi * middle
    assert delay == pytest.approx(tau / (1 + (omega * tau) ** 2), rel=1e-4)


def test_group_delay_needs_rising_points():
    with pytest.raises(ValueError):
        sparams.group_delay(np.array([2e9, 1e9]), np.array([1.0, 1.0]))


def test_common_mode_of_outputs():
    assert sparams.common_mode_db(np.array([1.0]), np.array([-1.0]))[0] < -500
    assert sparams.common_mode_db(np.array([1.1]), np.array([-0.9]))[0] == pytest.approx(20 * np.log10(0.1 / 2))


def test_shunt_capacitor_on_a_resistive_port():
    frequency = np.array([1e9, 5e9])
    z = np.zeros((2, 3, 3), dtype=complex)
    z[:, 0, 0], z[:, 1, 1], z[:, 2, 2] = 50.0, 100.0, 100.0
    loaded = sparams.shunt_capacitance(z, frequency, [1e-12, 0.0, 0.0])
    assert loaded[:, 0, 0] == pytest.approx(50.0 / (1 + 2j * np.pi * frequency * 50.0 * 1e-12))
    assert loaded[:, 1, 1] == pytest.approx([100.0, 100.0])
    back = sparams.shunt_capacitance(loaded, frequency, [-1e-12, 0.0, 0.0])
    assert back == pytest.approx(z)


def test_shunt_capacitors_must_match_the_ports():
    with pytest.raises(ValueError):
        sparams.shunt_capacitance(np.ones((1, 3, 3)), np.array([1e9]), [1e-12, 1e-12])


def test_driven_port_of_a_matched_network():
    z = np.zeros((1, 3, 3), dtype=complex)
    z[0] = np.diag([50.0, 50.0, 50.0])
    z[0, 1, 0], z[0, 2, 0] = 20.0, -20.0
    voltage = sparams.driven_from_source(z)[0]
    assert voltage[0] == pytest.approx(0.5)
    assert voltage[1] == pytest.approx(0.2)
    assert voltage[2] == pytest.approx(-0.2)


def test_touchstone_round_trip_with_loads(tmp_path):
    frequency = np.linspace(1e9, 10e9, 10)
    z = np.zeros((frequency.size, 3, 3), dtype=complex)
    z[:, 0, 0], z[:, 1, 1], z[:, 2, 2] = 60.0, 40.0, 45.0
    z[:, 1, 0], z[:, 2, 0] = 30.0, -25.0
    farads = [50e-15, 150e-15, 150e-15]
    bare = sparams.shunt_capacitance(z, frequency, [-value for value in farads])
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=sparams.z_to_s(bare), z0=50.0)
    network.write_touchstone(filename="view", dir=str(tmp_path))
    read = skrf.Network(str(tmp_path / "view.s3p"))
    loaded = sparams.shunt_capacitance(read.z, read.f, farads)
    assert loaded == pytest.approx(z, rel=1e-6)

    # Adding the loads twice must show as more than 0.05 dB of gain at the top of the band
    once = sparams.driven_from_source(loaded)
    twice = sparams.driven_from_source(sparams.shunt_capacitance(loaded, read.f, farads))
    gain_once = sparams.differential_gain_db(once[:, 1], once[:, 2], once[:, 0])
    gain_twice = sparams.differential_gain_db(twice[:, 1], twice[:, 2], twice[:, 0])
    assert abs(gain_once[-1] - gain_twice[-1]) > 0.05


def test_tones_from_a_transient(tmp_path):
    folder = simulate(tmp_path, "tones.sp")
    plot = rawfile.read_one(folder / "tones.raw")
    phasors = tones.amplitudes(plot["time"], plot["v(sum)"], [3.1e9, 6.85e9, 10.6e9], 2e-9, 22e-9)
    assert np.abs(phasors) == pytest.approx([0.010, 0.020, 0.005], rel=0.01)


def test_tones_need_whole_periods():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(ValueError):
        tones.amplitudes(time, np.sin(2 * np.pi * 1e9 * time), [3.125e9], 0, 19.9e-9)


def test_missing_controller_fails(tmp_path):
    deck = tmp_path / "cosim.sp"
    deck.write_text("controller missing\n"
                    ".model controller d_cosim simulation=\"ivlng\" sim_args=[\"absent.vvp\"]\n"
                    ".model bit adc_bridge in_low=0.5 in_high=0.5\n"
                    "vin in 0 pulse(0 1 1n 1n 1n 5n 10n)\n"
                    "ain [in] [din] bit\n"
                    "actrl [din] [dout] controller\n"
                    ".control\ntran 1n 20n\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        run(deck)


def test_bar_inductance_of_a_millimetre():
    # 1 mm of 10 um by 1 um: 0.2 nH/mm x (ln(2000/11) + 0.5 + 0.2235 x 0.011), about 1.141 nH
    assert strap.self_inductance(1e-3, 10e-6, 1e-6) == pytest.approx(1.141e-9, rel=0.002)


def test_mutual_inductance_far_apart_falls_to_zero():
    assert strap.mutual_inductance(10e-6, 1.0) < 1e-15
    assert strap.mutual_inductance(10e-6, 1e-6) < strap.self_inductance(10e-6, 1e-9, 1e-9)


def test_loop_inductance_grows_with_the_gap():
    close = strap.loop_inductance(30e-6, 10e-6, 10e-6, 12e-6, 0.5e-6)
    apart = strap.loop_inductance(30e-6, 10e-6, 10e-6, 40e-6, 0.5e-6)
    assert 0 < close < apart


def test_macro_deck_carries_the_strap_estimate():
    # the macro bench's deck types in the rf bench's estimate of the S strap
    sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
    import rf
    deck = (Path(__file__).parent.parent / "benches/macro.sp").read_text()
    value = float(re.search(r"\.param ls_strap = ([0-9.]+)p", deck).group(1))
    assert value == pytest.approx(rf.STRAP_NH * 1000, abs=0.05)


def test_macro_deck_carries_the_rf_path_coils():
    # the macro bench's deck types in the coils that spice/lna.spice gives the rf path
    sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
    import common
    deck = (Path(__file__).parent.parent / "benches/macro.sp").read_text()
    for instance in ("xlg", "xls", "xl5", "xl6"):
        value = float(re.search(rf"(?m)^{instance} \S+ \S+ coil l=\{{?([0-9.]+)n", deck).group(1))
        assert value == pytest.approx(common.coil_nh(instance), rel=1e-9)
