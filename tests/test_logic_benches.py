# ------------------------------------------------------------------------------
# test_logic_benches.py    exit codes and figures of the logic benches
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FILES = [
    "tb/krimar_seq_tb.sv",
    "tb/krimar_seq_reset_tb.sv",
    "rtl/krimar_seq.sv",
    "model/krimar_core_model.sv",
    "benches/logic/sequencer.sh",
    "benches/logic/reset.sh",
    "tests/faults/tap_decode_swapped.patch",
    "build/logic/krimar_seq.v",
]


@pytest.fixture
def project(tmp_path):
    for name in FILES:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    (tmp_path / "run").mkdir()
    return tmp_path


def run_bench(project, script):
    environment = dict(os.environ, SIGNOFF_DIR=str(project / "run"))
    return subprocess.run(["bash", f"benches/logic/{script}"], cwd=project, env=environment,
                          capture_output=True, text=True, timeout=120)


def figure(output, name):
    values = re.findall(rf"^{name} = ([0-9.]+)$", output, re.MULTILINE)
    assert len(values) == 1, output[-2000:]
    return float(values[0])


def rebuild_netlist_later(project):
    netlist = project / "build/logic/krimar_seq.v"
    later = time.time() + 10
    os.utime(netlist, (later, later))


# Sequencer bench

def test_sequencer_clean_rtl_passes_every_check(project):
    result = run_bench(project, "sequencer.sh")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "checks") > 1000
    assert figure(result.stdout, "pass_fraction") == 1.0
    assert "FAIL" not in result.stdout


def test_sequencer_swapped_tap_decode_is_counted(project):
    patch = project / "tests/faults/tap_decode_swapped.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, check=True,
                   capture_output=True)
    result = run_bench(project, "sequencer.sh")
    assert result.returncode == 0, result.stderr
    assert 0.9 < figure(result.stdout, "pass_fraction") < 1.0
    assert re.search(r"^FAIL single_01_1p1\.data0 at [0-9.]+ ns$", result.stdout, re.MULTILINE)
    assert "FAIL single_00" not in result.stdout


def edit_rtl(project, old, new):
    source = project / "rtl/krimar_seq.sv"
    text = source.read_text()
    assert old in text
    source.write_text(text.replace(old, new))


def test_sequencer_taps_from_the_pins_are_counted(project):
    # Loading the taps from the pins on the edge that enters SETTLE, not from
    # the mode register, takes a pin that moved one period too late
    edit_rtl(project, "<= mode == MODE_MARGIN;", "<= margin_en;")
    edit_rtl(project, "decode_tap(mode);", "decode_tap(margin_en ? MODE_MARGIN : tap_sel);")
    result = run_bench(project, "sequencer.sh")
    assert result.returncode == 0, result.stderr
    assert 0.9 < figure(result.stdout, "pass_fraction") < 1.0
    assert re.search(r"^FAIL edge_tap_5_before\.strobe_taps at", result.stdout, re.MULTILINE)
    assert "FAIL edge_tap_3_" not in result.stdout
    assert "FAIL single_" not in result.stdout


def test_sequencer_taps_off_are_counted(project):
    edit_rtl(project, "<= {tap_low, 1'b0, tap_norm};", "<= {1'b0, 1'b0, tap_norm};")
    result = run_bench(project, "sequencer.sh")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "pass_fraction") < 1.0
    assert "taps not one-hot at" in result.stdout
    assert re.search(r"^FAIL margin_low_0p9\.taps_one_hot at", result.stdout, re.MULTILINE)


def test_sequencer_without_model_fails(project):
    (project / "model/krimar_core_model.sv").unlink()
    result = run_bench(project, "sequencer.sh")
    assert result.returncode != 0
    assert "pass_fraction" not in result.stdout


def test_sequencer_broken_rtl_fails(project):
    with open(project / "rtl/krimar_seq.sv", "a") as handle:
        handle.write("module broken (\n")
    result = run_bench(project, "sequencer.sh")
    assert result.returncode != 0
    assert "pass_fraction" not in result.stdout


def test_sequencer_missing_figure_line_fails(project):
    bench = project / "tb/krimar_seq_tb.sv"
    bench.write_text(bench.read_text().replace('"pass_fraction = ', '"fraction passed '))
    result = run_bench(project, "sequencer.sh")
    assert result.returncode != 0


# Reset bench

def test_reset_clean_views_are_known(project):
    rebuild_netlist_later(project)
    result = run_bench(project, "reset.sh")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "checked_bits") == 2 * 11 * 2 * 34
    assert figure(result.stdout, "known_fraction") == 1.0


def test_reset_unreset_flop_is_counted(project):
    source = project / "rtl/krimar_seq.sv"
    text = source.read_text()
    lacking = re.sub(r"\n\s*data\s*<= 1'b0;", "", text, count=1)
    assert lacking != text
    source.write_text(lacking)
    rebuild_netlist_later(project)
    result = run_bench(project, "reset.sh")
    assert result.returncode == 0, result.stderr
    assert 0.9 < figure(result.stdout, "known_fraction") < 1.0
    assert "FAIL rtl.data is x" in result.stdout
    assert "FAIL cells." not in result.stdout


def test_reset_stale_netlist_fails(project):
    (project / "rtl/krimar_seq.sv").touch()
    earlier = time.time() - 3600
    os.utime(project / "build/logic/krimar_seq.v", (earlier, earlier))
    result = run_bench(project, "reset.sh")
    assert result.returncode != 0
    assert "known_fraction" not in result.stdout


def test_reset_missing_netlist_fails(project):
    (project / "build/logic/krimar_seq.v").unlink()
    result = run_bench(project, "reset.sh")
    assert result.returncode != 0


def test_reset_unknown_kit_fails(project):
    rebuild_netlist_later(project)
    environment = dict(os.environ, SIGNOFF_DIR=str(project / "run"), PDK_ROOT="/opt/nokit")
    result = subprocess.run(["bash", "benches/logic/reset.sh"], cwd=project, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
