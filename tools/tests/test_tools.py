"""Tests of the product tools (enc.py, tpeak.py, undershoot.py) against closed forms, and of
the INL fit (benches/inl_fit.py) against a hand fit and sets it must refuse.

Inputs are written to pytest's tmp_path as ngspice wrdata text; each tool runs as a script.

Closed forms (x = t / tau, or x = 2 pi f tau):
  CR-RC^n pulse     v(x) = x^n e^-x / n!: maximum at x = n, value n^n e^-n / n!
  its derivative    w(x) = x^(n-1) e^-x (n - x): extrema at x = n -+ sqrt(n), so the
                    undershoot is ((n + sqrt n) / (n - sqrt n))^(n-1) e^(-2 sqrt n) of the peak
  CR-RC^n response  |H|^2 = x^2 / (1 + x^2)^(n+1)
    white density e:  integral of e^2 |H|^2 df = e^2 B(3/2, n - 1/2) / (4 pi tau)
    1/f density K/f:  integral of (K/f) |H|^2 df = K / (2 n)
"""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parent.parent


def run_tool(tool, *args):
    p = subprocess.run([sys.executable, str(TOOLS / tool), *map(str, args)],
                       capture_output=True, text=True, timeout=60)
    return p.returncode, p.stdout, p.stderr


def figures(out):
    vals = {}
    for line in out.splitlines():
        name, eq, num = line.partition(" = ")
        assert eq, f"unexpected output line {line!r}"
        vals[name] = float(num)
    return vals


def write_wrdata(path, x, *ys):
    """ngspice wrdata layout: the scale repeated before each value column."""
    with open(path, "w") as fh:
        for i in range(len(x)):
            fh.write("".join(f" {x[i]:.15e}  {y[i]:.15e} " for y in ys).rstrip() + "\n")
    return path


def assert_fails(code, out, err):
    assert code != 0
    assert "=" not in out, f"a figure was printed: {out!r}"
    assert err.strip(), "no message on stderr"


# ---- pulses ---------------------------------------------------------------------------------

T0 = 1e-6
BASE = 0.3          # baseline (V), not zero on purpose
A0 = 0.5            # scale of the pulse (V)


def pulse_grid(tau, span=60.0, per_tau=50):
    pre = np.linspace(0.0, T0, 101)[:-1]
    post = T0 + np.arange(0, span * per_tau + 1) * tau / per_tau
    return np.concatenate((pre, post))


def crrc(t, n, tau):
    x = np.clip((t - T0) / tau, 0, None)
    return BASE + A0 * x ** n * np.exp(-x) / math.factorial(n)


def crrc_deriv(t, n, tau):
    x = np.clip((t - T0) / tau, 0, None)
    w = x ** (n - 1) * np.exp(-x) * (n - x)
    return BASE + A0 * np.where(t >= T0, w, 0.0)


CASES = [(n, tau) for n in (1, 2, 3, 4) for tau in (20e-9, 82e-9, 300e-9)]


@pytest.mark.parametrize("n,tau", CASES)
def test_tpeak_crrc(tmp_path, n, tau):
    t = pulse_grid(tau)
    f = write_wrdata(tmp_path / "wave.txt", t, crrc(t, n, tau))
    code, out, err = run_tool("tpeak.py", f, "--t0", T0, "--tstop", t[-1])
    assert code == 0, err
    v = figures(out)
    assert set(v) == {"tpeak_ns", "peak_mv"}
    assert v["tpeak_ns"] == pytest.approx(n * tau * 1e9, rel=1e-3)
    peak = A0 * n ** n * math.exp(-n) / math.factorial(n)
    assert v["peak_mv"] == pytest.approx(peak * 1e3, rel=1e-4)


@pytest.mark.parametrize("n,tau", CASES)
def test_undershoot_bipolar(tmp_path, n, tau):
    t = pulse_grid(tau)
    f = write_wrdata(tmp_path / "wave.txt", t, crrc_deriv(t, n, tau))
    code, out, err = run_tool("undershoot.py", f, "--t0", T0, "--tstop", t[-1])
    assert code == 0, err
    r = math.sqrt(n)
    want = 100 * ((n + r) / (n - r)) ** (n - 1) * math.exp(-2 * r) if n > 1 else 100 * math.exp(-2)
    assert figures(out)["pct"] == pytest.approx(want, rel=1e-3)


@pytest.mark.parametrize("n,tau", CASES)
def test_undershoot_unipolar_is_zero(tmp_path, n, tau):
    t = pulse_grid(tau)
    f = write_wrdata(tmp_path / "wave.txt", t, crrc(t, n, tau))
    code, out, err = run_tool("undershoot.py", f, "--t0", T0, "--tstop", t[-1])
    assert code == 0, err
    assert figures(out) == {"pct": 0.0}


def test_first_value_column_is_used(tmp_path):
    n, tau = 3, 82e-9
    t = pulse_grid(tau)
    f = write_wrdata(tmp_path / "wave.txt", t, crrc(t, n, tau), 5 * crrc(t, 1, 2 * tau))
    code, out, err = run_tool("tpeak.py", f, "--t0", T0, "--tstop", t[-1])
    assert code == 0, err
    assert figures(out)["tpeak_ns"] == pytest.approx(n * tau * 1e9, rel=1e-3)


# ---- spectra --------------------------------------------------------------------------------

def h2(f, n, tau):
    x = 2 * math.pi * f * tau
    return x ** 2 / (1 + x ** 2) ** (n + 1)


def spectrum_grid(tau, decades=4, per_decade=20):
    fc = 1 / (2 * math.pi * tau)
    k = np.arange(-decades * per_decade, decades * per_decade + 1)
    return fc * 10.0 ** (k / per_decade)


EN = 20e-9          # white density at the shaper input (V/rtHz)
KF = 1e-14          # 1/f density squared times f (V^2)
GAIN = 1.7          # mV/fC


def white_ms(n, tau):
    beta = math.gamma(1.5) * math.gamma(n - 0.5) / math.gamma(n + 1)
    return EN ** 2 * beta / (4 * math.pi * tau)


@pytest.mark.parametrize("n,tau", CASES)
def test_enc_white(tmp_path, n, tau):
    f = spectrum_grid(tau)
    s = EN * np.sqrt(h2(f, n, tau))
    p = write_wrdata(tmp_path / "onoise.txt", f, s)
    code, out, err = run_tool("enc.py", p, "--gain-mv-fc", GAIN)
    assert code == 0, err
    want = math.sqrt(white_ms(n, tau)) * 1e3 / GAIN
    assert figures(out)["enc_fc"] == pytest.approx(want, rel=2e-3)


@pytest.mark.parametrize("n,tau", CASES)
def test_enc_white_plus_flicker(tmp_path, n, tau):
    f = spectrum_grid(tau)
    s = np.sqrt((EN ** 2 + KF / f) * h2(f, n, tau))
    p = write_wrdata(tmp_path / "onoise.txt", f, s)
    code, out, err = run_tool("enc.py", p, "--gain-mv-fc", GAIN, "--fmin", f[0], "--fmax", f[-1])
    assert code == 0, err
    want = math.sqrt(white_ms(n, tau) + KF / (2 * n)) * 1e3 / GAIN
    assert figures(out)["enc_fc"] == pytest.approx(want, rel=2e-3)


@pytest.mark.parametrize("n", [1, 2, 3, 4])
def test_enc_flicker_alone(tmp_path, n):
    tau = 82e-9
    f = spectrum_grid(tau)
    s = np.sqrt(KF / f * h2(f, n, tau))
    p = write_wrdata(tmp_path / "onoise.txt", f, s)
    code, out, err = run_tool("enc.py", p, "--gain-mv-fc", GAIN)
    assert code == 0, err
    assert figures(out)["enc_fc"] == pytest.approx(math.sqrt(KF / (2 * n)) * 1e3 / GAIN, rel=2e-3)


def test_enc_inner_limits(tmp_path):
    # limits inside the data are integrated to; the ends still have to be quiet
    n, tau = 3, 82e-9
    f = spectrum_grid(tau, decades=5)
    s = EN * np.sqrt(h2(f, n, tau))
    p = write_wrdata(tmp_path / "onoise.txt", f, s)
    fc = 1 / (2 * math.pi * tau)
    code, out, err = run_tool("enc.py", p, "--gain-mv-fc", GAIN,
                              "--fmin", fc / 1e4 * 1.03, "--fmax", fc * 1e4 * 0.97)
    assert code == 0, err
    want = math.sqrt(white_ms(n, tau)) * 1e3 / GAIN
    assert figures(out)["enc_fc"] == pytest.approx(want, rel=2e-3)


def _lf_spectrum(tau, n):
    """Shaped white noise plus a DC-coupled 1/f^1.07 term (low-passed at 10 kHz), whose
    integral down to 0 Hz diverges: what a channel with DC-coupled reference paths shows."""
    f = spectrum_grid(tau)
    lf = 1e-14 * f ** -1.07 / (1 + (f / 1e4) ** 2)
    s2 = EN ** 2 * h2(f, n, tau) + lf
    return f, s2


def test_enc_band_low_declared_edge(tmp_path):
    # a declared lower band edge: integrated from there, no bottom-end check
    n, tau = 3, 82e-9
    f, s2 = _lf_spectrum(tau, n)
    p = write_wrdata(tmp_path / "onoise.txt", f, np.sqrt(s2))
    edge = f[0] * 1.7
    code, out, err = run_tool("enc.py", p, "--gain-mv-fc", GAIN, "--band-low", edge,
                              "--fmax", f[-1])
    assert code == 0, err
    # reference: the same density integrated on a much finer log grid from the edge
    ff = np.logspace(math.log10(edge), math.log10(f[-1]), 400001)
    ss = EN ** 2 * h2(ff, n, tau) + 1e-14 * ff ** -1.07 / (1 + (ff / 1e4) ** 2)
    trap = getattr(np, "trapezoid", None) or np.trapz
    want = math.sqrt(float(trap(ss, ff))) * 1e3 / GAIN
    assert figures(out)["enc_fc"] == pytest.approx(want, rel=2e-3)


def test_enc_lf_tail_without_edge_fails(tmp_path):
    # the same spectrum with --fmin: the bottom end has not fallen, so it is truncated
    n, tau = 3, 82e-9
    f, s2 = _lf_spectrum(tau, n)
    p = write_wrdata(tmp_path / "onoise.txt", f, np.sqrt(s2))
    code, out, err = run_tool("enc.py", p, "--gain-mv-fc", GAIN, "--fmin", f[0],
                              "--fmax", f[-1])
    assert code != 0 and "=" not in out and "bottom" in err


def test_enc_band_low_not_reached_fails(tmp_path):
    n, tau = 3, 82e-9
    f, s2 = _lf_spectrum(tau, n)
    p = write_wrdata(tmp_path / "onoise.txt", f, np.sqrt(s2))
    code, out, err = run_tool("enc.py", p, "--gain-mv-fc", GAIN, "--band-low", f[0] / 2,
                              "--fmax", f[-1])
    assert code != 0 and "=" not in out and "truncated" in err


# ---- failures: no figure, non-zero exit, a message ------------------------------------------

ALL = [("enc.py", ["--gain-mv-fc", GAIN]),
       ("tpeak.py", ["--t0", T0, "--tstop", 5e-6]),
       ("undershoot.py", ["--t0", T0, "--tstop", 5e-6])]


@pytest.mark.parametrize("tool,args", ALL)
def test_missing_file(tmp_path, tool, args):
    assert_fails(*run_tool(tool, tmp_path / "nothing.txt", *args))


@pytest.mark.parametrize("tool,args", ALL)
@pytest.mark.parametrize("text", ["", "\n", "   \n \n"])
def test_empty_file(tmp_path, tool, args, text):
    p = tmp_path / "empty.txt"
    p.write_text(text)
    assert_fails(*run_tool(tool, p, *args))


def good_file(tmp_path, tool):
    """A valid input for the tool and its arguments."""
    if tool == "enc.py":
        f = spectrum_grid(82e-9)
        return write_wrdata(tmp_path / "in.txt", f, EN * np.sqrt(h2(f, 3, 82e-9))), ["--gain-mv-fc", GAIN]
    t = pulse_grid(82e-9)
    wave = crrc(t, 3, 82e-9)
    return write_wrdata(tmp_path / "in.txt", t, wave), ["--t0", T0, "--tstop", t[-1]]


MALFORMED = {
    "non_numeric": lambda lines: lines[:40] + [lines[40].replace("e", "x", 1)] + lines[41:],
    "nan": lambda lines: lines[:40] + [lines[40].split()[0] + " nan"] + lines[41:],
    "partial_line": lambda lines: lines[:-1] + [lines[-1].split()[0]],
    "odd_columns": lambda lines: [ln + " 1.0" for ln in lines],
    "header": lambda lines: ["time v(out)"] + lines,
    "scale_not_rising": lambda lines: lines[:40] + [lines[41], lines[40]] + lines[42:],
    "blank_line_inside": lambda lines: lines[:40] + [""] + lines[40:],
}


@pytest.mark.parametrize("tool", ["enc.py", "tpeak.py", "undershoot.py"])
@pytest.mark.parametrize("case", sorted(MALFORMED))
def test_malformed(tmp_path, tool, case):
    p, args = good_file(tmp_path, tool)
    assert run_tool(tool, p, *args)[0] == 0
    lines = p.read_text().split("\n")[:-1]
    p.write_text("\n".join(MALFORMED[case](lines)) + "\n")
    assert_fails(*run_tool(tool, p, *args))


@pytest.mark.parametrize("tool", ["enc.py", "tpeak.py", "undershoot.py"])
def test_last_line_cut_off(tmp_path, tool):
    # the file ends inside a number that still parses: only the missing end of line tells
    p, args = good_file(tmp_path, tool)
    text = p.read_text()
    p.write_text(text[:-6])
    assert_fails(*run_tool(tool, p, *args))


@pytest.mark.parametrize("tool", ["tpeak.py", "undershoot.py"])
@pytest.mark.parametrize("cut_tau", [2.0, 3.0, 4.0, 8.0])
def test_truncated_waveform_before_tstop(tmp_path, tool, cut_tau):
    # cut before, at and after the peak (x = 3), the bench's stop passed as it should be
    tau = 82e-9
    t = pulse_grid(tau)
    keep = t <= T0 + cut_tau * tau
    p = write_wrdata(tmp_path / "wave.txt", t[keep], crrc(t[keep], 3, tau))
    assert_fails(*run_tool(tool, p, "--t0", T0, "--tstop", t[-1]))


@pytest.mark.parametrize("tool,cut_tau", [(tool, c) for tool in ("tpeak.py", "undershoot.py")
                                          for c in (2.0, 3.0, 3.05, 6.0)]
                         + [("undershoot.py", 12.0)])
def test_truncated_waveform_stop_at_cut(tmp_path, tool, cut_tau):
    # a stop time that matches the cut: the peak at the end or the tail far from the baseline
    # (CR-RC^3 tail: 42 % of the peak at 6 tau, 0.79 % at 12 tau; tpeak.py accepts 10 %,
    # undershoot.py 0.1 %)
    tau = 82e-9
    t = pulse_grid(tau)
    keep = t <= T0 + cut_tau * tau
    p = write_wrdata(tmp_path / "wave.txt", t[keep], crrc(t[keep], 3, tau))
    assert_fails(*run_tool(tool, p, "--t0", T0, "--tstop", t[keep][-1]))


def test_undershoot_tail_still_below_baseline(tmp_path):
    # bipolar pulse cut while the undershoot is deepest: the depth is not known yet
    n, tau = 3, 82e-9
    t = pulse_grid(tau)
    keep = t <= T0 + (n + math.sqrt(n) + 0.5) * tau
    p = write_wrdata(tmp_path / "wave.txt", t[keep], crrc_deriv(t[keep], n, tau))
    assert_fails(*run_tool("undershoot.py", p, "--t0", T0, "--tstop", t[keep][-1]))


def test_no_baseline(tmp_path):
    tau = 82e-9
    t = pulse_grid(tau)
    p = write_wrdata(tmp_path / "wave.txt", t, crrc(t, 3, tau))
    assert_fails(*run_tool("tpeak.py", p, "--t0", 0.0, "--tstop", t[-1]))


@pytest.mark.parametrize("cut", [1.0, 3.0, 30.0])
def test_truncated_spectrum_below_fmax(tmp_path, cut):
    tau = 82e-9
    f = spectrum_grid(tau)
    fc = 1 / (2 * math.pi * tau)
    keep = f <= fc * cut
    p = write_wrdata(tmp_path / "onoise.txt", f[keep], EN * np.sqrt(h2(f[keep], 3, tau)))
    assert_fails(*run_tool("enc.py", p, "--gain-mv-fc", GAIN, "--fmax", f[-1]))


@pytest.mark.parametrize("n,cut", [(1, 1.0), (1, 3.0), (1, 10.0), (3, 1.0), (3, 2.0)])
def test_truncated_spectrum_not_fallen(tmp_path, n, cut):
    # no --fmax: the density at the top end has not fallen enough (cut at 10 fc, CR-RC^3 loses
    # only 2e-5 of the mean square: that is not a truncation, CR-RC loses 1 %)
    tau = 82e-9
    f = spectrum_grid(tau)
    fc = 1 / (2 * math.pi * tau)
    keep = f <= fc * cut
    p = write_wrdata(tmp_path / "onoise.txt", f[keep], EN * np.sqrt(h2(f[keep], n, tau)))
    assert_fails(*run_tool("enc.py", p, "--gain-mv-fc", GAIN))


def test_spectrum_cut_at_bottom(tmp_path):
    tau = 82e-9
    f = spectrum_grid(tau)
    fc = 1 / (2 * math.pi * tau)
    keep = f >= fc / 3
    p = write_wrdata(tmp_path / "onoise.txt", f[keep], EN * np.sqrt(h2(f[keep], 3, tau)))
    assert_fails(*run_tool("enc.py", p, "--gain-mv-fc", GAIN))


def test_white_density_never_falls(tmp_path):
    f = np.logspace(3, 9, 121)
    p = write_wrdata(tmp_path / "onoise.txt", f, np.full_like(f, EN))
    assert_fails(*run_tool("enc.py", p, "--gain-mv-fc", GAIN))


@pytest.mark.parametrize("tool", ["enc.py", "tpeak.py", "undershoot.py"])
def test_help_documents_truncation(tool):
    code, out, _ = run_tool(tool, "--help")
    assert code == 0
    assert "truncated" in out and "cut off" in out


def test_enc_name_gives_a_second_band(tmp_path):
    # --name prints the same integral under another figure name (the noise bench's 0.1 Hz band)
    n, tau = 3, 82e-9
    f, s2 = _lf_spectrum(tau, n)
    p = write_wrdata(tmp_path / "onoise.txt", f, np.sqrt(s2))
    args = (p, "--gain-mv-fc", GAIN, "--band-low", f[0], "--fmax", f[-1])
    code1, out1, err1 = run_tool("enc.py", *args)
    code2, out2, err2 = run_tool("enc.py", *args, "--name", "enc_0p1hz_fc")
    assert code1 == 0 and code2 == 0, err1 + err2
    assert figures(out2) == {"enc_0p1hz_fc": figures(out1)["enc_fc"]}


def test_enc_bad_name_fails(tmp_path):
    n, tau = 3, 82e-9
    f, s2 = _lf_spectrum(tau, n)
    p = write_wrdata(tmp_path / "onoise.txt", f, np.sqrt(s2))
    assert_fails(*run_tool("enc.py", p, "--gain-mv-fc", GAIN, "--band-low", f[0],
                           "--fmax", f[-1], "--name", "enc fc = 1"))


# ---- the INL fit (benches/inl_fit.py) ---------------------------------------------------------

INL_FIT = TOOLS.parent / "benches" / "inl_fit.py"
QS = [2, 5, 10, 20, 50, 100, 200, 500, 1000]


def run_inl(tmp_path, amps):
    p = tmp_path / "inl_points.txt"
    p.write_text("# charge_fc amplitude_v\n" + "".join(f"{q} {a!r}\n" for q, a in zip(QS, amps)))
    r = subprocess.run([sys.executable, str(INL_FIT), str(p)], capture_output=True, text=True,
                       timeout=60)
    return r.returncode, r.stdout, r.stderr


def test_inl_fit_known_bow(tmp_path):
    # A = 1 mV/fC x Q with a quadratic bow: the residual of the least-squares line, by hand
    amps = [1e-3 * q * (1 - 2e-6 * q) for q in QS]
    code, out, err = run_inl(tmp_path, amps)
    assert code == 0, err
    q = np.array(QS, float)
    a = np.array(amps)
    b, a0 = np.polyfit(q, a, 1)
    want = np.max(np.abs(a - (a0 + b * q))) / a[-1] * 100
    assert figures(out)["inl_pct"] == pytest.approx(want, rel=1e-5)   # printed to 6 digits


def test_inl_fit_refuses_flat_set(tmp_path):
    # review of release 0.1, R2: nine equal amplitudes must give no figure
    assert_fails(*run_inl(tmp_path, [0.5] * 9))


def test_inl_fit_refuses_non_rising_set(tmp_path):
    amps = [1e-3 * q for q in QS]
    amps[4], amps[5] = amps[5], amps[4]
    assert_fails(*run_inl(tmp_path, amps))


def test_inl_fit_refuses_far_ratio(tmp_path):
    # rising, but A(1 pC)/A(10 fC) = 50: a compressed or offset channel, not a fit to trust
    amps = [1e-3 * q if q <= 10 else 1e-3 * (10 + (q - 10) * 0.495) for q in QS]
    assert_fails(*run_inl(tmp_path, amps))
