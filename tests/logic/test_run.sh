#!/bin/sh
# usage: test_run.sh BENCH PARAMS RESET_TEST
set -u
bench=$1
parameters=$2
reset_test=$3
passed=0
failed=0
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

result() {
    if [ "$1" = yes ]; then
        passed=$((passed + 1))
        echo "ok   $2"
    else
        failed=$((failed + 1))
        echo "FAIL $2"
    fi
}

output=$(sh benches/logic/run.sh "$bench" "$parameters" "$reset_test" 2>&1)
code=$?
lines=$(echo "$output" | grep -cE '^(cases|failures|reset_unknowns) = [0-9]+$')
[ $code -eq 0 ] && [ "$lines" -eq 3 ] && ok=yes || ok=no
result $ok "a whole run prints cases, failures and reset_unknowns and exits 0"

sh benches/logic/run.sh "$bench" "$scratch/missing.json" "$reset_test" > /dev/null 2>&1 && ok=no || ok=yes
result $ok "a missing parameter file fails"

echo '{"generator": "garbled"' > "$scratch/garbled.json"
sh benches/logic/run.sh "$bench" "$scratch/garbled.json" "$reset_test" > /dev/null 2>&1 && ok=no || ok=yes
result $ok "a garbled parameter file fails"

${PYTHON:-python3} -c 'import json, sys; p = json.load(open(sys.argv[1])); del p["window"]; json.dump(p, open(sys.argv[2], "w"))' \
    "$parameters" "$scratch/blind.json" > /dev/null 2>&1
if [ -s "$scratch/blind.json" ]; then
    sh benches/logic/run.sh "$bench" "$scratch/blind.json" "$reset_test" > /dev/null 2>&1 && ok=no || ok=yes
else
    ok=no
fi
result $ok "a parameter file without the phase window fails"

sh benches/logic/run.sh "$scratch/no_bench" "$parameters" "$reset_test" > /dev/null 2>&1 && ok=no || ok=yes
result $ok "a missing bench fails"

: > "$scratch/empty.vvp"
sh benches/logic/run.sh "$bench" "$parameters" "$scratch/empty.vvp" > /dev/null 2>&1 && ok=no || ok=yes
result $ok "a reset test that prints no reset_unknowns fails"

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
