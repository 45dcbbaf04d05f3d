"""Tests of benches/shaper_rc.py (rppd R and MIM C at the specification's corners).

Refusals: every broken input (argument, limits file, kit, ngspice and its output) ends with a
message, exit 1 and no table; nothing is written into the run folder before the arguments,
the limits file and the kit's files are all read. A stand-in ngspice (a shell script first on
PATH) prints what a broken run would. One run on the kit itself checks the figures of a short
unit against the kit's card (rppd: rsh 260 Ohm/sq, weff = w + 0.012 um in the card and the
model together, two contacts of 35 Ohm um / w, tc1 +170 and tc1rc -950 ppm/K).
"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
TOOL = ROOT / "benches" / "shaper_rc.py"
LIMITS = ROOT / "signoff" / "oshin.limits.toml"

CORNERS = """
[[corner]]
name = "tt"
temp = 27
res = "typ"
cap = "typ"

[[corner]]
name = "slow_hot"
temp = 70
res = "wcs"
cap = "wcs"
"""


def kit_env():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not (Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        pytest.fail(f"the kit is missing under {root}")
    return dict(os.environ, PDK_ROOT=root)


def run(args, env=None, cwd=None):
    p = subprocess.run([sys.executable, str(TOOL)] + args, capture_output=True, text=True,
                       env=env or kit_env(), cwd=cwd, timeout=300)
    return p.returncode, p.stdout, p.stderr


def refused(tmp_path, args, message, env=None, out_made=False):
    out = tmp_path / "out"
    rc, stdout, stderr = run(["--out", str(out)] + args, env=env)
    assert rc == 1, (rc, stdout, stderr)
    assert message in stderr, stderr
    assert "rc_spread" not in stdout
    assert not (out / "shaper_rc.md").exists() and not (out / "shaper_rc.csv").exists()
    if not out_made:
        assert not out.exists(), "the run folder was written before all inputs were read"


def limits(tmp_path, text):
    f = tmp_path / "limits.toml"
    f.write_text(text)
    return ["--limits", str(f)]


@pytest.mark.parametrize("geom, message", [
    ("", "give W:L"),
    ("1", "give W:L"),
    ("1:", "empty"),
    (":1.5", "empty"),
    ("1:1.5:2", "give W:L"),
    ("1:1.5u", "not a plain number"),
    ("1:1.5 x", "not a plain number"),
    ("1:nan", "not a plain number"),
    ("1:inf", "not a plain number"),
    ("1:1e999", "not a finite positive number"),
    ("0:1.5", "not a finite positive number"),
    ("1:-1.5", "not a finite positive number"),
    ("one:1.5", "not a plain number"),
])
def test_refuses_geometry(tmp_path, geom, message):
    refused(tmp_path, ["--limits", str(LIMITS), geom], message)


def test_refuses_missing_arguments(tmp_path):
    rc, _, stderr = run(["1:1.5"])
    assert rc == 1 and "--out" in stderr
    refused(tmp_path, ["--limits", str(LIMITS)], "required")


def test_refuses_empty_out_and_cap(tmp_path):
    rc, _, stderr = run(["--out", " ", "--limits", str(LIMITS), "1:1.5"])
    assert rc == 1 and "--out: empty" in stderr
    for cap, message in (("", "empty"), ("50um", "not a plain number"), ("0", "not a finite")):
        refused(tmp_path, ["--limits", str(LIMITS), "--cap-um", cap, "1:1.5"], message)


def test_refuses_twice_given_geometry(tmp_path):
    refused(tmp_path, ["--limits", str(LIMITS), "1:1.5", "1.0:1.50"], "given twice")


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("", "no [[corner]] table"),
    ("[[corner]\nname = ", "not TOML"),
    ("kind = 'models'\n", "no [[corner]] table"),
    (CORNERS.replace('temp = 70\n', ''), "lacks temp"),
    (CORNERS.replace('temp = 70', 'temp = "hot"'), "is not a number"),
    (CORNERS.replace('temp = 70', 'temp = nan'), "is not a number"),
    (CORNERS.replace('res = "wcs"', 'res = "worst"'), "is not one of"),
    (CORNERS.replace('cap = "typ"', 'cap = "nokit"'), "is not one of"),
    (CORNERS.replace('"slow_hot"', '"tt"'), "appears twice"),
    (CORNERS.replace('"tt"', '"typical"'), "no corner named tt"),
])
def test_refuses_limits(tmp_path, text, message):
    if text is None:
        args = ["--limits", str(tmp_path / "none.toml")]
    else:
        args = limits(tmp_path, text)
    refused(tmp_path, args + ["1:1.5"], message)


def test_refuses_missing_kit(tmp_path):
    env = kit_env()
    env.pop("PDK_ROOT")
    refused(tmp_path, limits(tmp_path, CORNERS) + ["1:1.5"], "PDK_ROOT is not set", env=env)
    (tmp_path / "nokit").mkdir()
    env["PDK_ROOT"] = str(tmp_path / "nokit")
    refused(tmp_path, limits(tmp_path, CORNERS) + ["1:1.5"], "missing kit file", env=env)


def test_refuses_missing_ngspice(tmp_path):
    env = kit_env()
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    env["PATH"] = str(bin_dir)
    os.symlink(sys.executable, bin_dir / "python3")
    refused(tmp_path, limits(tmp_path, CORNERS) + ["1:1.5"], "missing tool: ngspice", env=env)


def stand_in(tmp_path, body):
    """A stand-in ngspice first on PATH: a shell script with the given body."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    f = bin_dir / "ngspice"
    f.write_text("#!/bin/sh\n" + body + "\n")
    f.chmod(0o755)
    env = kit_env()
    env["PATH"] = f"{bin_dir}{os.pathsep}{env['PATH']}"
    return env


GOOD = "echo 'R0 = 455.4'; echo 'D0 = 840.7'; echo 'C = 3.758e-12'"


@pytest.mark.parametrize("body, message", [
    ("exit 3", "ngspice exited 3"),
    ("echo 'R0 = 455.4'; echo 'D0 = 840.7'", "printed no C"),
    ("echo 'R0 = 455.4'; echo 'C = 3.758e-12'", "printed no D0"),
    (GOOD.replace("455.4", "nan"), "not a plain number"),
    (GOOD.replace("455.4", "455.4ohm"), "not a plain number"),
    (GOOD.replace("3.758e-12", "-3.758e-12"), "not a finite positive number"),
    (GOOD.replace("840.7", "0"), "not a finite positive number"),
    (GOOD.replace("840.7", ""), "printed no D0"),
    (GOOD + "; echo 'C = 3.758e-12'", "C printed twice"),
])
def test_refuses_broken_ngspice(tmp_path, body, message):
    env = stand_in(tmp_path, body)
    refused(tmp_path, limits(tmp_path, CORNERS) + ["1:1.5"], message, env=env, out_made=True)


def test_stand_in_passes(tmp_path):
    # the same stand-in with every figure in place is read: the refusals above are its faults
    env = stand_in(tmp_path, GOOD)
    rc, stdout, stderr = run(["--out", str(tmp_path / "out")] + limits(tmp_path, CORNERS)
                             + ["1:1.5"], env=env)
    assert rc == 0, stderr
    assert stdout.strip() == "rc_spread_1_1.5 = 1"


def test_kit_short_unit(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    out = tmp_path / "out"
    rc, stdout, stderr = run(["--out", str(out), "--limits", str(LIMITS), "1:1.5", "1:20"])
    assert rc == 0, stderr
    rows = (out / "shaper_rc.csv").read_text().splitlines()
    head = rows[0].split(",")
    unit = dict(zip(head, rows[1].split(",")))
    long_ = dict(zip(head, rows[2].split(",")))
    # the card: 260 x 1.5 / 1.012 + 2 x 35 = 455.4 Ohm, contacts 70 / 455.4 = 15.4 %
    assert float(unit["r_tt_ohm"]) == pytest.approx(260 * 1.5 / 1.012 + 70, rel=2e-3)
    assert float(unit["contact_pct"]) == pytest.approx(100 * 70 / 455.4, abs=0.2)
    # near-zero first-order coefficient with 15 % contacts, +155 ppm/K or so without
    assert abs(float(unit["tc_wcs_ppm_k"])) < 30 and abs(float(unit["tc_bcs_ppm_k"])) < 30
    assert 140 < float(long_["tc_wcs_ppm_k"]) < 170
    # MIM and body +-10 %: the short unit's spread is below the long one's, both near 1.45-1.52
    assert 1.43 < float(unit["rc_spread"]) < float(long_["rc_spread"]) < 1.53
    assert "rc_spread_1_1.5 = " in stdout and "rc_spread_1_20 = " in stdout
