#!/bin/sh
# writes tests/cases/BUFx8copy_ASAP7_75t_R.sp: BUFx8_ASAP7_75t_R of the kit's R netlist under a new name
set -eu
kit="$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp"
out="$(dirname "$0")/BUFx8copy_ASAP7_75t_R.sp"
{
  echo "* Written for the new-cell cases: a renamed copy of a kit cell, made by tests/cases/renamed_copy.sh from"
  echo "* BUFx8_ASAP7_75t_R of asap7sc7p5t_28_R.sp with its parasitic subcircuits, every name changed to"
  echo "* BUFx8copy_ASAP7_75t_R; the circuit is unchanged"
  awk '/^\.subckt PM_BUFx8_ASAP7_75t_R%/ { on = 1 }
       on { print }
       /^\.subckt BUFx8_ASAP7_75t_R / { top = 1 }
       /^\.ends/ && top { exit }' "$kit" | sed 's/BUFx8_ASAP7_75t_R/BUFx8copy_ASAP7_75t_R/g'
} > "$out"
