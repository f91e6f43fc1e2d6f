#!/usr/bin/env bash
# Netlist LUMTAS cells with xschem in batch, one SPICE subcircuit a cell (doc/tool.md).

set -u

usage() {
  echo "usage: xschem/netlist.sh [--lvs] OUTDIR CELL..." >&2
  exit 2
}

mode=sim
if [ "${1:-}" = "--lvs" ]; then
  mode=lvs
  shift
fi
[ $# -ge 2 ] || usage

if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A/libs.tech/xschem" ]; then
  echo "netlist.sh: PDK_ROOT must name the folder that holds sky130A/libs.tech/xschem" >&2
  exit 2
fi
command -v xschem >/dev/null 2>&1 || { echo "netlist.sh: xschem not found on PATH" >&2; exit 2; }

# xschem writes its user files under $HOME/.xschem and fails if the folder is missing.
: "${HOME:?netlist.sh: HOME is not set}"
mkdir -p "$HOME/.xschem"

# OUTDIR is taken relative to the caller's folder; xschem runs from the repo root.
mkdir -p "$1" || { echo "netlist.sh: cannot make output folder $1" >&2; exit 2; }
outdir=$(cd "$1" && pwd)
shift
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root" || exit 2

if [ "$mode" = lvs ]; then
  netlist_vars='set lvs_netlist 1'
else
  netlist_vars='set top_is_subckt 1; set lvs_netlist 0'
fi

# xschem's messages go to a scratch log, shown only when a cell fails.
logdir=$(mktemp -d) || exit 2
trap 'rm -rf "$logdir"' EXIT

fail() {
  echo "netlist.sh: $1: $2" >&2
  if [ -s "$logdir/$1.log" ]; then
    echo "netlist.sh: $1: last xschem messages:" >&2
    tail -n 20 "$logdir/$1.log" | sed 's/^/    /' >&2
  fi
  status=1
}

status=0
for cell in "$@"; do
  # Find the cell's schematic: xschem/CELL.sch, xschem/<folder>/CELL.sch or
  # designs/<design>/CELL.sch, exactly one.
  sch=$(find xschem designs -maxdepth 2 -name "$cell.sch" -type f | sort)
  if [ -z "$sch" ]; then
    fail "$cell" "no schematic xschem/*/$cell.sch or designs/*/$cell.sch"; continue
  fi
  if [ "$(printf '%s\n' "$sch" | wc -l)" -ne 1 ]; then
    fail "$cell" "more than one schematic: $(echo $sch)"; continue
  fi
  if [ ! -f "${sch%.sch}.sym" ]; then
    fail "$cell" "no symbol ${sch%.sch}.sym to give the port order"; continue
  fi

  out="$outdir/$cell.spice"
  log="$logdir/$cell.log"
  rm -f "$out"
  xschem -n -s -q -x --rcfile xschem/xschemrc \
    --tcl "set undo_type memory; $netlist_vars" \
    -o "$outdir" -N "$cell.spice" "$sch" >"$log" 2>&1
  rc=$?
  if [ $rc -ne 0 ]; then
    fail "$cell" "xschem exited with status $rc"; continue
  fi
  if [ ! -s "$out" ]; then
    fail "$cell" "xschem wrote no netlist $out"; continue
  fi
  if ! grep -Eiq "^\.subckt[[:space:]]+$cell([[:space:]]|\$)" "$out"; then
    fail "$cell" "$out has no '.subckt $cell' line"; continue
  fi
  if ! grep -Eiq '^\.ends' "$out"; then
    fail "$cell" "$out has no '.ends' line"; continue
  fi
  # xschem leaves a comment, not an error, for an instance whose symbol it cannot find.
  if grep -q 'IS MISSING' "$out"; then
    fail "$cell" "$out names a missing symbol: $(grep 'IS MISSING' "$out" | head -n 1)"; continue
  fi
  if grep -Eq 'ERROR|Error:' "$log"; then
    fail "$cell" "xschem reported an error"; continue
  fi
  ports=$(grep -Ei "^\.subckt[[:space:]]+$cell" "$out" | head -n 1 | cut -d' ' -f3-)
  echo "netlist.sh: $cell -> $out (ports: $ports)"
done
exit $status
