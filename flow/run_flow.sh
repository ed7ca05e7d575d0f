#!/usr/bin/env bash
# ==========================================================================
# run_flow.sh   hardens tcam_cal with the stock OpenROAD flow and checks it
# ==========================================================================
# The run folder is $CAL_FLOW_RUN, else $SIGNOFF_DIR/flow, else build/flow.
# One thread by default ($CAL_FLOW_CORES): on this small block more threads
# only spin, and eight took four times the CPU.
set -euo pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
KIT="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"
RUN="${CAL_FLOW_RUN:-${SIGNOFF_DIR:-$ROOT/build}/flow}"
CORES="${CAL_FLOW_CORES:-1}"
export PDK_ROOT FLOW_HOME

die() { echo "run_flow: $*" >&2; exit 1; }

# fig FILE NAME: the number printed as 'NAME = number' in FILE, or failure
fig() {
    local value
    value="$(sed -nE "s/^$2 = (-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?)\s*$/\1/p" "$1" | tail -1)"
    [ -n "$value" ] || die "no figure $2 in $1"
    echo "$value"
}

for tool in make openroad yosys klayout iverilog vvp python3; do
    command -v "$tool" >/dev/null || die "$tool is not installed"
done
[ -f "$FLOW_HOME/Makefile" ] || die "no ORFS flow at $FLOW_HOME"
[ -d "$KIT" ] || die "no sg13g2_stdcell under $PDK_ROOT"

# ---------------------------------------------------------------- copy of the design
case "$RUN" in "$ROOT"/build/*|"$ROOT"/build) ;; "$ROOT"|"$ROOT"/*) die "run folder $RUN is inside the sources" ;; esac
rm -rf "$RUN"
mkdir -p "$RUN/design" "$RUN/work" "$RUN/sta" "$RUN/gate"
cp "$ROOT"/flow/{config.mk,constraint.sdc,post_cts.tcl,make_tracks.tcl,fastroute.tcl,sta.tcl} "$RUN/design/"
cp "$ROOT/rtl/tcam_cal.sv" "$RUN/design/"

# ---------------------------------------------------------------- stock flow
echo "run_flow: ORFS in $RUN/work (log $RUN/flow.log)" >&2
# bash's own 'time' counts the CPU of make and every process under it (user and system)
TIMEFORMAT="%U %S"
if ! { time make -C "$FLOW_HOME" DESIGN_CONFIG="$RUN/design/config.mk" WORK_HOME="$RUN/work" \
        NUM_CORES="$CORES" finish >"$RUN/flow.log" 2>&1; } 2>"$RUN/flow_time.txt"; then
    tail -40 "$RUN/flow.log" >&2
    die "the flow failed"
fi
read -r user sys <"$RUN/flow_time.txt" || die "no CPU time for the flow"
flow_cpu="$(python3 -c "print(f'{$user + $sys:.1f}')")" || die "unreadable CPU time: $(cat "$RUN/flow_time.txt")"

RESULTS="$RUN/work/results/ihp-sg13g2/tcam_cal/base"
LOGS="$RUN/work/logs/ihp-sg13g2/tcam_cal/base"
ODB="$RESULTS/6_final.odb"
NETLIST="$RESULTS/6_final.v"
[ -s "$ODB" ] || die "the flow left no $ODB"
[ -s "$NETLIST" ] || die "the flow left no $NETLIST"

# ---------------------------------------------------------------- detailed-route violations
violations="$(python3 - "$LOGS/5_2_route.json" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
value = metrics.get("detailedroute__route__drc_errors")
if not isinstance(value, int):
    sys.exit("no detailedroute__route__drc_errors in " + sys.argv[1])
print(value)
EOF
)" || die "cannot read the detailed-route violations"

# ---------------------------------------------------------------- own timing, one corner at a time
declare -A setup_of hold_of
for corner in slow fast; do
    case $corner in
        slow) lib="$KIT/lib/sg13g2_stdcell_slow_1p08V_125C.lib"; scale=1.11 ;;
        fast) lib="$KIT/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"; scale=0.89 ;;
    esac
    if ! CAL_CORNER=$corner CAL_LIB="$lib" CAL_ODB="$ODB" CAL_SDC="$RUN/design/constraint.sdc" \
         CAL_RCX="$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules" CAL_RC_SCALE=$scale \
         CAL_OUT="$RUN/sta" openroad -no_init -no_splash -exit "$RUN/design/sta.tcl" \
         >"$RUN/sta/sta_$corner.log" 2>&1; then
        tail -20 "$RUN/sta/sta_$corner.log" >&2
        die "timing at the $corner corner failed"
    fi
    if grep -q "^\[ERROR" "$RUN/sta/sta_$corner.log"; then
        grep "^\[ERROR" "$RUN/sta/sta_$corner.log" >&2
        die "errors timing the $corner corner"
    fi
    setup_of[$corner]="$(fig "$RUN/sta/sta_$corner.log" "setup_slack_ns_$corner")"
    hold_of[$corner]="$(fig "$RUN/sta/sta_$corner.log" "hold_slack_ns_$corner")"
done
setup="$(python3 -c "print(f'{min(${setup_of[slow]}, ${setup_of[fast]}):.4f}')")"
hold="$(python3 -c "print(f'{min(${hold_of[slow]}, ${hold_of[fast]}):.4f}')")"

# ---------------------------------------------------------------- routed netlist against the RTL testbench
if ! iverilog -g2012 -o "$RUN/gate/tcam_cal_gate.vvp" \
        "$ROOT/rtl/tcam_cal_tb.sv" "$NETLIST" "$KIT/verilog/sg13g2_udp.v" "$KIT/verilog/sg13g2_stdcell.v" \
        >"$RUN/gate/compile.log" 2>&1; then
    cat "$RUN/gate/compile.log" >&2
    die "the routed netlist does not compile with the cell models"
fi
vvp -n "$RUN/gate/tcam_cal_gate.vvp" >"$RUN/gate/sim.log" 2>&1 || { tail -20 "$RUN/gate/sim.log" >&2; die "the gate-level simulation failed"; }
gate_failures="$(fig "$RUN/gate/sim.log" failures)"
gate_unknown="$(fig "$RUN/gate/sim.log" unknown_outputs)"
runs="$(grep -c '^run [0-9]*: cal_done' "$RUN/gate/sim.log" || true)"
[ "$runs" -gt 0 ] || die "the gate-level simulation completed no calibration run"

for corner in slow fast; do
    echo "setup_slack_ns_$corner = ${setup_of[$corner]}"
    echo "hold_slack_ns_$corner = ${hold_of[$corner]}"
done
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "gate_failures = $gate_failures"
echo "gate_unknown_outputs = $gate_unknown"
echo "flow_cpu_s = $flow_cpu"
