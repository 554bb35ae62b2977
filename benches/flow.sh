#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} KAUPASS_ROOT=$PWD
mkdir -p build/flow
if ! make -s flow >build/flow/flow.log 2>&1; then
    tail -n 30 build/flow/flow.log >&2
    exit 1
fi
for corner in slow fast; do
    if ! KAUPASS_CORNER=$corner openroad -no_init -exit flow/figures.tcl >build/flow/figures_$corner.log 2>&1; then
        tail -n 30 build/flow/figures_$corner.log >&2
        exit 1
    fi
done

# The one value that figures.tcl printed under a name, as a number.
figure() {
    local values
    values=$(awk -v name="$1" '$1 == "kaupass" && $2 == name {print $3}' build/flow/figures_slow.log build/flow/figures_fast.log)
    if [[ $(wc -l <<<"$values") -ne 1 || ! $values =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]]; then
        echo "flow: no single number for $1 in build/flow/figures_*.log" >&2
        return 1
    fi
    echo "$values"
}

violations=0
for name in drc antenna slew_slow capacitance_slow fanout_slow slew_fast capacitance_fast fanout_fast; do
    count=$(figure $name)
    [[ $count =~ ^[0-9]+$ ]] || { echo "flow: $name = $count is not a count" >&2; exit 1; }
    violations=$((violations + count))
done
setup=$(figure setup_slack_ns)
hold=$(figure hold_slack_ns)
printf 'violations = %d\nsetup_slack_ns = %.3f\nhold_slack_ns = %.3f\n' "$violations" "$setup" "$hold"
