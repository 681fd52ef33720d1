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
* Gate switch
* ---------------------------------------------------------------------------

* Held gates sit near VE, 0.27 to 0.41 V, where the PMOS half of a
* complementary switch never conducts, so a gate switch is one NMOS with a
* half-size dummy on the held side. The dummy takes back the channel charge
* and the gate feedthrough of the switch as it opens.
.subckt divider_gate_switch a held on on_n VSS w=2u
XMn   a    on   held VSS  sg13_lv_nmos w={w}   l=0.13u ng=1
XMd   held on_n held VSS  sg13_lv_nmos w={w/2} l=0.13u ng=1
.ends divider_gate_switch

* ---------------------------------------------------------------------------
* S2I NMOS cell
* ---------------------------------------------------------------------------

* The coarse NMOS samples as a diode while its gate switch is closed, and
* the fine PMOS supplies J from VREFP meanwhile. In the fine half-cycle the
* fine PMOS is the diode, so the cell ends sampling at V* = VREFP + d/gm.
* The gate switches close onto the bus side of the cell's bus switch
* (sense), which the same current crosses when the cell delivers, so the
* switch drop cancels.
.subckt divider_ncell node sense VREFP c c_n f f_n VDDA VDD VSS
+ units=6
XMc   node gc   mc   VSS  sg13_lv_nmos w={8u*units} l=1u ng={2*units}   $ 5 uA a unit at mid signal, so VGS sits at VE
* The pair is one composite device on one gate, not a cascode: the lower
* half in triode holds the upper one's source, and gout falls from 16 to
* about 4 uS at no cost in headroom.
XMcs  mc   gc   VSS  VSS  sg13_lv_nmos w={4u*units} l=2u ng={units}     $ in triode, cuts gout fourfold, long for matching
XMf   node gf   VDDA VDDA sg13_lv_pmos w=48u  l=1u   ng=8  $ fine unit at J, weak inversion for a high gm

* Gate switches
XSc   sense gc   c    c_n  VSS divider_gate_switch w=4u                  $ coarse diode settles, 6 kohm at 2u when slow
XSr   VREFP gf   c    c_n  VDD VSS divider_switch wn=16u wp=16u ng=4       $ 3 pF reaches VREFP in the coarse half when slow
XSf   sense gf   f    f_n  VSS divider_gate_switch w=4u                  $ fine diode settles when slow

* Hold capacitors
XCc   gc   VSS  cap_cmim w=45u l=45u                         $ 3 pF, dilutes the drain-to-gate coupling
XCf   gf   VDDA cap_cmim w=45u l=45u                         $ 3 pF, dilutes the drain-to-gate coupling
.ends divider_ncell

* ---------------------------------------------------------------------------
* S2I PMOS cell
* ---------------------------------------------------------------------------

* The sink takes 2J, the fine PMOS gives J and the coarse PMOS gives J plus
* the signal. The sink gate is sampled from VBN and held on its own
* capacitor. It opens with the coarse switch, before the fine switch
* closes, so that the fine step absorbs its injection. The held gates are
* ports, so that a cell that samples on a second bus can take a second
* pair of gate switches there.
.subckt divider_pcell node gc gf sense VREFP VBN c c_n cd cd_n fd fd_n VDDA VDD VSS
XMc   node gc   VDDA VDDA sg13_lv_pmos w=96u  l=1u   ng=24 $ fine-unit density at J + 20 uA, V* level with the N cells
XMf   node gf   VDDA VDDA sg13_lv_pmos w=48u  l=1u   ng=8  $ fine unit, same as the N cells
XMs   node gs   ms   VSS  sg13_lv_nmos w=32u  l=1u   ng=8  $ two VBN units, 2J
XMss  ms   gs   VSS  VSS  sg13_lv_nmos w=8u   l=1u   ng=2  $ self-cascode half of the VBN units

* Gate switches
XSc   sense gc   cd   cd_n VSS divider_gate_switch w=4u                       $ as the N cells
XSr   VREFP gf   c    c_n  VDD VSS divider_switch wn=16u wp=16u ng=4       $ as the N cells
XSf   sense gf   fd   fd_n VSS divider_gate_switch w=4u                       $ as the N cells
XSs   VBN  gs    c    c_n  VSS divider_gate_switch w=1u                       $ sink gate, low leakage when fast

* Hold capacitors
XCc   gc   VDDA cap_cmim w=45u l=45u                         $ 3 pF, as the N cells
XCf   gf   VDDA cap_cmim w=45u l=45u                         $ 3 pF, same as the N cells
XCs   gs   VSS  cap_cmim w=45u l=45u                         $ 3 pF, dilutes the drain-to-gate coupling
.ends divider_pcell

* ---------------------------------------------------------------------------
* Divider
* ---------------------------------------------------------------------------

.subckt divider DB CB VE VREFP VBN n1_c n1_c_n n1_f n1_f_n n23_c n23_c_n n23_f n23_f_n
+ p4_c p4_c_n p4_cd p4_cd_n p4_fd p4_fd_n p4_cc p4_cc_n p4_fc p4_fc_n
+ pr_c pr_c_n pr_f pr_f_n n1_d n1_d_n n2_d n2_d_n
+ n3_d n3_d_n p4_d p4_d_n pr_d pr_d_n pr_cb pr_cb_n p4_cb p4_cb_n
+ n1_k n1_k_n n2_k n2_k_n n3_k n3_k_n p4_k p4_k_n pr_k pr_k_n db_k db_k_n
+ VDDA VDD VSS

* Memory cells
* N2 and N3 are separate instances so that each has its own mismatch. N1
* holds I3 - I2, near zero signal, so it has four units to sit at VE at J.
XN1   n1   DB   VREFP n1_c  n1_c_n  n1_f  n1_f_n  VDDA VDD VSS divider_ncell units=4
XN2   n2   DB   VREFP n23_c n23_c_n n23_f n23_f_n VDDA VDD VSS divider_ncell
XN3   n3   DB   VREFP n23_c n23_c_n n23_f n23_f_n VDDA VDD VSS divider_ncell
XP4   p4   p4_gc p4_gf DB VREFP VBN p4_c p4_c_n p4_cd p4_cd_n p4_fd p4_fd_n VDDA VDD VSS divider_pcell
XPR   pr   pr_gc pr_gf DB VREFP VBN pr_c pr_c_n pr_c pr_c_n pr_f pr_f_n VDDA VDD VSS divider_pcell

* P4 gate switches on CB
XS4cc CB   p4_gc p4_cc p4_cc_n VSS divider_gate_switch w=4u                $ as the DB pair
XS4fc CB   p4_gf p4_fc p4_fc_n VSS divider_gate_switch w=4u                $ as the DB pair

* Bus switches
* Every transfer crosses two of them. The gate switches sense on the bus
* side, so only the difference of the drops between sampling and delivery
* remains, and they are as wide as the bus capacitance allows.
XD1   n1   DB   n1_d  n1_d_n  VDD VSS divider_switch wn=64u wp=64u ng=16  $ about 100 Ohm at tt
XD2   n2   DB   n2_d  n2_d_n  VDD VSS divider_switch wn=64u wp=64u ng=16  $ as N1
XD3   n3   DB   n3_d  n3_d_n  VDD VSS divider_switch wn=64u wp=64u ng=16  $ as N1
XD4   p4   DB   p4_d  p4_d_n  VDD VSS divider_switch wn=64u wp=64u ng=16  $ as N1
XDR   pr   DB   pr_d  pr_d_n  VDD VSS divider_switch wn=64u wp=64u ng=16  $ as N1
XB4   p4   CB   p4_cb p4_cb_n VDD VSS divider_switch wn=64u wp=64u ng=16  $ same as XD4, so P4's drops match on CB
XBR   pr   CB   pr_cb pr_cb_n VDD VSS divider_switch wn=64u wp=64u ng=16  $ same as XDR, so PR's drops match on CB

* Park switches
XK1   n1   VE   n1_k  n1_k_n  VDD VSS divider_switch wn=2u  wp=2u         $ parked current only, the drop is reversible
XK2   n2   VE   n2_k  n2_k_n  VDD VSS divider_switch wn=2u  wp=2u         $ as N1
XK3   n3   VE   n3_k  n3_k_n  VDD VSS divider_switch wn=2u  wp=2u         $ as N1
XK4   p4   VE   p4_k  p4_k_n  VDD VSS divider_switch wn=2u  wp=2u         $ as N1
XKR   pr   VE   pr_k  pr_k_n  VDD VSS divider_switch wn=2u  wp=2u         $ as N1
XKB   DB   VE   db_k  db_k_n  VDD VSS divider_switch wn=2u  wp=2u         $ brings the bus to VE between transfers

.ends divider
