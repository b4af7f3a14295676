#!/bin/bash
# runs one block bench at one corner in build/blocks/DECK/CORNER
# the deck names its cells on a line "* cells: a b c" and includes header.spice and cells.spice
set -eu
deck=${1:?deck}
corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
run=$root/build/blocks/$name/$corner
mkdir -p "$run"
"$root/benches/header.sh" "$corner" > "$run/header.spice"
cells=$(sed -n 's/^\* cells: *//p' "$deck" | head -1)
: > "$run/cells.spice"
for cell in $cells; do
  cat "$root/analog/$cell.sp" >> "$run/cells.spice"
done
cp "$deck" "$run/deck.sp"
cat > "$run/.spiceinit" <<END
set num_threads=1
set ng_nomodcheck
set numdgt=10
osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi
END
cd "$run"
status=0
ngspice -b deck.sp > ngspice.log 2>&1 || status=$?
grep -v '^\s*$' ngspice.log | grep -E '^[a-z_][a-z0-9_]* *= *[-+0-9.eE]+' || true
# ngspice's own error lines, not measures whose names start with error
if [ $status -ne 0 ] || grep -viE '^[a-z_][a-z0-9_]* *= *[-+0-9.]' ngspice.log \
    | grep -qiE '^\s*(error|fatal)([^a-z0-9_]|$)|timestep too small|simulation interrupted'; then
  echo "block bench $name failed at $corner, see $run/ngspice.log" >&2
  exit 1
fi
