# ------------------------------------------------------------------------------
# test_setup.py    kit check and Python set-up of the build
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make(*arguments, **environment):
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    return subprocess.run(["make", "-s", *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=60, env={**os.environ, **environment})


def test_kit_check_stops_a_wrong_kit(tmp_path):
    done = make("kit", PDK_ROOT=str(tmp_path / "nokit"))
    assert done.returncode != 0
    assert "nokit/ihp-sg13g2/libs.tech/xschem/xschemrc is missing" in done.stderr


def test_kit_check_passes_the_installed_kit():
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not (Path(kit) / "ihp-sg13g2").is_dir():
        pytest.fail(f"no ihp-sg13g2 under {kit}")
    assert make("kit", PDK_ROOT=kit).returncode == 0


def test_netlist_is_not_built_from_a_wrong_kit(tmp_path):
    build = tmp_path / "build"
    netlist = build / "xschem" / "preamp.spice"
    done = make(f"BUILD={build}", str(netlist), PDK_ROOT=str(tmp_path / "nokit"))
    assert done.returncode != 0
    assert "is missing" in done.stderr
    assert not netlist.exists()


def test_python_set_up_installs_nothing_that_is_there():
    done = subprocess.run(["bash", "scripts/python_env.sh", "json", "os:os"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0
    assert "installing" not in done.stdout
