#!/bin/sh
# usage: settle.sh [BENCH ...]
# Runs the settle benches of signoff/rectifier.toml at every corner through signoff sim, on the
# extracted ladders, and writes benches/settled.txt from the node voltages at the end of each run,
# then types the decks out again. Outside CI: the runs take about 25 minutes on eight cores.
# With BENCH names, runs only those and replaces only their rows (their cell and load at every
# corner), keeping the other rows as they are and, in the header, the run that they come from.
# Nothing is written unless every run settles and prints every net.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
cd "$root"
config=signoff/rectifier.toml
limits=signoff/rectifier.limits.toml
table=benches/settled.txt

# bench, cell and load of each settle run
runs="settle_aux3:ccdd_aux3:50k settle_aux3_idle:ccdd_aux3:none settle_aux3_heavy:ccdd_aux3:600
settle_conv3:ccdd_conv3:50k settle_conv3_idle:ccdd_conv3:none settle_conv3_heavy:ccdd_conv3:600"

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# the benches named, each a settle bench named once, before anything runs
every=$(echo $runs)
benches=""
for run in $runs; do
  benches="$benches ${run%%:*}"
done
benches=${benches# }
again=""
for name in "$@"; do
  case $name in
    "" | *[!A-Za-z0-9_]*) echo "settle.sh: argument \"$name\": not a bench name; the settle benches are $benches" >&2; exit 1 ;;
  esac
  case " $benches " in
    *" $name "*) ;;
    *) echo "settle.sh: argument \"$name\": none of the settle benches $benches" >&2; exit 1 ;;
  esac
  case " $again " in
    *" $name "*) echo "settle.sh: argument \"$name\": named twice" >&2; exit 1 ;;
  esac
  again="${again:+$again }$name"
done
if [ -n "$again" ]; then
  chosen=""
  for run in $runs; do
    case " $again " in
      *" ${run%%:*} "*) chosen="$chosen $run" ;;
    esac
  done
  sh benches/settle_table.sh check "$table" "$every" "$again"
  # the rows kept must type, before any run
  sh benches/decks.sh "$scratch/kept" "$table"
  runs=${chosen# }
fi

# corner name, process and temperature from the locked limits
corners=$(awk '
  function flush() { if (inside && name != "") print name, process, temp; name = ""; process = ""; temp = "" }
  /^\[/ { flush(); inside = ($0 ~ /^\[\[corner\]\]/); next }
  inside && /^name *=/ { gsub(/[" ]/, ""); sub(/^name=/, ""); name = $0 }
  inside && /^process *=/ { gsub(/[" ]/, ""); sub(/^process=/, ""); process = $0 }
  inside && /^temp *=/ { gsub(/[" ]/, ""); sub(/^temp=/, ""); temp = $0 }
  END { flush() }
' "$limits")
[ -n "$corners" ] || { echo "settle.sh: $limits: no [[corner]]" >&2; exit 1; }

# every settle bench at once; signoff sim runs the corners of one bench side by side
mkdir -p build
started=""
for run in $runs; do
  bench=${run%%:*}
  signoff sim "$config" "$bench" > "build/$bench.txt" 2>&1 &
  started="$started $!:$bench"
done
failed=""
for job in $started; do
  wait "${job%%:*}" || failed="$failed build/${job#*:}.txt"
done
if [ -n "$failed" ]; then
  echo "settle.sh: a settle run failed, see$failed" >&2
  exit 1
fi

stamp="$(date -u +%Y-%m-%d) at commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD -- benches src designs || echo ' with changes')"
rows=$scratch/rows.txt
trap 'rm -rf "$scratch" "$table.tmp"' EXIT
for run in $runs; do
  bench=${run%%:*}
  rest=${run#*:}
  cell=${rest%%:*}
  load=${rest#*:}
  echo "$corners" | while read -r name process temp; do
    log=build/signoff/rectifier.sim.$bench/spec/$bench/$name/run.log
    [ -f "$log" ] || { echo "settle.sh: $log: not found" >&2; exit 1; }
    values=$(awk '
      /^ic_[A-Za-z0-9_]+ = / {
        net = substr($1, 4)
        if (net ~ /^x[0-9]+_/) sub(/_/, ".", net)
        printf " %s=%.6g", net, $3
      }
    ' "$log")
    [ -n "$values" ] || { echo "settle.sh: $log: no node voltage" >&2; exit 1; }
    echo "$cell $load $process $temp$values"
  done >> "$rows"
done

sh benches/settle_table.sh write "$table" "$rows" "$stamp" "$every" "$again" > "$table.tmp"
# the decks must type from the new table before it replaces the old one
sh benches/decks.sh "$scratch/decks" "$table.tmp"
mv "$table.tmp" "$table"
sh benches/decks.sh
echo "settle.sh: wrote $table"
