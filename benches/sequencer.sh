#!/bin/sh

set -u

if [ ! -f rtl/sequencer.sv ]; then
    echo "sequencer.sh: run it from the project root" >&2
    exit 1
fi

out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out" || exit 1

# BUILD
iverilog -g2012 -Wall -s sequencer_tb -o "$out/sequencer_tb.vvp" \
    rtl/sequencer.sv benches/sequencer_tb.sv > "$out/sequencer_tb.build.log" 2>&1 || {
    cat "$out/sequencer_tb.build.log" >&2
    exit 1
}
iverilog -g2012 -Wall -s sequencer_reset_tb -o "$out/sequencer_reset_tb.vvp" \
    rtl/sequencer.sv benches/sequencer_reset_tb.sv > "$out/sequencer_reset_tb.build.log" 2>&1 || {
    cat "$out/sequencer_reset_tb.build.log" >&2
    exit 1
}

# SIMULATE
# A bench that stops early (watchdog, $fatal, crash) prints no result line, so both lines are
# collected first and printed only when both benches reached their end.
vvp -n "$out/sequencer_tb.vvp" > "$out/sequencer_tb.log" 2>&1
bench_status=$?
vvp -n "$out/sequencer_reset_tb.vvp" > "$out/sequencer_reset_tb.log" 2>&1
reset_status=$?

failures=$(grep -E '^failures = [0-9]+$' "$out/sequencer_tb.log")
unknown=$(grep -E '^unknown_outputs = [0-9]+$' "$out/sequencer_reset_tb.log")

if [ $bench_status -ne 0 ] || [ "$(printf '%s\n' "$failures" | grep -c .)" -ne 1 ]; then
    echo "sequencer.sh: sequencer_tb did not reach its end, see $out/sequencer_tb.log" >&2
    exit 1
fi
if [ $reset_status -ne 0 ] || [ "$(printf '%s\n' "$unknown" | grep -c .)" -ne 1 ]; then
    echo "sequencer.sh: sequencer_reset_tb did not reach its end, see $out/sequencer_reset_tb.log" >&2
    exit 1
fi

echo "$failures"
echo "$unknown"
