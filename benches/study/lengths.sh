#!/bin/sh
# usage: lengths.sh STUDY_DIR
# Writes one run folder per point of the length study under STUDY_DIR (models and
# .spiceinit from models.sh already there), runs each through run.sh and collects
# the figures in STUDY_DIR/lengths.txt. Every point is run before a failure is returned.
set -eu

study=$1
here=$(dirname "$0")
failed=0

if [ ! -f "$study/.spiceinit" ]; then
  echo "lengths.sh: $study/.spiceinit not found, run models.sh first" >&2
  exit 1
fi

corner_models() {
  case $1 in
    tt) echo models_tt ;;
    ss_cold) echo models_ss_high ;;
    ff_hot) echo models_ff_low ;;
  esac
}

corner_temp() {
  case $1 in
    tt) echo 27 ;;
    ss_cold) echo -40 ;;
    ff_hot) echo 85 ;;
  esac
}

# 0.5 -> l050
length_tag() {
  awk -v value="$1" 'BEGIN { printf "l%03d", value*100 + 0.5 }'
}

# figure printed as "key = value" in a log
figure() {
  value=$(sed -n "s/^$2 = //p" "$1" 2>/dev/null | tail -n 1)
  if [ -z "$value" ]; then
    echo "lengths.sh: $1 has no $2" >&2
    echo missing
    return 1
  fi
  echo "$value"
}

# run folder, deck, then the keys to collect
run() {
  folder=$1
  deck=$2
  shift 2
  if ! sh "$here/run.sh" "$folder" "$deck" "$here/conv3_ladder.spice" >&2; then
    failed=1
  fi
  log=$folder/$(basename "$deck" .sp).log
  row=$(basename "$folder")
  for key in "$@"; do
    value=$(figure "$log" "$key") || failed=1
    row="$row $value"
  done
  wall=$(cut -d ' ' -f 2 "$folder/status" 2>/dev/null) || wall=missing
  echo "$row $wall"
}

# steady points: length, corner, starting values of n1, n2 and out,
# taken from the settled means of draft runs of 2000 periods
steady_points="
0.5  tt      0.687 1.382 2.077
0.5  ss_cold 0.723 1.442 2.141
0.5  ff_hot  0.631 1.278 1.928
0.75 tt      0.682 1.364 2.038
0.75 ss_cold 0.670 1.333 1.972
0.75 ff_hot  0.637 1.282 1.930
1.0  tt      0.665 1.324 1.972
1.0  ss_cold 0.619 1.227 1.812
1.0  ff_hot  0.629 1.263 1.896
"

steady_table=$study/lengths_steady.txt
echo "run vout_v vcr pce_pct ripple_mv vout_prev_v drift_mv allowed_mv settled wall_s" > "$steady_table"
for point in $(echo "$steady_points" | tr -s ' ' ':'); do
  set -- $(echo "$point" | tr ':' ' ')
  length=$1
  corner=$2
  folder=$study/length_$(length_tag "$length")_${corner}_steady
  mkdir -p "$folder"
  {
    echo "* written by benches/study/lengths.sh"
    echo ".include ../$(corner_models "$corner").spice"
    echo ".temp $(corner_temp "$corner")"
    echo ".param length=$length"
    echo ".param ic1=$3 ic2=$4 icout=$5"
  } > "$folder/setup.spice"
  run "$folder" "$here/lengths_steady.sp" \
    vout_v vcr pce_pct ripple_mv vout_prev_v drift_mv allowed_mv settled >> "$steady_table"
done

# leakage at ff_hot, and the check with a 10 MOhm resistor in place of the ladder
leakage_table=$study/lengths_leakage.txt
echo "run reverse_na drawn_na prev_na change_pct settled wall_s" > "$leakage_table"
for length in check 0.5 0.75 1.0; do
  if [ "$length" = check ]; then
    folder=$study/length_check_ff_hot_leakage
  else
    folder=$study/length_$(length_tag "$length")_ff_hot_leakage
  fi
  mkdir -p "$folder"
  {
    echo "* written by benches/study/lengths.sh"
    echo ".include ../$(corner_models ff_hot).spice"
    echo ".temp $(corner_temp ff_hot)"
  } > "$folder/setup.spice"
  {
    echo "* written by benches/study/lengths.sh"
    if [ "$length" = check ]; then
      echo "rcheck out 0 10meg"
    else
      echo "xladder inp inn out conv3 length=$length"
      echo ".ic v(xladder.n1)=0.5 v(xladder.n2)=1.0"
    fi
  } > "$folder/dut.spice"
  run "$folder" "$here/lengths_leakage.sp" \
    reverse_na drawn_na prev_na change_pct settled >> "$leakage_table"
done

# the check must draw 1.5 V / 10 MOhm = 150 nA out of the hold source
check=$(awk '$1 == "length_check_ff_hot_leakage" { print $3 }' "$leakage_table")
if ! awk -v drawn="$check" 'BEGIN { exit !(drawn + 0 > 148.5 && drawn + 0 < 151.5) }'; then
  echo "lengths.sh: the resistor check drew $check nA, not 150 nA" >&2
  failed=1
fi

cat "$steady_table" "$leakage_table"
if [ "$failed" -ne 0 ]; then
  echo "lengths.sh: a run failed or is void, see above" >&2
  exit 1
fi
