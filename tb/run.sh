#!/usr/bin/env bash
# tb/run.sh [WORKDIR]: lint the sequencer (Verilator), compile and run its bench (Icarus).
# Prints the bench's lines, ending with `failures = N`. Exits non-zero when the lint, the
# compilation or the run fails, when the failures line is missing, or when N > 0.
set -u -o pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$(mktemp -d)}
mkdir -p "$work" || { echo "run.sh: cannot create $work" >&2; exit 2; }
for t in iverilog vvp verilator; do
    command -v "$t" >/dev/null || { echo "run.sh: $t not found" >&2; exit 2; }
done
verilator --lint-only -Wall --timing --top-module oshin_seq_tb \
    "$root/rtl/oshin_seq.sv" "$root/tb/oshin_seq_tb.sv" >"$work/lint.log" 2>&1 \
    || { cat "$work/lint.log" >&2; echo "run.sh: verilator lint failed" >&2; exit 1; }
iverilog -g2012 -Wall -o "$work/oshin_seq_tb.vvp" "$root/rtl/oshin_seq.sv" "$root/tb/oshin_seq_tb.sv" \
    || { echo "run.sh: iverilog failed" >&2; exit 1; }
vvp -n "$work/oshin_seq_tb.vvp" | tee "$work/tb.log"
rc=$?
[ "$rc" -eq 0 ] || { echo "run.sh: vvp exited $rc" >&2; exit 1; }
n=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/tb.log" | tail -1)
[ -n "$n" ] || { echo "run.sh: no failures line in the bench output" >&2; exit 1; }
[ "$n" -eq 0 ] || { echo "run.sh: $n failed checks" >&2; exit 1; }
exit 0
