#!/bin/sh
# usage: decks.sh [DIR]
# Types out the ladder decks from the templates in this folder into DIR (default:
# this folder). steady.sp.in gives the steady deck, its unloaded form (idle) and the
# model deck, which probes every stage and writes the run file of the hand model.
# startup.sp.in and leakage.sp.in give the other two benches.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
dir=$(mkdir -p "${1:-$here}" && cd "${1:-$here}" && pwd)

# ladder node k: 0 is ground, the last stage's is out
node() {
  if [ "$1" -eq 0 ]; then echo 0
  elif [ "$1" -eq "$stages" ]; then echo out
  else echo "xdut.n$1"
  fi
}

# .ic on every interstage node and out, stage k at k times the given stage voltage
starting() {
  ic="v(out)={$stages*$1}"
  k=$((stages - 1))
  while [ "$k" -ge 1 ]; do
    ic="v(xdut.n$k)={$k*$1} $ic"
    k=$((k - 1))
  done
  echo "$ic"
}

# every net of the ladder that a device touches, for the stress post script
nets() {
  list="v(out) v(inp) v(inn)"
  k=1
  while [ "$k" -le "$stages" ]; do
    list="$list v(xdut.x$k.a) v(xdut.x$k.b)"
    [ "$k" -lt "$stages" ] && list="$list v(xdut.n$k)"
    k=$((k + 1))
  done
  echo "$list"
}

# template, output, then KEY=value pairs: a line that is only @KEY@ becomes the
# value (or goes, if the value is empty), and @KEY@ inside a line is replaced
fill() {
  template=$1 out=$2
  shift 2
  keys=""
  for pair in "$@"; do
    key=${pair%%=*}
    export "FILL_$key=${pair#*=}"
    keys="$keys $key"
  done
  awk -v keys="$keys" '
    BEGIN { n = split(keys, key, " ") }
    {
      line = $0
      for (i = 1; i <= n; i++) {
        mark = "@" key[i] "@"
        value = ENVIRON["FILL_" key[i]]
        if (line == mark) {
          if (value != "") print value
          next
        }
        while ((at = index(line, mark)) > 0)
          line = substr(line, 1, at - 1) value substr(line, at + length(mark))
      }
      print line
    }
  ' "$here/$template" > "$dir/$out.sp"
}

# steady, idle or model deck of a ladder
steady() {
  out=$1 form=$2
  load="rl out 0 {rload}"
  start="* starting values: equation 7 with V_DN + V_DP = 0.24 V, less a pump droop of 0.14 V a stage (model_conv at tt)
.param vstage={max(2*vdd - 0.38, 0)}"
  power="let pload_inst = v(out)*v(out)/rload
let pin_inst = v(inp)*i(vmp) + v(inn)*i(vmn)
meas tran p_load avg pload_inst from=\$&t1 to=\$&tstop
meas tran p_in avg pin_inst from=\$&t1 to=\$&tstop
let pce_pct = 100*p_load/p_in"
  print_power='echo "pce_pct = $&pce_pct"'
  if [ "$form" = idle ]; then
    load="* no load on out"
    start="* starting values: equation 7 with V_DN + V_DP = 0.2 V and no droop (conv_idle at tt)
.param vstage={max(2*vdd - 0.2, 0)}"
    power=""
    print_power=""
  fi

  save="v(out) v(inp) v(inn) i(vmp) i(vmn)"
  [ "$form" = model ] || save="$(nets) i(vmp) i(vmn)"
  probes="" measure="" report=""
  if [ "$form" = model ]; then
    probes="* one pump unit alone, whose current gives the pump capacitance at the corner
vcu cu 0 sin(0 1 {1/period})
xcu cu 0 sky130_fd_pr__cap_mim_m3_1 W=$unit_w L=$unit_l"
    measure="* V_DN and V_DP: how far each switching node falls below its stage's vl and rises above its vh"
    terms=""
    k=1
    while [ "$k" -le "$stages" ]; do
      low=$(node $((k - 1)))
      high=$(node "$k")
      vl="v($low)"
      [ "$low" = 0 ] && vl="0"
      for half in a b; do
        measure="$measure
let dn$k$half = $vl - v(xdut.x$k.$half)
let dp$k$half = v(xdut.x$k.$half) - v($high)
meas tran vdn$k$half max dn$k$half from=\$&t1 to=\$&tstop
meas tran vdp$k$half max dp$k$half from=\$&t1 to=\$&tstop"
        terms="$terms $k$half"
      done
      k=$((k + 1))
    done
    save="$(nets) i(vmp) i(vmn) i(vcu)"
    sum_dn=$(for t in $terms; do printf ' + vdn%s' "$t"; done | sed 's/^ + //')
    sum_dp=$(for t in $terms; do printf ' + vdp%s' "$t"; done | sed 's/^ + //')
    measure="$measure
let vdn = ($sum_dn)/$((2 * stages))
let vdp = ($sum_dp)/$((2 * stages))
meas tran icu_max max i(vcu) from=\$&t1 to=\$&tstop
meas tran icu_min min i(vcu) from=\$&t1 to=\$&tstop
let cp = $units*(icu_max - icu_min)/2/(2*pi/tper)
let iload = mean_last/rload"
    report="echo \"kind $kind\" > $out.txt
echo \"stages $stages\" >> $out.txt
echo \"vin \$&vin\" >> $out.txt
echo \"vdn \$&vdn\" >> $out.txt
echo \"vdp \$&vdp\" >> $out.txt
echo \"vdcn \$&mean_last\" >> $out.txt
echo \"iload \$&iload\" >> $out.txt
echo \"period \$&tper\" >> $out.txt
echo \"cp \$&cp\" >> $out.txt"
  fi

  title="$cell steady: 50 kOhm alone, started near its settled state, measured over the last 20 periods"
  [ "$form" = idle ] && title="$cell idle: no load on out, started near its settled state, measured over the last 20 periods"
  [ "$form" = model ] && title="$cell hand model: 50 kOhm alone, started near its settled state, measured over the last 20 periods"
  fill steady.sp.in "$out" "TITLE=$title" "CELL=$cell" "OUT=$out" "PERIODS=$periods" \
    "IC=$(starting vstage)" "SAVE=$save" "START=$start" "LOAD=$load" "POWER=$power" \
    "PRINT_POWER=$print_power" "PROBES=$probes" "MEASURE=$measure" "REPORT=$report"
}

# the conventional three-stage ladder: six pump units of 30 x 30 um a half
cell=ccdd_conv3 stages=3 kind=conv units=6 unit_w=30 unit_l=30
periods=200
steady conv_steady steady
steady conv_idle idle
steady model_conv model
periods=400
fill startup.sp.in conv_startup "CELL=$cell" "OUT=conv_startup" "PERIODS=$periods" "SAVE=$(nets)"
fill leakage.sp.in conv_leakage "CELL=$cell" "DRIVE=50" "WINDOW=10e-6" "WINDOWS=5" \
  "IC=$(starting 0.5)" "DUT=xdut inp inn out 0 $cell"
