#!/usr/bin/env python3
"""ENC integrator: equivalent noise charge from an ngspice .noise output spectrum.

  enc.py SPECTRUM --gain-mv-fc G [--fmin F1 | --band-low F1] [--fmax F2] [--name NAME]

SPECTRUM is ngspice wrdata text: frequency (Hz), output noise density (V/rtHz, as .noise's
onoise_spectrum); with several vectors the first value column is used. The mean-square output
noise is the integral of the density squared over frequency, taken segment by segment as a
power law between neighbouring points (exact for white and 1/f segments, accurate on the
log-spaced grid of `.noise dec`). ENC = rms noise / G, G the small-charge gain in mV/fC;
prints `enc_fc = N` (fC rms), or `NAME = N` with --name (a second band of the same spectrum).
"""
import argparse
import math
import re
import sys

import numpy as np

import wrdata
from wrdata import ToolError

# The density must have fallen at both ends: the integral left outside the range (its last
# log-log slope extrapolated) must stay under this fraction of the mean square (0.05 % of rms).
END_FRACTION = 1e-3

EPILOG = f"""\
exits 1 with a message on stderr and prints no figure when:
  - the file is missing, empty, or not wrdata text: a non-numeric or non-finite field, an odd
    number of columns, a line with fewer or more columns than the first, a frequency that does
    not rise strictly, a frequency <= 0 or a negative density;
  - the file is truncated: its last line has no end of line (cut off); the spectrum stops below
    --fmax or starts above --fmin (the bench's own .noise range: pass it); or the density has
    not fallen at the top end (nor at the bottom): extrapolating the log-log slope of the last
    octave (first octave) beyond the range leaves more than {END_FRACTION:g} of the mean square
    outside it, or the slope is too shallow for the integral to converge (density squared
    falling no faster than 1/f at the top, rising no faster than 1/f at the bottom).
Without --fmin/--fmax the whole file is integrated, with the same end checks.
--band-low F declares the lower edge of the measurement band instead of --fmin: the data must
reach F and are integrated from F, and the bottom-end check is not made, because what lies
below F is declared outside the band (for a DC-coupled channel: baseline wander, whose 1/f
integral has no floor). The bench that passes it states the edge and its reason.
"""


def segment_integrals(f, s2):
    """Integral of s2 over each [f_i, f_i+1], s2 taken as a power law on the segment."""
    f1, f2, a, b = f[:-1], f[1:], s2[:-1], s2[1:]
    out = 0.5 * (a + b) * (f2 - f1)                    # trapezoid where a density is 0
    pos = (a > 0) & (b > 0)
    r = f2[pos] / f1[pos]
    k = np.log(b[pos] / a[pos]) / np.log(r)            # s2 ~ f^k on the segment
    lin = np.abs(k + 1) < 1e-9
    with np.errstate(over="ignore", invalid="ignore"):
        pw = a[pos] * f1[pos] * (r ** (k + 1) - 1) / (k + 1)
    pw = np.where(lin, a[pos] * f1[pos] * np.log(r), pw)
    out[pos] = pw
    return out


def loglog_at(f, s2, x):
    """s2 at frequency x inside the data, interpolated as a power law."""
    i = int(np.searchsorted(f, x))
    if i < len(f) and f[i] == x:
        return s2[i]
    i0, i1 = i - 1, i
    if s2[i0] <= 0 or s2[i1] <= 0:
        return s2[i0] + (s2[i1] - s2[i0]) * (x - f[i0]) / (f[i1] - f[i0])
    k = math.log(s2[i1] / s2[i0]) / math.log(f[i1] / f[i0])
    return s2[i0] * (x / f[i0]) ** k


def end_slope(f, s2, top):
    """Log-log slope of s2 over the octave at the top (or bottom) of the range."""
    if top:
        j = len(f) - 1
        i = int(np.searchsorted(f, f[j] / 2, side="right")) - 1
    else:
        i = 0
        j = int(np.searchsorted(f, f[0] * 2, side="left"))
    if i < 0 or j >= len(f) or i == j:
        raise ToolError("truncated: the spectrum does not span an octave at its "
                        + ("top" if top else "bottom") + " end")
    if s2[i] <= 0 or s2[j] <= 0:
        return -math.inf if top else math.inf          # density already zero there
    return math.log(s2[j] / s2[i]) / math.log(f[j] / f[i])


def mean_square(spectrum, fmin=None, band_low=None, fmax=None):
    """The checked mean-square output noise (V^2) of a wrdata spectrum over [fmin or
    band_low, fmax], as the command line computes it; raises ToolError on a defect."""
    f, s = wrdata.read(spectrum, "frequency")
    if len(f) < 3:
        raise ToolError(f"{spectrum}: {len(f)} points, too few for a spectrum")
    if f[0] <= 0:
        raise ToolError(f"{spectrum}: frequency {f[0]:g} Hz <= 0")
    if np.any(s < 0):
        raise ToolError(f"{spectrum}: negative noise density")
    s2 = s * s

    if fmin is not None and band_low is not None:
        raise ToolError("give --fmin or --band-low, not both")
    lo = f[0] if fmin is None else fmin
    if band_low is not None:
        lo = band_low
    hi = f[-1] if fmax is None else fmax
    if not (0 < lo < hi):
        raise ToolError(f"integration range {lo:g} to {hi:g} Hz is empty")
    tol = 1e-9
    if f[-1] < hi * (1 - tol):
        raise ToolError(f"truncated: the spectrum stops at {f[-1]:g} Hz, below --fmax {hi:g} Hz")
    if f[0] > lo * (1 + tol):
        raise ToolError(f"truncated: the spectrum starts at {f[0]:g} Hz, above --fmin {lo:g} Hz")

    # Cut the data to [lo, hi], interpolating the end points.
    inside = (f > lo) & (f < hi)
    fr = np.concatenate(([lo], f[inside], [hi]))
    sr = np.concatenate(([loglog_at(f, s2, lo)], s2[inside], [loglog_at(f, s2, hi)]))
    ms = float(np.sum(segment_integrals(fr, sr)))
    if not ms > 0:
        raise ToolError("the noise integral is zero")

    k_top = end_slope(fr, sr, top=True)
    k_bot = end_slope(fr, sr, top=False)
    tail = sr[-1] * fr[-1] / (-k_top - 1) if k_top < -1 else math.inf
    head = sr[0] * fr[0] / (k_bot + 1) if k_bot > -1 else math.inf
    if tail > END_FRACTION * ms:
        raise ToolError(f"truncated: the density has not fallen at the top end ({fr[-1]:g} Hz, "
                        f"density squared ~ f^{k_top:.2f}; the tail beyond would be "
                        f"{tail / ms:.2g} of the integral)")
    if band_low is None and head > END_FRACTION * ms:
        raise ToolError(f"truncated: the density has not fallen at the bottom end ({fr[0]:g} Hz, "
                        f"density squared ~ f^{k_bot:.2f}; the part below would be "
                        f"{head / ms:.2g} of the integral)")

    return ms


def run():
    ap = argparse.ArgumentParser(prog="enc.py", description=__doc__,
                                 epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("spectrum", help="wrdata file: frequency (Hz), noise density (V/rtHz)")
    ap.add_argument("--gain-mv-fc", type=float, required=True, metavar="G",
                    help="small-charge gain of the channel in mV/fC (> 0)")
    ap.add_argument("--fmin", type=float, help="lower integration limit (Hz); the data must reach it")
    ap.add_argument("--band-low", type=float,
                    help="declared lower band edge (Hz), in place of --fmin: integrated from "
                         "there, no bottom-end check (see below)")
    ap.add_argument("--fmax", type=float, help="upper integration limit (Hz); the data must reach it")
    ap.add_argument("--name", default="enc_fc",
                    help="name of the printed figure (default enc_fc), for a second band of "
                         "the same spectrum")
    args = ap.parse_args()
    if not re.fullmatch(r"[A-Za-z_]\w*", args.name):
        raise ToolError(f"--name {args.name!r} is not a figure name")
    if not (args.gain_mv_fc > 0 and math.isfinite(args.gain_mv_fc)):
        raise ToolError("--gain-mv-fc must be a positive number")

    ms = mean_square(args.spectrum, args.fmin, args.band_low, args.fmax)
    enc = math.sqrt(ms) * 1e3 / args.gain_mv_fc       # V -> mV, / (mV/fC) -> fC
    return [(args.name, enc)]


if __name__ == "__main__":
    sys.exit(wrdata.main_wrap(run))
