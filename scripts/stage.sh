#!/usr/bin/env bash
# Timed build stage

name=$1
shift
start=$(date +%s%N)
echo "stage $name: start"
status=0
"$@" || status=$?
elapsed=$(( ($(date +%s%N) - start) / 1000000 ))
printf 'stage %s: %d.%03d s%s\n' "$name" $((elapsed / 1000)) $((elapsed % 1000)) "$([ $status -eq 0 ] || echo ", failed with $status")"
exit $status
