"""Tests of the enc_cdet bench's post (benches/enc_cdet.py) and of the datasheet's reading of
its table (doc/datasheet.py): a sweep that stops, or a file that is missing, cut or not a
number, gives no figure and writes nothing (review of release 0.3, G3 and G5).

A run folder is made in pytest's tmp_path as benches/enc_cdet.spice leaves it: cdet_list.txt,
and for each capacitance a 10 fC pulse (CR-RC^3 from 2 us, baseline and tail in 1-4 us) and a
CR-RC^3 white-noise spectrum (0.1 Hz to 1 GHz).
"""
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
POST = ROOT / "benches" / "enc_cdet.py"
E_PER_FC = 6241.509
TAU = 83e-9
T0 = 2e-6
CDETS = ["0.001", "50", "100", "280", "400"]


def write_wrdata(path, x, y):
    with open(path, "w") as fh:
        for a, b in zip(x, y):
            fh.write(f" {a:.15e}  {b:.15e}\n")


def gain_of(cdet):
    return 1.0 + 1e-4 * cdet          # mV/fC, any smooth function


def density_of(cdet):
    return 1e-7 * (1 + cdet / 300.0)  # V/rtHz at the shaper's input, white


def make_run(d, cdets=CDETS, skip_pulse=None, skip_noise=None):
    (d / "cdet_list.txt").write_text('"' + " ".join(cdets) + '"\n')
    t = np.concatenate((np.linspace(1e-6, T0, 200)[:-1], T0 + np.linspace(0, 2e-6, 4001)))
    f = 10.0 ** np.arange(-1, 9.0001, 0.05)
    for c in cdets:
        cd = float(c)
        x = np.clip((t - T0) / TAU, 0, None)
        peak = 10 * gain_of(cd) * 1e-3                # V at 10 fC
        v = 0.2 + peak * x ** 3 * np.exp(-x) / (27 * math.exp(-3))
        if c != skip_pulse:
            write_wrdata(d / f"pulse_c{c}.txt", t, v)
        w = 2 * math.pi * f * TAU
        s = density_of(cd) * np.sqrt(w ** 2 / (1 + w ** 2) ** 4)
        if c != skip_noise:
            write_wrdata(d / f"onoise_c{c}.txt", f, s)
    return d


def run_post(d):
    p = subprocess.run([sys.executable, str(POST), str(d)], capture_output=True, text=True,
                       timeout=60)
    return p.returncode, p.stdout, p.stderr


def figures(out):
    vals = {}
    for line in out.splitlines():
        name, eq, num = line.partition(" = ")
        assert eq, f"unexpected output line {line!r}"
        vals[name] = float(num)
    return vals


def expected_enc(cd):
    beta = math.gamma(1.5) * math.gamma(2.5) / math.gamma(4)
    ms = density_of(cd) ** 2 * beta / (4 * math.pi * TAU)
    return math.sqrt(ms) * 1e3 / gain_of(cd)


def test_whole_sweep(tmp_path):
    d = make_run(tmp_path)
    code, out, err = run_post(d)
    assert code == 0, err
    v = figures(out)
    encs = {c: expected_enc(float(c)) for c in CDETS}
    assert v["enc_max_fc"] == pytest.approx(max(encs.values()), rel=2e-3)
    assert v["enc_280_fc"] == pytest.approx(encs["280"], rel=2e-3)
    ratio = max(encs[c] * E_PER_FC / (2486 + 6.5 * float(c)) for c in CDETS)
    assert v["proto_ratio_max"] == pytest.approx(ratio, rel=2e-3)
    rows = (d / "enc_cdet.csv").read_text().splitlines()
    assert rows[0] == "cdet_pf,gain_mv_fc,enc_fc,enc_e,proto_e,ratio"
    assert len(rows) == 1 + len(CDETS)
    for line, c in zip(rows[1:], CDETS):
        cd, gain, enc, enc_e, proto, r = map(float, line.split(","))
        assert cd == float(c)
        assert gain == pytest.approx(gain_of(cd), rel=1e-3)
        assert enc_e == pytest.approx(enc * E_PER_FC, rel=1e-5)
        assert proto == pytest.approx(2486 + 6.5 * cd, rel=1e-5)


def assert_stops(d, word):
    code, out, err = run_post(d)
    assert code != 0
    assert "=" not in out, f"a figure was printed: {out!r}"
    assert word in err, err
    assert not (d / "enc_cdet.csv").exists(), "the table was written"


def test_sweep_stopped_by_the_deck(tmp_path):
    # the deck ends the sweep at a transient that stops: no pulse file from there on, no noise
    d = make_run(tmp_path)
    for c in ("280", "400"):
        os.remove(d / f"pulse_c{c}.txt")
    for c in CDETS:
        os.remove(d / f"onoise_c{c}.txt")
    assert_stops(d, "Cdet = 280 pF")


def test_missing_point_is_named(tmp_path):
    assert_stops(make_run(tmp_path, skip_pulse="100"), "Cdet = 100 pF")


def test_missing_spectrum(tmp_path):
    assert_stops(make_run(tmp_path, skip_noise="400"), "Cdet = 400 pF")


def test_cut_pulse(tmp_path):
    d = make_run(tmp_path)
    p = d / "pulse_c50.txt"
    lines = p.read_text().splitlines(keepends=True)
    p.write_text("".join(lines[:len(lines) // 2]))          # stops before 4 us
    assert_stops(d, "Cdet = 50 pF")


def test_nan_in_spectrum(tmp_path):
    d = make_run(tmp_path)
    p = d / "onoise_c280.txt"
    lines = p.read_text().splitlines(keepends=True)
    lines[10] = lines[10].split()[0] + "  nan\n"
    p.write_text("".join(lines))
    assert_stops(d, "Cdet = 280 pF")


def test_text_after_a_number_in_the_list(tmp_path):
    d = make_run(tmp_path)
    (d / "cdet_list.txt").write_text('"0.001 50 100pF 280 400"\n')
    assert_stops(d, "100pF")


def test_list_cut_off(tmp_path):
    d = make_run(tmp_path)
    (d / "cdet_list.txt").write_text('"0.001 50 100 280 400"')
    assert_stops(d, "cut off")


# ---- doc/datasheet.py: its reading of the table ----------------------------------------------

def datasheet():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def table_run(tmp_path, text):
    d = tmp_path / "run" / "spec" / "enc_cdet" / "tt_temp_-20"
    d.mkdir(parents=True)
    (d / "enc_cdet.csv").write_text(text)
    return tmp_path / "run"


GOOD = ("cdet_pf,gain_mv_fc,enc_fc,enc_e,proto_e,ratio\n"
        + "".join(f"{c:g},1.02,{q:.6g},{q * E_PER_FC:.6g},{2486 + 6.5 * c:.6g},"
                  f"{q * E_PER_FC / (2486 + 6.5 * c):.6g}\n"
                  for c, q in ((0.001, 0.31), (200, 0.47), (400, 0.66))))


def test_datasheet_reads_the_table(tmp_path):
    a = datasheet().read_enc_cdet(str(table_run(tmp_path, GOOD)))
    assert a.shape == (3, 6)
    assert a[2, 2] == pytest.approx(0.66)


@pytest.mark.parametrize("bad", [
    GOOD[:-1],                                             # last line cut
    GOOD.replace("0.47", "nan"),                           # not finite
    GOOD.replace("1.02,0.47", "1.02,0.47x"),               # text after a number
    GOOD.replace("200,", "500,"),                          # capacitance not rising
    GOOD.replace("cdet_pf", "cdet"),                       # not the bench's table
    GOOD.replace(f"{0.47 * E_PER_FC:.6g}", "1"),           # electrons not the fC figure
    "cdet_pf,gain_mv_fc,enc_fc,enc_e,proto_e,ratio\n",    # no point
])
def test_datasheet_refuses_a_broken_table(tmp_path, bad):
    ds = datasheet()
    with pytest.raises(ds.Missing):
        ds.read_enc_cdet(str(table_run(tmp_path, bad)))


def test_datasheet_writes_nothing_from_an_incomplete_run(tmp_path):
    doc = ROOT / "doc"
    before = {p: p.stat().st_mtime_ns for p in doc.iterdir() if p.is_file()}
    run = table_run(tmp_path, GOOD)                        # the table alone: the rest missing
    p = subprocess.run([sys.executable, str(doc / "datasheet.py"), str(run)],
                       capture_output=True, text=True, timeout=120)
    assert p.returncode != 0
    assert "nothing written" in p.stderr
    after = {p: p.stat().st_mtime_ns for p in doc.iterdir() if p.is_file()}
    assert after == before
