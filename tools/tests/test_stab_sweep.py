"""Tests of the stability bench's sweep logic (benches/stab_csa.spice; review of release 0.3, G1
and G5): its control block, taken from the deck itself, runs in ngspice on a stand-in loop that
needs no kit. The stand-in has the bench's names (in, ing, Vlp, Ilp, Vrst, the detector Xdet
from benches/apd.spice): an amplifier of gain -A with one pole from ing to out, its input
capacitance Cg = 10 pF on ing (the input device's gates), C1 = 8 pF from out to in, 1 GOhm across
it for the DC point.

Closed form: T(s) = A / (1 + s tau) x C1 / (C1 + Cdet + Cg), one pole, so every crossing has a
phase margin near 90 deg; with A = 1e4 every point of 0.001 to 400 pF crosses 0 dB below 2 GHz.
With A = 20 the loop gain at 150 pF and above never reaches 0 dB: the bench must stop there,
print no figure (not the earlier points' values) and exit non-zero.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent.parent / "benches"

STAND_IN = """* stand-in loop for the stab_csa bench's control block
.param vdd=3.3
.include {apd}
Vdd vdda 0 {{vdd}}
Vrst rst 0 0
Xdet in vdda apd ileak=1p
Vlp in ing dc 0 ac 0
Ilp 0 ing dc 0 ac 0
Cg ing vdda 10p
Eamp n1 0 ing 0 {gain}
Rp n1 out 1k
Cp out 0 {cp}
C1 out in 8p
R1 out in 1g
"""


def control_block():
    text = (BENCHES / "stab_csa.spice").read_text()
    m = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    assert m, "benches/stab_csa.spice has no .control block"
    return m.group(0)


def run_stand_in(tmp_path, gain, cp):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    deck = STAND_IN.format(apd=BENCHES / "apd.spice", gain=gain, cp=cp) + control_block() + ".end\n"
    (tmp_path / "run.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    figs = {}
    for line in p.stdout.splitlines():
        m = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
    return p.returncode, figs, p.stdout


def test_sweep_prints_every_figure(tmp_path):
    # A = 1e4, tau = 1k x 1 nF = 1 us: crossover A C1 / (2 pi tau (C1 + Cdet)), 1.6 GHz to 32 MHz
    rc, figs, out = run_stand_in(tmp_path, gain=-1e4, cp="1n")
    assert rc == 0, out[-2000:]
    for name in ("pm_deg", "ugf_mhz", "pm0_deg", "ugf0_mhz", "pm_min_deg", "pm_rst_min_deg"):
        assert name in figs, f"no figure {name}"
    # one pole: margins near 90 deg; crossover at 280 pF = 1e4 x 8/298 / (2 pi 1 us) = 42.7 MHz
    assert 80 < figs["pm_min_deg"] <= figs["pm0_deg"] + 1e-9
    assert figs["ugf_mhz"] == pytest.approx(1e4 * 8 / 298 / (2 * 3.141592653589793), rel=0.05)
    for c in ("0.001", "25", "280", "400"):
        assert (tmp_path / f"loop_c{c}_v.txt").is_file() and (tmp_path / f"loop_c{c}_i.txt").is_file()


def test_sweep_stops_without_crossing(tmp_path):
    rc, figs, out = run_stand_in(tmp_path, gain=-20, cp="1n")
    assert rc != 0, "the bench went on without a crossing"
    assert figs == {}, f"figures printed after a failed point: {figs}"
    assert "no falling 0 dB crossing" in out
