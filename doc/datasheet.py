#!/usr/bin/env python3
"""datasheet: the datasheet's curves and generated tables, made from one sign-off run.

    python3 doc/datasheet.py [RUN]        RUN: build/signoff/oshin (the default)

Reads what `signoff run signoff/oshin.toml` leaves in RUN/spec/<bench>/<corner>/ (the CI run's
folder on a clean clone) and writes, into doc/:

  pulses.png    the differential output pulse of the inl bench's nine charges at tt (each over
                its own peak), and the 1 pC pulse at every corner
  noise.png     the differential output noise density of the noise bench, every corner
  cdet.png      ENC against the detector capacitance at -20 C (enc_cdet bench, tt) beside the
                prototype's measured line, and the CSA loop's phase margin (stab_csa bench)
                against the detector capacitance at every corner
  inl.png       INL residuals (inl bench): A(Q) minus the least-squares line, in % of FS
  wake.png      the wake-up from standby (wake bench): differential output, CSA output and
                the control lines, every corner
  model.png     the real-number model against the transistors at 1 pC (model bench), every
                corner, and their difference

and replaces the text between the `datasheet:NAME` markers of doc/datasheet.md with the tables
made here (characteristics at every corner, ENC and phase margin against Cdet, the model and
rate benches' figures, the logic's figures) and with the figure set into its prose (the wake-up's
largest differential output swing before the wake bench's charge, and its corner). Every value
comes from the run. The script reads and checks every input (the run's files and
doc/datasheet.md's markers) before it writes any file: a missing, empty, cut or unreadable input
stops it (exit 1) with nothing written, and no curve or row is left out in silence. The README's table (doc/results_table.py) reads the same
run.
"""
import csv
import glob
import math
import os
import re
import sys
import tomllib

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def limits_corners():
    """The corners of the locked limits file, in its order (tt first)."""
    with open(os.path.join(ROOT, "signoff", "oshin.limits.toml"), "rb") as f:
        names = [c["name"] for c in tomllib.load(f).get("corner", [])]
    if not names:
        sys.exit("datasheet: signoff/oshin.limits.toml names no corner")
    return names


CORNERS = limits_corners()
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red",
           "slow_hot": "tab:orange", "fast_cold": "tab:purple"}
CHARGES = [2, 5, 10, 20, 50, 100, 200, 500, 1000]
E_PER_FC = 6241.509   # electrons in 1 fC (1e-15 C / 1.602176634e-19 C)
# The prototype's measured ENC at -20 C ("Development of a charge-sensitive preamplifier for the
# readout of avalanche photodiodes", chapter 8, section 8.3.3, equation 8.6):
# (2486 +- 72) e- + (6.5 +- 0.8) e-/pF x Cdet
PROTO = (2486.0, 72.0, 6.5, 0.8)
CDET_HEADER = "cdet_pf,gain_mv_fc,enc_fc,enc_e,proto_e,ratio"
CDET_STAB = ["0.001", "25", "50", "100", "150", "200", "250", "300", "350", "400"]
T_SIG = 2e-6          # the inl bench's charge starts at 2 us, its baseline is 1-2 us
T_WAKE_Q = 10e-6      # the wake bench's 1 pC starts 10 us after en (benches/wake.py, T_PULSE)
DPI = 90


class Missing(Exception):
    pass


def path(run, bench, corner, name):
    p = os.path.join(run, "spec", bench, corner, name)
    if not os.path.isfile(p) or os.path.getsize(p) == 0:
        raise Missing(f"datasheet: {p} is missing or empty (a run of the {bench} bench)")
    return p


def load(p):
    a = np.loadtxt(p, comments="#", ndmin=2)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise Missing(f"datasheet: {p} holds no finite data")
    return a


def printed(run, bench, corner):
    """The `name = number` lines a bench printed at a corner (its deck, post and command)."""
    vals = {}
    for name in ("run.log", "post.log", "command.log"):
        p = os.path.join(run, "spec", bench, corner, name)
        if os.path.isfile(p):
            for line in open(p, errors="replace"):
                m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
                if m:
                    vals[m.group(1)] = float(m.group(2))
    return vals


def loop_pm(run, corner, c):
    """Phase margin (deg) and unity-gain frequency (MHz) of the CSA loop at Cdet = c pF, from
    the stab_csa bench's T_v and T_i (Middlebrook's double injection, as the bench computes
    it); (nan, nan) where the loop gain never crosses 0 dB."""
    v = load(path(run, "stab_csa", corner, f"loop_c{c}_v.txt"))
    i = load(path(run, "stab_csa", corner, f"loop_c{c}_i.txt"))
    f = v[:, 0]
    tv = v[:, 1] + 1j * v[:, 2]
    ti = i[:, 1] + 1j * i[:, 2]
    t = (tv * ti - 1) / (tv + ti + 2)
    db = 20 * np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    k = np.where((db[:-1] >= 0) & (db[1:] < 0))[0]
    if len(k) == 0:
        return float("nan"), float("nan")
    k = k[0]
    w = db[k] / (db[k] - db[k + 1])
    fu = math.exp(math.log(f[k]) + w * (math.log(f[k + 1]) - math.log(f[k])))
    pu = ph[k] + w * (ph[k + 1] - ph[k])
    pm = 180.0 + pu
    pm = (pm + 180.0) % 360.0 - 180.0
    return pm, fu / 1e6


def pulse(run, corner, q):
    a = load(path(run, "inl", corner, f"pulse_q{q}.txt"))
    t, v = a[:, 0], a[:, 1]
    base = v[(t >= 1e-6) & (t <= T_SIG)].mean()
    keep = t >= T_SIG - 0.1e-6          # from 100 ns before the charge (the reset's release
    return (t[keep] - T_SIG) * 1e9, (v[keep] - base) * 1e3   # at 0.2 us is left out)


def read_pulses(run):
    return {"charges": {q: pulse(run, "tt", q) for q in CHARGES},
            "fs": {c: pulse(run, c, 1000) for c in CORNERS}}


def fig_pulses(data, out):
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.4))
    for q in CHARGES:
        t, v = data["charges"][q]
        ax[0].plot(t, v / v.max(), lw=0.8, label=f"{q} fC")
    ax[0].set(xlim=(-100, 1500), xlabel="time after the charge (ns)", ylabel="output / peak",
              title="tt: nine charges, each over its peak")
    ax[0].legend(fontsize=6, ncol=2)
    for c in CORNERS:
        t, v = data["fs"][c]
        ax[1].plot(t, v, color=COLOURS[c], lw=1, label=c)
    ax[1].set(xlim=(-100, 1500), xlabel="time after the charge (ns)",
              ylabel="differential output (mV)", title="1 pC at each corner")
    ax[1].legend(fontsize=7)
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "pulses.png"), dpi=DPI)
    plt.close(fig)


def read_noise(run):
    return {c: load(path(run, "noise", c, "onoise.txt")) for c in CORNERS}


def fig_noise(data, out):
    fig, ax = plt.subplots(figsize=(6, 3.4))
    for c in CORNERS:
        a = data[c]
        ax.loglog(a[:, 0], a[:, 1] * 1e9, color=COLOURS[c], lw=1, label=c)
    ax.set(xlim=(1, 1e9), xlabel="frequency (Hz)", ylabel="output noise (nV/rtHz)",
           title="differential output noise density, 280 pF, 50 nA")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "noise.png"), dpi=DPI)
    plt.close(fig)


def enc_cdet_run(run):
    """The enc_cdet bench's one run folder (tt at -20 C)."""
    found = sorted(glob.glob(os.path.join(run, "spec", "enc_cdet", "tt_temp_-20*")))
    if len(found) != 1:
        raise Missing(f"datasheet: {run}/spec/enc_cdet/: expected one run at tt and -20 C, "
                      f"found {len(found)}")
    return os.path.basename(found[0])


def read_enc_cdet(run):
    """ENC against Cdet at -20 C: enc_cdet.csv as benches/enc_cdet.py wrote it, checked line
    by line (the header, six finite numbers a line, the capacitance rising, the last line
    whole, the electrons and the prototype's line consistent with the file's own columns)."""
    p = path(run, "enc_cdet", enc_cdet_run(run), "enc_cdet.csv")
    text = open(p, encoding="ascii", errors="strict").read()
    if not text.endswith("\n"):
        raise Missing(f"datasheet: {p}: the last line is cut off")
    lines = text.split("\n")[:-1]
    if not lines or lines[0] != CDET_HEADER:
        raise Missing(f"datasheet: {p}: not the enc_cdet bench's table (header {CDET_HEADER})")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        f = line.split(",")
        try:
            v = [float(x) for x in f]
        except ValueError:
            raise Missing(f"datasheet: {p}, line {n}: {line!r} is not six numbers")
        if len(v) != 6 or not all(math.isfinite(x) for x in v):
            raise Missing(f"datasheet: {p}, line {n}: {line!r} is not six finite numbers")
        cd, gain, enc_fc, enc_e, proto_e, ratio = v
        if rows and cd <= rows[-1][0]:
            raise Missing(f"datasheet: {p}, line {n}: the capacitance does not rise")
        if not (gain > 0 and enc_fc > 0):
            raise Missing(f"datasheet: {p}, line {n}: a gain or an ENC that is not positive")
        if (abs(enc_e / (enc_fc * E_PER_FC) - 1) > 1e-4
                or abs(proto_e / (PROTO[0] + PROTO[2] * cd) - 1) > 1e-4
                or abs(ratio / (enc_e / proto_e) - 1) > 1e-4):
            raise Missing(f"datasheet: {p}, line {n}: electrons, prototype line and ratio do not "
                          "agree with the ENC and the capacitance")
        rows.append(v)
    if len(rows) < 2:
        raise Missing(f"datasheet: {p}: fewer than two detector capacitances")
    return np.array(rows)


def cdet_data(run):
    """enc: the enc_cdet table at -20 C; pms: the CSA loop's margin at each corner."""
    return {"enc": read_enc_cdet(run),
            "pms": {c: {cd: loop_pm(run, c, cd) for cd in CDET_STAB} for c in CORNERS}}


def fig_cdet(data, out):
    enc, pms = data["enc"], data["pms"]
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.4))
    x = enc[:, 0]
    xs = np.linspace(0, max(400.0, x.max()), 50)
    a0, da0, a1, da1 = PROTO
    ax[0].fill_between(xs, a0 - da0 + (a1 - da1) * xs, a0 + da0 + (a1 + da1) * xs,
                       color="0.85", lw=0)
    ax[0].plot(xs, a0 + a1 * xs, "k--", lw=1,
               label="prototype, measured (2486 e- + 6.5 e-/pF x Cdet; band: its uncertainty)")
    xp = [0.0 if c < 1 else c for c in x]
    ax[0].plot(xp, enc[:, 3], "o-", color=COLOURS["tt"], ms=3, lw=1,
               label="this channel, tt, 3.3 V (enc_cdet bench)")
    ax[0].set(xlabel="detector capacitance (pF)", ylabel="ENC (e- rms)",
              title="ENC at -20 C, 50 nA, from 1 Hz")
    sec = ax[0].secondary_yaxis("right", functions=(lambda e: e / E_PER_FC,
                                                    lambda q: q * E_PER_FC))
    sec.set_ylabel("ENC (fC rms)")
    ax[0].set_ylim(bottom=0)
    for c in CORNERS:
        xc = [float(cd) if float(cd) >= 1 else 0.0 for cd in CDET_STAB]
        ax[1].plot(xc, [pms[c][cd][0] for cd in CDET_STAB], "o-", color=COLOURS[c], ms=3, lw=1,
                   label=c)
    ax[1].axhline(45, color="k", lw=0.8, ls="--")
    ax[1].set(xlabel="detector capacitance (pF)", ylabel="phase margin (deg)",
              title="CSA loop phase margin")
    for a in ax:
        a.grid(alpha=0.3)
        a.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "cdet.png"), dpi=DPI)
    plt.close(fig)


def inl_residuals(run, corner):
    a = load(path(run, "inl", corner, "inl_points.txt"))
    q, amp = a[:, 0], a[:, 1]
    if list(q) != [float(x) for x in CHARGES]:
        raise Missing(f"datasheet: inl bench at {corner}: not the nine charges")
    b, a0 = np.polyfit(q, amp, 1)
    fs = amp[-1]
    return q, (amp - (a0 + b * q)) / fs * 100.0


def read_inl(run):
    return {c: inl_residuals(run, c) for c in CORNERS}


def fig_inl(data, out):
    fig, ax = plt.subplots(figsize=(6, 3.4))
    for c in CORNERS:
        q, r = data[c]
        ax.semilogx(q, r, "o-", color=COLOURS[c], ms=3, lw=1, label=c)
    ax.set(xlabel="charge (fC)", ylabel="residual (% of FS)",
           title="INL: A(Q) minus its least-squares line")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "inl.png"), dpi=DPI)
    plt.close(fig)


def read_wake(run):
    data = {}
    for c in CORNERS:
        a = load(path(run, "wake", c, "wake_wave.txt"))
        if a.shape[1] < 12:
            raise Missing(f"datasheet: wake bench at {c}: wake_wave.txt has {a.shape[1]} "
                          "columns, not the six vectors with their time columns")
        data[c] = a
    return data


def fig_wake(data, out):
    fig, ax = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    for c in CORNERS:
        a = data[c]
        # wrdata: time then each vector with its own time column
        t = a[:, 0] * 1e6
        vd, csa = a[:, 1], a[:, 3]
        ax[0].plot(t, vd * 1e3, color=COLOURS[c], lw=0.8, label=c)
        ax[1].plot(t, csa, color=COLOURS[c], lw=0.8, label=c)
        if c == "tt":
            for col, name in ((5, "csa_rst"), (7, "out_clamp"), (9, "ready"), (11, "pwr_en")):
                ax[2].plot(t, a[:, col], lw=0.8, label=name)
    ax[0].set(ylabel="outp - outn (mV)", title="wake-up from standby: en at 0, 1 pC at 10 us")
    ax[1].set(ylabel="CSA output (V)")
    ax[2].set(ylabel="control, tt (V)", xlabel="time after en (us)")
    for x in ax:
        x.grid(alpha=0.3)
        x.legend(fontsize=6, loc="upper right")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "wake.png"), dpi=DPI)
    plt.close(fig)


def wake_swing(data):
    """The largest |outp - outn| from en (t = 0) to the wake bench's charge, over every corner,
    and its corner: the power-up swing a downstream input must take or blank."""
    worst = None
    for c in CORNERS:
        a = data[c]
        win = (a[:, 0] >= 0) & (a[:, 0] < T_WAKE_Q)
        # the run's time steps are at most 5 ns: a window of 10 us with under 100 points is cut
        if a[-1, 0] < T_WAKE_Q or np.count_nonzero(win) < 100:
            raise Missing(f"datasheet: wake bench at {c}: wake_wave.txt does not cover 0 to "
                          f"{T_WAKE_Q * 1e6:g} us after en")
        v = float(np.max(np.abs(a[win, 1])))
        if worst is None or v > worst[0]:
            worst = (v, c)
    return f"{worst[0]:.1f} V ({worst[1]})"


def read_model(run):
    return {c: (load(path(run, "model", c, "pulse_1000_vd.txt")),
                load(path(run, "model", c, "model_1000fc.txt"))) for c in CORNERS}


def fig_model(data, out):
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.4))
    for c in CORNERS:
        tr, md = data[c]
        t0 = T_SIG
        bt = tr[(tr[:, 0] >= t0 - 0.1e-6) & (tr[:, 0] <= t0), 1].mean()
        bm = md[(md[:, 0] >= t0 - 0.1e-6) & (md[:, 0] <= t0), 1].mean()
        keep = md[:, 0] >= t0 - 0.1e-6
        tm = md[keep, 0]
        vm = (md[keep, 1] - bm) * 1e3
        vt = (np.interp(tm, tr[:, 0], tr[:, 1]) - bt) * 1e3
        ax[0].plot((tm - t0) * 1e9, vt, color=COLOURS[c], lw=1.2, label=f"{c} transistors")
        ax[0].plot((tm - t0) * 1e9, vm, color="k", lw=0.6, ls="--")
        ax[1].plot((tm - t0) * 1e9, (vm - vt) / vt.max() * 100, color=COLOURS[c], lw=1,
                   label=c)
    ax[0].set(xlim=(-100, 1500), xlabel="time after the charge (ns)", ylabel="outp - outn (mV)",
              title="1 pC: transistors (colour), model (dashed)")
    ax[1].set(xlim=(-100, 1500), xlabel="time after the charge (ns)",
              ylabel="model - transistors (% of peak)", title="difference")
    for a in ax:
        a.grid(alpha=0.3)
        a.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "model.png"), dpi=DPI)
    plt.close(fig)


def table_printed(run, rows):
    """A table of printed figures: rows of (label, bench, name, unit), every corner, or the
    bench's own single run where it has no corners ("-" for a corner it was not run at)."""
    lines = ["| figure | bench | unit | " + " | ".join(CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CORNERS)]
    for label, bench, name, unit in rows:
        cells = []
        for c in CORNERS:
            v = printed(run, bench, c).get(name)
            cells.append(fmt(v))
        if all(x == "-" for x in cells):
            raise Missing(f"datasheet: the {bench} bench printed no {name} at any corner")
        lines.append(f"| {label} | {bench} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


MODEL_ROWS = [
    ("peak amplitude, worst test charge", "model", "peak_err_pct", "%"),
    ("peaking-time difference, worst", "model", "tpeak_diff_ns", "ns"),
    ("rms shape difference, worst", "model", "shape_rms_pct", "% of peak"),
    ("fitted C1", "model", "c1_pf", "pF"),
    ("fitted R_T1 (incremental)", "model", "r_t1_kohm", "kOhm"),
    ("fitted pole-zero error eps", "model", "eps_pct", "%"),
    ("fitted shaper time constant", "model", "tau_d_ns", "ns"),
    ("output shift per mean input current", "model", "dc_shift_mv_na", "mV/nA"),
    ("rate: baseline shift in quiet gaps", "rate", "baseline_shift_pct", "% of FS"),
    ("rate: pile-up mean seen by events", "rate", "pileup_pct", "% of FS"),
    ("rate: mean output shift", "rate", "mean_shift_pct", "% of FS"),
    ("rate: events simulated", "rate", "events", ""),
]

LOGIC_ROWS = [
    ("setup slack, slow library", "seq_flow", "setup_slack_ns", "ns"),
    ("hold slack, fast library", "seq_flow", "hold_slack_ns", "ns"),
    ("DRC violations, routed block", "seq_flow", "drc_violations", ""),
    ("sequencer bench failures (RTL and gates)", "seq_tb", "failures", ""),
    ("standby: sequencer's vddd current", "standby", "seq_ua", "uA"),
    ("standby: channel's own (larger run)", "standby", "i_zero_ua", "uA"),
    ("standby: total (row)", "standby", "i_ua", "uA"),
]


def fmt(v, n=4):
    if v is None or (isinstance(v, float) and not math.isfinite(v)):
        return "-"
    return f"{v:.{n}g}"


# Characteristics beyond the rows: (label, bench, printed name, unit, scale)
EXTRA = [
    ("small-charge gain (10 fC)", "noise", "gain_mv_fc", "mV/fC", 1),
    ("full scale A(1 pC)", "inl", "fs_mv", "mV", 1),
    ("ENC from 0.1 Hz", "noise", "enc_0p1hz_fc", "fC rms", 1),
    ("CSA loop unity-gain frequency", "stab_csa", "ugf_mhz", "MHz", 1),
    ("ready after en (wake)", "wake", "ready_us", "us", 1),
    ("csa_rst release after en", "wake", "rst_release_us", "us", 1),
    ("out_clamp release after en", "wake", "clamp_release_us", "us", 1),
]


def spec_rows():
    rows = {}
    for p in ("signoff/oshin.limits.toml", "signoff/oshin.toml"):
        with open(os.path.join(ROOT, p), "rb") as f:
            for r in tomllib.load(f).get("spec", []):
                rows[r["name"]] = r
    return rows


def limit_text(r):
    lo, hi = r.get("min"), r.get("max")
    t = (f"{fmt(lo)} to {fmt(hi)}" if lo is not None and hi is not None
         else f">= {fmt(lo)}" if lo is not None else f"<= {fmt(hi)}")
    return t + (" (stretch)" if r.get("stretch") else "")


def table_characteristics(run):
    rows = spec_rows()
    vals = {}
    with open(os.path.join(run, "spec", "values.csv"), newline="") as f:
        for r in csv.DictReader(f):
            vals.setdefault(r["row"], []).append(r)
    lines = ["| figure | limit | bench | unit | " + " | ".join(CORNERS) + " |",
             "|---|---|---|---|" + "---|" * len(CORNERS)]
    for row, rs in vals.items():
        by = {r["where"]: float(r["value"]) for r in rs}
        if any(c in by for c in CORNERS):
            r = rows.get(row)
            if r is None:
                raise Missing(f"datasheet: row {row} of the run is in no configuration")
            cells = [fmt(by.get(c)) for c in CORNERS]
            lines.append(f"| {row} | {limit_text(r)} | {r['figure'].split('.')[0]} | "
                         f"{rs[0]['unit']} | " + " | ".join(cells) + " |")
    for label, bench, name, unit, scale in EXTRA:
        cells = []
        for c in CORNERS:
            v = printed(run, bench, c).get(name)
            cells.append(fmt(v * scale if v is not None else None))
        lines.append(f"| {label} | (not a row) | {bench} | {unit} | " + " | ".join(cells) + " |")
    # Mismatch: the statistic rows as signoff judged them, then each figure that the undershoot
    # bench printed in its samples (spec/undershoot/tt_sample_N), as mean, sigma, min and max.
    lines += ["", "| mismatch figure | samples | mean | sigma | min | max | row |",
              "|---|---|---|---|---|---|---|"]
    for row, rs in vals.items():
        if "of " in rs[0]["where"] and "samples" in rs[0]["where"]:
            v = ", ".join(fmt(float(r["value"])) for r in rs)
            lines.append(f"| {row} ({rs[0]['unit']}) | {rs[0]['where']} | | | | | {v} |")
    dirs = sorted(glob.glob(os.path.join(run, "spec", "undershoot", "tt_sample_*")))
    if not dirs:
        raise Missing("datasheet: no mismatch samples of the undershoot bench in the run")
    per = {}
    for d in dirs:
        got = printed(run, "undershoot", os.path.basename(d))
        for name in ("pct", "offset_pct", "fs_mv"):
            if name not in got:
                raise Missing(f"datasheet: {d}: the undershoot bench printed no {name}")
            per.setdefault(name, []).append(got[name])
    labels = {"pct": "undershoot (% of peak)", "offset_pct": "output offset (% of FS)",
              "fs_mv": "full scale A(1 pC) (mV)"}
    for name, v in per.items():
        v = np.array(v)
        lines.append(f"| {labels[name]} | {len(v)} at tt | {fmt(v.mean())} | "
                     f"{fmt(v.std(ddof=1))} | {fmt(v.min())} | {fmt(v.max())} | undershoot bench |")
    return "\n".join(lines)


def table_cdet(data):
    """ENC at -20 C beside the prototype's line, and the CSA loop's margin at every corner."""
    enc, pms = data["enc"], data["pms"]
    by = {f"{r[0]:g}": r for r in enc}
    keys = sorted(set(by) | {f"{float(cd):g}" for cd in CDET_STAB}, key=float)
    stab = {f"{float(cd):g}": cd for cd in CDET_STAB}
    lines = ["| Cdet (pF) | ENC -20 C (fC) | ENC -20 C (e-) | prototype (e-) | ratio | "
             + " | ".join(f"PM {c} (deg)" for c in CORNERS) + " |",
             "|---|" + "---|" * (4 + len(CORNERS))]
    for k in keys:
        x = "0" if float(k) < 1 else k
        r = by.get(k)
        cells = (["-"] * 4 if r is None else
                 [fmt(r[2], 3), f"{r[3]:.0f}", f"{r[4]:.0f}", fmt(r[5], 3)])
        cells += [fmt(pms[c][stab[k]][0], 3) if k in stab else "-" for c in CORNERS]
        lines.append(f"| {x} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def table_source(run):
    """Which run made the figures: its report's verdict and time, and the commit it ran on."""
    import json
    import subprocess
    import time
    rep = os.path.join(run, "report.json")
    try:
        verdict = json.load(open(rep))["verdict"]
    except (OSError, ValueError, KeyError) as e:
        raise Missing(f"datasheet: {rep}: {e}")
    when = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(os.path.getmtime(rep)))
    repo = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(run))))
    res = subprocess.run(["git", "-C", repo, "rev-parse", "--short", "HEAD"],
                         capture_output=True, text=True)
    if res.returncode != 0:
        raise Missing(f"datasheet: {repo} is not a git checkout: {res.stderr.strip()}")
    return (f"`signoff run signoff/oshin.toml` in `.ci/run` on a clean clone at commit "
            f"{res.stdout.strip()}, its report written {when}: SIGNOFF {verdict} (only SIGNOFF "
            f"PASS is signed off; SIGNOFF OPEN means that all that failed stands in "
            f"signoff/pending).")


def replace_block(text, name, body, inline=False):
    """The text between doc/datasheet.md's `datasheet:NAME` markers, replaced by body: a table
    on lines of its own, or (inline) a figure set into a sentence, its markers within the line."""
    start, end = f"<!-- datasheet:{name} -->", f"<!-- /datasheet:{name} -->"
    if text.count(start) != 1 or text.count(end) != 1:
        raise Missing(f"datasheet: doc/datasheet.md has not exactly one {start} ... {end} pair")
    a, rest = text.split(start, 1)
    old, b = rest.split(end, 1)
    if inline and "\n" in old:
        raise Missing(f"datasheet: doc/datasheet.md's {start} ... {end} spans lines")
    sep = "" if inline else "\n"
    return a + start + sep + body + sep + end + b


def main(argv):
    run = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "signoff", "oshin")
    out = os.path.join(ROOT, "doc")
    md = os.path.join(out, "datasheet.md")
    # Every input is read and checked first; nothing is written unless all of it is there.
    try:
        figs = [(fig_pulses, read_pulses(run)), (fig_noise, read_noise(run))]
        cdet = cdet_data(run)
        wake = read_wake(run)
        figs += [(fig_cdet, cdet), (fig_inl, read_inl(run)), (fig_wake, wake),
                 (fig_model, read_model(run))]
        text = open(md).read()
        text = replace_block(text, "characteristics", table_characteristics(run))
        text = replace_block(text, "cdet", table_cdet(cdet))
        text = replace_block(text, "model", table_printed(run, MODEL_ROWS))
        text = replace_block(text, "logic", table_printed(run, LOGIC_ROWS))
        text = replace_block(text, "source", table_source(run))
        text = replace_block(text, "wake_swing", wake_swing(wake), inline=True)
    except (Missing, OSError, ValueError, UnicodeDecodeError, IndexError) as e:
        sys.exit(f"{e}\ndatasheet: nothing written")
    try:
        for fig, data in figs:
            fig(data, out)
        open(md, "w").write(text)
    except OSError as e:
        sys.exit(f"datasheet: writing into {out}: {e}")
    print(f"datasheet: curves and tables written from {run}")


if __name__ == "__main__":
    main(sys.argv)
