#!/bin/bash
# sign-off names each figure after its bench, so the figures print without the "logic." prefix:
# logic.failures, logic.cases and logic.unknown_outputs all come from this one bench
set -euo pipefail

# CI builds only the measurements before sign-off
make --no-print-directory -s model >&2
build/model/logic_bench --params tests/cases/model/typical.json

# the reset test in Icarus
python3 benches/logic/reset_test.py | sed 's/^logic\.//'
