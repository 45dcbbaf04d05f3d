#!/usr/bin/env python3
"""model_fit: the transistor runs that fix the real-number model's parameters, the fit, and
the model's runs; shared by the command benches `model` (benches/model.py) and `rate`
(benches/rate.py), so that both fit the same way. Each bench fits in its own run folder.

Transistor runs (one ngspice run, one deck `fit.sp` in the run folder, through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST): the channel of benches/fixture_active.spice (enabled,
the operating point with the CSA reset closed, the reset opened at 0.2 us as the sequencer
does, both outputs loaded with 10 pF || 20 kOhm, the 280 pF / 50 nA detector on vdda):
  pulses   one transient a charge (1 ns current pulse at T_Q = 2 us, to T_STOP = 5 us, at most
           2 ns a step): the fitting charges, and in the model bench the test charges too.
           Each writes outp - outn and the CSA output (wrdata).
  noise    .noise of outp - outn with the reset open, as benches/noise.spice (onoise.txt).
  leak     one transient with no charge: the detector leakage at 50 nA to 40 us, then 35 nA
           more (the mean signal current of 350 kHz x 100 fC) from 40 us, to 80 us; the CSA
           output and outp - outn averaged over the last 2 us before the step and before the
           end (each 8 tau_f after its change), and the common mode at rest.
A second ngspice run (deck `ready.sp`) is the start-up run: the channel of the same fixture held
in standby (pwr_en low, csa_rst and out_clamp high, the operating point with the detector's
leakage parking `in` high), pwr_en rising at T_EN = 0.1 us; t_ready is the time from pwr_en's
crossing of vddd/2 to ready's last rise through vddd/2 (through ls_up, the bias start-up and
its power-on condition, and ls_down: the model's pwr_en-to-ready).
Transient runs carry no noise (the detector's shot noise is a .noise source only); the model
runs with its noise off in every comparison.

Fit (doc/model.md, "How the parameters are fitted"):
  r_t1    = -(CSA level at 85 nA - at 50 nA) / 35 nA   (R_T1's incremental resistance)
  k_dc    =  (vd at 85 nA - vd at 50 nA) / 35 nA          (output shift per mean current)
  c1      =  Q / (CSA step): the CSA output 100-300 ns after the largest fitting charge
             against its trend before the charge (a line through the last 0.5 us: it still
             relaxes from the reset's release), extrapolated back to the charge with tau_f
             (an iteration: tau_f = r_t1 c1)
  vd0, vcm   the output at rest at 50 nA (vd and common mode, 38-40 us)
  gain    =  k_dc c1 / tau_d: the model's DC transfer (gain tau_d / c1) is the transistors'
  tau_d, tau_1, tau_2 = tau_3, tau_a, eps, k2: least squares on the fitting pulses (the model's
             own step equations, from the reset's release to T_STOP, each pulse against its
             value at the charge, over T_Q - 0.2 us to T_STOP, in units of its peak)
  out_min, out_max  the rails (0, vdd): the transistor runs do not reach the outputs' limits
  t_ready  pwr_en to ready, from the start-up run (below)
  enc      the ENC at the corner as the noise bench makes it: the same deck's .noise run
           (after the leak run, the reset open, 0.1 Hz to 1 GHz) integrated by tools/enc.py from
           1 Hz, over the 10 fC fitting pulse's gain (maximum 2-4 us less the mean 1-2 us)

Every failure (ngspice's exit or an error line, a missing or unparsed waveform, a measure that
did not run, a fit that does not converge, the model's build or run) raises BenchError: the
bench prints its message and no figure, and exits 1.
"""
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import wrdata                   # noqa: E402  (the product tools' wrdata reader)

DT = 1e-9              # the model's step (model/oshin_channel.sv, DT_NS = 1)
T_RST = 0.2e-6         # the fixture opens the CSA reset here
T_Q = 2e-6             # charge start
T_STOP = 5e-6          # end of each pulse transient
T_STEP = 40e-6         # leak run: 35 nA more from here
T_LEAK_END = 80e-6
I_LEAK = 50e-9         # the detector's leakage
I_MEAN = 35e-9         # 350 kHz x 100 fC
FIT_Q_FC = (10, 700)   # fitting charges (never test charges)
BASE_WIN = 100e-9      # baseline: mean over this time before the charge
T_EN = 0.1e-6          # start-up run: pwr_en rises here
T_EN_STOP = 3e-6       # and the run ends here (ready rises 0.3-0.6 us after pwr_en)
NGSPICE_TIMEOUT_S = 1500
PARAM_NAMES = ("c1", "r_t1", "i_leak0", "eps", "tau_d", "tau_1", "tau_2", "tau_3", "tau_a",
               "gain", "k2", "vd0", "vcm", "out_min", "out_max", "t_ready", "enc", "noise_seed")


class BenchError(Exception):
    pass


def env(name):
    val = os.environ.get(name)
    if not val:
        raise BenchError(f"{name} is not set (run through signoff)")
    return val


# ---- transistor runs ------------------------------------------------------------------------

def deck_text(header, netlist, charges_fc):
    """The fit deck: pulses at each charge, then the leak run."""
    lines = [
        "* model_fit: transistor runs for the real-number model (benches/model_fit.py)",
        f".include {header}",
        f".include {netlist}",
        ".param qsig=0 tsig=2u",
        f".include {ROOT}/benches/fixture_active.spice",
        "* the mean signal current of the leak run (0 in the pulse runs, which end at 5 us)",
        f"Imean 0 in PWL(0 0 {T_STEP:g} 0 {T_STEP + 1e-6:g} {I_MEAN:g})",
        "* the input named by .noise (only onoise is used), as in benches/noise.spice",
        "Vnin nin 0 0 ac 1",
        "Rnin nin 0 1k",
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn) v(xch.csa_out)",
    ]
    for q in charges_fc:
        ipk = q * 1e-15 / 1e-9
        lines += [
            f"alter @i.xdet.isig[pulse] = [ 0 {ipk:g} {T_Q:g} 10p 10p 990p 1 ]",
            f"tran 0.5n {T_STOP:g} 0 2n",
            "let vd = v(outp) - v(outn)",
            "let vc = v(xch.csa_out)",
            f"wrdata pulse_{q}_vd.txt vd",
            f"wrdata pulse_{q}_csa.txt vc",
        ]
    t1a, t1b = T_STEP - 2e-6, T_STEP
    t2a, t2b = T_LEAK_END - 2e-6, T_LEAK_END
    lines += [
        f"alter @i.xdet.isig[pulse] = [ 0 0 {T_Q:g} 10p 10p 990p 1 ]",
        f"tran 1n {T_LEAK_END:g} 0 20n",
        "let vd = v(outp) - v(outn)",
        "let vcm = (v(outp) + v(outn))/2",
        "let vc = v(xch.csa_out)",
        f"meas tran l_vd1 avg vd from={t1a:g} to={t1b:g}",
        f"meas tran l_vc1 avg vc from={t1a:g} to={t1b:g}",
        f"meas tran l_cm1 avg vcm from={t1a:g} to={t1b:g}",
        f"meas tran l_vd2 avg vd from={t2a:g} to={t2b:g}",
        f"meas tran l_vc2 avg vc from={t2a:g} to={t2b:g}",
        "wrdata leak_vd.txt vd",
        "wrdata leak_csa.txt vc",
        "print l_vd1 l_vc1 l_cm1 l_vd2 l_vc2",
        "* the ENC's spectrum, as the noise bench: the reset open at all times",
        "alter @vrst[pwl] = [ 0 0 1 0 ]",
        "save all",
        "noise v(outp,outn) Vnin dec 20 0.1 1g",
        "setplot previous",
        "wrdata onoise.txt onoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ready_deck_text(header, netlist, half):
    """The start-up deck: the channel in standby, pwr_en rising at T_EN; half = vddd/2 (V)."""
    return "\n".join([
        "* model_fit: start-up run for the model's t_ready (benches/model_fit.py)",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/oshin_channel.spice",
        f".include {ROOT}/benches/apd.spice",
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vddd}",
        f"Ven  pwr_en 0 PWL(0 0 {T_EN:g} 0 {T_EN + 1e-9:g} {{vddd}})",
        "Vrst csa_rst 0 {vddd}",
        "Vclp out_clamp 0 {vddd}",
        "Xdet in vdda apd",
        "Xch  in outp outn pwr_en csa_rst out_clamp ready vdda vddd 0 oshin_channel",
        "Rlp  outp 0 20k",
        "Clp  outp 0 10p",
        "Rln  outn 0 20k",
        "Cln  outn 0 10p",
        ".control",
        "set num_threads=1",
        "save v(pwr_en) v(ready)",
        f"tran 1n {T_EN_STOP:g} 0 5n",
        f"meas tran r_ten when v(pwr_en)={half:g} rise=1",
        f"meas tran r_trdy when v(ready)={half:g} rise=LAST",
        "let r_tready = r_trdy - r_ten",
        "print r_tready",
        ".endc",
        ".end",
    ]) + "\n"


def run_ready(rundir):
    """Run the start-up deck in rundir; return t_ready (s)."""
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    half = float(env("SIGNOFF_VDDD")) / 2
    vals = run_ngspice(rundir, "ready", ready_deck_text(header, netlist, half), ("r_tready",))
    t_ready = vals["r_tready"]
    if not 0 < t_ready < T_EN_STOP - T_EN:
        raise BenchError(f"ready.sp: pwr_en to ready {t_ready:g} s, not within the run")
    return t_ready


def run_ngspice(rundir, name, text, names):
    """Write rundir/name.sp, run ngspice on it, check its exit and log, and return the
    measures `names` it printed (each must be there and finite)."""
    deck = os.path.join(rundir, name + ".sp")
    with open(deck, "w") as fh:
        fh.write(text)
    try:
        res = subprocess.run(["ngspice", "-b", deck], cwd=rundir, capture_output=True,
                             text=True, timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice did not finish {name}.sp in {NGSPICE_TIMEOUT_S} s")
    log = res.stdout + res.stderr
    with open(os.path.join(rundir, name + ".log"), "w") as fh:
        fh.write(log)
    if res.returncode != 0:
        raise BenchError(f"ngspice failed on {name}.sp (exit {res.returncode}); see {name}.log")
    for line in log.splitlines():
        if re.search(r"^\s*Error|error on line|Unable to open|timestep too small", line,
                     re.IGNORECASE):
            raise BenchError(f"ngspice reported an error in {name}.sp: {line.strip()}")
    vals = {}
    for line in res.stdout.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    for n in names:
        if n not in vals or not math.isfinite(vals[n]):
            raise BenchError(f"{name}.sp: measure {n} did not run")
    return vals


def run_transistors(rundir, charges_fc):
    """Run the fit deck in rundir; return {'pulses': {q: (t, vd, csa)}, 'leak': {...}}."""
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    t_ready = run_ready(rundir)
    vals = run_ngspice(rundir, "fit", deck_text(header, netlist, charges_fc),
                       ("l_vd1", "l_vc1", "l_cm1", "l_vd2", "l_vc2"))
    pulses = {}
    for q in charges_fc:
        try:
            t, vd = wrdata.read(os.path.join(rundir, f"pulse_{q}_vd.txt"), "time")
            tc, vc = wrdata.read(os.path.join(rundir, f"pulse_{q}_csa.txt"), "time")
        except wrdata.ToolError as exc:
            raise BenchError(str(exc))
        if t[-1] < T_STOP * (1 - 1e-6) or len(t) != len(tc):
            raise BenchError(f"pulse {q} fC: the waveform stops before {T_STOP:g} s")
        pulses[q] = (t, vd, vc)
    return {"pulses": pulses, "leak": vals, "enc_fc": enc_of_run(rundir, pulses),
            "t_ready": t_ready}


def enc_of_run(rundir, pulses):
    """ENC (fC rms) as the noise bench's post computes it: onoise.txt from 1 Hz to 1 GHz
    (tools/enc.py) over the 10 fC pulse's gain."""
    q = 10
    if q not in pulses:
        raise BenchError("the ENC needs the 10 fC fitting pulse")
    t, vd, _ = pulses[q]
    base = vd[(t >= 1e-6) & (t <= T_Q)].mean()
    vmax = vd[(t >= T_Q) & (t <= T_Q + 2e-6)].max()
    gain = (vmax - base) * 1e3 / q
    if not gain > 0:
        raise BenchError(f"10 fC pulse: gain {gain:g} mV/fC is not positive")
    res = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "enc.py"),
                          os.path.join(rundir, "onoise.txt"), "--gain-mv-fc", f"{gain:.9g}",
                          "--band-low", "1", "--fmax", "1e9"], capture_output=True, text=True)
    m = re.match(r"^enc_fc = ([-+0-9.eE]+)\s*$", res.stdout.strip())
    if res.returncode != 0 or not m:
        raise BenchError("tools/enc.py gave no ENC from onoise.txt: " + res.stderr.strip())
    return float(m.group(1))


# ---- the model's equations in Python (the same steps as model/oshin_channel.sv) ---------------

def simulate(par, q_fc, t_stop=T_STOP, t_q=T_Q, t_rst=T_RST, i_leak=I_LEAK, with_csa=False):
    """outp - outn on the model's grid k*DT (k = 1..n), the CSA reset released at t_rst and a
    charge within the step ending at t_q + DT; the model's noise off. As tb_pulse does, with
    the model's steps: the CSA for a current held over the step, each later section for an
    input moving linearly over it.
    with_csa: also the CSA output x (against its level at i_leak0)."""
    c1, r_t1, il0, eps = par["c1"], par["r_t1"], par["i_leak0"], par["eps"]
    tau_f = r_t1 * c1
    a_f = 1 - math.exp(-DT / tau_f)
    eg = {}
    for n in ("tau_d", "tau_1", "tau_2", "tau_3", "tau_a"):
        e = math.exp(-DT / par[n])
        eg[n] = (e, par[n] / DT * (1 - e))
    (e_d, g_d), (e_1, g_1), (e_2, g_2), (e_3, g_3), (e_a, g_a) = (
        eg["tau_d"], eg["tau_1"], eg["tau_2"], eg["tau_3"], eg["tau_a"])
    rd = par["tau_d"] / tau_f
    gain, k2, vd0 = par["gain"], par["k2"], par["vd0"]
    off = vd0 / gain
    rst0 = t_rst > 0
    x = r_t1 * il0 if rst0 else 0.0     # the operating point of the inputs at time 0
    z = x
    p = rd * x
    y1 = -p + off
    y2 = y3 = ya = y1
    n = int(round(t_stop / DT))
    kq = int(round(t_q / DT)) + 1
    krst = int(round(t_rst / DT))
    out = np.empty(n)
    xs = np.empty(n)
    iq = q_fc * 1e-15 / DT
    for k in range(1, n + 1):
        i = i_leak + (iq if k == kq else 0.0)
        x0, p0, y10, y20, y30 = x, p, y1, y2, y3
        if k <= krst:
            x = r_t1 * il0
        else:
            x += a_f * (-r_t1 * (i - il0) - x)
        z = z * e_d + x0 * (g_d - e_d) + x * (1 - g_d)
        p = (1 + eps) * (x - z) + rd * z
        y1 = y1 * e_1 + (-p0 + off) * (g_1 - e_1) + (-p + off) * (1 - g_1)
        y2 = y2 * e_2 + y10 * (g_2 - e_2) + y1 * (1 - g_2)
        y3 = y3 * e_3 + y20 * (g_3 - e_3) + y2 * (1 - g_3)
        ya = ya * e_a + y30 * (g_a - e_a) + y3 * (1 - g_a)
        v = gain * ya
        out[k - 1] = v + k2 * (v - vd0) ** 2
        xs[k - 1] = x
    if with_csa:
        return np.arange(1, n + 1) * DT, out, xs
    return np.arange(1, n + 1) * DT, out


# ---- pulse figures ---------------------------------------------------------------------------

def pulse_figures(t, v, t_q=T_Q):
    """Baseline (mean over BASE_WIN before the charge, by sample), peak amplitude A = max -
    baseline after the charge's start, peaking time (parabola through the largest sample and
    its neighbours) from the charge's start, in s."""
    pre = (t >= t_q - BASE_WIN) & (t <= t_q)
    if pre.sum() < 2:
        raise BenchError("fewer than two samples before the charge (no baseline)")
    base = float(np.mean(v[pre]))
    post = np.nonzero(t > t_q)[0]
    i = int(post[np.argmax(v[post])])
    if i <= post[0] or i >= len(t) - 1:
        raise BenchError("the pulse's maximum lies at an end of the waveform")
    t0, t1, t2 = t[i - 1], t[i], t[i + 1]
    y0, y1, y2 = v[i - 1], v[i], v[i + 1]
    # parabola through three points (unequal spacing)
    d = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / d
    b = (t2 * t2 * (y0 - y1) + t1 * t1 * (y2 - y0) + t0 * t0 * (y1 - y2)) / d
    c = y0 - a * t0 * t0 - b * t0
    tp, vp = t1, y1
    if a < 0:
        tv = -b / (2 * a)
        if t0 <= tv <= t2:
            tp, vp = tv, a * tv * tv + b * tv + c
    return base, vp - base, tp - t_q


def pulse_window(t, v, base, amp, t_q=T_Q, frac=0.01):
    """From the charge's start to where the pulse, after its peak, has fallen below frac of
    its amplitude."""
    post = np.nonzero(t > t_q)[0]
    ip = int(post[np.argmax(v[post])])
    below = np.nonzero(v[ip:] - base < frac * amp)[0]
    if len(below) == 0:
        raise BenchError("the pulse does not fall below 1 % of its peak before the run's end")
    return t_q, float(t[ip + below[0]])


# ---- the fit ---------------------------------------------------------------------------------

def levenberg_marquardt(fun, x0, lo, hi, iters=60, tol=1e-10):
    """Least squares of fun(x) (a residual vector) within bounds lo..hi (clipped); numeric
    Jacobian by forward differences. Returns (x, rms)."""
    x = np.array(x0, float)
    r = fun(x)
    cost = float(r @ r)
    lam = 1e-3
    for _ in range(iters):
        J = np.empty((len(r), len(x)))
        for j in range(len(x)):
            h = 1e-4 * max(abs(x[j]), 1e-3)
            xp = x.copy()
            xp[j] += h
            J[:, j] = (fun(xp) - r) / h
        A = J.T @ J
        g = J.T @ r
        improved = False
        for _ in range(12):
            step = np.linalg.solve(A + lam * np.diag(np.diag(A) + 1e-30), -g)
            xn = np.clip(x + step, lo, hi)
            rn = fun(xn)
            cn = float(rn @ rn)
            if cn < cost:
                improved = True
                rel = (cost - cn) / max(cost, 1e-300)
                x, r, cost = xn, rn, cn
                lam = max(lam / 5, 1e-9)
                break
            lam *= 8
        if not improved or rel < tol:
            break
    return x, math.sqrt(cost / len(r))


def fit(runs, corner, vdd):
    """Parameters from the transistor runs (see the module's text)."""
    lk = runs["leak"]
    r_t1 = -(lk["l_vc2"] - lk["l_vc1"]) / I_MEAN
    k_dc = (lk["l_vd2"] - lk["l_vd1"]) / I_MEAN
    if not (r_t1 > 0 and k_dc > 0):
        raise BenchError(f"leak run: R_T1 {r_t1:g} Ohm, output shift {k_dc:g} V/A: "
                         "not positive")
    qmax = max(FIT_Q_FC)
    t, vd, vc = runs["pulses"][qmax]
    # the CSA still relaxes from the reset's release (tau_f): its trend over the last 0.5 us
    # before the charge, a straight line, is carried on under the step
    pre = (t >= T_Q - 0.5e-6) & (t <= T_Q)
    trend = np.polyfit(t[pre] - T_Q, vc[pre], 1)
    win = (t >= T_Q + 100e-9) & (t <= T_Q + 300e-9)
    drop = np.polyval(trend, t[win] - T_Q) - vc[win]
    c1 = 8e-12
    for _ in range(5):
        tau_f = r_t1 * c1
        step = np.mean(drop * np.exp((t[win] - T_Q) / tau_f))
        c1 = qmax * 1e-15 / step
    if not (1e-12 < c1 < 1e-10):
        raise BenchError(f"CSA step at {qmax} fC gives C1 = {c1:g} F: not plausible")
    par = {
        "c1": c1, "r_t1": r_t1, "i_leak0": I_LEAK, "eps": 0.0,
        "tau_d": 76e-9, "tau_1": 80e-9, "tau_2": 78e-9, "tau_3": 78e-9, "tau_a": 3e-9,
        "gain": 37.0, "k2": 0.0, "vd0": lk["l_vd1"], "vcm": lk["l_cm1"],
        "out_min": 0.0, "out_max": vdd,
        "t_ready": runs["t_ready"], "enc": runs["enc_fc"] * 1e-15,
        "noise_seed": 1.0,
    }
    # the transistor pulses on the model's grid, each against its value at the charge
    grid = {}
    for q in FIT_Q_FC:
        t, vd, _ = runs["pulses"][q]
        tm = np.arange(1, int(round(T_STOP / DT)) + 1) * DT
        vi = np.interp(tm, t, vd)
        base, amp, _ = pulse_figures(t, vd)
        sel = tm >= T_Q - 0.2e-6
        grid[q] = (tm, vi, base, amp, sel)

    def apply(xv):
        tau_d, tau_1, tau_2, tau_a, eps, k2 = xv
        par.update(tau_d=tau_d * 1e-9, tau_1=tau_1 * 1e-9, tau_2=tau_2 * 1e-9,
                   tau_3=tau_2 * 1e-9, tau_a=tau_a * 1e-9, eps=eps, k2=k2)
        par["gain"] = k_dc * c1 / par["tau_d"]

    def resid(xv):
        apply(xv)
        out = []
        for q in FIT_Q_FC:
            tm, vi, base, amp, sel = grid[q]
            _, vm = simulate(par, q)
            kq = int(round(T_Q / DT)) - 1
            out.append(((vm - vm[kq]) - (vi - vi[kq]))[sel] / amp)
        return np.concatenate(out)

    x0 = [72.0, 82.0, 78.0, 3.0, 0.0, 0.0]
    lo = [20.0, 20.0, 20.0, 0.2, -0.5, -0.5]
    hi = [200.0, 200.0, 200.0, 40.0, 0.5, 0.5]
    xv, rms = levenberg_marquardt(resid, x0, lo, hi)
    apply(xv)
    par["_fit_rms"] = rms
    par["_k_dc"] = k_dc
    return par


def write_params(path, par, corner, note):
    with open(path, "w") as fh:
        fh.write("# oshin_channel real-number model parameters (model/oshin_channel.sv)\n")
        fh.write(f"# corner {corner}; generated by benches/model_fit.py in {note}; SI units\n")
        fh.write("# format: one 'name value' a line; '#' starts a comment line\n")
        for n in PARAM_NAMES:
            fh.write(f"{n} {par[n]:.10g}\n")


# ---- the SystemVerilog model: build and run (Verilator) ----------------------------------------

def build_model(rundir, top):
    """Verilator binary of model/oshin_channel.sv with the bench top in rundir/obj_<top>."""
    obj = os.path.join(rundir, f"obj_{top}")
    shutil.rmtree(obj, ignore_errors=True)
    cmd = ["verilator", "--binary", "--timing", "-Wno-ZERODLY", "-Wno-fatal", "-O2",
           "--Mdir", obj, "--top-module", top, "-o", top,
           os.path.join(ROOT, "model", "oshin_channel.sv"),
           os.path.join(ROOT, "model", f"{top}.sv")]
    res = subprocess.run(cmd, cwd=rundir, capture_output=True, text=True)
    with open(os.path.join(rundir, f"build_{top}.log"), "w") as fh:
        fh.write(res.stdout + res.stderr)
    exe = os.path.join(obj, top)
    if res.returncode != 0 or not os.path.exists(exe):
        raise BenchError(f"Verilator failed on model/{top}.sv; see build_{top}.log")
    return exe


def run_model(rundir, exe, args, log):
    res = subprocess.run([exe] + args, cwd=rundir, capture_output=True, text=True,
                         timeout=1200)
    with open(os.path.join(rundir, log), "w") as fh:
        fh.write(res.stdout + res.stderr)
    if res.returncode != 0 or re.search(r"%Error|%Fatal|\$fatal", res.stdout + res.stderr):
        raise BenchError(f"the model run failed; see {log}")
    return res.stdout


def model_pulse(rundir, exe, params, q_fc, tag):
    wave = f"model_{tag}.txt"
    run_model(rundir, exe, [f"+oshin_params={params}", "+oshin_noise=0", f"+q_fc={q_fc}",
                            f"+t_q_ns={T_Q * 1e9:g}", f"+t_stop_ns={T_STOP * 1e9:g}",
                            f"+t_rst_ns={T_RST * 1e9:g}", f"+i_leak_na={I_LEAK * 1e9:g}",
                            f"+wave={wave}"], f"model_{tag}.log")
    data = np.loadtxt(os.path.join(rundir, wave), ndmin=2)
    if data.shape[0] != int(round(T_STOP / DT)) or data.shape[1] != 2:
        raise BenchError(f"{wave}: {data.shape[0]} lines, expected {int(round(T_STOP / DT))}")
    return data[:, 0], data[:, 1]
