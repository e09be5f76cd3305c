#!/bin/sh
# usage: extraction_loss.sh [STUDY_DIR]
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
python=${PYTHON_EXE:-python3}
editor="$python $here/netlist_edit.py"

# one run: copy the netlist's folder, edit its cells.spice, run ngspice there
if [ "${1:-}" = "--one" ]; then
  study=$2 corner=$3 edit=$4 source=$5
  shift 5
  folder=$study/$corner/$edit
  rm -rf "$folder"
  mkdir -p "$folder"
  cp "$study/$corner/$source/run.sp" "$study/$corner/$source/cells.spice" "$study/$corner/$source/.spiceinit" "$folder"/
  if [ "$#" -gt 0 ] && ! $editor "$folder/cells.spice" -o "$folder/cells.spice" "$@" > "$folder/edit.log" 2>&1; then
    echo "edit" > "$folder/status"
    echo "$folder: the edit was refused, see edit.log" >&2
    exit 0
  fi
  start=$(date +%s)
  status=0
  (cd "$folder" && ngspice -b run.sp > ngspice.log 2>&1) || status=$?
  echo "$status $(( $(date +%s) - start ))" > "$folder/status"
  echo "$folder: exit $status"
  exit 0
fi

study=${1:-$root/build/study/extraction_loss}
mkdir -p "$study"
study=$(cd "$study" && pwd)
jobs=${JOBS:-2}
corners=${CORNERS:-tt ss_cold}
pairs=${PAIRS:-10}
sim=build/signoff/rectifier.sim.steady

cd "$root"
make

# signoff sim empties its folder on every call, so each run is copied away before the next
for corner in $corners; do
  mkdir -p "$study/$corner"
  for netlist in rc schematic; do
    flag=
    if [ "$netlist" = schematic ]; then
      flag=--schematic
    fi
    log=$study/$corner/sim_$netlist.log
    echo "signoff sim steady at $corner, $netlist"
    signoff sim signoff/rectifier.toml steady --corner "$corner" --samples 0 -j 1 $flag > "$log" 2>&1 || true
    run=$sim/spec/steady/$corner
    if [ ! -f "$run/run.sp" ] || [ ! -f "$run/cells.spice" ] || [ ! -f "$sim/spice/.spiceinit" ]; then
      echo "extraction_loss.sh: signoff sim left no run.sp, cells.spice or .spiceinit for $corner ($netlist), see $log" >&2
      exit 1
    fi
    rm -rf "$study/$corner/sim_$netlist"
    cp -r "$run" "$study/$corner/sim_$netlist"
    cp "$sim/spice/.spiceinit" "$study/$corner/sim_$netlist/"
  done
done

# the edits; a run with resistors takes about twice as long as a C-only one, so those go first,
# the slow corner first
list=$study/runs.txt
ordered=$(echo $corners | tr ' ' '\n' | sort)
for corner in $ordered; do
  echo "$corner base sim_rc"
  for group in drive pumped halves out gnd wells gates; do
    echo "$corner short_$group sim_rc --scale-r $group=0"
  done
done > "$list"
for corner in $ordered; do
  table=$study/$corner/capacitance.txt
  $editor "$study/$corner/sim_rc/cells.spice" --scale-r all=0 --capacitance > "$table"
  echo "$corner schematic sim_schematic"
  echo "$corner c_only sim_rc --scale-r all=0"
  echo "$corner c_only_no_diffusion sim_rc --scale-r all=0 --no-diffusion"
  echo "$corner c_only_no_dummies sim_rc --scale-r all=0 --no-dummies"
  echo "$corner c_only_no_diffusion_no_dummies sim_rc --scale-r all=0 --no-diffusion --no-dummies"
  sed -n "2,$((pairs + 1))p" "$table" | while read -r pair _; do
    echo "$corner c_only_drop_$(echo "$pair" | tr ':' '_') sim_rc --scale-r all=0 --drop-c $pair"
  done
  echo "$corner c_only_drop_all sim_rc --scale-r all=0 --drop-c all:all"
  echo "$corner c_only_bare sim_rc --scale-r all=0 --drop-c all:all --no-diffusion --no-dummies"
done >> "$list"
# every run goes ahead; a failed one shows in the table
xargs -P "$jobs" -L 1 sh "$here/extraction_loss.sh" --one "$study" < "$list" || true

results=$study/results.txt
{
  echo "run $(date -u +%Y-%m-%d), tree $(git rev-parse --short HEAD)$(git diff --quiet HEAD -- . || echo ' with changes'), command: JOBS=$jobs sh benches/study/extraction_loss.sh"
  echo "edit corner periods vcr pce_pct ripple_mv wall_s"
} > "$results"
failed=0

# a row from a log; a run that failed or printed no vcr gives no figure
row() {
  line="$1 $2"
  if [ "$3" = edit ]; then
    line="$line failed: the edit was refused"
  elif [ "$3" != 0 ]; then
    line="$line failed: ngspice exit $3"
  elif ! grep -q '^vcr = ' "$5" 2>/dev/null; then
    line="$line failed: no vcr printed"
  else
    for key in periods vcr pce_pct ripple_mv; do
      value=$(sed -n "s/^$key = //p" "$5" | tail -n 1)
      line="$line ${value:-missing}"
    done
    line="$line $4"
  fi
  case $line in
    *failed*|*missing*) failed=1 ;;
  esac
  echo "$line" >> "$results"
}

# the rows by corner; the loop reads the list itself, so that a failure set in row is kept
for want in $corners; do
  while read -r corner edit _; do
    if [ "$corner" != "$want" ]; then
      continue
    fi
    status=missing wall=
    if [ -f "$study/$corner/$edit/status" ]; then
      read -r status wall < "$study/$corner/$edit/status"
    fi
    row "$edit" "$corner" "$status" "$wall" "$study/$corner/$edit/ngspice.log"
  done < "$list"
done

# signoff's own runs of the two netlists, which base and schematic must repeat
for corner in $corners; do
  for netlist in rc schematic; do
    row "signoff_$netlist" "$corner" 0 - "$study/$corner/sim_$netlist/run.log"
  done
done
cat "$results"

# the drive drop at the pump plates against what the short of the drive group recovers
for corner in $corners; do
  report=$study/$corner/drive_drop.txt
  if ! $python "$here/drive_drop.py" "$study/$corner/base" --short "$study/$corner/short_drive" > "$report" 2>&1; then
    failed=1
  fi
  cat "$report"
done

if [ "$failed" -ne 0 ]; then
  echo "extraction_loss.sh: a run failed, see $results" >&2
  exit 1
fi
