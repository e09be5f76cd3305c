#!/bin/sh
# usage: cost_steady.sh RUN_DIR AUX_CORE CONV_CORE
# Times one steady run of the extracted ccdd_aux3 and one of the extracted ccdd_conv3 at tt,
# side by side, each ngspice pinned to the core given. Both netlists must first be written by
# signoff extract to build/extracted. Exits 1 when a run fails or prints no figure.
set -eu

out=$1 aux_core=$2 conv_core=$3
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
cells="ccdd_aux3 ccdd_conv3"
# 200 periods of 80 ns, as in cost_steady.sp
simulated_us=16
failed=0

if [ -z "${PDK_ROOT:-}" ]; then
  echo "cost_steady.sh: PDK_ROOT is not set" >&2
  exit 1
fi
sh "$here/models.sh" "$PDK_ROOT/sky130A/libs.tech/combined" "$out"

# starting values
# ccdd_aux3 takes the means of the ref3 steady run of the topology study at tt on the same
# nets, and ccdd_conv3 those of the conv_steady bench.
starting_values() {
  case $1 in
    ccdd_aux3) echo ".ic v(out)=2.315 v(xdut.h1a)=0.755 v(xdut.h1b)=0.755 v(xdut.h2a)=1.624 v(xdut.h2b)=1.624" ;;
    ccdd_conv3) echo ".ic v(out)=1.86 v(xdut.n1)=0.62 v(xdut.n2)=1.24" ;;
  esac
}

storage_nodes() {
  case $1 in
    ccdd_aux3) echo "v(xdut.h1a) v(xdut.h1b) v(xdut.h2a) v(xdut.h2b)" ;;
    ccdd_conv3) echo "v(xdut.n1) v(xdut.n2)" ;;
  esac
}

# run folders
for cell in $cells; do
  netlist=$root/build/extracted/$cell.spice
  if [ ! -f "$netlist" ]; then
    echo "cost_steady.sh: $netlist not found, run signoff extract signoff/rectifier.toml $cell first" >&2
    exit 1
  fi
  folder=$out/$cell
  rm -rf "$folder"
  mkdir -p "$folder"
  cp "$netlist" "$folder/extracted.spice"
  {
    echo "* written by benches/study/cost_steady.sh, $cell"
    echo ".include ../models_tt.spice"
    echo ".temp 27"
    echo ".param vdd=0.5"
    echo ".include extracted.spice"
    echo "xdut inp inn out 0 $cell"
    starting_values "$cell"
    echo ".save v(out) v(inp) v(inn) i(vmp) i(vmn) $(storage_nodes "$cell")" \
      "v(xdut.x1_a) v(xdut.x1_b) v(xdut.x2_a) v(xdut.x2_b) v(xdut.x3_a) v(xdut.x3_b)"
  } > "$folder/setup.spice"
done

# machine before the runs
{
  echo "cores = $(nproc)"
  echo "load_before = $(cut -d ' ' -f 1-3 /proc/loadavg)"
} > "$out/machine.txt"

# both runs side by side
taskset -c "$aux_core" sh "$here/run.sh" "$out/ccdd_aux3" "$here/cost_steady.sp" &
aux_pid=$!
taskset -c "$conv_core" sh "$here/run.sh" "$out/ccdd_conv3" "$here/cost_steady.sp" &
conv_pid=$!
wait "$aux_pid" || failed=1
wait "$conv_pid" || failed=1

echo "load_after = $(cut -d ' ' -f 1-3 /proc/loadavg)" >> "$out/machine.txt"
cat "$out/machine.txt"

# figures of each run
for cell in $cells; do
  folder=$out/$cell
  counts=$(awk '
    /^[Xx]/ { devices++ }
    /^[Rr]/ { resistors++ }
    /^[Cc]/ { capacitors++ }
    END { printf "devices = %d, resistors = %d, capacitors = %d", devices, resistors, capacitors }
  ' "$folder/extracted.spice")
  wall=$(cut -d ' ' -f 2 "$folder/status" 2>/dev/null || true)
  if [ -z "$wall" ]; then
    echo "cost_steady.sh: $folder has no status" >&2
    failed=1
    continue
  fi
  rate=$(awk -v wall="$wall" -v length_us="$simulated_us" 'BEGIN { printf "%.2f", wall / length_us }')
  echo "$cell: $counts"
  echo "$cell: wall = $wall s, rate = $rate s per us"
  for key in vout_v ripple_mv drift_mv settled; do
    value=$(sed -n "s/^$key = //p" "$folder/cost_steady.log" | tail -n 1)
    if [ -z "$value" ]; then
      echo "cost_steady.sh: $folder/cost_steady.log has no $key" >&2
      failed=1
    fi
    echo "$cell: $key = $value"
  done
done

exit $failed
