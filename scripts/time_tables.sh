#!/bin/sh
# Not a test. build/tables/build.json keeps the wall time and the core count, and
# make tables-doc carries them into doc/tables.md.
set -eu
cd "$(dirname "$0")/.."

# ONE CORE FOR EACH CORNER
corners=$(PYTHONPATH=src build/venv/bin/python -c 'from ophel_sizer import tables; print(len(tables.table_corners()))')
cores=$(python3 -c "import os; print(','.join(str(c) for c in sorted(os.sched_getaffinity(0))[:$corners]))")

# CLEAN BUILD
rm -f build/tables/build.json build/tables/*.npz
taskset -c "$cores" make tables
cat build/tables/build.json
