#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# build.sh   Compile the behavioural digital models for d_cosim
# ----------------------------------------------------------------------------
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
out=${1:?output folder}
mkdir -p "$out"
cd "$out"
for source in "$here"/*_model.v; do
  name=$(basename "$source" .v)
  [ "$name.so" -nt "$source" ] && continue
  ngspice -b -- /usr/local/share/ngspice/scripts/vlnggen --timing -Wno-fatal \
    --no-sched-zero-delay "$source" > "$name.log" 2>&1
  [ -f "$name.so" ] || { echo "vlnggen failed for $name, see $out/$name.log" >&2; exit 1; }

  # Every model's classes are named Vlng, so relink with local binding or
  # one loaded model would run another's code.
  objects="$name"_obj_dir
  g++ --shared "$objects"/verilator_shim.o "$objects"/verilated.o "$objects"/verilated_threads.o \
    "$objects"/verilated_timing.o "$objects"/Vlng__ALL.a -Wl,-Bsymbolic -pthread -lpthread -o "$name.so"
done
