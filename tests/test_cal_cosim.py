"""Calibration logic in ngspice through d_cosim, against a comparator with a known offset."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
DECK = REPOSITORY / "tests" / "cases" / "cal_cosim.sp"
LIBRARY = REPOSITORY / "build" / "cosim" / "vouchop_cal_cosim.so"

LSB_MV = 0.3
MID_SCALE = 32
READY_LIMIT = 120
OFFSETS_MV = [3.1, -5.2]

RESULTS = [
    "cal_reset", "bal_reset", "strobe_reset", "ready_reset", "trimh_reset", "code_reset",
    "start_cycles", "cal_cycles", "release_cycles", "ready_cycles",
    "cal_final", "ready_final", "trimh_final", "code", "checks_failed",
] + [f"trial_code_{k}" for k in range(1, 7)]


def search(offset_mv):
    """Trial codes and final code of an ideal search against the deck's comparator."""
    code = 0
    trials = []
    for bit in reversed(range(6)):
        trial = code | 1 << bit
        trials.append(trial)
        if offset_mv - LSB_MV * (trial - MID_SCALE) > 0:
            code = trial
    return trials, code


@pytest.fixture(scope="module")
def library():
    for tool in ("make", "ngspice", "verilator"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    build = subprocess.run(
        ["make", "-C", str(REPOSITORY), "cosim"],
        capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    assert LIBRARY.is_file(), f"make cosim did not leave {LIBRARY}"
    return LIBRARY


@pytest.fixture(scope="module", params=OFFSETS_MV, ids=lambda offset: f"{offset:+}mV")
def run(request, library, tmp_path_factory):
    offset_mv = request.param
    text = DECK.read_text()

    # Library path and offset
    text, found = re.subn(r'simulation="[^"]*"', f'simulation="{library}"', text)
    assert found == 1, "no d_cosim model line in the deck"
    text, found = re.subn(r"^\.param offset = .*$", f".param offset = {offset_mv}m", text,
                          flags=re.MULTILINE)
    assert found == 1, "no offset parameter in the deck"

    folder = tmp_path_factory.mktemp("cal_cosim")
    deck = folder / DECK.name
    deck.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]

    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match[1]] = float(match[2])
    missing = [name for name in RESULTS if name not in values]
    assert not missing, f"deck printed no {missing}, log in {folder}"
    return offset_mv, values


def test_deck_checks(run):
    _, values = run
    assert values["checks_failed"] == 0


def test_final_code(run):
    offset_mv, values = run
    trials, code = search(offset_mv)
    assert [values[f"trial_code_{k}"] for k in range(1, 7)] == trials
    assert values["code"] == code
    assert values["cal_final"] == 0
    assert values["ready_final"] == 1
    assert values["trimh_final"] == 1


def test_ready_time(run):
    _, values = run
    assert values["start_cycles"] == 3
    assert values["release_cycles"] == 8
    assert values["ready_cycles"] <= READY_LIMIT


def test_reset_state(run):
    _, values = run
    assert values["cal_reset"] == 1
    assert values["bal_reset"] == 0
    assert values["strobe_reset"] == 0
    assert values["code_reset"] == MID_SCALE
    assert values["ready_reset"] == 0
    assert values["trimh_reset"] == 0

