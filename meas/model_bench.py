# ------------------------------------------------------------------------------
# model_bench.py    model characterisation and trip-ratio comparison
# ------------------------------------------------------------------------------
"""Characterises the real-number model from block runs at one corner, finds
the trip ratio of each tap on the model and on the transistors, and prints
the largest difference in percent of the tap ratio."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model" / "krimar_core_model.sv"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

TAPS = {"low": 0.75, "norm": 1.0, "high": 1.5}
PREAMP_STEP = 3e-3
BOLTZMANN_OVER_Q = 8.617333e-5

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
READ_LINE = re.compile(rf"^read at ratio ({NUMBER}): ({NUMBER})\s*$")
STROBE_LINE = re.compile(rf"^strobe at ({NUMBER}): ({NUMBER})\s*$")
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|"
                         r"no such vector|Unable to open|Undefined parameter|failed!")


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def read_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def need(values, name, where):
    if name not in values:
        raise MeasureError(f"{where}: no value of {name}")
    if not math.isfinite(values[name]):
        raise MeasureError(f"{where}: {name} is not finite")
    return values[name]


def check_log(text, where):
    for line in text.splitlines():
        if SPICE_ERROR.search(line):
            raise MeasureError(f"{where}: {line.strip()[:160]}")


def steps(text, pattern, prefix):
    points = []
    for line in text.splitlines():
        if line.startswith(prefix):
            match = pattern.match(line)
            if not match:
                raise MeasureError(f"unreadable line: {line.strip()[:80]}")
            points.append((float(match[1]), float(match[2])))
    return points


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

def bracket(points, half, where):
    """Midpoint between the highest input that gave 0 and the lowest that gave 1."""
    if not points:
        raise MeasureError(f"{where}: no decisions")
    zeros = [level for level, decision in points if decision < half]
    ones = [level for level, decision in points if decision >= half]
    if not zeros or not ones:
        side = "0" if ones == [] else "1"
        raise MeasureError(f"{where}: every decision was {side}, so the trip lies beyond the search range")
    if max(zeros) >= min(ones):
        raise MeasureError(f"{where}: decisions are not monotonic in the input")
    return 0.5 * (max(zeros) + min(ones)), min(ones) - max(zeros)


def trip_ratio(text, half, tap):
    where = f"{tap} tap transistor search"
    points = steps(text, READ_LINE, "read at ratio")
    if read_values(text).get("reads") != len(points):
        raise MeasureError(f"{where}: the read count does not match the reads listed")
    return bracket(points, half, where)


def latch_offset(text, half):
    """Input difference at which the latch turns to 1, as the model's offset (positive favours 1)."""
    threshold, _ = bracket(steps(text, STROBE_LINE, "strobe at"), half, "latch search")
    return -threshold


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

def preamp_parameters(outs, step):
    """Gain, memory and input offset from outputs of cycles 1 to 5.

    Cycles 1, 2 and 5 see F - S = 0 and cycles 3 and 4 see +step, with
    out(n) = gain (d(n) + offset) + memory out(n - 1). The offset comes from
    cycle 1, the first after reset, which holds no memory, as in a read.
    """
    if len(outs) < 5:
        raise MeasureError("preamplifier: fewer than five cycles")
    out1, out2, out3, out4, out5 = outs[:5]
    if out3 == out2:
        raise MeasureError("preamplifier: the step gave no output")
    memory = (out4 - out3) / (out3 - out2)
    gain = ((out3 - memory * out2) - (out5 - memory * out4)) / step
    if gain <= 0:
        raise MeasureError(f"preamplifier: gain {gain:.4g} is not positive")
    return gain, memory, out1 / gain


def clamp_slope(knee, open_fuse, open_sel, r_bleed, iread, temp):
    """n of V_F = V_K + n U_T ln(I_read / I_F) with the fuse open."""
    bleed = (open_fuse - open_sel) / r_bleed
    if bleed <= 0 or bleed >= iread or open_fuse <= knee:
        raise MeasureError("open fuse: node F is not held above the knee by the bleeder")
    return (open_fuse - knee) / (BOLTZMANN_OVER_Q * (temp + 273.15) * math.log(iread / bleed))


def error_pct(model, transistor):
    """Per tap |model - transistor| in percent of the tap ratio, and the worst."""
    missing = [tap for tap in TAPS if tap not in model or tap not in transistor]
    if missing:
        raise MeasureError(f"no trip ratio for the tap {missing[0]}")
    errors = {tap: 100 * abs(model[tap] - transistor[tap]) / TAPS[tap] for tap in TAPS}
    return errors, max(errors.values())


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def fill(template, fields):
    text = template.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if left := re.search(r"@[A-Z]+@", text):
        raise MeasureError(f"{template.name}: {left[0]} is not filled in")
    return text


def ngspice(folder, name, text, minutes):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              timeout=60 * minutes)
    result = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    check_log(result, name)
    return result


def run_model(folder, plusargs):
    binary = folder / "trip_search.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(DECKS / "trip_search.sv")],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary), *(f"+{key}={value:.9g}" for key, value in plusargs.items())],
                          capture_output=True, text=True, timeout=300)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "Error" in done.stdout:
        raise MeasureError(f"model trip search failed, see {folder / 'model.log'}")
    values = read_values(done.stdout)
    return {tap: need(values, f"trip_ratio_{tap}", "model") for tap in TAPS}


def characterise(folder, fields, vdd, temp):
    dc = read_values(ngspice(folder, "dc", fill(DECKS / "dc.sp", fields), 5))
    level = need(dc, "ladder4_v", "dc")
    r_ref = level / 20e-6
    r_bleed = need(dc, "r_bleed_ohm", "dc")
    iread = need(dc, "iread_a", "dc")
    knee = need(dc, "knee_v", "dc")
    iclamp = need(dc, "iclamp_a", "dc")
    parameters = {
        "temp": temp,
        "r_ref": r_ref,
        "r_switch": need(dc, "r_switch_ohm", "dc"),
        "bleed_ratio": r_bleed / r_ref,
        "knee_ratio": knee / (iclamp * r_ref),
        "clamp_slope": clamp_slope(knee, need(dc, "open_fuse_v", "dc"), need(dc, "open_sel_v", "dc"),
                                   r_bleed, iread, temp),
    }
    for tap in TAPS:
        parameters[f"ratio_{tap}"] = need(dc, f"sel_{tap}_v", "dc") / level

    preamp = read_values(ngspice(folder, "preamp", fill(DECKS / "preamp.sp", fields), 10))
    outs = [need(preamp, f"out_{cycle}", "preamp") for cycle in range(1, 7)]
    parameters["gain"], parameters["memory"], parameters["input_offset"] = preamp_parameters(outs, PREAMP_STEP)
    parameters["swing"] = abs(outs[5])

    latch = ngspice(folder, "latch", fill(DECKS / "latch.sp", fields), 5)
    parameters["latch_offset"] = latch_offset(latch, vdd / 2)

    bench = {"vdd": vdd, "iread": iread, "iref": need(dc, "iref_a", "dc"), "iclamp": iclamp, "ibias": 10e-6}
    return parameters, bench


def transistor_trips(folder, fields, vdd):
    trips, widths = {}, {}
    for tap, ratio in TAPS.items():
        levels = {name: ("0" if name == tap else "{vdd}") for name in TAPS}
        text = fill(DECKS / "trip.sp", fields | {"RATIO": ratio, "LOW": levels["low"], "NORM": levels["norm"],
                                                   "HIGH": levels["high"]})
        trips[tap], widths[tap] = trip_ratio(ngspice(folder, f"trip_{tap}", text, 10), vdd / 2, tap)
    return trips, widths


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        fields = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
                  "STDCELLS": Path(os.environ["PDK_ROOT"]) / STDCELLS, "ROOT": ROOT}
    except KeyError as missing:
        print(f"model bench: {missing} is not set; run it under signoff", file=sys.stderr)
        return 1
    try:
        parameters, bench = characterise(folder, fields, vdd, temp)
        for name, value in parameters.items():
            print(f"param_{name} = {value:.6g}")
        model = run_model(folder, parameters | bench)
        transistor, widths = transistor_trips(folder, fields, vdd)
        errors, worst = error_pct(model, transistor)
    except (MeasureError, subprocess.SubprocessError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for tap in TAPS:
        print(f"model_{tap} = {model[tap]:.6f}")
        print(f"transistor_{tap} = {transistor[tap]:.6f}")
        print(f"step_{tap} = {widths[tap]:.6f}")
        print(f"error_{tap}_pct = {errors[tap]:.4f}")
    print(f"trip_ratio_error_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
