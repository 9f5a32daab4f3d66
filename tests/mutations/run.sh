#!/usr/bin/env bash
# Planted logic bugs: each must fail both the Icarus test and the logic bench
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
if (( $# > 0 )); then patches=("$@"); else patches=("$root"/tests/mutations/*.patch); fi
[ -f "${patches[0]}" ] || { echo "mutation test: no patch found" >&2; exit 1; }

work=$(mktemp -d "${TMPDIR:-/tmp}/amelok-mutation.XXXXXX")
trap 'rm -rf "$work"' EXIT

# Names of the failed checks, comma separated, or nothing when the test passed. A run whose exit status and
# printed results disagree, or that printed no result, is an error, since it cannot have judged the mutation.
icarus_failures() {
  local log=$1 exit_status=$2 failed
  failed=$(sed -n 's/^FAIL \([^:]*\):.*/\1/p' "$log" | paste -sd, - | sed 's/,/, /g')
  grep -Eq '^[0-9]+ passed, [0-9]+ failed$' "$log" || { echo "no result line in $log" >&2; return 1; }
  if [ -n "$failed" ] && (( exit_status != 0 )); then echo "$failed"; return 0; fi
  if [ -z "$failed" ] && (( exit_status == 0 )); then return 0; fi
  echo "exit status $exit_status does not match the results in $log" >&2
  return 1
}

bench_failures() {
  local log=$1 exit_status=$2 count failed
  (( exit_status == 0 )) || { echo "the logic bench exited with $exit_status" >&2; return 1; }
  count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
  grep -Eq '^cases = [0-9]+$' "$log" && [ -n "$count" ] || { echo "no failure or case count in $log" >&2; return 1; }
  failed=$(sed -n 's/^case \([^:]*\): FAIL .*/\1/p' "$log")
  if (( $(printf '%s' "$failed" | grep -c .) != count )); then
    echo "failures = $count does not match the failed cases in $log" >&2
    return 1
  fi
  printf '%s' "$failed" | paste -sd, - | sed 's/,/, /g'
}

status=0
for patch in "${patches[@]}"; do
  name=$(basename "$patch" .patch)
  copy=$work/$name
  mkdir "$copy"
  tar -C "$root" --exclude=./build --exclude=./spec --exclude=./.git -cf - . | tar -C "$copy" -xf -

  # exact context only, so that a patch never lands on code it was not written for
  if ! patch -d "$copy" -p1 --forward --batch --fuzz=0 --no-backup-if-mismatch --quiet < "$patch" > "$work/$name.patch.log" 2>&1; then
    echo "mutation $name: the patch does not apply" >&2
    cat "$work/$name.patch.log" >&2
    status=1
    continue
  fi
  if ! make -s --no-print-directory -C "$copy" build/rtl/logic_tb.vvp build/bin/amelok-logic-bench > "$work/$name.build.log" 2>&1; then
    echo "mutation $name: the mutated copy does not build" >&2
    tail -20 "$work/$name.build.log" >&2
    status=1
    continue
  fi

  icarus_status=0
  (cd "$copy" && vvp -n build/rtl/logic_tb.vvp) > "$work/$name.icarus.txt" 2>&1 || icarus_status=$?
  bench_status=0
  (cd "$copy" && build/bin/amelok-logic-bench tests/cases/logic) > "$work/$name.bench.txt" 2>&1 || bench_status=$?

  if ! icarus=$(icarus_failures "$work/$name.icarus.txt" "$icarus_status") \
    || ! bench=$(bench_failures "$work/$name.bench.txt" "$bench_status"); then
    echo "mutation $name: a test could not run" >&2
    status=1
    continue
  fi
  echo "mutation $name: Icarus test fails ${icarus:-nothing}; logic bench fails ${bench:-nothing}"
  [ -n "$icarus" ] || { echo "mutation $name: the Icarus test passes it" >&2; status=1; }
  [ -n "$bench" ] || { echo "mutation $name: the logic bench passes it" >&2; status=1; }
done
exit $status
