#!/usr/bin/env python3
"""rate: baseline shift under rate on the real-number model, at one corner (specification,
Definitions: Baseline shift under rate; stretch row rate_baseline; design review DR8).

A command bench, run by signoff once a corner from the project's root with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_VDD. In SIGNOFF_DIR:
  1. the model's parameters fitted from this corner's transistors (benches/model_fit.py, deck
     fit.sp: the fitting charges 10 and 700 fC, and the leak run at 50 and 85 nA, which gives
     the model's response to the mean input current) -> model_params.txt;
  2. full scale on the model: A(1 pC), tb_pulse, noise off;
  3. tb_rate (Verilator): Poisson arrivals of 100 fC at 350 kHz mean from a fixed seed, the
     detector's 50 nA beneath them, the model's noise on; a second copy of the model with the
     same noise and no events gives the output with no events.

Length: N_EVENTS arrivals after T_SETTLE_US (20 tau_f, so the CSA's level has reached its
mean under rate). The standard error of the quiet-gap mean, from BATCHES batch means, must be
at most SE_MAX_PCT of full scale (a fiftieth of the row's 0.5 % limit), else the bench fails
and asks for more events: 20 000 events (57 ms) gave a standard error near 0.001 % FS at tt.

Prints `name = number`:
  baseline_shift_pct  mean output in the quiet gaps (no event in the preceding 2 us) against
                      the output with no events, in % of full scale, its magnitude (row
                      rate_baseline); baseline_shift_signed_pct with its sign
  pileup_pct          mean level that arriving events see against the output with no
                      events, % FS (reported beside it, design review DR8)
  mean_shift_pct      the time average of the output against it, % FS (PASTA: the pile-up's
                      expectation)
  baseline_shift_se_pct, pileup_se_pct  standard errors of those means (batch means), % FS
  quiet_fraction, events, fs_mv, dc_shift_mv_na (the transistors' output shift per nA of mean
  input current, from the leak run)
Exits 1 with a message and no figure on any failure.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit as mf          # noqa: E402

RATE_HZ = 350e3
Q_FC = 100
N_EVENTS = 20000
T_SETTLE_US = 100
QUIET_US = 2
SEED = 7
BATCHES = 20
SE_MAX_PCT = 0.01


def main():
    rundir = mf.env("SIGNOFF_DIR")
    corner = mf.env("SIGNOFF_CORNER")
    vdd = float(mf.env("SIGNOFF_VDD"))
    runs = mf.run_transistors(rundir, mf.FIT_Q_FC)
    par = mf.fit(runs, corner, vdd)
    params = os.path.join(rundir, "model_params.txt")
    mf.write_params(params, par, corner, "the rate bench's run")
    exe = mf.build_model(rundir, "tb_pulse")
    tm, vm = mf.model_pulse(rundir, exe, params, 1000, "fs")
    _, fs, _ = mf.pulse_figures(tm, vm)
    if not fs > 0:
        raise mf.BenchError("the model's 1 pC pulse has no positive amplitude")
    exe = mf.build_model(rundir, "tb_rate")
    text = mf.run_model(rundir, exe, [
        f"+oshin_params={params}", "+oshin_noise=1", f"+rate_hz={RATE_HZ:g}",
        f"+q_fc={Q_FC:g}", f"+n_events={N_EVENTS}", f"+t_settle_us={T_SETTLE_US:g}",
        f"+quiet_us={QUIET_US:g}", f"+seed={SEED}", f"+batches={BATCHES}",
        f"+i_leak_na={mf.I_LEAK * 1e9:g}"], "rate.log")
    v = {}
    for line in text.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            v[m.group(1)] = float(m.group(2))
    need = ("quiet_mean_v", "quiet_se_v", "quiet_fraction", "pileup_mean_v", "pileup_se_v",
            "all_mean_v", "events")
    for n in need:
        if n not in v:
            raise mf.BenchError(f"tb_rate printed no {n}; see rate.log")
    if int(v["events"]) != N_EVENTS:
        raise mf.BenchError(f"tb_rate counted {v['events']:g} events, expected {N_EVENTS}")
    pct = lambda x: x / fs * 100.0  # noqa: E731
    se = pct(v["quiet_se_v"])
    if not se <= SE_MAX_PCT:
        raise mf.BenchError(f"standard error of the quiet-gap mean {se:.4g} % FS exceeds "
                            f"{SE_MAX_PCT} % FS: more events needed")
    out = [
        ("baseline_shift_pct", abs(pct(v["quiet_mean_v"]))),
        ("baseline_shift_signed_pct", pct(v["quiet_mean_v"])),
        ("pileup_pct", pct(v["pileup_mean_v"])),
        ("mean_shift_pct", pct(v["all_mean_v"])),
        ("baseline_shift_se_pct", se),
        ("pileup_se_pct", pct(v["pileup_se_v"])),
        ("quiet_fraction", v["quiet_fraction"]),
        ("events", v["events"]),
        ("fs_mv", fs * 1e3),
        ("dc_shift_mv_na", par["_k_dc"] * 1e-6),
        ("eps_pct", par["eps"] * 100.0),
    ]
    for name, val in out:
        print(f"{name} = {val:.6g}")


if __name__ == "__main__":
    try:
        main()
    except mf.BenchError as exc:
        print(f"rate: error: {exc}", file=sys.stderr)
        sys.exit(1)
