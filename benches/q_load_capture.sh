#!/usr/bin/env bash
# Second review case 1: does the generator's own pulse still capture both values at a Q load?
# Runs the netlists that signoff extract writes; from the repository root after make extract: bash benches/q_load_capture.sh
set -euo pipefail
root=$PWD
out=$root/build/q_load_capture
mkdir -p "$out"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"
for cell in INV_1 PGEN_DE DFFCD_1 DFFEPDCO_1; do
    test -s "$root/build/extracted/$cell.spice" || { echo "no build/extracted/$cell.spice: run make extract first"; exit 1; }
done

deck() {
    local corner=$1 cell=$2 load=$3 vdd temp
    if [ "$corner" = tt ]; then vdd=1.2; temp=25; else vdd=1.08; temp=125; fi
    cat <<EOD
$cell at $load on Q, corner $corner
.include $root/build/extracted/INV_1.spice
.include $root/build/extracted/PGEN_DE.spice
.include $root/build/extracted/$cell.spice
.lib cornerMOSlv.lib mos_$corner
.temp $temp
vdd vdd 0 $vdd

* CLK edges at 3, 7, 11 and 15 ns after INV_4; D is 1, 0, 1, 0 at those edges
vclk clk_n 0 pulse($vdd 0 3n 50p 50p 3.95n 8n)
vd d_n 0 pwl(0 0 5n 0 5.05n $vdd 9n $vdd 9.05n 0 13n 0 13.05n $vdd)
xc1 clk_n clk vdd 0 INV_1
xc2 clk_n clk vdd 0 INV_1
xc3 clk_n clk vdd 0 INV_1
xc4 clk_n clk vdd 0 INV_1
xd d_n d vdd 0 INV_1
xpg clk p vdd 0 PGEN_DE

* the cell under test and three more storage bits on P, with 4 fF of wire
xdut d p q vdd 0 $cell
xb1 0 p q1 vdd 0 $cell
xb2 0 p q2 vdd 0 $cell
xb3 0 p q3 vdd 0 $cell
cw p 0 4f
cq q 0 $load
.ic v(q)=0

.control
set num_threads=1
tran 5p 18n
meas tran q_after_1 find v(q) at=6.5n
meas tran q_after_0 find v(q) at=10.5n
meas tran q_after_1b find v(q) at=14.5n
meas tran q_after_0b find v(q) at=17.9n
.endc
.end
EOD
}

for corner in tt ss; do
    for cell in DFFCD_1 DFFEPDCO_1; do
        for load in 21f 25f 30f 35f 40f 45f 50f; do
            name=${corner}_${cell}_${load}
            deck "$corner" "$cell" "$load" > "$out/$name.sp"
            (cd "$out" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b "$name.sp" > "$name.log" 2>&1) || { echo "$name: ngspice failed"; exit 1; }
            values=$(grep -E '^q_after_' "$out/$name.log" | awk '{print $3}' | tr '\n' ' ')
            [ "$(echo $values | wc -w)" = 4 ] || { echo "$name: measures missing"; exit 1; }
            echo "$corner $cell $load $values" | awk -v v="$([ $corner = tt ] && echo 1.2 || echo 1.08)" \
                '{ ok = ($4 > 0.9*v && $5 < 0.1*v && $6 > 0.9*v && $7 < 0.1*v); print $1, $2, $3, (ok ? "captures" : "fails") }'
        done
    done
done
