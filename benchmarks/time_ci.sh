#!/usr/bin/env bash
# Times .ci/run on a fresh clone of this commit, pinned to two cores with an empty HOME and environment, then
# prints the total wall and CPU and the stage table of `make check` (python3 -m stelvo.stages table).
#   benchmarks/time_ci.sh             # the whole of .ci/run, up to an hour
#   benchmarks/time_ci.sh --dry-run   # prints the commands and runs nothing
#   CORES=0-3 benchmarks/time_ci.sh   # other cores for taskset
# The clone is placed beside this checkout because signoff's lock check reads ../shared/lock from the project's
# root. The log, the timing and a copy of the stages file stay in build/ here. The clone is removed after a
# passing run and kept after a failing one.
set -euo pipefail
cd "$(dirname "$0")/.."

dry=false
case "${1:-}" in
  "") ;;
  --dry-run) dry=true ;;
  *) echo "usage: benchmarks/time_ci.sh [--dry-run]" >&2; exit 2 ;;
esac

project=$(pwd -P)
parent=$(dirname "$project")
commit=$(git rev-parse HEAD)
cores=${CORES:-0,1}
log=$project/build/time_ci.log
timing=$project/build/time_ci.time
stages=$project/build/time_ci.stages.tsv

for tool in git taskset /usr/bin/time; do
  command -v "$tool" >/dev/null || { echo "time_ci: $tool is missing" >&2; exit 1; }
done
test -n "${PDK_ROOT:-}" || { echo "time_ci: PDK_ROOT is not set" >&2; exit 1; }
test -d "$parent/shared" || echo "time_ci: no shared folder beside the checkout; signoff's lock check will fail" >&2
if [ -n "$(git status --porcelain --untracked-files=no)" ]; then
  echo "time_ci: the working tree has uncommitted changes; only commit $commit is timed" >&2
fi

# Clone and environment
if $dry; then
  clone=$parent/stelvo-ci.XXXXXX
  ci_home=/tmp/tmp.XXXXXXXXXX
else
  mkdir -p build
  clone=$(mktemp -d "$parent/stelvo-ci.XXXXXX")
  ci_home=$(mktemp -d)
fi
ci=(/usr/bin/time -v -o "$timing" taskset -c "$cores"
    env -i HOME="$ci_home" PATH="$PATH" PDK_ROOT="$PDK_ROOT" LANG="${LANG:-C.UTF-8}" bash .ci/run)

if $dry; then
  printf 'git clone --quiet %q %q\n' "$project" "$clone"
  printf 'git -C %q checkout --quiet --detach %s\n' "$clone" "$commit"
  printf 'cd %q && ' "$clone"; printf '%q ' "${ci[@]}"; printf '> %q 2>&1\n' "$log"
  printf 'cd %q && python3 -m stelvo.stages table\n' "$clone"
  exit 0
fi

git clone --quiet "$project" "$clone"
git -C "$clone" checkout --quiet --detach "$commit"
echo "time_ci: .ci/run of $commit in $clone on cores $cores; log in $log"

# The run
status=0
(cd "$clone" && "${ci[@]}") > "$log" 2>&1 || status=$?
rm -rf "$ci_home"

# Totals
field() { sed -n "s/^[[:space:]]*$1: //p" "$timing"; }
user=$(field 'User time (seconds)')
system=$(field 'System time (seconds)')
wall=$(field 'Elapsed (wall clock) time (h:mm:ss or m:ss)')
if [ -n "$user" ] && [ -n "$system" ] && [ -n "$wall" ]; then
  cpu=$(awk -v user_s="$user" -v system_s="$system" 'BEGIN { printf "%.0f", user_s + system_s }')
  echo ".ci/run: exit $status, wall $wall, CPU $cpu s (user $user s, system $system s)"
else
  echo "time_ci: no timing in $timing" >&2
  [ "$status" -ne 0 ] || status=1
fi

# Stage table
if [ -f "$clone/build/stages.tsv" ]; then
  cp "$clone/build/stages.tsv" "$stages"
  (cd "$clone" && python3 -m stelvo.stages table) || { [ "$status" -ne 0 ] || status=1; }
else
  echo "time_ci: the clone has no build/stages.tsv, so make check of $commit recorded no stages" >&2
  [ "$status" -ne 0 ] || status=1
fi

if [ "$status" -eq 0 ]; then
  rm -rf "$clone"
else
  echo "time_ci: kept $clone"
fi
exit "$status"
