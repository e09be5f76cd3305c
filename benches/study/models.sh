#!/bin/sh
# usage: models.sh KIT_DIR OUT_DIR
# KIT_DIR is sky130A/libs.tech/combined under $PDK_ROOT. The files written here name
# the kit by that path, so they are made again on every run and never committed.
set -eu

kit=$1
out=$2
mkdir -p "$out"

if [ ! -f "$kit/sky130.lib.spice" ]; then
  echo "models.sh: $kit/sky130.lib.spice not found" >&2
  exit 1
fi

# the kit needs hsa for nf
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$out/.spiceinit"

printf '* written by benches/study/models.sh\n.lib %s tt\n' "$kit/sky130.lib.spice" > "$out/models_tt.spice"

# corner with its own R and C, laid out as a .lib section of sky130.lib.spice
section() {
  name=$1
  fet=$2
  rescap=$3
  {
    printf '* written by benches/study/models.sh, %s devices, %s R and C\n' "$fet" "$rescap"
    printf '.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n'
    printf '.param process_mc_factor=1\n.param mismatch_factor=1\n\n'
    printf '.include %s/continuous/parameters_fet_%s.spice\n' "$kit" "$fet"
    printf '.include %s/continuous/parameters_res_%s.spice\n' "$kit" "$rescap"
    printf '.include %s/continuous/parameters_cap_%s.spice\n\n' "$kit" "$rescap"
    for part in global fet bjt diodes resistors capacitors; do
      printf '.include %s/continuous/models_%s.spice\n' "$kit" "$part"
    done
    printf '\n.include %s/corners/%s.spice\n' "$kit" "$fet"
    printf '.include %s/corners/%s/specialized_cells.spice\n' "$kit" "$fet"
    printf '.include %s/rescap/res_%s__cap_%s.spice\n' "$kit" "$rescap" "$rescap"
    printf '.include %s/rescap/res_%s__cap_%s__lin.spice\n' "$kit" "$rescap" "$rescap"
  } > "$out/$name.spice"
  for file in $(sed -n 's/^\.include //p' "$out/$name.spice"); do
    if [ ! -f "$file" ]; then
      echo "models.sh: $file not found" >&2
      exit 1
    fi
  done
}

section models_ss_high ss high
section models_ff_low ff low
