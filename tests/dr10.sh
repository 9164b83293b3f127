#!/usr/bin/env bash
# Design review DR10: with a sequencer that waits only N_WAKE = 4 cycles
# (tests/cases/n_wake_4.patch, a deliberate test bug applied to a copy of
# the project in build/dr10), the wake bench must give no wake_us at tt:
# the bits after READY come from a bias that has not settled, or the run
# shows why not. Exit 0 when no wake_us was printed, 1 when one was, 2 when
# the run could not be made. Takes about as long as one wake run.
set -uo pipefail
cd "$(dirname "$0")/.."
copy=build/dr10
rm -rf "$copy" && mkdir -p "$copy" || exit 2
git ls-files -z | xargs -0 tar -cf - | tar -xf - -C "$copy" || exit 2
cd "$copy"
patch -p1 < tests/cases/n_wake_4.patch || exit 2
make -s seq layout || exit 2
signoff sim signoff/mimbit.toml wake --corner tt --out build/sim-wake -j 1 > ../dr10.txt 2>&1
status=$?
cat ../dr10.txt
[ $status -eq 0 ] || grep -q "wake tt:" ../dr10.txt || { echo "dr10: the wake run failed"; exit 2; }
if grep -q "wake_us=" ../dr10.txt; then
  echo "dr10: FAIL: a wake-up time was printed with N_WAKE = 4"
  exit 1
fi
echo "dr10: PASS: no wake-up time with N_WAKE = 4"
