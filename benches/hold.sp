hold bench: MR holding 0 to 40 uA for 7.8 us, PR holding 5 and 20 uA for 0.8 us
* ===========================================================================
* hold.sp  drift of the currents held by MR and PR
* ===========================================================================

.include ../netlist/bias.spice
.include ../netlist/input_memory.spice
.include ../netlist/divider.spice


* ---------------------------------------------------------------------------
* Supplies, reference and bias
* ---------------------------------------------------------------------------

vdd   vdd   0  {vdd}
vrsup rsup  0  1.2
iref  rsup  iref_pin  40u
dref  iref_pin rsup  dbench

* IREF stays on the bias, which tracks throughout
xbias iref_pin db vdda vrefp vbn ve lo hi hi lo hi lo vdd 0 bias
vlo   lo    0  0
vhi   hi    0  {vdd}
cdb   db    0  1p

* ---------------------------------------------------------------------------
* Photodiodes and drives
* ---------------------------------------------------------------------------

* Four copies of MR share the drives and the bias. Each samples its own
* photodiode (cathode at 1.2 V, 2 pF), coarse from the start until VDDA
* has settled and fine in the cycle after, is read into a probe held at
* VREFP in cycle 3, parks for 7.8 us, and is read again. The fine cycle
* starts at t0 + 100 ns.
.param t0 = 600n
vpdk  pdk   0  1.2
.model dbench d(is=1e-15 n=1)

iin0  pdk   in0  0
iin1  pdk   in1  5u
iin2  pdk   in2  20u
iin3  pdk   in3  40u
cpd0  in0   0  2p
cpd1  in1   0  2p
cpd2  in2   0  2p
cpd3  in3   0  2p
dpd0  in0   pdk  dbench
dpd1  in1   pdk  dbench
dpd2  in2   pdk  dbench
dpd3  in3   pdk  dbench

* drive levels, 200 ps edges
vmrc   mrc_s  0  pwl(0 {vdd} {t0 + 97n} {vdd} {t0 + 97.2n} 0)
vmrf   mrf_s  0  pwl(0 0 {t0 + 103n} 0 {t0 + 103.2n} {vdd} {t0 + 197n} {vdd} {t0 + 197.2n} 0)
vin    in_s   0  pwl(0 {vdd} {t0 + 203n} {vdd} {t0 + 203.2n} 0)
vink   ink_s  0  pwl(0 0 {t0 + 200n} 0 {t0 + 200.2n} {vdd})
vcb    cb_s   0  pwl(0 0 {t0 + 300n} 0 {t0 + 300.2n} {vdd} {t0 + 400n} {vdd} {t0 + 400.2n} 0
+                    {t0 + 8200n} 0 {t0 + 8200.2n} {vdd})
vk     k_s    0  pwl(0 0 {t0 + 200n} 0 {t0 + 200.2n} {vdd} {t0 + 300n} {vdd}
+                    {t0 + 300.2n} 0 {t0 + 403n} 0 {t0 + 403.2n} {vdd} {t0 + 8197n} {vdd} {t0 + 8197.2n} 0)

* complementary drives, each through 100 ohm
emrc   mrc_e   0  mrc_s 0 1
emrcn  mrcn_e  0  vol='vdd - v(mrc_s)'
emrf   mrf_e   0  mrf_s 0 1
emrfn  mrfn_e  0  vol='vdd - v(mrf_s)'
ein    in_e    0  in_s  0 1
einn   inn_e   0  vol='vdd - v(in_s)'
ecb    cb_e    0  cb_s  0 1
ecbn   cbn_e   0  vol='vdd - v(cb_s)'
ek     k_e     0  k_s   0 1
ekn    kn_e    0  vol='vdd - v(k_s)'
eink   ink_e   0  ink_s 0 1
einkn  inkn_e  0  vol='vdd - v(ink_s)'
rmrc   mrc_e   mr_c    100
rmrcn  mrcn_e  mr_c_n  100
rmrf   mrf_e   mr_f    100
rmrfn  mrfn_e  mr_f_n  100
rin    in_e    mr_in   100
rinn   inn_e   mr_in_n 100
rcb    cb_e    mr_cb   100
rcbn   cbn_e   mr_cb_n 100
rk     k_e     mr_k    100
rkn    kn_e    mr_k_n  100
rink   ink_e   in_k    100
rinkn  inkn_e  in_k_n  100

* ---------------------------------------------------------------------------
* Input memories and probes
* ---------------------------------------------------------------------------

* The coarse and reference switches share one drive, and the CB gate
* switches stay open.
xmr0 in0 cb0 ve vrefp mr_c mr_c_n mr_c mr_c_n mr_f mr_f_n lo hi lo hi
+ mr_in mr_in_n mr_cb mr_cb_n mr_k mr_k_n in_k in_k_n vdda vdd 0 input_memory
xmr1 in1 cb1 ve vrefp mr_c mr_c_n mr_c mr_c_n mr_f mr_f_n lo hi lo hi
+ mr_in mr_in_n mr_cb mr_cb_n mr_k mr_k_n in_k in_k_n vdda vdd 0 input_memory
xmr2 in2 cb2 ve vrefp mr_c mr_c_n mr_c mr_c_n mr_f mr_f_n lo hi lo hi
+ mr_in mr_in_n mr_cb mr_cb_n mr_k mr_k_n in_k in_k_n vdda vdd 0 input_memory
xmr3 in3 cb3 ve vrefp mr_c mr_c_n mr_c mr_c_n mr_f mr_f_n lo hi lo hi
+ mr_in mr_in_n mr_cb mr_cb_n mr_k mr_k_n in_k in_k_n vdda vdd 0 input_memory

* probes hold each CB at VREFP and read the held current
eprobe probe 0  vrefp 0 1
vprobe0 cb0  probe  0
vprobe1 cb1  probe  0
vprobe2 cb2  probe  0
vprobe3 cb3  probe  0

* ---------------------------------------------------------------------------
* Reference memory PR
* ---------------------------------------------------------------------------

* Two copies of PR share drives and the bias. From t0 each is written eight
* times with its node parked, samples its own source in cycle 8, is read
* into a probe at VREFP in cycle 10, parks, and is read again in cycle 18,
* 0.8 us later, which is PR's longest hold in a conversion.
.param tc    = 100n
.param th    = 50n
.param dead  = 3n
.param rel   = 3n
.param tedge = 200p
.func rampup(t1)  {min(max((time - t0 - t1)/tedge, 0), 1)}
.func win(t1, t2) {rampup(t1) - rampup(t2)}
.func coarse(n)   {win(n*tc + dead, n*tc + th)}
.func fine(n)     {win(n*tc + th + dead, (n + 1)*tc)}

.subckt pr_drive control x x_n
Bx    xs   0    V = vdd*v(control)
Bn    xns  0    V = vdd*(1 - v(control))
Rx    xs   x    100
Rn    xns  x_n  100
.ends pr_drive

Bprc  prc_e  0  V = coarse(0) + coarse(1) + coarse(2) + coarse(3) + coarse(4) + coarse(5) + coarse(6) + coarse(7) + coarse(8)
Bprf  prf_e  0  V = fine(0) + fine(1) + fine(2) + fine(3) + fine(4) + fine(5) + fine(6) + fine(7) + fine(8)
Bprd  prd_e  0  V = win(8*tc, 9*tc + rel)
Bprb  prb_e  0  V = win(10*tc, 11*tc + rel) + win(18*tc, 19*tc + rel)
Bprk  prk_e  0  V = 1 - win(8*tc, 9*tc + rel) - win(10*tc, 11*tc + rel) - win(18*tc, 19*tc + rel)
Xprc  prc_e  pr_c   pr_c_n   pr_drive
Xprf  prf_e  pr_f   pr_f_n   pr_drive
Xprd  prd_e  pr_d   pr_d_n   pr_drive
Xprb  prb_e  pr_b   pr_b_n   pr_drive
Xprk  prk_e  pr_k   pr_k_n   pr_drive

* sources of 20 and 5 uA, on only while PR samples
ipr1  pb1   0  pwl(0 0 {t0 + 8*tc - 5n} 0 {t0 + 8*tc} 20u {t0 + 9*tc + 5n} 20u {t0 + 9*tc + 10n} 0)
ipr2  pb2   0  pwl(0 0 {t0 + 8*tc - 5n} 0 {t0 + 8*tc} 5u {t0 + 9*tc + 5n} 5u {t0 + 9*tc + 10n} 0)
cpb1  pb1   0  1p
cpb2  pb2   0  1p
dpb1  0     pb1  dbench
dpb2  0     pb2  dbench

* each copy with its own bus, read and park switches, as in the divider
xpr1  pr1 gc1 gf1 pb1 vrefp vbn pr_c pr_c_n pr_c pr_c_n pr_f pr_f_n vdda vdd 0 divider_pcell
xsd1  pr1 pb1   pr_d pr_d_n vdd 0 divider_switch wn=64u wp=64u ng=16
xsb1  pr1 rb1   pr_b pr_b_n vdd 0 divider_switch wn=64u wp=64u ng=16
xsk1  pr1 ve    pr_k pr_k_n vdd 0 divider_switch wn=2u wp=2u
xpr2  pr2 gc2 gf2 pb2 vrefp vbn pr_c pr_c_n pr_c pr_c_n pr_f pr_f_n vdda vdd 0 divider_pcell
xsd2  pr2 pb2   pr_d pr_d_n vdd 0 divider_switch wn=64u wp=64u ng=16
xsb2  pr2 rb2   pr_b pr_b_n vdd 0 divider_switch wn=64u wp=64u ng=16
xsk2  pr2 ve    pr_k pr_k_n vdd 0 divider_switch wn=2u wp=2u
vprobe4 rb1  probe  0
vprobe5 rb2  probe  0

.option num_threads=1
.csparam read_start = {t0 + 395n}
.csparam read_final = {t0 + 8295n}
.csparam stop       = {t0 + 8300n}
.csparam pr_start   = {t0 + 1095n}
.csparam pr_final   = {t0 + 1895n}
.save i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5)

.control
* a measure that fails keeps its old value, so each starts far out of range
let start0 = 1
let start1 = 1
let start2 = 1
let start3 = 1
let final0 = -1
let final1 = -1
let final2 = -1
let final3 = -1
let start4 = 1
let start5 = 1
let final4 = -1
let final5 = -1
* Start from zero, as the converter does: with the rail's fast path the
* operating point at slow no longer converged, not even through ngspice's
* transient fallback. VDDA settles within 300 ns, before the fine cycle.
tran 1n 8.9u uic
let final = time[length(time) - 1]
if final < stop - 1e-12
  echo "transient stopped at $&final"
  echo "drift_na = 1e9"
  quit 1
end
meas tran start0 find i(vprobe0) at=$&read_start
meas tran start1 find i(vprobe1) at=$&read_start
meas tran start2 find i(vprobe2) at=$&read_start
meas tran start3 find i(vprobe3) at=$&read_start
meas tran final0 find i(vprobe0) at=$&read_final
meas tran final1 find i(vprobe1) at=$&read_final
meas tran final2 find i(vprobe2) at=$&read_final
meas tran final3 find i(vprobe3) at=$&read_final
meas tran start4 find i(vprobe4) at=$&pr_start
meas tran start5 find i(vprobe5) at=$&pr_start
meas tran final4 find i(vprobe4) at=$&pr_final
meas tran final5 find i(vprobe5) at=$&pr_final

* MR sinks its current from the probe, so the held current is -i(vprobe)
let drift0 = (start0 - final0) * 1e9
let drift1 = (start1 - final1) * 1e9
let drift2 = (start2 - final2) * 1e9
let drift3 = (start3 - final3) * 1e9
let worst = drift0
if abs(drift1) > abs(worst)
  let worst = drift1
end
if abs(drift2) > abs(worst)
  let worst = drift2
end
if abs(drift3) > abs(worst)
  let worst = drift3
end
let held0 = -start0 * 1e6
let held3 = -start3 * 1e6
echo "held_0u_ua = $&held0"
echo "held_40u_ua = $&held3"
echo "drift_0u_na = $&drift0"
echo "drift_5u_na = $&drift1"
echo "drift_20u_na = $&drift2"
echo "drift_40u_na = $&drift3"
echo "drift_na = $&worst"

* PR gives its current into the probe, so the held current is i(vprobe)
let prdrift1 = (start4 - final4) * 1e9
let prdrift2 = (start5 - final5) * 1e9
let prworst = prdrift1
if abs(prdrift2) > abs(prworst)
  let prworst = prdrift2
end
let prheld1 = start4 * 1e6
let prheld2 = start5 * 1e6
echo "pr_held_20u_ua = $&prheld1"
echo "pr_held_5u_ua = $&prheld2"
echo "pr_drift_20u_na = $&prdrift1"
echo "pr_drift_5u_na = $&prdrift2"
echo "pr_drift_na = $&prworst"
.endc
.end
