#!/bin/sh
# usage: run.sh RUN_DIR DECK [FILE...]
# Copies the deck, the files it includes and the .spiceinit of the parent folder into
# RUN_DIR and runs ngspice there. Fails on a non-zero exit or an error line in the log.
set -eu

folder=$1
deck=$2
shift 2
name=$(basename "$deck" .sp)

mkdir -p "$folder"
cp "$(dirname "$folder")/.spiceinit" "$deck" "$@" "$folder"/
cd "$folder"
rm -f "$name.log" status

start=$(date +%s.%N)
status=0
ngspice -b "$name.sp" > "$name.log" 2>&1 || status=$?
end=$(date +%s.%N)
wall=$(awk -v start="$start" -v end="$end" 'BEGIN { printf "%.1f", end - start }')
echo "$status $wall" > status

echo "$folder: exit $status, wall $wall s"
if [ "$status" -ne 0 ]; then
  echo "run.sh: $folder/$name.log: ngspice exited with $status" >&2
  exit 1
fi

# ngspice carries on in batch mode after most errors
if grep -n -i -E '^(error|.*error:)|failed|not found|unknown' "$name.log" >&2; then
  echo "run.sh: $folder/$name.log holds the errors above" >&2
  exit 1
fi
