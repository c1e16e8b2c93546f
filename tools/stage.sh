#!/usr/bin/env bash
# Run one stage of the check and print its wall and processor time: tools/stage.sh NAME COMMAND...
name=$1
shift
TIMEFORMAT="stage $name: %R s wall, %U s user and %S s system processor time"
time "$@"
