divider testbench: one division of 40 uA and one of 20 uA

* ===========================================================================
* divider.sp  one division of 40 uA and one of 20 uA
* ===========================================================================

.option num_threads=1

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

* Bench cycles -2 to 0 write every cell with its node parked, bit 1 runs
* in cycles 1 to 9 and bit 2 from cycle 10. The two extra writes let the
* bias lines and every hold capacitor settle from the operating point, as
* they are in a running converter. PR is read into the probe in
* bit-cycle 5 of both bits and in cycles 1 and 2 of bit 2.
.param tc    = 100n
.param th    = 50n
.param dead  = 3n
.param rel   = 3n
.param tedge = 200p
.param iref  = 40u
.param tlead = 200n
.param tstop = 1800n

.func rampup(t0)  {min(max((time - tlead - t0)/tedge, 0), 1)}
.func win(t0, t1) {rampup(t0) - rampup(t1)}
.func cph(n)      {win(n*tc + dead, n*tc + th)}
.func fph(n)      {win(n*tc + th + dead, (n + 1)*tc)}
.func wr(n)       {cph(n - 2) + cph(n - 1) + cph(n)}
.func wrf(n)      {fph(n - 2) + fph(n - 1) + fph(n)}
.func link(a, b)  {win(a*tc, (b + 1)*tc + rel)}
.func span(a, b)  {win(a*tc, (b + 1)*tc)}

* ---------------------------------------------------------------------------
* Drive pairs
* ---------------------------------------------------------------------------

.subckt drive ctl x x_n
Bx    xs   0    V = vdd*v(ctl)
Bn    xns  0    V = vdd*(1 - v(ctl))
Rx    xs   x    100
Rn    xns  x_n  100
.ends drive

* sampling
Bn1c   e_n1c  0 V = wr(0) + cph(3) + cph(12)
Bn1f   e_n1f  0 V = wrf(0) + fph(3) + fph(12)
Bn23c  e_n23c 0 V = wr(0) + cph(1) + cph(4) + cph(10) + cph(13)
Bn23f  e_n23f 0 V = wrf(0) + fph(1) + fph(4) + fph(10) + fph(13)
Bp4c   e_p4c  0 V = wr(0) + cph(2) + cph(11)
Bp4f   e_p4f  0 V = wrf(0) + fph(2) + fph(11)
Bprc   e_prc  0 V = wr(0) + cph(5) + cph(14)
Bprf   e_prf  0 V = wrf(0) + fph(5) + fph(14)

* bus connections
Bn1d   e_n1d  0 V = min(1, link(3, 4) + link(12, 13))
Bn2d   e_n2d  0 V = min(1, link(1, 1) + link(3, 4) + link(10, 10) + link(12, 13))
Bn3d   e_n3d  0 V = min(1, link(1, 2) + link(4, 5) + link(10, 11) + link(13, 14))
Bp4d   e_p4d  0 V = min(1, link(2, 3) + link(11, 12))
Bprd   e_prd  0 V = min(1, link(5, 5) + link(10, 10) + link(13, 14))
Bprcb  e_prcb 0 V = min(1, link(6, 6) + link(11, 12) + link(15, 15))
Bp4cb  e_p4cb 0 V = 0

* park
Bn1k   e_n1k  0 V = min(1, span(-2, 2) + span(5, 11) + span(14, 15))
Bn2k   e_n2k  0 V = min(1, span(-2, 0) + span(2, 2) + span(5, 9) + span(11, 11) + span(14, 15))
Bn3k   e_n3k  0 V = min(1, span(-2, 0) + span(3, 3) + span(6, 9) + span(12, 12) + span(15, 15))
Bp4k   e_p4k  0 V = min(1, span(-2, 1) + span(4, 10) + span(13, 15))
Bprk   e_prk  0 V = min(1, span(-2, 4) + span(7, 9))
Bdbk   e_dbk  0 V = min(1, span(-2, 0) + span(6, 9) + span(15, 15))

* IREF steering, make before break
Birefd e_irefd 0 V = min(1, link(1, 1) + link(4, 4))
Birefb e_irefb 0 V = 1 - win(1*tc + rel, 2*tc) - win(4*tc + rel, 5*tc)
Btrk   e_trk   0 V = 1 - win(1*tc, 2*tc + rel) - win(4*tc, 5*tc + rel)

Xn1c   e_n1c  n1_c  n1_c_n  drive
Xn1f   e_n1f  n1_f  n1_f_n  drive
Xn23c  e_n23c n23_c n23_c_n drive
Xn23f  e_n23f n23_f n23_f_n drive
Xp4c   e_p4c  p4_c  p4_c_n  drive
Xp4f   e_p4f  p4_f  p4_f_n  drive
Xprc   e_prc  pr_c  pr_c_n  drive
Xprf   e_prf  pr_f  pr_f_n  drive
Xn1d   e_n1d  n1_d  n1_d_n  drive
Xn2d   e_n2d  n2_d  n2_d_n  drive
Xn3d   e_n3d  n3_d  n3_d_n  drive
Xp4d   e_p4d  p4_d  p4_d_n  drive
Xprd   e_prd  pr_d  pr_d_n  drive
Xprcb  e_prcb pr_cb pr_cb_n drive
Xp4cb  e_p4cb p4_cb p4_cb_n drive
Xn1k   e_n1k  n1_k  n1_k_n  drive
Xn2k   e_n2k  n2_k  n2_k_n  drive
Xn3k   e_n3k  n3_k  n3_k_n  drive
Xp4k   e_p4k  p4_k  p4_k_n  drive
Xprk   e_prk  pr_k  pr_k_n  drive
Xdbk   e_dbk  db_k  db_k_n  drive
Xirefd e_irefd iref_d iref_d_n drive
Xirefb e_irefb iref_b iref_b_n drive
Xtrk   e_trk  trk   trk_n   drive

* ---------------------------------------------------------------------------
* Supply, reference and blocks
* ---------------------------------------------------------------------------

VDD    VDD    0     {vdd}
Iref   0      IREF  {iref}
Riref  IREF   0     100meg
Ciref  IREF   0     0.5p

Xbias  IREF dbb VREFP VBN VE iref_d iref_d_n iref_b iref_b_n trk trk_n VDD 0 bias
Vdb    dbb    DB    0

Xdiv   DB CB VE VREFP VBN n1_c n1_c_n n1_f n1_f_n n23_c n23_c_n n23_f n23_f_n
+ p4_c p4_c_n p4_f p4_f_n pr_c pr_c_n pr_f pr_f_n n1_d n1_d_n n2_d n2_d_n
+ n3_d n3_d_n p4_d p4_d_n pr_d pr_d_n pr_cb pr_cb_n p4_cb p4_cb_n
+ n1_k n1_k_n n2_k n2_k_n n3_k n3_k_n p4_k p4_k_n pr_k pr_k_n db_k db_k_n
+ VDD 0 divider

* ---------------------------------------------------------------------------
* PR probe
* ---------------------------------------------------------------------------

* CB is held at the voltage PR had when its fine switch opened, so the
* probe reads PR at its own VE.
Etrk   vtr    0     Xdiv.pr 0 1
Shold  vtr    vhold e_prf 0 swhold
Chold  vhold  0     1p
Ebuf   vbuf   0     vhold 0 1
Vprobe vbuf   CB    0
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e12

.save v(xdiv.n1) v(xdiv.n2) v(xdiv.n3) v(xdiv.p4) v(xdiv.pr) i(vprobe) i(vdb)

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

.control
set noaskquit
tran 0.1n 1800n 0 0.5n
let tfinal = time[length(time) - 1]
if tfinal < 1799n
  echo "error_40u_pct = 1e9"
  echo "error_20u_pct = 1e9"
  echo "transient stopped at $&tfinal"
  quit 1
end

linearize v(xdiv.n1) v(xdiv.n2) v(xdiv.n3) v(xdiv.p4) v(xdiv.pr) i(vprobe) i(vdb)
let dt = 0.1n
let n1 = v(xdiv.n1)
let n2 = v(xdiv.n2)
let n3 = v(xdiv.n3)
let p4 = v(xdiv.p4)
let pr = v(xdiv.pr)
let ipr = -i(vprobe)
let iin = i(vdb)

* sample index just before the edge that ends cycle c
let tc = 100n
let k = (vector(17)*tc + 200n)/dt - 5

* currents averaged over the last 20 ns of a cycle
let w = 200
let iin1 = (mean(iin[k[2]-w, k[2]]) + mean(iin[k[5]-w, k[5]]))/2
let ipr1 = mean(ipr[k[7]-w, k[7]])
let iprb1 = mean(ipr[k[12]-w, k[12]])
let iprb2 = mean(ipr[k[13]-w, k[13]])
let ipr2 = mean(ipr[k[16]-w, k[16]])

let err40 = ipr1 - iin1/2
let err20 = ipr2 - ipr1/2
let err40pct = 100*err40/(iin1/2)
let err20pct = 100*err20/(ipr1/2)
let dpr1 = ipr1 - iprb1
let dpr2 = ipr1 - iprb2
let prbit1 = dpr1
if abs(dpr2) > abs(dpr1)
  let prbit1 = dpr2
end

* VE of each cell when its sampling ends (cycle c ends at index k[c+1])
let ve = vector(16)
let ve[0]  = n2[k[2]]
let ve[1]  = n3[k[2]]
let ve[2]  = p4[k[3]]
let ve[3]  = n1[k[4]]
let ve[4]  = n2[k[5]]
let ve[5]  = n3[k[5]]
let ve[6]  = pr[k[6]]
let ve[7]  = n2[k[11]]
let ve[8]  = n3[k[11]]
let ve[9]  = p4[k[12]]
let ve[10] = n1[k[13]]
let ve[11] = n2[k[14]]
let ve[12] = n3[k[14]]
let ve[13] = pr[k[15]]
let ve[14] = ve[0]
let ve[15] = ve[0]
let vediff = 1000*(vecmax(ve) - vecmin(ve))

* delivering drain minus its own sampled VE, at the end of each transfer
let dv = vector(14)
let dv[0]  = n3[k[3]] - ve[1]
let dv[1]  = p4[k[4]] - ve[2]
let dv[2]  = n2[k[4]] - ve[0]
let dv[3]  = n1[k[5]] - ve[3]
let dv[4]  = n3[k[6]] - ve[5]
let dv[5]  = pr[k[7]] - ve[6]
let dv[6]  = pr[k[11]] - ve[6]
let dv[7]  = n3[k[12]] - ve[8]
let dv[8]  = p4[k[13]] - ve[9]
let dv[9]  = n2[k[13]] - ve[7]
let dv[10] = n1[k[14]] - ve[10]
let dv[11] = pr[k[14]] - ve[6]
let dv[12] = n3[k[15]] - ve[12]
let dv[13] = pr[k[16]] - ve[13]
let dvmax = vecmax(dv)
let dvmin = vecmin(dv)
let drainve = 1000*dvmax
if abs(dvmin) > abs(dvmax)
  let drainve = 1000*dvmin
end

* an input far from 40 uA or a dead PR means a broken run, not a figure
if abs(iin1 - 40u) > 4u
  echo "input current $&iin1 is far from 40 uA"
  echo "error_40u_pct = 1e9"
  echo "error_20u_pct = 1e9"
  quit 1
end
if ipr1 < 10u
  echo "PR holds $&ipr1 after bit 1"
  echo "error_40u_pct = 1e9"
  echo "error_20u_pct = 1e9"
  quit 1
end

let e40na = 1e9*err40
let e20na = 1e9*err20
let prna = 1e9*prbit1
let in1ua = 1e6*iin1
let pr1ua = 1e6*ipr1
let pr2ua = 1e6*ipr2
echo "input $&in1ua uA, first half $&pr1ua uA, second half $&pr2ua uA"
echo "error_40u_pct = $&err40pct"
echo "error_20u_pct = $&err20pct"
echo "error_40u_na = $&e40na"
echo "error_20u_na = $&e20na"
echo "ve_diff_mv = $&vediff"
echo "pr_bit1_na = $&prna"
echo "drain_ve_mv = $&drainve"
.endc

.end
