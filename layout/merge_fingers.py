#!/usr/bin/env python3
"""merge_fingers: csa_core's extracted netlist with its parallel fingers joined by drawn
instance, for simulation (signoff/oshin.toml, the `extracted` key of csa_core).

    merge_fingers.py EXTRACTED INSTANCES SCHEMATIC OUT

EXTRACTED is Magic's flat extraction (`signoff extract`): every finger of a multi-finger
transistor is a device of its own (906 MOS fingers for csa_core's 39 schematic transistors),
and the PSP model's cost is per device: the channel's benches ran four to five times slower on
that netlist than on the schematic. INSTANCES is the list of drawn MOS instances that
layout/csa_core.tcl writes beside the GDS (name, model, finger width in um, length in um,
fingers; one a line, '#' lines are comments). SCHEMATIC is the cell's schematic netlist
(build/cells/csa_core.spice), whose net names the extraction keeps. OUT is the same circuit
with the fingers of each drawn instance joined into one device, as drawn:

- MOS lines with the same model, gate, bulk, length, finger width and pair of source/drain nets
  (in either order) form a group of parallel fingers.
- A group stands for the schematic devices with its model, nets and length, and they for the
  drawn instances of their name with the group's finger width: the name itself (M1_1, RT2_3) or
  the name and one letter (M1c drawn as M1ca..M1cd). The instances' fingers must add up to
  the group's, and every instance must stand in exactly one group. So the input array's 400
  fingers are its 20 units of 20 (each keeps its own gate resistance and mismatch draw, as in
  the schematic), M1c's 200 are its four drawn parts of 50, R_T2's six single-finger units stay
  six devices and R_T1's two stay two.
- Within a group the fingers are alike (the same nets and size): which finger came from which
  instance of the group does not change the circuit (only the edge fingers' junction areas move
  between its devices). The group's fingers are cut, in the order of the netlist, into devices
  of the instances' finger counts (largest first): w, ad, as, pd and ps are summed and ng is the
  number of fingers joined (the kit's w is the total width of ng fingers). A comment line
  before the group names the instances it stands for.
- Every other line (MIM capacitors, rppd resistors, parasitic capacitors, subcircuit lines) is
  copied as it is.

Why not fixed units of 20 (release 0.2 to 0.3): cut by count, six R_T2 units became one device
of six fingers with one mismatch draw, and M1c's and Ms's parts were split across their drawn
boundaries. Noise depends on it: the kit's model gives a device a white noise that does not fall
as 1/ng when fingers are joined (doc/csa_core.md).

Refuses, with a message and a non-zero exit and before writing anything: a missing or empty
file, a file whose last line has no end, a netlist without .subckt or cut before .ends, a MOS
line it cannot read (an unknown key, m other than 1, a size that is no number, NaN or has text
after it), an empty line or an instance line without its five fields, with a size that is no
positive number, or a repeated name, a schematic netlist without a MOS device, a group that no
schematic device or drawn instance stands for, fingers that do not add up, and an instance
that stands in no group or in two.
"""
import math
import re
import sys
from collections import OrderedDict

MOS = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
UNITS = {"w": ("u", 1e6), "pd": ("u", 1e6), "ps": ("u", 1e6), "ad": ("p", 1e12), "as": ("p", 1e12)}
KNOWN = set(SUMMED) | {"l", "ng", "m", "pre_layout"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class Refused(Exception):
    pass


def num(text):
    """A SPICE number with an optional scale letter; anything else (NaN, text after it) fails."""
    m = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not m:
        raise ValueError(text)
    v = float(m.group(1)) * SCALE[m.group(2)]
    if not math.isfinite(v):
        raise ValueError(text)
    return v


def nm(value_m):
    """A length in metres as whole nanometres (the key of a size)."""
    return int(round(value_m * 1e9))


def read_lines(path, what):
    try:
        text = open(path).read()
    except OSError as e:
        raise Refused(f"{path}: cannot read the {what}: {e.strerror}")
    if not text.strip():
        raise Refused(f"{path}: the {what} is empty")
    if not text.endswith("\n"):
        raise Refused(f"{path}: the {what} is cut off (its last line has no end)")
    return text.splitlines()


def read_instances(path):
    """{(model, l_nm, w_nm): [(name, nf), ...]} from the layout's instance list."""
    inst = OrderedDict()
    names = set()
    for i, line in enumerate(read_lines(path, "instance list"), 1):
        if line.startswith("#"):
            continue
        if not line.strip():
            raise Refused(f"{path}:{i}: an empty line in the instance list")
        tok = line.split()
        if len(tok) != 5:
            raise Refused(f"{path}:{i}: an instance line has five fields "
                          f"(name model w_um l_um nf): {line!r}")
        name, model, w, l, nf = tok
        if model not in MOS:
            raise Refused(f"{path}:{i}: unknown model {model}")
        try:
            wv, lv = num(w), num(l)
        except ValueError as e:
            raise Refused(f"{path}:{i}: size is no number: {e}")
        if not re.fullmatch(r"[0-9]+", nf) or int(nf) < 1 or wv <= 0 or lv <= 0:
            raise Refused(f"{path}:{i}: sizes must be positive, fingers a whole number: {line!r}")
        if name in names:
            raise Refused(f"{path}:{i}: instance {name} listed twice")
        names.add(name)
        inst.setdefault((model, nm(lv * 1e-6), nm(wv * 1e-6)), []).append((name, int(nf)))
    if not inst:
        raise Refused(f"{path}: no instance in the list")
    return inst


def read_subckt(path, what):
    """The netlist's lines with '+' continuations joined; refused without a .subckt or .ends."""
    joined = []
    for line in read_lines(path, what):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    low = [l.strip().lower() for l in joined]
    if not any(l.startswith(".subckt") for l in low):
        raise Refused(f"{path}: no .subckt")
    if not any(l.startswith(".ends") for l in low):
        raise Refused(f"{path}: cut off: no .ends")
    return joined


def read_netlist(path):
    """(items, groups): items are text lines or group keys in the netlist's order."""
    joined = read_subckt(path, "extracted netlist")
    groups = OrderedDict()
    items = []
    for line in joined:
        tok = line.split()
        if len(tok) >= 6 and tok[0][0] in "Xx" and tok[5] in MOS:
            name, d, g, s, b, model = tok[:6]
            params = {}
            for t in tok[6:]:
                k, eq, v = t.partition("=")
                if not eq or not v:
                    raise Refused(f"{path}: unreadable device line: {line}")
                params[k.lower()] = v
            if set(params) - KNOWN or params.get("m", "1") != "1" or "w" not in params \
                    or "l" not in params or params.get("ng", "1") != "1":
                raise Refused(f"{path}: a MOS line that is not one finger of known keys: {line}")
            try:
                vals = {k: num(params[k]) for k in SUMMED + ("l",) if k in params}
            except ValueError as e:
                raise Refused(f"{path}: unreadable size {e} in: {line}")
            key = (model, g, b, nm(vals["l"]), nm(vals["w"]), tuple(sorted((d, s))))
            if key not in groups:
                groups[key] = []
                items.append(key)
            groups[key].append((name, d, s, params))
        else:
            items.append(line)
    return items, groups


def read_schematic(path):
    """[(name, model, g, b, l_nm, (d, s) sorted)] of the schematic netlist's MOS devices."""
    joined = read_subckt(path, "schematic netlist")
    devs = []
    for line in joined:
        tok = line.split()
        if len(tok) >= 6 and tok[0][0] in "Xx" and tok[5] in MOS:
            name, d, g, s, b, model = tok[:6]
            params = dict(t.partition("=")[::2] for t in tok[6:])
            try:
                l = num(params.get("l", ""))
            except ValueError:
                raise Refused(f"{path}: no readable l in: {line}")
            devs.append((name[1:], model, g, b, nm(l), tuple(sorted((d, s)))))
    if not devs:
        raise Refused(f"{path}: no MOS device")
    return devs


def assign(groups, inst, schem, src, ilist, sch):
    """{group key: [(instance name, nf), ...]}: a group of parallel fingers stands for the
    schematic devices with its nets and length, and they for the drawn instances of their name
    (M1_1; M1c drawn as M1ca..M1cd) with the group's finger width."""
    used = {}
    out = {}
    for key, fingers in groups.items():
        model, g, b, l, w, ds = key
        names = [n for n, m, sg, sb, sl, sds in schem
                 if (m, sg, sb, sl, sds) == (model, g, b, l, ds)]
        if not names:
            d, s = ds
            raise Refused(f"{src}: {len(fingers)} fingers of {model} (d/s {d} {s}, g {g}, "
                          f"b {b}, l {l / 1000:g} u) that no device of {sch} has")
        got = []
        for n in names:
            got += [(i, nf) for i, nf in inst.get((model, l, w), [])
                    if re.fullmatch(re.escape(n) + r"[a-z]?", i)]
        for i, _ in got:
            if i in used:
                raise Refused(f"{ilist}: instance {i} stands for two groups of fingers")
            used[i] = key
        if sum(nf for _, nf in got) != len(fingers):
            raise Refused(f"{src} and {ilist}: {len(fingers)} fingers of {' '.join(names)} "
                          f"(w {w / 1000:g} u), but the drawn instances "
                          f"{' '.join(i for i, _ in got) or '(none)'} have "
                          f"{sum(nf for _, nf in got)}")
        out[key] = sorted(got, key=lambda t: -t[1])
    left = [i for size in inst for i, _ in inst[size] if i not in used]
    if left:
        raise Refused(f"{ilist}: drawn instances with no extracted finger: {' '.join(left)}")
    return out


def device_line(fingers, model, g, b, l_text):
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
    sizes = " ".join(f"{k}={tot[k] * UNITS[k][1]:.6g}{UNITS[k][0]}" for k in SUMMED
                     if any(k in p for _, _, _, p in fingers))
    extra = f" pre_layout={first['pre_layout']}" if "pre_layout" in first else ""
    return f"{name} {d} {g} {s} {b} {model} {sizes} l={l_text} ng={len(fingers)}{extra}"


def main(src, ilist, sch, dst):
    inst = read_instances(ilist)
    schem = read_schematic(sch)
    items, groups = read_netlist(src)
    plan = assign(groups, inst, schem, src, ilist, sch)
    lines = [f"* generated by layout/merge_fingers.py from {src}, {ilist} and {sch}: parallel "
             f"fingers joined by drawn instance; do not edit"]
    fingers_in = devices = 0
    for item in items:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        fingers = groups[item]
        model, g, b = item[0], item[1], item[2]
        l_text = fingers[0][3]["l"]
        got = plan[item]
        lines.append("* drawn instances " + " ".join(f"{n} ({nf})" for n, nf in got) +
                     ": a device each, of its finger count (the group's fingers are alike)")
        i = 0
        for _, nf in got:
            lines.append(device_line(fingers[i:i + nf], model, g, b, l_text))
            i += nf
            devices += 1
        fingers_in += len(fingers)
    with open(dst, "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"merge_fingers: {fingers_in} MOS fingers -> {devices} devices, one a drawn instance")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: merge_fingers.py EXTRACTED INSTANCES SCHEMATIC OUT")
    try:
        main(*sys.argv[1:])
    except Refused as e:
        sys.exit(f"merge_fingers: {e}")
