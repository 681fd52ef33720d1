rail testbench: VDDA, VREFP and VE under load and supply steps
* ===========================================================================
* rail.sp  bias block alone, cell rail under load and supply steps
* ===========================================================================

.option num_threads=1

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------

* The cells draw 300 to 450 uA from VDDA and step it by up to 40 uA at a
* sampling event. The supply steps by 100 mV toward mid-range in 10 ns.
.param iload  = 350u
.param istep  = 40u
.param tload  = 2u
.param tsupply = 3u
.param vstep  = '(vdd <= 1.2) ? 0.1 : -0.1'

.model dbench d(is=1e-15 n=1)

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------

vdd   vdd   0  pwl(0 {vdd} {tsupply} {vdd} {tsupply + 10n} {vdd + vstep})
vrsup rsup  0  1.2
iref  rsup  iref_pin  40u
dref  iref_pin rsup  dbench

* IREF on the bias and VBN tracking, each drive through 100 Ohm
eon   on_src   0  vdd 0 1
roff  off      0  100
ron   on_src   on 100

xdut  iref_pin db vdda vrefp vbn ve off on on off on off vdd 0 bias
rdb   db    ve  10k

* ---------------------------------------------------------------------------
* Cell load
* ---------------------------------------------------------------------------

* Two NMOS mirrors stand for the cells: they sink nothing at VDDA = 0, so
* the rail starts from zero as in the converter. Their references come
* from their own supply, and vload reads their current.
vlsup lsup  0  1.2
iref_load  lsup  gload  {iload}
xmld  gload gload 0 0 sg13_lv_nmos w=40u l=0.5u ng=8
xmlo  sink  gload 0 0 sg13_lv_nmos w=40u l=0.5u ng=8
istep_src  lsup  gstep  pulse(0 {istep} {tload} 200p 200p 600n 4u)
rstep      gstep 0  100meg
xmsd  gstep gstep 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xmso  sink  gstep 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
vload vdda  sink  0

.control
* Start from zero, because hold capacitors and the start-up node leave
* the operating point without a unique solution.
tran 0.2n 3.6u uic

* levels and bias current before the load step
meas tran vdda_v   find v(vdda)  at=1.9u
meas tran vrefp_v  find v(vrefp) at=1.9u
meas tran ve_v     find v(ve)    at=1.9u
meas tran vm_v     find v(xdut.vm) at=1.9u
meas tran supply   find i(vdd)   at=1.9u
meas tran load     find i(vload) at=1.9u
let bias_current_ua = (-supply - load)*1e6
let set_point_mv = (vrefp_v - vm_v)*1e3

* start-up: last time VDDA is more than 1 mV from its level at 1.9 us
let error = abs(v(vdda) - vdda_v)
meas tran settled when error=1e-3 fall=last from=0 to=1.9u
let startup_ns = settled*1e9

* load step: first dip, error 40 ns after the edge against the level
* 500 ns later, and the static change
meas tran vstep_min   min  v(vdda) from=2u to=2.2u
meas tran vstep_40    find v(vdda) at=2.04u
meas tran vstep_end   find v(vdda) at=2.54u
let load_step_peak_mv   = (vstep_min - vdda_v)*1e3
let load_step_40ns_mv   = (vstep_40 - vstep_end)*1e3
let load_step_static_mv = (vstep_end - vdda_v)*1e3

* supply step
meas tran vsup_before find v(vdda) at=2.99u
meas tran vsup_max    max  v(vdda) from=3u to=3.6u
meas tran vsup_min    min  v(vdda) from=3u to=3.6u
meas tran vsup_end    find v(vdda) at=3.59u
let supply_up = vsup_max - vsup_before
let supply_down = vsup_before - vsup_min
if supply_down > supply_up
  let supply_step_mv = supply_down
else
  let supply_step_mv = supply_up
end
let supply_step_mv = supply_step_mv*1e3
let supply_step_final_mv = (vsup_end - vsup_before)*1e3

echo "vdda_v = $&vdda_v"
echo "vrefp_v = $&vrefp_v"
echo "ve_v = $&ve_v"
echo "set_point_mv = $&set_point_mv"
echo "bias_current_ua = $&bias_current_ua"
echo "startup_ns = $&startup_ns"
echo "load_step_peak_mv = $&load_step_peak_mv"
echo "load_step_40ns_mv = $&load_step_40ns_mv"
echo "load_step_static_mv = $&load_step_static_mv"
echo "supply_step_mv = $&supply_step_mv"
echo "supply_step_final_mv = $&supply_step_final_mv"
.endc

.end
