#!/usr/bin/env bash
# One stage of make test, with its wall and processor time printed and kept in build/costs/stages.
# Usage: tools/stage.sh NAME COMMAND...
name=$1
shift
timer=/usr/bin/time
if [ ! -x "$timer" ]; then
    echo "stage $name: missing $timer (GNU time), which records each stage's processor time"
    exit 1
fi
mkdir -p build/costs/stages
record=build/costs/stages/$name.cost
"$timer" -f "processor_seconds %U %S %e" -o "$record" "$@"
status=$?
read -r _ user system wall < <(grep '^processor_seconds' "$record")
echo "stage $name: $wall s wall, $user s user and $system s system processor time"
exit $status
