supply_step bench: 27.3 uA without and with a 100 mV supply step
* ===========================================================================
* supply_step.sp  whole converter, supply step at cycle 40
* ===========================================================================

.include ../netlist/firm_halver.spice
.include ../netlist/sequencer_cosim.spice

* cosimulated sequencer, clock-to-Q as at the slow corner
.model sequencer_rtl d_cosim simulation="$ROOT/build/sequencer/sequencer.so"
+ delay=500p

.param iref = 40u

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------

* supply steps by 100 mV toward mid-range at cycle 40 of the second
* conversion, or down with down=1
.param down  = 0
.param vstep = '(down > 0 || vdd > 1.2) ? -0.1 : 0.1'
vdd   vdd   0  pwl(0 {vdd} 13600n {vdd} 13610n {vdd+vstep})
* reference: a current source with 1.2 V of compliance
vrsup rsup  0  1.2
iref  rsup  iref_pin  {iref}
dref  iref_pin rsup  dbench

* ---------------------------------------------------------------------------
* Photodiode, clock, reset and start
* ---------------------------------------------------------------------------

* photodiode
iin   pdk   in_pin    27.3u
cpd   in_pin 0  2p
dpd   in_pin pdk  dbench
vpdk  pdk   0  1.2

vstart start_src 0  pwl(0 0 850n 0 850.2n {vdd} 13600n {vdd} 13600.2n 0)
rstart start_src start  50
vclk   clk_src   0  pulse(0 {vdd} 100n 200p 200p 49.8n 100n)
rclk   clk_src   clk  50
vrst   rst_src   0  pwl(0 0 750n 0 750.2n {vdd})
rrst   rst_src   rst_n  50

* ---------------------------------------------------------------------------
* Converter
* ---------------------------------------------------------------------------

xdut vdd 0 in_pin iref_pin clk rst_n start
+ code0 code1 code2 code3 code4 code5 code6 code7 valid firm_halver

.model dbench d(is=1e-15 n=1)
.option num_threads=1
.save v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vdd) v(xdut.vdda)

.control
* Start from zero with reset held, because hold capacitors behind open
* switches leave the operating point without a unique solution. VDDA needs
* about 600 ns to settle when slow, and the sequencer's warm-up
* after reset puts the first conversion at 1500 ns.
tran 1n 17.90u uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(vdd) v(xdut.vdda)
.endc
.end
