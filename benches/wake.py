#!/usr/bin/env python3
"""wake: wake-up from power-down with the sequencer in d_cosim (specification, Definitions:
Wake-up; architecture, Budgets: Wake-up), and the vdda ramp with enable high (design review
DR6; review of release 0.1, R6).

A command bench, run by signoff once a corner from the project's root with SIGNOFF_DIR,
SIGNOFF_HEADER (models, temperature, .param vdd and vddd) and SIGNOFF_NETLIST (the leaf cells).
It builds the sequencer for d_cosim in SIGNOFF_DIR and runs its decks there. Two kinds of run,
each a bench of its own in signoff/oshin.toml so that signoff runs them in parallel:

  python3 benches/wake.py wake       decks `settled` and `wake`
  python3 benches/wake.py ramp T     decks `settled` and `rampT` (T = 10, 100 or 1000 us)

  settled  the reference (review R7): a run that starts from the enabled, settled operating
           point, as the specification's Wake-up allows. The channel's control lines are held
           active by sources; the operating point is found with the CSA reset closed (a strong
           DC loop), then found again with the reset open, starting from the first (the open
           loop's point alone is hard to find: doc/failures.md), and the transient starts
           from it. The settled baseline, CSA output and `in` level are the averages over
           0.5-1 us; a 1 pC pulse at 1 us gives the reference amplitude A_ref = full scale.
           The deck fails unless the run starts settled: the baseline over 0.1-0.5 us must
           equal that over 0.5-1 us within 0.01 % of A_ref (SETTLED_PCT). Release 0.3 ran 200 us
           of transient from the closed reset instead (5.6 minutes at tt against under one);
           at tt both gave the same baseline, CSA output and `in` within 0.1 uV and A_ref within
           0.03 %.
  wake     from long standby (the operating point with en low, `in` parked high by the
           leakage), en rises at t = 0, the sequencer runs from its 10 MHz clock; the same
           1 pC pulse starts at 10 us. Baseline error = |output at 10 us - settled baseline|
           / FS; gain error = |A_wake / A_ref - 1|, A_wake measured from the output at 10 us.
  rampT    a discharged chip (uic, every node at 0, vddd present), en high from 0.5 us, vdda
           ramps from 0 to vdd in T from 1 us; the sequencer runs from its clock throughout. baseline_pct and csa_mv
           are the baseline and the CSA output 10 us after the ramp ends, against the settled
           ones. The bias holds ready low until vdda is above its power-on threshold and the
           reference current is up; `in` is brought to its level through the closed reset.

The wake deck also writes wake_wave.txt (time; differential output, CSA output, csa_rst,
out_clamp, ready, pwr_en) for the datasheet's wake-up curve.

Both runs print `in_rst_mv`, |(vdda - in) - (vdd - settled in)| when the reset opens (is `in`
at its level below vdda?), and the times of the last rise of ready and of the last releases
(us from enable, or from the start of the vdda ramp); the ramp runs print vdda at ready's
rise.

Run time: the clock is a digital node (benches/seq_cosim.inc, oshin_clk10), so its edges
put no breakpoints into the analog solution; the settled deck steps at most 5 ns; the wake
deck steps at most 5 ns throughout (its pulse at 10 us), the 10 us and 100 us ramp decks at
most 2 ns and the 1 ms ramp deck at most 10 ns (longer steps let the solver reject steps
across events that d_cosim had already run: see TMAX_RAMP).

Prints `name = number` lines (ngspice's `print`, at the run's numdgt; `echo` would give six
digits, 0.1 mV on a CSA level). Exits non-zero, printing no figure, when the build fails,
ngspice fails or reports an error, or a measure is missing (d_cosim without its .vvp runs on
with the bridges at their DC levels: the csa_rst edge is required for that reason).
"""
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RAMPS_US = (10, 100, 1000)  # vdda ramp times of the ramp runs
T_PULSE = 10e-6             # the gain pulse starts 10 us after enable
T_REF = 1e-6                # the settled reference pulse, 1 us into a run from the settled point
SETTLED_PCT = 0.01          # the settled run's baseline may move this much (% of A_ref) before it
Q_PULSE = "1p"              # full-scale charge
# Ramp runs: en rises at 0.5 us, vdda ramps from 1 us. The chip starts discharged (uic) with
# vddd present; its first few hundred nanoseconds (the 1.2 V side charging from zero) are over
# before the sequencer raises pwr_en (at about 0.65 us). With en and the ramp both at t = 0,
# pwr_en's rise at 150 ns fell into that start, the solver rejected steps across it, and the
# Icarus shim of d_cosim (which cannot go back) reported "time reversal" (doc/failures.md).
T_EN_RAMP = 0.5e-6
T_RAMP0 = 1e-6
# Largest step of each ramp deck. d_cosim cannot abandon a step: when the solver rejects a step
# that ended on a clock edge the sequencer had already run ("time reversal ... in Icarus Shim
# VPI!", doc/failures.md). With 10 ns the 100 us ramp at slow_cold hit it at the clock edge
# after the clamp's release (97.35 us); 2 ns keeps the steps short enough there. The 1 ms ramp
# keeps 10 ns (its run time; none seen there at any corner).
TMAX_RAMP = {10: "2n", 100: "2n", 1000: "10n"}


def env(name):
    val = os.environ.get(name)
    if not val:
        sys.exit(f"wake: {name} is not set (run through signoff)")
    return val


DIR = env("SIGNOFF_DIR")
VDD = float(env("SIGNOFF_VDD"))    # the corner's analog supply
VDDD = float(env("SIGNOFF_VDDD"))  # the corner's logic supply (control blocks need a number)
HEADER = env("SIGNOFF_HEADER")
NETLIST = env("SIGNOFF_NETLIST")
HALF = VDDD / 2

COMMON = f"""\
.include {HEADER}
.include {NETLIST}
.include {ROOT}/spice/oshin_channel.spice
.include {ROOT}/benches/apd.spice
Rlp outp 0 20k
Clp outp 0 10p
Rln outn 0 20k
Cln outn 0 10p
"""

# The sequencer with its clock (a digital node), for the wake and ramp decks.
SEQ = f"""\
.include {ROOT}/benches/seq_cosim.inc
Xclk clk_d oshin_clk10
Xseq clk_d en ready pwr_en csa_rst out_clamp oshin_seq_cosim_d
"""


def run(name, body):
    """Write DIR/name.sp, run ngspice in DIR, return its `name = number` lines as a dict."""
    deck = os.path.join(DIR, name + ".sp")
    with open(deck, "w") as f:
        f.write(f"* wake: {name}\n" + COMMON + body + "\n.end\n")
    res = subprocess.run(["ngspice", "-b", deck], cwd=DIR, capture_output=True, text=True)
    with open(os.path.join(DIR, name + ".log"), "w") as f:
        f.write(res.stdout + res.stderr)
    if res.returncode != 0:
        sys.exit(f"wake: ngspice failed on {name} (exit {res.returncode}); see {name}.log")
    for line in (res.stdout + res.stderr).splitlines():
        if re.search(r"^\s*Error|error on line|Unable to open|mismatched XSPICE", line):
            sys.exit(f"wake: ngspice reported an error in {name}: {line.strip()}")
    vals = {}
    for line in res.stdout.splitlines():
        m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    return vals


def need(vals, deck, *names):
    for n in names:
        if n not in vals or not math.isfinite(vals[n]):
            sys.exit(f"wake: measure {n} of the {deck} deck did not run")
    return [vals[n] for n in names]


def settled():
    vals = run("settled", f"""\
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vddd}}
Ven  pwr_en 0 {{vddd}}
Vrst csa_rst 0 {{vddd}}
Vclp out_clamp 0 0
.nodeset v(in)={{vdd-0.65}} v(xch.csa_out)={{vdd-0.5}}
.nodeset v(xch.pwr_en_a)={{vdd}} v(xch.rst_a)={{vdd}} v(xch.clamp_a)=0
Xdet in vdda apd qsig={Q_PULSE} tsig={T_REF}
Xch  in outp outn pwr_en csa_rst out_clamp ready vdda vddd 0 oshin_channel
.control
set num_threads=1
* the operating point with the reset closed, then with it open, starting from the first;
* the transient's own operating point starts from that settled one
op
alter vrst dc=0
op
save v(outp) v(outn) v(xch.csa_out) v(in)
tran 5n {T_REF + 4e-6} 0 5n
let vd = v(outp) - v(outn)
let vc = v(xch.csa_out)
meas tran vbase0 avg vd from={0.1e-6} to={T_REF / 2}
meas tran vbase avg vd from={T_REF / 2} to={T_REF}
meas tran vcsa avg vc from={T_REF / 2} to={T_REF}
meas tran vin avg v(in) from={T_REF / 2} to={T_REF}
meas tran vmax max vd from={T_REF} to={T_REF + 4e-6}
let aref = vmax - vbase
let s_base = vbase
print s_base
let s_drift = vbase - vbase0
print s_drift
let s_csa = vcsa
print s_csa
let s_in = vin
print s_in
let s_aref = aref
print s_aref
.endc
""")
    s_base, s_drift, s_csa, s_in, a_ref = need(
        vals, "settled", "s_base", "s_drift", "s_csa", "s_in", "s_aref")
    if a_ref <= 0:
        sys.exit("wake: the settled reference pulse has no positive amplitude")
    if abs(s_drift) > SETTLED_PCT / 100 * a_ref:
        sys.exit(f"wake: the settled run does not start settled: its baseline moved "
                 f"{s_drift * 1e3:.4g} mV before the pulse (limit {SETTLED_PCT} % of "
                 f"{a_ref * 1e3:.4g} mV)")
    return s_base, s_csa, s_in, a_ref


# Measures shared by the wake and ramp decks: ready and both releases, `in` at the reset's
# release. TOFF is the time from which they count (0, or the start of the ramp).
def seq_measures():
    return f"""\
meas tran t_rdy when v(ready)={HALF} rise=LAST
meas tran t_rst when v(csa_rst)={HALF} fall=LAST
meas tran t_clp when v(out_clamp)={HALF} fall=LAST
meas tran in_rst find v(in) at=t_rst
meas tran vdda_rst find v(vdda) at=t_rst
meas tran vdda_rdy find v(vdda) at=t_rdy
let vsg_rst = vdda_rst - in_rst
let m_trdy = t_rdy
print m_trdy
let m_trst = t_rst
print m_trst
let m_tclp = t_clp
print m_tclp
let m_vsg_rst = vsg_rst
print m_vsg_rst
let m_vdda_rdy = vdda_rdy
print m_vdda_rdy
"""


def seq_figures(vals, deck, s_in):
    """Times of the last ready rise and of the last releases (a sequence that re-ran is
    judged by its last run); `in` at the reset's release against its settled level, both
    taken below vdda (a ramp may release the reset before vdda has reached vdd)."""
    t_rdy, t_rst, t_clp, vsg_rst, vdda_rdy = need(
        vals, deck, "m_trdy", "m_trst", "m_tclp", "m_vsg_rst", "m_vdda_rdy")
    return {
        "ready_us": t_rdy * 1e6,
        "ready_vdda_v": vdda_rdy,
        "rst_release_us": t_rst * 1e6,
        "clamp_release_us": t_clp * 1e6,
        "in_rst_mv": abs(vsg_rst - (VDD - s_in)) * 1e3,
    }


def wake():
    s_base, s_csa, s_in, a_ref = settled()
    tend = T_PULSE + 4e-6
    vals = run("wake", f"""\
{SEQ}
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vddd}}
Ven  en 0 PWL(0 0 1n {{vddd}})
Xdet in vdda apd qsig={Q_PULSE} tsig={T_PULSE}
Xch  in outp outn pwr_en csa_rst out_clamp ready vdda vddd 0 oshin_channel
.control
set num_threads=1
save v(outp) v(outn) v(xch.csa_out) v(csa_rst) v(out_clamp) v(ready) v(in) v(vdda) v(pwr_en)
tran 2n {tend} 0 5n
let vd = v(outp) - v(outn)
meas tran w_base find vd at={T_PULSE}
meas tran w_csa find v(xch.csa_out) at={T_PULSE}
meas tran w_max max vd from={T_PULSE} to={tend}
let awake = w_max - w_base
wrdata wake_wave.txt vd v(xch.csa_out) v(csa_rst) v(out_clamp) v(ready) v(pwr_en)
print w_base
print w_csa
let w_awake = awake
print w_awake
{seq_measures()}
.endc
""")
    w_base, w_csa, a_wake = need(vals, "wake", "w_base", "w_csa", "w_awake")
    out = {"fs_mv": a_ref * 1e3}
    out.update(seq_figures(vals, "wake", s_in))
    del out["ready_vdda_v"]
    out["csa_settle_mv"] = abs(w_csa - s_csa) * 1e3
    out["baseline_pct"] = abs(w_base - s_base) / a_ref * 100.0
    out["gain_pct"] = abs(a_wake / a_ref - 1.0) * 100.0
    return out


def ramp(t_us):
    s_base, s_csa, s_in, a_ref = settled()
    tag = f"ramp{t_us}"
    t_end = T_RAMP0 + t_us * 1e-6
    t_meas = t_end + 10e-6
    tend = t_meas + 0.2e-6
    vals = run(tag, f"""\
{SEQ}
Vdda vdda 0 PWL(0 0 {T_RAMP0} 0 {t_end} {{vdd}})
Vddd vddd 0 {{vddd}}
Ven  en 0 PWL(0 0 {T_EN_RAMP} 0 {T_EN_RAMP + 1e-9} {{vddd}})
Xdet in vdda apd qsig=0 tsig=1
Xch  in outp outn pwr_en csa_rst out_clamp ready vdda vddd 0 oshin_channel
.control
set num_threads=1
* Gear integration in the ramp decks: with the trapezoidal rule the 1 ms ramp of release 0.1
* stopped with "timestep too small" on xch.xlsen.x some 20 ns after an out_clamp release. That
* stop fits ls_up's old default chain on x (doc/failures.md, "Temperature between the corners"),
* but today's channel runs the trapezoidal rule through with either ls_up, and no faster (1 ms
* ramp at tt: 25.6 against 26.1 minutes), so gear stays
option method=gear
save v(outp) v(outn) v(xch.csa_out) v(csa_rst) v(out_clamp) v(ready) v(in) v(vdda)
tran 1n {tend} 0 {TMAX_RAMP[t_us]} uic
let vd = v(outp) - v(outn)
meas tran r_base find vd at={t_meas}
meas tran r_csa find v(xch.csa_out) at={t_meas}
print r_base
print r_csa
{seq_measures()}
.endc
""")
    r_base, r_csa = need(vals, tag, "r_base", "r_csa")
    out = {"fs_mv": a_ref * 1e3}
    out.update(seq_figures(vals, tag, s_in))
    for k in ("ready_us", "rst_release_us", "clamp_release_us"):
        out[k] -= T_RAMP0 * 1e6  # from the start of the ramp
    out["baseline_pct"] = abs(r_base - s_base) / a_ref * 100.0
    out["csa_mv"] = abs(r_csa - s_csa) * 1e3
    return out


def main():
    args = sys.argv[1:]
    if args == ["wake"]:
        job = wake
    elif len(args) == 2 and args[0] == "ramp" and args[1].isdigit() and int(args[1]) in RAMPS_US:
        job = lambda: ramp(int(args[1]))  # noqa: E731
    else:
        sys.exit(f"usage: wake.py wake | wake.py ramp T  (T in {RAMPS_US}, us)")
    build = subprocess.run(["bash", os.path.join(ROOT, "benches", "seq_build.sh"), DIR],
                           capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit("wake: seq_build.sh failed:\n" + build.stdout + build.stderr)
    for k, v in job().items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
