"""Replica's density with Rrep's heads as extracted and as the kit's model gives them"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from common import ROOT, BenchError, coil_nh, corner, entry, figure, read_values, units  # noqa: E402

sys.path.insert(0, str(ROOT))
from rfextract.ngspice import run  # noqa: E402

# The kit's rsil model gives each head rzspec / w and leaves it out of an extracted netlist (postsim=1)
HEAD_OHM_M = 4.5e-6
GATE_V = 0.62
REPLICA_DRAIN_V = 0.9

DECK = """replica density at a fixed gate
{header}
.include {netlist}
.include {coil_model}
xstage rfin lgin g s x out vb vrep ten vdd 0 lna_stage
vsupply vdd 0 {vdd}
vten ten 0 {vdd}
vx x 0 {vdd}
vrep vrep 0 {drain}
vg g 0 {gate}
vb vb 0 {gate}
vlgin lgin 0 0
vsense s coil 0
xsource_coil coil 0 coil l={source_coil}n
.control
set num_threads=1
op
let replica = -i(vrep)
let input = i(vsense)
echo replica_ma = $&replica
echo input_ma = $&input
quit 0
.endc
.end
"""


def stage_subcircuit(netlist):
    text = netlist.read_text()
    match = re.search(r"^\.subckt lna_stage .*?^\.ends lna_stage\s*$", text, re.S | re.M | re.I)
    if not match:
        raise BenchError(f"no lna_stage subcircuit in {netlist}")
    return match.group(0)


def kit_heads(subcircuit):
    """Set the resistor that joins each of Rrep's terminals to its metal to the kit's head value."""
    lines = subcircuit.splitlines()
    resistors = [line.split() for line in lines if line[:1] in "Rr"]
    devices = [line.split() for line in lines if line.split()[-1:] and "rsil" in line.split()]
    if len(devices) != 1:
        raise BenchError(f"expected one rsil in lna_stage, found {len(devices)}")
    fields = devices[0]
    width = float(re.search(r"w=([0-9.e+-]+)u", " ".join(fields)).group(1)) * 1e-6
    head = HEAD_OHM_M / width
    changed = {}
    for terminal in fields[1:3]:
        touching = [r for r in resistors if terminal in r[1:3]]
        if not touching:
            raise BenchError(f"Rrep's terminal {terminal} has no extracted resistor")
        name = min(touching, key=lambda r: float(r[3]))[0]
        changed[name] = float(next(r for r in touching if r[0] == name)[3])
    edited = []
    for line in lines:
        parts = line.split()
        if parts and parts[0] in changed:
            parts[3] = f"{head:.6g}"
            line = " ".join(parts)
        edited.append(line)
    return "\n".join(edited) + "\n", changed, head


def density(folder, header, netlist_text, name, settings, width_ratio):
    netlist = folder / f"{name}.spice"
    netlist.write_text(netlist_text)
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(header=header.read_text(), netlist=netlist, vdd=settings["vdd"],
                                drain=REPLICA_DRAIN_V, gate=GATE_V, coil_model=ROOT / "spice/coil.spice",
                                source_coil=coil_nh("xls")))
    values = read_values(run(deck), ["replica_ma", "input_ma"])
    return width_ratio * values["replica_ma"] / values["input_ma"]


def main():
    settings = corner()
    folder = settings["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    print(f"replica density at {GATE_V} V on the gates, {settings['name']}, lna_stage as extracted")
    subcircuit = stage_subcircuit(settings["netlist"])
    if "rsil" not in subcircuit or not re.search(r"^R", subcircuit, re.M):
        raise BenchError("lna_stage carries no wiring resistance, so this is not a resistance extraction")

    inputs, replica = units("lna_stage", "XM1"), units("lna_stage", "XMR")
    width_ratio = sum(width for _, width in inputs) / sum(width for _, width in replica)
    as_extracted = density(folder, settings["header"], subcircuit, "as_extracted", settings, width_ratio)
    edited, changed, head = kit_heads(subcircuit)
    for name, value in changed.items():
        print(f"{name}: {value:.4f} ohm as extracted, {head:.4f} ohm from the kit's model")
    with_kit_heads = density(folder, settings["header"], edited, "kit_heads", settings, width_ratio)
    figure("density_as_extracted", as_extracted)
    figure("density_kit_heads", with_kit_heads)


if __name__ == "__main__":
    entry(main, "heads")
