#!/usr/bin/env bash
# Command-line tests of amelok-model: cli_test.sh MODEL CASE_DIR WORK_DIR
set -euo pipefail

model=$1
cases=$2
work=$3
failures=0

fail() {
    echo "FAIL $1"
    failures=$((failures + 1))
}

# Must exit non-zero, print no figure and say why on stderr
expect_error() {
    local name=$1 message=$2
    shift 2
    if "$model" "$@" > "$work/$name.out" 2> "$work/$name.err"; then
        fail "$name: exit status 0"
    elif grep -q ' = ' "$work/$name.out"; then
        fail "$name: printed a figure"
    elif ! grep -qi -- "$message" "$work/$name.err"; then
        fail "$name: no '$message' in: $(cat "$work/$name.err")"
    else
        echo "pass $name"
    fi
}

step=(step "$cases/nominal.txt" --band 16 --icp 4 --vctrl 0.47 --fring 5e8 --moduli "$cases/moduli_5.txt")

# A 1 ns lagging reference: the first error is -1 ns, the table has one row a reference edge
"$model" "${step[@]}" --delay-s 1e-9 --cycles 40 --out "$work/step.txt" > "$work/step.out"
rows=$(grep -vc '^#' "$work/step.txt")
header=$(head -1 "$work/step.txt")
first=$(awk '!/^#/ { print $2; exit }' "$work/step.txt")
last_mean=$(awk '!/^#/ { value = $3 } END { print value }' "$work/step.txt")
if [[ $rows != 40 || $header != "# time_s error_ps mean_ps zero_v" ]]; then
    fail "step table: $rows rows, header '$header'"
elif ! awk -v e="$first" 'BEGIN { exit !(e > -1000.5 && e < -999.5) }'; then
    fail "step table: first error $first ps, wanted -1000"
elif ! awk -v m="$last_mean" 'BEGIN { exit !(m > -200 && m < 200) }'; then
    fail "step table: last 12-cycle mean $last_mean ps, wanted within 200 ps"
elif ! grep -q '^step_cycles = 40$' "$work/step.out"; then
    fail "step summary: $(cat "$work/step.out")"
else
    echo "pass step_table"
fi

# A leading reference gives the mirror image
"$model" "${step[@]}" --delay-s -1e-9 --cycles 40 --out "$work/lead.txt" > /dev/null
if ! paste <(grep -v '^#' "$work/step.txt") <(grep -v '^#' "$work/lead.txt") \
    | awk 'NR > 1 { d = $2 + $6; if (d < 0) d = -d; if (d > 30) bad = 1 } END { exit bad }'; then
    fail "step_lead: not the mirror of the lagging step"
else
    echo "pass step_lead"
fi

# A loop-only set gives the step of its whole set, to the last printed digit
loop_step=(--band 16 --icp 4 --vctrl 0.47 --fring 5e8 --moduli "$cases/moduli_5.txt" --delay-s 1e-9 --cycles 40 --temp 27)
"$model" step "$cases/loop_only.txt" "${loop_step[@]}" --out "$work/loop_only.txt" > "$work/loop_only.out"
"$model" step "$cases/nominal.txt" "${loop_step[@]}" --out "$work/whole.txt" > "$work/whole.out"
if ! grep -q '^step_cycles = 40$' "$work/loop_only.out"; then
    fail "step_loop_only: $(cat "$work/loop_only.out")"
elif ! cmp -s "$work/loop_only.txt" "$work/whole.txt" || ! cmp -s "$work/loop_only.out" "$work/whole.out"; then
    fail "step_loop_only: not the whole set's step"
else
    echo "pass step_loop_only"
fi

# Rows without the ramps on the logic bench's typical set: the sinusoidal bandwidth must match the closed form
"$model" rows "$cases/../logic/tt.txt" --temp 27 --no-ramp > "$work/rows.out" 2> "$work/rows.err"
figure() { awk -v n="$1" '$1 == n && $2 == "=" { print $3 }' "$work/rows.out"; }
bw=$(figure bw_mhz)
closed=$(figure bw_closed_form_mhz)
if [[ -z $bw || -z $closed ]] || grep -q ramp_unlocks "$work/rows.out"; then
    fail "rows: $(cat "$work/rows.out" "$work/rows.err")"
elif ! awk -v a="$bw" -v b="$closed" 'BEGIN { exit !(a / b > 0.97 && a / b < 1.03) }'; then
    fail "rows: bandwidth $bw MHz against $closed MHz from the closed form"
else
    echo "pass rows_bandwidth"
fi

expect_error step_no_moduli "cannot open" "${step[@]/$cases\/moduli_5.txt/$work/none.txt}" --delay-s 1e-9 --cycles 10 --out "$work/x.txt"
expect_error step_garbled_moduli "not a modulus" step "$cases/nominal.txt" --band 16 --icp 4 --vctrl 0.47 --fring 5e8 \
    --moduli "$cases/moduli_garbled.txt" --delay-s 1e-9 --cycles 10 --out "$work/x.txt"
expect_error step_too_few_moduli "past the end" "${step[@]}" --delay-s 1e-9 --cycles 100 --out "$work/x.txt"
expect_error step_no_cycles "--cycles is required" "${step[@]}" --delay-s 1e-9 --out "$work/x.txt"
expect_error step_bad_band "--band must be" step "$cases/nominal.txt" --band 32 --icp 4 --vctrl 0.47 --fring 5e8 \
    --moduli "$cases/moduli_5.txt" --delay-s 1e-9 --cycles 10 --out "$work/x.txt"
expect_error rows_missing_file "cannot open" rows "$work/none.txt" --no-ramp
expect_error rows_missing_key "missing key 'lpf_r_ohm@27'" rows "$cases/missing_key.txt" --no-ramp
expect_error rows_duplicate_key "duplicate key" rows "$cases/duplicate_key.txt" --no-ramp
expect_error rows_garbled_number "not a number" rows "$cases/garbled_number.txt" --no-ramp
expect_error rows_short_list "expected 16" rows "$cases/short_list.txt" --no-ramp
expect_error rows_no_equals "no '='" rows "$cases/no_equals.txt" --no-ramp
expect_error rows_loop_only "loop-only parameter set" rows "$cases/loop_only.txt" --no-ramp
expect_error step_loop_only_missing "missing key 'lpf_c1_f@27'" step "$cases/loop_only_missing.txt" "${loop_step[@]}" \
    --out "$work/x.txt"
expect_error step_loop_only_garbled "not a number" step "$cases/loop_only_garbled.txt" "${loop_step[@]}" --out "$work/x.txt"
expect_error rows_unknown_option "unknown option" rows "$cases/nominal.txt" --fast
expect_error unknown_subcommand "unknown subcommand" lock "$cases/nominal.txt"

echo "$failures model command-line tests failed"
[[ $failures == 0 ]]
