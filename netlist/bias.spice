* ===========================================================================
* bias.spice  reference steering, bias lines and the VDDA regulator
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

.subckt bias IREF DB VDDA VREFP VBN VE iref_d iref_d_n iref_b iref_b_n trk trk_n VDD VSS
+ loop_open=0

* IREF steering
XSd   IREF DB   iref_d iref_d_n VDD VSS bias_switch wn=4u wp=4u ng=2    $ IREF current only, DB sets the voltage
XSb   IREF dio  iref_b iref_b_n VDD VSS bias_switch wn=4u wp=4u ng=2    $ as the bus side

* VBN diode and track switch
* While IREF is on the divider the track switch is open and VBN holds on
* its capacitor, so every J sink and the regulator keep their currents.
* A VBN unit is a composite on one gate, an upper 16u/1u over a lower
* 4u/1u in triode, as every J sink of the cells.
XMd1  dio  dio  md1  VSS  sg13_lv_nmos w=16u l=1u   ng=4   $ VBN unit
XMd1s md1  dio  VSS  VSS  sg13_lv_nmos w=4u  l=1u   ng=1   $ its lower half
XMd2  dio  dio  md2  VSS  sg13_lv_nmos w=16u l=1u   ng=4   $ second unit, the pair takes the whole of IREF
XMd2s md2  dio  VSS  VSS  sg13_lv_nmos w=4u  l=1u   ng=1   $ its lower half
XSt   dio  VBN  trk  trk_n VDD VSS bias_switch wn=8u wp=8u ng=2        $ several pF of sink gates recover within a coarse half
XCn   VBN  VSS  cap_cmim w=26u l=26u                         $ 1 pF, holds VBN while IREF is steered

* Diode keeper
* Two fine units feed the diode while IREF is in the divider, so the diode
* node stays near VBN and tracking can resume 3 ns after IREF returns. An
* empty diode node had pulled VBN down by 85 mV as P4 sampled its sink gate.
XMk1  kp   VREFP VDDA VDDA sg13_lv_pmos w=48u l=1u ng=8   $ fine unit, J
XMk2  kp   VREFP VDDA VDDA sg13_lv_pmos w=48u l=1u ng=8   $ second unit, the pair stands in for IREF
XSk   kp   dio  iref_d iref_d_n VDD VSS bias_switch wn=4u wp=4u ng=2  $ as the steering switches

* Set point
* The sense diode puts vs at VDDA - VSG(J). The replica fine unit copies
* the sense current at the same VSG and VSD into the N coarse replica, so
* vm = VGS(N at J) and does not follow VDDA. The loop makes vs = vm.
XMps  vs   vs   VDDA VDDA sg13_lv_pmos w=48u l=1u   ng=8   $ fine unit
XMns  vs   VBN  mns  VSS  sg13_lv_nmos w=16u l=1u   ng=4   $ VBN unit, J at the VE of the cells' sinks
XMnss mns  VBN  VSS  VSS  sg13_lv_nmos w=4u  l=1u   ng=1   $ its lower half
XMpr  vm   vs   VDDA VDDA sg13_lv_pmos w=48u l=1u   ng=8   $ fine unit
XMnr  vm   vm   mnr  VSS  sg13_lv_nmos w=32u l=1u   ng=8   $ N coarse replica, four units as N1
XMnrs mnr  vm   VSS  VSS  sg13_lv_nmos w=16u l=2u   ng=4   $ its lower half, as N1
XCm   vm   VSS  cap_cmim w=26u l=26u                         $ 1 pF, filters VDDA's coupling through the replica's well

* Error amplifier
* PMOS inputs at 0.27 to 0.42 V. The tail capacitor takes the input
* signal past the mirror above a few MHz, so the mirror adds no phase.
XMbn  pb   VBN  mbn  VSS  sg13_lv_nmos w=4u  l=1u   ng=1   $ a quarter of a VBN unit, J/4
XMbns mbn  VBN  VSS  VSS  sg13_lv_nmos w=1u  l=1u   ng=1   $ its lower half
XMbp  pb   pb   VDD  VDD  sg13_lv_pmos w=16u l=2u   ng=2   $ tail reference
XMt   tail pb   VDD  VDD  sg13_lv_pmos w=64u l=2u   ng=8   $ 18 uA, saturated with 0.18 V when slow
XCt   tail VSS  cap_cmim w=26u l=26u                         $ 1 pF
XM1a  ya   vs   tail tail sg13_lv_pmos w=16u l=1u   ng=2   $ weak inversion for gm, bodies on the tail
XM1b  yb   vm   tail tail sg13_lv_pmos w=16u l=1u   ng=2   $ as M1a
XM2b  yb   yb   VSS  VSS  sg13_lv_nmos w=2u  l=2u   ng=1   $ small, the mirror pole stays above 100 MHz
XM2a  ya   yb   VSS  VSS  sg13_lv_nmos w=2u  l=2u   ng=1   $ as M2b

* Start-up
* With VDDA at zero both inputs sit at VSS and ya would rise only by the
* input offset. Until VDDA passes a threshold, su pulls vm and ya up from
* VDD so that the amplifier turns the pass device on at once.
XMsp  su   pb   VDD  VDD  sg13_lv_pmos w=1u  l=2u   ng=1   $ a fraction of a uA
XMsd  su   VDDA VSS  VSS  sg13_lv_nmos w=1u  l=1u   ng=1   $ releases su once VDDA passes VTN
XMsu  VDD  su   vm   VSS  sg13_lv_nmos w=1u  l=1u   ng=1   $ off with su low in operation
XMsy  VDD  su   ya   VSS  sg13_lv_nmos w=1u  l=1u   ng=1   $ as msu

* Compensation
* VDDA and ya are the slow nodes. The capacitor integrates at ya for the
* DC accuracy, and VDDA's error after a load step decays with Rz Cc, so
* Cc is small and the fast path at M3's source returns the phase.
XRz   ya   yz   VSS  rppd w=1u l=120u                        $ 31 kOhm, sets the mid-band gain at ya
XCc   yz   VSS  cap_cmim w=18u l=18u                         $ 0.5 pF, Rz Cc of 16 ns for a short tail

* Pass device
* The pass device mirrors a diode at gp, so its gate is driven from a low
* impedance and the gate pole sits near 200 MHz.
XM3   gp   ya   s3   VSS  sg13_lv_nmos w=4u  l=0.5u ng=1   $ 12 to 30 uA, small gate on ya
XR3   s3   VSS  VSS  rppd w=1u l=4u                          $ 1 kOhm, lets Cf move M3's source
XM4   gp   gp   VDD  VDD  sg13_lv_pmos w=24u l=0.13u ng=4  $ a 16th of the pass device
* The loops bench sets loop_open=1, which shrinks the pass device to one
* narrow finger, so that a copy outside the block closes the regulator's
* loop through the bench's injection at the pass gate.
XM5   VDDA gp   VDD  VDD  sg13_lv_pmos w={384u - 383.85u*loop_open} l=0.13u ng={64 - 63*loop_open} $ 550 uA with 0.156 V when slow

* Fast path
* A dip of VDDA pulls M3's source down through Cf and turns the pass
* device up within the gate pole, ahead of the amplifier. Cf returns to
* M3's source rather than to gp, because gp follows VDD and a capacitor
* there put 30 to 60 mV of a 10 ns supply step onto VDDA.
XCf   VDDA s3   cap_cmim w=82u l=82u                         $ 10 pF

* Decoupling
* The cells step VDDA's load by up to 40 uA at sampling events. 60 pF
* and the fast path keep the first dip near 3 mV. Thin oxide is
* eight times denser than cap_cmim and stays inverted at every corner.
XCd   VSS  VDDA VSS  VSS  sg13_lv_nmos w=1000u l=5u ng=200 $ 60 pF

* VREFP line
* Every sampling cell connects a 3 pF fine hold capacitor to VREFP, so the
* line carries a large capacitor to keep the kick within a few mV.
XMrp  VREFP VREFP VDDA VDDA sg13_lv_pmos w=48u l=1u ng=8   $ fine unit as diode at J
XMrn  VREFP VBN mrn  VSS  sg13_lv_nmos w=16u l=1u   ng=4   $ VBN unit, J
XMrns mrn  VBN  VSS  VSS  sg13_lv_nmos w=4u  l=1u   ng=1   $ its lower half
XCr   VREFP VDDA cap_cmim w=40u l=40u                        $ 2.4 pF, absorbs the fine-gate charge sharing

* VE line
* A fine unit as a diode against a J sink puts the line at VE. It sources
* parked N-cell currents freely and absorbs up to J from parked P cells.
XMlp  VE   VE   VDDA VDDA sg13_lv_pmos w=48u l=1u   ng=8   $ fine unit, line at the VE density
XMln  VE   VBN  mln  VSS  sg13_lv_nmos w=16u l=1u   ng=4   $ VBN unit, J
XMlns mln  VBN  VSS  VSS  sg13_lv_nmos w=4u  l=1u   ng=1   $ its lower half
XCl   VE   VDDA cap_cmim w=26u l=26u                         $ 1 pF, holds the line through park edges

.ends bias
