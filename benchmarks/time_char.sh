#!/usr/bin/env bash
# Times `make char` (stelvo/char: 3 cells x 2 corners, 78 ngspice runs) with 2 workers and with nproc workers
# (finding B1). Each run starts from an empty build/char; the Liberty and Verilog are rebuilt too. Prints one
# line per worker count: workers, wall seconds, and the runs that `make char` counted.
#   benchmarks/time_char.sh            # 2 and $(nproc)
#   benchmarks/time_char.sh 2 4        # the given counts
#   MAKE_FILE=other.mk benchmarks/time_char.sh   # a makefile other than ./Makefile that has the char target
set -euo pipefail
cd "$(dirname "$0")/.."
counts=("$@")
[ ${#counts[@]} -gt 0 ] || counts=(2 "$(nproc)")
for workers in "${counts[@]}"; do
  rm -rf build/char
  log="build/bench_char_w${workers}.log"
  mkdir -p build
  start=$(date +%s.%N)
  make --no-print-directory -f "${MAKE_FILE:-Makefile}" char CHAR_WORKERS="$workers" > "$log" 2>&1
  end=$(date +%s.%N)
  runs=$(sed -n 's/^char: \([0-9]*\) ngspice runs.*/\1/p' "$log")
  printf 'workers %s: %.0f s wall, %s ngspice runs (log %s)\n' "$workers" "$(echo "$end - $start" | bc)" "$runs" "$log"
done
