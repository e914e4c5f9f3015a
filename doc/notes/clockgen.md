# Clock generator design notes

## 1 Design

The clock generator derives two nonoverlapping phases from clk with a cross-coupled NOR pair. Phase 1 follows clk high and phase 2 follows clk low. Each NOR output runs through a delay chain of four inverters. The tap after the second inverter is the early signal and the tap after the fourth is the late signal. The advanced phase comes from a NAND of early and late, so it rises with the late edge and falls with the early edge. The main phase comes from a NAND of late with its other input tied high, which gives the same pull-down stack and matches the rising edges. Each phase output is fed back into the NOR of the other side, so a phase can rise only after the other phase has fallen at its own loaded output.

Every phase line has its own driver for the true signal and for the complement. The true driver is fed through an always-on transmission gate and the complement driver through an inverter, so both paths have one stage of delay. lclk is NAND(clk, cds_en) followed by an inverter. It is two gates from clk, while phi2 is about ten gates from clk and the first two of them have long channels, so lclk rises well before phi2 falls. cds_en changes only on falling clk edges, so it gates lclk without glitches.

The ports are listed in their .subckt order in the table below.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | 20 MHz clock, 50 % duty |
| cds_en | input | enables lclk, changes on falling clk edges |
| phi1, phi1_b | output | reset phase while clk is high, and complement |
| phi1a, phi1a_b | output | advanced reset phase, and complement |
| phi2, phi2_b | output | amplify phase while clk is low, and complement |
| phi2a, phi2a_b | output | advanced amplify phase, and complement |
| lclk | output | latch strobe, clk AND cds_en |

## 2 Sizing

The delays come from channel length rather than from added capacitance, which keeps the switched charge small. The corner spread is small because the fast corner is also the hot one.

The sizes are given in the table below.

| Stage | NMOS W/L (um) | PMOS W/L (um) | Reason |
|---|---|---|---|
| clock input buffers | 0.3 / 0.8 | 0.45 / 0.8 | delay the phases behind lclk, light load on clk |
| NOR gates | 0.3 / 0.13 | 0.9 / 0.13 | series PMOS doubled |
| delay to the early tap (2 stages) | 0.3 / 0.3 | 0.45 / 0.3 | sets the nonoverlap with the rest of the path |
| delay from early to late (2 stages) | 0.3 / 0.6 | 0.45 / 0.6 | sets the advance, about 0.45 ns |
| phase NAND gates | 0.4 / 0.13 | 0.4 / 0.13 | |
| pass gate and inverter before the drivers | 0.3 / 0.13 | 0.6 / 0.13 | matched delay into the true and complement drivers |
| phase drivers (8) | 0.6 / 0.13 | 1.2 / 0.13 | 60 fF of switch gates, edges near 0.1 ns at tt |
| lclk NAND and driver | 0.5 / 0.13 | 0.4 and 1.0 / 0.13 | 25 fF of latch clock inputs |

Drivers of 0.5/1.0 saved only 0.2 uA and raised the skew at ss_cold from 56 to 70 ps, so 0.6/1.2 was kept.

## 3 Measured figures

The figures come from the testbench clockgen (benches/clockgen.sp) on the schematic netlist. clk comes from a kit inverter, each phase and complement line carries 60 fF of cap_cmim and lclk carries 25 fF. All times are taken at half supply on the clk rising edge at 110 ns and the falling edge at 135 ns, with cds_en high. The nonoverlap is taken from any phase 1 line to any phase 2 line. The skew is the largest of the eight phase and complement edge pairs. The supply current is the average over two periods at 20 MHz with the strobe running, and includes charging the loads.

The following table gives the figures at each corner.

| Figure | tt | ss_cold | ff_hot | ff_hot_rwcs | Target |
|---|---|---|---|---|---|
| Nonoverlap, phi2 fall to phi1 rise (ns) | 1.13 | 1.65 | 0.92 | 0.92 | 0.5 to 3 |
| Nonoverlap, phi1 fall to phi2 rise (ns) | 1.13 | 1.65 | 0.92 | 0.92 | 0.5 to 3 |
| Advance of phi1a and phi2a fall (ns) | 0.43 | 0.50 | 0.42 | 0.42 | at least 0.3 |
| Lead of phi1a and phi2a rise (ns) | 0.002 | 0.001 | 0.001 | 0.001 | 0 or more |
| Lead of lclk rise over phi2 fall (ns) | 1.55 | 1.98 | 1.46 | 1.46 | above 0 |
| Lead of lclk rise over phi2a fall (ns) | 1.12 | 1.48 | 1.03 | 1.03 | |
| lclk fall after clk fall (ns) | 0.19 | 0.32 | 0.13 | 0.13 | |
| Phase to complement skew (ps) | 28.8 | 55.7 | 29.6 | 29.6 | well under 100 |
| Supply current (uA) | 16.4 | 15.7 | 17.6 | 17.6 | 15 at tt |

lclk stayed low at every corner while cds_en was low. The ff_hot_rwcs figures equal those of ff_hot because the block holds no resistor.

At tt the loads take (8 x 60.5 fF + 25.9 fF) x 1.2 V x 20 MHz = 12.2 uA, and the generator itself takes about 4.2 uA (4.0 uA measured with the loads removed, before the clock input buffers were lengthened). With 40 fF on each phase line the total would be about 12 uA.

### 3.1 Under mismatch

The clock_phases bench repeats the nonoverlap, advance and strobe-lead measurements with the same loads, for one mismatch sample a run. It starts from the operating point with clk high, so it needs no power-up, runs two clock periods of 10 ns and measures the edges of the second. At ss_cold every sample finds its operating point only through ngspice's transient fallback, after gmin and source stepping fail on the cross-coupled generator, so the first period starts from a state that no running clock gives. An earlier version measured the first period. On the same 30 samples at tt, ss_cold and ff_hot the second period differs from the first by at most 6 ps, and the worst figure of each row by at most 1 ps (`signoff sim signoff/krimar.toml clock_phases --corner ss_cold,tt,ff_hot --samples 10`, old and new decks on the same netlists). Its nominal figures at tt, ss_cold and ff_hot agree with those of the clockgen bench within 10 ps. The rows nonoverlap_12_mismatch, nonoverlap_21_mismatch, advance_1_mismatch, advance_2_mismatch and strobe_lead_mismatch hold every one of 10 samples to the limits of the nominal rows, at tt, ss_cold and ff_hot.

The table gives the smallest value over the 10 samples at each corner, from `signoff sim` runs on the schematic netlist.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Nonoverlap, phi1 fall to phi2 rise (ns) | 1.11 | 1.62 | 0.91 | 0.5 to 3 |
| Nonoverlap, phi2 fall to phi1 rise (ns) | 1.11 | 1.62 | 0.91 | 0.5 to 3 |
| Advance of phi1a fall (ns) | 0.40 | 0.43 | 0.41 | at least 0.3 |
| Advance of phi2a fall (ns) | 0.41 | 0.45 | 0.41 | at least 0.3 |
| Lead of lclk rise over phi2 fall (ns) | 1.53 | 1.93 | 1.45 | at least 0.5 |

The largest nonoverlap was 1.68 ns, at ss_cold. The advance spreads most, by up to 0.11 ns between samples at ss_cold, because it is the difference of two delay chains of long-channel inverters.

## 4 Design failures

- The first cut had delay inverters of L 1 um. The nonoverlap was 2.43 ns at tt, so it would have passed 3 ns at ss_cold, and the supply current was 18.9 uA, of which 6.7 uA was the generator's own. The chains were shortened to L 0.3 and 0.6 and the gates were brought near minimum size.

- The lead of lclk over phi2 fall was 1.40 ns at ss_cold, less than the 2.2 ns the latch takes to its output there. The clock input buffers were lengthened to L 0.8, which delays every phase by about 0.5 ns and leaves the nonoverlap and the advance unchanged, because both are set behind the NOR gates.

### 3.2 What the strobe lead covers

The rows strobe_lead and strobe_lead_mismatch check that lclk rises before phi2 falls, so the strobe edge and the common-mode kickback of the latch land while C2 still closes the preamplifier loop. They do not show that the latch has decided by then. The StrongARM takes 1.56 ns at ff_hot to 3.3 ns at ss_cold to resolve 1 mV at its input (strongarm notes), against a lead of 1.45 to 1.98 ns, so near the trip point the regeneration often ends after phi2 has fallen. In the nonoverlap gap that follows, the summing nodes float and only the OTA holds the outputs. How far they move there was not measured on its own. The read, taps and offset benches include this timing and read correctly. The wording of the row was changed from an earlier claim that the latch decides on a closed loop.

## 5 Open items

- The supply current is 16.4 uA at tt against the 15 uA budget. 12.2 uA of it charges the 60 fF assumed on each phase line, so the figure depends on the switch gate load of the preamplifier, which is not fixed yet.
