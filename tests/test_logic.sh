#!/usr/bin/env bash
# Logic bench by hand, with its parser self-test. Run from the repository root.
set -euo pipefail

python3 benches/logic.py --self-test
mkdir -p build/logic
python3 benches/logic.py "$@" | tee build/logic/summary.log

# The bench exits 0 with failed cases, so the figures are checked here
grep -q '^failures = 0$' build/logic/summary.log
grep -q '^unknown_outputs = 0$' build/logic/summary.log
