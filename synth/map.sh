#!/usr/bin/env bash
# Yosys mapping of Liberty files
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
script="$root/synth/map.tcl"
top=ugli_map
designs=()
netlists=
work=
declare -A written
trap 'rm -rf "$work"' EXIT

# ABC prints this line for every design without flip-flops, whatever the library holds. It is the only
# message let through, and it must match the whole line.
combinational='ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'

usage() {
  echo "usage: synth/map.sh [--design FILE]... [--top MODULE] [--netlist DIR] LIBERTY..."
}

# Read the options
while [ "$#" -gt 0 ]; do
  case $1 in
    --design)
      [ "$#" -ge 2 ] || { usage; exit 2; }
      designs+=("$2")
      shift 2
      ;;
    --top)
      [ "$#" -ge 2 ] || { usage; exit 2; }
      top=$2
      shift 2
      ;;
    --netlist)
      [ "$#" -ge 2 ] || { usage; exit 2; }
      netlists=$2
      shift 2
      ;;
    --help | -h)
      usage
      exit 0
      ;;
    --)
      shift
      break
      ;;
    -*)
      echo "map: unknown option $1"
      usage
      exit 2
      ;;
    *)
      break
      ;;
  esac
done
if [ "${#designs[@]}" -eq 0 ]; then
  designs=("$root/tests/cases/synth/map_design.v")
fi
if [ "$#" -eq 0 ]; then
  echo "map: no Liberty file given"
  usage
  exit 2
fi

# Check the tools and the design
for tool in yosys; do
  if ! command -v "$tool" >/dev/null; then
    echo "map: $tool is not on PATH"
    exit 1
  fi
done
for design in "${designs[@]}"; do
  if [ ! -f "$design" ]; then
    echo "map: design $design does not exist"
    exit 1
  fi
done
if [ -n "$netlists" ] && ! mkdir -p "$netlists"; then
  echo "map: netlist folder $netlists cannot be made"
  exit 1
fi
echo "map: $(yosys -V)"
echo "map: design ${designs[*]}, top $top"

# Map the design with one library in a scratch folder of its own
map_one() {
  local liberty=$1 log console status=0 start counts names flagged allowed reasons=() netlist= options=()
  echo
  echo "== $liberty"

  # Remove the library's old netlist first, so a failed run leaves none behind
  if [ -n "$netlists" ]; then
    netlist="$netlists/$(basename "$liberty" .lib).v"
    if [ -n "${written[$netlist]:-}" ]; then
      echo "FAIL $liberty: netlist $netlist was written for ${written[$netlist]} in this run"
      return 1
    fi
    rm -f "$netlist"
  fi
  if [ ! -f "$liberty" ]; then
    echo "FAIL $liberty: no such file"
    return 1
  fi

  # Keep TMPDIR short, because abc can hang on a long one, and private, because Yosys reuses its
  # converted copy of a library from TMPDIR while the copy is not older than the file, to the second
  rm -rf "$work"
  work=$(mktemp -d /tmp/ugli-map.XXXXXX)
  log="$work/yosys.log"
  console="$work/console.log"
  if [ -n "$netlist" ]; then
    options=(--netlist "$work/mapped.v")
  fi
  echo "run: TMPDIR=$work yosys -l $log -c $script -- ${options[*]}${options:+ }$liberty $top ${designs[*]}"
  start=$(date +%s.%N)
  TMPDIR=$work yosys -l "$log" -c "$script" -- "${options[@]}" "$liberty" "$top" "${designs[@]}" \
    >"$console" 2>&1 </dev/null || status=$?
  touch "$log"
  local seconds
  seconds=$(awk -v start="$start" -v end="$(date +%s.%N)" 'BEGIN { printf "%.1f", end - start }')

  # Print the cell counts
  counts=$(sed -n 's/^map\.tcl: mapped \([^ ]*\) \([0-9]*\)$/  \1 \2/p' "$log")
  echo "mapped cells:${counts:+$'\n'}${counts:- none}"

  # Collect every warning and error from the log and from the console, which also has what other
  # programs printed. File names are taken out first, so that a folder called warnings raises no alarm.
  names=$(printf '%s\n' "$work" "$liberty" "$script" "${designs[@]}")
  flagged=$(awk -v skip="$combinational" -v names="$names" '
    BEGIN { count = split(names, name, "\n") }
    $0 == skip { next }
    {
      line = $0
      for (i = 1; i <= count; i++) {
        while ((at = index(line, name[i])) > 0)
          line = substr(line, 1, at - 1) "<file>" substr(line, at + length(name[i]))
      }
      if (tolower(line) ~ /warning|error/ && !seen[$0]++) print $0
    }' "$log" "$console")
  allowed=$(grep -c -x -F "$combinational" "$log")
  echo "allowed: $allowed line(s) '$combinational'"
  if [ -n "$flagged" ]; then
    echo "warnings and errors:"
    printf '%s\n' "$flagged" | sed 's/^/  /'
    reasons+=("$(printf '%s\n' "$flagged" | wc -l) warning or error line(s)")
  else
    echo "warnings and errors: none"
  fi

  # Judge the run
  if [ "$status" -ne 0 ]; then
    reasons+=("yosys exited with status $status")
  fi
  if ! grep -q -x 'map\.tcl: every check passed' "$log"; then
    reasons+=("map.tcl did not finish its checks")
  fi
  if [ -n "$netlist" ] && [ "${#reasons[@]}" -eq 0 ] && [ ! -s "$work/mapped.v" ]; then
    reasons+=("yosys wrote no netlist")
  fi
  if [ "${#reasons[@]}" -gt 0 ]; then
    echo "last lines of the Yosys log:"
    grep -v '^$' "$log" | tail -n 15 | sed 's/^/  /'
    local joined
    joined=$(printf '%s, ' "${reasons[@]}")
    echo "FAIL $liberty in $seconds s: ${joined%, }"
    return 1
  fi
  if [ -n "$netlist" ]; then
    if ! mv "$work/mapped.v" "$netlist"; then
      echo "FAIL $liberty in $seconds s: the netlist cannot be moved to $netlist"
      return 1
    fi
    written[$netlist]=$liberty
    echo "netlist: $netlist"
  fi
  echo "PASS $liberty in $seconds s"
}

passed=0
failed=0
for liberty in "$@"; do
  if map_one "$liberty"; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1))
  fi
done
echo
echo "map: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
