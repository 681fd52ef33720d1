transfer bench: six conversions across the range at tt
* ===========================================================================
* transfer.sp  whole converter, six inputs back to back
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

vdd   vdd   0  {vdd}
* reference: a current source with 1.2 V of compliance
vrsup rsup  0  1.2
iref  rsup  iref_pin  {iref}
dref  iref_pin rsup  dbench

* ---------------------------------------------------------------------------
* Photodiode, clock, reset and start
* ---------------------------------------------------------------------------

* photodiode: six currents into IN, each changed halfway through the conversion before its own
iin   pdk   in_pin    pwl(0 0.1u 5600n 0.1u 5610n 4.95u 13600n 4.95u 13610n 10.05u 21600n 10.05u 21610n 19.9u 29600n 19.9u 29610n 20.1u 37600n 20.1u 37610n 39.8u)
cpd   in_pin 0  2p
dpd   in_pin pdk  dbench
vpdk  pdk   0  1.2

* start held high until the last conversion has begun
vstart start_src 0  pwl(0 0 850n 0 850.2n {vdd} 45600n {vdd} 45600.2n 0)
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
.save v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

.control
* Start from zero with reset held, because hold capacitors behind open
* switches leave the operating point without a unique solution. VDDA needs
* about 600 ns to settle when slow, and the sequencer's warm-up
* after reset puts the first conversion at 1500 ns.
tran 1n 49.90u uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.endc
.end
