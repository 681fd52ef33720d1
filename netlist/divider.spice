* ===========================================================================
* divider.spice  ratio-independent divide-by-two with S2I cells
* ===========================================================================

* ---------------------------------------------------------------------------
* Complementary switch
* ---------------------------------------------------------------------------

.subckt divider_switch a b on on_n VDD VSS wn=0.5u wp=0.5u l=0.13u ng=1
XMn   a    on   b    VSS  sg13_lv_nmos w={wn} l={l} ng={ng}
XMp   a    on_n b    VDD  sg13_lv_pmos w={wp} l={l} ng={ng}
.ends divider_switch

* ---------------------------------------------------------------------------
* S2I NMOS cell
* ---------------------------------------------------------------------------

* The coarse NMOS samples as a diode while its gate switch is closed, and the
* fine PMOS supplies J from VREFP meanwhile. In the fine half-cycle the fine
* PMOS is the diode, so the cell ends sampling at VE = VDD - VSG(fine at J).
* Gate switches sit near mid-rail, where a narrow pair barely conducts at the
* slow corner, so they are 4u wide. The held current still carries the
* output conductance times the gap between the coarse-phase node and VE,
* which is 110 to 160 mV at tt.
.subckt divider_ncell node VREFP c c_n f f_n VDD VSS coarse_switch=4u coarse_fingers=1
XMc   node gc   VSS  VSS  sg13_lv_nmos w=16u  l=8u   ng=4  $ J + 20 uA saturated at VE when slow and hot
XMf   node gf   VDD  VDD  sg13_lv_pmos w=24u  l=2u   ng=4  $ fine unit, low gout, VE near the coarse VGS

* Gate switches
XSc   node gc   c    c_n  VDD VSS divider_switch wn={coarse_switch} wp={coarse_switch} ng={coarse_fingers} $ coarse diode settles when slow
XSr   VREFP gf  c    c_n  VDD VSS divider_switch wn=4u   wp=4u               $ fine gate reaches VREFP in the coarse half
XSf   node gf   f    f_n  VDD VSS divider_switch wn=4u   wp=4u               $ fine diode settles when slow

* Hold capacitors
XCc   gc   VSS  cap_cmim w=20u l=20u                         $ 590 fF, dilutes the drain coupling
XCf   gf   VDD  cap_cmim w=26u l=26u                         $ 1 pF, dilutes the drain coupling
.ends divider_ncell

* ---------------------------------------------------------------------------
* S2I PMOS cell
* ---------------------------------------------------------------------------

* The sink takes 2J, the fine PMOS gives J and the coarse PMOS gives J plus
* the signal. The sink gate is sampled from VBN and held on its own
* capacitor. It opens with the coarse switch, before the fine switch closes,
* so that the fine step absorbs its injection.
.subckt divider_pcell node VREFP VBN c c_n f f_n VDD VSS
XMc   node gc   VDD  VDD  sg13_lv_pmos w=48u  l=3u   ng=8  $ VSG at J + 10 uA matches the fine unit at J
XMf   node gf   VDD  VDD  sg13_lv_pmos w=24u  l=2u   ng=4  $ fine unit, same as the N cells
XMs   node gs   VSS  VSS  sg13_lv_nmos w=8u   l=8u   ng=2  $ two VBN units, 2J

* Gate switches
XSc   node gc   c    c_n  VDD VSS divider_switch wn=4u   wp=4u               $ as the N cells
XSr   VREFP gf  c    c_n  VDD VSS divider_switch wn=4u   wp=4u               $ as the N cells
XSf   node gf   f    f_n  VDD VSS divider_switch wn=4u   wp=4u               $ as the N cells
XSs   VBN  gs   c    c_n  VDD VSS divider_switch wn=1u   wp=1u               $ sink gate, low leakage when fast

* Hold capacitors
XCc   gc   VDD  cap_cmim w=26u l=26u                         $ 1 pF, dilutes the drain coupling
XCf   gf   VDD  cap_cmim w=26u l=26u                         $ 1 pF, same as the N cells
XCs   gs   VSS  cap_cmim w=20u l=20u                         $ 590 fF, sink droop when fast
.ends divider_pcell

* ---------------------------------------------------------------------------
* Divider
* ---------------------------------------------------------------------------

.subckt divider DB CB VE VREFP VBN n1_c n1_c_n n1_f n1_f_n n23_c n23_c_n n23_f n23_f_n
+ p4_c p4_c_n p4_f p4_f_n pr_c pr_c_n pr_f pr_f_n n1_d n1_d_n n2_d n2_d_n
+ n3_d n3_d_n p4_d p4_d_n pr_d pr_d_n pr_cb pr_cb_n p4_cb p4_cb_n
+ n1_k n1_k_n n2_k n2_k_n n3_k n3_k_n p4_k p4_k_n pr_k pr_k_n db_k db_k_n
+ VDD VSS

* Memory cells
* N2 and N3 are separate instances so that each has its own mismatch.
* Their joint coarse loop is the fastest in the converter, and a 4u gate
* switch (24 kohm at slow) left it 46 degrees of phase margin.
XN1   n1   VREFP n1_c  n1_c_n  n1_f  n1_f_n  VDD VSS divider_ncell
XN2   n2   VREFP n23_c n23_c_n n23_f n23_f_n VDD VSS divider_ncell coarse_switch=16u coarse_fingers=4
XN3   n3   VREFP n23_c n23_c_n n23_f n23_f_n VDD VSS divider_ncell coarse_switch=16u coarse_fingers=4
XP4   p4   VREFP VBN p4_c p4_c_n p4_f p4_f_n VDD VSS divider_pcell
XPR   pr   VREFP VBN pr_c pr_c_n pr_f pr_f_n VDD VSS divider_pcell

* Bus switches
* Every transfer crosses two of them, and the drop moves the delivering cell
* off its VE by I x 2R, so they are as wide as the bus capacitance allows.
XD1   n1   DB   n1_d  n1_d_n  VDD VSS divider_switch wn=64u wp=64u ng=16  $ about 100 Ohm at tt
XD2   n2   DB   n2_d  n2_d_n  VDD VSS divider_switch wn=64u wp=64u ng=16  $ as N1
XD3   n3   DB   n3_d  n3_d_n  VDD VSS divider_switch wn=64u wp=64u ng=16  $ as N1
XD4   p4   DB   p4_d  p4_d_n  VDD VSS divider_switch wn=64u wp=64u ng=16  $ as N1
XDR   pr   DB   pr_d  pr_d_n  VDD VSS divider_switch wn=64u wp=64u ng=16  $ as N1
XB4   p4   CB   p4_cb p4_cb_n VDD VSS divider_switch wn=64u wp=64u ng=16  $ as N1
XBR   pr   CB   pr_cb pr_cb_n VDD VSS divider_switch wn=64u wp=64u ng=16  $ as N1

* Park switches
XK1   n1   VE   n1_k  n1_k_n  VDD VSS divider_switch wn=2u  wp=2u         $ parked current only, the drop is reversible
XK2   n2   VE   n2_k  n2_k_n  VDD VSS divider_switch wn=2u  wp=2u         $ as N1
XK3   n3   VE   n3_k  n3_k_n  VDD VSS divider_switch wn=2u  wp=2u         $ as N1
XK4   p4   VE   p4_k  p4_k_n  VDD VSS divider_switch wn=2u  wp=2u         $ as N1
XKR   pr   VE   pr_k  pr_k_n  VDD VSS divider_switch wn=2u  wp=2u         $ as N1
XKB   DB   VE   db_k  db_k_n  VDD VSS divider_switch wn=2u  wp=2u         $ brings the bus to VE between transfers

* Bus capacitor
* The joint N2 and N3 loop's margin at slow is set by the coarse gate switch,
* and this capacitor moves it by less than a degree.
XCdb  DB   VSS  cap_cmim w=26u l=26u                         $ 1 pF

.ends divider
