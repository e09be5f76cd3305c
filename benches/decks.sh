#!/bin/sh
# usage: decks.sh [DIR]
# Types out the ladder decks from steady.sp.in into DIR (default: this folder): the
# steady deck of a ladder, and its model deck, which probes every stage and writes
# the run file of the hand model.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
dir=$(mkdir -p "${1:-$here}" && cd "${1:-$here}" && pwd)

# ladder, stages, periods, model kind (conv or split), pump units a half, unit W and L in um
deck() {
  cell=$1 stages=$2 periods=$3 kind=$4 units=$5 unit_w=$6 unit_l=$7 out=$8 model=$9

  node() {
    if [ "$1" -eq 0 ]; then echo 0
    elif [ "$1" -eq "$stages" ]; then echo out
    else echo "xdut.n$1"
    fi
  }

  ic="v(out)={$stages*vstage}"
  k=1
  while [ "$k" -lt "$stages" ]; do
    ic="v(xdut.n$k)={$k*vstage} $ic"
    k=$((k + 1))
  done

  save="v(out) v(inp) v(inn) i(vmp) i(vmn)"
  probes=""
  measure=""
  report=""
  if [ "$model" = yes ]; then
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
        save="$save v(xdut.x$k.$half)"
        measure="$measure
let dn$k$half = $vl - v(xdut.x$k.$half)
let dp$k$half = v(xdut.x$k.$half) - v($high)
meas tran vdn$k$half max dn$k$half from=\$&t1 to=\$&tstop
meas tran vdp$k$half max dp$k$half from=\$&t1 to=\$&tstop"
        terms="$terms $k$half"
      done
      [ "$high" != out ] && save="$save v($high)"
      k=$((k + 1))
    done
    sum_dn=$(for t in $terms; do printf ' + vdn%s' "$t"; done | sed 's/^ + //')
    sum_dp=$(for t in $terms; do printf ' + vdp%s' "$t"; done | sed 's/^ + //')
    count=$((2 * stages))
    save="$save i(vcu)"
    measure="$measure
let vdn = ($sum_dn)/$count
let vdp = ($sum_dp)/$count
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

  awk -v cell="$cell" -v periods="$periods" -v ic="$ic" -v save="$save" \
      -v probes="$probes" -v measure="$measure" -v report="$report" -v out="$out" '
    NR == 1 { sub(/ steady:/, (out ~ /^model/ ? " hand model:" : " steady:")) }
    { gsub(/@CELL@/, cell); gsub(/@OUT@/, out); gsub(/@PERIODS@/, periods); gsub(/@IC@/, ic); gsub(/@SAVE@/, save) }
    /^@PROBES@$/ { if (probes != "") print probes; next }
    /^@MEASURE@$/ { if (measure != "") print measure; next }
    /^@REPORT@$/ { if (report != "") print report; next }
    { print }
  ' "$here/steady.sp.in" > "$dir/$out.sp"
}

deck ccdd_conv3 3 200 conv 6 30 30 conv_steady no
deck ccdd_conv3 3 200 conv 6 30 30 model_conv yes
