import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

SPEC = importlib.util.spec_from_file_location("blockrun", ROOT / "tools" / "blockrun.py")
blockrun = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(blockrun)

CROSSING = '[[corner]]\nname = "{name}"\nvdd = 2.75\ntemp = -40\nres = "{res}"\n'


def test_crossings_join_the_locked_corners():
    table = blockrun.corners()
    assert {"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"} <= set(table)
    assert {"ss_cold_high", "ff_hot_low"} <= set(table)
    assert table["ff_hot_low"]["vdd"] == 2.25 and table["ff_hot_low"]["temp"] == 125


def test_crossing_named_like_a_corner_fails(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text(CROSSING.format(name="ss_cold", res="wcs"))
    with pytest.raises(ValueError, match="already a corner"):
        blockrun.corners(path)


@pytest.mark.parametrize("text, message", [
    (CROSSING.format(name="a", res="nokit"), "res = 'nokit'"),
    (CROSSING.format(name="a", res="wcs") + "supply = 2.5\n", "unknown keys"),
    (CROSSING.format(name="a", res="wcs") * 2, "defined twice"),
    ('[[corner]]\nname = "a"\ntemp = 27\n', "lacks"),
])
def test_bad_crossing_fails(tmp_path, text, message):
    path = tmp_path / "crossings.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        blockrun.crossings(path)


def test_figure_lines():
    text = "Circuit: x\nic_in = 1.6e-3\nin_a                =  8.9e-01\nvce_max_v = nan\n"
    lines, bad = blockrun.figure_lines(text)
    assert lines == ["ic_in = 1.6e-3", "vce_max_v = nan"]
    assert bad == ["vce_max_v"]
