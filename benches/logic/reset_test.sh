#!/usr/bin/env bash
# Sequencer reset test in Icarus, on the RTL and on the synthesised gate netlist
set -euo pipefail

cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

fail() {
  echo "reset_test: $*" >&2
  exit 1
}

[[ -f $cells/sg13g2_stdcell.v && -f $cells/sg13g2_udp.v ]] || fail "no sg13g2 cell models in $cells"
make --no-print-directory build/rtl/sequencer.v >&2 || fail "synthesis of the gate netlist failed"

# Prints the unknown count of one view
run() {
  local view=$1
  shift
  iverilog -g2012 -gspecify -s reset_test -o "$scratch/$view.vvp" benches/logic/reset_test.sv "$@" \
    >"$scratch/$view.compile.log" 2>&1 || {
    cat "$scratch/$view.compile.log" >&2
    fail "compile of the $view view failed"
  }
  vvp -n "$scratch/$view.vvp" >"$scratch/$view.log" 2>&1 || {
    cat "$scratch/$view.log" >&2
    fail "run of the $view view failed"
  }

  local line unknowns samples readies
  line=$(grep -E '^unknowns = [0-9]+ samples = [0-9]+ readies = [0-9]+$' "$scratch/$view.log") ||
    fail "no result from the $view view"
  read -r _ _ unknowns _ _ samples _ _ readies <<<"$line"
  ((samples > 0)) || fail "the $view view took no samples"
  echo "reset_test: $view view, $unknowns unknown of $samples samples, READY rose in $readies of 2 wake-ups" >&2
  echo "$unknowns"
}

rtl=$(run rtl rtl/sequencer.sv)
gates=$(run gates build/rtl/sequencer.v "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")

echo "unknown_outputs = $((rtl + gates))"
