* ===========================================================================
* sampling_loops.inc  every cell in its sampling phase, loops broken
* ===========================================================================

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------

.param iref   = 40u
.param iin    = 40u
.param choke  = 1e9

* Held gates and the comparator's coupled nodes leave the operating point
* to gmin stepping. With the seventeen regulators of the rail it failed
* at every corner with a 1e11 Ohm shunt on every node and at fast with
* 1e9, and ngspice's transient fallback then left the rails near 0.33 V.
* A 1e8 Ohm shunt (10 nS) converges in 20 to 70 s at every corner. It is
* far below any node's admittance at a loop's unity gain (1 pF has 63 uS
* at 10 MHz), and the loops bench checks every core's VDDA before it
* trusts the operating point.
.option rshunt=1e8

.model dbench d(is=1e-15 n=1)

* ---------------------------------------------------------------------------
* Drive level
* ---------------------------------------------------------------------------

.subckt level on on_n VDD VSS closed=0
Eon   high  VSS  VDD  VSS  {closed}
Eoff  low   VSS  VDD  VSS  {1 - closed}
Ron   high  on    100
Roff  low   on_n  100
.ends level

* ---------------------------------------------------------------------------
* Analog core
* ---------------------------------------------------------------------------

* Bias, input memory, divider and comparator joined as in the top level,
* with every switch drive held at the level of one phase. Every gate
* switch is open unless a core closes it, so that a cell which takes no
* part in a loop holds, as it does in the converter. With regulator=1 the
* bias block leaves its pass device to the copy in the regulator's break.
.subckt core VDD VSS current=0 regulator=0
+ irefd=0 irefb=1 trk=1
+ n1c=0 n1f=0 n23c=0 n23f=0 p4c=0 p4cd=0 p4fd=0 p4cc=0 p4fc=0 prc=0 prf=0
+ mrc=0 mrci=0 mrfi=0 msc=0 mscc=0 msfc=0
+ n1d=0 n2d=0 n3d=0 p4d=0 prd=0 prcb=0 p4cb=0 mrcb=0 mscb=0 mrin=0
+ n1k=1 n2k=1 n3k=1 p4k=1 prk=1 mrk=1 msk=1 ink=1 dbk=1 az=0 cl=0
+ mro=0 mrp=0 msp=0

* reference and photodiode
Vrsup  rsup   VSS   1.2
Iref   rsup   IREF  {iref}
Dref   IREF   rsup  dbench
Vpdk   pdk    VSS   1.2
Iin    pdk    IN    {current}
Cpd    IN     VSS   2p
Dpd    IN     pdk   dbench

* drive levels
Xirefd iref_d iref_d_n VDD VSS level closed={irefd}
Xirefb iref_b iref_b_n VDD VSS level closed={irefb}
Xtrk   trk    trk_n    VDD VSS level closed={trk}
Xmrc   mr_c   mr_c_n   VDD VSS level closed={mrc}
Xmrci  mr_ci  mr_ci_n  VDD VSS level closed={mrci}
Xmrfi  mr_fi  mr_fi_n  VDD VSS level closed={mrfi}
Xmrin  mr_in  mr_in_n  VDD VSS level closed={mrin}
Xmrcb  mr_cb  mr_cb_n  VDD VSS level closed={mrcb}
Xmrk   mr_k   mr_k_n   VDD VSS level closed={mrk}
Xmro   mr_o   mr_o_n   VDD VSS level closed={mro}
Xmrp   mr_p   mr_p_n   VDD VSS level closed={mrp}
Xmsc   ms_c   ms_c_n   VDD VSS level closed={msc}
Xmscc  ms_cc  ms_cc_n  VDD VSS level closed={mscc}
Xmsfc  ms_fc  ms_fc_n  VDD VSS level closed={msfc}
Xmscb  ms_cb  ms_cb_n  VDD VSS level closed={mscb}
Xmsk   ms_k   ms_k_n   VDD VSS level closed={msk}
Xmsp   ms_p   ms_p_n   VDD VSS level closed={msp}
Xink   in_k   in_k_n   VDD VSS level closed={ink}
Xn1c   n1_c   n1_c_n   VDD VSS level closed={n1c}
Xn1f   n1_f   n1_f_n   VDD VSS level closed={n1f}
Xn23c  n23_c  n23_c_n  VDD VSS level closed={n23c}
Xn23f  n23_f  n23_f_n  VDD VSS level closed={n23f}
Xp4c   p4_c   p4_c_n   VDD VSS level closed={p4c}
Xp4cd  p4_cd  p4_cd_n  VDD VSS level closed={p4cd}
Xp4fd  p4_fd  p4_fd_n  VDD VSS level closed={p4fd}
Xp4cc  p4_cc  p4_cc_n  VDD VSS level closed={p4cc}
Xp4fc  p4_fc  p4_fc_n  VDD VSS level closed={p4fc}
Xprc   pr_c   pr_c_n   VDD VSS level closed={prc}
Xprf   pr_f   pr_f_n   VDD VSS level closed={prf}
Xn1d   n1_d   n1_d_n   VDD VSS level closed={n1d}
Xn2d   n2_d   n2_d_n   VDD VSS level closed={n2d}
Xn3d   n3_d   n3_d_n   VDD VSS level closed={n3d}
Xp4d   p4_d   p4_d_n   VDD VSS level closed={p4d}
Xprd   pr_d   pr_d_n   VDD VSS level closed={prd}
Xprcb  pr_cb  pr_cb_n  VDD VSS level closed={prcb}
Xp4cb  p4_cb  p4_cb_n  VDD VSS level closed={p4cb}
Xn1k   n1_k   n1_k_n   VDD VSS level closed={n1k}
Xn2k   n2_k   n2_k_n   VDD VSS level closed={n2k}
Xn3k   n3_k   n3_k_n   VDD VSS level closed={n3k}
Xp4k   p4_k   p4_k_n   VDD VSS level closed={p4k}
Xprk   pr_k   pr_k_n   VDD VSS level closed={prk}
Xdbk   db_k   db_k_n   VDD VSS level closed={dbk}
Xaz    az     az_n     VDD VSS level closed={az}
Xcl    cl     cl_n     VDD VSS level closed={cl}

* blocks
Xbias IREF DB VDDA VREFP VBN VE iref_d iref_d_n iref_b iref_b_n trk trk_n VDD VSS bias
+ loop_open={regulator}

Xinput IN CB VE VREFP mr_c mr_ci mr_fi mr_fi_n mr_in mr_in_n mr_cb mr_cb_n
+ mr_k mr_k_n mr_o mr_o_n mr_p ms_c ms_cc ms_cc_n ms_fc ms_fc_n ms_cb ms_cb_n ms_k ms_k_n ms_p
+ in_k in_k_n VDDA VDD VSS input_memory

Xdivider DB CB VE VREFP VBN n1_c n1_c_n n1_f n1_f_n n23_c n23_c_n n23_f n23_f_n
+ p4_c p4_c_n p4_cd p4_cd_n p4_fd p4_fd_n p4_cc p4_cc_n p4_fc p4_fc_n
+ pr_c pr_c_n pr_f pr_f_n n1_d n1_d_n n2_d n2_d_n
+ n3_d n3_d_n p4_d p4_d_n pr_d pr_d_n pr_cb pr_cb_n p4_cb p4_cb_n
+ n1_k n1_k_n n2_k n2_k_n n3_k n3_k_n p4_k p4_k_n pr_k pr_k_n db_k db_k_n
+ VDDA VDD VSS divider

Xcomparator CB CMPO VREFP VBN az az_n cl cl_n VDDA VDD VSS comparator

* estimated wire loads, as in the top level
Cwdb     DB     VSS  30f
Cwcb     CB     VSS  40f
Cwin     IN     VSS  20f
Cwiref   IREF   VSS  20f
Cwve     VE     VSS  40f
Cwvrefp  VREFP  VSS  40f
Cwvbn    VBN    VSS  30f
Cwvdda   VDDA   VSS  60f
Cwcmpo   CMPO   VSS  10f

.ends core

* ---------------------------------------------------------------------------
* Sampling phases
* ---------------------------------------------------------------------------

* One core per loop and phase, named after the cell and c or f. The cell
* under test has its own gate switches open; copies of them close the loop
* from the bus side of its bus switch through the break below.
Vdd    vdd    0     {vdd}

* N2 and N3 sample IREF (bit 1, bit-cycle 0). This is their fastest
* loop: bit-cycle 3 adds N1's node to DB, and later bits halve the current.
Xn23c  vdd 0 core irefd=1 irefb=0 trk=0 n2d=1 n3d=1 n2k=0 n3k=0 dbk=0
Xn23f  vdd 0 core irefd=1 irefb=0 trk=0 n2d=1 n3d=1 n2k=0 n3k=0 dbk=0

* P4 samples N3 (bit-cycle 1); its reference and sink-gate switches close
* in the block
Xp4c   vdd 0 core p4c=1 p4d=1 n3d=1 p4k=0 n3k=0 dbk=0
Xp4f   vdd 0 core p4d=1 n3d=1 p4k=0 n3k=0 dbk=0

* N1 samples P4 - N2 (bit-cycle 2)
Xn1c   vdd 0 core n1d=1 p4d=1 n2d=1 n1k=0 p4k=0 n2k=0 dbk=0
Xn1f   vdd 0 core n1d=1 p4d=1 n2d=1 n1k=0 p4k=0 n2k=0 dbk=0

* PR samples N3, comparator in auto-zero (bit-cycle 4)
Xprc   vdd 0 core prd=1 n3d=1 prk=0 n3k=0 dbk=0 az=1 cl=1
Xprf   vdd 0 core prd=1 n3d=1 prk=0 n3k=0 dbk=0 az=1 cl=1

* MR samples the photodiode at full scale and dark (cycles 0 and 1); its
* reference switch closes in the block in the coarse half
Xmrc   vdd 0 core current={iin} mrc=1 mrin=1 mrk=0 ink=0
Xmrf   vdd 0 core current={iin} mrin=1 mrk=0 ink=0
Xmrdc  vdd 0 core current=0 mrc=1 mrin=1 mrk=0 ink=0
Xmrdf  vdd 0 core current=0 mrin=1 mrk=0 ink=0

* P4 samples MR - PR on CB (bit-cycle 7)
Xp4bc  vdd 0 core p4c=1 p4cb=1 mrcb=1 prcb=1 p4k=0 mrk=0 prk=0
Xp4bf  vdd 0 core p4cb=1 mrcb=1 prcb=1 p4k=0 mrk=0 prk=0

* MR's residue pair samples P4 on CB (bit-cycle 8 of the first 1 bit); its
* reference switch closes in the block in the coarse half
Xmrbc  vdd 0 core msc=1 mscb=1 p4cb=1 msk=0 p4k=0
Xmrbf  vdd 0 core mscb=1 p4cb=1 msk=0 p4k=0

* The regulator under the load of bit-cycle 0, with N2 and N3 sampling
* IREF through their own switches and VBN held
Xreg   vdd 0 core regulator=1 irefd=1 irefb=0 trk=0 n23c=1 n2d=1 n3d=1 n2k=0 n3k=0 dbk=0

* Seventeen regulators in one matrix leave Newton's first steps far from
* the operating point, and gmin stepping alone fails on small changes of
* the netlist. Every core therefore starts near its own levels of the
* rail, the regulator's inputs and gain nodes, VE and VREFP. These move by
* up to 0.3 V from slow to fast, so each start is a line in vdd, which
* differs at every corner, through the levels of converged runs.
.param vdda_start  = {0.786 - 1.34*(vdd - 1.2)}
.param vs_start    = {0.357 - 0.56*(vdd - 1.2)}
.param ya_start    = {0.435 - 1.12*(vdd - 1.2)}
.param gp_start    = {0.770 + 2.23*(vdd - 1.2)}
.param ve_start    = {0.355 - 0.55*(vdd - 1.2)}
.param vrefp_start = {0.357 - 0.56*(vdd - 1.2)}
.nodeset v(xn23c.vdda)={vdda_start} v(xn23c.xbias.vs)={vs_start} v(xn23c.xbias.vm)={vs_start} v(xn23c.xbias.ya)={ya_start} v(xn23c.xbias.gp)={gp_start} v(xn23c.ve)={ve_start} v(xn23c.vrefp)={vrefp_start}
.nodeset v(xn23f.vdda)={vdda_start} v(xn23f.xbias.vs)={vs_start} v(xn23f.xbias.vm)={vs_start} v(xn23f.xbias.ya)={ya_start} v(xn23f.xbias.gp)={gp_start} v(xn23f.ve)={ve_start} v(xn23f.vrefp)={vrefp_start}
.nodeset v(xp4c.vdda)={vdda_start} v(xp4c.xbias.vs)={vs_start} v(xp4c.xbias.vm)={vs_start} v(xp4c.xbias.ya)={ya_start} v(xp4c.xbias.gp)={gp_start} v(xp4c.ve)={ve_start} v(xp4c.vrefp)={vrefp_start}
.nodeset v(xp4f.vdda)={vdda_start} v(xp4f.xbias.vs)={vs_start} v(xp4f.xbias.vm)={vs_start} v(xp4f.xbias.ya)={ya_start} v(xp4f.xbias.gp)={gp_start} v(xp4f.ve)={ve_start} v(xp4f.vrefp)={vrefp_start}
.nodeset v(xn1c.vdda)={vdda_start} v(xn1c.xbias.vs)={vs_start} v(xn1c.xbias.vm)={vs_start} v(xn1c.xbias.ya)={ya_start} v(xn1c.xbias.gp)={gp_start} v(xn1c.ve)={ve_start} v(xn1c.vrefp)={vrefp_start}
.nodeset v(xn1f.vdda)={vdda_start} v(xn1f.xbias.vs)={vs_start} v(xn1f.xbias.vm)={vs_start} v(xn1f.xbias.ya)={ya_start} v(xn1f.xbias.gp)={gp_start} v(xn1f.ve)={ve_start} v(xn1f.vrefp)={vrefp_start}
.nodeset v(xprc.vdda)={vdda_start} v(xprc.xbias.vs)={vs_start} v(xprc.xbias.vm)={vs_start} v(xprc.xbias.ya)={ya_start} v(xprc.xbias.gp)={gp_start} v(xprc.ve)={ve_start} v(xprc.vrefp)={vrefp_start}
.nodeset v(xprf.vdda)={vdda_start} v(xprf.xbias.vs)={vs_start} v(xprf.xbias.vm)={vs_start} v(xprf.xbias.ya)={ya_start} v(xprf.xbias.gp)={gp_start} v(xprf.ve)={ve_start} v(xprf.vrefp)={vrefp_start}
.nodeset v(xmrc.vdda)={vdda_start} v(xmrc.xbias.vs)={vs_start} v(xmrc.xbias.vm)={vs_start} v(xmrc.xbias.ya)={ya_start} v(xmrc.xbias.gp)={gp_start} v(xmrc.ve)={ve_start} v(xmrc.vrefp)={vrefp_start}
.nodeset v(xmrf.vdda)={vdda_start} v(xmrf.xbias.vs)={vs_start} v(xmrf.xbias.vm)={vs_start} v(xmrf.xbias.ya)={ya_start} v(xmrf.xbias.gp)={gp_start} v(xmrf.ve)={ve_start} v(xmrf.vrefp)={vrefp_start}
.nodeset v(xmrdc.vdda)={vdda_start} v(xmrdc.xbias.vs)={vs_start} v(xmrdc.xbias.vm)={vs_start} v(xmrdc.xbias.ya)={ya_start} v(xmrdc.xbias.gp)={gp_start} v(xmrdc.ve)={ve_start} v(xmrdc.vrefp)={vrefp_start}
.nodeset v(xmrdf.vdda)={vdda_start} v(xmrdf.xbias.vs)={vs_start} v(xmrdf.xbias.vm)={vs_start} v(xmrdf.xbias.ya)={ya_start} v(xmrdf.xbias.gp)={gp_start} v(xmrdf.ve)={ve_start} v(xmrdf.vrefp)={vrefp_start}
.nodeset v(xp4bc.vdda)={vdda_start} v(xp4bc.xbias.vs)={vs_start} v(xp4bc.xbias.vm)={vs_start} v(xp4bc.xbias.ya)={ya_start} v(xp4bc.xbias.gp)={gp_start} v(xp4bc.ve)={ve_start} v(xp4bc.vrefp)={vrefp_start}
.nodeset v(xp4bf.vdda)={vdda_start} v(xp4bf.xbias.vs)={vs_start} v(xp4bf.xbias.vm)={vs_start} v(xp4bf.xbias.ya)={ya_start} v(xp4bf.xbias.gp)={gp_start} v(xp4bf.ve)={ve_start} v(xp4bf.vrefp)={vrefp_start}
.nodeset v(xmrbc.vdda)={vdda_start} v(xmrbc.xbias.vs)={vs_start} v(xmrbc.xbias.vm)={vs_start} v(xmrbc.xbias.ya)={ya_start} v(xmrbc.xbias.gp)={gp_start} v(xmrbc.ve)={ve_start} v(xmrbc.vrefp)={vrefp_start}
.nodeset v(xmrbf.vdda)={vdda_start} v(xmrbf.xbias.vs)={vs_start} v(xmrbf.xbias.vm)={vs_start} v(xmrbf.xbias.ya)={ya_start} v(xmrbf.xbias.gp)={gp_start} v(xmrbf.ve)={ve_start} v(xmrbf.vrefp)={vrefp_start}
.nodeset v(xreg.vdda)={vdda_start} v(xreg.xbias.vs)={vs_start} v(xreg.xbias.vm)={vs_start} v(xreg.xbias.ya)={ya_start} v(xreg.xbias.gp)={gp_start} v(xreg.ve)={ve_start} v(xreg.vrefp)={vrefp_start}

* The comparator's clamp-phase latch holds either state while az and cl
* are both high, and gmin stepping found no solution between the two. The
* auto-zero cores start it in the line phase, as at the end of bit-cycle 4.
.nodeset v(xprc.xcomparator.half)={vdd} v(xprc.xcomparator.half_n)=0
.nodeset v(xprf.xcomparator.half)={vdd} v(xprf.xcomparator.half_n)=0

* ---------------------------------------------------------------------------
* Held levels
* ---------------------------------------------------------------------------

* A held gate takes its DC level from the core that sampled it, through a
* choke that is open at every analysis frequency, so at AC it is only its
* hold capacitor, as in the converter. A cell that holds nothing of the
* transfer takes its DC levels in its own core: the coarse gate from its
* parked node, the fine gate from VREFP and a P cell's sink gate from VBN.
.subckt ncell_rest node gc gf VREFP
Lc    gc   node   {choke}
Lf    gf   VREFP  {choke}
.ends ncell_rest

.subckt pcell_rest node gc gf gs VREFP VBN
Lc    gc   node   {choke}
Lf    gf   VREFP  {choke}
Ls    gs   VBN    {choke}
.ends pcell_rest

* cells at rest, core by core
XRn1_n23c  xn23c.xdivider.n1 xn23c.xdivider.xn1.gc xn23c.xdivider.xn1.gf xn23c.vrefp ncell_rest
XRp4_n23c  xn23c.xdivider.p4 xn23c.xdivider.p4_gc xn23c.xdivider.p4_gf xn23c.xdivider.xp4.gs xn23c.vrefp xn23c.vbn pcell_rest
XRpr_n23c  xn23c.xdivider.pr xn23c.xdivider.pr_gc xn23c.xdivider.pr_gf xn23c.xdivider.xpr.gs xn23c.vrefp xn23c.vbn pcell_rest
XRmr_n23c  xn23c.xinput.mr   xn23c.xinput.gc      xn23c.xinput.gf      xn23c.vrefp ncell_rest
XRms_n23c  xn23c.xinput.ms   xn23c.xinput.xres.gc xn23c.xinput.xres.gf xn23c.vrefp ncell_rest

XRn1_n23f  xn23f.xdivider.n1 xn23f.xdivider.xn1.gc xn23f.xdivider.xn1.gf xn23f.vrefp ncell_rest
XRp4_n23f  xn23f.xdivider.p4 xn23f.xdivider.p4_gc xn23f.xdivider.p4_gf xn23f.xdivider.xp4.gs xn23f.vrefp xn23f.vbn pcell_rest
XRpr_n23f  xn23f.xdivider.pr xn23f.xdivider.pr_gc xn23f.xdivider.pr_gf xn23f.xdivider.xpr.gs xn23f.vrefp xn23f.vbn pcell_rest
XRmr_n23f  xn23f.xinput.mr   xn23f.xinput.gc      xn23f.xinput.gf      xn23f.vrefp ncell_rest
XRms_n23f  xn23f.xinput.ms   xn23f.xinput.xres.gc xn23f.xinput.xres.gf xn23f.vrefp ncell_rest

XRn1_p4c   xp4c.xdivider.n1  xp4c.xdivider.xn1.gc  xp4c.xdivider.xn1.gf  xp4c.vrefp ncell_rest
XRpr_p4c   xp4c.xdivider.pr  xp4c.xdivider.pr_gc  xp4c.xdivider.pr_gf  xp4c.xdivider.xpr.gs  xp4c.vrefp xp4c.vbn pcell_rest
XRmr_p4c   xp4c.xinput.mr    xp4c.xinput.gc       xp4c.xinput.gf       xp4c.vrefp ncell_rest
XRms_p4c   xp4c.xinput.ms    xp4c.xinput.xres.gc  xp4c.xinput.xres.gf  xp4c.vrefp ncell_rest

XRn1_p4f   xp4f.xdivider.n1  xp4f.xdivider.xn1.gc  xp4f.xdivider.xn1.gf  xp4f.vrefp ncell_rest
XRpr_p4f   xp4f.xdivider.pr  xp4f.xdivider.pr_gc  xp4f.xdivider.pr_gf  xp4f.xdivider.xpr.gs  xp4f.vrefp xp4f.vbn pcell_rest
XRmr_p4f   xp4f.xinput.mr    xp4f.xinput.gc       xp4f.xinput.gf       xp4f.vrefp ncell_rest
XRms_p4f   xp4f.xinput.ms    xp4f.xinput.xres.gc  xp4f.xinput.xres.gf  xp4f.vrefp ncell_rest

XRpr_n1c   xn1c.xdivider.pr  xn1c.xdivider.pr_gc  xn1c.xdivider.pr_gf  xn1c.xdivider.xpr.gs  xn1c.vrefp xn1c.vbn pcell_rest
XRmr_n1c   xn1c.xinput.mr    xn1c.xinput.gc       xn1c.xinput.gf       xn1c.vrefp ncell_rest
XRms_n1c   xn1c.xinput.ms    xn1c.xinput.xres.gc  xn1c.xinput.xres.gf  xn1c.vrefp ncell_rest

XRpr_n1f   xn1f.xdivider.pr  xn1f.xdivider.pr_gc  xn1f.xdivider.pr_gf  xn1f.xdivider.xpr.gs  xn1f.vrefp xn1f.vbn pcell_rest
XRmr_n1f   xn1f.xinput.mr    xn1f.xinput.gc       xn1f.xinput.gf       xn1f.vrefp ncell_rest
XRms_n1f   xn1f.xinput.ms    xn1f.xinput.xres.gc  xn1f.xinput.xres.gf  xn1f.vrefp ncell_rest

XRmr_prc   xprc.xinput.mr    xprc.xinput.gc       xprc.xinput.gf       xprc.vrefp ncell_rest
XRms_prc   xprc.xinput.ms    xprc.xinput.xres.gc  xprc.xinput.xres.gf  xprc.vrefp ncell_rest
XRmr_prf   xprf.xinput.mr    xprf.xinput.gc       xprf.xinput.gf       xprf.vrefp ncell_rest
XRms_prf   xprf.xinput.ms    xprf.xinput.xres.gc  xprf.xinput.xres.gf  xprf.vrefp ncell_rest

XRn1_mrc   xmrc.xdivider.n1  xmrc.xdivider.xn1.gc  xmrc.xdivider.xn1.gf  xmrc.vrefp ncell_rest
XRn2_mrc   xmrc.xdivider.n2  xmrc.xdivider.xn2.gc  xmrc.xdivider.xn2.gf  xmrc.vrefp ncell_rest
XRn3_mrc   xmrc.xdivider.n3  xmrc.xdivider.xn3.gc  xmrc.xdivider.xn3.gf  xmrc.vrefp ncell_rest
XRp4_mrc   xmrc.xdivider.p4  xmrc.xdivider.p4_gc  xmrc.xdivider.p4_gf  xmrc.xdivider.xp4.gs  xmrc.vrefp xmrc.vbn pcell_rest
XRpr_mrc   xmrc.xdivider.pr  xmrc.xdivider.pr_gc  xmrc.xdivider.pr_gf  xmrc.xdivider.xpr.gs  xmrc.vrefp xmrc.vbn pcell_rest
XRms_mrc   xmrc.xinput.ms    xmrc.xinput.xres.gc  xmrc.xinput.xres.gf  xmrc.vrefp ncell_rest

XRn1_mrf   xmrf.xdivider.n1  xmrf.xdivider.xn1.gc  xmrf.xdivider.xn1.gf  xmrf.vrefp ncell_rest
XRn2_mrf   xmrf.xdivider.n2  xmrf.xdivider.xn2.gc  xmrf.xdivider.xn2.gf  xmrf.vrefp ncell_rest
XRn3_mrf   xmrf.xdivider.n3  xmrf.xdivider.xn3.gc  xmrf.xdivider.xn3.gf  xmrf.vrefp ncell_rest
XRp4_mrf   xmrf.xdivider.p4  xmrf.xdivider.p4_gc  xmrf.xdivider.p4_gf  xmrf.xdivider.xp4.gs  xmrf.vrefp xmrf.vbn pcell_rest
XRpr_mrf   xmrf.xdivider.pr  xmrf.xdivider.pr_gc  xmrf.xdivider.pr_gf  xmrf.xdivider.xpr.gs  xmrf.vrefp xmrf.vbn pcell_rest
XRms_mrf   xmrf.xinput.ms    xmrf.xinput.xres.gc  xmrf.xinput.xres.gf  xmrf.vrefp ncell_rest

XRn1_mrdc  xmrdc.xdivider.n1 xmrdc.xdivider.xn1.gc xmrdc.xdivider.xn1.gf xmrdc.vrefp ncell_rest
XRn2_mrdc  xmrdc.xdivider.n2 xmrdc.xdivider.xn2.gc xmrdc.xdivider.xn2.gf xmrdc.vrefp ncell_rest
XRn3_mrdc  xmrdc.xdivider.n3 xmrdc.xdivider.xn3.gc xmrdc.xdivider.xn3.gf xmrdc.vrefp ncell_rest
XRp4_mrdc  xmrdc.xdivider.p4 xmrdc.xdivider.p4_gc xmrdc.xdivider.p4_gf xmrdc.xdivider.xp4.gs xmrdc.vrefp xmrdc.vbn pcell_rest
XRpr_mrdc  xmrdc.xdivider.pr xmrdc.xdivider.pr_gc xmrdc.xdivider.pr_gf xmrdc.xdivider.xpr.gs xmrdc.vrefp xmrdc.vbn pcell_rest
XRms_mrdc  xmrdc.xinput.ms   xmrdc.xinput.xres.gc xmrdc.xinput.xres.gf xmrdc.vrefp ncell_rest

XRn1_mrdf  xmrdf.xdivider.n1 xmrdf.xdivider.xn1.gc xmrdf.xdivider.xn1.gf xmrdf.vrefp ncell_rest
XRn2_mrdf  xmrdf.xdivider.n2 xmrdf.xdivider.xn2.gc xmrdf.xdivider.xn2.gf xmrdf.vrefp ncell_rest
XRn3_mrdf  xmrdf.xdivider.n3 xmrdf.xdivider.xn3.gc xmrdf.xdivider.xn3.gf xmrdf.vrefp ncell_rest
XRp4_mrdf  xmrdf.xdivider.p4 xmrdf.xdivider.p4_gc xmrdf.xdivider.p4_gf xmrdf.xdivider.xp4.gs xmrdf.vrefp xmrdf.vbn pcell_rest
XRpr_mrdf  xmrdf.xdivider.pr xmrdf.xdivider.pr_gc xmrdf.xdivider.pr_gf xmrdf.xdivider.xpr.gs xmrdf.vrefp xmrdf.vbn pcell_rest
XRms_mrdf  xmrdf.xinput.ms   xmrdf.xinput.xres.gc xmrdf.xinput.xres.gf xmrdf.vrefp ncell_rest

XRn1_p4bc  xp4bc.xdivider.n1 xp4bc.xdivider.xn1.gc xp4bc.xdivider.xn1.gf xp4bc.vrefp ncell_rest
XRn2_p4bc  xp4bc.xdivider.n2 xp4bc.xdivider.xn2.gc xp4bc.xdivider.xn2.gf xp4bc.vrefp ncell_rest
XRn3_p4bc  xp4bc.xdivider.n3 xp4bc.xdivider.xn3.gc xp4bc.xdivider.xn3.gf xp4bc.vrefp ncell_rest
XRms_p4bc  xp4bc.xinput.ms   xp4bc.xinput.xres.gc xp4bc.xinput.xres.gf xp4bc.vrefp ncell_rest

XRn1_p4bf  xp4bf.xdivider.n1 xp4bf.xdivider.xn1.gc xp4bf.xdivider.xn1.gf xp4bf.vrefp ncell_rest
XRn2_p4bf  xp4bf.xdivider.n2 xp4bf.xdivider.xn2.gc xp4bf.xdivider.xn2.gf xp4bf.vrefp ncell_rest
XRn3_p4bf  xp4bf.xdivider.n3 xp4bf.xdivider.xn3.gc xp4bf.xdivider.xn3.gf xp4bf.vrefp ncell_rest
XRms_p4bf  xp4bf.xinput.ms   xp4bf.xinput.xres.gc xp4bf.xinput.xres.gf xp4bf.vrefp ncell_rest

XRn1_mrbc  xmrbc.xdivider.n1 xmrbc.xdivider.xn1.gc xmrbc.xdivider.xn1.gf xmrbc.vrefp ncell_rest
XRn2_mrbc  xmrbc.xdivider.n2 xmrbc.xdivider.xn2.gc xmrbc.xdivider.xn2.gf xmrbc.vrefp ncell_rest
XRn3_mrbc  xmrbc.xdivider.n3 xmrbc.xdivider.xn3.gc xmrbc.xdivider.xn3.gf xmrbc.vrefp ncell_rest
XRpr_mrbc  xmrbc.xdivider.pr xmrbc.xdivider.pr_gc xmrbc.xdivider.pr_gf xmrbc.xdivider.xpr.gs xmrbc.vrefp xmrbc.vbn pcell_rest
XRmr_mrbc  xmrbc.xinput.mr   xmrbc.xinput.gc      xmrbc.xinput.gf      xmrbc.vrefp ncell_rest

XRn1_mrbf  xmrbf.xdivider.n1 xmrbf.xdivider.xn1.gc xmrbf.xdivider.xn1.gf xmrbf.vrefp ncell_rest
XRn2_mrbf  xmrbf.xdivider.n2 xmrbf.xdivider.xn2.gc xmrbf.xdivider.xn2.gf xmrbf.vrefp ncell_rest
XRn3_mrbf  xmrbf.xdivider.n3 xmrbf.xdivider.xn3.gc xmrbf.xdivider.xn3.gf xmrbf.vrefp ncell_rest
XRpr_mrbf  xmrbf.xdivider.pr xmrbf.xdivider.pr_gc xmrbf.xdivider.pr_gf xmrbf.xdivider.xpr.gs xmrbf.vrefp xmrbf.vbn pcell_rest
XRmr_mrbf  xmrbf.xinput.mr   xmrbf.xinput.gc      xmrbf.xinput.gf      xmrbf.vrefp ncell_rest

XRn1_reg   xreg.xdivider.n1  xreg.xdivider.xn1.gc  xreg.xdivider.xn1.gf  xreg.vrefp ncell_rest
XRp4_reg   xreg.xdivider.p4  xreg.xdivider.p4_gc  xreg.xdivider.p4_gf  xreg.xdivider.xp4.gs  xreg.vrefp xreg.vbn pcell_rest
XRpr_reg   xreg.xdivider.pr  xreg.xdivider.pr_gc  xreg.xdivider.pr_gf  xreg.xdivider.xpr.gs  xreg.vrefp xreg.vbn pcell_rest
XRmr_reg   xreg.xinput.mr    xreg.xinput.gc       xreg.xinput.gf       xreg.vrefp ncell_rest
XRms_reg   xreg.xinput.ms    xreg.xinput.xres.gc  xreg.xinput.xres.gf  xreg.vrefp ncell_rest

* VBN held while IREF is on the divider
Lvbn_n23c   xp4c.vbn                 xn23c.vbn                {choke}
Lvbn_n23f   xp4c.vbn                 xn23f.vbn                {choke}
Lvbn_reg    xp4c.vbn                 xreg.vbn                 {choke}

* coarse memories into their fine phase
Lgc2_n23f   xn23c.xdivider.xn2.gc    xn23f.xdivider.xn2.gc    {choke}
Lgc3_n23f   xn23c.xdivider.xn3.gc    xn23f.xdivider.xn3.gc    {choke}
Lgc4_p4f    xp4c.xdivider.p4_gc      xp4f.xdivider.p4_gc      {choke}
Lgs4_p4f    xp4c.xdivider.xp4.gs     xp4f.xdivider.xp4.gs     {choke}
Lgc1_n1f    xn1c.xdivider.xn1.gc     xn1f.xdivider.xn1.gc     {choke}
Lgcr_prf    xprc.xdivider.pr_gc      xprf.xdivider.pr_gc      {choke}
Lgsr_prf    xprc.xdivider.xpr.gs     xprf.xdivider.xpr.gs     {choke}
Lgcm_mrf    xmrc.xinput.gc           xmrf.xinput.gc           {choke}
Lgcm_mrdf   xmrdc.xinput.gc          xmrdf.xinput.gc          {choke}
Lgc4_p4bf   xp4bc.xdivider.p4_gc     xp4bf.xdivider.p4_gc     {choke}
Lgs4_p4bf   xp4bc.xdivider.xp4.gs    xp4bf.xdivider.xp4.gs    {choke}
Lgcm_mrbf   xmrbc.xinput.xres.gc     xmrbf.xinput.xres.gc     {choke}

* N2 and N3 hold their halves of IREF
.subckt n23_hold gc2 gf2 gc3 gf3 gc2_h gf2_h gc3_h gf3_h
Lgc2  gc2  gc2_h  {choke}
Lgf2  gf2  gf2_h  {choke}
Lgc3  gc3  gc3_h  {choke}
Lgf3  gf3  gf3_h  {choke}
.ends n23_hold

Xh23_p4c  xn23c.xdivider.xn2.gc xn23f.xdivider.xn2.gf xn23c.xdivider.xn3.gc xn23f.xdivider.xn3.gf
+ xp4c.xdivider.xn2.gc xp4c.xdivider.xn2.gf xp4c.xdivider.xn3.gc xp4c.xdivider.xn3.gf n23_hold
Xh23_p4f  xn23c.xdivider.xn2.gc xn23f.xdivider.xn2.gf xn23c.xdivider.xn3.gc xn23f.xdivider.xn3.gf
+ xp4f.xdivider.xn2.gc xp4f.xdivider.xn2.gf xp4f.xdivider.xn3.gc xp4f.xdivider.xn3.gf n23_hold
Xh23_n1c  xn23c.xdivider.xn2.gc xn23f.xdivider.xn2.gf xn23c.xdivider.xn3.gc xn23f.xdivider.xn3.gf
+ xn1c.xdivider.xn2.gc xn1c.xdivider.xn2.gf xn1c.xdivider.xn3.gc xn1c.xdivider.xn3.gf n23_hold
Xh23_n1f  xn23c.xdivider.xn2.gc xn23f.xdivider.xn2.gf xn23c.xdivider.xn3.gc xn23f.xdivider.xn3.gf
+ xn1f.xdivider.xn2.gc xn1f.xdivider.xn2.gf xn1f.xdivider.xn3.gc xn1f.xdivider.xn3.gf n23_hold
Xh23_prc  xn23c.xdivider.xn2.gc xn23f.xdivider.xn2.gf xn23c.xdivider.xn3.gc xn23f.xdivider.xn3.gf
+ xprc.xdivider.xn2.gc xprc.xdivider.xn2.gf xprc.xdivider.xn3.gc xprc.xdivider.xn3.gf n23_hold
Xh23_prf  xn23c.xdivider.xn2.gc xn23f.xdivider.xn2.gf xn23c.xdivider.xn3.gc xn23f.xdivider.xn3.gf
+ xprf.xdivider.xn2.gc xprf.xdivider.xn2.gf xprf.xdivider.xn3.gc xprf.xdivider.xn3.gf n23_hold

* P4 holds I3
.subckt p4_hold gc gs gf gc_h gs_h gf_h
Lgc   gc   gc_h   {choke}
Lgs   gs   gs_h   {choke}
Lgf   gf   gf_h   {choke}
.ends p4_hold

Xh4_n1c   xp4c.xdivider.p4_gc xp4c.xdivider.xp4.gs xp4f.xdivider.p4_gf
+ xn1c.xdivider.p4_gc xn1c.xdivider.xp4.gs xn1c.xdivider.p4_gf p4_hold
Xh4_n1f   xp4c.xdivider.p4_gc xp4c.xdivider.xp4.gs xp4f.xdivider.p4_gf
+ xn1f.xdivider.p4_gc xn1f.xdivider.xp4.gs xn1f.xdivider.p4_gf p4_hold
Xh4_prc   xp4c.xdivider.p4_gc xp4c.xdivider.xp4.gs xp4f.xdivider.p4_gf
+ xprc.xdivider.p4_gc xprc.xdivider.xp4.gs xprc.xdivider.p4_gf p4_hold
Xh4_prf   xp4c.xdivider.p4_gc xp4c.xdivider.xp4.gs xp4f.xdivider.p4_gf
+ xprf.xdivider.p4_gc xprf.xdivider.xp4.gs xprf.xdivider.p4_gf p4_hold

* N1 holds I3 - I2
Lgc1_prc    xn1c.xdivider.xn1.gc     xprc.xdivider.xn1.gc     {choke}
Lgf1_prc    xn1f.xdivider.xn1.gf     xprc.xdivider.xn1.gf     {choke}
Lgc1_prf    xn1c.xdivider.xn1.gc     xprf.xdivider.xn1.gc     {choke}
Lgf1_prf    xn1f.xdivider.xn1.gf     xprf.xdivider.xn1.gf     {choke}

* MR holds the full-scale input, PR the half
Lgcm_p4bc   xmrc.xinput.gc           xp4bc.xinput.gc          {choke}
Lgfm_p4bc   xmrf.xinput.gf           xp4bc.xinput.gf          {choke}
Lgcm_p4bf   xmrc.xinput.gc           xp4bf.xinput.gc          {choke}
Lgfm_p4bf   xmrf.xinput.gf           xp4bf.xinput.gf          {choke}
Xhr_p4bc    xprc.xdivider.pr_gc xprc.xdivider.xpr.gs xprf.xdivider.pr_gf
+ xp4bc.xdivider.pr_gc xp4bc.xdivider.xpr.gs xp4bc.xdivider.pr_gf p4_hold
Xhr_p4bf    xprc.xdivider.pr_gc xprc.xdivider.xpr.gs xprf.xdivider.pr_gf
+ xp4bf.xdivider.pr_gc xp4bf.xdivider.xpr.gs xp4bf.xdivider.pr_gf p4_hold

* P4 holds MR - PR
Xh4_mrbc    xp4bc.xdivider.p4_gc xp4bc.xdivider.xp4.gs xp4bf.xdivider.p4_gf
+ xmrbc.xdivider.p4_gc xmrbc.xdivider.xp4.gs xmrbc.xdivider.p4_gf p4_hold
Xh4_mrbf    xp4bc.xdivider.p4_gc xp4bc.xdivider.xp4.gs xp4bf.xdivider.p4_gf
+ xmrbf.xdivider.p4_gc xmrbf.xdivider.xp4.gs xmrbf.xdivider.p4_gf p4_hold

* CB and the comparator's coupled nodes hold the auto-zero levels
.subckt comparator_hold cb mi ri rb cb_h mi_h ri_h rb_h
Lcb   cb   cb_h  {choke}
Lmi   mi   mi_h  {choke}
Lri   ri   ri_h  {choke}
Lrb   rb   rb_h  {choke}
.ends comparator_hold

.subckt comparator_inner_hold mi ri rb mi_h ri_h rb_h
Lmi   mi   mi_h  {choke}
Lri   ri   ri_h  {choke}
Lrb   rb   rb_h  {choke}
.ends comparator_inner_hold

Xhn23c  xprc.cb xprc.xcomparator.mi xprc.xcomparator.ri xprc.xcomparator.rb
+ xn23c.cb xn23c.xcomparator.mi xn23c.xcomparator.ri xn23c.xcomparator.rb comparator_hold
Xhn23f  xprc.cb xprc.xcomparator.mi xprc.xcomparator.ri xprc.xcomparator.rb
+ xn23f.cb xn23f.xcomparator.mi xn23f.xcomparator.ri xn23f.xcomparator.rb comparator_hold
Xhp4c   xprc.cb xprc.xcomparator.mi xprc.xcomparator.ri xprc.xcomparator.rb
+ xp4c.cb xp4c.xcomparator.mi xp4c.xcomparator.ri xp4c.xcomparator.rb comparator_hold
Xhp4f   xprc.cb xprc.xcomparator.mi xprc.xcomparator.ri xprc.xcomparator.rb
+ xp4f.cb xp4f.xcomparator.mi xp4f.xcomparator.ri xp4f.xcomparator.rb comparator_hold
Xhn1c   xprc.cb xprc.xcomparator.mi xprc.xcomparator.ri xprc.xcomparator.rb
+ xn1c.cb xn1c.xcomparator.mi xn1c.xcomparator.ri xn1c.xcomparator.rb comparator_hold
Xhn1f   xprc.cb xprc.xcomparator.mi xprc.xcomparator.ri xprc.xcomparator.rb
+ xn1f.cb xn1f.xcomparator.mi xn1f.xcomparator.ri xn1f.xcomparator.rb comparator_hold
Xhmrc   xprc.cb xprc.xcomparator.mi xprc.xcomparator.ri xprc.xcomparator.rb
+ xmrc.cb xmrc.xcomparator.mi xmrc.xcomparator.ri xmrc.xcomparator.rb comparator_hold
Xhmrf   xprc.cb xprc.xcomparator.mi xprc.xcomparator.ri xprc.xcomparator.rb
+ xmrf.cb xmrf.xcomparator.mi xmrf.xcomparator.ri xmrf.xcomparator.rb comparator_hold
Xhmrdc  xprc.cb xprc.xcomparator.mi xprc.xcomparator.ri xprc.xcomparator.rb
+ xmrdc.cb xmrdc.xcomparator.mi xmrdc.xcomparator.ri xmrdc.xcomparator.rb comparator_hold
Xhmrdf  xprc.cb xprc.xcomparator.mi xprc.xcomparator.ri xprc.xcomparator.rb
+ xmrdf.cb xmrdf.xcomparator.mi xmrdf.xcomparator.ri xmrdf.xcomparator.rb comparator_hold
Xhreg   xprc.cb xprc.xcomparator.mi xprc.xcomparator.ri xprc.xcomparator.rb
+ xreg.cb xreg.xcomparator.mi xreg.xcomparator.ri xreg.xcomparator.rb comparator_hold
Xhp4bc  xprc.xcomparator.mi xprc.xcomparator.ri xprc.xcomparator.rb
+ xp4bc.xcomparator.mi xp4bc.xcomparator.ri xp4bc.xcomparator.rb comparator_inner_hold
Xhp4bf  xprc.xcomparator.mi xprc.xcomparator.ri xprc.xcomparator.rb
+ xp4bf.xcomparator.mi xp4bf.xcomparator.ri xp4bf.xcomparator.rb comparator_inner_hold
Xhmrbc  xprc.xcomparator.mi xprc.xcomparator.ri xprc.xcomparator.rb
+ xmrbc.xcomparator.mi xmrbc.xcomparator.ri xmrbc.xcomparator.rb comparator_inner_hold
Xhmrbf  xprc.xcomparator.mi xprc.xcomparator.ri xprc.xcomparator.rb
+ xmrbf.xcomparator.mi xmrbf.xcomparator.ri xmrbf.xcomparator.rb comparator_inner_hold

* ---------------------------------------------------------------------------
* Loop breaks
* ---------------------------------------------------------------------------

* The blocks bring out no node between a gate switch and its gate, so the
* cell's own switches stay open and copies of the same subcircuit and size
* close the loop outside the block, from the bus node that the block's
* switch senses. The copies add a few fF of junction beside the open
* originals, against hold capacitors of 1.5 to 3 pF. A copy whose size no
* longer matches the block's switch fails its loop. Each break injects a
* series voltage and a shunt current at the gate, one at a time, so that
* the loading of both sides stays in the loop gain.
.subckt divider_break bus gate VDD VSS width=4u
XSg    bus      back     VDD  VSS  VSS  divider_gate_switch w={width}
Vinj   forward  back     dc 0 ac 1
Vgate  forward  gate     0
Iinj   VSS      forward  dc 0 ac 0
.ends divider_break

.subckt input_memory_break bus gate VDD VSS width=4u fingers=1
XSg    bus      back     VDD  VSS  input_memory_gate_switch w={width} ng={fingers}
Vinj   forward  back     dc 0 ac 1
Vgate  forward  gate     0
Iinj   VSS      forward  dc 0 ac 0
.ends input_memory_break

.subckt input_memory_tbreak bus gate VE VDD VSS width=4u fingers=1
XSg    back     bus      VE   VDD  VSS  VSS  input_memory_tswitch w={width} ng={fingers}
Vinj   forward  back     dc 0 ac 1
Vgate  forward  gate     0
Iinj   VSS      forward  dc 0 ac 0
.ends input_memory_tbreak

* The regulator's break sits at the pass gate. The block's pass device is
* one narrow finger with regulator=1, and the copy here carries the load.
.subckt regulator_break drive VDDA VDD VSS width=384u fingers=64
Vdrive drive    back     0
Vinj   forward  back     dc 0 ac 1
Vgate  forward  gate     0
Iinj   VSS      forward  dc 0 ac 0
XMp    VDDA     gate     VDD  VDD  sg13_lv_pmos w={width} l=0.13u ng={fingers}
.ends regulator_break

* N2 and N3, both gates driven alike, on DB
Xbn23_c     xn23c.db  xn23c.xdivider.xn2.gc  vdd 0 divider_break width=4u     $ copy of the coarse gate switch
Xbn23_c_n3  xn23c.db  xn23c.xdivider.xn3.gc  vdd 0 divider_break width=4u     $ copy of the coarse gate switch
XRn23_c     xn23c.vrefp xn23c.xdivider.xn2.gf vdd 0 vdd 0 divider_switch wn=16u wp=16u ng=4  $ copy of the reference switch
XRn23_c_n3  xn23c.vrefp xn23c.xdivider.xn3.gf vdd 0 vdd 0 divider_switch wn=16u wp=16u ng=4  $ copy of the reference switch
Xbn23_f     xn23f.db  xn23f.xdivider.xn2.gf  vdd 0 divider_break width=4u     $ copy of the fine gate switch
Xbn23_f_n3  xn23f.db  xn23f.xdivider.xn3.gf  vdd 0 divider_break width=4u     $ copy of the fine gate switch

* N1 on DB
Xbn1_c      xn1c.db   xn1c.xdivider.xn1.gc   vdd 0 divider_break width=4u     $ copy of the coarse gate switch
XRn1_c      xn1c.vrefp xn1c.xdivider.xn1.gf  vdd 0 vdd 0 divider_switch wn=16u wp=16u ng=4  $ copy of the reference switch
Xbn1_f      xn1f.db   xn1f.xdivider.xn1.gf   vdd 0 divider_break width=4u     $ copy of the fine gate switch

* P4 on DB and on CB
Xbp4_c      xp4c.db   xp4c.xdivider.p4_gc    vdd 0 divider_break width=4u     $ copy of the DB coarse gate switch
Xbp4_f      xp4f.db   xp4f.xdivider.p4_gf    vdd 0 divider_break width=4u     $ copy of the DB fine gate switch
Xbp4_cb_c   xp4bc.cb  xp4bc.xdivider.p4_gc   vdd 0 divider_break width=4u     $ copy of the CB coarse gate switch
Xbp4_cb_f   xp4bf.cb  xp4bf.xdivider.p4_gf   vdd 0 divider_break width=4u     $ copy of the CB fine gate switch

* PR on DB
Xbpr_c      xprc.db   xprc.xdivider.pr_gc    vdd 0 divider_break width=4u     $ copy of the coarse gate switch
XRpr_c      xprc.vrefp xprc.xdivider.pr_gf   vdd 0 vdd 0 divider_switch wn=16u wp=16u ng=4  $ copy of the reference switch
XSpr_c      xprc.vbn  xprc.xdivider.xpr.gs   vdd 0 0 divider_gate_switch w=1u          $ copy of the sink gate switch
Xbpr_f      xprf.db   xprf.xdivider.pr_gf    vdd 0 divider_break width=4u     $ copy of the fine gate switch

* MR's photodiode pair on IN and residue pair on CB
Xbmr_c      xmrc.in   xmrc.xinput.gc   vdd 0 input_memory_break width=8u fingers=2         $ copy of the IN coarse gate switch
Xbmr_f      xmrf.in   xmrf.xinput.gf   vdd 0 input_memory_break width=6u                   $ copy of the IN fine gate switch
Xbmr_dark_c xmrdc.in  xmrdc.xinput.gc  vdd 0 input_memory_break width=8u fingers=2         $ copy of the IN coarse gate switch
Xbmr_dark_f xmrdf.in  xmrdf.xinput.gf  vdd 0 input_memory_break width=6u                   $ copy of the IN fine gate switch
Xbmr_cb_c   xmrbc.cb  xmrbc.xinput.xres.gc  xmrbc.ve vdd 0 input_memory_tbreak width=4u  $ copy of the coarse T-switch
Xbmr_cb_f   xmrbf.cb  xmrbf.xinput.xres.gf  xmrbf.ve vdd 0 input_memory_tbreak width=4u  $ copy of the fine T-switch

* VDDA regulator at the pass gate
Xbvdda      xreg.xbias.gp  xreg.vdda  vdd 0 regulator_break                   $ copy of the pass device
