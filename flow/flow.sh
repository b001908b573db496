#!/usr/bin/env bash
# run from the project's root
set -euo pipefail

root=$PWD
out=$(realpath -m "${1:-${SIGNOFF_DIR:-build/flow}}")
work=$out/orfs
results=$work/results/sky130hd/decoder/base
reports=$work/reports/sky130hd/decoder/base
logs=$work/logs/sky130hd/decoder/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
start=$SECONDS

fail() {
    echo "flow: $*" >&2
    exit 1
}

# stock flow, from scratch
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 > "$out/orfs.log" 2>&1; then
    tail -n 30 "$out/orfs.log" >&2
    fail "the ORFS run failed, see $out/orfs.log"
fi

# violations after detailed routing
drc_report=$reports/5_route_drc.rpt
route_log=$logs/5_2_route.log
[[ -f $drc_report ]] || fail "no detailed-routing DRC report $drc_report"
last=$(grep 'Number of violations = ' "$route_log" | tail -n 1) || fail "no violation count in $route_log"
logged=$(sed -E 's/.*Number of violations = ([0-9]+)\..*/\1/' <<< "$last")
[[ $logged =~ ^[0-9]+$ ]] || fail "unread line in $route_log: $last"
reported=$(grep -c '^violation type:' "$drc_report" || true)
[[ $logged == "$reported" ]] || fail "$route_log counts $logged violations, $drc_report lists $reported"

# slack at each corner alone, with the Liberty that the flow used there
declare -A figure
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        "print-$variable" | sed -n "s/^$variable: //p")
    [[ -f $liberty ]] || fail "no single Liberty file in $variable: '$liberty'"
    LIBERTY=$liberty RESULTS=$results \
    REPORT=$reports/6_sta_$corner.rpt \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/slack.tcl" \
        > "$logs/6_sta_$corner.log" 2>&1 || { tail -n 20 "$logs/6_sta_$corner.log" >&2; fail "STA at $corner failed"; }
    for name in setup_ns hold_ns derate_pct; do
        value=$(sed -nE "s/^$name = ([-0-9.]+)$/\1/p" "$logs/6_sta_$corner.log")
        [[ -n $value ]] || fail "no $name in $logs/6_sta_$corner.log"
        figure[${name}_$corner]=$value
    done
done

# input activity of a 4.9 MHz full-scale sine at 50 MS/s
python3 - "$work/activity.tcl" <<'PYTHON' || fail "activity not written"
import sys
from fractions import Fraction
from tresdac.stimulus import SAMPLE_RATE, SINE_FREQUENCY, sine_codes

samples = Fraction(SINE_FREQUENCY / SAMPLE_RATE).limit_denominator(10000).denominator
codes = sine_codes(samples)
ports = {}
for bit in range(8):
    levels = [code >> bit & 1 for code in codes]
    toggles = sum(levels[k] != levels[k - 1] for k in range(samples))
    ports[f"code[{bit}]"] = (toggles / samples, sum(levels) / samples)
ports["walk"] = (0.0, 0.0)
ports["rst_n"] = (0.0, 1.0)
for bit in range(5):
    ports[f"widx[{bit}]"] = (0.0, 0.0)
with open(sys.argv[1], "w") as file:
    file.write("set activity [dict create]\n")
    for port, (activity, duty) in ports.items():
        file.write(f"dict set activity {port} {{{activity:.4f} {duty:.4f}}}\n")
        file.write(f"set_power_activity -input_ports [get_ports {{{port}}}] "
                   f"-activity {activity:.4f} -duty {duty:.4f} -clock [get_clocks clk]\n")
PYTHON

# power at typical
power_report=$reports/6_power_tt.rpt
LIBERTY=$lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib RESULTS=$results ACTIVITY=$work/activity.tcl \
REPORT=$power_report \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/power.tcl" \
    > "$logs/6_power_tt.log" 2>&1 || { tail -n 20 "$logs/6_power_tt.log" >&2; fail "power report failed"; }
total=$(awk '$1 == "Total" && NF == 6 { print $5 }' "$power_report")
[[ $total =~ ^[0-9.]+e[-+][0-9]+$ ]] || fail "no total power in $power_report"

# bash's times must run in this shell, not in a pipe, to see its children
times > "$work/times.txt"
cpu=$(awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] }
    printf "%.0f", total }' "$work/times.txt")

echo "route_violations = $logged"
for corner in slow fast; do
    setup=${figure[setup_ns_$corner]}
    hold=${figure[hold_ns_$corner]}
    echo "setup_${corner}_ns = $setup"
    echo "hold_${corner}_ns = $hold"
    awk -v corner="$corner" -v a="$setup" -v b="$hold" \
        'BEGIN { printf "slack_%s_ns = %.4f\n", corner, (a < b ? a : b) }'
done
awk -v a="${figure[derate_pct_slow]}" -v b="${figure[derate_pct_fast]}" \
    'BEGIN { printf "derate_pct = %.2f\n", (a < b ? a : b) }'
awk -v watts="$total" 'BEGIN { printf "power_mw = %.4f\n", watts * 1e3 }'
echo "cpu_s = $cpu"
echo "wall_s = $((SECONDS - start))"
