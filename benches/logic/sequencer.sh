#!/bin/bash
# ------------------------------------------------------------------------------
# sequencer.sh    sequencer testbench around the analog path model
# ------------------------------------------------------------------------------

set -euo pipefail

RUN=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
SOURCES=(tb/krimar_seq_tb.sv rtl/krimar_seq.sv model/krimar_core_model.sv)

for file in "${SOURCES[@]}"; do
    [[ -f $file ]] || { echo "sequencer: $file is missing" >&2; exit 1; }
done

# Compile and run
iverilog -g2012 -o "$RUN/sequencer.vvp" "${SOURCES[@]}"
timeout 120 vvp -n "$RUN/sequencer.vvp" | tee "$RUN/sequencer.log"

# Figure line
grep -Eq '^pass_fraction = [0-9.]+$' "$RUN/sequencer.log" \
    || { echo "sequencer: no pass_fraction line" >&2; exit 1; }
