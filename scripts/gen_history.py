#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_history.py    read-history bench decks by paired bisection
# ------------------------------------------------------------------------------
"""Type out the read-history decks.

Each deck runs pairs of back-to-back reads in one transient: a conditioning
read of an open or an intact fuse, then a test read of a fuse near a tap
ratio. The test fuse of each pair comes from one of two bisections, after an
open and after an intact read. The pairs either alternate between the two,
or run the intact search first and then the open search in a window around
its result. The transient stops after each test read, takes the decision
from cmp_q, and sets the test fuse of the next pair while it is switched off.
"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

from scripts.gen_benches import EDGE, FIRST_SLOT, PERIOD, RESET_RELEASE, pwl
from scripts.gen_benches import SETTLE_PERIODS as SETTLE
from scripts.gen_benches import STEP_PERIODS as STEP

STROBE = SETTLE + 2           # edge entering CAPTURE, from the start of a step

ENABLE = FIRST_SLOT + 10e-9   # read_en rise, 10 ns after a clk edge
FIRST_READ = FIRST_SLOT + 3 * PERIOD
LEGS_AHEAD = FIRST_READ - ENABLE
FUSE_DELAY = 0.75 * PERIOD    # fuse change into a read, as in gen_benches
PIN_DELAY = 0.6 * PERIOD      # margin_en change into a read
I_READ = 20e-6
INTACT = 0.02
TAP_RATIOS = {"normal": 1.0, "low": 0.75, "high": 1.5}
TAP_STEPS = {"normal": 0, "low": 1, "high": 2}


@dataclasses.dataclass
class History:
    tap: str = "normal"       # tap whose step is tested; low and high are margin reads
    reads: int = 8            # bisection reads after each kind of read
    span_mv: float = 6.4      # search from minus to plus this, at the fuse node
    path: bool = True         # with the sequencer, or krimar_core on its schedule
    delay: float = 0.0        # clock to output of the sequencer's flops (core decks)
    start: float = FIRST_READ # first read; the core decks need no reset and synchroniser
    window_mv: float = 0.0    # open search around the intact trip; 0 alternates the two

    @property
    def open_reads(self):
        return round(math.log2(2 * self.window_mv / self.step_mv)) if self.window_mv else self.reads

    def after_intact(self, pair):
        return pair < self.reads if self.window_mv else pair % 2 == 1

    @property
    def margin(self):
        return self.tap != "normal"

    @property
    def step_mv(self):
        return 2 * self.span_mv / 2 ** self.reads

    @property
    def pairs(self):
        return self.reads + self.open_reads

    @property
    def test_periods(self):
        return 3 * STEP if self.margin else STEP

    @property
    def pair_length(self):
        return (STEP + self.test_periods) * PERIOD

    def condition_start(self, pair):
        return self.start + pair * self.pair_length

    def test_start(self, pair):
        return self.condition_start(pair) + STEP * PERIOD

    def decide_time(self, pair):
        """cmp_q holds the tested step's decision a period after its strobe."""
        step = self.test_start(pair) + TAP_STEPS[self.tap] * STEP * PERIOD
        return step + (STROBE + 1) * PERIOD

    def change_time(self, pair):
        """After the next conditioning fuse is in and the test fuse is off."""
        return self.condition_start(pair + 1) + FUSE_DELAY + 10e-9

    @property
    def stop(self):
        return self.decide_time(self.pairs - 1) + 1e-9


def check(history):
    if history.tap not in TAP_RATIOS:
        raise ValueError(f"unknown tap {history.tap}")
    if history.reads < 2 or history.span_mv <= 0:
        raise ValueError("a search needs two reads and a span")
    if abs(history.step_mv - 0.05) > 1e-9:
        raise ValueError(f"final step {history.step_mv:.4f} mV, not 0.05 mV")
    if history.window_mv and abs(2 * history.window_mv / 2 ** history.open_reads - history.step_mv) > 1e-9:
        raise ValueError(f"window {history.window_mv} mV is no power of two of steps")
    for pair in range(history.pairs):
        if not history.decide_time(pair) < history.change_time(pair):
            raise ValueError("the decision comes after the next fuse change")


def fuse_controls(history):
    """Switch controls of the intact and the test fuse; neither is an open fuse."""
    intact, test = [(0, 0)], [(0, 0)]
    for pair in range(history.pairs):
        condition = history.condition_start(pair)
        change = history.start - LEGS_AHEAD - 15e-9 if pair == 0 else condition + FUSE_DELAY
        intact.append((change, int(history.after_intact(pair))))
        test.append((change, 0))
        change = history.test_start(pair) + FUSE_DELAY
        intact.append((change, 0))
        test.append((change, 1))
    return intact, test


def margin_pin(history):
    """margin_en for each next read, set just after the read before has begun."""
    points = [(0, 0)]
    if history.margin:
        for pair in range(history.pairs):
            points.append((history.condition_start(pair) + PIN_DELAY, 1))
            points.append((history.test_start(pair) + PIN_DELAY, 0))
    return points


def core_schedule(history):
    """leg_en, amp_rst_n, cds_en and the taps as the sequencer gives them."""
    delay = history.delay
    reads = []
    for pair in range(history.pairs):
        reads.append((history.condition_start(pair), "normal"))
        for step in range(3 if history.margin else 1):
            reads.append((history.test_start(pair) + step * STEP * PERIOD, ("normal", "low", "high")[step]))
    reset, cds = [(0, 0)], [(0, 0)]
    taps = {tap: [(0, int(tap == "normal"))] for tap in TAP_RATIOS}
    for start, tap in reads:
        reset.append((start + delay, 0))
        reset.append((start + SETTLE * PERIOD + delay, 1))
        cds.append((start + (STROBE - 0.5) * PERIOD + delay, 1))
        cds.append((start + (STROBE + 0.5) * PERIOD + delay, 0))
        for name, points in taps.items():
            points.append((start + delay, int(name == tap)))
    return {"leg": [(0, 0), (history.start - LEGS_AHEAD, 1)], "rst": reset, "cds": cds,
            "low": taps["low"], "norm": taps["normal"], "high": taps["high"]}


def kind(pair, name, history, indent="  "):
    if history.window_mv:
        return (f"{indent}let {name} = 0\n{indent}if {pair} < {history.reads}\n"
                f"{indent}  let {name} = 1\n{indent}end\n")
    return f"{indent}let {name} = {pair} - 2 * floor({pair} / 2)\n"


def window(history):
    """The open search starts around the intact trip once that is found."""
    if not history.window_mv:
        return ""
    return (f"    if pair = {history.reads}\n"
            f"      let lower[0] = (lower[1] + upper[1]) / 2 - {history.window_mv:g}\n"
            f"      let upper[0] = (lower[1] + upper[1]) / 2 + {history.window_mv:g}\n"
            f"    end\n")


def limits(history):
    if history.window_mv:
        return (f"plus and minus {history.span_mv:g} mV after an intact read,"
                f" or {history.window_mv:g} mV from that trip after an open read")
    return f"plus and minus {history.span_mv:g} mV at the fuse node"


def control(history, probe, waves=()):
    tap_ratio = TAP_RATIOS[history.tap]
    first = history.test_start(0)
    return f"""\
.control
set num_threads=1
op
let r_ref = v(rep_sel) / {I_READ:g}
echo "r_ref_ohm = $&r_ref"
let value = {INTACT:g} * r_ref
alter rf_intact = value
let value = {tap_ratio:g} * r_ref
alter rf_test = value
set r_ref = "$&r_ref"
let half = v(vbench) / 2
set half = "$&half"
save {" ".join([probe.removeprefix("v(").removesuffix(")"), *waves])}
let when = {history.decide_time(0):.6e}
stop when time = $&when
tran 0.1n {history.stop * 1e9:.3f}n 0 1n

* Two bisections, after an open read (0) and an intact one (1)
let unit = 1e-3 / {I_READ:g}
let base = {tap_ratio:g} * $r_ref
let lower = vector(2) * 0 - {history.span_mv:g}
let upper = vector(2) * 0 + {history.span_mv:g}
let moved_lower = vector(2) * 0
let moved_upper = vector(2) * 0
let first = {first:.6e}
let pair_length = {history.pair_length:.6e}
let decide_offset = {history.decide_time(0) - first:.6e}
let change_offset = {history.change_time(0) - first:.6e}
let pair = 0
while pair < {history.pairs}
{kind("pair", "kind", history)}  let last = length({probe}) - 1
  let decision = {probe}[last]
  let middle = (lower[kind] + upper[kind]) / 2
  if decision > $half
    let upper[kind] = middle
    let moved_upper[kind] = 1
  else
    let lower[kind] = middle
    let moved_lower[kind] = 1
  end
  echo "pair $&pair after $&kind (0 open, 1 intact): fuse at $&middle mV reads $&decision"
  let pair = pair + 1
  if pair < {history.pairs}
    let when = first + (pair - 1) * pair_length + change_offset
    stop when time = $&when
    resume
{kind("pair", "next", history, "    ")}{window(history)}    let fuse_test = base + unit * (lower[next] + upper[next]) / 2
    alter rf_test = fuse_test
    let when = first + pair * pair_length + decide_offset
    stop when time = $&when
    resume
  end
end
{f"wrdata waves.txt {' '.join(f'v({node})' for node in waves)}" if waves else ""}
let inside = moved_lower[0] * moved_upper[0] * moved_lower[1] * moved_upper[1]
if inside = 0
  echo "Error: a trip point lies outside its search, {limits(history)}"
else
  let trip_open = (lower[0] + upper[0]) / 2
  let trip_intact = (lower[1] + upper[1]) / 2
  echo "trip_open_mv = $&trip_open"
  echo "trip_intact_mv = $&trip_intact"
  let history = trip_open - trip_intact
  echo "history_mv = $&history"
end
.endc
"""


PATH_WAVES = ("fuse", "xdut.xcore.sel", "xdut.xcore.outp", "xdut.xcore.outn", "xdut.xcore.xlegs.clamp_gate",
              "xdut.amp_rst_n", "xdut.cds_en", "xdut.tap_norm", "xdut.leg_en", "clk", "iread")


def path_deck(title, history):
    intact, test = fuse_controls(history)
    enable = [(0, 0), (ENABLE, 1)]
    return "\n".join([
        title, "",
        "* " + "-" * 78, f"* {title.split()[0]}    generated by scripts/gen_history.py; do not edit", "* " + "-" * 78, "",
        ".include include/path_fixture.inc", "",
        "* Clock and reset (complements: clk rises at every multiple of 50 ns)",
        f"vs_clk s_clk 0 pulse(0 {{vdd}} {PERIOD / 2 * 1e9:.3f}n {EDGE * 1e9:.3f}n {EDGE * 1e9:.3f}n"
        f" {(PERIOD / 2 - EDGE) * 1e9:.3f}n {PERIOD * 1e9:.3f}n)",
        f"vs_rst s_rst 0 {pwl([(0, 1), (RESET_RELEASE, 0)], '{vdd}')}", "",
        "* Pins (complements); reads back to back on a held read_en",
        f"vs_read   s_read   0 {pwl([(t, 1 - b) for t, b in enable], '{vdd}')}",
        f"vs_margin s_margin 0 {pwl([(t, 1 - b) for t, b in margin_pin(history)], '{vdd}')}",
        "vs_tap1   s_tap1   0 {vdd}",
        "vs_tap0   s_tap0   0 {vdd}", "",
        *fuse_lines(intact, test),
        ".option method=gear reltol=1e-3 klu", "",
        control(history, "v(xdut.cmp_q)", PATH_WAVES), ".end", ""])


def fuse_lines(intact, test):
    return ["* Fuses: intact, test, or neither for an open fuse; values set in .control",
            "sf_intact fuse f_intact c_intact 0 fuse_switch",
            "rf_intact f_intact 0 1k",
            f"vc_intact c_intact 0 {pwl(intact, '{vdd}')}",
            "sf_test fuse f_test c_test 0 fuse_switch",
            "rf_test f_test 0 1k",
            f"vc_test c_test 0 {pwl(test, '{vdd}')}", ""]


CORE_FIXTURE = """\
.include include/bench_parts.inc
.include ../spice/krimar.spice

* Supplies
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

* Bench currents and their pins
xi_read  iread  vbench bench_isrc i=20u
xi_ref   iref   vbench bench_isrc i=20u
xi_clamp iclamp vbench bench_isrc i=20u
xi_bias  ibias  vbench bench_isrc i=10u
cp_read  iread  0 0.2p
cp_ref   iref   0 0.2p
cp_clamp iclamp 0 0.2p
cp_bias  ibias  0 0.2p

* Analog path, its logic wire loads as in krimar, cmp_q into a flop
xcore vdd 0 clk amp_rst_n leg_en cds_en tap_low tap_norm tap_high fuse
+ iread iref iclamp ibias cmp_q krimar_core
xw_cmp  cmp_q     0 cparasitic C=12f
xw_leg  leg_en    0 cparasitic C=12f
xw_arst amp_rst_n 0 cparasitic C=12f
xw_cds  cds_en    0 cparasitic C=12f
xw_low  tap_low   0 cparasitic C=12f
xw_norm tap_norm  0 cparasitic C=12f
xw_high tap_high  0 cparasitic C=12f
xl_cmp  l_cmp cmp_q vbench 0 sg13g2_inv_1

* Reference for the fuse ratios, as in the whole-path fixture
iref_rep 0 rep_top 20u
xrep vbench 0 rep_top rep_sel rep_off vbench rep_off rep_sel ref_ladder
vrep_off rep_off 0 0
.model fuse_switch sw vt={vdd/2} vh=0.1 ron=1m roff=1e12
"""


def core_deck(title, history):
    intact, test = fuse_controls(history)
    schedule = core_schedule(history)
    lines = [title, "",
             "* " + "-" * 78, f"* {title.split()[0]}    generated by scripts/gen_history.py; do not edit", "* " + "-" * 78, "",
             CORE_FIXTURE,
             "* Sequencer outputs on its read schedule, through kit inverters (complements)",
             f"* Edges {history.delay * 1e9:.2f} ns after clk, the delay of the sequencer's flops.",
             f"vs_clk s_clk 0 pulse(0 {{vdd}} {PERIOD / 2 * 1e9:.3f}n {EDGE * 1e9:.3f}n {EDGE * 1e9:.3f}n"
             f" {(PERIOD / 2 - EDGE) * 1e9:.3f}n {PERIOD * 1e9:.3f}n)",
             "xp_clk clk s_clk vbench bench_pin"]
    for name, node in (("leg", "leg_en"), ("rst", "amp_rst_n"), ("cds", "cds_en"),
                       ("low", "tap_low"), ("norm", "tap_norm"), ("high", "tap_high")):
        lines.append(f"vs_{name} s_{name} 0 {pwl([(t, 1 - b) for t, b in schedule[name]], '{vdd}')}")
        lines.append(f"xp_{name} {node} s_{name} vbench bench_pin")
    lines += ["", *fuse_lines(intact, test), ".option method=gear reltol=1e-3 klu", "",
              control(history, "v(cmp_q)"), ".end", ""]
    return "\n".join(lines)


DECKS = {
    "history.sp": ("history.sp    read history on the normal tap, analog path on the sequencer's schedule",
                   History(reads=6, span_mv=1.6, path=False, delay=0.3e-9, start=4 * PERIOD, window_mv=0.4)),
    "history_path.sp": ("history_path.sp    read history on the normal tap, whole path",
                        History(reads=6, span_mv=1.6)),
    "history_path_low.sp": ("history_path_low.sp    read history of the low step of a margin read, whole path",
                            History(tap="low", reads=6, span_mv=1.6)),
    "history_path_high.sp": ("history_path_high.sp    read history of the high step of a margin read, whole path",
                             History(tap="high", reads=6, span_mv=1.6)),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    for name, (title, history) in DECKS.items():
        check(history)
        text = path_deck(title, history) if history.path else core_deck(title, history)
        (args.folder / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
