#!/bin/sh
# usage: topology_wells.sh STUDY_DIR POINTS TABLE
# Well bias and device stress of the points listed in POINTS (lines of topology.sh), from
# runs that saved every node. The charge run is the start-up from zero charge and counts
# whole; a steady run counts over its last 40 periods, the windows of the settling test.
set -eu

study=$1
list=$2
table=$3
here=$(cd "$(dirname "$0")" && pwd)
status=0

echo "point run stress_v stress_mim_v well_mv diffusion_mv worst_well_junction" > "$table"
while read -r name ladder rest; do
  case $ladder in
    conv) dnwells="--dnwell n1=out" ;;
    conv3) dnwells="--dnwell n1=n2 --dnwell n2=out" ;;
    aux3_own) dnwells="--dnwell ha=out --dnwell hb=out --dnwell h2a=out --dnwell h2b=out" ;;
    ref2) dnwells="--dnwell ha=x2.dnw --dnwell hb=x2.dnw" ;;
    ref3) dnwells="--dnwell ha=x2.dnw --dnwell hb=x2.dnw --dnwell h2a=x3.dnw --dnwell h2b=x3.dnw" ;;
    both_al_b_shared) dnwells="--dnwell ha=out" ;;
    both_al_b_sub) dnwells="" ;;
    both_al_b_dyn) dnwells="--dnwell ha=dw --dnwell hb=dw" ;;
    *) dnwells="--dnwell ha=out --dnwell hb=out" ;;
  esac
  for run in charge steady; do
    folder=$study/topo_${name}_$run
    # 200 periods of 80 ns, less the last 40
    window=""
    [ "$run" = steady ] && window="--from=12.8e-6"
    if ! "${PYTHON_EXE:-python3}" "$here/topology_wells.py" --netlist "$folder/topology_cells.spice" \
        --cell "lad_$ladder" --raw "$folder/$run.raw" $dnwells $window > "$folder/wells.txt"; then
      echo "$name $run failed" >> "$table"
      status=1
      continue
    fi
    line="$name $run"
    for key in stress_v stress_mim_v well_mv diffusion_mv; do
      line="$line $(sed -n "s/^$key = //p" "$folder/wells.txt")"
    done
    echo "$line $(sed -n 's/^worst well junction: //p' "$folder/wells.txt" | tr ' ' '_')" >> "$table"
  done
done < "$list"
cat "$table"
exit $status
