#!/usr/bin/env python3
"""rppd resistance and MIM capacitance of given geometries at the specification's corners,
from the kit's own models (ngspice), for the shaper's R x C.

  shaper_rc.py --out DIR [--limits signoff/oshin.limits.toml] [--cap-um 50] GEOM...

GEOM is W:L, one rppd unit W um wide and L um long (b = 0, the kit's rppd subcircuit with its
r3_cmc model: body rsh x L / W with tc1 +170 ppm/K and tc2, two end contacts rzspec / W with
tc1rc -950 ppm/K; only the body's sheet resistance moves with the res corner). The corners
(name, temperature, res and cap corner) are read from the limits file's [[corner]] tables.

For each corner the tool writes one deck DIR/CORNER/run.sp (the kit's cornerRES.lib and
cornerCAP.lib sections of that corner, the corner's temperature): each geometry twice, W x L
and W x 2L, with 1 mV across it (.op: R = 1 mV / I), and a cap_cmim of CAP x CAP um (.ac at
1 MHz: C = Im(I) / (2 pi f)); it runs `ngspice -b` there with the kit's .spiceinit beside the
deck (log in DIR/CORNER/run.log) and reads back every figure. The contacts' share of a unit is
(2 R(L) - R(2L)) / R(L), from the kit's card itself. Then it writes DIR/shaper_rc.md (a row a
geometry: R of one unit at tt, the contacts' share at tt, the temperature coefficient between
the two temperatures of each res corner, and the R x C product against tt at each corner with
its spread, max / min) and DIR/shaper_rc.csv, and prints the spread of each geometry as
`rc_spread_W_L = N`.

Exits 1 with a message and writes no table when: an argument is missing, empty, not a
number, not finite, not positive, or has text after the number; the limits file is missing,
unreadable or holds no [[corner]] with name, temp, res and cap (res and cap one of typ, wcs,
bcs), or two corners share a name; there is no corner named tt; a geometry is given twice; $PDK_ROOT or the kit's .spiceinit, cornerRES.lib or
cornerCAP.lib is missing; ngspice is missing, exits non-zero, or does not print every value
(or prints one that is not a finite positive number). Nothing is written into DIR before all
inputs (arguments, limits file, kit files) are read.
"""
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"
CORNER_LIBS = ("typ", "wcs", "bcs")
F_AC = 1e6                       # Hz: the MIM's reactance is read at 1 MHz (the shaper's band)
NUM = re.compile(r"^[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?$")


class ToolError(Exception):
    pass


def number(text, what):
    """A finite positive number with nothing after it, else ToolError."""
    t = text.strip()
    if not t:
        raise ToolError(f"{what}: empty")
    if not NUM.match(t):
        raise ToolError(f"{what}: {text!r} is not a plain number")
    v = float(t)
    if not (math.isfinite(v) and v > 0):
        raise ToolError(f"{what}: {text!r} is not a finite positive number")
    return v


def parse_geom(text):
    parts = text.split(":")
    if len(parts) != 2:
        raise ToolError(f"geometry {text!r}: give W:L in um (e.g. 1:1.5)")
    w = number(parts[0], f"geometry {text!r}, W")
    l = number(parts[1], f"geometry {text!r}, L")
    return w, l


def read_corners(path):
    try:
        with open(path, "rb") as fh:
            data = tomllib.load(fh)
    except FileNotFoundError:
        raise ToolError(f"{path}: no such file")
    except OSError as exc:
        raise ToolError(f"{path}: cannot read: {exc.strerror}")
    except tomllib.TOMLDecodeError as exc:
        raise ToolError(f"{path}: not TOML: {exc}")
    rows = data.get("corner")
    if not isinstance(rows, list) or not rows:
        raise ToolError(f"{path}: no [[corner]] table")
    corners = []
    for i, row in enumerate(rows, start=1):
        missing = [k for k in ("name", "temp", "res", "cap") if k not in row]
        if missing:
            raise ToolError(f"{path}: corner {i} lacks {', '.join(missing)}")
        temp = row["temp"]
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
            raise ToolError(f"{path}: corner {row['name']!r}: temp {temp!r} is not a number")
        for key in ("res", "cap"):
            if row[key] not in CORNER_LIBS:
                raise ToolError(f"{path}: corner {row['name']!r}: {key} {row[key]!r} is not one "
                                f"of {', '.join(CORNER_LIBS)}")
        corners.append({"name": str(row["name"]), "temp": float(temp),
                        "res": row["res"], "cap": row["cap"]})
    names = [c["name"] for c in corners]
    if len(set(names)) != len(names):
        raise ToolError(f"{path}: a corner name appears twice")
    if "tt" not in names:
        raise ToolError(f"{path}: no corner named tt (the reference)")
    return corners


def kit_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set")
    tech = Path(root) / KIT / "libs.tech" / "ngspice"
    files = {"spiceinit": tech / ".spiceinit",
             "res": tech / "models" / "cornerRES.lib",
             "cap": tech / "models" / "cornerCAP.lib"}
    for what, f in files.items():
        if not f.is_file():
            raise ToolError(f"missing kit file: {f}")
    if shutil.which("ngspice") is None:
        raise ToolError("missing tool: ngspice")
    return files


def deck(corner, geoms, cap_um):
    lines = [f"* shaper_rc.py: rppd units and a cap_cmim at corner {corner['name']} "
             "(generated by benches/shaper_rc.py)",
             f".lib cornerRES.lib res_{corner['res']}",
             f".lib cornerCAP.lib cap_{corner['cap']}",
             f".temp {corner['temp']:g}",
             f".option temp={corner['temp']:g} tnom=27"]
    for i, (w, l) in enumerate(geoms):
        # the unit and one of twice its length: their difference is the body of one unit, so
        # the contacts' share comes from the kit's own card, not from constants copied here
        lines += [f"XR{i} r{i} 0 0 rppd w={w:g}u l={l:g}u",
                  f"VR{i} r{i} 0 dc 1m ac 0",
                  f"XD{i} d{i} 0 0 rppd w={w:g}u l={2 * l:g}u",
                  f"VD{i} d{i} 0 dc 1m ac 0"]
    lines += [f"XC c 0 cap_cmim w={cap_um:g}u l={cap_um:g}u",
              "VC c 0 dc 0 ac 1",
              ".control",
              "set num_threads=1",
              "op"]
    for i in range(len(geoms)):
        lines += [f"let rv{i} = -1m/i(vr{i})", f"echo \"R{i} = $&rv{i}\"",
                  f"let dv{i} = -1m/i(vd{i})", f"echo \"D{i} = $&dv{i}\""]
    lines += [f"ac lin 1 {F_AC:g} {F_AC:g}",
              f"let cval = -imag(i(vc))/(2*pi*{F_AC:g})",
              "echo \"C = $&cval\"",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_corner(out, corner, geoms, cap_um, spiceinit):
    cdir = out / corner["name"]
    cdir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, cdir / ".spiceinit")
    (cdir / "run.sp").write_text(deck(corner, geoms, cap_um))
    env = dict(os.environ, PDK=KIT)
    try:
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=cdir, env=env, capture_output=True,
                           text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise ToolError(f"{corner['name']}: ngspice did not finish in 120 s")
    (cdir / "run.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise ToolError(f"{corner['name']}: ngspice exited {p.returncode} ({cdir / 'run.log'})")
    vals = {}
    for line in p.stdout.splitlines():
        m = re.match(r"^\s*(R\d+|D\d+|C) = (\S+)\s*$", line)
        if m:
            if m.group(1) in vals:
                raise ToolError(f"{corner['name']}: {m.group(1)} printed twice")
            vals[m.group(1)] = number(m.group(2), f"{corner['name']}: ngspice's {m.group(1)}")
    need = [f"{k}{i}" for i in range(len(geoms)) for k in "RD"] + ["C"]
    lost = [k for k in need if k not in vals]
    if lost:
        raise ToolError(f"{corner['name']}: ngspice printed no {', '.join(lost)} "
                        f"({cdir / 'run.log'})")
    return ([(vals[f"R{i}"], vals[f"D{i}"]) for i in range(len(geoms))], vals["C"])


def contact_share(r_unit, r_double):
    """The contacts' share of a unit's R: R(L) = body + contacts, R(2L) = 2 body + contacts."""
    return (2 * r_unit - r_double) / r_unit


class Parser(argparse.ArgumentParser):
    """argparse's usage errors become the tool's own refusal (exit 1, one message)."""

    def error(self, message):
        raise ToolError(message)


def run():
    ap = Parser(prog="shaper_rc.py", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("geom", nargs="+", help="rppd unit W:L in um")
    ap.add_argument("--out", required=True, help="run folder (created; decks and tables)")
    ap.add_argument("--limits", default="signoff/oshin.limits.toml",
                    help="the specification's limits file, for its [[corner]] tables")
    ap.add_argument("--cap-um", default="50", help="side of the reference cap_cmim, um")
    args = ap.parse_args()
    if not args.out.strip():
        raise ToolError("--out: empty")
    geoms = [parse_geom(g) for g in args.geom]
    if len(set(geoms)) != len(geoms):
        raise ToolError("a geometry is given twice")
    cap_um = number(args.cap_um, "--cap-um")
    corners = read_corners(args.limits)
    kit = kit_files()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    res, cap = {}, {}
    pairs = {}
    for c in corners:
        pairs[c["name"]], cap[c["name"]] = run_corner(out, c, geoms, cap_um, kit["spiceinit"])
        res[c["name"]] = [r for r, _ in pairs[c["name"]]]

    names = [c["name"] for c in corners]
    by_res = {}
    for c in corners:
        by_res.setdefault(c["res"], []).append(c)
    rows, figures = [], []
    for i, (w, l) in enumerate(geoms):
        r_tt = res["tt"][i]
        rc = {n: res[n][i] * cap[n] / (res["tt"][i] * cap["tt"]) for n in names}
        spread = max(rc.values()) / min(rc.values())
        tcs = {}
        for lib, cs in by_res.items():
            cs = sorted(cs, key=lambda c: c["temp"])
            if len(cs) >= 2 and cs[-1]["temp"] > cs[0]["temp"]:
                lo, hi = cs[0], cs[-1]
                tcs[lib] = (res[hi["name"]][i] / res[lo["name"]][i] - 1) / \
                    (hi["temp"] - lo["temp"]) * 1e6
        rows.append({"w_um": w, "l_um": l, "r_tt": r_tt,
                     "contact_pct": 100 * contact_share(*pairs["tt"][i]), "tc": tcs,
                     "r": {n: res[n][i] for n in names}, "rc": rc, "spread": spread})
        figures.append((f"rc_spread_{w:g}_{l:g}", spread))

    with open(out / "shaper_rc.csv", "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["w_um", "l_um", "r_tt_ohm", "contact_pct"]
                    + [f"tc_{lib}_ppm_k" for lib in by_res]
                    + [f"r_{n}_ohm" for n in names] + [f"rc_{n}" for n in names]
                    + ["rc_spread"])
        for r in rows:
            wr.writerow([f"{r['w_um']:g}", f"{r['l_um']:g}", f"{r['r_tt']:.6g}",
                         f"{r['contact_pct']:.4g}"]
                        + [f"{r['tc'].get(lib, float('nan')):.5g}" for lib in by_res]
                        + [f"{r['r'][n]:.6g}" for n in names]
                        + [f"{r['rc'][n]:.6g}" for n in names] + [f"{r['spread']:.6g}"])
    md = ["# rppd units and the R x C spread over the corners",
          "",
          f"Generated by benches/shaper_rc.py from the kit's models ({KIT}, ngspice); corners "
          f"from {args.limits}. MIM: cap_cmim {cap_um:g} x {cap_um:g} um, "
          + ", ".join(f"{n} {cap[n] * 1e12:.4f} pF" for n in names) + ".",
          "",
          "TC: (R(hot) / R(cold) - 1) / (T_hot - T_cold) of the corners sharing a res corner.",
          "",
          "| W x L (um) | R tt (Ohm) | contacts at tt | "
          + " | ".join(f"TC {lib} (ppm/K)" for lib in by_res) + " | "
          + " | ".join(f"RC {n}" for n in names) + " | spread max/min |",
          "|" + "---|" * (4 + len(by_res) + len(names))]
    for r in rows:
        md.append(f"| {r['w_um']:g} x {r['l_um']:g} | {r['r_tt']:.1f} | "
                  f"{r['contact_pct']:.1f} % | "
                  + " | ".join(f"{r['tc'][lib]:+.0f}" if lib in r["tc"] else "-"
                               for lib in by_res) + " | "
                  + " | ".join(f"{r['rc'][n]:.4f}" for n in names)
                  + f" | {r['spread']:.4f} |")
    (out / "shaper_rc.md").write_text("\n".join(md) + "\n")
    return figures


def main():
    try:
        figures = run()
    except ToolError as exc:
        print(f"shaper_rc.py: error: {exc}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
