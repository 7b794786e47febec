#!/usr/bin/env bash
# Wall time of one cell's direct tables with one worker and with two, interleaved, each from an empty
# build folder, pinned to two given cores:  scripts/parallel_speedup.sh CELL REPEATS CPUS [SCRATCH]
# e.g. scripts/parallel_speedup.sh sky130_fd_sc_hd__xor2_1 3 6,7
set -euo pipefail
cell=$1 repeats=$2 cpus=$3 scratch=${4:-/tmp/asnear-speedup}
asnear=$(cd "$(dirname "$0")/.." && pwd)/.venv/bin/asnear
for repeat in $(seq "$repeats"); do
    for cores in 1 2; do
        folder=$scratch/${cell}_${repeat}_$cores
        rm -rf "$folder" && mkdir -p "$folder"
        started=$(date +%s.%N)
        (cd "$folder" && ASNEAR_BUILD=$folder/build taskset -c "$cpus" "$asnear" --cores "$cores" direct "$cell" > log 2>&1)
        ended=$(date +%s.%N)
        echo "$cell repeat $repeat cores $cores wall $(echo "$ended - $started" | bc) s"
    done
done
