#!/bin/sh
# usage: topology.sh STUDY_DIR [PART...]
# The topology study: two-stage ladders of every variant and reading, at schematic level.
# PART is sweep, corners, sizes, heavy, ties, reference or reftie (all when none is named). Each point runs
# through topology_point.sh, JOBS points side by side (default 2). The figures of each part
# go to STUDY_DIR/topology_PART.txt, a row a point; a void or failed point is listed as such.
# Every point is run before a failure is returned.
set -eu

study=$1
shift
here=$(cd "$(dirname "$0")" && pwd)
jobs=${JOBS:-2}
parts=${*:-sweep corners sizes heavy ties reference reftie}

if [ ! -f "$study/.spiceinit" ]; then
  echo "topology.sh: $study/.spiceinit not found, run models.sh first" >&2
  exit 1
fi
study=$(cd "$study" && pwd)
failed=0

variants="conv aux_a aux_b split_al split_cr both_al_a both_al_b both_cr_a both_cr_b"
amplitudes="0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0"

# lines of: name ladder corner vdd load split_units aux_fingers saves
points() {
  case $1 in
    sweep)
      for variant in $variants; do
        for vdd in $amplitudes; do
          echo "sweep_${variant}_tt_$vdd $variant tt $vdd 50k 3 4 out"
        done
      done ;;
    corners)
      for variant in $variants; do
        for corner in ss_cold ff_hot; do
          echo "corner_${variant}_${corner} $variant $corner 0.5 50k 3 4 out"
        done
      done ;;
    sizes)
      for units in 1 2 6; do
        for variant in split_al split_cr both_al_b; do
          echo "size_${variant}_cs$units $variant tt 0.5 50k $units 4 out"
        done
      done
      for variant in both_al_a1 both_al_b1; do
        echo "size_${variant}_aux4 $variant tt 0.5 50k 3 4 out"
      done
      for fingers in 1 12; do
        for variant in aux_a aux_b both_al_a both_al_b; do
          echo "size_${variant}_aux$fingers $variant tt 0.5 50k 3 $fingers out"
        done
      done ;;
    ties)
      for ties in conv own shared nwout sub dyn; do
        case $ties in
          conv) ladder=conv ;;
          own) ladder=both_al_b ;;
          *) ladder=both_al_b_$ties ;;
        esac
        for corner in tt ss_cold ff_hot; do
          echo "ties_${ties}_${corner}_load $ladder $corner 0.5 50k 3 4 all"
          echo "ties_${ties}_${corner}_idle $ladder $corner 0.5 none 3 4 all"
        done
      done ;;
    reference)
      # the reference's stages in two and three stages beside the same circuits from the library
      for corner in tt ss_cold ff_hot; do
        for ladder in ref2 ref3 aux3_own conv3; do
          echo "reference_${ladder}_$corner $ladder $corner 0.5 50k 3 4 out"
        done
      done ;;
    reftie)
      # well bias of the three reference stages, of the static ties and of the conventional ladder
      for corner in tt ss_cold ff_hot; do
        echo "reftie_ref3_${corner}_load ref3 $corner 0.5 50k 3 4 all"
        echo "reftie_ref3_${corner}_idle ref3 $corner 0.5 none 3 4 all"
        echo "reftie_aux3_own_${corner}_load aux3_own $corner 0.5 50k 3 4 all"
        echo "reftie_aux3_own_${corner}_idle aux3_own $corner 0.5 none 3 4 all"
        echo "reftie_conv3_${corner}_load conv3 $corner 0.5 50k 3 4 all"
        echo "reftie_conv3_${corner}_idle conv3 $corner 0.5 none 3 4 all"
      done ;;
    heavy)
      for variant in conv aux_a aux_b split_al both_al_a both_al_b; do
        echo "heavy_${variant}_tt $variant tt 0.5 600 3 4 out"
      done ;;
    *) echo "topology.sh: unknown part $1" >&2; return 1 ;;
  esac
}

for part in $parts; do
  list=$study/topology_$part.points
  points "$part" > "$list"
  # xargs runs every point; a failed one is found from its table row below
  xargs -P "$jobs" -L 1 sh "$here/topology_point.sh" "$study" < "$list" || true
  table=$study/topology_$part.txt
  echo "point vout_v vcr pce_pct ripple_mv drift_mv allowed_mv settled" > "$table"
  while read -r name rest; do
    log=$study/topo_${name}_steady/topology_steady.log
    line=$name
    for key in vout_v vcr pce_pct ripple_mv drift_mv allowed_mv settled; do
      value=$(sed -n "s/^$key = //p" "$log" 2>/dev/null | tail -n 1)
      line="$line ${value:-missing}"
    done
    case $line in
      *" 1") ;;
      *) line="$line void"; failed=1 ;;
    esac
    echo "$line" >> "$table"
  done < "$list"
  cat "$table"
  case $part in
    ties|reftie) sh "$here/topology_wells.sh" "$study" "$list" "$study/topology_wells_$part.txt" || failed=1 ;;
  esac
done

if [ "$failed" -ne 0 ]; then
  echo "topology.sh: a point is void or failed, see the tables" >&2
  exit 1
fi
