hold bench: MR holding 0, 5, 20 and 40 uA for 7.8 us, output parked
* ===========================================================================
* hold.sp  drift of the input memory over a whole conversion
* ===========================================================================


* ---------------------------------------------------------------------------
* Supplies, reference and bias
* ---------------------------------------------------------------------------

vdd   vdd   0  {vdd}
vrsup rsup  0  1.2
iref  rsup  iref_pin  40u
dref  iref_pin rsup  dbench

* IREF stays on the bias, which tracks throughout
xbias iref_pin db vrefp vbn ve lo hi hi lo hi lo vdd 0 bias
vlo   lo    0  0
vhi   hi    0  {vdd}
cdb   db    0  1p

* ---------------------------------------------------------------------------
* Photodiodes and drives
* ---------------------------------------------------------------------------

* Four copies of MR share the drives and the bias. Each samples its own
* photodiode (cathode at 1.2 V, 2 pF) in cycles 0 and 1, is read into a
* probe held at the VE line from 300 to 400 ns, parks for 7.8 us, and is
* read again from 8.2 to 8.3 us.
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
vmrc   mrc_s  0  pwl(0 {vdd} 97n {vdd} 97.2n 0)
vmrf   mrf_s  0  pwl(0 0 103n 0 103.2n {vdd} 197n {vdd} 197.2n 0)
vin    in_s   0  pwl(0 {vdd} 203n {vdd} 203.2n 0)
vink   ink_s  0  pwl(0 0 200n 0 200.2n {vdd})
vcb    cb_s   0  pwl(0 0 300n 0 300.2n {vdd} 400n {vdd} 400.2n 0 8200n 0 8200.2n {vdd})
vk     k_s    0  pwl(0 0 200n 0 200.2n {vdd} 300n {vdd} 300.2n 0 403n 0 403.2n {vdd} 8197n {vdd} 8197.2n 0)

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

xmr0 in0 cb0 ve vrefp mr_c mr_c_n mr_f mr_f_n mr_in mr_in_n mr_cb mr_cb_n mr_k mr_k_n in_k in_k_n vdd 0 input_memory
xmr1 in1 cb1 ve vrefp mr_c mr_c_n mr_f mr_f_n mr_in mr_in_n mr_cb mr_cb_n mr_k mr_k_n in_k in_k_n vdd 0 input_memory
xmr2 in2 cb2 ve vrefp mr_c mr_c_n mr_f mr_f_n mr_in mr_in_n mr_cb mr_cb_n mr_k mr_k_n in_k in_k_n vdd 0 input_memory
xmr3 in3 cb3 ve vrefp mr_c mr_c_n mr_f mr_f_n mr_in mr_in_n mr_cb mr_cb_n mr_k mr_k_n in_k in_k_n vdd 0 input_memory

* probes hold each CB at the VE line and read the held current
eprobe probe 0  ve 0 1
vprobe0 cb0  probe  0
vprobe1 cb1  probe  0
vprobe2 cb2  probe  0
vprobe3 cb3  probe  0

.option num_threads=1
.save i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3)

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
tran 1n 8.3u
meas tran start0 find i(vprobe0) at=395n
meas tran start1 find i(vprobe1) at=395n
meas tran start2 find i(vprobe2) at=395n
meas tran start3 find i(vprobe3) at=395n
meas tran final0 find i(vprobe0) at=8295n
meas tran final1 find i(vprobe1) at=8295n
meas tran final2 find i(vprobe2) at=8295n
meas tran final3 find i(vprobe3) at=8295n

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
.endc
.end
