#!/usr/bin/env bash
# PGEN_DE from its extracted netlist at the rated P load (28.5 fF), both corners, CLK from INV_4
# or straight from a slow ideal ramp, as in second review case 5 and at the 300 ps max_transition of CLK.
# Run from the repository root after make extract: bash benches/pgen_de_extracted.sh
set -euo pipefail
root=$PWD
netlist=$root/build/extracted/PGEN_DE.spice
test -s "$netlist" || { echo "no $netlist: run make extract first"; exit 1; }
out=$root/build/pgen_de_extracted
mkdir -p "$out"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"

deck() {
    local corner=$1 ramp=$2 vdd temp half
    if [ "$corner" = tt ]; then vdd=1.2; temp=25; else vdd=1.08; temp=125; fi
    half=$(echo "$vdd / 2" | bc -l)
    cat <<EOD
PGEN_DE extracted, corner $corner, CLK ramp $ramp
.include $root/cells/INV_1/INV_1.cdl
.include $netlist
.lib cornerMOSlv.lib mos_$corner
.temp $temp
vdd vdd 0 $vdd
EOD
    if [ "$ramp" = inv4 ]; then
        # CLK rises at 1, 9 and 17 ns and falls at 5 and 13 ns behind INV_4
        cat <<EOD
vclk clkn 0 pulse($vdd 0 1n 50p 50p 3.95n 8n)
xd1 clkn clk vdd 0 INV_1
xd2 clkn clk vdd 0 INV_1
xd3 clkn clk vdd 0 INV_1
xd4 clkn clk vdd 0 INV_1
EOD
    else
        # a 10 to 90 % time of ramp ps is a full ramp of 1.25 ramp
        local full
        full=$(echo "$ramp * 1.25" | bc -l)
        echo "vclk clk 0 pulse(0 $vdd 1n ${full}p ${full}p 3.95n 8n)"
    fi
    cat <<EOD
xg clk p vdd 0 PGEN_DE
cl p 0 28.5f

.control
set num_threads=1
tran 1p 19n
meas tran width_rise trig v(p) val=$half rise=3 targ v(p) val=$half fall=3
meas tran width_fall trig v(p) val=$half rise=2 targ v(p) val=$half fall=2
meas tran delay_rise trig v(clk) val=$half rise=2 targ v(p) val=$half rise=3
meas tran delay_fall trig v(clk) val=$half fall=1 targ v(p) val=$half rise=2
meas tran peak_rise max v(p) from=9n to=12n
meas tran peak_fall max v(p) from=5n to=8n
meas tran quiet max v(p) from=11n to=12.9n
let above = v(p) gt $half
let n = length(above)
let rises = above[1,n-1] * (1 - above[0,n-2])
let t = time[1,n-1]
let after_rise = rises * (t gt 9e-9) * (t lt 13e-9)
let after_fall = rises * (t gt 5e-9) * (t lt 9e-9)
let pulses_rise = mean(after_rise) * length(after_rise)
let pulses_fall = mean(after_fall) * length(after_fall)
echo "pulses_rise = \$&pulses_rise"
echo "pulses_fall = \$&pulses_fall"
.endc
.end
EOD
}

printf "%-6s %-6s %10s %10s %10s %10s %8s %8s %8s %6s %6s\n" corner clk width_r width_f delay_r delay_f peak_r peak_f quiet n_r n_f
for run in "tt inv4" "ss inv4" "tt 300" "ss 100" "ss 200" "ss 300" "ss 400"; do
    set -- $run
    name=$1_$2
    deck "$1" "$2" > "$out/$name.sp"
    (cd "$out" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b "$name.sp" > "$name.log" 2>&1) || { echo "$name: ngspice failed"; exit 1; }
    vdd=$([ "$1" = tt ] && echo 1.2 || echo 1.08)
    awk -v corner="$1" -v clk="$2" -v vdd="$vdd" '
        /^(width|delay|peak|quiet|pulses)_?[a-z]* *=/ { v[$1] = $3; seen++ }
        END {
            if (seen < 9) { print corner, clk, "measures missing"; exit 1 }
            printf "%-6s %-6s %10.1f %10.1f %10.1f %10.1f %8.3f %8.3f %8.4f %6.0f %6.0f\n", corner, clk,
                v["width_rise"] * 1e12, v["width_fall"] * 1e12, v["delay_rise"] * 1e12, v["delay_fall"] * 1e12,
                v["peak_rise"] / vdd, v["peak_fall"] / vdd, v["quiet"] / vdd, v["pulses_rise"], v["pulses_fall"]
        }' "$out/$name.log"
done
echo "widths and delays in ps at VDD/2, peaks and quiet level as a share of VDD"
