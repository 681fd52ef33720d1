hold bench: MR's two pairs holding for 7.8 us, PR holding 5 and 20 uA for 0.8 us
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
* Timing
* ---------------------------------------------------------------------------

* Cycle n starts at t0 + n tc. The photodiode pair samples coarse from the
* start until VDDA has settled and fine in cycle 1, the residue pair
* samples CB in cycle 1, and both are read in cycles 3 and 82.
.param t0    = 600n
.param tc    = 100n
.param th    = 50n
.param dead  = 3n
.param rel   = 3n
.param tedge = 200p
.func rampup(t1)  {min(max((time - t0 - t1)/tedge, 0), 1)}
.func win(t1, t2) {rampup(t1) - rampup(t2)}
.func coarse(n)   {win(n*tc + dead, n*tc + th)}
.func fine(n)     {win(n*tc + th + dead, (n + 1)*tc)}

* complementary drive through 100 ohm
.subckt drive control x x_n
Bx    xs   0    V = vdd*v(control)
Bn    xns  0    V = vdd*(1 - v(control))
Rx    xs   x    100
Rn    xns  x_n  100
.ends drive

.model dbench d(is=1e-15 n=1)

* ---------------------------------------------------------------------------
* Photodiode pair
* ---------------------------------------------------------------------------

* Four copies of MR share the drives and the bias. Each photodiode pair
* samples its own photodiode (cathode at 1.2 V, 2 pF), is read into a
* probe held at VREFP in cycle 3, parks for 7.8 us, and is read again. The
* residue pairs sit precharged and parked, as in reset.
vpdk  pdk   0  1.2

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

* The coarse and reference switches share one drive
xmr0 in0 cb0 ve vrefp mr_c mr_c mr_f mr_f_n mr_in mr_in_n mr_cb mr_cb_n
+ mr_k mr_k_n lo hi lo lo lo hi lo hi lo hi hi lo hi
+ in_k in_k_n vdda vdd 0 input_memory
xmr1 in1 cb1 ve vrefp mr_c mr_c mr_f mr_f_n mr_in mr_in_n mr_cb mr_cb_n
+ mr_k mr_k_n lo hi lo lo lo hi lo hi lo hi hi lo hi
+ in_k in_k_n vdda vdd 0 input_memory
xmr2 in2 cb2 ve vrefp mr_c mr_c mr_f mr_f_n mr_in mr_in_n mr_cb mr_cb_n
+ mr_k mr_k_n lo hi lo lo lo hi lo hi lo hi hi lo hi
+ in_k in_k_n vdda vdd 0 input_memory
xmr3 in3 cb3 ve vrefp mr_c mr_c mr_f mr_f_n mr_in mr_in_n mr_cb mr_cb_n
+ mr_k mr_k_n lo hi lo lo lo hi lo hi lo hi hi lo hi
+ in_k in_k_n vdda vdd 0 input_memory

* probes hold each CB at VREFP and read the held current
eprobe probe 0  vrefp 0 1
vprobe0 cb0  probe  0
vprobe1 cb1  probe  0
vprobe2 cb2  probe  0
vprobe3 cb3  probe  0

* ---------------------------------------------------------------------------
* Residue pair
* ---------------------------------------------------------------------------

* Three more copies share the bias. Each residue pair is precharged until
* cycle 1, samples its own source on CB in cycle 1 as in bit-cycle 8
* (coarse and reference while CLK is high, fine while it is low), and is
* read and parked as the photodiode pairs. Their photodiode pairs are
* switched off and parked, as once a residue pair has taken over, with IN
* on the park load.
Bmsc  msc_e  0  V = coarse(1)
Bmsf  msf_e  0  V = fine(1)
Bmsb  msb_e  0  V = win(tc, 2*tc + rel) + win(3*tc, 4*tc + rel) + win(82*tc, 83*tc + rel)
Bmsk  msk_e  0  V = 1 - win(tc, 2*tc) - win(3*tc, 4*tc) - win(82*tc, 83*tc)
Bmsp  msp_e  0  V = 1 - rampup(tc)
Bmst  mst_e  0  V = 1 - win(tc, 2*tc + 10n)
Xmsc  msc_e  ms_c   ms_c_n   drive
Xmsf  msf_e  ms_f   ms_f_n   drive
Xmsb  msb_e  ms_cb  ms_cb_n  drive
Xmsk  msk_e  ms_k   ms_k_n   drive
Xmsp  msp_e  ms_p   ms_p_n   drive
Xmst  mst_e  ms_t   ms_t_n   drive

* Sources of 0, 5 and 20 uA, the largest residue, on only while the pair
* samples. Outside that cycle a switch as wide as the bus switch ties CB to
* the probe.
ires4 rsup  cb4  0
ires5 rsup  cb5  pwl(0 0 {t0 + tc - 5n} 0 {t0 + tc} 5u {t0 + 2*tc + 5n} 5u {t0 + 2*tc + 10n} 0)
ires6 rsup  cb6  pwl(0 0 {t0 + tc - 5n} 0 {t0 + tc} 20u {t0 + 2*tc + 5n} 20u {t0 + 2*tc + 10n} 0)
ccb4  cb4   0  1p
ccb5  cb5   0  1p
ccb6  cb6   0  1p
dcb4  cb4   rsup  dbench
dcb5  cb5   rsup  dbench
dcb6  cb6   rsup  dbench

* dark photodiodes
cpd4  in4   0  2p
cpd5  in5   0  2p
cpd6  in6   0  2p
dpd4  in4   pdk  dbench
dpd5  in5   pdk  dbench
dpd6  in6   pdk  dbench

xms4 in4 cb4 ve vrefp lo lo lo hi lo hi lo hi hi lo hi lo lo
+ ms_c ms_c ms_c_n ms_f ms_f_n ms_cb ms_cb_n ms_k ms_k_n ms_p
+ hi lo vdda vdd 0 input_memory
xms5 in5 cb5 ve vrefp lo lo lo hi lo hi lo hi hi lo hi lo lo
+ ms_c ms_c ms_c_n ms_f ms_f_n ms_cb ms_cb_n ms_k ms_k_n ms_p
+ hi lo vdda vdd 0 input_memory
xms6 in6 cb6 ve vrefp lo lo lo hi lo hi lo hi hi lo hi lo lo
+ ms_c ms_c ms_c_n ms_f ms_f_n ms_cb ms_cb_n ms_k ms_k_n ms_p
+ hi lo vdda vdd 0 input_memory

xst4  cb4   tap4  ms_t ms_t_n vdd 0 input_memory_switch wn=64u wp=64u ng=16
xst5  cb5   tap5  ms_t ms_t_n vdd 0 input_memory_switch wn=64u wp=64u ng=16
xst6  cb6   tap6  ms_t ms_t_n vdd 0 input_memory_switch wn=64u wp=64u ng=16
vprobe4 tap4 probe  0
vprobe5 tap5 probe  0
vprobe6 tap6 probe  0

* ---------------------------------------------------------------------------
* Reference memory PR
* ---------------------------------------------------------------------------

* Two copies of PR run from a bias of their own, because their first write
* pulls VDDA down by about 0.15 V and their held currents move it by
* about 0.6 mV, which would reach MR's held gates between its reads. From
* t0 each is written eight times with its node parked, samples its own
* source in cycle 8, is read into a probe at its VREFP in cycle 10, parks,
* and is read again in cycle 18, 0.8 us later, which is PR's longest hold
* in a conversion.
iref_pr  rsup  pin_pr   40u
dref_pr  pin_pr   rsup  dbench
xbias_pr pin_pr db_pr vdda_pr vrefp_pr vbn_pr ve_pr lo hi hi lo hi lo vdd 0 bias
cdb_pr   db_pr 0  1p

Bprc  prc_e  0  V = coarse(0) + coarse(1) + coarse(2) + coarse(3) + coarse(4) + coarse(5) + coarse(6) + coarse(7) + coarse(8)
Bprf  prf_e  0  V = fine(0) + fine(1) + fine(2) + fine(3) + fine(4) + fine(5) + fine(6) + fine(7) + fine(8)
Bprd  prd_e  0  V = win(8*tc, 9*tc + rel)
Bprb  prb_e  0  V = win(10*tc, 11*tc + rel) + win(18*tc, 19*tc + rel)
Bprk  prk_e  0  V = 1 - win(8*tc, 9*tc + rel) - win(10*tc, 11*tc + rel) - win(18*tc, 19*tc + rel)
Xprc  prc_e  pr_c   pr_c_n   drive
Xprf  prf_e  pr_f   pr_f_n   drive
Xprd  prd_e  pr_d   pr_d_n   drive
Xprb  prb_e  pr_b   pr_b_n   drive
Xprk  prk_e  pr_k   pr_k_n   drive

* sources of 20 and 5 uA, on only while PR samples
ipr1  pb1   0  pwl(0 0 {t0 + 8*tc - 5n} 0 {t0 + 8*tc} 20u {t0 + 9*tc + 5n} 20u {t0 + 9*tc + 10n} 0)
ipr2  pb2   0  pwl(0 0 {t0 + 8*tc - 5n} 0 {t0 + 8*tc} 5u {t0 + 9*tc + 5n} 5u {t0 + 9*tc + 10n} 0)
cpb1  pb1   0  1p
cpb2  pb2   0  1p
dpb1  0     pb1  dbench
dpb2  0     pb2  dbench

* each copy with its own bus, read and park switches, as in the divider
xpr1  pr1 gc1 gf1 pb1 vrefp_pr vbn_pr pr_c pr_c_n pr_c pr_c_n pr_f pr_f_n vdda_pr vdd 0 divider_pcell
xsd1  pr1 pb1   pr_d pr_d_n vdd 0 divider_switch wn=64u wp=64u ng=16
xsb1  pr1 rb1   pr_b pr_b_n vdd 0 divider_switch wn=64u wp=64u ng=16
xsk1  pr1 ve_pr pr_k pr_k_n vdd 0 divider_switch wn=2u wp=2u
xpr2  pr2 gc2 gf2 pb2 vrefp_pr vbn_pr pr_c pr_c_n pr_c pr_c_n pr_f pr_f_n vdda_pr vdd 0 divider_pcell
xsd2  pr2 pb2   pr_d pr_d_n vdd 0 divider_switch wn=64u wp=64u ng=16
xsb2  pr2 rb2   pr_b pr_b_n vdd 0 divider_switch wn=64u wp=64u ng=16
xsk2  pr2 ve_pr pr_k pr_k_n vdd 0 divider_switch wn=2u wp=2u
eprobe_pr probe_pr 0  vrefp_pr 0 1
vprobe7 rb1  probe_pr  0
vprobe8 rb2  probe_pr  0

.option num_threads=1
.csparam read_start = {t0 + 395n}
.csparam read_final = {t0 + 8295n}
.csparam stop       = {t0 + 8300n}
.csparam pr_start   = {t0 + 1095n}
.csparam pr_final   = {t0 + 1895n}
.save i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vprobe6)
+ i(vprobe7) i(vprobe8)

.control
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

* A failed measure keeps its old value, so each starts far out of range
let starts = vector(9)
let finals = vector(9)
let index = 0
foreach probe 0 1 2 3 4 5 6 7 8
  let start$probe = 1
  let final$probe = -1
  if index < 7
    meas tran start$probe find i(vprobe$probe) at=$&read_start
    meas tran final$probe find i(vprobe$probe) at=$&read_final
  else
    meas tran start$probe find i(vprobe$probe) at=$&pr_start
    meas tran final$probe find i(vprobe$probe) at=$&pr_final
  end
  let starts[index] = start$probe
  let finals[index] = final$probe
  let index = index + 1
end

* MR sinks its current from the probe, so the held current is -i(vprobe)
let index = 0
let worst_photodiode = 0
foreach current 0u 5u 20u 40u
  let held = -starts[index] * 1e6
  let drift = (starts[index] - finals[index]) * 1e9
  echo "held_photodiode_{$current}_ua = $&held"
  echo "drift_photodiode_{$current}_na = $&drift"
  if abs(drift) > abs(worst_photodiode)
    let worst_photodiode = drift
  end
  let index = index + 1
end
let worst_residue = 0
foreach current 0u 5u 20u
  let held = -starts[index] * 1e6
  let drift = (starts[index] - finals[index]) * 1e9
  echo "held_residue_{$current}_ua = $&held"
  echo "drift_residue_{$current}_na = $&drift"
  if abs(drift) > abs(worst_residue)
    let worst_residue = drift
  end
  let index = index + 1
end
let worst = worst_photodiode
if abs(worst_residue) > abs(worst)
  let worst = worst_residue
end
echo "drift_photodiode_na = $&worst_photodiode"
echo "drift_residue_na = $&worst_residue"
echo "drift_na = $&worst"

* PR gives its current into the probe, so the held current is i(vprobe)
let prdrift1 = (start7 - final7) * 1e9
let prdrift2 = (start8 - final8) * 1e9
let prworst = prdrift1
if abs(prdrift2) > abs(prworst)
  let prworst = prdrift2
end
let prheld1 = start7 * 1e6
let prheld2 = start8 * 1e6
echo "pr_held_20u_ua = $&prheld1"
echo "pr_held_5u_ua = $&prheld2"
echo "pr_drift_20u_na = $&prdrift1"
echo "pr_drift_5u_na = $&prdrift2"
echo "pr_drift_na = $&prworst"
.endc
.end
