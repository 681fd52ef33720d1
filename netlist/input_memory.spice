* ===========================================================================
* input_memory.spice  residue memory MR and IN park load
* ===========================================================================

* ---------------------------------------------------------------------------
* Complementary switch
* ---------------------------------------------------------------------------

.subckt input_memory_switch a b on on_n VDD VSS wn=0.5u wp=0.5u l=0.13u ng=1
XMn   a    on   b    VSS  sg13_lv_nmos w={wn} l={l} ng={ng}
XMp   a    on_n b    VDD  sg13_lv_pmos w={wp} l={l} ng={ng}
.ends input_memory_switch

* ---------------------------------------------------------------------------
* Gate switch
* ---------------------------------------------------------------------------

* Held gates sit near VE, 0.27 to 0.42 V, where the PMOS half of a
* complementary switch never conducts. Its junctions and drain leakage
* toward the VDD well charge the held gates by nA at fast, 105 C, so a gate
* switch is one NMOS.
.subckt input_memory_gate_switch a held on VSS w=2u ng=1
XMn   a    on   held VSS  sg13_lv_nmos w={w}   l=0.13u ng={ng}
.ends input_memory_gate_switch

* ---------------------------------------------------------------------------
* T-switch
* ---------------------------------------------------------------------------

* A gate switch and a second switch in series, whose middle is tied to VE
* while they are open. CB rests at a rail for several cycles after a
* decision, and a plain off switch from CB leaks about 9 nA into a held gate
* at fast, 105 C. The tie keeps the inner switch's VDS at the few mV
* between the held gate and VE.
.subckt input_memory_tswitch held bus VE on on_n VSS w=4u ng=1
XMi   held   on   middle VSS  sg13_lv_nmos w={w} l=0.13u ng={ng}
XMo   middle on   bus    VSS  sg13_lv_nmos w={w} l=0.13u ng={ng}
XMt   middle on_n VE     VSS  sg13_lv_nmos w=1u  l=0.13u ng=1
.ends input_memory_tswitch

* ---------------------------------------------------------------------------
* Input memory
* ---------------------------------------------------------------------------

* MR is an S2I NMOS cell at 2.5 J (50 uA), so its loop stays alive against
* the photodiode at zero signal. It samples IN in cycles 0 and 1 and CB in
* bit-cycle 8, and each bus has its own gate switches on its own side of
* the bus switch, so the drop of the bus switch cancels between sampling
* and delivery.
.subckt input_memory IN CB VE VREFP mr_c mr_c_n mr_ci mr_ci_n mr_fi mr_fi_n
+ mr_cc mr_cc_n mr_fc mr_fc_n mr_in mr_in_n mr_cb mr_cb_n
+ mr_k mr_k_n in_k in_k_n VDDA VDD VSS

* Memory transistors
* A single coarse device at the N coarse density tracks the bias replica's
* VGS at every corner. A self-cascode pair would need more than the 0.27 V
* of VE at fast, and at 2 um the gds of one device falls by only 10 %.
XMc   mr   gc   VSS  VSS  sg13_lv_nmos w=28u  l=1u   ng=7   $ 2.5 uA/um at 70 uA mid signal, 4u fingers as the replica
XMf   mr   gf   VDDA VDDA sg13_lv_pmos w=120u l=1u   ng=20  $ 2.5 fine units, 50 uA at VREFP

* Reference switch, closed in either coarse half
XSr   VREFP gf  mr_c  VSS input_memory_gate_switch w=16u ng=4  $ 1.5 pF reaches VREFP in the coarse half when slow

* Gate switches on IN
XSci  IN   gc   mr_ci VSS input_memory_gate_switch w=8u ng=2  $ 4u left the full-scale coarse loop 59 degrees when slow
XSfi  IN   gf   mr_fi VSS input_memory_gate_switch w=6u       $ fine loop settles against the photodiode when slow

* Gate switches on CB
XScc  gc   CB   VE   mr_cc mr_cc_n VSS input_memory_tswitch w=8u ng=2      $ two in series, as one 4u switch
XSfc  gf   CB   VE   mr_fc mr_fc_n VSS input_memory_tswitch w=12u ng=2     $ two in series, as one 6u switch

* Fine switch dummies
* Each fine switch has a half-size dummy in antiphase on the held side, and
* the two drives of a pair must stay matched. MR's photodiode sample is the
* one fine step whose injection no later step pairs, and the CB dummy keeps
* the residue step paired with P4's. The coarse and reference switches have
* none, because a dummy holds VDD on its gate through the whole hold and
* tunnels into the held gate. At fast, 105 C, dummies on every gate switch
* drifted MR by 4.6 uA over 7.8 us against 1.4 uA with these two.
XDfi  gf   mr_fi_n gf  VSS  sg13_lv_nmos w=3u  l=0.13u ng=1   $ half of the IN fine switch
XDfc  gf   mr_fc_n gf  VSS  sg13_lv_nmos w=6u  l=0.13u ng=2   $ half of the inner CB fine switch

* Hold capacitors
XCc   gc   VSS  cap_cmim w=37u l=37u                         $ 2 pF, gate tunnelling over a conversion
XCf   gf   VDDA cap_cmim w=32u l=32u                         $ 1.5 pF, fine step and drain coupling

* Bus and park switches
* The IN and CB switches carry the same current when MR samples and when
* it delivers, so they are alike and their drops match.
XSi   mr   IN   mr_in mr_in_n VDD VSS input_memory_switch wn=64u wp=64u ng=16 $ same as the CB switch
XSb   mr   CB   mr_cb mr_cb_n VDD VSS input_memory_switch wn=64u wp=64u ng=16 $ divider bus switch size
XSk   mr   VE   mr_k  mr_k_n  VDD VSS input_memory_switch wn=2u  wp=2u        $ parked current only

* IN park load
* A fine unit at VREFP feeds an NMOS at the N coarse density, which takes
* J plus the photodiode current, so IN parks at VE at mid signal. The NMOS
* gate senses IN itself, because the park switch drop of up to 20 mV would
* otherwise add to the diode voltage.
XSp   IN   pk   in_k  in_k_n  VDD VSS input_memory_switch wn=4u  wp=4u  ng=2 $ up to 60 uA
XMpp  pk   VREFP VDDA VDDA sg13_lv_pmos w=48u l=1u  ng=8   $ fine unit, J
XMpn  pk   IN   VSS  VSS  sg13_lv_nmos w=16u l=1u  ng=4    $ 2.5 uA/um at J + 20 uA mid signal

.ends input_memory
