#!/usr/bin/env python3
"""Merge the parallel fingers of the coarse stage's extracted netlist.

Usage: merge_fingers.py EXTRACTED MERGED

Magic extracts every finger of a device, and every unit of a parallel resistor group, as a device
of its own, so the drawn coarse stage has about 420 transistors where its schematic has 50. The
closed-loop bench then runs four times as long. This writes the same netlist with each group of
identical parallel devices (the same nets, model and size) as one instance with mult = m = the
count, the way the kit's symbols write a parallel group:

- m multiplies the instance's currents and charges, so the circuit is the same;
- the kit divides each device's mismatch by the square root of mult, which is the spread of that
  many independent fingers;
- a transistor group's diffusion areas and perimeters are summed for each net and divided by the
  count, so each net keeps its junction capacitance.

Every other line (the parasitic capacitors, the MIM capacitors, the subcircuit lines) is copied
unchanged. The output is generated at build time and is not committed.
"""

import sys
from collections import OrderedDict

MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
RES = "sky130_fd_pr__res_high_po"


def params(fields):
    out = OrderedDict()
    for f in fields:
        key, value = f.split("=", 1)
        out[key.lower()] = value
    return out


def merge(lines):
    groups = OrderedDict()   # key -> dict(name, nets, model, params, count, areas)
    order = []               # output order: ('line', text) or ('group', key)
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            order.append(("line", line))
            continue
        model_at = next((i for i, f in enumerate(fields) if f.startswith("sky130_fd_pr__")), None)
        model = fields[model_at] if model_at is not None else ""
        if model in MOS and model_at == 5:
            name, d, g, s, b = fields[:5]
            p = params(fields[6:])
            if "m" in p or "mult" in p:
                raise ValueError(f"{name}: already has a multiplier")
            key = ("mos", model, tuple(sorted((d, s))), g, b, p["w"], p["l"])
            grp = groups.get(key)
            if grp is None:
                grp = groups[key] = dict(name=name, nets=(d, g, s, b), model=model,
                                         w=p["w"], l=p["l"], count=0, area={}, perim={})
                order.append(("group", key))
            for net, a, pe in ((d, "ad", "pd"), (s, "as", "ps")):
                grp["area"][net] = grp["area"].get(net, 0.0) + float(p.get(a, 0))
                grp["perim"][net] = grp["perim"].get(net, 0.0) + float(p.get(pe, 0))
            grp["count"] += 1
        elif model.startswith(RES) and model_at == 4:
            name, a, b, body = fields[:4]
            p = params(fields[5:])
            if "m" in p or "mult" in p:
                raise ValueError(f"{name}: already has a multiplier")
            key = ("res", model, tuple(sorted((a, b))), body, tuple(p.items()))
            grp = groups.get(key)
            if grp is None:
                grp = groups[key] = dict(name=name, nets=(a, b, body), model=model,
                                         params=p, count=0)
                order.append(("group", key))
            grp["count"] += 1
        else:
            order.append(("line", line))
    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        grp = groups[item]
        k = grp["count"]
        mult = f" mult={k} m={k}" if k > 1 else ""
        if item[0] == "mos":
            d, g, s, b = grp["nets"]
            # when both diffusions are one net, its area was summed twice over two fields
            if d == s:
                ad = as_ = grp["area"][d] / (2 * k)
                pd = ps = grp["perim"][d] / (2 * k)
            else:
                ad, as_ = grp["area"][d] / k, grp["area"][s] / k
                pd, ps = grp["perim"][d] / k, grp["perim"][s] / k
            out.append(f"{grp['name']} {d} {g} {s} {b} {grp['model']} ad={ad:.6g} pd={pd:.6g} "
                       f"as={as_:.6g} ps={ps:.6g} w={grp['w']} l={grp['l']}{mult}")
        else:
            a, b, body = grp["nets"]
            extra = " ".join(f"{key}={value}" for key, value in grp["params"].items())
            out.append(f"{grp['name']} {a} {b} {body} {grp['model']} {extra}{mult}")
    return out


def main(argv):
    if len(argv) != 3:
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 2
    with open(argv[1]) as f:
        lines = f.read().splitlines()
    if any(line.startswith("+") for line in lines):
        print("merge_fingers.py: continuation lines are not expected in Magic's netlist",
              file=sys.stderr)
        return 1
    merged = merge(lines)
    before = sum(1 for line in lines if line[:1].upper() == "X")
    after = sum(1 for line in merged if line[:1].upper() == "X")
    with open(argv[2], "w") as f:
        f.write("* generated by layout/merge_fingers.py from " + argv[1] + "\n")
        f.write("\n".join(merged) + "\n")
    print(f"merge_fingers.py: {before} instances in {argv[1]}, {after} in {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
