#!/usr/bin/env bash
# Usage: scripts/logic_bench.sh, from the project's root; works in
# $SIGNOFF_DIR, or in build/logic outside signoff
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/logic}")
mkdir -p "$work"
cd "$work"

iverilog -g2012 -Wall -o necpix_seq_tb.vvp \
    "$root/rtl/necpix_seq.sv" "$root/tests/necpix_seq_model.sv" "$root/tests/necpix_seq_tb.sv"
iverilog -g2012 -Wall -o necpix_seq_reset_tb.vvp \
    "$root/rtl/necpix_seq.sv" "$root/tests/necpix_seq_reset_tb.sv"

vvp -n necpix_seq_tb.vvp > necpix_seq_tb.log
vvp -n necpix_seq_reset_tb.vvp > necpix_seq_reset_tb.log

# failure lines go to the log; only the summaries are figures
status=0
for pair in necpix_seq_tb.log:failures necpix_seq_reset_tb.log:reset_unknowns; do
    log=${pair%%:*}
    name=${pair#*:}
    grep '^FAIL' "$log" >&2 || true
    summary=$(grep -E "^$name = [0-9]+$" "$log" || true)
    if [ "$(printf '%s' "$summary" | grep -c .)" -ne 1 ]; then
        echo "$log: no single '$name = N' line, so the simulation did not finish" >&2
        status=1
        continue
    fi
    echo "$summary"
done
exit $status
