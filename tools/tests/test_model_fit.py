"""Tests of the model bench's helpers (benches/model_fit.py) and of the SystemVerilog model
against them.

  pulse_figures   a CR-RC^3 pulse v(x) = x^3 e^-x / 3! (x = t / tau) sampled on a 1 ns grid:
                  peak at x = 3, value 27 e^-3 / 6, on any baseline
  simulate        the model's DC transfer: a mean current I moves the output by
                  gain tau_d I / C1 (the relation the fit draws `gain` from)
  levenberg_marquardt  recovers the parameters of a known exponential
  fit             recovers the parameters of pulses that the model's own equations made
  the SV model    model/oshin_channel.sv with model/tb_pulse.sv in Icarus gives the Python
                  equations' waveform; in Verilator the same waveform as in Icarus, noise on
"""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_fit as mf          # noqa: E402

PAR = {
    "c1": 8e-12, "r_t1": 6e5, "i_leak0": 50e-9, "eps": 0.01, "tau_d": 76e-9, "tau_1": 78e-9,
    "tau_2": 80e-9, "tau_3": 80e-9, "tau_a": 10e-9, "gain": 36.0, "k2": 0.002, "vd0": 1e-3,
    "vcm": 1.9, "out_min": 0.0, "out_max": 3.3, "t_ready": 0.5e-6, "enc": 0.72e-15,
    "noise_seed": 1.0,
}


def crrc3(t, tau, t0):
    x = np.clip((t - t0) / tau, 0, None)
    return x ** 3 * np.exp(-x) / 6.0


def test_pulse_figures_crrc3():
    tau, t0 = 80e-9, 2e-6
    t = np.arange(1, 5001) * 1e-9
    v = 0.25 + 0.5 * crrc3(t, tau, t0)
    base, amp, tp = mf.pulse_figures(t, v, t_q=t0)
    assert base == pytest.approx(0.25, abs=1e-15)
    assert amp == pytest.approx(0.5 * 27 * math.exp(-3) / 6, rel=1e-6)
    assert tp == pytest.approx(3 * tau, abs=0.02e-9)


def test_pulse_figures_refuses_no_baseline():
    t = np.arange(1, 5001) * 1e-9
    with pytest.raises(mf.BenchError):
        mf.pulse_figures(t, crrc3(t, 80e-9, 0.0), t_q=0.0)


def test_pulse_window_refuses_a_pulse_that_does_not_fall():
    t = np.arange(1, 5001) * 1e-9
    v = np.where(t > 2e-6, 1.0 - np.exp(-(t - 2e-6) / 1e-6), 0.0)
    with pytest.raises(mf.BenchError):
        mf.pulse_window(t, v, 0.0, float(v.max()))


def test_simulate_dc_transfer():
    par = dict(PAR, k2=0.0)
    i_mean = 35e-9
    tau_f = par["r_t1"] * par["c1"]
    t, vd = mf.simulate(par, 0.0, t_stop=30 * tau_f, t_rst=0.0,
                        i_leak=par["i_leak0"] + i_mean)
    expect = par["vd0"] + par["gain"] * par["tau_d"] * i_mean / par["c1"]
    assert vd[-1] == pytest.approx(expect, rel=1e-6)


def test_levenberg_marquardt_exponential():
    t = np.linspace(0, 5, 200)
    y = 2.0 * np.exp(-t / 1.3) + 0.1

    def resid(x):
        return x[0] * np.exp(-t / x[1]) + x[2] - y
    x, rms = mf.levenberg_marquardt(resid, [1.0, 0.5, 0.0], [0, 0.01, -1], [10, 10, 1])
    assert x == pytest.approx([2.0, 1.3, 0.1], rel=1e-5)
    assert rms < 1e-8


def test_fit_recovers_the_models_own_pulses():
    true = dict(PAR)
    level = 2.6                      # the CSA's output level at 50 nA
    pulses = {}
    for q in mf.FIT_Q_FC:
        t, vd, x = mf.simulate(true, q, with_csa=True)
        pulses[q] = (t, vd, level + x)
    tau_f = true["r_t1"] * true["c1"]
    k_dc = true["gain"] * true["tau_d"] / true["c1"]
    leak = {"l_vc1": level, "l_vc2": level - true["r_t1"] * mf.I_MEAN,
            "l_vd1": true["vd0"], "l_vd2": true["vd0"] + k_dc * mf.I_MEAN,
            "l_cm1": true["vcm"]}
    par = mf.fit({"pulses": pulses, "leak": leak, "enc_fc": 0.72,
                  "t_ready": true["t_ready"]}, "tt", 3.3)
    assert par["c1"] == pytest.approx(true["c1"], rel=2e-3, abs=0)
    assert par["r_t1"] * par["c1"] == pytest.approx(tau_f, rel=2e-3, abs=0)
    assert par["eps"] == pytest.approx(true["eps"], abs=2e-3)
    assert par["k2"] == pytest.approx(true["k2"], abs=2e-4)
    assert par["_fit_rms"] < 1e-4
    assert par["t_ready"] == true["t_ready"]      # the start-up run's figure, taken as it is
    for q in (2, 100, 1000):
        _, amp_t, tp_t = mf.pulse_figures(*mf.simulate(true, q))
        _, amp_f, tp_f = mf.pulse_figures(*mf.simulate(par, q))
        assert amp_f == pytest.approx(amp_t, rel=1e-3)
        assert tp_f == pytest.approx(tp_t, abs=0.2e-9)


def write_params(path, par):
    with open(path, "w") as fh:
        fh.write("# test parameters\n")
        for n in mf.PARAM_NAMES:
            fh.write(f"{n} {par[n]:.17g}\n")


ARGS = ["+q_fc=100", "+t_q_ns=2000", "+t_stop_ns=5000", "+t_rst_ns=200", "+i_leak_na=50"]
SV = [str(ROOT / "model" / "oshin_channel.sv"), str(ROOT / "model" / "tb_pulse.sv")]


def run_icarus(tmp_path, extra):
    subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", *SV], cwd=tmp_path, check=True)
    subprocess.run(["vvp", "-n", "tb.vvp", "+oshin_params=p.txt", *ARGS, *extra,
                    "+wave=icarus.txt"], cwd=tmp_path, check=True, capture_output=True)
    return np.loadtxt(tmp_path / "icarus.txt")


def test_sv_model_equals_the_equations(tmp_path):
    write_params(tmp_path / "p.txt", PAR)
    data = run_icarus(tmp_path, ["+oshin_noise=0"])
    t, vd = mf.simulate(PAR, 100)
    assert np.allclose(data[:, 0], t, rtol=0, atol=1e-15)
    assert np.max(np.abs(data[:, 1] - vd)) < 1e-12


def test_sv_model_refuses_a_missing_parameter(tmp_path):
    par = dict(PAR)
    write_params(tmp_path / "p.txt", par)
    lines = (tmp_path / "p.txt").read_text().splitlines()
    (tmp_path / "p.txt").write_text("\n".join(l for l in lines if not l.startswith("eps"))
                                    + "\n")
    subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", *SV], cwd=tmp_path, check=True)
    res = subprocess.run(["vvp", "-n", "tb.vvp", "+oshin_params=p.txt", *ARGS,
                          "+wave=w.txt"], cwd=tmp_path, capture_output=True, text=True)
    assert "17 of the 18 parameters" in res.stdout + res.stderr
    assert not (tmp_path / "w.txt").exists() or (tmp_path / "w.txt").stat().st_size == 0


def test_verilator_equals_icarus_with_noise(tmp_path):
    write_params(tmp_path / "p.txt", PAR)
    ic = run_icarus(tmp_path, ["+oshin_noise=1"])
    obj = tmp_path / "obj"
    subprocess.run(["verilator", "--binary", "--timing", "-Wno-ZERODLY", "-Wno-fatal",
                    "--Mdir", str(obj), "--top-module", "tb_pulse", "-o", "tb", *SV],
                   cwd=tmp_path, check=True, capture_output=True)
    subprocess.run([str(obj / "tb"), "+oshin_params=p.txt", *ARGS, "+oshin_noise=1",
                    "+wave=verilator.txt"], cwd=tmp_path, check=True, capture_output=True)
    ve = np.loadtxt(tmp_path / "verilator.txt")
    assert np.array_equal(ic, ve)
    # the noise is there: the output before the charge is not flat
    pre = ic[(ic[:, 0] > 1.0e-6) & (ic[:, 0] < 2.0e-6), 1]
    assert np.std(pre) > 1e-5


def test_sv_model_wakes_with_the_sequencer(tmp_path):
    """model/tb_wake.sv: the model from standby, woken by rtl/oshin_seq.sv at 10 MHz."""
    write_params(tmp_path / "p.txt", PAR)
    subprocess.run(["iverilog", "-g2012", "-o", "w.vvp", str(ROOT / "model" / "oshin_channel.sv"),
                    str(ROOT / "rtl" / "oshin_cg.sv"), str(ROOT / "rtl" / "oshin_seq.sv"),
                    str(ROOT / "model" / "tb_wake.sv")],
                   cwd=tmp_path, check=True)
    res = subprocess.run(["vvp", "-n", "w.vvp", "+oshin_params=p.txt", "+oshin_noise=0"],
                         cwd=tmp_path, check=True, capture_output=True, text=True)
    v = {}
    for line in res.stdout.splitlines():
        if " = " in line:
            k, val = line.split(" = ")
            v[k.strip()] = float(val)
    assert v["standby_out_v"] == 0.0
    # pwr_en at the second clock edge after en (0.15 us), ready t_ready later
    assert v["ready_us"] == pytest.approx(0.15 + PAR["t_ready"] * 1e6, abs=0.002)
    # the releases N_RST = 40 and N_CLAMP = 60 clocks after the synchronised ready
    assert v["rst_release_us"] == pytest.approx(v["ready_us"] + 4.15, abs=0.11)
    assert v["clamp_release_us"] == pytest.approx(v["rst_release_us"] + 2.0, abs=0.002)
    assert v["baseline_pct"] < 1.0 and abs(v["gain_pct"]) < 1.0


def test_sv_model_refuses_a_parameter_given_twice(tmp_path):
    write_params(tmp_path / "p.txt", PAR)
    with open(tmp_path / "p.txt", "a") as fh:
        fh.write("gain 10\n")
    subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", *SV], cwd=tmp_path, check=True)
    res = subprocess.run(["vvp", "-n", "tb.vvp", "+oshin_params=p.txt", *ARGS,
                          "+wave=w.txt"], cwd=tmp_path, capture_output=True, text=True)
    assert "gain given twice" in res.stdout + res.stderr
