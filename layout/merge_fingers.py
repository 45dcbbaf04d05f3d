#!/usr/bin/env python3
"""merge_fingers: csa_core's extracted netlist with its parallel fingers merged into units, for
simulation (signoff/oshin.toml, the `extracted` key of csa_core).

    merge_fingers.py EXTRACTED OUT

Magic extracts every finger of a multi-finger transistor as a device of its own (902 MOS
fingers for csa_core's ~30 schematic devices), and the PSP model's cost is per device: the
channel's benches ran four to five times slower on that netlist than on the schematic, too
slow for the 30 mismatch samples and the wake runs within CI's time. This script writes the
same circuit with parallel fingers joined into devices of at most UNIT fingers, as a layout
extractor's parallel-device reduction does:

- MOS lines (X... sg13_hv_pmos / sg13_hv_nmos) with the same model, gate, bulk and length and
  the same pair of source/drain nets (in either order) form a group. A group of at least
  MIN_GROUP fingers is cut, in the order of the netlist, into devices of UNIT fingers (the last
  one may have fewer): w, ad, as, pd and ps are summed and ng is the number of fingers joined
  (the kit's w is the total width of ng fingers).
- UNIT = 20 is the schematic's unit (the input array is 20 devices of 20 fingers, and so on).
  It matters for noise: the kit's model gives a device a white noise that does not fall as
  1/ng when its fingers are joined, so the whole 400-finger input in one device read 0.87 fC at
  tt where 20 devices of 20 fingers (as the schematic) and 400 devices of one finger (Magic's
  netlist) read about 0.75 and 0.71 fC (doc/csa_core.md). Units of 20 keep the schematic's
  representation, the higher of the two faithful figures.
- Smaller groups stay as they are: the three R_T2 units and the R_T row's two dummies keep
  their own devices and their own mismatch draws, as in the schematic.
- Every other line (MIM capacitors, rppd resistors, parasitic capacitors, subcircuit lines)
  is copied as it is, and so is any MOS line with a key not listed in KNOWN or with m != 1.

The first line of OUT says that it is generated and by what. Exits non-zero on an unreadable
device line or a netlist without a .subckt.
"""
import re
import sys
from collections import OrderedDict

MOS = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
UNITS = {"w": ("u", 1e6), "pd": ("u", 1e6), "ps": ("u", 1e6), "ad": ("p", 1e12), "as": ("p", 1e12)}
KNOWN = set(SUMMED) | {"l", "ng", "m", "pre_layout"}
UNIT = 20
MIN_GROUP = 4
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def num(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * SCALE[m.group(2)]


def device_line(fingers, model, g, b, l):
    """One device for a list of (name, d, s, params) fingers of one group."""
    name, d, s, first = fingers[0]
    # a finger drawn the other way round (its drain on this device's source net) brings its
    # drain junction to the source side, and its source junction to the drain side
    swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "w": "w"}
    tot = {k: 0.0 for k in SUMMED}
    for _, fd, fs, p in fingers:
        for k in SUMMED:
            if k in p:
                tot[k if (fd, fs) == (d, s) else swap[k]] += num(p[k])
    ng = sum(int(p.get("ng", "1")) for _, _, _, p in fingers)
    sizes = " ".join(f"{k}={tot[k] * UNITS[k][1]:.6g}{UNITS[k][0]}" for k in SUMMED)
    extra = f" pre_layout={first['pre_layout']}" if "pre_layout" in first else ""
    return f"{name} {d} {g} {s} {b} {model} {sizes} l={l} ng={ng}{extra}"


def main(src, dst):
    joined = []
    for line in open(src).read().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    if not any(l.lower().startswith(".subckt") for l in joined):
        sys.exit(f"merge_fingers: {src}: no .subckt")
    groups = OrderedDict()
    out = []
    for line in joined:
        tok = line.split()
        if len(tok) >= 6 and tok[0][0] in "Xx" and tok[5] in MOS:
            name, d, g, s, b, model = tok[:6]
            params = {}
            for t in tok[6:]:
                k, eq, v = t.partition("=")
                if not eq:
                    sys.exit(f"merge_fingers: {src}: unreadable device line: {line}")
                params[k.lower()] = v
            try:
                for k in SUMMED:
                    if k in params:
                        num(params[k])
            except ValueError:
                sys.exit(f"merge_fingers: {src}: unreadable size in: {line}")
            if set(params) - KNOWN or params.get("m", "1") != "1" or "w" not in params \
                    or "l" not in params:
                out.append(line)
                continue
            key = (model, g, b, params["l"], tuple(sorted((d, s))))
            if key not in groups:
                groups[key] = []
                out.append(key)
            groups[key].append((name, d, s, params))
        else:
            out.append(line)
    merged = kept = devices = 0
    with open(dst, "w") as f:
        f.write(f"* generated by layout/merge_fingers.py from {src}: parallel fingers joined "
                f"into devices of at most {UNIT}; do not edit\n")
        for item in out:
            if not isinstance(item, tuple):
                f.write(item + "\n")
                continue
            fingers = groups[item]
            model, g, b, l, _ = item
            if len(fingers) < MIN_GROUP:
                kept += len(fingers)
                for name, d, s, p in fingers:
                    f.write(device_line([(name, d, s, p)], model, g, b, l) + "\n")
                continue
            merged += len(fingers)
            for i in range(0, len(fingers), UNIT):
                devices += 1
                f.write(device_line(fingers[i:i + UNIT], model, g, b, l) + "\n")
    print(f"merge_fingers: {merged} MOS fingers -> {devices} devices of at most {UNIT}; "
          f"{kept} devices kept as they are")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED OUT")
    main(sys.argv[1], sys.argv[2])
