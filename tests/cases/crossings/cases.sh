#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# cases.sh  Writes the made-up signoff run results of tests/crossings.test
# ------------------------------------------------------------------------------
# Run from this folder: bash cases.sh. Each file is a result as
# bench/crossings/crossings.tcl keeps it (a comment, exit, seconds, then
# signoff's output) for the made-up rows of rows.toml. rows.toml is written
# by hand.
set -euo pipefail
cd "$(dirname "$0")"

head_line='# crossing ss_cold_low, bench cellx: signoff sim signoff/tro.toml cellx --corner ss --at vdd=1.08 --at temp=-40 --out /x -j 1'
w='ss temp=-40.0 vdd=1.08'

# FILE EXIT DELAY_LINE RATIO_LINE LEAK_LINE; an empty line is left out
make_case() {
    {
        echo "$head_line"
        echo "exit $2"
        echo "seconds 12.5"
        echo "cellx $w: tpd_ps=300, ratio=2, leak_na=1"
        for line in "$3" "$4" "$5"; do
            if [ -n "$line" ]; then echo "$line"; fi
        done
        echo "Not a sign-off. Extracted netlists; runs in /x/spec"
    } > "$1"
}

D="row delay, met: 300 ps (at most 380) at $w"
R="row ratio, met: 2 ratio (at least 1.5, at most 2.5) at $w"
L="row leak, met: 1 nA (at most 10) at $w"
make_case met.txt 0 "$D" "$R" "$L"
make_case delay_at_max.txt 0 "row delay, met: 380 ps (at most 380) at $w" "$R" "$L"
make_case delay_past_max.txt 1 "row delay, missed: 380.0001 ps (at most 380) at $w" "$R" "$L"
make_case ratio_past_min.txt 1 "$D" "row ratio, missed: 1.4999 ratio (at least 1.5, at most 2.5) at $w" "$L"
make_case ratio_past_max.txt 1 "$D" "row ratio, missed: 2.5001 ratio (at least 1.5, at most 2.5) at $w" "$L"
make_case no_value.txt 1 "$D" "row ratio, not measured: 1 of 1 runs gave no value: at $w, the measure sensitive_t2 found nothing, and other figures rest on it; see /x/spec/cellx/ss/run.log" "$L"
make_case failed_run.txt 1 "$D" "$R" "$L"
make_case exit0_missed.txt 0 "row delay, missed: 390 ps (at most 380) at $w" "$R" "$L"
make_case disagree.txt 0 "row delay, met: 390 ps (at most 380) at $w" "$R" "$L"
make_case garbled.txt 0 "row delay, met: 3x0 ps (at most 380) at $w" "$R" "$L"
make_case missing_row.txt 0 "$D" "$R" ""
make_case twice.txt 0 "$D" "$D" "$L"
make_case leak_past_hot.txt 1 "$D" "$R" "row leak, missed: 12 nA (at most 10) at $w"
{ echo "$head_line"; echo "exit 0"; echo "seconds 3.0"; echo "$D"; } > no_closing.txt
{ echo "$head_line"; echo "seconds 3.0"; echo "$D"; } > no_exit.txt
{
    echo "# crossing sf_low_cold, bench celly: made up"
    echo "exit 0"
    echo "seconds 40.0"
    echo "row close, missed: 17.4 % (at most 10) at sf temp=-40.0"
    echo "Not a sign-off. Extracted netlists; runs in /x/spec"
} > stretch_missed.txt
