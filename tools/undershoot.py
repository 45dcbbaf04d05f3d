#!/usr/bin/env python3
"""Undershoot extractor: the deepest excursion below the baseline after a pulse's peak.

  undershoot.py WAVE --t0 T0 --tstop TSTOP [--tail-pct P]

WAVE is ngspice wrdata text: time (s), differential output (V); with several vectors the
first value column is used. The baseline is the mean of the samples before T0. Prints
`pct = N`: (baseline - lowest sample after the maximum) in % of the peak amplitude (maximum
minus baseline), 0 when the tail never goes below the baseline.
"""
import argparse
import sys

import wrdata


def run():
    ap = argparse.ArgumentParser(prog="undershoot.py", description=__doc__,
                                 epilog=wrdata.PULSE_RULES,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    wrdata.add_pulse_args(ap, tail_pct=0.1)
    args = ap.parse_args()
    _, v, base, ip, _, vp = wrdata.read_pulse(args)
    depth = max(0.0, base - float(v[ip:].min()))
    return [("pct", 100.0 * depth / (vp - base))]


if __name__ == "__main__":
    sys.exit(wrdata.main_wrap(run))
