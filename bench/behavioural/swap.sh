#!/usr/bin/env bash
# Closed loop at tt with the stand-ins swapped for transistor cells one at a time, in this order.
# Each step keeps the swaps before it. Runs three steps at a time.
set -u
cd "$(dirname "$0")/../.."
order=(cfilt bias clkrx outbuf div8 clkmon wincmp lksamp tapmatch dcell cpump pfd)
cycles=${CYCLES:-60}
mkdir -p build/swap

for step in $(seq ${FIRST:-0} ${LAST:-${#order[@]}}); do
    behavioural=$(IFS=,; echo "${order[*]:$step}")
    name=$(printf "%02d" "$step")
    echo "$name behavioural: ${behavioural:-none}"
    SIGNOFF_DIR=build/swap/$name python3 bench/loop.py --cycles "$cycles" --behavioural "$behavioural" \
        > build/swap/$name.out 2>&1 &
    while [ "$(jobs -r | wc -l)" -ge 3 ]; do sleep 5; done
done
wait
