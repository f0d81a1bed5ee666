#!/usr/bin/env bash
# Cache benchmark of the CI sample
set -euo pipefail
shopt -s inherit_errexit

cd "$(dirname "$0")/.."

read -r -a corners <<<"${CORNERS:-tt_025C_1v80 ff_n40C_1v95}"
JOBS=${JOBS:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}
BUILD=${BUILD:-build}
RUNS=${RUNS:-3}
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
folder=$BUILD/benchmark
cache=$folder/cache
logs=$folder/logs

# Remove one corner's results, keeping every cache
remove_results() {
  rm -rf "$BUILD/results/$1" "$BUILD/results/$1.json" "$BUILD/results/plain/$1" \
    "$BUILD/results/plain/$1-stack.json" "$BUILD/results/devices/$1.json"
}

# Sum the circuit loads and analyses of one corner's workers
count_work() {
  python3 -c '
import glob, json, sys
loads = analyses = hits = 0
for path in glob.glob(sys.argv[1] + "/*.json") + glob.glob(sys.argv[2] + "/*.json"):
    for cell in json.load(open(path))["cells"]:
        loads += cell["circuit_loads"]
        analyses += cell["op_count"] + cell["tran_count"]
        hits += cell["cache_hits"]
study = json.load(open(sys.argv[3]))
loads += study["circuit_loads"]
analyses += study["sweeps"]
hits += study["cache_hits"]
print(f"{loads} circuit loads, {analyses} analyses, {hits} cache hits")
' "$BUILD/results/$1" "$BUILD/results/plain/$1" "$BUILD/results/devices/$1.json"
}

# Run the CI sample once and keep its wall seconds in sample_seconds
run_sample() {
  local kind=$1 number=$2 corner start seconds log
  sample_seconds=0
  for corner in "${corners[@]}"; do
    remove_results "$corner"
    log=$logs/$kind-$number-$corner.log
    start=$(date +%s.%N)
    if ! make -j"$JOBS" corner CORNER="$corner" BUILD="$BUILD" CACHE="$cache" >"$log" 2>&1; then
      echo "ERROR: $kind run $number failed at $corner, the end of $log follows"
      tail -n 20 "$log"
      return 1
    fi
    seconds=$(awk -v start="$start" -v end="$(date +%s.%N)" 'BEGIN { printf "%.3f", end - start }')
    sample_seconds=$(awk -v total="$sample_seconds" -v seconds="$seconds" 'BEGIN { printf "%.3f", total + seconds }')
    printf '  %s run %s of %s, %s in %.1f s, %s\n' "$kind" "$number" "$RUNS" "$corner" "$seconds" "$(count_work "$corner")"
  done
}

# Print the median of the arguments
median() {
  printf '%s\n' "$@" | sort -g | awk '
    { value[NR] = $1 }
    END {
      middle = int((NR + 1) / 2)
      printf "%.3f", NR % 2 ? value[middle] : (value[middle] + value[middle + 1]) / 2
    }'
}

# Check the run count
if ! [ "$RUNS" -ge 1 ] 2>/dev/null; then
  echo "ERROR: RUNS is $RUNS, and the benchmark needs at least one run of each kind" >&2
  exit 1
fi

# Name the commit, marking a work tree with changes
commit=$(git rev-parse --short HEAD)
if [ -n "$(git status --porcelain)" ]; then
  commit+="+changes"
fi

echo "=== cache benchmark of ${corners[*]}, $RUNS cold and $RUNS warm runs with make -j$JOBS, cache $cache"
echo "each run replaces the results of these corners in $BUILD/results and their libraries in $BUILD/lib"
mkdir -p "$logs"

# Build the bench outside the timed runs
echo "building the bench"
make tool BUILD="$BUILD" >"$logs/tool.log" 2>&1 || {
  echo "ERROR: make tool failed, see $logs/tool.log" >&2
  exit 1
}

# Run cold from an empty cache, then warm from the cache the cold run left
cold_times=()
warm_times=()
for number in $(seq "$RUNS"); do
  rm -rf "$cache"
  mkdir -p "$cache"
  run_sample cold "$number"
  cold_times+=("$sample_seconds")
  printf 'cold run %s of %s: %.1f s\n' "$number" "$RUNS" "$sample_seconds"
done
for number in $(seq "$RUNS"); do
  run_sample warm "$number"
  warm_times+=("$sample_seconds")
  printf 'warm run %s of %s: %.1f s\n' "$number" "$RUNS" "$sample_seconds"
done

# Summarise
cold=$(median "${cold_times[@]}")
warm=$(median "${warm_times[@]}")
ratio=$(awk -v cold="$cold" -v warm="$warm" 'BEGIN { printf "%.2f", 100 * warm / cold }')
echo
echo "=== cache benchmark summary"
echo "CI sample ${corners[*]}, make -j$JOBS, $cores cores, commit $commit"
printf 'cold runs%s s\n' "$(printf ' %.1f' "${cold_times[@]}")"
printf 'warm runs%s s\n' "$(printf ' %.1f' "${warm_times[@]}")"
printf 'cold median %.1f s, warm median %.1f s, warm/cold %s%%\n' "$cold" "$warm" "$ratio"
