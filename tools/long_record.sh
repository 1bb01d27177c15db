#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# long_record.sh  Long sine records of the transistor modulator
# ----------------------------------------------------------------------------
# Usage: tools/long_record.sh RUN_DIR OUT_DIR [CORNERS] [RECORD] [RELTOL] [BIN]
#   RUN_DIR  the tt folder of the sine bench that signoff sim leaves
#            (build/signoff/alfdelta/spec/sine/tt, holding run.sp and cells.spice)
#   CORNERS  of tt ss_hot ss_cold ff_cold, with commas (default tt,ss_hot,ff_cold)
#   RECORD   cycles after settling (default 8192)
#   RELTOL   default 2e-4
#   BIN      the tone's bin in the record (default 13)
# Each corner runs in its own folder on one ngspice thread, side by side, and
# leaves states.txt (x1, x2, dout, clk) and hidden.txt (summing node, C2) for
# tools/records.py. An 8192-cycle record takes 70 to 95 CPU-minutes.
set -euo pipefail

run=$(cd "$1" && pwd)
out=$(mkdir -p "$2" && cd "$2" && pwd)
corners=${3:-tt,ss_hot,ff_cold}
record=${4:-8192}
reltol=${5:-2e-4}
bin=${6:-13}

[ -f "$run/run.sp" ] && [ -f "$run/cells.spice" ] || { echo "long_record: $run is not a sine run folder" >&2; exit 2; }
init=$run
while [ "$init" != / ] && [ ! -f "$init/spice/.spiceinit" ]; do init=$(dirname "$init"); done
[ -f "$init/spice/.spiceinit" ] || { echo "long_record: no .spiceinit above $run" >&2; exit 2; }
mkdir -p "$out/init"
grep -v sourcepath "$init/spice/.spiceinit" > "$out/init/.spiceinit"

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

for corner in ${corners//,/ }; do
  case $corner in
    tt)      swap='s/^\.temp .*/.temp 27/' ;;
    ss_hot)  swap='s/mos_tt/mos_ss/g; s/res_typ/res_wcs/; s/cap_typ/cap_wcs/; s/hbt_typ/hbt_wcs/; s/dio_tt/dio_ss/; s/^\.temp .*/.temp 105/; s/^\.param vdd=.*/.param vdd=1.08/' ;;
    ss_cold) swap='s/mos_tt/mos_ss/g; s/res_typ/res_wcs/; s/cap_typ/cap_wcs/; s/hbt_typ/hbt_wcs/; s/dio_tt/dio_ss/; s/^\.temp .*/.temp -40/; s/^\.param vdd=.*/.param vdd=1.08/' ;;
    ff_cold) swap='s/mos_tt/mos_ff/g; s/res_typ/res_bcs/; s/cap_typ/cap_bcs/; s/hbt_typ/hbt_bcs/; s/dio_tt/dio_ff/; s/^\.temp .*/.temp -40/; s/^\.param vdd=.*/.param vdd=1.32/' ;;
    *) echo "long_record: unknown corner $corner" >&2; exit 2 ;;
  esac
  folder=$out/$corner
  mkdir -p "$folder"
  cp "$run/cells.spice" "$folder/"
  sed -e "$swap" \
      -e "s/^\.param record .*/.param record   = $record/" \
      -e "s/^\.param tone_bin .*/.param tone_bin = $bin/" \
      -e "s/^\.option reltol=.*/.option reltol=$reltol/" \
      -e 's/^\.save v(dout)$/.save v(dout) v(clk) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sump) v(xdut.sumn) v(xdut.xgmc.capp) v(xdut.xgmc.capn)/' \
      -e '/^linearize/d' \
      -e 's/^wrdata dout.txt v(dout)$/let x1 = v(xdut.x1p) - v(xdut.x1n)\nlet x2 = v(xdut.x2p) - v(xdut.x2n)\nlet vs = v(xdut.sump) - v(xdut.sumn)\nlet vc = v(xdut.xgmc.capp) - v(xdut.xgmc.capn)\nwrdata states.txt x1 x2 v(dout) v(clk)\nwrdata hidden.txt vs vc/' \
      "$run/run.sp" > "$folder/run.sp"
  for line in "^\.param record   = $record" "^\.param tone_bin = $bin" "^\.option reltol=$reltol" "^wrdata hidden.txt" "^\.save v(dout) v(clk)"; do
    grep -q "$line" "$folder/run.sp" || { echo "long_record: the sine deck has no line to make '$line'" >&2; exit 2; }
  done
done

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

for corner in ${corners//,/ }; do
  (cd "$out/$corner" && SPICE_USERINIT_DIR="$out/init" /usr/bin/time -f "%e s wall, %U s CPU" -o time.txt \
      ngspice -b run.sp > run.log 2>&1 || true) &
done
wait

status=0
for corner in ${corners//,/ }; do
  if grep -qi "timestep too small" "$out/$corner/run.log" || [ ! -s "$out/$corner/hidden.txt" ]; then
    echo "$corner: stopped or no record; see $out/$corner/run.log"
    status=1
  else
    echo "$corner: done ($(cat "$out/$corner/time.txt"))"
  fi
done
exit $status
