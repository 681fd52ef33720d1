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
* Input memory
* ---------------------------------------------------------------------------

* MR is an S2I NMOS cell at 2.5 J (50 uA), so its loop stays alive
* against the photodiode at zero signal.
.subckt input_memory IN CB VE VREFP mr_c mr_c_n mr_f mr_f_n mr_in mr_in_n mr_cb mr_cb_n
+ mr_k mr_k_n in_k in_k_n VDD VSS

* Memory transistors
* The coarse memory is a self-cascode pair on one gate. The kit's NMOS gds
* hardly falls with length, while the lower device in triode degenerates the
* wide upper one and halves gds against a single device at the same VGS.
XMc   mr   gc   mc   VSS  sg13_lv_nmos w=20u l=1u  ng=4    $ cascode half, saturated at VE when slow
XMcs  mc   gc   VSS  VSS  sg13_lv_nmos w=6u  l=2u  ng=2    $ VGS at J + signal near VE, mc at 0.2 to 0.3 V
XMf   mr   gf   VDD  VDD  sg13_lv_pmos w=60u l=2u  ng=10   $ 2.5 fine units, 50 uA at VREFP

* Gate switches
* The memory gates tunnel far more than an off switch leaks, so the gate
* switches are short and sized to settle at the slow corner.
XSc   mr   gc   mr_c mr_c_n VDD VSS input_memory_switch wn=4u  wp=4u  l=0.13u       $ coarse diode settles when slow
XSr   VREFP gf  mr_c mr_c_n VDD VSS input_memory_switch wn=16u wp=16u l=0.13u ng=4 $ 1.5 pF reaches VREFP in the coarse half when slow
XSf   mr   gf   mr_f mr_f_n VDD VSS input_memory_switch wn=6u  wp=6u  l=0.13u       $ fine loop settles against the photodiode when slow

* Fine switch dummies
* Half-size dummies on the fine gate take back the charge of the fine switch
* as it opens. A drive skew of 30 ps still moves the held current by 15 nA
* at tt and 30 nA at fast, so the drive pair must stay matched.
XDn   gf   mr_f_n gf   VSS  sg13_lv_nmos w=3u  l=0.13u ng=1   $ half of the fine switch NMOS
XDp   gf   mr_f   gf   VDD  sg13_lv_pmos w=3u  l=0.13u ng=1   $ half of the fine switch PMOS

* Hold capacitors
XCc   gc   VSS  cap_cmim w=37u l=37u                         $ 2 pF, gate tunneling over a conversion
XCf   gf   VDD  cap_cmim w=32u l=32u                         $ 1.5 pF, fine step and drain coupling

* Bus and park switches
XSi   mr   IN   mr_in mr_in_n VDD VSS input_memory_switch wn=16u wp=16u ng=4  $ carries the photodiode current
XSb   mr   CB   mr_cb mr_cb_n VDD VSS input_memory_switch wn=64u wp=64u ng=16 $ divider bus switch size
XSk   mr   VE   mr_k  mr_k_n  VDD VSS input_memory_switch wn=2u  wp=2u        $ parked current only

* IN park load
* A copy of a cell in its coarse phase keeps IN near VE whenever MR is not
* sampling it, so the photodiode never charges toward a rail.
XSp   IN   pk   in_k  in_k_n  VDD VSS input_memory_switch wn=4u  wp=4u  ng=2 $ up to 40 uA, small drop
XMpp  pk   VREFP VDD  VDD  sg13_lv_pmos w=24u l=2u  ng=4    $ fine unit, J
XMpn  pk   pk   VSS  VSS  sg13_lv_nmos w=8u  l=4u  ng=2    $ divider coarse size, J + signal as a diode

.ends input_memory
