conversion bench: one conversion of 27.3 uA
* ===========================================================================
* conversion.sp  whole converter, one conversion of 27.3 uA
* ===========================================================================

.include ../netlist/firm_halver.spice
.include ../netlist/sequencer_cosim.spice

* cosimulated sequencer, clock-to-Q as at the slow corner
.model sequencer_rtl d_cosim simulation="$ROOT/build/sequencer/sequencer.so"
+ delay=500p

.param iin   = 27.3u
.param iref  = 40u

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------

vdd   vdd   0  {vdd}
* reference: a current source with 1.2 V of compliance
vrsup rsup  0  1.2
iref  rsup  iref_pin  {iref}
dref  iref_pin rsup  dbench

* photodiode: cathode at 1.2 V, current into IN, 2 pF junction
iin   pdk   in_pin    {iin}
cpd   in_pin 0  2p
dpd   in_pin pdk  dbench
vpdk  pdk   0  1.2

* input current in uA as a voltage, read by the measurement script
vinput input_ua 0  {iin * 1e6}

* ---------------------------------------------------------------------------
* Clock, reset and start
* ---------------------------------------------------------------------------

vclk   clk_src   0  pulse(0 {vdd} 100n 200p 200p 49.8n 100n)
rclk   clk_src   clk  50
vrst   rst_src   0  pwl(0 0 750n 0 750.2n {vdd})
rrst   rst_src   rst_n  50
vstart start_src 0  pwl(0 0 850n 0 850.2n {vdd} 950n {vdd} 950.2n 0)
rstart start_src start  50

* ---------------------------------------------------------------------------
* Converter
* ---------------------------------------------------------------------------

xdut vdd 0 in_pin iref_pin clk rst_n start
+ code0 code1 code2 code3 code4 code5 code6 code7 valid firm_halver

.model dbench d(is=1e-15 n=1)
.option num_threads=1
.save v(input_ua) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vdd)
.save v(clk) v(xdut.n1_c) v(xdut.n23_c) v(xdut.p4_c) v(xdut.pr_c) v(xdut.mr_c) v(xdut.az)
.save v(xdut.p4_cd) v(xdut.p4_cc) v(xdut.mr_ci) v(xdut.ms_cc) v(xdut.ms_c)
.save v(xdut.s_n1) v(xdut.s_n23) v(xdut.s_p4) v(xdut.s_pr) v(xdut.s_ms) v(xdut.s_mri_c) v(xdut.az_e)
.save v(xdut.vdda) v(xdut.vrefp) v(xdut.cmpo)

* MR's two pairs and PR as parked on the park line, from the channel
* currents of their park switches, which the model gives unsigned, and the
* nodes across each switch, which give the direction
.save @n.xdut.xinput.xsk.xmn.nsg13_lv_nmos[ids] @n.xdut.xinput.xsk.xmp.nsg13_lv_pmos[ids]
.save @n.xdut.xinput.xst.xmn.nsg13_lv_nmos[ids] @n.xdut.xinput.xst.xmp.nsg13_lv_pmos[ids]
.save @n.xdut.xdivider.xkr.xmn.nsg13_lv_nmos[ids] @n.xdut.xdivider.xkr.xmp.nsg13_lv_pmos[ids]
.save v(xdut.xinput.mr) v(xdut.xinput.ms) v(xdut.xdivider.pr) v(xdut.ve)

.control
* Start from zero with reset held, because hold capacitors behind open
* switches leave the operating point without a unique solution. VDDA needs
* about 600 ns to settle when slow, and the sequencer's warm-up
* after reset puts the first conversion at 1500 ns.
tran 1n 10.10u uic
let mr_photodiode_ids = @n.xdut.xinput.xsk.xmn.nsg13_lv_nmos[ids] + @n.xdut.xinput.xsk.xmp.nsg13_lv_pmos[ids]
let mr_residue_ids = @n.xdut.xinput.xst.xmn.nsg13_lv_nmos[ids] + @n.xdut.xinput.xst.xmp.nsg13_lv_pmos[ids]
let pr_parked_ids = @n.xdut.xdivider.xkr.xmn.nsg13_lv_nmos[ids] + @n.xdut.xdivider.xkr.xmp.nsg13_lv_pmos[ids]
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt v(input_ua) v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ i(vdd) v(xdut.n1_c) v(xdut.n23_c) v(xdut.p4_c) v(xdut.pr_c) v(xdut.mr_c) v(xdut.az)
+ v(xdut.s_n1) v(xdut.s_n23) v(xdut.s_p4) v(xdut.s_pr) v(xdut.s_ms) v(xdut.s_mri_c) v(xdut.az_e)
+ v(xdut.p4_cd) v(xdut.p4_cc) v(xdut.mr_ci) v(xdut.ms_cc) v(xdut.ms_c) v(xdut.vdda) v(xdut.vrefp)
+ v(xdut.cmpo) mr_photodiode_ids mr_residue_ids pr_parked_ids
+ v(xdut.xinput.mr) v(xdut.xinput.ms) v(xdut.xdivider.pr) v(xdut.ve)
.endc
.end
