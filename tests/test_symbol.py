# ------------------------------------------------------------------------------
# test_symbol.py    pin order of the top-level xschem symbol
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SYMBOL = ROOT / "xschem" / "krimar.sym"


def subckt_pins(text, name):
    """Pins of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"no .subckt {name}")


def symbol_pins(text):
    """Pin names of an xschem symbol, in netlist order."""
    return re.findall(r"^B 5 [-\d. ]+\{name=(\w+) ", text, re.MULTILINE)


def pin_points(text):
    points = {}
    for x1, y1, x2, y2, name in re.findall(r"^B 5 ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) \{name=(\w+) ", text, re.MULTILINE):
        points[name] = ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
    return points


def test_symbol_pins_follow_the_top_level():
    top = subckt_pins((ROOT / "spice" / "krimar.spice").read_text(), "krimar")
    assert symbol_pins(SYMBOL.read_text()) == top


def test_subckt_reader_fails_on_a_missing_cell():
    with pytest.raises(ValueError, match="no .subckt"):
        subckt_pins(".subckt other a b\n.ends\n", "krimar")


def test_xschem_netlists_the_symbol_in_pin_order(tmp_path):
    # Each pin gets a label of its own name, so the instance line lists the pins
    # in the order that xschem writes them. xschem exits with 10 here although
    # the netlist is complete, so the netlist itself is checked.
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{SYMBOL}}} 0 0 0 0 {{name=x1}}"]
    for index, (name, (x, y)) in enumerate(pin_points(SYMBOL.read_text()).items()):
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{index} lab={name}}}")
    (tmp_path / "top.sch").write_text("\n".join(lines) + "\n")
    (tmp_path / "home" / ".xschem").mkdir(parents=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                    "--tcl", "set undo_type memory", "-o", str(tmp_path), str(tmp_path / "top.sch")],
                   capture_output=True, env=os.environ | {"HOME": str(tmp_path / "home")})
    netlist = re.sub(r"\n\+", " ", (tmp_path / "top.spice").read_text())
    instance = next(line.split() for line in netlist.splitlines() if line.lower().startswith("x1 "))
    assert instance[1:-1] == subckt_pins((ROOT / "spice" / "krimar.spice").read_text(), "krimar")
    assert instance[-1] == "krimar"
    assert ".subckt krimar" not in netlist.lower()
