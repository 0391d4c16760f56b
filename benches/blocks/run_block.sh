#!/usr/bin/env bash
# Runs one block bench of benches/blocks at one corner: run_block.sh BENCH tt|ss|ff
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/../.."

bench=${1:?usage: run_block.sh BENCH tt|ss|ff}
corner=${2:?usage: run_block.sh BENCH tt|ss|ff}
case $corner in
  tt) vdd=1.2; temp=27; passives=typ ;;
  ss) vdd=1.08; temp=-40; passives=wcs ;;
  ff) vdd=1.32; temp=85; passives=bcs ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
deck=benches/blocks/$bench.sp
[ -f "$deck" ] || { echo "no deck $deck" >&2; exit 2; }
for cell in build/cells/*.spice; do [ -f "$cell" ] || { echo "no netlists, run make netlists" >&2; exit 1; }; done

run=build/blocks/${bench}_$corner
rm -rf "$run"
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"

# CORNER HEADER
# The decks carry no corner of their own: their model and cell lines are replaced by
# the corner's sections and every leaf cell, and relative includes are made absolute.
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
{
  head -n 1 "$deck"
  echo ".lib $models/cornerMOSlv.lib mos_$corner"
  echo ".lib $models/cornerRES.lib res_$passives"
  echo ".lib $models/cornerCAP.lib cap_$passives"
  echo ".option seed=1"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  echo ".param vddd=$vdd"
  for cell in build/cells/*.spice; do echo ".include $PWD/$cell"; done
  tail -n +2 "$deck" | sed -e '/^\.lib /d' -e '/^\.include .*build\/cells\//d' -e '/^\.param vdd *=/d' \
    -e "s|\.\./\.\./|$PWD/|g"
} > "$run/$bench.sp"

cd "$run"
PDK=ihp-sg13g2 ngspice -b "$bench.sp" > run.log 2>&1 || { echo "ngspice failed, see $run/run.log" >&2; exit 1; }
if grep -qiE '^error|timestep too small|simulation\(s\) aborted' run.log; then
  echo "ngspice reported an error, see $run/run.log" >&2
  exit 1
fi
grep -E '^[a-z_0-9]+ *= *[-+0-9.eE]+$' run.log || { echo "no figures in $run/run.log" >&2; exit 1; }
