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

run=build/blocks/${bench}_$corner
rm -rf "$run"
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"

# CORNER
# The decks carry the typical corner. Relative includes are made absolute, since the
# run happens in its own folder.
sed -e "s|mos_tt|mos_$corner|" -e "s|cap_typ|cap_$passives|" -e "s|res_typ|res_$passives|" \
    -e "s|^\.param vdd *= *1\.2|.param vdd = $vdd\n.temp $temp|" \
    -e "s|\.\./\.\./|$PWD/|g" "$deck" > "$run/$bench.sp"
grep -q "^\.temp $temp" "$run/$bench.sp" || { echo "$deck sets no '.param vdd = 1.2' line" >&2; exit 1; }

cd "$run"
PDK=ihp-sg13g2 ngspice -b "$bench.sp" > run.log 2>&1 || { echo "ngspice failed, see $run/run.log" >&2; exit 1; }
if grep -qiE '^error|timestep too small|simulation\(s\) aborted' run.log; then
  echo "ngspice reported an error, see $run/run.log" >&2
  exit 1
fi
grep -E '^[a-z_0-9]+ *= *[-+0-9.eE]+$' run.log || { echo "no figures in $run/run.log" >&2; exit 1; }
