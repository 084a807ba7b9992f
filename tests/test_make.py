# make check refuses a wrong kit, a missing PDK_ROOT and a missing tool

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_check(**overrides):
    env = dict(os.environ)
    args = ["make", "-s", "-C", str(ROOT), "check"]
    for key, value in overrides.items():
        if key == "PATH" or key == "PDK_ROOT":
            env[key] = value
        else:
            args.append(f"{key}={value}")
    return subprocess.run(args, env=env, capture_output=True, text=True)


def test_kit_on_this_machine_passes():
    result = run_check()
    assert result.returncode == 0, result.stderr


def test_unknown_kit_fails_with_its_name():
    result = run_check(KIT="nokit")
    assert result.returncode != 0
    assert "unknown kit 'nokit'" in result.stderr


def test_missing_pdk_root_fails():
    result = run_check(PDK_ROOT="")
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def test_missing_tool_fails(tmp_path):
    # a PATH with make and the shell's basics but no ngspice
    for name in ("make", "sh", "test", "echo"):
        found = shutil.which(name)
        if found:
            (tmp_path / name).symlink_to(found)
    result = run_check(PATH=str(tmp_path))
    assert result.returncode != 0
    assert "ngspice is not on PATH" in result.stderr
