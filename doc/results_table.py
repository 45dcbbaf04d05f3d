#!/usr/bin/env python3
"""results_table: the README's table of results, made from a sign-off run.

    python3 doc/results_table.py [VALUES_CSV] > table.md

Reads the per-corner values that `signoff run signoff/oshin.toml` leaves in
build/signoff/oshin/spec/values.csv, and each row's limit from the configuration (the locked
limits and the project's own rows), and prints one Markdown row for each row of the
specification: its limit, its bench, its value at each corner of the locked limits file
(mismatch rows: the worst sample; statistic rows: the statistic, for 3sigma the mean -/+ 3 sigma;
rows swept with `at`: the least and greatest value over the points at that corner), and whether
every value meets the limit. A row with no value is printed as
not measured. The README's table between its `results-table` markers is this output.
"""
import csv
import sys
import tomllib


def corners():
    """The corners of the locked limits file, in its order (tt first)."""
    with open("signoff/oshin.limits.toml", "rb") as f:
        names = [c["name"] for c in tomllib.load(f).get("corner", [])]
    if not names:
        sys.exit("results_table: signoff/oshin.limits.toml names no corner")
    return names


def specs():
    rows = []
    for path in ("signoff/oshin.limits.toml", "signoff/oshin.toml"):
        with open(path, "rb") as f:
            rows += tomllib.load(f).get("spec", [])
    return rows


def fmt(v):
    return f"{v:.4g}" if abs(v) < 10000 else f"{v:.0f}"


def limit_text(s):
    lo, hi = s.get("min"), s.get("max")
    if lo is not None and hi is not None:
        return f"{fmt(lo)} to {fmt(hi)}"
    return f">= {fmt(lo)}" if lo is not None else f"<= {fmt(hi)}"


def meets(s, v):
    return (s.get("min") is None or v >= s["min"]) and (s.get("max") is None or v <= s["max"])


def main(values_path):
    vals = {}
    with open(values_path, newline="") as f:
        for r in csv.DictReader(f):
            vals.setdefault(r["row"], []).append((r["where"], float(r["value"]), r["unit"]))
    CORNERS = corners()
    print("| row | limit | bench | " + " | ".join(CORNERS) + " | status |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|")
    for s in specs():
        got = vals.get(s["name"], [])
        unit = s.get("unit", "")
        bench = s["figure"].split(".")[0]
        cells = []
        for c in CORNERS:
            here = [v for w, v, _ in got if w == c or w.startswith(c + " sample")]
            stat = [(w, v) for w, v, _ in got if w.startswith(c + ", ")]
            if stat:
                # a statistic row: "tt, 3sigma of 30 samples" (mean -/+ 3 sigma: two values)
                what = stat[0][0][len(c) + 2:].replace(" samples", "")
                cells.append(" / ".join(fmt(v) for _, v in stat) + f" ({what})")
            elif not here:
                # a row swept with `at` (temperature, supply) at this corner: "tt temp=-30 vdd=3.0"
                pts = [v for w, v, _ in got if w.startswith(c + " ") and "=" in w]
                cells.append(f"{fmt(min(pts))} to {fmt(max(pts))} ({len(pts)} points)"
                             if pts else "")
            elif any(w.startswith(c + " sample") for w, _, _ in got):
                worst = max(here, key=lambda v: (not meets(s, v), abs(v)))
                cells.append(f"{fmt(worst)} (worst of {len(here)})")
            else:
                cells.append(fmt(here[0]))
        if not got:
            status = "not measured"
        elif all(meets(s, v) for _, v, _ in got):
            status = "met"
        else:
            status = "missed"
        if s.get("stretch"):
            status += " (stretch)"
        name = s["name"] + (f" ({unit})" if unit else "")
        print(f"| {name} | {limit_text(s)} | {bench} | " + " | ".join(cells) + f" | {status} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/oshin/spec/values.csv")
