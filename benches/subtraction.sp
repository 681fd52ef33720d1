subtraction bench: 27.3 uA minus the first 20 uA half
* ===========================================================================
* subtraction.sp  one conditional subtraction of the first half
* ===========================================================================

.include ../netlist/bias.spice
.include ../netlist/input_memory.spice
.include ../netlist/divider.spice
.include ../netlist/comparator.spice

.option num_threads=1

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

* VDDA needs about 450 ns to come up from zero, so cycle -3 starts at
* 500 ns. Cycles -3 to -1 write every cell with its node parked, so that
* the bias lines and the hold capacitors start from running levels. MR samples IN
* in cycles 0 and 1, bit 1 runs in cycles 2 to 10 with its bit decided 1,
* and cycle 11 reads the residue. Phase drives move at the clock edge and
* enables a clock-to-Q later.
*
* MR is also read in bit-cycle 1 and PR in bit-cycle 6, where the
* converter would park them, so that the error of the subtraction itself
* can be told apart from the sampling and division errors.

.param tc         = 100n
.param th         = 50n
.param clock_to_q = 400p
.param dead       = 3n
.param rel        = 3n
.param tedge      = 200p
.param tlead      = 800n
.param iin        = 27.3u
.param iref       = 40u
.param window     = 20n

.func edge(n)       {tlead + n*tc}
.func enable(n)     {edge(n) + clock_to_q}
.func coarse_on(n)  {edge(n) + dead}
.func coarse_off(n) {edge(n) + th}
.func fine_on(n)    {edge(n) + th + dead}
.func fine_off(n)   {edge(n + 1)}
.func release(n)    {edge(n + 1) + rel}

* ---------------------------------------------------------------------------
* Drive pairs
* ---------------------------------------------------------------------------

.subckt drive control x x_n
Bx    xs   0    V = vdd*v(control)
Bn    xns  0    V = vdd*(1 - v(control))
Rx    xs   x    100
Rn    xns  x_n  100
.ends drive

* sampling
Vn1_c   n1_c_on   0  pwl(0 0
+ {coarse_on(-3)} 0 {coarse_on(-3) + tedge} 1 {coarse_off(-1)} 1 {coarse_off(-1) + tedge} 0
+ {coarse_on(4)}  0 {coarse_on(4) + tedge}  1 {coarse_off(4)}  1 {coarse_off(4) + tedge}  0)
Vn1_f   n1_f_on   0  pwl(0 0
+ {fine_on(-1)} 0 {fine_on(-1) + tedge} 1 {fine_off(-1)} 1 {fine_off(-1) + tedge} 0
+ {fine_on(4)}  0 {fine_on(4) + tedge}  1 {fine_off(4)}  1 {fine_off(4) + tedge}  0)
Vn23_c  n23_c_on  0  pwl(0 0
+ {coarse_on(-3)} 0 {coarse_on(-3) + tedge} 1 {coarse_off(-1)} 1 {coarse_off(-1) + tedge} 0
+ {coarse_on(2)}  0 {coarse_on(2) + tedge}  1 {coarse_off(2)}  1 {coarse_off(2) + tedge}  0
+ {coarse_on(5)}  0 {coarse_on(5) + tedge}  1 {coarse_off(5)}  1 {coarse_off(5) + tedge}  0)
Vn23_f  n23_f_on  0  pwl(0 0
+ {fine_on(-1)} 0 {fine_on(-1) + tedge} 1 {fine_off(-1)} 1 {fine_off(-1) + tedge} 0
+ {fine_on(2)}  0 {fine_on(2) + tedge}  1 {fine_off(2)}  1 {fine_off(2) + tedge}  0
+ {fine_on(5)}  0 {fine_on(5) + tedge}  1 {fine_off(5)}  1 {fine_off(5) + tedge}  0)
Vp4_c   p4_c_on   0  pwl(0 0
+ {coarse_on(-3)} 0 {coarse_on(-3) + tedge} 1 {coarse_off(-1)} 1 {coarse_off(-1) + tedge} 0
+ {coarse_on(3)}  0 {coarse_on(3) + tedge}  1 {coarse_off(3)}  1 {coarse_off(3) + tedge}  0
+ {coarse_on(9)}  0 {coarse_on(9) + tedge}  1 {coarse_off(9)}  1 {coarse_off(9) + tedge}  0)
Vp4_cd  p4_cd_on  0  pwl(0 0
+ {coarse_on(-3)} 0 {coarse_on(-3) + tedge} 1 {coarse_off(-1)} 1 {coarse_off(-1) + tedge} 0
+ {coarse_on(3)}  0 {coarse_on(3) + tedge}  1 {coarse_off(3)}  1 {coarse_off(3) + tedge}  0)
Vp4_fd  p4_fd_on  0  pwl(0 0
+ {fine_on(-1)} 0 {fine_on(-1) + tedge} 1 {fine_off(-1)} 1 {fine_off(-1) + tedge} 0
+ {fine_on(3)}  0 {fine_on(3) + tedge}  1 {fine_off(3)}  1 {fine_off(3) + tedge}  0)
Vp4_cc  p4_cc_on  0  pwl(0 0
+ {coarse_on(9)}  0 {coarse_on(9) + tedge}  1 {coarse_off(9)}  1 {coarse_off(9) + tedge}  0)
Vp4_fc  p4_fc_on  0  pwl(0 0
+ {fine_on(9)}  0 {fine_on(9) + tedge}  1 {fine_off(9)}  1 {fine_off(9) + tedge}  0)
Vpr_c   pr_c_on   0  pwl(0 0
+ {coarse_on(-3)} 0 {coarse_on(-3) + tedge} 1 {coarse_off(-1)} 1 {coarse_off(-1) + tedge} 0
+ {coarse_on(6)}  0 {coarse_on(6) + tedge}  1 {coarse_off(6)}  1 {coarse_off(6) + tedge}  0)
Vpr_f   pr_f_on   0  pwl(0 0
+ {fine_on(-1)} 0 {fine_on(-1) + tedge} 1 {fine_off(-1)} 1 {fine_off(-1) + tedge} 0
+ {fine_on(6)}  0 {fine_on(6) + tedge}  1 {fine_off(6)}  1 {fine_off(6) + tedge}  0)

* MR's photodiode pair takes both phases of cycle 0 coarse and both of
* cycle 1 fine on IN, and its residue pair samples CB in cycle 10. In
* cycles -3 to -1 the photodiode pair's node is parked and IN joins it, so
* the IN gate switches write its gates near VE.
Vmr_c   mr_c_on   0  pwl(0 0
+ {coarse_on(-3)} 0 {coarse_on(-3) + tedge} 1 {coarse_off(-1)} 1 {coarse_off(-1) + tedge} 0
+ {coarse_on(0)}  0 {coarse_on(0) + tedge}  1 {coarse_off(0)}  1 {coarse_off(0) + tedge}  0
+ {fine_on(0)}    0 {fine_on(0) + tedge}    1 {fine_off(0)}    1 {fine_off(0) + tedge}    0)
Vmr_ci  mr_ci_on  0  pwl(0 0
+ {coarse_on(-3)} 0 {coarse_on(-3) + tedge} 1 {coarse_off(-1)} 1 {coarse_off(-1) + tedge} 0
+ {coarse_on(0)}  0 {coarse_on(0) + tedge}  1 {coarse_off(0)}  1 {coarse_off(0) + tedge}  0
+ {fine_on(0)}    0 {fine_on(0) + tedge}    1 {fine_off(0)}    1 {fine_off(0) + tedge}    0)
Vmr_fi  mr_fi_on  0  pwl(0 0
+ {fine_on(-1)}  0 {fine_on(-1) + tedge}  1 {fine_off(-1)}  1 {fine_off(-1) + tedge}  0
+ {coarse_on(1)} 0 {coarse_on(1) + tedge} 1 {coarse_off(1)} 1 {coarse_off(1) + tedge} 0
+ {fine_on(1)}   0 {fine_on(1) + tedge}   1 {fine_off(1)}   1 {fine_off(1) + tedge}   0)
Vms_c   ms_c_on   0  pwl(0 0
+ {coarse_on(10)} 0 {coarse_on(10) + tedge} 1 {coarse_off(10)} 1 {coarse_off(10) + tedge} 0)
Vms_cc  ms_cc_on  0  pwl(0 0
+ {coarse_on(10)} 0 {coarse_on(10) + tedge} 1 {coarse_off(10)} 1 {coarse_off(10) + tedge} 0)
Vms_fc  ms_fc_on  0  pwl(0 0
+ {fine_on(10)}  0 {fine_on(10) + tedge}  1 {fine_off(10)}  1 {fine_off(10) + tedge}  0)

* each pair precharged until it first samples, and the photodiode pair
* off once the residue pair has taken over
Vmr_p   mr_p_on   0  pwl(0 1
+ {enable(-3)} 1 {enable(-3) + tedge} 0)
Vmr_o   mr_o_on   0  pwl(0 0
+ {enable(10)} 0 {enable(10) + tedge} 1)
Vms_p   ms_p_on   0  pwl(0 1
+ {enable(10)} 1 {enable(10) + tedge} 0)

* bus connections
Vn1_d   n1_d_on   0  pwl(0 0
+ {enable(4)} 0 {enable(4) + tedge} 1 {release(5)} 1 {release(5) + tedge} 0)
Vn2_d   n2_d_on   0  pwl(0 0
+ {enable(2)} 0 {enable(2) + tedge} 1 {release(2)} 1 {release(2) + tedge} 0
+ {enable(4)} 0 {enable(4) + tedge} 1 {release(5)} 1 {release(5) + tedge} 0)
Vn3_d   n3_d_on   0  pwl(0 0
+ {enable(2)} 0 {enable(2) + tedge} 1 {release(3)} 1 {release(3) + tedge} 0
+ {enable(5)} 0 {enable(5) + tedge} 1 {release(6)} 1 {release(6) + tedge} 0)
Vp4_d   p4_d_on   0  pwl(0 0
+ {enable(3)} 0 {enable(3) + tedge} 1 {release(4)} 1 {release(4) + tedge} 0)
Vpr_d   pr_d_on   0  pwl(0 0
+ {enable(6)} 0 {enable(6) + tedge} 1 {release(6)} 1 {release(6) + tedge} 0)
Vmr_in  mr_in_on  0  pwl(0 0
+ {enable(-3)} 0 {enable(-3) + tedge} 1 {release(1)} 1 {release(1) + tedge} 0)
Vmr_cb  mr_cb_on  0  pwl(0 0
+ {enable(3)} 0 {enable(3) + tedge} 1 {release(3)}  1 {release(3) + tedge}  0
+ {enable(7)} 0 {enable(7) + tedge} 1 {release(7)}  1 {release(7) + tedge}  0
+ {enable(9)} 0 {enable(9) + tedge} 1 {release(9)}  1 {release(9) + tedge}  0)
Vms_cb  ms_cb_on  0  pwl(0 0
+ {enable(10)} 0 {enable(10) + tedge} 1 {release(11)} 1 {release(11) + tedge} 0)
Vpr_cb  pr_cb_on  0  pwl(0 0
+ {enable(7)} 0 {enable(7) + tedge} 1 {release(9)} 1 {release(9) + tedge} 0)
Vp4_cb  p4_cb_on  0  pwl(0 0
+ {enable(9)} 0 {enable(9) + tedge} 1 {release(10)} 1 {release(10) + tedge} 0)

* IREF steering as the drivers do it: VBN held first, make before break
Viref_d iref_d_on 0  pwl(0 0
+ {enable(2) + 3n} 0 {enable(2) + 3n + tedge} 1 {release(2)} 1 {release(2) + tedge} 0
+ {enable(5) + 3n} 0 {enable(5) + 3n + tedge} 1 {release(5)} 1 {release(5) + tedge} 0)
Viref_b iref_b_on 0  pwl(0 1
+ {enable(2) + 6n} 1 {enable(2) + 6n + tedge} 0 {enable(3)} 0 {enable(3) + tedge} 1
+ {enable(5) + 6n} 1 {enable(5) + 6n + tedge} 0 {enable(6)} 0 {enable(6) + tedge} 1)
Vtrk    trk_on    0  pwl(0 1
+ {enable(2)} 1 {enable(2) + tedge} 0 {release(2)} 0 {release(2) + tedge} 1
+ {enable(5)} 1 {enable(5) + tedge} 0 {release(5)} 0 {release(5) + tedge} 1)

* park
Vn1_k   n1_k_on   0  pwl(0 1
+ {enable(4)} 1 {enable(4) + tedge} 0 {enable(6)} 0 {enable(6) + tedge} 1)
Vn2_k   n2_k_on   0  pwl(0 1
+ {enable(2)} 1 {enable(2) + tedge} 0 {enable(3)} 0 {enable(3) + tedge} 1
+ {enable(4)} 1 {enable(4) + tedge} 0 {enable(6)} 0 {enable(6) + tedge} 1)
Vn3_k   n3_k_on   0  pwl(0 1
+ {enable(2)} 1 {enable(2) + tedge} 0 {enable(4)} 0 {enable(4) + tedge} 1
+ {enable(5)} 1 {enable(5) + tedge} 0 {enable(7)} 0 {enable(7) + tedge} 1)
Vp4_k   p4_k_on   0  pwl(0 1
+ {enable(3)} 1 {enable(3) + tedge} 0 {enable(5)}  0 {enable(5) + tedge}  1
+ {enable(9)} 1 {enable(9) + tedge} 0 {enable(11)} 0 {enable(11) + tedge} 1)
Vpr_k   pr_k_on   0  pwl(0 1
+ {enable(6)} 1 {enable(6) + tedge} 0 {enable(10)} 0 {enable(10) + tedge} 1)
Vmr_k   mr_k_on   0  pwl(0 1
+ {enable(0)} 1 {enable(0) + tedge} 0 {enable(2)} 0 {enable(2) + tedge} 1
+ {enable(3)} 1 {enable(3) + tedge} 0 {enable(4)} 0 {enable(4) + tedge} 1
+ {enable(7)} 1 {enable(7) + tedge} 0 {enable(8)} 0 {enable(8) + tedge} 1
+ {enable(9)} 1 {enable(9) + tedge} 0 {enable(10)} 0 {enable(10) + tedge} 1)
Vms_k   ms_k_on   0  pwl(0 1
+ {enable(10)} 1 {enable(10) + tedge} 0)
Vin_k   in_k_on   0  pwl(0 1
+ {enable(0)} 1 {enable(0) + tedge} 0 {enable(2)} 0 {enable(2) + tedge} 1)
Vdb_k   db_k_on   0  pwl(0 1
+ {enable(2)} 1 {enable(2) + tedge} 0 {enable(7)} 0 {enable(7) + tedge} 1)

* comparator auto-zero in both phases of bit-cycle 4, clamp released late
Vaz     az_on     0  pwl(0 0
+ {coarse_on(6)} 0 {coarse_on(6) + tedge} 1 {coarse_off(6)} 1 {coarse_off(6) + tedge} 0
+ {fine_on(6)}   0 {fine_on(6) + tedge}   1 {fine_off(6)}   1 {fine_off(6) + tedge}   0)
Vcl     cl_on     0  pwl(0 0
+ {enable(6)} 0 {enable(6) + tedge} 1 {release(6)} 1 {release(6) + tedge} 0)

Xn1_c   n1_c_on   n1_c   n1_c_n   drive
Xn1_f   n1_f_on   n1_f   n1_f_n   drive
Xn23_c  n23_c_on  n23_c  n23_c_n  drive
Xn23_f  n23_f_on  n23_f  n23_f_n  drive
Xp4_c   p4_c_on   p4_c   p4_c_n   drive
Xp4_cd  p4_cd_on  p4_cd  p4_cd_n  drive
Xp4_fd  p4_fd_on  p4_fd  p4_fd_n  drive
Xp4_cc  p4_cc_on  p4_cc  p4_cc_n  drive
Xp4_fc  p4_fc_on  p4_fc  p4_fc_n  drive
Xpr_c   pr_c_on   pr_c   pr_c_n   drive
Xpr_f   pr_f_on   pr_f   pr_f_n   drive
Xmr_c   mr_c_on   mr_c   mr_c_n   drive
Xmr_ci  mr_ci_on  mr_ci  mr_ci_n  drive
Xmr_fi  mr_fi_on  mr_fi  mr_fi_n  drive
Xms_c   ms_c_on   ms_c   ms_c_n   drive
Xms_cc  ms_cc_on  ms_cc  ms_cc_n  drive
Xms_fc  ms_fc_on  ms_fc  ms_fc_n  drive
Xmr_o   mr_o_on   mr_o   mr_o_n   drive
Xmr_p   mr_p_on   mr_p   mr_p_n   drive
Xms_p   ms_p_on   ms_p   ms_p_n   drive
Xn1_d   n1_d_on   n1_d   n1_d_n   drive
Xn2_d   n2_d_on   n2_d   n2_d_n   drive
Xn3_d   n3_d_on   n3_d   n3_d_n   drive
Xp4_d   p4_d_on   p4_d   p4_d_n   drive
Xpr_d   pr_d_on   pr_d   pr_d_n   drive
Xmr_in  mr_in_on  mr_in  mr_in_n  drive
Xmr_cb  mr_cb_on  mr_cb  mr_cb_n  drive
Xms_cb  ms_cb_on  ms_cb  ms_cb_n  drive
Xpr_cb  pr_cb_on  pr_cb  pr_cb_n  drive
Xp4_cb  p4_cb_on  p4_cb  p4_cb_n  drive
Xiref_d iref_d_on iref_d iref_d_n drive
Xiref_b iref_b_on iref_b iref_b_n drive
Xtrk    trk_on    trk    trk_n    drive
Xn1_k   n1_k_on   n1_k   n1_k_n   drive
Xn2_k   n2_k_on   n2_k   n2_k_n   drive
Xn3_k   n3_k_on   n3_k   n3_k_n   drive
Xp4_k   p4_k_on   p4_k   p4_k_n   drive
Xpr_k   pr_k_on   pr_k   pr_k_n   drive
Xmr_k   mr_k_on   mr_k   mr_k_n   drive
Xms_k   ms_k_on   ms_k   ms_k_n   drive
Xin_k   in_k_on   in_k   in_k_n   drive
Xdb_k   db_k_on   db_k   db_k_n   drive
Xaz     az_on     az     az_n     drive
Xcl     cl_on     cl     cl_n     drive

* ---------------------------------------------------------------------------
* Supplies, reference and photodiode
* ---------------------------------------------------------------------------

vdd    vdd      0         {vdd}

* reference with 1.2 V of compliance, photodiode with its 2 pF junction
vrsup  rsup     0         1.2
iref   rsup     iref_pin  {iref}
dref   iref_pin rsup      dbench

vpdk   pdk      0         1.2
iin    pdk      in_pin    {iin}
cpd    in_pin   0         2p
dpd    in_pin   pdk       dbench

.model dbench d(is=1e-15 n=1)

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

xbias iref_pin db vdda vrefp vbn ve iref_d iref_d_n iref_b iref_b_n trk trk_n vdd 0 bias

xinput in_pin cb ve vrefp mr_c mr_ci mr_fi mr_fi_n mr_in mr_in_n mr_cb mr_cb_n
+ mr_k mr_k_n mr_o mr_o_n mr_p ms_c ms_cc ms_cc_n ms_fc ms_fc_n ms_cb ms_cb_n ms_k ms_k_n ms_p
+ in_k in_k_n vdda vdd 0 input_memory

xdivider db cb ve vrefp vbn n1_c n1_c_n n1_f n1_f_n n23_c n23_c_n n23_f n23_f_n
+ p4_c p4_c_n p4_cd p4_cd_n p4_fd p4_fd_n p4_cc p4_cc_n p4_fc p4_fc_n
+ pr_c pr_c_n pr_f pr_f_n n1_d n1_d_n n2_d n2_d_n
+ n3_d n3_d_n p4_d p4_d_n pr_d pr_d_n pr_cb pr_cb_n p4_cb p4_cb_n
+ n1_k n1_k_n n2_k n2_k_n n3_k n3_k_n p4_k p4_k_n pr_k pr_k_n db_k db_k_n
+ vdda vdd 0 divider

xcomparator cb cmpo vrefp vbn az az_n cl cl_n vdda vdd 0 comparator

* estimated wire loads of the top level, sequencer input on CMPO
cw_db     db        0  30f
cw_cb     cb        0  40f
cw_in     in_pin    0  20f
cw_iref   iref_pin  0  20f
cw_ve     ve        0  40f
cw_vrefp  vrefp     0  40f
cw_vbn    vbn       0  30f
cw_vdda   vdda      0  60f
cw_cmpo   cmpo      0  10f

* ---------------------------------------------------------------------------
* Probes
* ---------------------------------------------------------------------------

* Each probe holds CB at VREFP, the virtual earth at which every receiver
* ends its sampling, so a read sees the cell as P4 or the comparator would.
Ebuffer    buffer_at 0         vrefp        0  1

* The probe level steps up by 5 mV ahead of each read, so that the read
* cell's output conductance is measured as well.
.param dv_probe = 5m
Vstep      buffer    buffer_at pwl(0 0
+ {edge(4) - 60n}  0 {edge(4) - 60n + tedge}  {dv_probe} {edge(4) - 35n}  {dv_probe} {edge(4) - 35n + tedge}  0
+ {edge(9) - 60n}  0 {edge(9) - 60n + tedge}  {dv_probe} {edge(9) - 35n}  {dv_probe} {edge(9) - 35n + tedge}  0
+ {edge(12) - 60n} 0 {edge(12) - 60n + tedge} {dv_probe} {edge(12) - 35n} {dv_probe} {edge(12) - 35n + tedge} 0)
Vprobe_mr  buffer    tap_mr    0
Sprobe_mr  tap_mr    cb        read_mr_on   0  probe
Vprobe_pr  buffer    tap_pr    0
Sprobe_pr  tap_pr    cb        read_pr_on   0  probe

Vread_mr   read_mr_on 0  pwl(0 0
+ {enable(3)}  0 {enable(3) + tedge}  1 {enable(4)}  1 {enable(4) + tedge}  0
+ {enable(11)} 0 {enable(11) + tedge} 1 {enable(12)} 1 {enable(12) + tedge} 0)
Vread_pr   read_pr_on 0  pwl(0 0
+ {enable(8)}  0 {enable(8) + tedge}  1 {enable(9)}  1 {enable(9) + tedge}  0)

.model probe sw vt=0.5 vh=0.1 ron=1  roff=1e12

.save i(vprobe_mr) i(vprobe_pr) v(cmpo) v(in_pin) v(cb) v(db) v(vrefp)

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

.csparam supply       = {vdd}
.csparam held_from    = {edge(4) - window - 2n}
.csparam held_to      = {edge(4) - 2n}
.csparam half_from    = {edge(9) - window - 2n}
.csparam half_to      = {edge(9) - 2n}
.csparam residue_from = {edge(12) - window - 2n}
.csparam residue_to   = {edge(12) - 2n}
.csparam step_mv      = {1e3*dv_probe}
.csparam held_up_from    = {edge(4) - 45n}
.csparam held_up_to      = {edge(4) - 35n}
.csparam half_up_from    = {edge(9) - 45n}
.csparam half_up_to      = {edge(9) - 35n}
.csparam residue_up_from = {edge(12) - 45n}
.csparam residue_up_to   = {edge(12) - 35n}
.csparam held_read    = {edge(4) - 2n}
.csparam half_read    = {edge(9) - 2n}
.csparam residue_read = {edge(12) - 2n}
.csparam decided_at   = {edge(8) - 1n}
.csparam mr_in_end    = {edge(2) - 0.1n}
.csparam pr_end       = {edge(7) - 0.1n}
.csparam p4_end       = {edge(10) - 0.1n}
.csparam mr_end       = {edge(11) - 0.1n}
.csparam mr_coarse_end    = {edge(1) - 0.1n}
.csparam mr_cb_coarse_end = {coarse_off(10) - 0.1n}
.csparam stop         = {edge(12) + 1n}

.control
* The residue moves by about 12 nA between 1 ns and 0.2 ns steps and by
* under 1 nA below that, so the step is held at 0.1 ns.
tran 0.02n 2001n 0 0.1n uic
let final = time[length(time) - 1]
if final < stop - 1e-12
  echo "transient stopped at $&final"
  echo "error_na = 1e9"
  echo "residue_ua = 1e9"
  quit 1
end

* a failed measure keeps its old value, so each starts far out of range
let held     = 1
let pr_probe = 1
let residue  = 1
let cmpo_end = -1
let ve       = vector(4)
let ve_mr_in = 0
let ve_pr    = 1
let ve_p4    = 0
let ve_mr    = 1
let c_mr_in  = 1
let c_mr     = 1
let ref_in   = 0
let ref_cb   = 0
let held_up    = -1
let pr_up      = 1
let residue_up = -1
let ref_held    = 0
let ref_half    = 0
let ref_residue = 0
meas tran held_up    avg i(vprobe_mr) from=$&held_up_from    to=$&held_up_to
meas tran pr_up      avg i(vprobe_pr) from=$&half_up_from    to=$&half_up_to
meas tran residue_up avg i(vprobe_mr) from=$&residue_up_from to=$&residue_up_to
meas tran ref_held    find v(vrefp) at=$&held_read
meas tran ref_half    find v(vrefp) at=$&half_read
meas tran ref_residue find v(vrefp) at=$&residue_read
meas tran held     avg i(vprobe_mr) from=$&held_from    to=$&held_to
meas tran pr_probe avg i(vprobe_pr) from=$&half_from    to=$&half_to
meas tran residue  avg i(vprobe_mr) from=$&residue_from to=$&residue_to
meas tran cmpo_end find v(cmpo) at=$&decided_at
meas tran ve_mr_in find v(in_pin) at=$&mr_in_end
meas tran ve_pr    find v(db)     at=$&pr_end
meas tran ve_p4    find v(cb)     at=$&p4_end
meas tran ve_mr    find v(cb)     at=$&mr_end
meas tran c_mr_in  find v(in_pin) at=$&mr_coarse_end
meas tran c_mr     find v(cb)     at=$&mr_cb_coarse_end
meas tran ref_in   find v(vrefp)  at=$&mr_coarse_end
meas tran ref_cb   find v(vrefp)  at=$&mr_cb_coarse_end

* MR sinks from its probe and PR sources into its own
let half = -pr_probe

if abs(held - 27.3e-6) > 2e-6
  echo "MR holds $&held A after sampling IN"
  echo "error_na = 1e9"
  echo "residue_ua = 1e9"
  quit 1
end
if abs(half - 20e-6) > 2e-6
  echo "PR holds $&half A after bit-cycle 4"
  echo "error_na = 1e9"
  echo "residue_ua = 1e9"
  quit 1
end
if cmpo_end < supply/2
  echo "comparator decided 0 with CMPO at $&cmpo_end V"
  echo "error_na = 1e9"
  echo "residue_ua = 1e9"
  quit 1
end

let error_na      = 1e9*(residue - 7.3e-6)
let pedestal_na   = 1e9*(held - 27.3e-6)
let residue_ua    = 1e6*residue
let held_mr_ua    = 1e6*held
let held_pr_ua    = 1e6*half
let copy_error_na = 1e9*(residue - (held - half))
let ve[0]         = ve_mr_in
let ve[1]         = ve_pr
let ve[2]         = ve_p4
let ve[3]         = ve_mr
let ve_spread_mv  = 1e3*(vecmax(ve) - vecmin(ve))
let mr_in_excursion_mv = 1e3*(c_mr_in - ref_in)
let mr_cb_excursion_mv = 1e3*(c_mr - ref_cb)
* Split of the subtraction. MR and PR are read at VREFP and meet P4 at
* its V*; the residue pair takes P4 at its own V* and is read at VREFP.
* P4's own conductance is not read, so its term is what is left.
let g_mr_us      = 1e9*(held_up - held)/step_mv
let g_pr_us      = 1e9*(pr_up - pr_probe)/step_mv
let g_residue_us = 1e9*(residue_up - residue)/step_mv
let mr_to_p4_dv_mv = 1e3*(ve_p4 - ref_held)
let pr_to_p4_dv_mv = 1e3*(ve_p4 - ref_half)
let p4_to_mr_dv_mv = 1e3*(ve_mr - ve_p4)
let mr_to_p4_na    = g_mr_us*mr_to_p4_dv_mv
let pr_to_p4_na    = g_pr_us*pr_to_p4_dv_mv
let residue_read_na = g_residue_us*1e3*(ref_residue - ve_mr)
let p4_to_mr_rest_na = copy_error_na - mr_to_p4_na - pr_to_p4_na - residue_read_na
echo "g_mr_us = $&g_mr_us"
echo "g_pr_us = $&g_pr_us"
echo "g_residue_us = $&g_residue_us"
echo "mr_to_p4_dv_mv = $&mr_to_p4_dv_mv"
echo "pr_to_p4_dv_mv = $&pr_to_p4_dv_mv"
echo "p4_to_mr_dv_mv = $&p4_to_mr_dv_mv"
echo "mr_to_p4_na = $&mr_to_p4_na"
echo "pr_to_p4_na = $&pr_to_p4_na"
echo "residue_read_na = $&residue_read_na"
echo "p4_to_mr_rest_na = $&p4_to_mr_rest_na"
echo "v_star_photodiode = $&ve_mr_in"
echo "v_star_residue = $&ve_mr"
echo "held_mr_ua = $&held_mr_ua"
echo "pedestal_na = $&pedestal_na"
echo "held_pr_ua = $&held_pr_ua"
echo "copy_error_na = $&copy_error_na"
echo "ve_spread_mv = $&ve_spread_mv"
echo "photodiode_excursion_mv = $&mr_in_excursion_mv"
echo "residue_excursion_mv = $&mr_cb_excursion_mv"
echo "residue_ua = $&residue_ua"
echo "error_na = $&error_na"
.endc

.end
