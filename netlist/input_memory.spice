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
.subckt input_memory_gate_switch a held on VSS w=2u l=0.13u ng=1
XMn   a    on   held VSS  sg13_lv_nmos w={w}   l={l}   ng={ng}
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
* Residue pair
* ---------------------------------------------------------------------------

* MR's second coarse and fine pair takes every residue sample from CB, at
* most 20 uA, so it is a divider N cell: six coarse units and one fine
* unit at the divider's densities, which put its coarse half at VE.
.subckt input_memory_residue node CB VE VREFP c cc cc_n fc fc_n p VDDA VDD VSS
XMc   node gc   mc   VSS  sg13_lv_nmos w=48u  l=1u   ng=12  $ six divider coarse units, 5 uA each at mid signal
XMcs  mc   gc   VSS  VSS  sg13_lv_nmos w=24u  l=2u   ng=6   $ lower half in triode, as the divider cells
XMf   node gf   VDDA VDDA sg13_lv_pmos w=48u  l=1u   ng=8   $ fine unit at J

* Gate switches on CB
XSr   VREFP gf  c    VSS  input_memory_gate_switch w=16u ng=4                 $ as the photodiode pair
* Its gate switches are the divider cells' 4u switches, each with a
* half-size dummy. With 8u switches and a fine dummy only, the residue
* after the first subtraction of 27.3 uA was 0.5 uA low and the conversion
* gave 170 at tt.
XScc  gc   CB   VE   cc   cc_n VSS input_memory_tswitch w=4u ng=1            $ as the divider cells' 4u gate switch
XSfc  gf   CB   VE   fc   fc_n VSS input_memory_tswitch w=4u ng=1            $ as the coarse switch
XDcc  gc   cc_n gc   VSS  sg13_lv_nmos w=2u  l=0.13u ng=1                      $ half of the inner coarse switch
XDfc  gf   fc_n gf   VSS  sg13_lv_nmos w=2u  l=0.13u ng=1                      $ half of the inner fine switch

* Precharge
* While the pair is idle its gates sit on the park line, which the bias
* makes as a replica of VREFP. Its fine gate then joins VREFP within a few
* mV when it samples, rather than across 0.5 V.
XPc   VE   gc   p    VSS  input_memory_gate_switch w=1u l=0.5u                 $ slow and long, low leakage while the pair holds
XPf   VE   gf   p    VSS  input_memory_gate_switch w=1u l=0.5u                 $ as the coarse gate

* Hold capacitors
XCc   gc   VSS  cap_cmim w=45u l=45u                         $ 3 pF, as the divider cells
XCf   gf   VDDA cap_cmim w=45u l=45u                         $ 3 pF, as the divider cells
.ends input_memory_residue

* ---------------------------------------------------------------------------
* Input memory
* ---------------------------------------------------------------------------

* MR has two pairs. The photodiode pair runs at 2.5 J (50 uA), so its loop
* stays alive against the photodiode at zero signal, and samples IN in
* cycles 0 and 1. The residue pair samples CB from the first subtraction
* on. Each pair's gate switches sit on its own side of its bus switch, so
* the drop of the bus switch cancels between sampling and delivery.
.subckt input_memory IN CB VE VREFP mr_c mr_ci mr_fi mr_fi_n mr_in mr_in_n mr_cb mr_cb_n
+ mr_k mr_k_n mr_o mr_o_n mr_p ms_c ms_cc ms_cc_n ms_fc ms_fc_n ms_cb ms_cb_n ms_k ms_k_n ms_p
+ in_k in_k_n VDDA VDD VSS

* Photodiode pair
* A single coarse device at the N coarse density tracks the bias replica's
* VGS at every corner. A self-cascode pair would need more than the 0.27 V
* of VE at fast, and at 2 um the gds of one device falls by only 10 %.
XMc   mr   gc   mc   VSS  sg13_lv_nmos w=28u  l=1u   ng=7   $ 2.5 uA/um at 70 uA mid signal, 4u fingers as the replica
XMo   mc   mr_o_n VSS VSS sg13_lv_nmos w=28u  l=0.13u ng=7 $ source switch, 2 mV at 77 uA, opens to switch the pair off
XMf   mr   gf   VDDA VDDA sg13_lv_pmos w=120u l=1u   ng=20  $ 2.5 fine units, 50 uA at VREFP

XSr   VREFP gf  mr_c  VSS input_memory_gate_switch w=16u ng=4  $ 1.5 pF reaches VREFP in the coarse half when slow
XSci  IN   gc   mr_ci VSS input_memory_gate_switch w=8u ng=2   $ 4u left the full-scale coarse loop 59 degrees when slow
XSfi  IN   gf   mr_fi VSS input_memory_gate_switch w=6u        $ fine loop settles against the photodiode when slow

* The photodiode sample is the one fine step whose injection no later step
* pairs, so the fine switch has a half-size dummy in antiphase. The coarse
* and reference switches have none, because a dummy holds VDD on its gate
* through the whole hold and tunnels into the held gate.
XDfi  gf   mr_fi_n gf  VSS  sg13_lv_nmos w=3u  l=0.13u ng=1   $ half of the IN fine switch

* Off and precharge
* Once the residue pair has taken over, the photodiode pair is switched
* off, its coarse through its source switch and its fine with its gate at
* VDDA, which saves its 50 uA for the rest of the conversion. From the
* rounding division on it is precharged from the park line, so that its
* fine gate joins VREFP within a few mV at the next photodiode sample
* rather than across 0.4 V. A switch from the coarse gate to VSS leaked
* 2 nA at fast, 105 C, and drifted the held input by 14 to 22 uA over
* 7.8 us.
XOf   gf   mr_o_n VDDA VDD sg13_lv_pmos w=2u   l=0.5u ng=1        $ the fine off with the coarse, 0.5u long for low leakage
XPc   VE   gc   mr_p  VSS input_memory_gate_switch w=1u l=0.5u $ as the residue pair's precharge
XPf   VE   gf   mr_p  VSS input_memory_gate_switch w=1u l=0.5u $ as the residue pair's precharge

XCc   gc   VSS  cap_cmim w=37u l=37u                         $ 2 pF, gate tunnelling over a conversion
XCf   gf   VDDA cap_cmim w=32u l=32u                         $ 1.5 pF, fine step and drain coupling

* Residue pair
Xres  ms   CB   VE   VREFP ms_c ms_cc ms_cc_n ms_fc ms_fc_n ms_p VDDA VDD VSS input_memory_residue

* Bus and park switches
* The IN and CB switches of the photodiode pair carry the same current when
* it samples and when it delivers, so they are alike and their drops match.
XSi   mr   IN   mr_in mr_in_n VDD VSS input_memory_switch wn=64u wp=64u ng=16 $ same as the CB switch
XSb   mr   CB   mr_cb mr_cb_n VDD VSS input_memory_switch wn=64u wp=64u ng=16 $ divider bus switch size
XSk   mr   VE   mr_k  mr_k_n  VDD VSS input_memory_switch wn=2u  wp=2u        $ parked current only
XSs   ms   CB   ms_cb ms_cb_n VDD VSS input_memory_switch wn=64u wp=64u ng=16 $ divider bus switch size
XSt   ms   VE   ms_k  ms_k_n  VDD VSS input_memory_switch wn=2u  wp=2u        $ parked current only

* IN park load
* A fine unit at VREFP feeds an NMOS at the N coarse density, which takes
* J plus the photodiode current, so IN parks at VE at mid signal. The NMOS
* gate senses IN itself, because the park switch drop of up to 20 mV would
* otherwise add to the diode voltage.
XSp   IN   pk   in_k  in_k_n  VDD VSS input_memory_switch wn=4u  wp=4u  ng=2 $ up to 60 uA
XMpp  pk   VREFP VDDA VDDA sg13_lv_pmos w=48u l=1u  ng=8   $ fine unit, J
XMpn  pk   IN   VSS  VSS  sg13_lv_nmos w=16u l=1u  ng=4    $ 2.5 uA/um at J + 20 uA mid signal

.ends input_memory
