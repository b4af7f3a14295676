#!/bin/bash
# runs one command bench of signoff/hanvern.toml at one crossing of benches/header.sh,
# in build/crossings/BENCH/CROSSING, with the environment that signoff gives it
set -u
bench=${1:?bench}
crossing=${2:?crossing}
root=$(cd "$(dirname "$0")/.." && pwd)
run=$root/build/crossings/$bench/$crossing

# command and cells of the bench
mapfile -t entry < <("$root/build/venv/bin/python" - "$root/signoff/hanvern.toml" "$bench" <<'END'
import sys, tomllib
with open(sys.argv[1], "rb") as file:
    config = tomllib.load(file)
for bench in config["bench"]:
    if bench["name"] == sys.argv[2] and "cell" in bench:
        print(bench["command"])
        print(" ".join(bench["cell"]))
        print(config.get("spice", {}).get("options", ""))
END
)
if [ ${#entry[@]} -ne 3 ]; then
  echo "no bench $bench with a cell list in signoff/hanvern.toml" >&2
  exit 2
fi
command=${entry[0]}
cells=${entry[1]}
options=${entry[2]}

# header and cells as signoff writes them, which adds the seed and the [spice] options
header=$("$root/benches/header.sh" "$crossing") || exit 2
rm -rf "$run"
mkdir -p "$run"
printf '%s\n.option seed=1 %s\n' "$header" "$options" > "$run/header.spice"
echo "* The cells of bench $bench" > "$run/cells.spice"
for cell in $cells; do
  echo "* $cell" >> "$run/cells.spice"
  cat "$root/analog/$cell.sp" >> "$run/cells.spice" || exit 2
done

vdd=$(sed -n 's/^\.param vdd=//p' "$run/header.spice")
export SIGNOFF_CORNER=$crossing SIGNOFF_VDD=$vdd SIGNOFF_DIR=$run
export SIGNOFF_HEADER=$run/header.spice SIGNOFF_NETLIST=$run/cells.spice

# the bench's cpu_s counts its ngspice runs, run_cpu_s the whole command
cd "$root"
echo "$command" > "$run/command.log.cmd"
status=0
/usr/bin/time -f "%U %S" -o "$run/time.log" bash -e -o pipefail -c "$command" \
  > "$run/command.log" 2> "$run/command.err" || status=$?
cat "$run/command.log"
tail -1 "$run/time.log" | awk '{printf "run_cpu_s = %.1f\n", $1 + $2}'
if [ $status -ne 0 ]; then
  cat "$run/command.err" >&2
  echo "bench $bench failed at $crossing (exit $status), see $run" >&2
fi
exit $status
