#!/bin/sh
# usage: topology_point.sh STUDY_DIR NAME LADDER CORNER VDD LOAD SPLIT_UNITS AUX_FINGERS SAVES
# One point of the topology study: a charge run of lad_LADDER from zero charge, whose means
# over its last 20 periods start a steady run of 200 periods in a second folder. LOAD is 50k,
# 600 or none, SAVES is out (drive and storage nodes) or all (every node). The folders are
# STUDY_DIR/topo_NAME_charge and STUDY_DIR/topo_NAME_steady. Exits 1 when a run fails or
# the steady run is void.
set -eu

study=$1 name=$2 ladder=$3 corner=$4 vdd=$5 load=$6 units=$7 fingers=$8 saves=$9
here=$(cd "$(dirname "$0")" && pwd)

# both folders go first, so a failed point leaves no older steady log behind
rm -rf "$study/topo_${name}_charge" "$study/topo_${name}_steady"

case $corner in
  tt) models=models_tt temp=27 ;;
  ss_cold) models=models_ss_high temp=-40 ;;
  ff_hot) models=models_ff_low temp=85 ;;
  *) echo "topology_point.sh: $name: unknown corner $corner" >&2; exit 1 ;;
esac
case $ladder in
  conv|aux_a|aux_b) halves=0 nodes="v(xdut.n1)" ;;
  conv3) halves=2 nodes="v(xdut.n1) v(xdut.n2)" ;;
  ref3|aux3_own|gen3) halves=3 nodes="v(xdut.ha) v(xdut.hb) v(xdut.h2a) v(xdut.h2b)" ;;
  *) halves=1 nodes="v(xdut.ha) v(xdut.hb)" ;;
esac
# the ladders built from reference/split_stage.spice or from the generated ccdd_aux3 take
# that netlist into their cell library
case $ladder in
  ref*) cells="--reference $here/../../reference/split_stage.spice" ;;
  gen3) cells="--generated $here/../../netlists/ccdd_aux3.spice" ;;
  *) cells="" ;;
esac
case $load in
  50k) rload=50k loadcard="rl out 0 50k" ;;
  600) rload=600 loadcard="rl out 0 600" ;;
  none) rload=0 loadcard="* no load" ;;
  *) echo "topology_point.sh: $name: unknown load $load" >&2; exit 1 ;;
esac
case $saves in
  all) savecard=".save all" ;;
  out) savecard=".save v(out) v(inp) v(inn) i(vmp) i(vmn) $nodes" ;;
  *) echo "topology_point.sh: $name: unknown saves $saves" >&2; exit 1 ;;
esac
# the charge run's length is set from the amplitude: 300 periods over vdd in volts, at least 400
ncharge=$(awk -v v="$vdd" 'BEGIN { n = int(300 / v + 0.5); if (n < 400) n = 400; print n }')

for run in charge steady; do
  folder=$study/topo_${name}_$run
  mkdir -p "$folder"
  python3 "$here/topology_cells.py" --split-units "$units" --aux-fingers "$fingers" $cells \
    > "$folder/topology_cells.spice"
  {
    echo "* written by benches/study/topology_point.sh, point $name"
    echo ".include ../$models.spice"
    echo ".temp $temp"
    echo "xdut inp inn out 0 lad_$ladder"
    echo "$loadcard"
    echo "$savecard"
    if [ "$run" = charge ]; then
      echo ".param vdd=$vdd nper=$ncharge halves=$halves"
    else
      echo ".param vdd=$vdd nper=200 rload=$rload"
      ic=$(sed -n 's/^ic = //p' "$study/topo_${name}_charge/topology_charge.log")
      if [ -z "$ic" ]; then
        echo "topology_point.sh: $name: the charge run printed no starting values" >&2
        exit 1
      fi
      echo "$ic"
    fi
  } > "$folder/setup.spice"
  sh "$here/run.sh" "$folder" "$here/topology_$run.sp" >&2
done
