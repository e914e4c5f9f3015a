.. ----------------------------------------------------------------------------
.. design_review.rst    review findings of the Krimar plan
.. ----------------------------------------------------------------------------

=========================
Krimar design review
=========================

1 Findings
==========

The plan was reviewed before design work by readers who had no part in it.
They worked concrete cases through it by hand, and no simulation was run in
the review. The table below keeps each finding, its severity, the fix that
was taken, and the test or run that covers it now. A run named here is a
bench of ``signoff/krimar.toml``; "schematic" means the xschem leaves with
estimated wire loads, since no block is drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Open fuse on the high tap at ff_hot_rwcs: the bleeder carries 2 to 4 uA
       and the fuse node reaches 0.28 to 0.32 V.
     - serious
     - V_T of 80 mV (R_ref 4 kOhm), R_b of 4 R_ref, clamps and replica at
       L of 1 um and inversion coefficient of at most 0.3.
     - Bench ``clamp``, all three taps from intact to open and a leg
       turn-on step, at ff_hot and ff_hot_rwcs (row fuse_voltage), and once
       at ff, 1.08 V, 125 C outside CI (sense_legs notes).
   * - R2
     - read_en released during a read, or pulsed for one period, turns the
       legs off in FLUSH and SENSE.
     - serious
     - leg_en = read_en OR busy, where busy also covers both synchroniser
       stages.
     - Bench ``read``: its last read is a one-period read_en pulse.
   * - R3
     - A NAND SR latch after a PMOS StrongARM reads every fuse as blown, and
       sampling cmp_q on the strobe edge is a hold race.
     - serious
     - NOR SR latch; cmp_q is registered on the falling clk edge half a period
       after the strobe.
     - Benches ``read`` and ``taps``: a fuse at 0.9 reads 0, the first read
       after reset included.
   * - R4
     - A margin read stepping low, normal, high takes 650 to 700 ns to data;
       mode pins that change near an edge split the state.
     - serious
     - The normal tap is sensed first; only read_en is synchronised, and the
       mode pins are taken when a read starts (see M5).
     - Bench ``latency``, single and margin mode, at every corner (row
       read_latency).
   * - R5
     - With phases gated by cds_en, the CMFB is refreshed twice before the
       first strobe and the output common mode starts near 0.13 V.
     - serious
     - Phases and CMFB run whenever clk runs; cds_en gates only lclk; the
       preamplifier presets its common-mode levels while rst_n is low.
     - The read, taps, latency and supply benches start from power-up and
       reset and count their first read; bench ``stability`` prints the
       common-mode error at the first strobe (cm_settle_mv) at every corner.
   * - R6
     - The offset budget assumed an ideal gain, bench mirrors with mismatch,
       and a fuse set from the nominal R_ref: 2.5 to 4.4 mV.
     - serious
     - StrongARM inputs of at least 2 um2, bench mirrors with mm_ok = 0,
       R_ref measured per sample from its own ladder, rppd units of at
       least 25 um2.
     - Bench ``offset``, 30 samples at each of four corners (rows offset and
       offset_stretch).
   * - R7
     - CI time: a fault on the offset row, and benches that carry the
       sequencer, take 25 to 40 minutes.
     - serious
     - Faults aim at short rows; the offset bisection takes four reads
       (eight beyond 1.4 mV) after an operating point in one ngspice
       session (see L4); tap cases run back to back.
     - The run-time section of the README records the measured bench and
       CI times. CI takes 33 to 39 minutes against its aim of 30; the
       simulator settings tried are in the bench notes, and the aim is on
       the pending list (ci_time).
   * - R8
     - Summing nodes at 0.30 V and outputs at 0.35 V cannot both hold in a
       unity-gain reset.
     - serious
     - Capacitive reset: the summing nodes are never tied to the outputs, so
       each has its own common-mode level (see M1).
     - Rows reset_phase_margin, offset and read_normal_tap at ss_cold; the
       OTA operating point at ss_cold in the preamplifier notes.
   * - R9
     - Two non-dominant poles at three times the unity-gain frequency leave
       56 degrees in reset.
     - minor
     - Excess phase of all non-dominant poles held to 25 degrees.
     - Rows reset_phase_margin and cmfb_phase_margin.

2 Second review
===============

A second reading of the plan found the cases below. Each is kept here in
short form with what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The plan's reset tied each summing node to its output, a direct reset,
       so the capacitive-reset technique could be missing while the rows
       pass.
     - serious
     - Capacitive reset: a hold capacitor closes the OTA loop in phi1 through
       a summing-node switch on phi1a; it is precharged to the summing-node
       level in phi2, which sets that level. The reset-phase loop has a
       feedback factor of Chold/(Chold + C1 + C2 + Cp). The sequencer
       presets the summing nodes in the SETTLE cycle of every read, since a
       saturated read is otherwise shed only slowly.
     - Bench ``stability`` measures that loop; bench ``taps`` reads an open
       fuse and then an intact one on every tap; the preamplifier notes give
       the charge equations.
   * - M2
     - cds_en decoded from SENSE falls one clock-to-output delay after the
       strobe edge, so lclk is a runt.
     - serious
     - cds_en is a falling-edge register, high from mid-SENSE to
       mid-CAPTURE; the offset bench drives clockgen with the same
       waveform.
     - Benches ``read``, ``taps`` and ``offset``.
   * - M3
     - A short read_en pulse turns the legs off before the read starts, and
       the reference leg cannot settle in time.
     - serious
     - busy covers both synchroniser stages; two cycles (SETTLE and FLUSH)
       precede SENSE; the legs settle within 62 ns (sense_legs notes).
     - Bench ``read`` (one-period pulse); the offset bench starts with the
       legs off.
   * - M4
     - A read repeated because read_en was still high can be taken for the
       result of the next tap.
     - serious
     - busy is a pin; read_en may rise, and tap_sel and margin_en may change,
       only while busy is low.
     - Benches ``taps`` and ``read`` keep the rule; bench ``sequencer``
       (row sequencer_bench) pulses read_en while busy is high and holds it
       for back-to-back reads on the RTL around the real-number model.
   * - M5
     - tap_sel or margin_en raised with read_en can be synchronised one
       cycle later than read_en.
     - serious
     - Only read_en is synchronised; tap_sel and margin_en are taken from
       the pins when the read starts, two or more periods later. Since W5
       both pins pass through a mode register instead.
     - Bench ``taps`` changes tap_sel with the rise of read_en; bench
       ``sequencer`` changes tap_sel and margin_en while busy is high and
       checks that the running read keeps its tap.

3 Review of the first cut
=========================

The path as first built was read against the specification, with its leaf
netlists, top level, sequencer, bench decks, post scripts, notes and the
logs of a sign-off run. The cases below were found there. "Extracted" means
the drawn preamplifier with the capacitance that ``signoff`` extracts from
it, and the other blocks as schematics with their estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The stability bench altered the preamplifier's own capacitors by
       instance name. An extracted netlist renumbers its devices, so every
       loop row would fail, and the wiring capacitance would stay across the
       break.
     - serious
     - Loop-break pins on the preamplifier: the output plates of the hold
       capacitors (hold_outp, hold_outn), the CMFB plates of Cc (cc_cmfb)
       and the CMFB side of the reset short (rst_cmfb), tied to outp, outn
       and cmfb in krimar_core. The bench puts its Tian probes between each
       pin and its net.
     - Rows reset_phase_margin, cmfb_phase_margin, preset_phase_margin and
       cm_settled on the extracted preamplifier, and
       preamp_reset_phase_margin of ``signoff/preamp.toml``. The margins
       hold. cm_settled missed on the extracted cell until the oref divider
       was made stiffer (preamplifier notes, design failures); it now holds
       at every corner and crossing.
   * - L2
     - No bench recorded pass or pass_valid, so a slip in the pass logic of
       the synthesised sequencer left every row at 1.
     - serious
     - Margin reads with an expected pass waveform.
     - Row margin_read_typical (bench ``margin``, tt) and the pass bit of the
       latency bench's margin read at every corner.
   * - L3
     - The clamp gate buffer (1.5 pF of clamp gates) and the preamplifier's
       common-mode loop in reset (R4 onto the CMFB gates) had no measured
       margin.
     - serious
     - Both measured through loop-break pins. The buffer missed at first
       (53 degrees at ff_hot_rwcs); its nulling resistor went from 2.5 to
       12 kOhm.
     - Rows gate_buffer_phase_margin (bench ``buffer``) and
       preset_phase_margin, every corner.
   * - L4
     - One offset sample took 88 s at tt, 79 % of the CPU of a sign-off
       run, before the extracted preamplifier was added.
     - serious
     - R_ref from an operating point with the legs on, the read started
       earlier and stopped after the strobe, and a bisection at the fuse
       node of four reads over plus and minus 1.6 mV, widened by four more
       reads to 4.6 mV on the side where all four fell, which stops with an
       error when it ends on the outer limit. Each read starts from the
       operating point with the supply up, and the bench runs at
       reltol 1e-3.
     - Old and new bench on the same five seeds, and reltol 1e-3 against
       1e-4 on 16 samples, in the bench notes; tests/test_offset_search.py
       runs the search on a stand-in circuit; run times in the README.
   * - L5
     - Nothing said which block sets the offset, and 2.13 mV at ss_cold left
       0.87 mV for extraction.
     - serious
     - Breakdown with mismatch in one block at a time (``make
       offset-breakdown``), in the preamplifier notes. Three changes aimed
       at the stretch limit were run at the four corners: capacitors that
       cancel the latch kickback and series resistors at the latch inputs
       on seeds 1 to 8, and a longer strobe lead without mismatch. None lowered the worst figure, and none is taken. Runs without mismatch place the corner
       spread of the systematic part inside the preamplifier with its
       clocks, not in the legs or the latch kickback.
     - Rows offset and offset_stretch on the extracted preamplifier (CI runs
       on commits 8c71d32 and 24dc2d5): -2.23 mV at ff_hot, so the 3 mV limit holds by
       0.77 mV and the stretch is missed at three corners. Trials and runs
       without mismatch in the preamplifier notes, section 6.1.
   * - L6
     - The strobe_lead row claimed that the latch decides on a closed loop,
       while the latch takes up to 3.3 ns at 1 mV against a lead of 1.46 to
       1.98 ns.
     - minor
     - The row now says what it measures: the strobe and its kickback come
       while the amplify loop is closed.
     - Rows strobe_lead and strobe_lead_mismatch; clock generator notes.
   * - L7
     - The bench notes, the README and R7 described an offset bench that
       differed from the deck, and three development benches were run by
       nothing.
     - minor
     - The documents describe the benches as they are. The development
       benches are make targets (``legs-dev``, ``strongarm-dev``,
       ``preamp-dev``).
     - Bench notes and README.

4 Review of the whole specification as built
============================================

The release state was read against the specification: leaf netlists and
their xschem sources, the layout script and picture, the top level, the
sequencer and its cells, the model, every bench deck, post script and
sign-off configuration, the notes, the datasheet, and the logs of a sign-off
run on a clean clone. The cases below were found there, with B7 from the
review of the bank plan, which concerns the path as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - Noise had only a hand estimate. The kT/C of the island that phi1a
       traps is about as large as the offset sigma at 125 C.
     - serious
     - Noise estimated from .noise of the preamplifier in its phi1 and phi2
       states plus the sampled kT/C of each island, referred to the fuse
       node by the bleeder's factor (preamplifier notes, section 5.2).
     - Bench ``noise``, row read_noise (at most 0.5 mV rms, ss_cold and
       ff_hot); datasheet section 4.1 gives the estimate and the spread of
       repeated reads.
   * - W2
     - CI took about 13,400 s of CPU on the slower machine, 112 minutes on
       two cores before the build and tests.
     - serious
     - Offset and trip reads start from an operating point with the legs on
       (160 ns a read against 260 ns), whole-path decks start the first read
       six periods earlier and end after the last valid pulse, and the
       sequencer has 20 flip-flops in place of 25 (886 transistors against
       1112). No read, order, step, corner or sample count changed.
     - ``.ci/run`` prints its CPU time; the README records it with the wall
       time; bench notes, section 4, time each changed bench old and new.
   * - W3
     - The offset bench took R_ref from the tap node, (5 V_S - V_F) /
       (4 I_ref), which includes the tap switch's drop under the bleeder
       current: 16 Ohm (0.33 mV) high at ff_hot sample 1 and about 20 Ohm
       (0.41 mV) low at ff_hot_rwcs.
     - minor
     - R_ref from the normal tap's ladder node with the bleeder's share taken
       out, (V_4 - (V_F - V_S) / 4) / I_ref, in the offset and the model's
       trip bench (within 0.2 Ohm of the converged value).
     - tests/test_offset_search.py checks R_ref to 0.05 Ohm on a stand-in
       with a tap switch; rows offset and offset_stretch rerun.
   * - W4
     - The stability bench loaded each output with 7 fF of cap_cmim and
       analysed phi1 only.
     - minor
     - Each output carries the StrongARM's input devices in their reset
       state and 4 fF of wire; the amplify-phase differential loop and the
       CMFB loop with Cs across Cc are analysed too.
     - Rows amplify_phase_margin and amplify_cmfb_phase_margin (bench
       ``amplify_loops``, every corner) and the four rows of bench
       ``stability``.
   * - W5
     - margin_en and tap_sel were taken straight from the pins on the
       reload edge, so a change at that edge could register two taps or
       none.
     - minor
     - Both pins are registered on every rising edge into a two-bit mode
       register whose every code is a whole mode, and the taps load from it.
       The clock_phases bench measures the second period, since at ss_cold
       its operating point comes from ngspice's transient fallback.
     - Bench ``sequencer`` (row sequencer_bench): tap_sel and margin_en
       moved at and around every edge of single and margin reads, read_en
       pulses while busy, random pins, one-hot taps checked at every edge;
       rows of bench ``clock_phases``.
   * - W6
     - The datasheet said the phases run while rst_n is high, the README
       named a pending sequencer finding that did not exist and a pin
       tap_sel[1:0], and the CI time in the documents was stale.
     - minor
     - Documents corrected. A build with a wrong PDK_ROOT stops at a kit
       check, failed targets are deleted, ``.ci/run`` makes a virtual
       environment where python3 refuses installs, ``make run`` says what it
       runs, and ``make help`` lists the targets. The integration items
       belong to the macro.
     - tests/test_setup.py: the kit check stops PDK_ROOT=nokit and no
       netlist is left; the set-up script installs nothing that is there.
       The set-up script was run once on the system Python 3.13, where it
       made .venv and installed pytest.
   * - B7
     - A read remembered the fuse read before it: at tt the trip right
       after an open fuse lay 4.75 mV above the trip right after an intact
       one (whole path with the sequencer, normal tap). The open fuse
       leaves the iread pin at the bench rail and the ladder lifted by the
       bleeder, and both still moved when the reset ended and FLUSH sampled
       the inputs.
     - serious
     - SETTLE lasts two periods, so the reset ends 62.5 ns after a fuse
       change made 0.75 period into the read (read-history notes). Data
       comes one period later (7.5 periods, 375 ns at 20 MHz).
     - Row read_history (bench ``history``, analog path on the sequencer's
       schedule, at most 0.2 mV, tt and ff_hot); ``make history-path`` runs
       the same paired bisection through the whole path with the sequencer
       on the normal tap and both margin steps, outside CI; row
       read_latency.

5 Planted faults
================

Each planted fault is a patch that ``signoff`` applies to a copy of the
project, and a slip that a designer could make. The table below gives each
with the row or check that catches it.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Patch
     - Slip
     - Caught by
   * - replica_rx_narrow
     - R_x of the clamp replica drawn 1 um wide in place of 3 um, which
       triples it and lifts the clamp knee near 0.4 V.
     - Row fuse_voltage (bench ``clamp``, ff_hot and ff_hot_rwcs).
   * - high_tap_one_unit_low
     - The high tap switch joined to the fifth ladder unit, so the high tap
       ratio falls from 1.5 to 1.25. It moves the high tap ratio that the
       model bench characterises.
     - Row tap_ratio_high_error (bench ``tap_ratio``, every corner, nominal
       devices).
   * - preamp_sum_via_column
     - A TopVia2 of the p-half summing column placed one row off, which joins
       a C2 unit of the n half to the p summing node.
     - LVS of ``signoff/preamp.toml``.
   * - tap_decode_swapped
     - The tap_sel decode of the sequencer written for a tap vector in the
       order low, normal, high, so 01 selects the high tap and 10 the low.
     - Row sequencer_bench (bench ``sequencer``).

