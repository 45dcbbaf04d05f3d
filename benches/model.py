#!/usr/bin/env python3
"""model: the real-number model (model/oshin_channel.sv) against the transistors, at one
corner (specification, Definitions: Model check; row model_peak).

A command bench, run by signoff once a corner from the project's root with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_VDD. In SIGNOFF_DIR:
  1. one ngspice run (benches/model_fit.py, deck fit.sp): transistor pulses at the fitting
     charges (10 and 700 fC) and at the test charges (2, 5, 20, 50, 100, 200, 500, 1000 fC:
     2 fC to 1 pC, none a fitting charge), and the leak run (50 nA, then 85 nA);
  2. the fit from the fitting charges and the leak run alone -> model_params.txt (the model's
     parameter file for this corner);
  3. the model built with Verilator (tb_pulse) and run with its noise off on each test charge,
     with the transistor bench's stimulus (reset released at 0.2 us, charge at 2 us);
  4. each test pulse of the model against the transistor's: A = maximum after the charge's
     start - baseline (mean of the last 100 ns before it), the specification's peak amplitude.

Prints `name = number`:
  peak_err_pct    largest |A_model/A_transistor - 1| over the test charges, % (row model_peak)
  tpeak_diff_ns   largest |peaking time of the model - of the transistors| over the test
                  charges, ns (charge start to maximum; parabola through the three highest
                  samples)
  shape_rms_pct   largest over the test charges of the rms difference of the two pulses (each
                  against its baseline) from the charge's start to where the transistor pulse
                  has fallen below 1 % of its peak, in % of the transistor's peak
and beside them the fitted parameters (c1_pf, r_t1_kohm, tau_f_us, eps_pct, tau_d_ns, tau_1_ns,
tau_2_ns, tau_a_ns, gain, k2_per_v, dc_shift_mv_na) and fit_rms_pct (rms residual of the fit,
% of peak). Writes model_compare.md (one line a charge) into SIGNOFF_DIR.
Exits 1 with a message and no figure on any failure (model_fit.BenchError).
"""
import os
import shutil
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit as mf          # noqa: E402

TEST_Q_FC = (2, 5, 20, 50, 100, 200, 500, 1000)


def compare(runs, par, rundir, exe, params):
    rows = []
    for q in mf.FIT_Q_FC + TEST_Q_FC:
        t, vd, _ = runs["pulses"][q]
        bt, at, tpt = mf.pulse_figures(t, vd)
        tm, vm = mf.model_pulse(rundir, exe, params, q, f"{q}fc")
        bm, am, tpm = mf.pulse_figures(tm, vm)
        w0, w1 = mf.pulse_window(t, vd, bt, at)
        sel = (tm >= w0) & (tm <= w1)
        vi = np.interp(tm[sel], t, vd)
        rms = float(np.sqrt(np.mean(((vm[sel] - bm) - (vi - bt)) ** 2))) / at * 100.0
        rows.append({"q": q, "fit": q in mf.FIT_Q_FC, "a_t": at, "a_m": am,
                     "err": (am / at - 1.0) * 100.0, "tp_t": tpt * 1e9, "tp_m": tpm * 1e9,
                     "dtp": (tpm - tpt) * 1e9, "rms": rms, "win": (w1 - w0) * 1e9})
    return rows


def main():
    rundir = mf.env("SIGNOFF_DIR")
    corner = mf.env("SIGNOFF_CORNER")
    vdd = float(mf.env("SIGNOFF_VDD"))
    if set(TEST_Q_FC) & set(mf.FIT_Q_FC):
        raise mf.BenchError("a test charge is a fitting charge")
    runs = mf.run_transistors(rundir, mf.FIT_Q_FC + TEST_Q_FC)
    fitted = {q: runs["pulses"][q] for q in mf.FIT_Q_FC}
    par = mf.fit({"pulses": fitted, "leak": runs["leak"], "enc_fc": runs["enc_fc"],
                  "t_ready": runs["t_ready"]}, corner, vdd)
    params = os.path.join(rundir, "model_params.txt")
    mf.write_params(params, par, corner, "the model bench's run, `signoff sim "
                    f"signoff/oshin.toml model --corner {corner}`; model/params/ keeps a copy")
    exe = mf.build_model(rundir, "tb_pulse")
    rows = compare(runs, par, rundir, exe, params)
    test = [r for r in rows if not r["fit"]]
    with open(os.path.join(rundir, "model_compare.md"), "w") as fh:
        fh.write(f"model against transistors at {corner} (benches/model.py)\n\n")
        fh.write("| charge (fC) | use | A transistor (mV) | A model (mV) | error (%) | "
                 "tpeak transistor (ns) | tpeak model (ns) | difference (ns) | "
                 "shape rms (% of peak) | window (ns) |\n")
        fh.write("|---|---|---|---|---|---|---|---|---|---|\n")
        for r in rows:
            fh.write(f"| {r['q']} | {'fit' if r['fit'] else 'test'} | {r['a_t'] * 1e3:.4f} | "
                     f"{r['a_m'] * 1e3:.4f} | {r['err']:+.3f} | {r['tp_t']:.2f} | "
                     f"{r['tp_m']:.2f} | {r['dtp']:+.2f} | {r['rms']:.3f} | {r['win']:.0f} |\n")
    shutil.copy(params, os.path.join(rundir, f"model_params_{corner}.txt"))
    tau_f = par["r_t1"] * par["c1"]
    out = [
        ("peak_err_pct", max(abs(r["err"]) for r in test)),
        ("tpeak_diff_ns", max(abs(r["dtp"]) for r in test)),
        ("shape_rms_pct", max(r["rms"] for r in test)),
        ("fit_rms_pct", par["_fit_rms"] * 100.0),
        ("c1_pf", par["c1"] * 1e12),
        ("r_t1_kohm", par["r_t1"] * 1e-3),
        ("tau_f_us", tau_f * 1e6),
        ("eps_pct", par["eps"] * 100.0),
        ("tau_d_ns", par["tau_d"] * 1e9),
        ("tau_1_ns", par["tau_1"] * 1e9),
        ("tau_2_ns", par["tau_2"] * 1e9),
        ("tau_a_ns", par["tau_a"] * 1e9),
        ("gain", par["gain"]),
        ("k2_per_v", par["k2"]),
        ("dc_shift_mv_na", par["_k_dc"] * 1e-6),
    ]
    for name, val in out:
        print(f"{name} = {val:.6g}")


if __name__ == "__main__":
    try:
        main()
    except mf.BenchError as exc:
        print(f"model: error: {exc}", file=sys.stderr)
        sys.exit(1)
