"""Tests of the datasheet's power-up swing figure (doc/datasheet.py, wake_swing and
replace_block with inline=True): the largest |outp - outn| from en to the wake bench's charge over every corner,
with its corner, set into a sentence of doc/datasheet.md; a waveform that does not cover that
window, or markers that are missing, doubled or span lines, give no figure.
"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]


def datasheet():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def wave(peak, t_peak=0.4e-6, t_end=14e-6, pulse=1.0):
    """wrdata's layout of the wake bench: time, then each of six vectors with its time column.
    The power-up swing is a Gaussian of height `peak` at t_peak; the charge at 10 us adds a
    larger step (`pulse`), which the figure must leave out."""
    t = np.linspace(0, t_end, 3000)
    vd = peak * np.exp(-((t - t_peak) / 0.1e-6) ** 2) + pulse * (t >= 10e-6)
    return np.column_stack([t, vd] * 6)


def test_largest_swing_and_its_corner():
    ds = datasheet()
    data = {c: wave(0.6) for c in ds.CORNERS}
    data[ds.CORNERS[-1]] = wave(-0.98)                # negative swings count by magnitude
    assert ds.wake_swing(data) == f"1.0 V ({ds.CORNERS[-1]})"


def test_the_charge_is_left_out():
    ds = datasheet()
    data = {c: wave(0.3, pulse=1.5) for c in ds.CORNERS}
    assert ds.wake_swing(data) == f"0.3 V ({ds.CORNERS[0]})"


def test_a_cut_waveform_gives_no_figure():
    ds = datasheet()
    data = {c: wave(0.6) for c in ds.CORNERS}
    data[ds.CORNERS[1]] = wave(0.6, t_end=5e-6)       # stops before the charge's time
    with pytest.raises(ds.Missing):
        ds.wake_swing(data)


@pytest.mark.parametrize("text", [
    "swings by up to about 0.8 V for",                                           # no markers
    "about <!-- datasheet:wake_swing -->0.8 V for",                              # no end
    "about <!-- datasheet:wake_swing -->0.8\nV<!-- /datasheet:wake_swing -->",   # spans lines
    ("<!-- datasheet:wake_swing -->a<!-- /datasheet:wake_swing --> "
     "<!-- datasheet:wake_swing -->b<!-- /datasheet:wake_swing -->"),            # twice
])
def test_broken_markers_give_no_figure(text):
    ds = datasheet()
    with pytest.raises(ds.Missing):
        ds.replace_block(text, "wake_swing", "1.0 V (slow_hot)", inline=True)


def test_figure_set_into_its_sentence():
    ds = datasheet()
    text = "by up to about <!-- datasheet:wake_swing -->0.8 V<!-- /datasheet:wake_swing --> for"
    assert ds.replace_block(text, "wake_swing", "1.0 V (slow_hot)", inline=True) == (
        "by up to about <!-- datasheet:wake_swing -->1.0 V (slow_hot)"
        "<!-- /datasheet:wake_swing --> for")
