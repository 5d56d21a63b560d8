"""Merge the parallel fingers of an extracted netlist"""

import re
import sys
from collections import OrderedDict

# Magic lists every finger of a multi-finger device as its own transistor. On a capacitance-only
# extraction the fingers of one device share their nets, so identical ones are exactly one device
# with m, and the benches simulate a fraction of the devices.
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


def key(fields):
    """Everything but the name and m; a MOS with equal drain and source geometry is the same either way."""
    nodes, model, parameters = fields[1:5], fields[5], fields[6:]
    kept = [item for item in parameters if not item.startswith("m=")]
    if model in MOS:
        values = dict(item.split("=", 1) for item in kept if "=" in item)
        if values.get("ad") == values.get("as") and values.get("pd") == values.get("ps"):
            drain, gate, source, body = nodes
            nodes = [min(drain, source), gate, max(drain, source), body]
    return tuple(nodes), model, tuple(kept)


def multiplier(fields):
    found = [item for item in fields[6:] if item.startswith("m=")]
    return float(found[0][2:]) if found else 1.0


def merge(text):
    lines = text.splitlines()
    groups = OrderedDict()
    output = []
    for line in lines:
        fields = line.split()
        if fields and fields[0][:1] in "Xx" and len(fields) > 6 and fields[5] in MOS:
            group = key(fields)
            if group not in groups:
                groups[group] = [fields[0], 0.0]
                output.append(group)
            groups[group][1] += multiplier(fields)
        else:
            output.append(line)

    merged = []
    for item in output:
        if isinstance(item, tuple):
            name, count = groups[item]
            nodes, model, parameters = item
            merged.append(" ".join([name, *nodes, model, *parameters, f"m={count:g}"]))
        else:
            merged.append(item)
    return "\n".join(merged) + "\n", sum(1 for item in output if isinstance(item, tuple))


def main(source, target):
    text = open(source).read()
    if not re.search(r"(?m)^\.subckt ", text):
        sys.exit(f"merge_fingers: no subcircuit in {source}")

    # The extraction ties floating nets down through 1e15 ohm, which carries nothing
    wiring = [line for line in text.splitlines() if line[:1] in "Rr" and float(line.split()[3]) < 1e12]
    if wiring:
        sys.exit(f"merge_fingers: {source} has wiring resistance, so its fingers do not share their nets")
    before = sum(1 for line in text.splitlines() if line.split()[5:6] and line.split()[5] in MOS)
    merged, after = merge(text)
    header = f"* written by layout/merge_fingers.py from {source}: {before} transistors merged into {after}\n"
    open(target, "w").write(header + merged)
    print(f"merge_fingers: {source}: {before} transistors merged into {after}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice")
    main(sys.argv[1], sys.argv[2])
