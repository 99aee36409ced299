schematic stream bench for DFFCD_1 and DFFEPDCO_1 with PGEN_DE, typical corner
* run from the repository root:
* mkdir -p build/stream && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/stream/ && HOME=$PWD/build/stream PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b benches/schematic_stream.sp
* ngspice reads .spiceinit from HOME when the working folder has none, so the kit's file stays out of the repository.
* PGEN_DE's delay chain has since been sized with its layout wiring, and on its schematic alone it now gives
* a pulse too short to capture; benches/stream_extracted.sh runs this deck on the extracted netlists.

.include cells/INV_1/INV_1.cdl
.include cells/PGEN_DE/PGEN_DE.cdl
.include cells/DFFCD_1/DFFCD_1.cdl
.include cells/DFFEPDCO_1/DFFEPDCO_1.cdl

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vsup=1.2

.subckt INV_4 A Y VDD VSS
x1 A Y VDD VSS INV_1
x2 A Y VDD VSS INV_1
x3 A Y VDD VSS INV_1
x4 A Y VDD VSS INV_1
.ends

* supplies, split so that each share of the energy is seen on its own source
vcell_cd vcell_cd 0 {vsup}
vgen_cd vgen_cd 0 {vsup}
vdrvd_cd vdrvd_cd 0 {vsup}
vdrvc_cd vdrvc_cd 0 {vsup}
vcell_ep vcell_ep 0 {vsup}
vgen_ep vgen_ep 0 {vsup}
vdrvd_ep vdrvd_ep 0 {vsup}
vdrvc_ep vdrvc_ep 0 {vsup}
vload vload 0 {vsup}

* clock at 125 MHz, so a CLK edge every 4 ns from 3 ns on (the INV_4 driver inverts)
vclk clk_n 0 pulse({vsup} 0 3n 50p 50p 3.95n 8n)

* data, one bit every 4 ns changing at 1 ns + 4k, 2 ns before each CLK edge
* bits: 00 (settle), 0110001111010000 (stream, 6 transitions), 1010 x4, 1111 x4, 0000 x4
* the INV_1 driver inverts, so this source carries the complement
vdata d_n 0 pwl(0 {vsup}
+ 13n {vsup} 13.05n 0 21n 0 21.05n {vsup} 33n {vsup} 33.05n 0 49n 0 49.05n {vsup}
+ 53n {vsup} 53.05n 0 57n 0 57.05n {vsup} 73n {vsup} 73.05n 0 77n 0 77.05n {vsup}
+ 81n {vsup} 81.05n 0 85n 0 85.05n {vsup} 89n {vsup} 89.05n 0 93n 0 93.05n {vsup}
+ 97n {vsup} 97.05n 0 101n 0 101.05n {vsup} 105n {vsup} 105.05n 0 109n 0 109.05n {vsup}
+ 113n {vsup} 113.05n 0 117n 0 117.05n {vsup} 121n {vsup} 121.05n 0 125n 0 125.05n {vsup}
+ 129n {vsup} 129.05n 0 133n 0 133.05n {vsup} 137n {vsup} 137.05n 0 201n 0 201.05n {vsup})

* conditional discharge flip-flop
xdrvd_cd d_n d_cd vdrvd_cd 0 INV_1
xdrvc_cd clk_n clk_cd vdrvc_cd 0 INV_4
xpg_cd clk_cd p_cd vgen_cd 0 PGEN_DE
xcd d_cd p_cd q_cd vcell_cd 0 DFFCD_1
xcd1 0 p_cd qd1_cd vload 0 DFFCD_1
xcd2 0 p_cd qd2_cd vload 0 DFFCD_1
xcd3 0 p_cd qd3_cd vload 0 DFFCD_1
cwire_cd p_cd 0 4f
xl1_cd q_cd l1_cd vload 0 INV_1
xl2_cd q_cd l2_cd vload 0 INV_1
xl3_cd q_cd l3_cd vload 0 INV_1
xl4_cd q_cd l4_cd vload 0 INV_1
xl5_cd q_cd l5_cd vload 0 INV_1
xl6_cd q_cd l6_cd vload 0 INV_1
xl7_cd q_cd l7_cd vload 0 INV_1
xl8_cd q_cd l8_cd vload 0 INV_1
xl9_cd q_cd l9_cd vload 0 INV_1
xl10_cd q_cd l10_cd vload 0 INV_1
xl11_cd q_cd l11_cd vload 0 INV_1
xl12_cd q_cd l12_cd vload 0 INV_1
xl13_cd q_cd l13_cd vload 0 INV_1
xl14_cd q_cd l14_cd vload 0 INV_1

* explicit-pulsed data-close-to-output flip-flop
xdrvd_ep d_n d_ep vdrvd_ep 0 INV_1
xdrvc_ep clk_n clk_ep vdrvc_ep 0 INV_4
xpg_ep clk_ep p_ep vgen_ep 0 PGEN_DE
xep d_ep p_ep q_ep vcell_ep 0 DFFEPDCO_1
xep1 0 p_ep qd1_ep vload 0 DFFEPDCO_1
xep2 0 p_ep qd2_ep vload 0 DFFEPDCO_1
xep3 0 p_ep qd3_ep vload 0 DFFEPDCO_1
cwire_ep p_ep 0 4f
xl1_ep q_ep l1_ep vload 0 INV_1
xl2_ep q_ep l2_ep vload 0 INV_1
xl3_ep q_ep l3_ep vload 0 INV_1
xl4_ep q_ep l4_ep vload 0 INV_1
xl5_ep q_ep l5_ep vload 0 INV_1
xl6_ep q_ep l6_ep vload 0 INV_1
xl7_ep q_ep l7_ep vload 0 INV_1
xl8_ep q_ep l8_ep vload 0 INV_1
xl9_ep q_ep l9_ep vload 0 INV_1
xl10_ep q_ep l10_ep vload 0 INV_1
xl11_ep q_ep l11_ep vload 0 INV_1
xl12_ep q_ep l12_ep vload 0 INV_1
xl13_ep q_ep l13_ep vload 0 INV_1
xl14_ep q_ep l14_ep vload 0 INV_1

* both outputs start low, because the operating point can leave a keeper half way
.ic v(q_cd)=0 v(q_ep)=0

.control
set num_threads=1
tran 5p 266n

* running charge of each supply, then every vector on the 5 ps grid, so a time t is index t / 5 ps
let qc_cd = integ(i(vcell_cd))
let qg_cd = integ(i(vgen_cd))
let qd_cd = integ(i(vdrvd_cd))
let qk_cd = integ(i(vdrvc_cd))
let qc_ep = integ(i(vcell_ep))
let qg_ep = integ(i(vgen_ep))
let qd_ep = integ(i(vdrvd_ep))
let qk_ep = integ(i(vdrvc_ep))
linearize v(d_cd) v(q_cd) v(xcd.x) v(d_ep) v(q_ep) v(xep.x) qc_cd qg_cd qd_cd qk_cd qc_ep qg_ep qd_ep qk_ep

let vs = 1.2
let half = vs / 2
let step = 5p

* wrong samples over the 64 stream samples (k = 2 to 65), D read at the CLK edge and Q 1.5 ns after it
let wrong_cd = 0
let wrong_ep = 0
let k = 2
while k < 66
  let iclk = floor((3n + 4n * k) / step + 0.5)
  let iq = floor((4.5n + 4n * k) / step + 0.5)
  let wrong_cd = wrong_cd + ((v(d_cd)[iclk] gt half) ne (v(q_cd)[iq] gt half))
  let wrong_ep = wrong_ep + ((v(d_ep)[iclk] gt half) ne (v(q_ep)[iq] gt half))
  let k = k + 1
end
echo "cd_wrong = $&wrong_cd"
echo "ep_wrong = $&wrong_ep"

* per pattern of 16 samples from k0 = 2 + 16 j, over 64 ns from 1 ns + 4 ns * k0
* X falls through VDD/2, rising D that Q followed, and energy per 4 ns period in fJ
* energy is the cell, its generator and both drivers; the bit figure charges a quarter of the generator and CLK driver
let n = length(v(xcd.x))
let xcd = v(xcd.x) gt half
let xep = v(xep.x) gt half
let fall_cd = xcd[0,n-2] * (1 - xcd[1,n-1])
let fall_ep = xep[0,n-2] * (1 - xep[1,n-1])
let iback = floor(4n / step + 0.5)
let j = 0
foreach pat prbs 1010 1111 0000
  let k0 = 2 + 16 * j
  let i0 = floor((1n + 4n * k0) / step + 0.5)
  let i1 = i0 + floor(64n / step + 0.5)
  let xd_cd = mean(fall_cd[i0,i1-1]) * (i1 - i0)
  let xd_ep = mean(fall_ep[i0,i1-1]) * (i1 - i0)
  let rd_cd = 0
  let rd_ep = 0
  let k = k0
  while k < k0 + 16
    let iclk = floor((3n + 4n * k) / step + 0.5)
    let iq = floor((4.5n + 4n * k) / step + 0.5)
    let rise_d = (v(d_cd)[iclk] gt half) * (v(d_cd)[iclk-iback] lt half)
    let rise_q = (v(q_cd)[iq] gt half) * (v(q_cd)[iq-iback] lt half)
    let rd_cd = rd_cd + rise_d * rise_q
    let rise_d = (v(d_ep)[iclk] gt half) * (v(d_ep)[iclk-iback] lt half)
    let rise_q = (v(q_ep)[iq] gt half) * (v(q_ep)[iq-iback] lt half)
    let rd_ep = rd_ep + rise_d * rise_q
    let k = k + 1
  end
  let scale = vs / 16 * 1e15
  let ec_cd = (qc_cd[i0] - qc_cd[i1]) * scale
  let eg_cd = (qg_cd[i0] - qg_cd[i1]) * scale
  let ed_cd = (qd_cd[i0] - qd_cd[i1]) * scale
  let ek_cd = (qk_cd[i0] - qk_cd[i1]) * scale
  let e_cd = ec_cd + eg_cd + ed_cd + ek_cd
  let eb_cd = ec_cd + ed_cd + (eg_cd + ek_cd) / 4
  let ec_ep = (qc_ep[i0] - qc_ep[i1]) * scale
  let eg_ep = (qg_ep[i0] - qg_ep[i1]) * scale
  let ed_ep = (qd_ep[i0] - qd_ep[i1]) * scale
  let ek_ep = (qk_ep[i0] - qk_ep[i1]) * scale
  let e_ep = ec_ep + eg_ep + ed_ep + ek_ep
  let eb_ep = ec_ep + ed_ep + (eg_ep + ek_ep) / 4
  echo "cd_x_discharges_$pat = $&xd_cd"
  echo "cd_d_rises_$pat = $&rd_cd"
  echo "ep_x_discharges_$pat = $&xd_ep"
  echo "ep_d_rises_$pat = $&rd_ep"
  echo "cd_energy_fj_$pat = $&e_cd"
  echo "cd_energy_cell_fj_$pat = $&ec_cd"
  echo "cd_energy_gen_fj_$pat = $&eg_cd"
  echo "cd_energy_ddrv_fj_$pat = $&ed_cd"
  echo "cd_energy_cdrv_fj_$pat = $&ek_cd"
  echo "cd_energy_bit_fj_$pat = $&eb_cd"
  echo "ep_energy_fj_$pat = $&e_ep"
  echo "ep_energy_cell_fj_$pat = $&ec_ep"
  echo "ep_energy_gen_fj_$pat = $&eg_ep"
  echo "ep_energy_ddrv_fj_$pat = $&ed_ep"
  echo "ep_energy_cdrv_fj_$pat = $&ek_ep"
  echo "ep_energy_bit_fj_$pat = $&eb_ep"
  let j = j + 1
end

* Q dip with D at 1111, from 1 ns after the first capture of that pattern
let i0 = floor((3n + 4n * 34 + 1n) / step + 0.5)
let i1 = floor((1n + 4n * 50) / step + 0.5)
let qmin_cd = vecmin(v(q_cd)[i0,i1])
let qmin_ep = vecmin(v(q_ep)[i0,i1])
let dip_cd = (vs - qmin_cd) / vs
let dip_ep = (vs - qmin_ep) / vs
echo "cd_q_dip_frac = $&dip_cd"
echo "ep_q_dip_frac = $&dip_ep"
.endc

.end
