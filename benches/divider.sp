divider testbench: one division of 40 uA and one of 20 uA

* ===========================================================================
* divider.sp  one division of 40 uA and one of 20 uA
* ===========================================================================

.option num_threads=1

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

* Bench cycles -7 to 0 write every cell with its node parked, bit 1 runs
* in cycles 1 to 9 and bit 2 from cycle 10. The writes bring every hold
* capacitor and the VREFP line to the levels of a running converter. The
* operating point leaves the fine gates near VDDA, and at slow the J sink
* of VREFP pulls the 15 pF of fine capacitors down by only about 0.1 V a
* cycle. PR is read into the probe in bit-cycle 5 of both bits and in
* cycles 1 and 2 of bit 2.
.param tc    = 100n
.param th    = 50n
.param dead  = 3n
.param rel   = 3n
.param tedge = 200p
.param iref  = 40u
.param tlead = 700n
.param tstop = 2300n

.func rampup(t0)  {min(max((time - tlead - t0)/tedge, 0), 1)}
.func win(t0, t1) {rampup(t0) - rampup(t1)}
.func cph(n)      {win(n*tc + dead, n*tc + th)}
.func fph(n)      {win(n*tc + th + dead, (n + 1)*tc)}
.func wr(n)       {cph(n - 7) + cph(n - 6) + cph(n - 5) + cph(n - 4) + cph(n - 3) + cph(n - 2) + cph(n - 1) + cph(n)}
.func wrf(n)      {fph(n - 7) + fph(n - 6) + fph(n - 5) + fph(n - 4) + fph(n - 3) + fph(n - 2) + fph(n - 1) + fph(n)}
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
Bp4cc  e_p4cc 0 V = 0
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
Bn1k   e_n1k  0 V = min(1, span(-7, 2) + span(5, 11) + span(14, 15))
Bn2k   e_n2k  0 V = min(1, span(-7, 0) + span(2, 2) + span(5, 9) + span(11, 11) + span(14, 15))
Bn3k   e_n3k  0 V = min(1, span(-7, 0) + span(3, 3) + span(6, 9) + span(12, 12) + span(15, 15))
Bp4k   e_p4k  0 V = min(1, span(-7, 1) + span(4, 10) + span(13, 15))
Bprk   e_prk  0 V = min(1, span(-7, 4) + span(7, 9))
Bdbk   e_dbk  0 V = min(1, span(-7, 0) + span(6, 9) + span(15, 15))

* IREF steering, make before break
Birefd e_irefd 0 V = min(1, link(1, 1) + link(4, 4))
Birefb e_irefb 0 V = 1 - win(1*tc + rel, 2*tc) - win(4*tc + rel, 5*tc)
Btrk   e_trk   0 V = 1 - win(1*tc, 2*tc + rel) - win(4*tc, 5*tc + rel)

Xn1c   e_n1c  n1_c  n1_c_n  drive
Xn1f   e_n1f  n1_f  n1_f_n  drive
Xn23c  e_n23c n23_c n23_c_n drive
Xn23f  e_n23f n23_f n23_f_n drive
Xp4c   e_p4c  p4_c  p4_c_n  drive
Xp4cd  e_p4c  p4_cd p4_cd_n drive
Xp4fd  e_p4f  p4_fd p4_fd_n drive
Xp4cc  e_p4cc p4_cc p4_cc_n drive
Xp4fc  e_p4cc p4_fc p4_fc_n drive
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

Xbias  IREF dbb VDDA VREFP VBN VE iref_d iref_d_n iref_b iref_b_n trk trk_n VDD 0 bias
Vdb    dbb    DB    0

Xdiv   DB CB VE VREFP VBN n1_c n1_c_n n1_f n1_f_n n23_c n23_c_n n23_f n23_f_n
+ p4_c p4_c_n p4_cd p4_cd_n p4_fd p4_fd_n p4_cc p4_cc_n p4_fc p4_fc_n
+ pr_c pr_c_n pr_f pr_f_n n1_d n1_d_n n2_d n2_d_n
+ n3_d n3_d_n p4_d p4_d_n pr_d pr_d_n pr_cb pr_cb_n p4_cb p4_cb_n
+ n1_k n1_k_n n2_k n2_k_n n3_k n3_k_n p4_k p4_k_n pr_k pr_k_n db_k db_k_n
+ VDDA VDD 0 divider

* ---------------------------------------------------------------------------
* PR probe
* ---------------------------------------------------------------------------

* CB is held at VREFP, the virtual earth at which every receiver ends its
* sampling, so the probe reads PR as the comparator and P4 see it.
Ebuf   vbuf   0     VREFP 0 1
Vprobe vbuf   CB    0

* ---------------------------------------------------------------------------
* Saved vectors
* ---------------------------------------------------------------------------

* cell nodes, bus and rail
.save v(xdiv.n1) v(xdiv.n2) v(xdiv.n3) v(xdiv.p4) v(xdiv.pr) v(DB) v(VREFP) v(VDDA)
.save i(vprobe) i(vdb)

* bus-switch currents, with the sign of their source and drain
.save @n.xdiv.xd1.xmn.nsg13_lv_nmos[ids] @n.xdiv.xd1.xmn.nsg13_lv_nmos[sdint]
.save @n.xdiv.xd1.xmp.nsg13_lv_pmos[ids] @n.xdiv.xd1.xmp.nsg13_lv_pmos[sdint]
.save @n.xdiv.xd2.xmn.nsg13_lv_nmos[ids] @n.xdiv.xd2.xmn.nsg13_lv_nmos[sdint]
.save @n.xdiv.xd2.xmp.nsg13_lv_pmos[ids] @n.xdiv.xd2.xmp.nsg13_lv_pmos[sdint]
.save @n.xdiv.xd3.xmn.nsg13_lv_nmos[ids] @n.xdiv.xd3.xmn.nsg13_lv_nmos[sdint]
.save @n.xdiv.xd3.xmp.nsg13_lv_pmos[ids] @n.xdiv.xd3.xmp.nsg13_lv_pmos[sdint]
.save @n.xdiv.xd4.xmn.nsg13_lv_nmos[ids] @n.xdiv.xd4.xmn.nsg13_lv_nmos[sdint]
.save @n.xdiv.xd4.xmp.nsg13_lv_pmos[ids] @n.xdiv.xd4.xmp.nsg13_lv_pmos[sdint]
.save @n.xdiv.xdr.xmn.nsg13_lv_nmos[ids] @n.xdiv.xdr.xmn.nsg13_lv_nmos[sdint]
.save @n.xdiv.xdr.xmp.nsg13_lv_pmos[ids] @n.xdiv.xdr.xmp.nsg13_lv_pmos[sdint]

* memory output conductance: the self-cascode pairs and the fine PMOS
.save @n.xdiv.xn1.xmc.nsg13_lv_nmos[gds] @n.xdiv.xn1.xmc.nsg13_lv_nmos[gm] @n.xdiv.xn1.xmc.nsg13_lv_nmos[gmb]
.save @n.xdiv.xn1.xmcs.nsg13_lv_nmos[gds] @n.xdiv.xn1.xmf.nsg13_lv_pmos[gds]
.save @n.xdiv.xn2.xmc.nsg13_lv_nmos[gds] @n.xdiv.xn2.xmc.nsg13_lv_nmos[gm] @n.xdiv.xn2.xmc.nsg13_lv_nmos[gmb]
.save @n.xdiv.xn2.xmcs.nsg13_lv_nmos[gds] @n.xdiv.xn2.xmf.nsg13_lv_pmos[gds]
.save @n.xdiv.xn3.xmc.nsg13_lv_nmos[gds] @n.xdiv.xn3.xmc.nsg13_lv_nmos[gm] @n.xdiv.xn3.xmc.nsg13_lv_nmos[gmb]
.save @n.xdiv.xn3.xmcs.nsg13_lv_nmos[gds] @n.xdiv.xn3.xmf.nsg13_lv_pmos[gds]
.save @n.xdiv.xp4.xms.nsg13_lv_nmos[gds] @n.xdiv.xp4.xms.nsg13_lv_nmos[gm] @n.xdiv.xp4.xms.nsg13_lv_nmos[gmb]
.save @n.xdiv.xp4.xmss.nsg13_lv_nmos[gds] @n.xdiv.xp4.xmc.nsg13_lv_pmos[gds] @n.xdiv.xp4.xmf.nsg13_lv_pmos[gds]
.save @n.xdiv.xpr.xms.nsg13_lv_nmos[gds] @n.xdiv.xpr.xms.nsg13_lv_nmos[gm] @n.xdiv.xpr.xms.nsg13_lv_nmos[gmb]
.save @n.xdiv.xpr.xmss.nsg13_lv_nmos[gds] @n.xdiv.xpr.xmc.nsg13_lv_pmos[gds] @n.xdiv.xpr.xmf.nsg13_lv_pmos[gds]

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

.control
set noaskquit
tran 0.1n 2300n 0 0.5n
let tfinal = time[length(time) - 1]
if tfinal < 2299n
  echo "error_40u_pct = 1e9"
  echo "error_20u_pct = 1e9"
  echo "transient stopped at $&tfinal"
  quit 1
end

linearize
let dt = 0.1n
let tc = 100n
let tlead = 700n
let db = v(db)
let ve = v(vrefp)
let ipr = -i(vprobe)
let iin = i(vdb)

* cell currents through the bus switches, held by N cells and given by P
* cells. PSP reports ids from whichever terminal acts as drain, and sdint
* is -1 where that is the second one.
let i_n1 = -(@n.xdiv.xd1.xmn.nsg13_lv_nmos[sdint]*@n.xdiv.xd1.xmn.nsg13_lv_nmos[ids] + @n.xdiv.xd1.xmp.nsg13_lv_pmos[sdint]*@n.xdiv.xd1.xmp.nsg13_lv_pmos[ids])
let i_n2 = -(@n.xdiv.xd2.xmn.nsg13_lv_nmos[sdint]*@n.xdiv.xd2.xmn.nsg13_lv_nmos[ids] + @n.xdiv.xd2.xmp.nsg13_lv_pmos[sdint]*@n.xdiv.xd2.xmp.nsg13_lv_pmos[ids])
let i_n3 = -(@n.xdiv.xd3.xmn.nsg13_lv_nmos[sdint]*@n.xdiv.xd3.xmn.nsg13_lv_nmos[ids] + @n.xdiv.xd3.xmp.nsg13_lv_pmos[sdint]*@n.xdiv.xd3.xmp.nsg13_lv_pmos[ids])
let i_p4 = (@n.xdiv.xd4.xmn.nsg13_lv_nmos[sdint]*@n.xdiv.xd4.xmn.nsg13_lv_nmos[ids] + @n.xdiv.xd4.xmp.nsg13_lv_pmos[sdint]*@n.xdiv.xd4.xmp.nsg13_lv_pmos[ids])
let i_pr = (@n.xdiv.xdr.xmn.nsg13_lv_nmos[sdint]*@n.xdiv.xdr.xmn.nsg13_lv_nmos[ids] + @n.xdiv.xdr.xmp.nsg13_lv_pmos[sdint]*@n.xdiv.xdr.xmp.nsg13_lv_pmos[ids])
* a self-cascode pair has gds_u gds_l / (gm_u + gmb_u + gds_u + gds_l)
let g_n1 = @n.xdiv.xn1.xmc.nsg13_lv_nmos[gds]*@n.xdiv.xn1.xmcs.nsg13_lv_nmos[gds]/(@n.xdiv.xn1.xmc.nsg13_lv_nmos[gm] + @n.xdiv.xn1.xmc.nsg13_lv_nmos[gmb] + @n.xdiv.xn1.xmc.nsg13_lv_nmos[gds] + @n.xdiv.xn1.xmcs.nsg13_lv_nmos[gds]) + @n.xdiv.xn1.xmf.nsg13_lv_pmos[gds]
let g_n2 = @n.xdiv.xn2.xmc.nsg13_lv_nmos[gds]*@n.xdiv.xn2.xmcs.nsg13_lv_nmos[gds]/(@n.xdiv.xn2.xmc.nsg13_lv_nmos[gm] + @n.xdiv.xn2.xmc.nsg13_lv_nmos[gmb] + @n.xdiv.xn2.xmc.nsg13_lv_nmos[gds] + @n.xdiv.xn2.xmcs.nsg13_lv_nmos[gds]) + @n.xdiv.xn2.xmf.nsg13_lv_pmos[gds]
let g_n3 = @n.xdiv.xn3.xmc.nsg13_lv_nmos[gds]*@n.xdiv.xn3.xmcs.nsg13_lv_nmos[gds]/(@n.xdiv.xn3.xmc.nsg13_lv_nmos[gm] + @n.xdiv.xn3.xmc.nsg13_lv_nmos[gmb] + @n.xdiv.xn3.xmc.nsg13_lv_nmos[gds] + @n.xdiv.xn3.xmcs.nsg13_lv_nmos[gds]) + @n.xdiv.xn3.xmf.nsg13_lv_pmos[gds]
let g_p4 = @n.xdiv.xp4.xms.nsg13_lv_nmos[gds]*@n.xdiv.xp4.xmss.nsg13_lv_nmos[gds]/(@n.xdiv.xp4.xms.nsg13_lv_nmos[gm] + @n.xdiv.xp4.xms.nsg13_lv_nmos[gmb] + @n.xdiv.xp4.xms.nsg13_lv_nmos[gds] + @n.xdiv.xp4.xmss.nsg13_lv_nmos[gds]) + @n.xdiv.xp4.xmc.nsg13_lv_pmos[gds] + @n.xdiv.xp4.xmf.nsg13_lv_pmos[gds]
let g_pr = @n.xdiv.xpr.xms.nsg13_lv_nmos[gds]*@n.xdiv.xpr.xmss.nsg13_lv_nmos[gds]/(@n.xdiv.xpr.xms.nsg13_lv_nmos[gm] + @n.xdiv.xpr.xms.nsg13_lv_nmos[gmb] + @n.xdiv.xpr.xms.nsg13_lv_nmos[gds] + @n.xdiv.xpr.xmss.nsg13_lv_nmos[gds]) + @n.xdiv.xpr.xmc.nsg13_lv_pmos[gds] + @n.xdiv.xpr.xmf.nsg13_lv_pmos[gds]

* indices just before the end of the coarse half and of cycle n
let kc = (vector(17)*tc + tlead + 50n)/dt - 5
let kf = (vector(17)*tc + tlead + tc)/dt - 5

* currents averaged over the last 20 ns of a cycle
let w = 200
let iin1 = (mean(iin[kf[1]-w, kf[1]]) + mean(iin[kf[4]-w, kf[4]]))/2
let ipr1 = mean(ipr[kf[6]-w, kf[6]])
let iprb1 = mean(ipr[kf[11]-w, kf[11]])
let iprb2 = mean(ipr[kf[12]-w, kf[12]])
let ipr2 = mean(ipr[kf[15]-w, kf[15]])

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

let err40 = ipr1 - iin1/2
let err20 = ipr2 - ipr1/2
let err40pct = 100*err40/(iin1/2)
let err20pct = 100*err20/(ipr1/2)
let prbit1 = ipr1 - iprb1
if abs(ipr1 - iprb2) > abs(prbit1)
  let prbit1 = ipr1 - iprb2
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
echo "pr_bit1_na = $&prna"

* table for the transfer-error split
set wr_singlescale
set wr_vecnames
option numdgt=9
let n1 = v(xdiv.n1)
let n2 = v(xdiv.n2)
let n3 = v(xdiv.n3)
let p4 = v(xdiv.p4)
let pr = v(xdiv.pr)
let vdda = v(vdda)
wrdata split.txt vdda db ve n1 n2 n3 p4 pr ipr i_n1 i_n2 i_n3 i_p4 i_pr g_n1 g_n2 g_n3 g_p4 g_pr
.endc

.end
