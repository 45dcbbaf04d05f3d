#!/usr/bin/env python3
"""enc_cdet: the ENC against detector capacitance from the enc_cdet bench's run folder.

    python3 benches/enc_cdet.py RUN_DIR        (the bench's post; RUN_DIR = $SIGNOFF_DIR)

Reads what benches/enc_cdet.spice wrote into RUN_DIR: cdet_list.txt (the detector
capacitances in pF, in the order run), and for each of them pulse_c<C>.txt (the 10 fC pulse:
time from 1 us, differential output; the charge at 2 us) and onoise_c<C>.txt (the differential
output noise density). For each point, in the list's order:

  gain    the 10 fC pulse's peak over its baseline / 10 fC, with tools/tpeak.py's checks (the
          waveform reaches 4 us, its maximum is not at its end, its tail is back within 10 %
          of the peak): mV/fC
  ENC     the spectrum's mean square from 1 Hz to 1 GHz with tools/enc.py's checks (the
          noise bench's band and integral) over that gain: fC rms, and in electrons
          (1 fC = 6241.5 e-)
  ratio   ENC over the prototype's measured line at -20 C, 2486 e- + 6.5 e-/pF x Cdet
          ("Development of a charge-sensitive preamplifier for the readout of avalanche
          photodiodes", chapter 8, section 8.3.3, equation 8.6)

The sweep stops at the first point whose files are missing or fail a check: the script names
that point and exits 1, printing no figure and writing nothing (the deck itself ends the sweep
at a transient that stops early, so the later points have no files). Only when every point of
the list has been read does it write RUN_DIR/enc_cdet.csv (one line a point; the datasheet's
curve, doc/datasheet.py) and print:

  enc_max_fc        the largest ENC over the list (row enc_cdet)
  proto_ratio_max   the largest ratio to the prototype's line (stretch row enc_cdet_prototype)
  enc_280_fc        the ENC at 280 pF, when the list holds it (beside the noise bench's row)
"""
import argparse
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
import enc  # noqa: E402  the ENC integral with its checks
import wrdata  # noqa: E402
from wrdata import ToolError  # noqa: E402

E_PER_FC = 6241.509        # electrons in 1 fC (1e-15 C / 1.602176634e-19 C)
PROTO_E0 = 2486.0          # the prototype at -20 C: e- at no detector ...
PROTO_SLOPE = 6.5          # ... and e- per pF of detector capacitance
Q_FC = 10.0                # the deck's charge
T0, TSTOP = 2e-6, 4e-6     # the charge's start and the transient's end
BAND_LOW, FMAX = 1.0, 1e9  # the noise bench's band (specification, Definitions: ENC)
NUMBER = re.compile(r"^[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$")


def proto_e(cdet_pf):
    return PROTO_E0 + PROTO_SLOPE * cdet_pf


def read_list(run_dir):
    p = os.path.join(run_dir, "cdet_list.txt")
    try:
        raw = open(p, encoding="ascii").read()
    except (OSError, UnicodeDecodeError) as e:
        raise ToolError(f"{p}: {e}")
    if not raw.endswith("\n"):
        raise ToolError(f"{p}: cut off (no end of line)")
    toks = raw.strip().strip('"').replace("(", " ").replace(")", " ").split()
    if not toks:
        raise ToolError(f"{p}: no detector capacitance listed")
    for t in toks:
        if not NUMBER.match(t) or not math.isfinite(float(t)) or float(t) <= 0:
            raise ToolError(f"{p}: {t!r} is not a positive capacitance in pF")
    if len(set(toks)) != len(toks):
        raise ToolError(f"{p}: a capacitance is listed twice")
    return toks


def gain(run_dir, tok):
    """The 10 fC pulse's gain (mV/fC) at one capacitance, or ToolError naming it."""
    wave = os.path.join(run_dir, f"pulse_c{tok}.txt")
    try:
        if not os.path.isfile(wave):
            raise ToolError(f"{wave} is missing (the sweep ended before this point)")
        pulse = argparse.Namespace(wave=wave, t0=T0, tstop=TSTOP, tail_pct=10.0)
        _, _, base, _, _, vp = wrdata.read_pulse(pulse)
    except ToolError as e:
        raise ToolError(f"the sweep stops at Cdet = {tok} pF: {e}")
    return (vp - base) * 1e3 / Q_FC


def enc_fc(run_dir, tok, gain_mv_fc):
    """The ENC (fC rms) at one capacitance over its gain, or ToolError naming it."""
    spec = os.path.join(run_dir, f"onoise_c{tok}.txt")
    try:
        if not os.path.isfile(spec):
            raise ToolError(f"{spec} is missing (no .noise was run at this point)")
        ms = enc.mean_square(spec, band_low=BAND_LOW, fmax=FMAX)
    except ToolError as e:
        raise ToolError(f"the sweep stops at Cdet = {tok} pF: {e}")
    return math.sqrt(ms) * 1e3 / gain_mv_fc


def run():
    ap = argparse.ArgumentParser(prog="enc_cdet.py", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("run_dir", help="the enc_cdet bench's run folder ($SIGNOFF_DIR)")
    args = ap.parse_args()
    toks = read_list(args.run_dir)
    # every input read and checked before anything is written: the pulses first (the deck
    # runs every transient before any .noise, so a missing pulse is where the sweep ended)
    gains = [gain(args.run_dir, t) for t in toks]
    points = [(float(t), g, enc_fc(args.run_dir, t, g)) for t, g in zip(toks, gains)]
    lines = ["cdet_pf,gain_mv_fc,enc_fc,enc_e,proto_e,ratio"]
    for cdet, g, q in points:
        e = q * E_PER_FC
        lines.append(f"{cdet:g},{g:.6g},{q:.6g},{e:.6g},{proto_e(cdet):.6g},"
                     f"{e / proto_e(cdet):.6g}")
    with open(os.path.join(args.run_dir, "enc_cdet.csv"), "w") as f:
        f.write("\n".join(lines) + "\n")
    figs = [("enc_max_fc", max(p[2] for p in points)),
            ("proto_ratio_max", max(p[2] * E_PER_FC / proto_e(p[0]) for p in points))]
    at280 = [p for p in points if p[0] == 280]
    if at280:
        figs.append(("enc_280_fc", at280[0][2]))
    return figs


if __name__ == "__main__":
    sys.exit(wrdata.main_wrap(run))
