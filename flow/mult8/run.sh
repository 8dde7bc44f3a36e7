#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   place, route, fill and check the mult8 block
# ----------------------------------------------------------------------------

set -euo pipefail
cd "$(dirname "$0")/../.."

usage="usage: flow/mult8/run.sh [netlist|flow|fill|timing|drc|all]..."
root="$PWD"
build="$root/build/mult8"
orfs="$build/orfs"
results="$orfs/results/ihp-sg13g2/mult8/base"
kit="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout"
cores="$(nproc)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp

# Stand-in views for a bring-up, read by config.mk when set: MULT8_VERILOG
# (netlist), MULT8_LEF_DIR and MULT8_LIB_DIR (project LEF and Liberty).

# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

netlist() {
    if [ -n "${MULT8_VERILOG:-}" ]; then
        echo "netlist: $MULT8_VERILOG"
        return
    fi
    tclsh tcl/mult.tcl -design hybrid -to "$build"
}

flow() {
    mkdir -p "$orfs"
    local verilog="${MULT8_VERILOG:-$build/mult8.v}"
    # The flow's Makefile runs serially: a -j from a calling make breaks it.
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$flow_home/Makefile" \
        DESIGN_CONFIG="$root/flow/mult8/config.mk" \
        FLOW_HOME="$flow_home" \
        WORK_HOME="$orfs" \
        NUM_CORES="$cores" \
        MULT8_VERILOG="$(realpath "$verilog")"
}

fill() {
    klayout -zz -e \
        -rd output="$build/mult8.gds" \
        -rd report="$build/density.txt" \
        -r flow/mult8/fill.py "$results/6_final.gds"
    cat "$build/density.txt"
}

# one session a corner, kit and project Liberty, parasitics from the flow
timing() {
    local corner lib
    for corner in slow_1p08V_125C typ_1p20V_25C fast_1p32V_m40C; do
        lib="$flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_$corner.lib"
        openroad -exit -no_init -threads "$cores" /dev/stdin <<EOF >"$build/timing_$corner.log" 2>&1
read_liberty $lib
read_liberty ${MULT8_LIB_DIR:-$root/views/lib}/arithcells_$corner.lib
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $root/flow/mult8/constraint.sdc
read_spef $results/6_final.spef
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 3]"
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min
EOF
        printf '%-16s %s\n' "$corner" "$(grep -E '^(setup|hold)_slack' "$build/timing_$corner.log" | tr '\n' ' ')"
    done | tee "$build/slack.txt"
}

# the kit's deck, main and extra rules with density
drc() {
    rm -rf "$build/drc"
    mkdir -p "$build/drc"
    local status=0
    "${PYTHON_EXE:-python3}" "$kit/tech/drc/run_drc.py" \
        --path="$build/mult8.gds" \
        --topcell=mult8 \
        --run_dir="$build/drc" \
        --mp="$cores" >"$build/drc/run.log" 2>&1 || status=$?
    grep -E "Density %|Number of DRC errors|Violated rules" "$build/drc/run.log" \
        | sed -E 's/^.*\) : //; s/^.*\| +(ERROR|INFO) +\| //'
    return "$status"
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

stages=("$@")
if [ "${#stages[@]}" -eq 0 ] || [ "${stages[0]}" = all ]; then
    stages=(netlist flow fill timing drc)
fi
for stage in "${stages[@]}"; do
    case "$stage" in
        netlist|flow|fill|timing|drc) ;;
        *) echo "$usage" >&2; exit 2 ;;
    esac
done

for stage in "${stages[@]}"; do
    start=$SECONDS
    echo "== mult8 $stage"
    "$stage"
    echo "stage mult8 $stage: $((SECONDS - start)) s"
done
