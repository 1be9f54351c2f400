#!/usr/bin/env bash
# Timed build stage

name=$1
shift
start=$(date +%s%N)
echo "stage $name: start"
status=0
"$@" || status=$?
elapsed=$(( ($(date +%s%N) - start) / 1000000 ))
line=$(printf 'stage %s: %d.%03d s%s' "$name" $((elapsed / 1000)) $((elapsed % 1000)) "$([ $status -eq 0 ] || echo ", failed with $status")")

# Keep the time out of the output when the command's last line must stay last
if [ -n "${STAGE_REPORT:-}" ]; then
    echo "$line" > "$STAGE_REPORT"
else
    echo "$line"
fi
exit $status
