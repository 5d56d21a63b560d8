"""rf bench"""

import re
import sys

import numpy as np

from common import (BALUN_NOMINAL_MA, STAGE_NOMINAL_MA, BenchError, check_current, corner, figure,
                    ROOT, controller_sources, entry, header_at, includes, read_values, section, set_trial_lines,
                    show_lines, shown_current, units)

sys.path.insert(0, str(ROOT))
from rfextract import band, noise, rawfile, sparams  # noqa: E402
from rfextract.ngspice import run  # noqa: E402

TRIM_VDD = 1.2
TRIM_TEMP = 27.0
BAND = (3.1e9, 10.6e9)
MIDDLE_CODE = 16
REFERENCE_MA = 2.0

DECK = """rf bench
{header}
{includes}

* supply, tester reference and controller outputs, set by the search below
{sources}

* 50 ohm source, pad and mixer load
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
cpad rfin 0 50f
cloadp outp 0 150f
cloadn outn 0 150f

* current injection for the Z matrix
iport1 0 rfin dc 0 ac 0
iport2 0 outp dc 0 ac 0
iport3 0 outn dc 0 ac 0

xcore rfin outp outn trim_iref lcode4 lcode3 lcode2 lcode1 lcode0 lstrobe ltest_en cmp vdd 0 balun_core

.control
set num_threads=1
set filetype=ascii
option temp={trim_temp}

* search MSB first, as the controller does
set result = 0
set weight = 16
while $weight >= 1
  let sum = $result + $weight
  set code_now = "$&sum"
  set level_now = {trim_vdd}
{set_trial}
  tran 0.1n 60n
  let decision = -1
  meas tran decision find v(cmp) at=58n
  echo trial $code_now decision $&decision
  if decision < 0
    echo trial_failed = 1
    quit 1
  end
  if decision > {trim_vdd} * 0.7
    set result = $code_now
  else
    if decision > {trim_vdd} * 0.3
      echo undecided = $code_now
      quit 1
    end
  end
  let next = $weight / 2
  set weight = "$&next"
  if $weight < 1
    set weight = 0
  end
end

* check strobe above the result, or at code 0
set check = -1
if $result < 31
  let sum = $result + 1
  set code_now = "$&sum"
  if $result = 0
    set code_now = 0
  end
  set level_now = {trim_vdd}
{set_trial}
  tran 0.1n 60n
  let decision = -1
  meas tran decision find v(cmp) at=58n
  set check = "$&decision"
end
echo search_result = $result
echo check_decision = $check

* replica against M1 at the trim point
set code_now = $result
set level_now = {trim_vdd}
{set_trial}
op
let now = {stage_current_ma}
echo trim_stage_ma = $&now
{m1_show}
{replica_show}
echo draw_trim_begin
show {replica_unit} : delvto
echo draw_trim_end

* corner's supply and temperature, test mode off
alter vtest dc = 0
alter vsupply dc = {vdd}
option temp={temp}
set level_now = {vdd}
{set_trial}
op
let now = {stage_current_ma}
echo stage_ma = $&now
{balun_show}
echo draw_corner_begin
show {replica_unit} : delvto
echo draw_corner_end
ac lin 151 3.1e9 10.6e9
write band.raw v(src) v(rfin) v(outp) v(outn)
noise v(outp,outn) vsrc lin 76 3.1e9 10.6e9
setplot previous
write noise.raw inoise_spectrum onoise_spectrum
noise v(outp,outn) vsrc lin 3 3.1e9 10.6e9 1
setplot previous
write share.raw all

* Z matrix with the source taken away
alter rsrc = 1e12
alter vsrc acmag = 0
alter iport1 acmag = 1
ac dec 40 1e8 30e9
write port1.raw v(rfin) v(outp) v(outn)
alter iport1 acmag = 0
alter iport2 acmag = 1
ac dec 40 1e8 30e9
write port2.raw v(rfin) v(outp) v(outn)
alter iport2 acmag = 0
alter iport3 acmag = 1
ac dec 40 1e8 30e9
write port3.raw v(rfin) v(outp) v(outn)
alter iport3 acmag = 0
alter rsrc = 50
alter vsrc acmag = 1

* middle code, before trim
set code_now = {middle}
{set_trial}
op
ac lin 151 3.1e9 10.6e9
write untrimmed.raw v(src) v(rfin) v(outp) v(outn)
quit 0
.endc
.end
"""


def band_figures(path):
    plot = rawfile.read_one(path)
    frequency = plot["frequency"].real
    z_in = sparams.input_impedance(plot["v(rfin)"], plot["v(src)"])
    s11_db = sparams.db20(sparams.reflection(z_in))
    gain_db = sparams.differential_gain_db(plot["v(outp)"], plot["v(outn)"], plot["v(rfin)"])
    phase = sparams.phase_error_deg(plot["v(outp)"], plot["v(outn)"])
    return frequency, s11_db, gain_db, phase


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


def stability(folder):
    columns = [rawfile.read_one(folder / f"port{port}.raw") for port in (1, 2, 3)]
    frequency = columns[0]["frequency"].real
    z = np.zeros((frequency.size, 3, 3), dtype=complex)
    for column, plot in enumerate(columns):
        if not np.allclose(plot["frequency"].real, frequency):
            raise BenchError("the port runs differ in frequency")
        for row, node in enumerate(("v(rfin)", "v(outp)", "v(outn)")):
            z[:, row, column] = plot[node]
    two_port = sparams.single_to_differential(sparams.z_to_s(z))
    return frequency, sparams.mu(two_port)


def main():
    settings = corner()
    folder = settings["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    print(f"rf bench at {settings['name']}: trim at {TRIM_VDD} V {TRIM_TEMP} C, "
          f"measure at {settings['vdd']} V {settings['temp']} C, seed {settings['seed'] or 'none'}")

    stage = "i(l.xcore.xlna.xl5.l1)"
    netlist = settings["netlist"]
    tail, inputs, replica = (units(netlist, "lna_balun", "XM6"), units(netlist, "lna_stage", "XM1"),
                             units(netlist, "lna_stage", "XMR"))
    deck = DECK.format(
        header=header_at(settings["header"], TRIM_VDD, TRIM_TEMP),
        includes=includes(settings["netlist"]),
        sources=controller_sources(TRIM_VDD, REFERENCE_MA), trim_vdd=TRIM_VDD, trim_temp=TRIM_TEMP,
        vdd=settings["vdd"], temp=settings["temp"], middle=MIDDLE_CODE,
        set_trial=set_trial_lines(),
        stage_current_ma=f"abs({stage})*1000",
        balun_show=show_lines("xcore.xlna.xbalun", tail, "balun"),
        m1_show=show_lines("xcore.xlna.xstage", inputs, "input"),
        replica_show=show_lines("xcore.xlna.xstage", replica, "replica"),
        replica_unit=f"n.xcore.xlna.xstage.{replica[0][0]}.nsg13_lv_nmos",
    )
    deck_path = folder / "rf.sp"
    deck_path.write_text(deck)
    print("running the trim search and the corner's analyses")
    log = run(deck_path)

    # Trim result
    values = read_values(log, ["search_result", "check_decision", "trim_stage_ma", "stage_ma"])
    values["balun_ma"] = 1000.0 * shown_current(log, "balun", len(tail))
    input_density = shown_current(log, "input", len(inputs)) / sum(width for _, width in inputs)
    replica_density = shown_current(log, "replica", len(replica)) / sum(width for _, width in replica)
    density_ratio = replica_density / input_density
    code = int(values["search_result"])
    check = values["check_decision"]
    if code == 31:
        trim_error = True
    elif code == 0:
        trim_error = check < 0.5 * TRIM_VDD
    else:
        trim_error = check > 0.5 * TRIM_VDD
    figure("trim_code", code, 0)
    figure("trim_err", int(trim_error), 0)
    check_current("stage", values["stage_ma"], STAGE_NOMINAL_MA)
    check_current("balun", values["balun_ma"], BALUN_NOMINAL_MA)
    figure("trim_stage_ma", values["trim_stage_ma"])
    figure("replica_density_ratio", density_ratio)

    # Same mismatch draw in the search and the measurement
    draws = [re.findall(r"(?m)^\s*delvto\s+(\S+)", section(log, f"draw_{phase}")) for phase in ("trim", "corner")]
    if any(len(draw) != 1 for draw in draws) or draws[0] != draws[1]:
        raise BenchError(f"the replica's threshold draw differs between search and measurement: {draws}")
    figure("replica_delvto_mv", 1000.0 * float(draws[0][0]), 3)

    # Figures after trim
    frequency, s11_db, gain_db, phase = band_figures(folder / "band.raw")
    s11_max = band.greatest(frequency, s11_db, *BAND)
    gain_min = band.least(frequency, gain_db, *BAND)
    figure("s11_max_db", s11_max)
    figure("gain_min_db", gain_min)
    figure("flatness_db", band.spread(frequency, gain_db, *BAND))
    figure("phase_error_deg", band.greatest(frequency, np.abs(phase), *BAND))
    for label, point in (("3g1", 3.1e9), ("6g85", 6.85e9), ("10g6", 10.6e9)):
        figure(f"gain_{label}_db", float(np.interp(point, frequency, gain_db)))

    noise_plot = rawfile.read_one(folder / "noise.raw")
    nf_db = noise.noise_figure_db(noise_plot["inoise_spectrum"], 50.0, settings["temp"])
    figure("nf_max_db", band.greatest(noise_plot["frequency"], nf_db, *BAND))

    frequency, shares = noise_shares(folder / "share.raw")
    for index, point in enumerate(frequency):
        text = ", ".join(f"{name} {100 * share[index]:.0f}%" for name, share in shares.items())
        print(f"noise share at {point / 1e9:.2f} GHz: {text}")

    mu_frequency, mu_values = stability(folder)
    figure("mu_min", band.least(mu_frequency, mu_values, 0.1e9, 30e9))

    # Figures at the middle code, before trim
    frequency, s11_db, gain_db, _ = band_figures(folder / "untrimmed.raw")
    figure("s11_untrimmed_db", band.greatest(frequency, s11_db, *BAND))
    figure("gain_untrimmed_db", band.least(frequency, gain_db, *BAND))

    # Mismatch sample verdict against the limits that the row passes
    s11_limit = __import__("os").environ.get("SIGNOFF_S11_LIMIT_DB", "")
    gain_limit = __import__("os").environ.get("SIGNOFF_GAIN_LIMIT_DB", "")
    if s11_limit and gain_limit:
        passed = s11_max <= float(s11_limit) and gain_min >= float(gain_limit) and not trim_error
        figure("match_pass", int(passed), 0)


if __name__ == "__main__":
    entry(main, "rf")
