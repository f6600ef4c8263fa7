#!/usr/bin/env bash
# Scheduling benchmark of guts run
#
# Runs the CI sample (the cells that CI simulates afresh) from an empty build
# folder once for each worker count given (default 2 6 8) and prints the run
# share of worker time and the parallel efficiency that each run reports.
# Every run simulates the whole sample again, so expect several minutes a
# worker count.
set -euo pipefail
cd "$(dirname "$0")/.."
counts=("$@")
[ ${#counts[@]} -gt 0 ] || counts=(2 6 8)

# build
cargo build --release --locked --quiet
commit=$(git rev-parse --short HEAD)
git diff --quiet HEAD || commit="$commit+changes"

# take the sample cells of CI
sample=$(sed -nE 's/.*guts run --cells ([A-Za-z0-9_,]+) .*/\1/p' .ci/run)
[ -n "$sample" ] || { echo "bench: cannot read the sample cells from .ci/run"; exit 1; }

# one run a worker count
mkdir -p build/bench
results=()
for jobs in "${counts[@]}"; do
    folder=build/bench/jobs-$jobs
    rm -rf "$folder"
    echo "bench: guts run on $jobs workers into $folder"
    started=$(date +%s)
    ./target/release/guts run --cells "$sample" --jobs "$jobs" --build "$folder" > "$folder.out" 2>&1 \
        || { echo "bench: guts run failed on $jobs workers, see $folder.out"; exit 1; }
    seconds=$(( $(date +%s) - started ))
    line=$(grep -E '^guts: Workers: ' "$folder.out" | tail -1) \
        || { echo "bench: the run on $jobs workers printed no figures"; exit 1; }
    share=$(sed -nE 's/.*Run share of worker time ([0-9.]+) %.*/\1/p' <<< "$line")
    efficiency=$(sed -nE 's/.*parallel efficiency .* ([0-9.]+) %\.$/\1/p' <<< "$line")
    [ -n "$share" ] && [ -n "$efficiency" ] || { echo "bench: cannot read the figures in: $line"; exit 1; }
    echo "bench: $jobs workers: $line"
    results+=("| $jobs | $seconds | $share | $efficiency |")
done

# summary
echo
echo "guts run from an empty build at $commit on $(nproc) cores"
echo
echo "| workers | guts run s | run share % | parallel efficiency % |"
echo "|---|---|---|---|"
printf '%s\n' "${results[@]}"
