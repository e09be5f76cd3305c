#!/bin/sh
# usage: decks.sh [DIR [TABLE]]
# Types out the ladder decks from the templates in this folder into DIR (default:
# this folder), with the starting values of TABLE (default: settled.txt here). steady.sp.in gives the steady, idle, model and heavy decks and the
# settle decks that benches/settle.sh runs to write settled.txt, whose rows give the
# starting values of all of them. startup.sp.in and leakage.sp.in give the other two
# benches. Nothing is written unless every deck can be typed.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
dir=${1:-$here}
table=${2:-$here/settled.txt}
work=$(mktemp -d "${TMPDIR:-/tmp}/decks.XXXXXX")
trap 'rm -rf "$work"' EXIT

fail() {
  echo "decks.sh: $*" >&2
  exit 1
}

[ -f "$table" ] || fail "$table: not found"

# ladder topology: kind (conv or aux), stage count, instance and the deck's net on its out port

# net of stage k's half (a or b) on the low or high side
rail() {
  kind=$1 stages=$2 inst=$3 out=$4 k=$5 half=$6 side=$7
  if [ "$side" = low ]; then
    j=$((k - 1))
  else
    j=$k
  fi
  if [ "$j" -eq 0 ]; then echo 0
  elif [ "$j" -eq "$stages" ]; then echo "$out"
  elif [ "$kind" = conv ]; then echo "$inst.n$j"
  else echo "$inst.h$j$half"
  fi
}

# every net of the ladder that a device touches, for the stress post script
nets() {
  kind=$1 stages=$2 inst=$3 out=$4
  list="v($out) v(inp) v(inn)"
  k=1
  while [ "$k" -le "$stages" ]; do
    list="$list v($inst.x$k.a) v($inst.x$k.b)"
    if [ "$kind" = conv ]; then
      [ "$k" -lt "$stages" ] && list="$list v($inst.n$k)"
    else
      [ "$k" -lt "$stages" ] && list="$list v($inst.h${k}a) v($inst.h${k}b) v($inst.x$k.nwa) v($inst.x$k.nwb)"
      [ "$k" -gt 1 ] && list="$list v($inst.x$k.dnw)"
    fi
    k=$((k + 1))
  done
  echo "$list"
}

# the same nets by name, without the drive pins
net_names() {
  nets "$@" | sed 's/v(\([^)]*\))/\1/g; s/ inp inn//'
}

# the nets that a row of the settled table may give, comma-separated
table_nets() {
  net_names "$1" "$2" xdut out | sed 's/xdut\.//g; s/ /,/g'
}

# settled table: lines of CELL LOAD PROCESS TEMP NET=VOLTS ..., one for each corner; MODE is
# params (the .param line), ic (the .ic list), rows (the control lines that pick the row) or
# final (the same, setting final_v to the row's out).
# Each ladder is given as CELL/LOAD/PREFIX/INSTANCE/OUT/NETS.
settled() {
  mode=$1
  shift
  awk -v mode="$mode" -v ladders="$*" -v file="$table" '
    function refuse(line, reason) {
      printf "decks.sh: %s: %s%s\n", file, (line ? "line " line ": " : ""), reason > "/dev/stderr"
      failed = 1
      exit 1
    }
    function number(text) {
      return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
    }
    BEGIN {
      count = split(ladders, ladder, " ")
      for (i = 1; i <= count; i++) {
        split(ladder[i], part, "/")
        cell[i] = part[1]; load[i] = part[2]; prefix[i] = part[3]; inst[i] = part[4]; out[i] = part[5]
        known[i] = "," part[6] ","
      }
    }
    /^\*/ || /^[ \t]*$/ { next }
    {
      if (NF < 5)
        refuse(NR, "expected CELL LOAD PROCESS TEMP NET=VOLTS ..., got \"" $0 "\"")
      if ($3 != "tt" && $3 != "ss" && $3 != "ff")
        refuse(NR, "process \"" $3 "\" is none of tt, ss and ff")
      if (!number($4))
        refuse(NR, "temperature \"" $4 "\" is not a number")
      temp = $4 + 0
      key = $1 "/" $2 "/" $3 "/" temp
      if (key in seen)
        refuse(NR, $1 " at " $2 ", " $3 " and " $4 " C is also given on line " seen[key])
      seen[key] = NR
      names = ""
      for (f = 5; f <= NF; f++) {
        at = index($f, "=")
        net = substr($f, 1, at - 1)
        value = substr($f, at + 1)
        if (at < 2 || !number(value))
          refuse(NR, "net \"" net "\": \"" $f "\" is not NET=VOLTS")
        if ((key "/" net) in volts)
          refuse(NR, "net \"" net "\" is given twice")
        volts[key "/" net] = value
        names = names " " net
      }
      group = $1 "/" $2
      if (group in netlist && netlist[group] != names)
        refuse(NR, "the nets of " $1 " at " $2 " differ from line " first[group])
      if (!(group in netlist)) { netlist[group] = names; first[group] = NR }
      corner[group] = corner[group] " " $3 "/" temp
    }
    END {
      if (failed) exit 1
      for (i = 1; i <= count; i++) {
        group = cell[i] "/" load[i]
        if (!(group in netlist))
          refuse(0, "no row of " cell[i] " at " load[i])
        n = split(netlist[group], member, " ")
        for (j = 1; j <= n; j++)
          if (index(known[i], "," member[j] ",") == 0)
            refuse(first[group], "net \"" member[j] "\" is not a net of " cell[i])
        if (corner[group] != corner[cell[1] "/" load[1]])
          refuse(0, "the corners of " cell[i] " at " load[i] " differ from those of " cell[1] " at " load[1])
      }
      params = ""; ic = ""
      for (i = 1; i <= count; i++) {
        n = split(netlist[cell[i] "/" load[i]], member, " ")
        for (j = 1; j <= n; j++) {
          name = "ic_" prefix[i] member[j]
          gsub(/\./, "_", name)
          params = params " " name "=0"
          node = (member[j] == "out") ? out[i] : inst[i] "." member[j]
          ic = ic " v(" node ")={" name "}"
        }
      }
      if (mode == "params") { print ".param" params; exit }
      if (mode == "ic") { print substr(ic, 2); exit }
      print "* the row of the settled table: the process from the oxide, and the temperature"
      print "let temp = $temp"
      print "let row = 0"
      m = split(corner[cell[1] "/" load[1]], rows, " ")
      for (r = 1; r <= m; r++) {
        split(rows[r], pt, "/")
        if (pt[1] == "ss") test = "tox >= 4.224e-9"
        else if (pt[1] == "ff") test = "tox <= 4.074e-9"
        else test = "tox > 4.074e-9 & tox < 4.224e-9"
        print "if " test " & temp = " pt[2]
        if (mode == "final") {
          if (!((cell[1] "/" load[1] "/" pt[1] "/" pt[2] "/out") in volts))
            refuse(first[cell[1] "/" load[1]], "the row of " cell[1] " at " load[1] " has no out for the start-up deck")
          print "  let final_v = " volts[cell[1] "/" load[1] "/" pt[1] "/" pt[2] "/out"]
          count_rows = 0
        } else
          count_rows = count
        for (i = 1; i <= count_rows; i++) {
          key = cell[i] "/" load[i] "/" pt[1] "/" pt[2]
          n = split(netlist[cell[i] "/" load[i]], member, " ")
          for (j = 1; j <= n; j++) {
            name = "ic_" prefix[i] member[j]
            gsub(/\./, "_", name)
            print "  alterparam " name " = " volts[key "/" member[j]]
          }
        }
        print "  let row = " r
        print "end"
      }
      print "if row = 0"
      print "  echo \"error: the settled table has no row for this corner (oxide $&tox, $&temp C)\""
      print "  quit 1"
      print "end"
    }
  ' "$table"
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
  ' "$here/$template" > "$work/$out.sp"
}

# drive of one ladder: two sines in antiphase behind 25 Ohm each, on INP and INN, with the
# current meters named after SUFFIX
drive() {
  suffix=$1 inp=$2 inn=$3
  echo "* drive: two sines in antiphase, each behind 25 Ohm
vsinp$suffix gp$suffix 0 sin(0 {vdd} {1/period})
vsinn$suffix gn$suffix 0 sin(0 {-vdd} {1/period})
rsp$suffix gp$suffix pp$suffix 25
rsn$suffix gn$suffix pn$suffix 25
vmp$suffix pp$suffix $inp 0
vmn$suffix pn$suffix $inn 0"
}

# settling test of one output over the two windows before tb: 0.2 % or 1 mV, whichever is
# larger, or for a settle deck 0.05 % or 0.25 mV. With GRADE ripple, a run that is not a
# mismatch sample also waits until the drift is at most 0.2 % of the last window's peak-to-peak,
# but only up to 300 periods: from there the first test alone decides, so that a slow run (a
# planted fault) ends at the count that the first test gives and never voids for want of the wait
settle_test() {
  node=$1 suffix=$2 strict=$3 grade=${4:-}
  per_volt=2 floor=1
  if [ "$strict" = strict ]; then
    per_volt=0.5 floor=0.25
  fi
  echo "  meas tran mean_prev$suffix avg v($node) from=\$&t0 to=\$&t1
  meas tran mean_last$suffix avg v($node) from=\$&t1 to=\$&tb
  let drift$suffix = 1e3*abs(mean_last$suffix - mean_prev$suffix)
  let allowed$suffix = $floor
  if $per_volt*abs(mean_last$suffix) > allowed$suffix
    let allowed$suffix = $per_volt*abs(mean_last$suffix)
  end"
  if [ "$grade" = ripple ]; then
    echo "  meas tran swing_last$suffix pp v($node) from=\$&t1 to=\$&tb
  if sample = 0 & nper < 300 & 2*swing_last$suffix < allowed$suffix
    let allowed$suffix = 2*swing_last$suffix
  end"
  fi
  echo "  if drift$suffix > allowed$suffix
    let settled = 0
  end"
}

unsettled_line() {
  node=$1 suffix=$2
  echo "      echo \"error: the last two windows of 20 periods of $node differ by \$&drift$suffix mV, more than \$&allowed$suffix mV\""
}

# steady figures of one ladder over the last window: mean, ripple and, with a load, PCE
figures() {
  node=$1 suffix=$2 loaded=$3
  echo "meas tran vout$suffix avg v($node) from=\$&t1 to=\$&tstop
meas tran out_max$suffix max v($node) from=\$&t1 to=\$&tstop
meas tran out_min$suffix min v($node) from=\$&t1 to=\$&tstop
let vcr$suffix = vout$suffix/vin
let ripple$suffix = 1e3*(out_max$suffix - out_min$suffix)"
  if [ "$loaded" = loaded ]; then
    echo "let pload_inst$suffix = v($node)*v($node)/rload
let pin_inst$suffix = v(inp$suffix)*i(vmp$suffix) + v(inn$suffix)*i(vmn$suffix)
meas tran p_load$suffix avg pload_inst$suffix from=\$&t1 to=\$&tstop
meas tran p_in$suffix avg pin_inst$suffix from=\$&t1 to=\$&tstop
let pce$suffix = 100*p_load$suffix/p_in$suffix"
  fi
}

# steady, idle or model deck of one ladder, or its settle deck; GRADE ripple for a deck whose
# ripple a row reads (see settle_test)
steady() {
  out=$1 form=$2 load=$3 grade=${4:-}
  strict=""
  [ "$form" = settle ] && strict=strict
  dut="xdut inp inn out 0 $cell"
  case $load in
    none) dut="$dut
* no load on out" ;;
    *) dut="$dut
.param rload=$load
.csparam rload={rload}
rl out 0 {rload}" ;;
  esac
  loaded=loaded
  [ "$load" = none ] && loaded=""

  save="$(nets "$kind" "$stages" xdut out) i(vmp) i(vmn)"
  measure=$(figures out "" "$loaded")
  report='echo "vout_v = $&vout"
echo "vcr = $&vcr"'
  [ -n "$loaded" ] && report="$report
echo \"pce_pct = \$&pce\""
  report="$report
echo \"ripple_mv = \$&ripple\"
echo \"drift_mv = \$&drift\""
  probes=""
  first=60 block=20 cap=600

  if [ "$form" = model ]; then
    probes="* one capacitor unit alone, whose current gives the pump and split capacitance at the corner
vcu cu 0 sin(0 1 {1/period})
xcu cu 0 sky130_fd_pr__cap_mim_m3_1 W=$unit_w L=$unit_l"
    save="$save i(vcu)"
    columns=""
    lets=""
    k=1
    while [ "$k" -le "$stages" ]; do
      for half in a b; do
        low=$(rail "$kind" "$stages" xdut out "$k" "$half" low)
        high=$(rail "$kind" "$stages" xdut out "$k" "$half" high)
        low_v="v($low)"
        [ "$low" = 0 ] && low_v="0*v(xdut.x$k.$half)"
        lets="$lets
let node_$k$half = v(xdut.x$k.$half)
let low_$k$half = $low_v
let high_$k$half = v($high)"
        columns="$columns node_$k$half low_$k$half high_$k$half"
      done
      k=$((k + 1))
    done
    measure="$measure
* the pumped nodes with the rails of their halves, which hue-ladder model reads at each node's extremes$lets
set wr_singlescale
set wr_vecnames
wrdata $out.waves$columns
meas tran icu_max max i(vcu) from=\$&t1 to=\$&tstop
meas tran icu_min min i(vcu) from=\$&t1 to=\$&tstop
let cunit = (icu_max - icu_min)/2/(2*pi/tper)
let cp = $units*cunit
let iload = vout/rload"
    report="$report
echo \"kind $model_kind\" > $out.txt
echo \"stages $stages\" >> $out.txt
echo \"vin \$&vin\" >> $out.txt
echo \"vdcn \$&vout\" >> $out.txt
echo \"iload \$&iload\" >> $out.txt
echo \"period \$&tper\" >> $out.txt
echo \"cp \$&cp\" >> $out.txt"
    if [ "$kind" = aux ]; then
      measure="$measure
let cs = $split_units*cunit"
      report="$report
echo \"cs \$&cs\" >> $out.txt"
    fi
    report="$report
echo \"waves $out.waves\" >> $out.txt
echo \"from \$&t1\" >> $out.txt
echo \"to \$&tstop\" >> $out.txt"
  fi

  if [ "$form" = settle ]; then
    first=400 block=100 cap=1500
    # every net of the table at the start of the next period
    report=""
    for net in $(net_names "$kind" "$stages" xdut out); do
      name=${net#xdut.}
      value="ic_$(echo "$name" | tr . _)"
      measure="$measure
meas tran $value find v($net) at=\$&tstop"
      report="$report
echo \"$value = \$&$value\""
    done
    report="echo \"drift_mv = \$&drift\"$report"
  fi

  title="$cell steady: 50 kOhm alone, started from its settled state, measured over the last 20 periods"
  case $form in
    idle) title="$cell idle: no load on out, started from its settled state, measured over the last 20 periods" ;;
    model) title="$cell hand model: 50 kOhm alone, started from its settled state, measured over the last 20 periods" ;;
    settle) title="$cell settle: load $load, a long run whose last period gives a row of the settled table" ;;
  esac
  ladder="$cell/$load//xdut/out/$(table_nets "$kind" "$stages")"
  icparams=$(settled params "$ladder") || exit 1
  ic=$(settled ic "$ladder") || exit 1
  rows=$(settled rows "$ladder") || exit 1
  sample="" gradeline="" step=""
  if [ "$grade" = ripple ]; then
    step="
* a mismatch sample steps at T/50, which moved VCR and PCE by at most 0.07 % against T/200 at tt and
* ss_cold (\"CI budget\", rule 6)
if sample = 1
  let tmax = tper/50
end"
    sample="* 1 in a mismatch sample, 0 in a run at a corner
.csparam sample={MC_MM_SWITCH}"
    gradeline="; a run at a corner also waits until
* the drift is at most 0.2 % of the last window's peak-to-peak, so that the ripple is read settled,
* up to 300 periods, from where the first test alone decides; a mismatch sample, which no ripple
* row reads, keeps the first test"
  fi
  fill steady.sp.in "$out" "TITLE=$title" "OUT=$out" "DRIVE=$(drive "" inp inn)" "DUT=$dut" \
    "SAMPLE=$sample" "GRADE=$gradeline" "STEP=$step" \
    "PROBES=$probes" "ICPARAMS=$icparams" "IC=$ic" "ROWS=$rows" "SAVE=$save" "FIRST=$first" "BLOCK=$block" "CAP=$cap" \
    "SETTLE=$(settle_test out "" "$strict" "$grade")" "UNSETTLED=$(unsettled_line out "")" \
    "MEASURE=$measure" "REPORT=$report"
}

# start-up from zero charge, judged against the out of the corner's 50 kOhm row
startup() {
  out=$1
  final=$(settled final "$cell/50k//xdut/out/$(table_nets "$kind" "$stages")") || exit 1
  fill startup.sp.in "$out" "CELL=$cell" "OUT=$out" "ROWS=$final" "SAVE=$(nets "$kind" "$stages" xdut out)" \
    "FIRST=40" "BLOCK=20" "CAP=1500" "SETTLE=$(settle_test out "" "")" "UNSETTLED=$(unsettled_line out "")"
}

# out held at 1.5 V, the drive stopped after 50 periods; the driven run starts from the held
# output shared evenly, 0.5 V a stage: each output rail at its share, each pumped node halfway
# between its rails, each split n-well on its half and each deep n-well on the rail below
leakage() {
  out=$1
  params="" ic="" ends="" floating="" report=""
  for net in $(net_names "$kind" "$stages" xdut out | sed 's/^out //'); do
    short=${net#xdut.}
    name=ic_$(echo "$short" | tr . _)
    # the stage: x2.a and x2.dnw are in stage 2, and n2, h2a and h2b are its output
    case $short in
      x*) k=${short#x}; k=${k%%.*} ;;
      *) k=${short#?}; k=${k%[ab]} ;;
    esac
    case $short in
      x*.a | x*.b) volts="$((k - 1)).5*0.5" ;;
      x*.nw*) volts="$k*0.5" ;;
      x*.dnw) volts="$((k - 1))*0.5" ;;
      n* | h*) volts="$k*0.5" ;;
      *) fail "leakage: no starting value for $net" ;;
    esac
    params="$params $name={$volts}"
    ic="$ic v($net)={$name}"
    ends="$ends
let end_$name = v($net)[last]
alterparam $name = \$&end_$name"
    case $net in
      *.dnw)
        floating="$floating v($net)"
        report="$report
let dnw${k}_v = v($net)[length(time) - 1]
echo \"dnw${k}_v = \$&dnw${k}_v\"" ;;
    esac
  done
  windows=10 marks="vmark mark 0 pwl(0 0" k=1
  while [ "$k" -le "$windows" ]; do
    marks="$marks {$k*twindow} 0"
    k=$((k + 1))
  done
  fill leakage.sp.in "$out" "CELL=$cell" "DRIVE=50" "WINDOW=10e-6" "WINDOWS=$windows" "MARKS=$marks)" \
    "ICPARAMS=${params# }" "IC=${ic# }" "ENDS=${ends#?}" "SAVE=$(nets "$kind" "$stages" xdut out | sed 's/^v(out) //')" \
    "FLOATING=$floating" "REPORT=${report#?}" "DUT=xdut inp inn out 0 $cell"
}

# both ladders at 600 Ohm in one deck, each from a drive of its own
heavy() {
  out=$1
  dut="xaux inpa inna outa 0 ccdd_aux3
xconv inpc innc outc 0 ccdd_conv3
.param rload=600
.csparam rload={rload}
rla outa 0 {rload}
rlc outc 0 {rload}"
  ladders="ccdd_aux3/600/aux_/xaux/outa/$(table_nets aux 3) ccdd_conv3/600/conv_/xconv/outc/$(table_nets conv 3)"
  icparams=$(settled params $ladders) || exit 1
  ic=$(settled ic $ladders) || exit 1
  rows=$(settled rows $ladders) || exit 1
  measure="$(figures outa a loaded)
$(figures outc c loaded)
let vcr_gain_pct = 100*(vcra - vcrc)/vcrc"
  report='echo "vcr_aux = $&vcra"
echo "vcr_conv = $&vcrc"
echo "vcr_gain_pct = $&vcr_gain_pct"
echo "pce_aux_pct = $&pcea"
echo "pce_conv_pct = $&pcec"
echo "ripple_aux_mv = $&ripplea"
echo "ripple_conv_mv = $&ripplec"
echo "drift_aux_mv = $&drifta"
echo "drift_conv_mv = $&driftc"'
  fill steady.sp.in "$out" \
    "TITLE=ccdd_aux3 against ccdd_conv3: both at 600 Ohm, started from their settled states, measured over the last 20 periods" \
    "OUT=$out" "SAMPLE=" "GRADE=" "STEP=" "DRIVE=$(drive a inpa inna)
$(drive c inpc innc)" "DUT=$dut" "PROBES=" \
    "ICPARAMS=$icparams" "IC=$ic" "ROWS=$rows" \
    "SAVE=v(outa) v(outc) v(inpa) v(inna) v(inpc) v(innc) i(vmpa) i(vmna) i(vmpc) i(vmnc)" \
    "FIRST=60" "BLOCK=20" "CAP=600" \
    "SETTLE=$(settle_test outa a "")
$(settle_test outc c "")" "UNSETTLED=$(unsettled_line outa a)
$(unsettled_line outc c)" "MEASURE=$measure" "REPORT=$report"
}

# the product: the auxiliary-path ladder of three stages, six pump units and three split
# units of 30 x 30 um a half
cell=ccdd_aux3 kind=aux model_kind=split stages=3 units=6 split_units=3 unit_w=30 unit_l=30
steady steady steady 50k ripple
steady idle idle none
steady model_aux model 50k
steady settle_aux3 settle 50k
steady settle_aux3_idle settle none
steady settle_aux3_heavy settle 600
startup startup
leakage leakage

# the baseline: the conventional three-stage ladder, six pump units of 30 x 30 um a half
cell=ccdd_conv3 kind=conv model_kind=conv stages=3 units=6 unit_w=30 unit_l=30
steady conv_idle idle none
steady model_conv model 50k ripple
steady settle_conv3 settle 50k
steady settle_conv3_idle settle none
steady settle_conv3_heavy settle 600
startup conv_startup
leakage conv_leakage

heavy heavy

mkdir -p "$dir"
mv "$work"/*.sp "$dir/"
