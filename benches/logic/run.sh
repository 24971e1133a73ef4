#!/bin/sh
# usage: run.sh BENCH PARAMS RESET_TEST
set -u
bench=$1
parameters=$2
reset_test=$3

"$bench" "$parameters" || { echo "logic bench: $bench did not run" >&2; exit 1; }

# vvp exits non-zero when an output is unknown, which is a figure here and not a failed run
log=$(${VVP:-vvp} -n "$reset_test" 2>&1)
echo "$log" | grep -v '^reset_unknowns = ' | sed 's/^/# /'
unknowns=$(echo "$log" | sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p')
if [ -z "$unknowns" ]; then
    echo "logic bench: the reset test printed no reset_unknowns" >&2
    exit 1
fi
echo "reset_unknowns = $unknowns"
