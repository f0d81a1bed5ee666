#!/usr/bin/env bash
# OpenSTA read of Liberty files
set -euo pipefail

if [ "$#" -eq 0 ]; then
  echo "read_liberties: no Liberty file given"
  exit 1
fi
if ! command -v sta >/dev/null; then
  echo "read_liberties: OpenSTA (sta) is not on PATH"
  exit 1
fi

# Read every library in one OpenSTA run
script="$(cd "$(dirname "$0")" && pwd)/read_liberty.tcl"
log=$(mktemp)
trap 'rm -f "$log"' EXIT
status=0
UGLI_LIBERTIES="$*" sta -no_init -no_splash -exit "$script" >"$log" 2>&1 </dev/null || status=$?
cat "$log"

# Fail on an exit status or on any message
if [ "$status" -ne 0 ]; then
  echo "read_liberties: sta exited with status $status"
  exit 1
fi
if grep -q -E 'Warning|Error' "$log"; then
  echo "read_liberties: OpenSTA printed a warning or an error"
  exit 1
fi
echo "read_liberties: no message from OpenSTA on $# Liberty files"
