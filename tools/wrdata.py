"""Reader of ngspice `wrdata` text, shared by the product tools (enc, tpeak, undershoot).

wrdata writes one line a point: whitespace-separated columns, the scale, then the value; with
several vectors the scale is repeated before each value (scale v1 scale v2 ...). The tools use
the first value column. The file is rejected (ToolError, no figure) when:
  - it is missing, unreadable or holds no data line;
  - it does not end with a newline: wrdata ends every line with one, so a missing one means
    the last line was cut off (a number cut short can still parse, a line cut short cannot be
    told from a whole one otherwise);
  - a line has a non-numeric field, a non-finite number, an odd number of columns, or not the
    same number of columns as the first line (a partial line);
  - the repeated scale columns differ from the first, or the scale does not rise strictly.
No header line is accepted: a bench must not `set wr_vecnames`.
"""
import math
import sys

import numpy as np


class ToolError(Exception):
    """A defect of the input: the tool prints its message and no figure, and exits 1."""


def read(path, scale_name="scale"):
    """Return (scale, value) as float arrays from a wrdata file, or raise ToolError."""
    try:
        with open(path, "rb") as fh:
            raw = fh.read()
    except FileNotFoundError:
        raise ToolError(f"{path}: no such file")
    except OSError as exc:
        raise ToolError(f"{path}: cannot read: {exc.strerror}")
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise ToolError(f"{path}: not a text file")
    if not text.strip():
        raise ToolError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise ToolError(f"{path}: truncated: the last line has no end of line (cut off)")
    xs, ys, ncol = [], [], None
    for num, line in enumerate(text.split("\n")[:-1], start=1):
        fields = line.split()
        if not fields:
            raise ToolError(f"{path}:{num}: blank line inside the data")
        if ncol is None:
            ncol = len(fields)
            if ncol < 2 or ncol % 2:
                raise ToolError(f"{path}:{num}: {ncol} columns; wrdata gives scale/value pairs")
        elif len(fields) != ncol:
            raise ToolError(f"{path}:{num}: {len(fields)} columns, the first line has {ncol} "
                            "(a partial line)")
        vals = []
        for field in fields:
            try:
                v = float(field)
            except ValueError:
                raise ToolError(f"{path}:{num}: non-numeric field {field!r}")
            if not math.isfinite(v):
                raise ToolError(f"{path}:{num}: non-finite field {field!r}")
            vals.append(v)
        for c in range(2, ncol, 2):
            if vals[c] != vals[0]:
                raise ToolError(f"{path}:{num}: repeated {scale_name} column {c + 1} differs "
                                "from the first")
        xs.append(vals[0])
        ys.append(vals[1])
    x = np.array(xs)
    y = np.array(ys)
    if len(x) > 1 and not np.all(np.diff(x) > 0):
        bad = int(np.argmin(np.diff(x) > 0)) + 2
        raise ToolError(f"{path}:{bad}: the {scale_name} does not rise strictly")
    return x, y


def main_wrap(run):
    """Run a tool's main; a ToolError becomes a message on stderr and exit status 1."""
    prog = sys.argv[0].rsplit("/", 1)[-1]
    try:
        lines = run()
    except ToolError as exc:
        print(f"{prog}: error: {exc}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


# ---- pulses: shared by tpeak.py and undershoot.py ------------------------------------------

PULSE_RULES = """\
exits 1 with a message on stderr and prints no figure when:
  - the file is missing, empty, or not wrdata text: a non-numeric or non-finite field, an odd
    number of columns, a line with fewer or more columns than the first, a time that does not
    rise strictly;
  - fewer than two samples lie before T0 (no baseline), or there is no positive pulse after T0;
  - the waveform is truncated: its last line has no end of line (cut off); it stops before
    --tstop (the bench's own stop time: pass it); its maximum lies at the last sample or in the
    last 5 % of the time after T0; or the tail has not come back near the baseline: the last
    sample differs from the baseline by more than --tail-pct % of the peak amplitude.
"""


def add_pulse_args(ap, tail_pct):
    ap.add_argument("wave", help="wrdata file: time (s), differential output (V)")
    ap.add_argument("--t0", type=float, required=True,
                    help="start of the charge pulse (s); the baseline is the mean before it")
    ap.add_argument("--tstop", type=float, required=True,
                    help="the bench's stop time (s); the waveform must reach it")
    ap.add_argument("--tail-pct", type=float, default=tail_pct,
                    help="how near the baseline the last sample must be, in %% of the peak "
                         f"amplitude (default {tail_pct:g})")


def read_pulse(args):
    """Read and check a pulse; return (t, v, baseline, i_peak, t_peak, v_peak)."""
    if not (args.tail_pct > 0 and math.isfinite(args.tail_pct)):
        raise ToolError("--tail-pct must be a positive number")
    t, v = read(args.wave, "time")
    if t[-1] < args.tstop * (1 - 1e-9):
        raise ToolError(f"truncated: the waveform stops at {t[-1]:g} s, before --tstop "
                        f"{args.tstop:g} s")
    pre = t < args.t0
    if np.count_nonzero(pre) < 2:
        raise ToolError(f"fewer than two samples before --t0 {args.t0:g} s: no baseline")
    post = ~pre
    if np.count_nonzero(post) < 3:
        raise ToolError(f"fewer than three samples after --t0 {args.t0:g} s")
    base = float(np.mean(v[pre]))
    i0 = int(np.argmax(post))
    ip = i0 + int(np.argmax(v[i0:]))
    if ip == len(t) - 1 or t[ip] > args.t0 + 0.95 * (t[-1] - args.t0):
        raise ToolError(f"truncated: the maximum lies at {t[ip]:g} s, at the end of the "
                        "waveform")
    tp, vp = t[ip], v[ip]
    if ip > i0:                                  # parabola through the three top samples
        (ta, tb, tc), (va, vb, vc) = t[ip - 1:ip + 2], v[ip - 1:ip + 2]
        d = (ta - tb) * (ta - tc) * (tb - tc)
        a = (tc * (vb - va) + tb * (va - vc) + ta * (vc - vb)) / d
        b = (tc * tc * (va - vb) + tb * tb * (vc - va) + ta * ta * (vb - vc)) / d
        if a < 0:
            tv = -b / (2 * a)
            if ta <= tv <= tc:
                tp = tv
                vp = va * (tv - tb) * (tv - tc) / ((ta - tb) * (ta - tc)) + \
                    vb * (tv - ta) * (tv - tc) / ((tb - ta) * (tb - tc)) + \
                    vc * (tv - ta) * (tv - tb) / ((tc - ta) * (tc - tb))
    amp = vp - base
    if not amp > 0:
        raise ToolError("no positive pulse after --t0")
    if abs(v[-1] - base) > args.tail_pct / 100 * amp:
        raise ToolError(f"truncated: the tail has not come back to the baseline: the last "
                        f"sample is {100 * (v[-1] - base) / amp:.3g} % of the peak from it "
                        f"(--tail-pct {args.tail_pct:g})")
    return t, v, base, ip, tp, vp
