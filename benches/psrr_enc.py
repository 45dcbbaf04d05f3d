#!/usr/bin/env python3
"""psrr_enc: the ENC that white noise on vdda adds, from the psrr bench's density file.

  psrr_enc.py DENSITY --gain-mv-fc G --band-low F1 --fmax F2 --check-from F3

DENSITY is ngspice wrdata text: frequency (Hz), output density (V/rtHz) = the supply noise
density times |H(f)|, H the vdda-to-differential-output transfer from .ac. The mean square is
integrated from F1 (the specification's lower band edge) to F2 with the ENC integrator's
power-law segments (tools/enc.py), and divided by the small-charge gain G (mV/fC); prints
`enc_fc = N` (fC rms).

Why not tools/enc.py itself: its top-end check extrapolates the last octave's slope to
infinity, and this transfer keeps a feed-through residue above 1 GHz that falls only as
about f^-0.4 in the models (8e-6 V/V at 1 GHz, 5e-7 at 100 GHz, against 2.9 V/V at 1 MHz),
so that extrapolation never converges although the residue carries a negligible share. Here
the bench's data reach F2 = 100 GHz, far beyond any supply-noise band, and the check is made on
the data: the part from F3 (1 GHz) to F2 must stay under 1e-3 of the total, else no figure.

Exits 1 with a message and no figure on any defect of the file (tools/wrdata.py's rules),
data that do not reach F1 or F2, a zero integral or a failed check.
"""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import wrdata  # noqa: E402
from wrdata import ToolError  # noqa: E402
from enc import segment_integrals, loglog_at  # noqa: E402

CHECK_FRACTION = 1e-3


def run():
    ap = argparse.ArgumentParser(prog="psrr_enc.py", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("density")
    ap.add_argument("--gain-mv-fc", type=float, required=True)
    ap.add_argument("--band-low", type=float, required=True)
    ap.add_argument("--fmax", type=float, required=True)
    ap.add_argument("--check-from", type=float, required=True)
    a = ap.parse_args()
    if not (a.gain_mv_fc > 0 and math.isfinite(a.gain_mv_fc)):
        raise ToolError("--gain-mv-fc must be a positive number")
    if not (0 < a.band_low < a.check_from < a.fmax):
        raise ToolError("need 0 < --band-low < --check-from < --fmax")
    f, s = wrdata.read(a.density, "frequency")
    if len(f) < 3 or f[0] <= 0 or np.any(s < 0):
        raise ToolError(f"{a.density}: too few points, a frequency <= 0 or a negative density")
    tol = 1e-9
    if f[0] > a.band_low * (1 + tol) or f[-1] < a.fmax * (1 - tol):
        raise ToolError(f"truncated: the data span {f[0]:g} to {f[-1]:g} Hz, not "
                        f"{a.band_low:g} to {a.fmax:g} Hz")
    s2 = s * s

    def integral(lo, hi):
        inside = (f > lo) & (f < hi)
        fr = np.concatenate(([lo], f[inside], [hi]))
        sr = np.concatenate(([loglog_at(f, s2, lo)], s2[inside], [loglog_at(f, s2, hi)]))
        return float(np.sum(segment_integrals(fr, sr)))

    ms = integral(a.band_low, a.fmax)
    if not ms > 0:
        raise ToolError("the integral is zero")
    top = integral(a.check_from, a.fmax)
    if top > CHECK_FRACTION * ms:
        raise ToolError(f"the part above {a.check_from:g} Hz is {top / ms:.2g} of the integral "
                        f"(limit {CHECK_FRACTION:g}): the band is not closed")
    print(f"psrr_enc: {a.check_from:g} to {a.fmax:g} Hz carries {top / ms:.2g} of the mean square")
    return [("enc_fc", math.sqrt(ms) * 1e3 / a.gain_mv_fc)]


if __name__ == "__main__":
    sys.exit(wrdata.main_wrap(run))
