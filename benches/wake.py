#!/usr/bin/env python3
"""wake: wake-up from power-down with the sequencer in d_cosim (specification, Definitions:
Wake-up; architecture, Budgets: Wake-up).

A command bench: signoff runs it once a corner from the project's root with SIGNOFF_DIR,
SIGNOFF_HEADER (models, temperature, .param vdd and vddd) and SIGNOFF_NETLIST (the leaf cells).
It builds the sequencer for d_cosim in SIGNOFF_DIR and runs three decks there:

  settled  the channel with its control lines held active by sources, as long after wake-up
           (the operating point is taken with the CSA reset closed, released at 0.2 us, as in
           benches/fixture_active.spice): the output before the pulse is the settled baseline
           (and the CSA output's settled level); a 1 pC pulse at 2 us gives the reference
           amplitude A_ref = full scale.
  wake     from long standby (the operating point with en low), en rises at t = 0, the
           sequencer runs from a 10 MHz clock source; the same 1 pC pulse starts at 10 us.
           Baseline error = |output at 10 us - settled baseline| / FS; gain error =
           |A_wake / A_ref - 1|, A_wake measured from the output at 10 us.
  ramp     en held high while vdda ramps from 0 to vdd in T_RAMP = 10 us, 100 us and 1 ms
           (issue "second review", case 2, and design review DR6), from a discharged chip
           (uic, every node at 0): ramp<N>_baseline_pct and ramp<N>_csa_mv are the baseline
           and the CSA output 10 us after the ramp ends, against the settled ones. The bias
           holds ready low while csa_core flags its output saturated high with `in` below its
           parked level (csa_sat), so the sequence re-runs until `in` has followed vdda.
           Gear integration (see the deck). Printed for the record; no row judges them yet.

Prints `name = number` lines. Exits non-zero, printing no figure of a failed deck, when the
build fails, ngspice fails, or a measure is missing (d_cosim without its .vvp runs on with the
bridges at their DC levels: the csa_rst edge is checked for that reason).
"""
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RAMPS_US = [10.0, 100.0, 1000.0]  # vdda ramp times of the ramp case, a fixed count of runs
T_PULSE = 10e-6              # the gain pulse starts 10 us after enable
Q_PULSE = "1p"               # full-scale charge


def env(name):
    val = os.environ.get(name)
    if not val:
        sys.exit(f"wake: {name} is not set (run through signoff)")
    return val


DIR = env("SIGNOFF_DIR")
VDDD = float(env("SIGNOFF_VDDD"))  # the corner's logic supply (control blocks need a number)
HEADER = env("SIGNOFF_HEADER")
NETLIST = env("SIGNOFF_NETLIST")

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


def main():
    build = subprocess.run(["bash", os.path.join(ROOT, "benches", "seq_build.sh"), DIR],
                           capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit("wake: seq_build.sh failed:\n" + build.stdout + build.stderr)

    # settled reference: control lines held active by sources
    settled = run("settled", f"""\
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vddd}}
Ven  pwr_en 0 {{vddd}}
Vrst csa_rst 0 PWL(0 {{vddd}} 0.2u {{vddd}} 0.21u 0)
Vclp out_clamp 0 0
.nodeset v(in)={{vdd-0.65}} v(xch.csa_out)={{vdd-0.38}}
.nodeset v(xch.pwr_en_a)={{vdd}} v(xch.rst_a)={{vdd}} v(xch.clamp_a)=0
Xdet in vdda apd qsig={Q_PULSE} tsig=2u
Xch  in outp outn pwr_en csa_rst out_clamp ready vdda vddd 0 oshin_channel
.control
set num_threads=1
save v(outp) v(outn) v(xch.csa_out)
tran 1n 6u 0 2n
let vd = v(outp) - v(outn)
let vc = v(xch.csa_out)
meas tran vbase avg vd from=1.5u to=2u
meas tran vcsa avg vc from=1.5u to=2u
meas tran vmax max vd from=2u to=6u
let aref = vmax - vbase
echo "s_base = $&vbase"
echo "s_csa = $&vcsa"
echo "s_aref = $&aref"
.endc
""")
    s_base, s_csa, a_ref = need(settled, "settled", "s_base", "s_csa", "s_aref")
    if a_ref <= 0:
        sys.exit("wake: the settled reference pulse has no positive amplitude")

    # wake-up from long standby with the sequencer
    wake = run("wake", f"""\
.include {ROOT}/benches/seq_cosim.inc
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vddd}}
Vclk clk 0 PULSE(0 {{vddd}} 50n 0.2n 0.2n 49.8n 100n)
Ven  en 0 PWL(0 0 1n {{vddd}})
Xseq clk en ready pwr_en csa_rst out_clamp oshin_seq_cosim
Xdet in vdda apd qsig={Q_PULSE} tsig={T_PULSE}
Xch  in outp outn pwr_en csa_rst out_clamp ready vdda vddd 0 oshin_channel
.control
set num_threads=1
save v(outp) v(outn) v(xch.csa_out) v(csa_rst) v(out_clamp) v(ready) v(in)
tran 2n 14u 0 5n
let vd = v(outp) - v(outn)
let half = {VDDD/2}
meas tran t_rdy when v(ready)=half rise=1
meas tran t_rst when v(csa_rst)=half fall=1
meas tran t_clp when v(out_clamp)=half fall=1
meas tran w_base find vd at={T_PULSE}
meas tran w_csa find v(xch.csa_out) at={T_PULSE}
meas tran w_in find v(in) at={T_PULSE}
meas tran w_max max vd from={T_PULSE} to=14u
let awake = w_max - w_base
let trdy = t_rdy*1e6
let trst = t_rst*1e6
let tclp = t_clp*1e6
echo "w_base = $&w_base"
echo "w_csa = $&w_csa"
echo "w_awake = $&awake"
echo "w_trdy = $&trdy"
echo "w_trst = $&trst"
echo "w_tclp = $&tclp"
.endc
""")
    w_base, w_csa, a_wake, t_rdy, t_rst, t_clp = need(
        wake, "wake", "w_base", "w_csa", "w_awake", "w_trdy", "w_trst", "w_tclp")

    fs = a_ref
    out = {
        "fs_mv": fs * 1e3,
        "ready_us": t_rdy,
        "rst_release_us": t_rst,
        "clamp_release_us": t_clp,
        "csa_settle_mv": abs(w_csa - s_csa) * 1e3,
        "baseline_pct": abs(w_base - s_base) / fs * 100.0,
        "gain_pct": abs(a_wake / a_ref - 1.0) * 100.0,
    }

    # vdda ramp with en high
    for tr in RAMPS_US:
        tag = f"ramp{int(tr)}"
        t_end = tr * 1e-6
        t_meas = t_end + 10e-6
        vals = run(tag, f"""\
.include {ROOT}/benches/seq_cosim.inc
Vdda vdda 0 PWL(0 0 {t_end} {{vdd}})
Vddd vddd 0 {{vddd}}
Vclk clk 0 PULSE(0 {{vddd}} 50n 0.2n 0.2n 49.8n 100n)
Ven  en 0 {{vddd}}
Xseq clk en ready pwr_en csa_rst out_clamp oshin_seq_cosim
Xdet in vdda apd qsig=0 tsig=1
Xch  in outp outn pwr_en csa_rst out_clamp ready vdda vddd 0 oshin_channel
.control
set num_threads=1
* Gear integration in the ramp decks only: with the default trapezoidal rule the 1 ms ramp
* stopped with "timestep too small" on xch.xlsen.x some 20 ns after an out_clamp release
* near vdda = 3.15 V (at 957.6 us with a 20 ns step limit, 947.97 us with 10 ns)
option method=gear
save v(outp) v(outn) v(xch.csa_out)
tran 5n {t_meas + 0.2e-6} 0 20n uic
let vd = v(outp) - v(outn)
meas tran r_base find vd at={t_meas}
meas tran r_csa find v(xch.csa_out) at={t_meas}
echo "r_base = $&r_base"
echo "r_csa = $&r_csa"
.endc
""")
        r_base, r_csa = need(vals, tag, "r_base", "r_csa")
        out[f"{tag}_baseline_pct"] = abs(r_base - s_base) / fs * 100.0
        out[f"{tag}_csa_mv"] = abs(r_csa - s_csa) * 1e3

    for k, v in out.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
