#!/usr/bin/env python3
"""Peaking-time extractor: time and amplitude of a pulse's maximum.

  tpeak.py WAVE --t0 T0 --tstop TSTOP [--tail-pct P]

WAVE is ngspice wrdata text: time (s), differential output (V); with several vectors the
first value column is used. The baseline is the mean of the samples before T0 (the start of
the charge pulse). The maximum is refined by a parabola through the three highest samples.
Prints `tpeak_ns = N` (time of the maximum minus T0) and `peak_mv = N` (maximum minus baseline).
"""
import argparse
import sys

import wrdata


def run():
    ap = argparse.ArgumentParser(prog="tpeak.py", description=__doc__, epilog=wrdata.PULSE_RULES,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    wrdata.add_pulse_args(ap, tail_pct=10.0)
    args = ap.parse_args()
    _, _, base, _, tp, vp = wrdata.read_pulse(args)
    return [("tpeak_ns", (tp - args.t0) * 1e9), ("peak_mv", (vp - base) * 1e3)]


if __name__ == "__main__":
    sys.exit(wrdata.main_wrap(run))
