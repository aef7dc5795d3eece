#!/usr/bin/env bash
# Stage-network study, outside CI: studies/stage-network/run.sh writes studies/stage-network/results.csv
set -uo pipefail
cd "$(dirname "$0")/../.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
config=studies/stage-network/candidates.toml
log=build/stage-network/runs.txt
mkdir -p build/stage-network
started=$(date -u '+%Y-%m-%d %H:%M UTC')
begin=$SECONDS
: >"$log"

# label, bench, and the settings that make the candidate from its bench
candidates=(
    "termination termination --at vterm=0.75 --at vreset=0.75"
    "termination_raised termination"
    "dac_capacitor dac_capacitor"
    "timed_charge timed_charge"
    "timed_charge_low timed_charge --at rdump=100"
    "resistive resistive"
)

# signoff sim -j 3 keeps the shared machine to three simulations at once
simulate() {
    local name=$1
    shift
    local start=$SECONDS
    echo "$(date -u '+%Y-%m-%d %H:%M:%S UTC') signoff sim $config $* -j 3 --out build/signoff/$name" >>"$log"
    signoff sim "$config" "$@" -j 3 --out "build/signoff/$name" >"build/stage-network/$name.out" 2>&1
    echo "    exit $?, $((SECONDS - start)) s" >>"$log"
}

collected=()
for entry in "${candidates[@]}"; do
    read -r label bench settings <<<"$entry"
    # settings splits into its words on purpose
    # shellcheck disable=SC2086
    simulate "stage-network.$label" "$bench" $settings
    # shellcheck disable=SC2086
    simulate "stage-network.$label.gm" "$bench" $settings --corner tt --at gm_scale=0.7,1.3
    collected+=("$label=build/signoff/stage-network.$label/spec/$bench"
                "$label=build/signoff/stage-network.$label.gm/spec/$bench")
done

python3 studies/stage-network/collect.py --output studies/stage-network/results.csv --started "$started" \
    --spiceinit build/signoff/stage-network.termination/spice "${collected[@]}"
status=$?
echo "stage-network study of $started took $((SECONDS - begin)) s" | tee -a "$log"
exit $status
