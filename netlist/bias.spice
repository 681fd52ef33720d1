* ===========================================================================
* bias.spice  reference steering and bias lines from IREF
* ===========================================================================

* ---------------------------------------------------------------------------
* Complementary switch
* ---------------------------------------------------------------------------

.subckt bias_switch a b on on_n VDD VSS wn=0.5u wp=0.5u l=0.13u ng=1
XMn   a    on   b    VSS  sg13_lv_nmos w={wn} l={l} ng={ng}
XMp   a    on_n b    VDD  sg13_lv_pmos w={wp} l={l} ng={ng}
.ends bias_switch

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* J is IREF/2 (20 uA). VBN is the gate of one NMOS unit (w=4u l=8u) at J,
* and VREFP the gate of one fine PMOS unit (w=24u l=2u ng=4) at J.
.subckt bias IREF DB VREFP VBN VE iref_d iref_d_n iref_b iref_b_n trk trk_n VDD VSS

* IREF steering
XSd   IREF DB   iref_d iref_d_n VDD VSS bias_switch wn=4u wp=4u ng=2    $ IREF current only, DB sets the voltage
XSb   IREF dio  iref_b iref_b_n VDD VSS bias_switch wn=4u wp=4u ng=2    $ as the bus side

* VBN diode and track switch
* While IREF is on the divider the track switch is open and VBN holds on
* its capacitor, so every sink keeps its current.
XMd   dio  dio  VSS  VSS  sg13_lv_nmos w=8u  l=8u  ng=2    $ two units, takes the whole of IREF
XSt   dio  VBN  trk  trk_n VDD VSS bias_switch wn=4u wp=4u                 $ VBN near mid-rail recovers within a coarse half when slow
XCn   VBN  VSS  cap_cmim w=26u l=26u                         $ 1 pF, holds VBN while IREF is steered

* VREFP replica
* Every sampling cell connects a 1 pF fine hold capacitor to VREFP, so the
* line carries a large capacitor to keep the kick within a few mV.
XMrn  VREFP VBN VSS  VSS  sg13_lv_nmos w=4u  l=8u  ng=1    $ one unit, J
XMrp  VREFP VREFP VDD VDD sg13_lv_pmos w=24u l=2u  ng=4    $ fine unit as diode at J
XCr   VREFP VDD cap_cmim w=40u l=40u                         $ 2.4 pF, absorbs the fine-gate charge sharing

* VE line
* A fine unit as a diode against a J sink puts the line at VE. It sources
* parked N-cell currents freely and absorbs up to J from parked P cells.
XMlp  VE   VE   VDD  VDD  sg13_lv_pmos w=24u l=2u  ng=4    $ fine unit, line at the VE density
XMln  VE   VBN  VSS  VSS  sg13_lv_nmos w=4u  l=8u  ng=1    $ one unit, J
XCl   VE   VDD  cap_cmim w=26u l=26u                         $ 1 pF, holds the line through park edges

.ends bias
