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
XMc   mr   gc   VSS  VSS  sg13_lv_nmos w=20u l=4u  ng=5    $ 95 uA saturated at VE when slow and hot
XMf   mr   gf   VDD  VDD  sg13_lv_pmos w=60u l=1u  ng=10   $ 2.5 fine units, 50 uA at VREFP

* Gate switches
* MR holds for up to 7.8 us, so its gate switches are long for low leakage.
XSc   mr   gc   mr_c mr_c_n VDD VSS input_memory_switch wn=1u   wp=1u   l=0.5u  $ coarse diode, long against leakage
XSr   VREFP gf  mr_c mr_c_n VDD VSS input_memory_switch wn=0.5u wp=0.5u l=0.5u  $ reference, long against leakage
XSf   mr   gf   mr_f mr_f_n VDD VSS input_memory_switch wn=0.5u wp=0.5u l=0.5u  $ fine diode, long against leakage

* Hold capacitors
XCc   gc   VSS  cap_cmim w=26u l=26u                         $ 1 pF, drift over a whole conversion
XCf   gf   VDD  cap_cmim w=18u l=18u                         $ 490 fF, drift and fine injection

* Bus and park switches
XSi   mr   IN   mr_in mr_in_n VDD VSS input_memory_switch wn=16u wp=16u ng=4  $ carries the photodiode current
XSb   mr   CB   mr_cb mr_cb_n VDD VSS input_memory_switch wn=16u wp=16u ng=4  $ same as the divider bus switches
XSk   mr   VE   mr_k  mr_k_n  VDD VSS input_memory_switch wn=2u  wp=2u        $ parked current only

* IN park load
* A copy of a cell in its coarse phase keeps IN near VE whenever MR is not
* sampling it, so the photodiode never charges toward a rail.
XSp   IN   pk   in_k  in_k_n  VDD VSS input_memory_switch wn=4u  wp=4u  ng=2 $ up to 40 uA, small drop
XMpp  pk   VREFP VDD  VDD  sg13_lv_pmos w=24u l=1u  ng=4    $ fine unit, J
XMpn  pk   pk   VSS  VSS  sg13_lv_nmos w=8u  l=4u  ng=2    $ divider coarse size, J + signal as a diode

.ends input_memory
