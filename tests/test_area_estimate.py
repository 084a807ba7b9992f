"""Area estimate of the blocks from their devices."""

import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY / "scripts" / "tables"))

import area_estimate  # noqa: E402

TOP = """* top
.subckt top a b vdd vss
xone a b vdd vss one
xtwo a b vdd vss two
xtwo2 a b vdd vss two
.ends top
"""
ONE = """.subckt one a b vdd vss
xm1 a b vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends one
"""
TWO = """.subckt two a b vdd vss
xr1 a b vss rppd w=0.6u l=9.6u
xc1 a b cap_cmim w=8.8u l=8.8u
.ends two
"""


def cells(tmp_path, one=ONE, two=TWO):
    for name, text in (("top", TOP), ("one", one), ("two", two)):
        (tmp_path / f"{name}.spice").write_text(text)
    return tmp_path


def run(folder, capsys, *drawn):
    status = area_estimate.main([str(folder), "--top", "top", "--drawn", *drawn])
    return status, capsys.readouterr()


def test_known_answer(tmp_path, capsys):
    # one: 2 fingers of 1 um, (2 * 1.62 + 1.22) * (1 + 0.6) = 7.136 um2, drawn at 71.36, so factor 10
    # two: resistor 1.0 * 10.0 = 10 um2 wired to 100, MIM 10 * 10 = 100, so 200 each and 400 for two
    status, out = run(cells(tmp_path), capsys, "one=71.36")
    assert status == 0, out.err
    assert "wiring_factor = 10.000" in out.out
    assert "two: 2 x 200 um2 (estimated" in out.out
    assert "total_um2 = 471" in out.out


def test_unknown_device_fails(tmp_path, capsys):
    folder = cells(tmp_path, two=TWO.replace("rppd", "nokit_res"))
    status, out = run(folder, capsys, "one=71.36")
    assert status == 1
    assert "no footprint for nokit_res" in out.err


def test_missing_width_fails(tmp_path, capsys):
    folder = cells(tmp_path, one=ONE.replace(" w=2u", ""))
    status, out = run(folder, capsys, "one=71.36")
    assert status == 1
    assert "has no w" in out.err


def test_length_in_metres_fails(tmp_path, capsys):
    folder = cells(tmp_path, one=ONE.replace("l=1u", "l=1e-6"))
    status, out = run(folder, capsys, "one=71.36")
    assert status == 1
    assert "not given in um" in out.err


@pytest.mark.parametrize("drawn", [[], ["nothere=10"]])
def test_no_usable_drawn_cell_fails(tmp_path, capsys, drawn):
    status, _ = run(cells(tmp_path), capsys, *drawn)
    assert status == 1
