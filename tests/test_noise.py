# ------------------------------------------------------------------------------
# test_noise.py    known-answer tests of the read noise estimate
# ------------------------------------------------------------------------------

import math

import pytest

from meas import noise

BOLTZMANN = 1.380649e-23


def quantities(kelvin, **changes):
    values = {
        "island_f": 350e-15,
        "unit_f": 25e-15,
        "rppd_ohm": 6000.0,
        "rppd_density": math.sqrt(4 * BOLTZMANN * kelvin * 6000.0),
        "sampled_v": 50e-6,
        "amplify_v": 3.2e-3,
    }
    values.update(changes)
    return values


def write_quantities(path, values):
    path.write_text("".join(f"{name} = {value:.9e}\n" for name, value in values.items()))


def figures(printed):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in printed.splitlines() if " = " in line)}


@pytest.fixture
def hot(run_dir, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    return run_dir


# Estimate

def test_parts_and_total_at_125_c(hot, capsys):
    kelvin = 398.15
    write_quantities(hot / "noise.txt", quantities(kelvin))
    assert noise.main(["--offset-mv", "3"]) == 0
    found = figures(capsys.readouterr().out)
    switch = math.sqrt(BOLTZMANN * kelvin * 350e-15 / 2) / 200e-15
    total = math.sqrt(50e-6 ** 2 + (3.2e-3 / 16) ** 2 + switch ** 2)
    assert found["switch_uv"] == pytest.approx(switch * 1e6, rel=1e-3)
    assert found["amplify_uv"] == pytest.approx(200, rel=1e-3)
    assert found["sampled_uv"] == pytest.approx(50, rel=1e-3)
    assert found["fuse_noise_mv"] == pytest.approx(1.5 * total * 1e3, rel=1e-3)
    assert found["flip_band_mv"] == pytest.approx(4.753 * 1.5 * total * 1e3, rel=1e-3)
    assert found["guard_band_mv"] == pytest.approx(3 + 4.753 * 1.5 * total * 1e3, rel=1e-3)
    assert found["rppd_noise_ratio"] == pytest.approx(1, rel=1e-3)


def test_switch_part_follows_temperature_and_island():
    cold, _, _ = noise.estimate(quantities(233.15), 233.15)
    hot, _, _ = noise.estimate(quantities(398.15), 398.15)
    assert hot["switch"] / cold["switch"] == pytest.approx(math.sqrt(398.15 / 233.15), rel=1e-6)
    wide, _, _ = noise.estimate(quantities(300, island_f=700e-15), 300)
    narrow, _, _ = noise.estimate(quantities(300), 300)
    assert wide["switch"] / narrow["switch"] == pytest.approx(math.sqrt(2), rel=1e-6)


# Missing or garbled input

def test_missing_file_or_temperature_fails(run_dir, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main(["--offset-mv", "3"]) == 1
    write_quantities(run_dir / "noise.txt", quantities(300.15))
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert noise.main(["--offset-mv", "3"]) == 1
    assert "fuse_noise_mv" not in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    ("island_f = 3.5e-13,0.0\n", "not a number"),
    ("unit_f = 2.5e-14\nunit_f = 2.5e-14\n", "twice"),
    ("sampled_v = 0\n", "above zero"),
    ("amplify_v = nan\n", "above zero"),
])
def test_garbled_quantities_fail(hot, text, message):
    values = quantities(398.15)
    name = text.split()[0]
    del values[name]
    path = hot / "noise.txt"
    write_quantities(path, values)
    path.write_text(path.read_text() + text)
    with pytest.raises(noise.MeasureError, match=message):
        noise.read_quantities(path)


def test_absent_quantity_fails(hot):
    values = quantities(398.15)
    del values["amplify_v"]
    write_quantities(hot / "noise.txt", values)
    with pytest.raises(noise.MeasureError, match="no amplify_v"):
        noise.read_quantities(hot / "noise.txt")


def test_silent_rppd_fails(hot, capsys):
    write_quantities(hot / "noise.txt", quantities(398.15, rppd_density=1e-12))
    assert noise.main(["--offset-mv", "3"]) == 1
    assert "not thermal" in capsys.readouterr().err
