#!/bin/bash
# ------------------------------------------------------------------------------
# reset.sh    known sequencer outputs after reset, RTL and cells
# ------------------------------------------------------------------------------

set -euo pipefail

RUN=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
CELLS=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
NETLIST=build/logic/krimar_seq.v

for file in tb/krimar_seq_reset_tb.sv rtl/krimar_seq.sv "$NETLIST" \
            "$CELLS/sg13g2_udp.v" "$CELLS/sg13g2_stdcell.v"; do
    [[ -f $file ]] || { echo "reset: $file is missing; make logic builds the netlist" >&2; exit 1; }
done
[[ $NETLIST -nt rtl/krimar_seq.sv ]] \
    || { echo "reset: $NETLIST is older than the RTL; run make logic" >&2; exit 1; }

# Cell view under its own name
# Both views run in one simulation, so the synthesised module is renamed.
sed 's/^module krimar_seq(/module krimar_seq_cells(/' "$NETLIST" > "$RUN/krimar_seq_cells.v"
grep -q '^module krimar_seq_cells(' "$RUN/krimar_seq_cells.v" \
    || { echo "reset: no module krimar_seq in $NETLIST" >&2; exit 1; }

# Compile and run
# The kit's cell models have specify paths that Icarus does not support; the
# zero-delay simulation needs none of them, so those notices are dropped.
iverilog -g2012 -o "$RUN/reset.vvp" tb/krimar_seq_reset_tb.sv rtl/krimar_seq.sv \
    "$CELLS/sg13g2_udp.v" "$CELLS/sg13g2_stdcell.v" "$RUN/krimar_seq_cells.v" \
    2> >(grep -v 'sorry: ifnone with an edge-sensitive path' >&2)
timeout 60 vvp -n "$RUN/reset.vvp" | tee "$RUN/reset.log"

# Figure line
grep -Eq '^known_fraction = [0-9.]+$' "$RUN/reset.log" \
    || { echo "reset: no known_fraction line" >&2; exit 1; }
