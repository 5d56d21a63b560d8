"""trim bench"""

import sys

import common
from common import (BALUN_NOMINAL_MA, STAGE_NOMINAL_MA, BenchError, check_current, controller_trim, corner, figure,
                    controller_sources, entry, header_at, includes, read_values, set_trial_lines, show_lines,
                    shown_current, units)

sys.path.insert(0, str(common.ROOT))
from rfextract.ngspice import run  # noqa: E402

VDD = 1.2
TEMP = 27.0
REFERENCE_MA = 2.0

DECK = """linear sweep of the trim comparator
{header}
{includes}

{sources}
rsrc rfin 0 50
cpad rfin 0 50f
cloadp outp 0 150f
cloadn outn 0 150f
xcore rfin outp outn trim_iref lcode4 lcode3 lcode2 lcode1 lcode0 lstrobe ltest_en cmp vdd 0 balun_core

.control
set num_threads=1

* operating point at the middle code
set code_now = 16
set level_now = {vdd}
{set_trial}
op
let now = abs(i(l.xcore.xlna.xl5.l1)) * 1000
echo stage_ma = $&now
{balun_show}

* every code in turn
set code_now = 0
set level_now = {vdd}
while $code_now < 32
{set_trial}
  tran 0.1n 60n
  let decision = -1
  meas tran decision find v(cmp) at=58n
  echo sweep $code_now $&decision
  let next = $code_now + 1
  set code_now = "$&next"
end
quit 0
.endc
.end
"""


def main():
    settings = corner()
    folder = settings["dir"]
    print(f"trim bench at {settings['name']} process, {VDD} V {TEMP} C")
    code, trim_error, _ = controller_trim(settings, folder / "controller", VDD, TEMP, REFERENCE_MA)

    tail = units(settings["netlist"], "lna_balun", "XM6")
    deck = DECK.format(header=header_at(settings["header"], VDD, TEMP), includes=includes(settings["netlist"]),
                       sources=controller_sources(VDD, REFERENCE_MA), vdd=VDD, set_trial=set_trial_lines(),
                       balun_show=show_lines("xcore.xlna.xbalun", tail, "balun"))
    path = folder / "sweep.sp"
    path.write_text(deck)
    print("running the linear sweep")
    log = run(path)

    check_current("stage", read_values(log, ["stage_ma"])["stage_ma"], STAGE_NOMINAL_MA)
    check_current("balun", 1000.0 * shown_current(log, "balun", len(tail)), BALUN_NOMINAL_MA)

    # Read every decision, then take the last code before the flip
    decisions = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "sweep":
            decisions[int(float(fields[1]))] = float(fields[2])
    if sorted(decisions) != list(range(32)):
        raise BenchError(f"the sweep gave {len(decisions)} of 32 decisions")
    below = []
    for trial in range(32):
        level = decisions[trial]
        if VDD * 0.3 < level < VDD * 0.7 or level < 0:
            raise BenchError(f"code {trial} gave no clean decision ({level:g} V)")
        below.append(level > VDD / 2)
    flips = [trial for trial in range(1, 32) if below[trial - 1] != below[trial]]
    print("sweep decisions, code 0 to 31:", "".join("b" if value else "a" for value in below))
    if len(flips) > 1:
        raise BenchError(f"the comparator flips {len(flips)} times over the sweep")
    if not below[0]:
        sweep_code = 0
    elif not flips:
        sweep_code = 31
    else:
        sweep_code = flips[0] - 1
    figure("controller_code", code, 0)
    figure("controller_err", int(trim_error), 0)
    figure("sweep_code", sweep_code, 0)
    figure("code_error", abs(code - sweep_code), 0)


if __name__ == "__main__":
    entry(main, "trim")
