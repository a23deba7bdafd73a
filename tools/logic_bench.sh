#!/bin/sh
# Trim-logic bench: the search testbench around the model and the Icarus reset test, counts printed last
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
cd "$root" || exit 1
mkdir -p "$out" || exit 1

params=model/params_tt.txt
cases=tests/cases/trim_cases.txt

fail() {
    echo "logic_bench: $*" >&2
    exit 1
}

for file in rtl/ldo_trim_ctrl.sv model/ldo_model.sv "$params" "$cases" \
            tests/logic/ldo_trim_logic_tb.sv tests/logic/ldo_trim_reset_tb.sv; do
    [ -r "$file" ] || fail "cannot read $file"
done

# compile
rm -f "$out/ldo_trim_logic_tb" "$out/ldo_trim_reset_tb" "$out/ldo_trim_logic_tb.log" "$out/ldo_trim_reset_tb.log"
iverilog -g2012 -s ldo_trim_logic_tb -o "$out/ldo_trim_logic_tb" \
    tests/logic/ldo_trim_logic_tb.sv rtl/ldo_trim_ctrl.sv model/ldo_model.sv ||
    fail "the search testbench did not compile"
iverilog -g2012 -s ldo_trim_reset_tb -o "$out/ldo_trim_reset_tb" \
    tests/logic/ldo_trim_reset_tb.sv rtl/ldo_trim_ctrl.sv ||
    fail "the reset test did not compile"

# run
vvp -n "$out/ldo_trim_logic_tb" +ldo_params="$params" +cases="$cases" > "$out/ldo_trim_logic_tb.log" 2>&1
logic_status=$?
vvp -n "$out/ldo_trim_reset_tb" > "$out/ldo_trim_reset_tb.log" 2>&1
reset_status=$?

# The failed checks go to stderr, and a count is taken only from a testbench that reached its $finish.
grep '^FAIL' "$out/ldo_trim_logic_tb.log" "$out/ldo_trim_reset_tb.log" | head -n 100 >&2

count() {
    log=$1
    name=$2
    grep -q '\$finish called' "$log" || return 1
    [ "$(grep -c "^$name = " "$log")" -eq 1 ] || return 1
    sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log" | grep .
}

if [ "$logic_status" -ne 0 ] || ! failures=$(count "$out/ldo_trim_logic_tb.log" failures); then
    tail -n 5 "$out/ldo_trim_logic_tb.log" >&2
    fail "the search testbench did not run to its end (exit $logic_status)"
fi
if [ "$reset_status" -ne 0 ] || ! unknown=$(count "$out/ldo_trim_reset_tb.log" unknown_outputs); then
    tail -n 5 "$out/ldo_trim_reset_tb.log" >&2
    fail "the reset test did not run to its end (exit $reset_status)"
fi

echo "logic_bench: $(sed -n 's/^cases = //p' "$out/ldo_trim_logic_tb.log") search cases," \
     "$(sed -n 's/^checks = //p' "$out/ldo_trim_reset_tb.log") reset checks" >&2
echo "failures = $failures"
echo "unknown_outputs = $unknown"
