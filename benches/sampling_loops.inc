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
* to gmin stepping, which takes half a minute per solve. A 1e14 Ohm shunt
* on every node settles it at once and is far below any loop's conductance.
.option rshunt=1e14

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
* with every switch drive held at the level of one phase. Cells that take
* no part in a loop sample zero with their node parked on VE, so that
* every gate has a DC level.
.subckt core VDD VSS current=0
+ irefd=0 irefb=1 trk=1
+ n1c=1 n1f=0 n23c=1 n23f=0 p4c=1 p4f=0 prc=1 prf=0 mrc=1 mrf=0
+ n1d=0 n2d=0 n3d=0 p4d=0 prd=0 prcb=0 p4cb=0 mrcb=0 mrin=0
+ n1k=1 n2k=1 n3k=1 p4k=1 prk=1 mrk=1 ink=1 dbk=1 az=0 cl=0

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
Xmrf   mr_f   mr_f_n   VDD VSS level closed={mrf}
Xmrin  mr_in  mr_in_n  VDD VSS level closed={mrin}
Xmrcb  mr_cb  mr_cb_n  VDD VSS level closed={mrcb}
Xmrk   mr_k   mr_k_n   VDD VSS level closed={mrk}
Xink   in_k   in_k_n   VDD VSS level closed={ink}
Xn1c   n1_c   n1_c_n   VDD VSS level closed={n1c}
Xn1f   n1_f   n1_f_n   VDD VSS level closed={n1f}
Xn23c  n23_c  n23_c_n  VDD VSS level closed={n23c}
Xn23f  n23_f  n23_f_n  VDD VSS level closed={n23f}
Xp4c   p4_c   p4_c_n   VDD VSS level closed={p4c}
Xp4f   p4_f   p4_f_n   VDD VSS level closed={p4f}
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
Xbias IREF DB VREFP VBN VE iref_d iref_d_n iref_b iref_b_n trk trk_n VDD VSS bias

Xinput IN CB VE VREFP mr_c mr_c_n mr_f mr_f_n mr_in mr_in_n mr_cb mr_cb_n
+ mr_k mr_k_n in_k in_k_n VDD VSS input_memory

Xdivider DB CB VE VREFP VBN n1_c n1_c_n n1_f n1_f_n n23_c n23_c_n n23_f n23_f_n
+ p4_c p4_c_n p4_f p4_f_n pr_c pr_c_n pr_f pr_f_n n1_d n1_d_n n2_d n2_d_n
+ n3_d n3_d_n p4_d p4_d_n pr_d pr_d_n pr_cb pr_cb_n p4_cb p4_cb_n
+ n1_k n1_k_n n2_k n2_k_n n3_k n3_k_n p4_k p4_k_n pr_k pr_k_n db_k db_k_n
+ VDD VSS divider

Xcomparator CB CMPO VREFP VBN az az_n cl cl_n VDD VSS comparator

* estimated wire loads, as in the top level
Cwdb     DB     VSS  30f
Cwcb     CB     VSS  40f
Cwin     IN     VSS  20f
Cwiref   IREF   VSS  20f
Cwve     VE     VSS  40f
Cwvrefp  VREFP  VSS  40f
Cwvbn    VBN    VSS  30f
Cwcmpo   CMPO   VSS  10f

.ends core

* ---------------------------------------------------------------------------
* Sampling phases
* ---------------------------------------------------------------------------

* One core per loop and phase, named after the cell and c or f. The cell
* under test has its own gate switches open; copies of them close the loop
* through the break below.
Vdd    vdd    0     {vdd}

* N2 and N3 sample IREF (bit 1, bit-cycle 0). This is their fastest
* loop: bit-cycle 3 adds N1's node to DB, and later bits halve the current.
Xn23c  vdd 0 core irefd=1 irefb=0 trk=0 n23c=0 n2d=1 n3d=1 n2k=0 n3k=0 dbk=0
Xn23f  vdd 0 core irefd=1 irefb=0 trk=0 n23c=0 n2d=1 n3d=1 n2k=0 n3k=0 dbk=0

* P4 samples N3 (bit-cycle 1)
Xp4c   vdd 0 core n23c=0 p4c=0 p4d=1 n3d=1 p4k=0 n3k=0 dbk=0
Xp4f   vdd 0 core n23c=0 p4c=0 p4d=1 n3d=1 p4k=0 n3k=0 dbk=0

* N1 samples P4 - N2 (bit-cycle 2)
Xn1c   vdd 0 core n23c=0 p4c=0 n1c=0 n1d=1 p4d=1 n2d=1 n1k=0 p4k=0 n2k=0 dbk=0
Xn1f   vdd 0 core n23c=0 p4c=0 n1c=0 n1d=1 p4d=1 n2d=1 n1k=0 p4k=0 n2k=0 dbk=0

* PR samples N3, comparator in auto-zero (bit-cycle 4)
Xprc   vdd 0 core n23c=0 p4c=0 n1c=0 prc=0 prd=1 n3d=1 prk=0 n3k=0 dbk=0 az=1 cl=1
Xprf   vdd 0 core n23c=0 p4c=0 n1c=0 prc=0 prd=1 n3d=1 prk=0 n3k=0 dbk=0 az=1 cl=1

* MR samples the photodiode at full scale and dark (cycles 0 and 1)
Xmrc   vdd 0 core current={iin} mrc=0 mrin=1 mrk=0 ink=0
Xmrf   vdd 0 core current={iin} mrc=0 mrin=1 mrk=0 ink=0
Xmrdc  vdd 0 core current=0 mrc=0 mrin=1 mrk=0 ink=0
Xmrdf  vdd 0 core current=0 mrc=0 mrin=1 mrk=0 ink=0

* P4 samples MR - PR on CB (bit-cycle 7)
Xp4bc  vdd 0 core prc=0 mrc=0 p4c=0 p4cb=1 mrcb=1 prcb=1 p4k=0 mrk=0 prk=0
Xp4bf  vdd 0 core prc=0 mrc=0 p4c=0 p4cb=1 mrcb=1 prcb=1 p4k=0 mrk=0 prk=0

* MR samples P4 on CB (bit-cycle 8)
Xmrbc  vdd 0 core p4c=0 mrc=0 mrcb=1 p4cb=1 mrk=0 p4k=0
Xmrbf  vdd 0 core p4c=0 mrc=0 mrcb=1 p4cb=1 mrk=0 p4k=0

* ---------------------------------------------------------------------------
* Held levels
* ---------------------------------------------------------------------------

* A held gate takes its DC level from the core that sampled it, through a
* choke that is open at every analysis frequency, so at AC it is only its
* hold capacitor, as in the converter.

* VBN held while IREF is on the divider
Lvbn_n23c   xp4c.vbn                 xn23c.vbn                {choke}
Lvbn_n23f   xp4c.vbn                 xn23f.vbn                {choke}

* coarse memories into their fine phase
Lgc2_n23f   xn23c.xdivider.xn2.gc    xn23f.xdivider.xn2.gc    {choke}
Lgc3_n23f   xn23c.xdivider.xn3.gc    xn23f.xdivider.xn3.gc    {choke}
Lgc4_p4f    xp4c.xdivider.xp4.gc     xp4f.xdivider.xp4.gc     {choke}
Lgs4_p4f    xp4c.xdivider.xp4.gs     xp4f.xdivider.xp4.gs     {choke}
Lgc1_n1f    xn1c.xdivider.xn1.gc     xn1f.xdivider.xn1.gc     {choke}
Lgcr_prf    xprc.xdivider.xpr.gc     xprf.xdivider.xpr.gc     {choke}
Lgsr_prf    xprc.xdivider.xpr.gs     xprf.xdivider.xpr.gs     {choke}
Lgcm_mrf    xmrc.xinput.gc           xmrf.xinput.gc           {choke}
Lgcm_mrdf   xmrdc.xinput.gc          xmrdf.xinput.gc          {choke}
Lgc4_p4bf   xp4bc.xdivider.xp4.gc    xp4bf.xdivider.xp4.gc    {choke}
Lgs4_p4bf   xp4bc.xdivider.xp4.gs    xp4bf.xdivider.xp4.gs    {choke}
Lgcm_mrbf   xmrbc.xinput.gc          xmrbf.xinput.gc          {choke}

* N2 and N3 hold their halves of IREF
Lgc2_p4c    xn23c.xdivider.xn2.gc    xp4c.xdivider.xn2.gc     {choke}
Lgf2_p4c    xn23f.xdivider.xn2.gf    xp4c.xdivider.xn2.gf     {choke}
Lgc3_p4c    xn23c.xdivider.xn3.gc    xp4c.xdivider.xn3.gc     {choke}
Lgf3_p4c    xn23f.xdivider.xn3.gf    xp4c.xdivider.xn3.gf     {choke}
Lgc2_p4f    xn23c.xdivider.xn2.gc    xp4f.xdivider.xn2.gc     {choke}
Lgf2_p4f    xn23f.xdivider.xn2.gf    xp4f.xdivider.xn2.gf     {choke}
Lgc3_p4f    xn23c.xdivider.xn3.gc    xp4f.xdivider.xn3.gc     {choke}
Lgf3_p4f    xn23f.xdivider.xn3.gf    xp4f.xdivider.xn3.gf     {choke}
Lgc2_n1c    xn23c.xdivider.xn2.gc    xn1c.xdivider.xn2.gc     {choke}
Lgf2_n1c    xn23f.xdivider.xn2.gf    xn1c.xdivider.xn2.gf     {choke}
Lgc3_n1c    xn23c.xdivider.xn3.gc    xn1c.xdivider.xn3.gc     {choke}
Lgf3_n1c    xn23f.xdivider.xn3.gf    xn1c.xdivider.xn3.gf     {choke}
Lgc2_n1f    xn23c.xdivider.xn2.gc    xn1f.xdivider.xn2.gc     {choke}
Lgf2_n1f    xn23f.xdivider.xn2.gf    xn1f.xdivider.xn2.gf     {choke}
Lgc3_n1f    xn23c.xdivider.xn3.gc    xn1f.xdivider.xn3.gc     {choke}
Lgf3_n1f    xn23f.xdivider.xn3.gf    xn1f.xdivider.xn3.gf     {choke}
Lgc2_prc    xn23c.xdivider.xn2.gc    xprc.xdivider.xn2.gc     {choke}
Lgf2_prc    xn23f.xdivider.xn2.gf    xprc.xdivider.xn2.gf     {choke}
Lgc3_prc    xn23c.xdivider.xn3.gc    xprc.xdivider.xn3.gc     {choke}
Lgf3_prc    xn23f.xdivider.xn3.gf    xprc.xdivider.xn3.gf     {choke}
Lgc2_prf    xn23c.xdivider.xn2.gc    xprf.xdivider.xn2.gc     {choke}
Lgf2_prf    xn23f.xdivider.xn2.gf    xprf.xdivider.xn2.gf     {choke}
Lgc3_prf    xn23c.xdivider.xn3.gc    xprf.xdivider.xn3.gc     {choke}
Lgf3_prf    xn23f.xdivider.xn3.gf    xprf.xdivider.xn3.gf     {choke}

* P4 holds I3
Lgc4_n1c    xp4c.xdivider.xp4.gc     xn1c.xdivider.xp4.gc     {choke}
Lgs4_n1c    xp4c.xdivider.xp4.gs     xn1c.xdivider.xp4.gs     {choke}
Lgf4_n1c    xp4f.xdivider.xp4.gf     xn1c.xdivider.xp4.gf     {choke}
Lgc4_n1f    xp4c.xdivider.xp4.gc     xn1f.xdivider.xp4.gc     {choke}
Lgs4_n1f    xp4c.xdivider.xp4.gs     xn1f.xdivider.xp4.gs     {choke}
Lgf4_n1f    xp4f.xdivider.xp4.gf     xn1f.xdivider.xp4.gf     {choke}
Lgc4_prc    xp4c.xdivider.xp4.gc     xprc.xdivider.xp4.gc     {choke}
Lgs4_prc    xp4c.xdivider.xp4.gs     xprc.xdivider.xp4.gs     {choke}
Lgf4_prc    xp4f.xdivider.xp4.gf     xprc.xdivider.xp4.gf     {choke}
Lgc4_prf    xp4c.xdivider.xp4.gc     xprf.xdivider.xp4.gc     {choke}
Lgs4_prf    xp4c.xdivider.xp4.gs     xprf.xdivider.xp4.gs     {choke}
Lgf4_prf    xp4f.xdivider.xp4.gf     xprf.xdivider.xp4.gf     {choke}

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
Lgcr_p4bc   xprc.xdivider.xpr.gc     xp4bc.xdivider.xpr.gc    {choke}
Lgsr_p4bc   xprc.xdivider.xpr.gs     xp4bc.xdivider.xpr.gs    {choke}
Lgfr_p4bc   xprf.xdivider.xpr.gf     xp4bc.xdivider.xpr.gf    {choke}
Lgcr_p4bf   xprc.xdivider.xpr.gc     xp4bf.xdivider.xpr.gc    {choke}
Lgsr_p4bf   xprc.xdivider.xpr.gs     xp4bf.xdivider.xpr.gs    {choke}
Lgfr_p4bf   xprf.xdivider.xpr.gf     xp4bf.xdivider.xpr.gf    {choke}

* P4 holds MR - PR
Lgc4_mrbc   xp4bc.xdivider.xp4.gc    xmrbc.xdivider.xp4.gc    {choke}
Lgs4_mrbc   xp4bc.xdivider.xp4.gs    xmrbc.xdivider.xp4.gs    {choke}
Lgf4_mrbc   xp4bf.xdivider.xp4.gf    xmrbc.xdivider.xp4.gf    {choke}
Lgc4_mrbf   xp4bc.xdivider.xp4.gc    xmrbf.xdivider.xp4.gc    {choke}
Lgs4_mrbf   xp4bc.xdivider.xp4.gs    xmrbf.xdivider.xp4.gs    {choke}
Lgf4_mrbf   xp4bf.xdivider.xp4.gf    xmrbf.xdivider.xp4.gf    {choke}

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
* close the loop outside the block. The copies add a few fF of junction
* beside the open originals, against hold capacitors of 0.5 to 1 pF. A copy
* whose size no longer matches the block's switch fails its loop.
* Each break injects a series voltage and a shunt current at the gate, one
* at a time, so that the loading of both sides stays in the loop gain.
.subckt divider_break drain gate VDD VSS width=4u fingers=1
XSg    drain    back     VDD  VSS  VDD  VSS  divider_switch wn={width} wp={width} ng={fingers}
Vinj   forward  back     dc 0 ac 1
Vgate  forward  gate     0
Iinj   VSS      forward  dc 0 ac 0
.ends divider_break

.subckt input_memory_break drain gate VDD VSS width=4u
XSg    drain    back     VDD  VSS  VDD  VSS  input_memory_switch wn={width} wp={width}
Vinj   forward  back     dc 0 ac 1
Vgate  forward  gate     0
Iinj   VSS      forward  dc 0 ac 0
.ends input_memory_break

* N2 and N3, both gates driven alike
Xbn23_c     xn23c.xdivider.n2   xn23c.xdivider.xn2.gc    vdd 0 divider_break width=16u fingers=4                 $ copy of the coarse gate switch
Xbn23_c_n3  xn23c.xdivider.n3   xn23c.xdivider.xn3.gc    vdd 0 divider_break width=16u fingers=4                 $ copy of the coarse gate switch
XRn23_c     xn23c.vrefp         xn23c.xdivider.xn2.gf    vdd 0 vdd 0 divider_switch wn=4u wp=4u                  $ copy of the reference switch
XRn23_c_n3  xn23c.vrefp         xn23c.xdivider.xn3.gf    vdd 0 vdd 0 divider_switch wn=4u wp=4u                  $ copy of the reference switch
Xbn23_f     xn23f.xdivider.n2   xn23f.xdivider.xn2.gf    vdd 0 divider_break                                     $ copy of the fine gate switch
Xbn23_f_n3  xn23f.xdivider.n3   xn23f.xdivider.xn3.gf    vdd 0 divider_break                                     $ copy of the fine gate switch

* N1
Xbn1_c      xn1c.xdivider.n1    xn1c.xdivider.xn1.gc     vdd 0 divider_break                                     $ copy of the coarse gate switch
XRn1_c      xn1c.vrefp          xn1c.xdivider.xn1.gf     vdd 0 vdd 0 divider_switch wn=4u wp=4u                  $ copy of the reference switch
Xbn1_f      xn1f.xdivider.n1    xn1f.xdivider.xn1.gf     vdd 0 divider_break                                     $ copy of the fine gate switch

* P4 on DB
Xbp4_c      xp4c.xdivider.p4    xp4c.xdivider.xp4.gc     vdd 0 divider_break                                     $ copy of the coarse gate switch
XRp4_c      xp4c.vrefp          xp4c.xdivider.xp4.gf     vdd 0 vdd 0 divider_switch wn=4u wp=4u                  $ copy of the reference switch
XSp4_c      xp4c.vbn            xp4c.xdivider.xp4.gs     vdd 0 vdd 0 divider_switch wn=1u wp=1u                  $ copy of the sink gate switch
Xbp4_f      xp4f.xdivider.p4    xp4f.xdivider.xp4.gf     vdd 0 divider_break                                     $ copy of the fine gate switch

* P4 on CB
Xbp4_cb_c   xp4bc.xdivider.p4   xp4bc.xdivider.xp4.gc    vdd 0 divider_break                                     $ copy of the coarse gate switch
XRp4_cb_c   xp4bc.vrefp         xp4bc.xdivider.xp4.gf    vdd 0 vdd 0 divider_switch wn=4u wp=4u                  $ copy of the reference switch
XSp4_cb_c   xp4bc.vbn           xp4bc.xdivider.xp4.gs    vdd 0 vdd 0 divider_switch wn=1u wp=1u                  $ copy of the sink gate switch
Xbp4_cb_f   xp4bf.xdivider.p4   xp4bf.xdivider.xp4.gf    vdd 0 divider_break                                     $ copy of the fine gate switch

* PR
Xbpr_c      xprc.xdivider.pr    xprc.xdivider.xpr.gc     vdd 0 divider_break                                     $ copy of the coarse gate switch
XRpr_c      xprc.vrefp          xprc.xdivider.xpr.gf     vdd 0 vdd 0 divider_switch wn=4u wp=4u                  $ copy of the reference switch
XSpr_c      xprc.vbn            xprc.xdivider.xpr.gs     vdd 0 vdd 0 divider_switch wn=1u wp=1u                  $ copy of the sink gate switch
Xbpr_f      xprf.xdivider.pr    xprf.xdivider.xpr.gf     vdd 0 divider_break                                     $ copy of the fine gate switch

* MR on IN
Xbmr_c      xmrc.xinput.mr      xmrc.xinput.gc           vdd 0 input_memory_break width=4u                       $ copy of the coarse gate switch
XRmr_c      xmrc.vrefp          xmrc.xinput.gf           vdd 0 vdd 0 input_memory_switch wn=16u wp=16u ng=4   $ copy of the reference switch
Xbmr_f      xmrf.xinput.mr      xmrf.xinput.gf           vdd 0 input_memory_break width=6u                       $ copy of the fine gate switch
Xbmr_dark_c xmrdc.xinput.mr     xmrdc.xinput.gc          vdd 0 input_memory_break width=4u                       $ copy of the coarse gate switch
XRmr_dark_c xmrdc.vrefp         xmrdc.xinput.gf          vdd 0 vdd 0 input_memory_switch wn=16u wp=16u ng=4   $ copy of the reference switch
Xbmr_dark_f xmrdf.xinput.mr     xmrdf.xinput.gf          vdd 0 input_memory_break width=6u                       $ copy of the fine gate switch

* MR on CB
Xbmr_cb_c   xmrbc.xinput.mr     xmrbc.xinput.gc          vdd 0 input_memory_break width=4u                       $ copy of the coarse gate switch
XRmr_cb_c   xmrbc.vrefp         xmrbc.xinput.gf          vdd 0 vdd 0 input_memory_switch wn=16u wp=16u ng=4   $ copy of the reference switch
Xbmr_cb_f   xmrbf.xinput.mr     xmrbf.xinput.gf          vdd 0 input_memory_break width=6u                       $ copy of the fine gate switch
