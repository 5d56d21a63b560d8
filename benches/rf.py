"""rf bench"""

import argparse
import os
import sys

import numpy as np
import skrf

from common import (BALUN_LP_NOMINAL_MA, BALUN_NOMINAL_MA, BAND, MIXER_LOAD_FARAD, PAD_FARAD, REFERENCE_MA, REPLICA_CURRENT, RF_DRIVE, ROOT, STAGE_CURRENT,
                    STAGE_NOMINAL_MA, TRIM_TEMP, TRIM_VDD, BenchError, band_figures, check_current, coil_nh,
                    controller_sources, corner, corner_operating_point, entry, figure, header_at, includes,
                    read_values, search_lines, sensed_core, set_trial_lines, trim_verdict, units)

sys.path.insert(0, str(ROOT))
from rfextract import band, noise, rawfile, sparams, strap  # noqa: E402
from rfextract.ngspice import run  # noqa: E402

MIDDLE_CODE = 16
SOURCE_COIL = "l.xcore.xlna.xls.l1"

# S's run to the macro's edge, which Magic extracts no inductance for: Metal4 from the stage's S
# track down to the pin, its return the VSS strap beside it (layout/bedside_balun.tcl)
S_STRAP = {"length": 26.9e-6, "width": 14e-6, "return_width": 20.4e-6, "distance": 19.5e-6, "thickness": 0.49e-6}
STRAP_NH = strap.loop_inductance(**S_STRAP) * 1e9
STRAP_CORNERS = ("tt", "ss_1p08V_m20C")

# 25 MHz steps over the band, so a channel holds about twenty group-delay points
BAND_POINTS = 301

# The Touchstone view must give back the bench's least gain and worst S11 this closely
VIEW_AGREEMENT_DB = 0.05

DECK = """rf bench
{header}
{includes}
{core}

* supply, tester reference and controller outputs, set by the search below
{sources}

* 50 ohm source, pad and mixer load
{drive}

* current injection for the Z matrix
iport1 0 rfin dc 0 ac 0
iport2 0 outp dc 0 ac 0
iport3 0 outn dc 0 ac 0

xcore rfin outp outn trim_iref lcode4 lcode3 lcode2 lcode1 lcode0 lstrobe ltest_en lpd llp cmp vdd 0 balun_core_sensed

.control
set num_threads=1
set filetype=ascii
option temp={trim_temp}

{search}

* replica against M1 at the trim point
set code_now = $result
set level_now = {trim_vdd}
{set_trial}
op
let now = abs({stage}) * 1000
echo trim_stage_ma = $&now
let now = abs({input}) * 1000
echo trim_input_ma = $&now
let now = {replica} * 1000
echo trim_replica_ma = $&now

* corner's supply and temperature, test mode and tester off
{corner_point}
let offset = (v(outn) - v(outp)) * 1000
echo output_offset_mv = $&offset
ac lin {band_points} 3.1e9 10.6e9
write band.raw v(src) v(rfin) v(outp) v(outn)
{corner_analyses}
* middle code, before trim
set code_now = {middle}
{set_trial}
op
ac lin {band_points} 3.1e9 10.6e9
write untrimmed.raw v(src) v(rfin) v(outp) v(outn)

* replica again at the trim point, to show the search's mismatch draw held
alter vtest dc = {trim_vdd}
alter iref dc = {reference}m
alter vsupply dc = {trim_vdd}
alter vlp dc = {trim_mode_level}
option temp={trim_temp}
set code_now = $result
set level_now = {trim_vdd}
{set_trial}
op
let now = {replica} * 1000
echo again_replica_ma = $&now
quit 0
.endc
.end
"""


CORNER_ANALYSES = """noise v(outp,outn) vsrc lin 76 3.1e9 10.6e9
setplot previous
write noise.raw inoise_spectrum onoise_spectrum
noise v(outp,outn) vsrc lin 3 3.1e9 10.6e9 1
setplot previous
write share.raw all

* Z matrix with the source taken away
alter rsrc = 1e12
alter vsrc acmag = 0
alter iport1 acmag = 1
ac lin 1197 1e8 30e9
write port1.raw v(rfin) v(outp) v(outn)
alter iport1 acmag = 0
alter iport2 acmag = 1
ac lin 1197 1e8 30e9
write port2.raw v(rfin) v(outp) v(outn)
alter iport2 acmag = 0
alter iport3 acmag = 1
ac lin 1197 1e8 30e9
write port3.raw v(rfin) v(outp) v(outn)
alter iport3 acmag = 0
alter rsrc = 50
alter vsrc acmag = 1
"""

STRAP = """* S strap's inductance in series with the source coil
alter {source_coil} = {strapped_coil}
ac lin {band_points} 3.1e9 10.6e9
write strapped.raw v(src) v(rfin) v(outp) v(outn)
alter {source_coil} = {source_coil_value}
"""


BLOCKS = [("source", "onoise_rsrc"), ("stage", ".xlna.xstage."), ("load", ".xlna.xload."),
          ("coils", ".xlna.xl"), ("balun", ".xlna.xbalun."), ("bias", ".xbias.")]


def noise_shares(path):
    """Share of the differential output noise power from each block, at 3.1, 6.85 and 10.6 GHz."""
    plot = rawfile.read_one(path)
    total = plot["onoise_spectrum"] ** 2
    shares = {name: np.zeros_like(total) for name, _ in BLOCKS}
    shares["other"] = np.zeros_like(total)
    names = set(plot.variables)
    for variable in names:
        if not variable.startswith("onoise_") or variable == "onoise_spectrum":
            continue

        # Skip the parts of a device whose total is listed too
        cuts = [index for index, letter in enumerate(variable) if letter == "_" and index > len("onoise_")]
        if any(variable[:index] in names for index in cuts):
            continue
        block = next((name for name, key in BLOCKS if key in variable), "other")
        shares[block] = shares[block] + plot[variable] ** 2
    return plot["frequency"], {name: value / total for name, value in shares.items()}


def z_matrix(folder):
    """Z matrix at RFIN, OUTP and OUTN from the three port runs, with the pad and loads in place."""
    columns = [rawfile.read_one(folder / f"port{port}.raw") for port in (1, 2, 3)]
    frequency = columns[0]["frequency"].real
    z = np.zeros((frequency.size, 3, 3), dtype=complex)
    for column, plot in enumerate(columns):
        if not np.allclose(plot["frequency"].real, frequency):
            raise BenchError("the port runs differ in frequency")
        for row, node in enumerate(("v(rfin)", "v(outp)", "v(outn)")):
            z[:, row, column] = plot[node]
    return frequency, z


def write_view(folder, frequency, z, settings, mode):
    """Touchstone file of the macro's own network, read back and checked against the band run."""
    macro = sparams.shunt_capacitance(z, frequency, [-PAD_FARAD, -MIXER_LOAD_FARAD, -MIXER_LOAD_FARAD])
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=sparams.z_to_s(macro), z0=50.0)
    network.comments = (f"bedside_balun at {settings['name']} ({settings['vdd']:g} V, {settings['temp']:g} C), "
                        f"{mode} mode, after trim, from the extraction of every cell\n"
                        "ports 1 RFIN, 2 OUTP, 3 OUTN, single-ended, 50 ohm\n"
                        "the four coils (Q of 8 at 6.85 GHz) are in place; the 50 fF pad at RFIN and the mixer's "
                        "150 fF on each output are taken out, so add your own")
    stem = f"bedside_balun_{settings['name']}_{mode}"
    network.write_touchstone(filename=stem, dir=str(folder))
    path = folder / f"{stem}.s3p"
    print(f"wrote {path}")

    # Read the file back, put the pad and loads back, and drive RFIN from 50 ohm
    read = skrf.Network(str(path))
    loaded = sparams.shunt_capacitance(read.z, read.f, [PAD_FARAD, MIXER_LOAD_FARAD, MIXER_LOAD_FARAD])
    voltage = sparams.driven_from_source(loaded)
    s11_db = sparams.db20(sparams.reflection(sparams.input_impedance(voltage[:, 0], 1.0)))
    gain_db = sparams.differential_gain_db(voltage[:, 1], voltage[:, 2], voltage[:, 0])
    return read.f, s11_db, gain_db


def delay_figures(path):
    """Group delay of the differential output over the source voltage, and the outputs' common mode."""
    plot = rawfile.read_one(path)
    frequency = plot["frequency"].real
    if np.max(np.diff(frequency)) > 25e6 * (1 + 1e-9):
        raise BenchError("the band run's points lie more than 25 MHz apart")
    outp, outn = plot["v(outp)"], plot["v(outn)"]
    middle, delay = sparams.group_delay(frequency, (outp - outn) / plot["v(src)"])

    # Take the greatest change of the delay within any channel
    changes = {channel: value * 1e12 for channel, value in band.channel_spreads(middle, delay, *BAND).items()}
    worst = max(changes, key=changes.get)
    print("group delay change by channel (ps): " + ", ".join(f"{key} {value:.2f}" for key, value in changes.items()))
    figure("gd_channel_ps", changes[worst])
    figure("gd_worst_channel", worst, 0)
    figure("gd_band_ps", band.spread(middle, delay, *BAND) * 1e12)
    figure("gd_mean_ps", float(np.mean(delay)) * 1e12, 2)
    figure("output_cm_db", band.greatest(frequency, sparams.common_mode_db(outp, outn), *BAND))


def corner_figures(folder, temp, strapped, settings, mode, band_worst):
    """Noise figure, block shares, stability, the Touchstone view and the S strap's run."""
    noise_plot = rawfile.read_one(folder / "noise.raw")
    nf_db = noise.noise_figure_db(noise_plot["inoise_spectrum"], 50.0, temp)
    figure("nf_max_db", band.greatest(noise_plot["frequency"], nf_db, *BAND))

    frequency, shares = noise_shares(folder / "share.raw")
    for index, point in enumerate(frequency):
        text = ", ".join(f"{name} {100 * share[index]:.0f}%" for name, share in shares.items())
        print(f"noise share at {point / 1e9:.2f} GHz: {text}")

    mu_frequency, z = z_matrix(folder)
    two_port = sparams.single_to_differential(sparams.z_to_s(z))
    figure("mu_min", band.least(mu_frequency, sparams.mu(two_port), 0.1e9, 30e9))
    figure("s12_max_db", band.greatest(mu_frequency, sparams.db20(two_port[:, 0, 1]), *BAND))

    # Touchstone view, checked against the band run's figures
    frequency, s11_db, gain_db = write_view(folder, mu_frequency, z, settings, mode)
    s11_error = abs(band.greatest(frequency, s11_db, *BAND) - band_worst[0])
    gain_error = abs(band.least(frequency, gain_db, *BAND) - band_worst[1])
    figure("view_s11_error_db", s11_error)
    figure("view_gain_error_db", gain_error)
    if max(s11_error, gain_error) > VIEW_AGREEMENT_DB:
        raise BenchError(f"the Touchstone view gives S11 and gain {s11_error:.3f} and {gain_error:.3f} dB from the "
                         f"band run's, more than {VIEW_AGREEMENT_DB} dB")

    # S strap's estimate in series with the source coil, at typical and slow cold
    if strapped:
        frequency, s11_db, gain_db, _, _ = band_figures(folder / "strapped.raw")
        figure("s11_strap_db", band.greatest(frequency, s11_db, *BAND))
        figure("gain_strap_db", band.least(frequency, gain_db, *BAND))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=["full", "low_power"], default="full")
    low_power = parser.parse_args().mode == "low_power"
    settings = corner()
    folder = settings["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    print(f"rf bench at {settings['name']} in {'low-power' if low_power else 'full'} mode: trim at {TRIM_VDD} V "
          f"{TRIM_TEMP} C, measure at {settings['vdd']} V {settings['temp']} C, seed {settings['seed'] or 'none'}")

    inputs, replica = units("lna_stage", "XM1"), units("lna_stage", "XMR")
    source_coil = coil_nh("xls")

    # A mismatch sample needs only the trim, the band and the middle code
    s11_limit = os.environ.get("SIGNOFF_S11_LIMIT_DB", "")
    gain_limit = os.environ.get("SIGNOFF_GAIN_LIMIT_DB", "")
    sample = bool(s11_limit and gain_limit)
    strapped = settings["name"] in STRAP_CORNERS and not sample and not low_power
    corner_analyses = "" if sample else CORNER_ANALYSES
    if strapped:
        corner_analyses += STRAP.format(source_coil=SOURCE_COIL, source_coil_value=f"{source_coil:g}n",
                                        strapped_coil=f"{source_coil + STRAP_NH:g}n", band_points=BAND_POINTS)
    deck = DECK.format(
        header=header_at(settings["header"], TRIM_VDD, TRIM_TEMP), includes=includes(settings["netlist"]),
        core=sensed_core(), sources=controller_sources(TRIM_VDD, REFERENCE_MA, low_power), trim_vdd=TRIM_VDD,
        trim_temp=TRIM_TEMP, reference=REFERENCE_MA, trim_mode_level=TRIM_VDD if low_power else 0,
        middle=MIDDLE_CODE, set_trial=set_trial_lines(), search=search_lines(TRIM_VDD), stage=STAGE_CURRENT,
        drive=RF_DRIVE, corner_point=corner_operating_point(settings["vdd"], settings["temp"], low_power),
        input=f"i({SOURCE_COIL})", replica=REPLICA_CURRENT, band_points=BAND_POINTS,
        corner_analyses=corner_analyses)
    deck_path = folder / "rf.sp"
    deck_path.write_text(deck)
    print("running the trim search and the corner's analyses")
    log = run(deck_path)

    # Trim result
    values = read_values(log, ["search_result", "check_decision", "trim_stage_ma", "trim_input_ma",
                               "trim_replica_ma", "again_replica_ma", "stage_ma", "balun_and_bias_ma",
                               "output_offset_mv"])
    width_ratio = sum(width for _, width in inputs) / sum(width for _, width in replica)
    density_ratio = width_ratio * values["trim_replica_ma"] / values["trim_input_ma"]
    code = int(values["search_result"])
    check = values["check_decision"]
    trim_error = trim_verdict(code, check)
    figure("trim_code", code, 0)
    figure("trim_err", int(trim_error), 0)
    check_current("stage", values["stage_ma"], STAGE_NOMINAL_MA)

    # The bias generator's current rides on the balun's share here
    check_current("balun_and_bias", values["balun_and_bias_ma"], BALUN_LP_NOMINAL_MA if low_power else BALUN_NOMINAL_MA)
    figure("trim_stage_ma", values["trim_stage_ma"])
    figure("replica_density_ratio", density_ratio)

    # OUTN above OUTP at DC, from R3 against R4 and the tail current
    figure("output_offset_mv", values["output_offset_mv"], 1)

    # Same mismatch draw in the search and the measurement
    drift = abs(values["again_replica_ma"] / values["trim_replica_ma"] - 1)
    figure("replica_trim_ma", values["trim_replica_ma"], 5)
    figure("replica_again_ma", values["again_replica_ma"], 5)
    if drift > 1e-4:
        raise BenchError(f"the replica's current at the trim point moved by {100 * drift:.3f}% between the search "
                         "and the end of the run, so the draw changed")

    # Figures after trim
    frequency, s11_db, gain_db, phase, imbalance = band_figures(folder / "band.raw")
    s11_max = band.greatest(frequency, s11_db, *BAND)
    gain_min = band.least(frequency, gain_db, *BAND)
    figure("s11_max_db", s11_max)
    figure("gain_min_db", gain_min)
    figure("flatness_db", band.spread(frequency, gain_db, *BAND))
    figure("phase_error_deg", band.greatest(frequency, np.abs(phase), *BAND))
    figure("imbalance_db", band.greatest(frequency, np.abs(imbalance), *BAND))
    for label, point in (("3g1", 3.1e9), ("6g85", 6.85e9), ("10g6", 10.6e9)):
        figure(f"gain_{label}_db", float(np.interp(point, frequency, gain_db)))
    delay_figures(folder / "band.raw")

    if not sample:
        corner_figures(folder, settings["temp"], strapped, settings, "low_power" if low_power else "full",
                       (s11_max, gain_min))

    # Figures at the middle code, before trim
    frequency, s11_db, gain_db, _, _ = band_figures(folder / "untrimmed.raw")
    figure("s11_untrimmed_db", band.greatest(frequency, s11_db, *BAND))
    figure("gain_untrimmed_db", band.least(frequency, gain_db, *BAND))

    # Mismatch sample verdict against the limits that the row passes
    if sample:
        passed = s11_max <= float(s11_limit) and gain_min >= float(gain_limit) and not trim_error
        figure("match_pass", int(passed), 0)


if __name__ == "__main__":
    entry(main, "rf")
