#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/../.."

corner=${1:-tt}
case $corner in
  tt) vdd=1.2; temp=27 ;;
  ss) vdd=1.08; temp=-40 ;;
  ff) vdd=1.32; temp=85 ;;
  *) echo "usage: run_cosim.sh [tt|ss|ff]" >&2; exit 2 ;;
esac

root=${ROOT:-$PWD}
run=build/ctrl/cosim_$corner
make --no-print-directory cosim > /dev/null
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"

# ngspice leaves $ROOT in a model string alone, so it is written in here as signoff does
sed "s|\$ROOT|$root|g" spice/ctrl.sp > "$run/ctrl.sp"
sed -e "s|\$ROOT/spice/ctrl.sp|ctrl.sp|" -e "s|\$ROOT|$root|g" \
    -e "s|mos_tt|mos_$corner|" -e "s|^\.param vdd=.*|.param vdd=$vdd\n.temp $temp|" \
    benches/logic/ctrl_cosim_tb.sp > "$run/ctrl_cosim_tb.sp"

cd "$run"
PDK=ihp-sg13g2 ngspice -b ctrl_cosim_tb.sp > run.log 2>&1 || { echo "ngspice failed, see $run/run.log" >&2; exit 1; }
if grep -qE '^(Error|ERROR)|Message: .*(failed to|cannot open)' run.log; then
  echo "ngspice reported an error, see $run/run.log" >&2
  exit 1
fi
grep -E '^(first_code|done_fall_ns|code|overflow|done|conversion_us) = ' run.log
