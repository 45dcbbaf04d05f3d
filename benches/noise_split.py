#!/usr/bin/env python3
"""noise_split: each device's contribution to the ENC (design review DR4: the noise bench's
contribution table, per device; architecture, Budgets: the noise table).

A command bench: signoff runs it once a corner from the project's root with SIGNOFF_DIR,
SIGNOFF_HEADER (models, temperature, options, .param vdd and vddd), SIGNOFF_NETLIST (the leaf
cells) and SIGNOFF_CORNER. One ngspice run in SIGNOFF_DIR, one deck (noise_split.sp):

  1. benches/noise.spice included as it stands: the fixture, the 10 fC transient that gives
     the small-charge gain (gain_mv_fc.txt), its .noise and onoise.txt. The noise bench's
     figure is then tools/enc.py on those two files with the noise bench's band (read from
     its post line in signoff/oshin.toml): the reference the split must add up to.
  2. the same .noise again (its own line from benches/noise.spice, same operating point)
     with pts_per_summary = 1: ngspice then keeps, in the spectrum plot, the output density
     of every noise source of every device (onoise_DEV_SOURCE) and of every device
     (onoise_DEV); the plot is written as ASCII raw (noise_split.raw).

Each device's output density squared is integrated over the band with tools/enc.py's own
functions (power law between grid points); its ENC share is sqrt(P_dev) / gain, in fC rms.
Shares add in power: a block's subtotal and the total are the root sum of squares. The
integrated per-device totals of ngspice's noise plot are not used: for OSDI devices (PSP103,
r3_cmc) they come out near 1e5 to 1e6 V (wrong), the built-in devices' are right.

1/f part: the sources named "flicker" (PSP103: channel and edge, two sources of one name),
"body 1/f noise" (r3_cmc) and "1overf" (built-in resistors). Low-frequency tail: the
integral from the band's lower edge to LF_EDGE.

Checks (any failing one: a message on stderr, no figure, exit 1): ngspice exits 0 and reports
no error; the gain line, gain_mv_fc.txt and onoise.txt exist and parse; tools/enc.py accepts
onoise.txt; the raw file is a complete real spectrum plot; the repeated .noise has the
bench's grid and density (max relative difference SAME_RUN_TOL); each device's sources add up
to its total and the devices to onoise_spectrum (SUM_TOL, point by point); every device maps
to an instance of the netlists; the split's total agrees with the noise bench's enc_fc within
AGREE_PCT.

Prints `name = number`: enc_fc (the split's total), bench_enc_fc, split_err_pct, gain_mv_fc,
flicker_fc, lf_fc, and one <block>_fc a block (csa_fc for csa_core). Writes noise_split.md
(the tables) and noise_split.csv (every device) into SIGNOFF_DIR.
"""
import csv
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import enc                      # noqa: E402  (the noise bench's integrator: its functions)
import wrdata                   # noqa: E402

NOISE_DECK = os.path.join(ROOT, "benches", "noise.spice")
CONFIG = os.path.join(ROOT, "signoff", "oshin.toml")
SOURCES = [os.path.join(ROOT, "spice", "oshin_channel.spice"),
           os.path.join(ROOT, "benches", "apd.spice"),
           os.path.join(ROOT, "benches", "fixture_active.spice"),
           NOISE_DECK]
LF_EDGE = 1e4          # Hz: upper edge of the low-frequency tail reported per device
AGREE_PCT = 1.0        # the split's total against the noise bench's enc_fc
SAME_RUN_TOL = 1e-3    # the repeated .noise against the bench's own (relative, per point)
SUM_TOL = 1e-6         # sources -> device -> onoise_spectrum, in power (relative, per point)
SHOWN_FC = 5e-4        # devices below this are lumped per block in the Markdown table
TIMEOUT_S = 1800
FLICKER = ("flicker", "1overf", "1/f")


class BenchError(Exception):
    pass


def env(name):
    val = os.environ.get(name)
    if not val:
        sys.exit(f"noise_split: {name} is not set (run through signoff)")
    return val


# ---- what the noise bench does: its .noise line and its band ------------------------------------

def noise_line():
    """The .noise command of benches/noise.spice, its start and stop frequency."""
    with open(NOISE_DECK) as fh:
        lines = [ln.strip() for ln in fh if re.match(r"^\s*noise\s", ln)]
    if len(lines) != 1:
        raise BenchError(f"benches/noise.spice holds {len(lines)} noise commands, expected one")
    tok = lines[0].split()
    if len(tok) != 7 or tok[3].lower() not in ("dec", "oct", "lin"):
        raise BenchError(f"unparsed noise command in benches/noise.spice: {lines[0]!r}")
    return lines[0], spice_number(tok[5]), spice_number(tok[6])


def spice_number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not m:
        raise BenchError(f"unparsed number {text!r}")
    scale = {None: 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15}[m.group(2)]
    return float(m.group(1)) * scale


def bench_band():
    """--band-low and --fmax of the noise bench's post line (signoff/oshin.toml)."""
    with open(CONFIG, "rb") as fh:
        cfg = tomllib.load(fh)
    posts = [b.get("post", "") for b in cfg.get("bench", []) if b.get("name") == "noise"]
    if len(posts) != 1:
        raise BenchError("signoff/oshin.toml: no single [[bench]] named noise")
    lo = re.search(r"--band-low\s+(\S+)", posts[0])
    hi = re.search(r"--fmax\s+(\S+)", posts[0])
    if not lo or not hi or "--fmin" in posts[0]:
        raise BenchError(f"unparsed band in the noise bench's post line: {posts[0]!r}")
    return float(lo.group(1)), float(hi.group(1))


# ---- the netlists: which device an ngspice noise generator belongs to ---------------------------

def read_scopes(paths):
    """{subckt (lower case; '' the top level): {instance (lower case): (name, model, nodes)}};
    the model of a subcircuit call is its last positional token, of a primitive its letter;
    nodes are a subcircuit call's positional nodes (a MOS: d g s b)."""
    scopes = {"": {}}
    for path in paths:
        cur, control = "", False
        with open(path) as fh:
            logical = []                       # continuation lines (+ ...) joined
            for line in fh:
                if line.startswith("+") and logical:
                    logical[-1] += " " + line[1:].strip()
                else:
                    logical.append(line.rstrip("\n"))
            for line in logical:
                tok = line.split()
                if not tok:
                    continue
                key = tok[0].lower()
                if key == ".control":
                    control = True
                elif key == ".endc":
                    control = False
                elif control or key[0] in "*+$;":
                    continue
                elif key == ".subckt":
                    cur = tok[1].lower()
                    scopes.setdefault(cur, {})
                elif key == ".ends":
                    cur = ""
                elif key[0] == ".":
                    continue
                elif key[0] == "x":
                    plain = [t for t in tok[1:] if "=" not in t]
                    if not plain:
                        raise BenchError(f"{path}: unparsed instance line {line.strip()!r}")
                    scopes[cur][key] = (tok[0], plain[-1].lower(),
                                        [t.lower() for t in plain[:-1]])
                else:
                    scopes[cur][key] = (tok[0], key[0], [])
    return scopes


def locate(dev, scopes, channel_cells):
    """(block, instance, device, model, gate) of an ngspice device name (e.g.
    n.xch.xcsa.xm1_1.nsg13_hv_pmos: csa_core, Xcsa, M1_1, sg13_hv_pmos, ing); gate is the
    net on a MOS device's gate inside its block ('' for other devices)."""
    parts = dev.split(".")
    if len(parts) > 1:
        parts = parts[1:]                      # the type letter ngspice puts in front
    scope, trail = "", []
    for comp in parts:
        if comp not in scopes.get(scope, {}):
            raise BenchError(f"device {dev}: {comp} is not an instance of "
                             f"{scope or 'the top level'}")
        name, model, nodes = scopes[scope][comp]
        trail.append((scope, name, model, nodes))
        if comp.startswith("x") and model in scopes:
            scope = model                      # a subcircuit of the project: go down
            continue
        break
    scope, name, model, nodes = trail[-1]
    gate = nodes[1] if model.startswith("sg13_") and model.endswith("mos") and len(nodes) == 4 \
        else ""
    label = name[1:] if name[0] in "xX" else name   # kit devices: xschem's X prefix off
    if trail[0][2] == "oshin_channel":
        if len(trail) < 3:
            raise BenchError(f"device {dev}: not inside a block of the channel")
        block, inst = trail[1][2], trail[1][1]
        if block not in channel_cells:
            raise BenchError(f"device {dev}: block {block} is not a leaf cell")
    elif len(trail) == 1:
        block, inst = "fixture", ""
    else:
        block, inst = trail[0][2], trail[0][1]
    return block, inst, label, model, gate


# ---- ngspice's ASCII raw file -------------------------------------------------------------------

def read_raw(path):
    """(names, data[points, vectors]) of a one-plot ASCII raw file of real vectors."""
    try:
        with open(path) as fh:
            lines = fh.read().split("\n")
    except OSError as exc:
        raise BenchError(f"{path}: {exc.strerror}")
    head, i = {}, 0
    while i < len(lines) and lines[i] != "Variables:":
        k, _, v = lines[i].partition(":")
        head[k] = v.strip()
        i += 1
    if i == len(lines) or head.get("Flags") != "real" or \
            head.get("Plotname") != "Noise Spectral Density Curves":
        raise BenchError(f"{path}: not a real noise spectrum plot ({head.get('Plotname')!r}, "
                         f"flags {head.get('Flags')!r})")
    try:
        nvar, npts = int(head["No. Variables"]), int(head["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: no variable or point count")
    names = []
    for k in range(nvar):
        f = lines[i + 1 + k].split("\t")
        if len(f) < 4 or f[0] != "" or f[1] != str(k):
            raise BenchError(f"{path}: unparsed variable line {lines[i + 1 + k]!r}")
        names.append(f[2])
    i += 1 + nvar
    if lines[i] != "Values:":
        raise BenchError(f"{path}: no Values section")
    tok = " ".join(lines[i + 1:]).split()
    if len(tok) != npts * (nvar + 1):
        raise BenchError(f"{path}: {len(tok)} numbers, expected {npts * (nvar + 1)} (cut off?)")
    arr = np.array(tok, dtype=object).reshape(npts, nvar + 1)
    if [int(x) for x in arr[:, 0]] != list(range(npts)):
        raise BenchError(f"{path}: point indices out of order")
    try:
        data = arr[:, 1:].astype(float)
    except ValueError:
        raise BenchError(f"{path}: non-numeric value")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: non-finite value")
    return names, data


# ---- integration: tools/enc.py's functions over one band ----------------------------------------

def band_power(f, s2, lo, hi):
    """Integral of s2 over [lo, hi], cut and integrated as tools/enc.py does. An end that
    lies within enc.py's tolerance (1e-9) outside the data is taken at the data's end (the
    raw file's 1 GHz is 1e9 less a rounding)."""
    tol = 1e-9
    if not (f[0] <= lo * (1 + tol) and f[-1] >= hi * (1 - tol)):
        raise BenchError(f"the spectrum ({f[0]:g} to {f[-1]:g} Hz) does not span "
                         f"{lo:g} to {hi:g} Hz")
    lo, hi = max(lo, f[0]), min(hi, f[-1])
    inside = (f > lo) & (f < hi)
    fr = np.concatenate(([lo], f[inside], [hi]))
    sr = np.concatenate(([enc.loglog_at(f, s2, lo)], s2[inside], [enc.loglog_at(f, s2, hi)]))
    return float(np.sum(enc.segment_integrals(fr, sr)))


# ---- the run ------------------------------------------------------------------------------------

def run_ngspice(dirname, header, netlist, noise_cmd):
    deck = os.path.join(dirname, "noise_split.sp")
    for stale in ("onoise.txt", "gain_mv_fc.txt", "noise_split.raw"):
        if os.path.exists(os.path.join(dirname, stale)):
            os.remove(os.path.join(dirname, stale))
    with open(deck, "w") as fh:
        fh.write(f"""\
* noise_split: the noise bench, then its .noise again with every device's contribution
.include {header}
.include {netlist}
.include {NOISE_DECK}
.control
set num_threads=1
save all
{noise_cmd} 1
* the spectrum is the plot made just before the integrated noise (the current one)
setplot previous
set filetype=ascii
write noise_split.raw all
.endc
.end
""")
    try:
        res = subprocess.run(["ngspice", "-b", deck], cwd=dirname, capture_output=True,
                             text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out after {TIMEOUT_S} s")
    with open(os.path.join(dirname, "noise_split.log"), "w") as fh:
        fh.write(res.stdout + res.stderr)
    if res.returncode != 0:
        raise BenchError(f"ngspice failed (exit {res.returncode}); see noise_split.log")
    for line in (res.stdout + res.stderr).splitlines():
        if re.search(r"^\s*Error|error on line|Unable to open|no such vector|"
                     r"doAnalyses|simulation\(s\) aborted|Timestep too small", line, re.I):
            raise BenchError(f"ngspice reported an error: {line.strip()}")
    gains = re.findall(r"^gain_mv_fc = (\S+)$", res.stdout, re.M)
    if len(gains) != 1:
        raise BenchError("the gain line of benches/noise.spice is missing")
    return float(gains[0])


def bench_enc(dirname, gain, lo, hi):
    """The noise bench's figure: tools/enc.py on the bench's own files, with its band."""
    with open(os.path.join(dirname, "gain_mv_fc.txt")) as fh:
        g_file = fh.read().strip()
    try:
        g = float(g_file)
    except ValueError:
        raise BenchError(f"gain_mv_fc.txt: unparsed {g_file!r}")
    if not (g > 0 and math.isfinite(g)) or abs(g / gain - 1) > 1e-6:
        raise BenchError(f"gain_mv_fc.txt ({g_file}) differs from the printed gain ({gain})")
    res = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "enc.py"),
                          os.path.join(dirname, "onoise.txt"), "--gain-mv-fc", g_file,
                          "--band-low", repr(lo), "--fmax", repr(hi)],
                         capture_output=True, text=True, timeout=120)
    m = re.fullmatch(r"enc_fc = (\S+)\n", res.stdout)
    if res.returncode != 0 or not m:
        raise BenchError("tools/enc.py rejected the noise bench's spectrum: "
                         + (res.stderr.strip() or res.stdout.strip()))
    return float(m.group(1)), g


def split(dirname, gain, lo, hi):
    names, data = read_raw(os.path.join(dirname, "noise_split.raw"))
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise BenchError("noise_split.raw: no frequency or onoise_spectrum vector")
    f = data[:, 0]
    on = data[:, names.index("onoise_spectrum")]

    # the repeated .noise is the bench's: same grid, same density
    fb, sb = wrdata.read(os.path.join(dirname, "onoise.txt"), "frequency")
    if len(fb) != len(f) or np.max(np.abs(fb / f - 1)) > 1e-9:
        raise BenchError("the repeated .noise does not have the noise bench's frequency grid")
    same = float(np.max(np.abs(on - sb) / np.maximum(sb, 1e-300)))
    if same > SAME_RUN_TOL:
        raise BenchError(f"the repeated .noise differs from the noise bench's by up to "
                         f"{same:.3g} (relative): not the same operating point")

    # devices (onoise_DEV) and their sources (onoise_DEV_SOURCE)
    cols = [(n[len("onoise_"):], k) for k, n in enumerate(names)
            if n.startswith("onoise_") and n != "onoise_spectrum"]
    keys = {n for n, _ in cols}
    devs = sorted(n for n in keys if any(m.startswith(n + "_") for m in keys))
    srcs = {d: [] for d in devs}
    for n, k in cols:
        if n in srcs:
            continue
        owner = [d for d in devs if n.startswith(d + "_")]
        if not owner:
            raise BenchError(f"noise_split.raw: vector onoise_{n} belongs to no device")
        d = max(owner, key=len)
        srcs[d].append((n[len(d) + 1:], k))
    total2 = np.zeros_like(f)
    for d in devs:
        s2 = data[:, names.index("onoise_" + d)] ** 2
        parts = sum(data[:, k] ** 2 for _, k in srcs[d])
        if np.any(np.abs(parts - s2) > SUM_TOL * np.maximum(s2, 1e-300) + 1e-300):
            raise BenchError(f"device {d}: its sources do not add up to its total")
        total2 += s2
    if np.any(np.abs(total2 - on ** 2) > SUM_TOL * on ** 2):
        raise BenchError("the devices do not add up to onoise_spectrum")

    scopes = read_scopes([env("SIGNOFF_NETLIST")] + SOURCES)
    cells = {n.lower() for n in re.findall(r"^\.subckt\s+(\S+)", open(env("SIGNOFF_NETLIST"))
                                           .read(), re.M | re.I)}
    fc = 1e3 / gain                                          # sqrt(V^2) -> fC
    rows = []
    for d in devs:
        block, inst, label, model, gate = locate(d, scopes, cells)
        s2 = data[:, names.index("onoise_" + d)] ** 2
        fl2 = sum((data[:, k] ** 2 for s, k in srcs[d] if any(w in s for w in FLICKER)),
                  np.zeros_like(f))
        p = band_power(f, s2, lo, hi)
        rows.append(dict(dev=d, block=block, inst=inst, label=label, model=model, gate=gate, p=p,
                         p_fl=band_power(f, fl2, lo, hi), p_lf=band_power(f, s2, lo, LF_EDGE)))
    p_on = band_power(f, on ** 2, lo, hi)
    return rows, p_on, fc


# ---- tables -------------------------------------------------------------------------------------

# The architecture's noise budget rows (architecture, Budgets), each with the devices it
# counts. csa_core is simulated from its extracted netlist, whose devices carry no schematic
# names, so its devices are told apart by their gate net: the CSA input device is every MOS of
# csa_core with its gate on `ing` (the input device's gates; the channel joins ing to in; white:
# all its sources but the 1/f ones), R_T1 and R_T2 every
# MOS with its gate on vg_rt (the R_T row's dummies, gate on vdda and shorted, make no noise). csa_bias, the core's own bias (a
# part of csa_core in release 0.1), counts with the rest of the CSA. Rows with budget "-" have
# none of their own.
def input_device(r):
    return r["block"] == "csa_core" and r["gate"] == "ing"


def rt_units(r):
    return r["block"] == "csa_core" and r["gate"] == "vg_rt"


def rest_of_csa(r):
    return (r["block"] == "csa_core" and not input_device(r) and not rt_units(r)) \
        or r["block"] == "csa_bias"


def rt_and_shot(r):
    return rt_units(r) or r["block"] == "apd"


def shaper_vref(r):
    return r["block"] in ("se_int", "fd_int", "sf_buf", "rt_bias")


def bias_lines(r):
    return r["block"] == "bias"


def the_rest(r):
    return r["block"] in ("ls_up", "ls_down", "fixture")


BUDGET = [
    ("input device, white", "csa_core, gate on ing, all but 1/f", "0.45", input_device, "white"),
    ("input device, 1/f", "csa_core, gate on ing, 1/f", "0.30", input_device, "p_fl"),
    ("rest of the CSA, white and 1/f", "csa_core, the others; csa_bias", "0.25", rest_of_csa,
     "p"),
    ("R_T1, R_T2, APD shot noise", "csa_core, gate on vg_rt; apd", "0.10", rt_and_shot, "p"),
    ("shaper and vref path", "se_int, fd_int, sf_buf, rt_bias", "0.25", shaper_vref, "p"),
    ("bias lines", "bias", "-", bias_lines, "p"),
    ("the rest", "ls_up, ls_down, the bench's loads", "-", the_rest, "p"),
]


def budget_rows(rows):
    """(row, devices, budget, power) for each budget row; each device in exactly one set."""
    out, owners = [], [set() for _ in rows]
    for name, what, budget, pick, part in BUDGET:
        hit = [k for k, r in enumerate(rows) if pick(r)]
        if not hit:
            raise BenchError(f"budget row {name!r}: no device of the netlist matches")
        for k in hit:
            owners[k].add(pick)
        p = sum(rows[k]["p"] - rows[k]["p_fl"] if part == "white" else rows[k][part]
                for k in hit)
        out.append((name, what, budget, p))
    lost = [rows[k]["dev"] for k, o in enumerate(owners) if len(o) != 1]
    if lost:
        raise BenchError(f"devices in no budget row or in two: {', '.join(lost[:5])}")
    return out


def rss(rows, key="p"):
    return sum(r[key] for r in rows)


def corner_words(header):
    """'mos_ff, vdd 3.6 V, 70 C' from the header's sg13_hv model section, vdd and .temp."""
    text = open(header).read()
    mos = re.search(r"^\.lib\s+\S*cornerMOShv\.lib\s+(\S+)", text, re.M | re.I)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M | re.I)
    if not (mos and vdd and temp):
        raise BenchError(f"{header}: no sg13_hv model section, vdd or .temp")
    return f"{mos.group(1)}, vdd {vdd.group(1)} V, {temp.group(1)} C"


def prose(text):
    return textwrap.fill(text, width=100)


def natural(text):
    """Sort key: M1_2 before M1_10."""
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", text)]


def hz(x):
    for unit, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3), ("Hz", 1)):
        if x >= scale:
            return f"{x / scale:g} {unit}"
    return f"{x:g} Hz"


def fig_name(block):
    return "csa" if block == "csa_core" else block


def write_tables(dirname, corner, header, rows, fc, enc_split, enc_bench, gain, lo, hi):
    ptot = rss(rows)
    rows.sort(key=lambda r: (-r["p"], r["block"], r["inst"], natural(r["label"])))
    with open(os.path.join(dirname, "noise_split.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["device", "block", "instance", "model", "enc_fc", "flicker_fc",
                    f"below_{LF_EDGE:g}_hz_fc", "share_pct", "ngspice_name"])
        for r in rows:
            w.writerow([r["label"], r["block"], r["inst"], r["model"],
                        f"{math.sqrt(r['p']) * fc:.6g}", f"{math.sqrt(r['p_fl']) * fc:.6g}",
                        f"{math.sqrt(r['p_lf']) * fc:.6g}", f"{100 * r['p'] / ptot:.6g}",
                        r["dev"]])

    def q(p):
        return f"{math.sqrt(p) * fc:.3f}"

    blocks = {}
    for r in rows:
        blocks.setdefault(r["block"], []).append(r)
    order = sorted(blocks, key=lambda b: -rss(blocks[b]))
    run_line = corner_words(header)
    out = [f"## Noise contributions at {corner}", "",
           prose(f"Generated by benches/noise_split.py at {corner} ({run_line}); not edited by "
                 f"hand. Band {hz(lo)} to {hz(hi)}, small-charge gain {gain:.4g} mV/fC (10 fC "
                 f"transient), both as the noise bench. ENC {enc_split:.4f} fC rms from the "
                 f"per-device spectra; the noise bench's enc_fc on the same run "
                 f"{enc_bench:.4f} fC ({100 * (enc_split / enc_bench - 1):+.2f} %). "
                 "Contributions add in power: share = the device's part of the output noise "
                 f"power; 1/f = its flicker sources; below {hz(LF_EDGE)} = its integral from "
                 f"{hz(lo)} to {hz(LF_EDGE)}."), "",
           f"| block | instances | ENC (fC rms) | 1/f (fC) | below {hz(LF_EDGE)} (fC) "
           "| share (%) |",
           "|---|---|---:|---:|---:|---:|"]
    for b in order:
        rs = blocks[b]
        insts = ", ".join(sorted({r["inst"] for r in rs if r["inst"]})) or "-"
        out.append(f"| {b} | {insts} | {q(rss(rs))} | {q(rss(rs, 'p_fl'))} | "
                   f"{q(rss(rs, 'p_lf'))} | {100 * rss(rs) / ptot:.1f} |")
    out.append(f"| total | | {q(ptot)} | {q(rss(rows, 'p_fl'))} | {q(rss(rows, 'p_lf'))} "
               "| 100.0 |")

    out += ["", prose("Against the architecture's noise budget (architecture, Budgets: the noise "
                      "table; its budgets are for fast_hot):"), "",
            "| budget row | devices | budget (fC) | here (fC rms) | share (%) |",
            "|---|---|---:|---:|---:|"]
    for name, what, budget, p in budget_rows(rows):
        out.append(f"| {name} | {what} | {budget} | {q(p)} | {100 * p / ptot:.1f} |")

    sets = {}
    for r in rows:
        m = re.fullmatch(r"(.+)_\d+", r["label"])
        if m:
            sets.setdefault((r["block"], r["inst"], m.group(1)), []).append(r)
    sets = {k: v for k, v in sets.items() if len(v) > 1}
    if sets:
        out += ["", "Matched units (instances NAME_k) added in power:", "",
                f"| set | block | units | ENC (fC rms) | 1/f (fC) | below {hz(LF_EDGE)} (fC) "
                "| share (%) |",
                "|---|---|---:|---:|---:|---:|---:|"]
        for (b, inst, stem), rs in sorted(sets.items(), key=lambda kv: -rss(kv[1])):
            out.append(f"| {stem}_1..{len(rs)} | {b} {inst} | {len(rs)} | {q(rss(rs))} | "
                       f"{q(rss(rs, 'p_fl'))} | {q(rss(rs, 'p_lf'))} | "
                       f"{100 * rss(rs) / ptot:.1f} |")

    shown = [r for r in rows if math.sqrt(r["p"]) * fc >= SHOWN_FC]
    out += ["", prose(f"Devices, largest first ({len(shown)} of {len(rows)}; the rest, each "
                      f"below {SHOWN_FC:g} fC, lumped per block after them; all in "
                      "noise_split.csv):"), "",
            f"| # | device | block | model | ENC (fC rms) | 1/f (fC) | below {hz(LF_EDGE)} (fC) "
            "| share (%) |",
            "|---:|---|---|---|---:|---:|---:|---:|"]
    for n, r in enumerate(shown, 1):
        where = f"{r['block']} {r['inst']}".strip()
        out.append(f"| {n} | {r['label']} | {where} | {r['model']} | {q(r['p'])} | "
                   f"{q(r['p_fl'])} | {q(r['p_lf'])} | {100 * r['p'] / ptot:.2f} |")
    rest = {}
    for r in rows:
        if math.sqrt(r["p"]) * fc < SHOWN_FC:
            rest.setdefault(r["block"], []).append(r)
    for b in sorted(rest, key=lambda b: -rss(rest[b])):
        rs = rest[b]
        out.append(f"| | {len(rs)} further devices | {b} | | {math.sqrt(rss(rs)) * fc:.1e} | "
                   f"| | {100 * rss(rs) / ptot:.4f} |")
    with open(os.path.join(dirname, "noise_split.md"), "w") as fh:
        fh.write("\n".join(out) + "\n")
    return {b: math.sqrt(rss(blocks[b])) * fc for b in order}


def main():
    dirname = env("SIGNOFF_DIR")
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    corner = env("SIGNOFF_CORNER")
    try:
        cmd, f_start, f_stop = noise_line()
        lo, hi = bench_band()
        if not (f_start <= lo < LF_EDGE < hi <= f_stop):
            raise BenchError(f"the band {lo:g} to {hi:g} Hz (and {LF_EDGE:g} Hz) is not inside "
                             f"the .noise sweep {f_start:g} to {f_stop:g} Hz")
        gain = run_ngspice(dirname, header, netlist, cmd)
        enc_bench, gain = bench_enc(dirname, gain, lo, hi)
        rows, p_on, fc = split(dirname, gain, lo, hi)
        enc_split = math.sqrt(rss(rows)) * fc
        err = 100 * (enc_split / enc_bench - 1)
        if abs(err) > AGREE_PCT:
            raise BenchError(f"the split adds up to {enc_split:.4g} fC, the noise bench's "
                             f"enc_fc is {enc_bench:.4g} fC ({err:+.2f} %, over {AGREE_PCT} %)")
        enc_on = math.sqrt(p_on) * fc
        if abs(enc_on / enc_bench - 1) > 1e-3:
            raise BenchError(f"onoise_spectrum of the repeated .noise integrates to "
                             f"{enc_on:.4g} fC, the noise bench's to {enc_bench:.4g} fC")
        blocks = write_tables(dirname, corner, header, rows, fc, enc_split, enc_bench, gain,
                              lo, hi)
    except (BenchError, wrdata.ToolError, OSError) as exc:
        sys.exit(f"noise_split: {exc}")
    figures = {"enc_fc": enc_split, "bench_enc_fc": enc_bench, "split_err_pct": err,
               "gain_mv_fc": gain,
               "flicker_fc": math.sqrt(rss(rows, "p_fl")) * fc,
               "lf_fc": math.sqrt(rss(rows, "p_lf")) * fc}
    for b, v in blocks.items():
        figures[f"{fig_name(b)}_fc"] = v
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
