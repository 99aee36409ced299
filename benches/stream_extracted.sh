#!/usr/bin/env bash
# The stream bench of benches/schematic_stream.sp on the netlists that signoff extract writes.
# Run from the repository root after make extract: bash benches/stream_extracted.sh [tt|ss]
set -euo pipefail
root=$PWD
corner=${1:-tt}
out=$root/build/stream_extracted_$corner
mkdir -p "$out"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"
for cell in INV_1 PGEN_DE DFFCD_1 DFFEPDCO_1; do
    test -s "$root/build/extracted/$cell.spice" || { echo "no build/extracted/$cell.spice: run make extract first"; exit 1; }
done

case $corner in
    tt) supply=1.2; temp=25 ;;
    ss) supply=1.08; temp=125 ;;
    *) echo "corner is tt or ss"; exit 2 ;;
esac
sed -e "s#^\.include cells/\([A-Z0-9_]*\)/[A-Z0-9_]*\.cdl#.include $root/build/extracted/\1.spice#" \
    -e "s#^\.lib cornerMOSlv.lib mos_tt#.lib cornerMOSlv.lib mos_$corner#" \
    -e "s#^\.temp 25#.temp $temp#" \
    -e "s#^\.param vsup=1.2#.param vsup=$supply#" \
    -e "s#^let vs = 1.2#let vs = $supply#" \
    "$root/benches/schematic_stream.sp" > "$out/stream.sp"
for line in "build/extracted/INV_1.spice" "mos_$corner" ".temp $temp" "vsup=$supply" "let vs = $supply"; do
    grep -q -- "$line" "$out/stream.sp" || { echo "the bench no longer has the line this script rewrites: $line"; exit 1; }
done
cd "$out"
OMP_NUM_THREADS=1 HOME=$out PDK=ihp-sg13g2 ngspice -b stream.sp > stream.log 2>&1 || { echo "ngspice failed, see $out/stream.log"; exit 1; }
grep -E '^(cd|ep)_(wrong|x_discharges|d_rises|q_dip|energy_bit)' stream.log
