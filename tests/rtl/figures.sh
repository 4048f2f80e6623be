#!/usr/bin/env bash
# Figures of the two controller benches, summed: failures and reset_unknown
ctrl_log=$1
loop_log=$2

figure() {
    sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$1" 2>/dev/null | tail -n 1
}

sed -n 's/^FAIL/volcas_ctrl_tb: FAIL/p' "$ctrl_log" 2>/dev/null
grep -h -e '^FAIL' -e '^NOTE' "$loop_log" 2>/dev/null

ctrl_failures=$(figure "$ctrl_log" check_failures)
ctrl_unknown=$(figure "$ctrl_log" reset_unknown)
loop_failures=$(figure "$loop_log" failures)
loop_unknown=$(figure "$loop_log" reset_unknown)

# a bench that did not get to its figures failed
missing() {
    echo "FAIL: $1 holds no $2 figure"
}
[ -n "$ctrl_failures" ] || { missing "$ctrl_log" check_failures; ctrl_failures=1; }
[ -n "$ctrl_unknown" ] || { missing "$ctrl_log" reset_unknown; ctrl_unknown=1; }
[ -n "$loop_failures" ] || { missing "$loop_log" failures; loop_failures=1; }
[ -n "$loop_unknown" ] || { missing "$loop_log" reset_unknown; loop_unknown=1; }

failures=$((ctrl_failures + loop_failures))
unknown=$((ctrl_unknown + loop_unknown))
echo "NOTE volcas_ctrl_tb: $ctrl_failures check failures, $ctrl_unknown unknown; volcas_loop_tb: $loop_failures failures, $loop_unknown unknown"
echo "failures = $failures"
echo "reset_unknown = $unknown"
[ "$failures" -eq 0 ] && [ "$unknown" -eq 0 ]
