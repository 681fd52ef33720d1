* ===========================================================================
* comparator.spice  auto-zeroed push-pull current comparator
* ===========================================================================

.subckt comparator CB CMPO VREFP VBN az az_n cl cl_n VDDA VDD VSS

* VE clamp replica
* The replica runs at four times J all the time, so that it pulls the bus in
* from a rail within bit-cycle 4. It sits on VDDA like the cells, so its
* diode node is VE. Its sink gates stay on VBN because switching their gates
* onto VBN as the clamp closes pulled VBN down while PR's sink sampled it.
XMcp  ve   ve   VDDA VDDA sg13_lv_pmos w=48u  l=1u   ng=8  $ fine PMOS unit of the cells, J each, so VE matches the bias line
XMcq  ve   ve   VDDA VDDA sg13_lv_pmos w=48u  l=1u   ng=8  $ second fine unit
XMcr  ve   ve   VDDA VDDA sg13_lv_pmos w=48u  l=1u   ng=8  $ third fine unit
XMcs  ve   ve   VDDA VDDA sg13_lv_pmos w=48u  l=1u   ng=8  $ fourth fine unit
XMcn  ve   VBN  mcn_m VSS sg13_lv_nmos w=16u l=1u ng=4  $ VBN unit of the bias, sinks J
XMcns mcn_m VBN  VSS  VSS  sg13_lv_nmos w=4u  l=1u   ng=1   $ self-cascode half of the VBN unit
XMco  ve   VBN  mco_m VSS sg13_lv_nmos w=16u l=1u ng=4  $ second VBN unit
XMcos mco_m VBN  VSS  VSS  sg13_lv_nmos w=4u  l=1u   ng=1   $ self-cascode half of the VBN unit
XMct  ve   VBN  mct_m VSS sg13_lv_nmos w=16u l=1u ng=4  $ third VBN unit
XMcts mct_m VBN  VSS  VSS  sg13_lv_nmos w=4u  l=1u   ng=1   $ self-cascode half of the VBN unit
XMcu  ve   VBN  mcu_m VSS sg13_lv_nmos w=16u l=1u ng=4  $ fourth VBN unit
XMcus mcu_m VBN  VSS  VSS  sg13_lv_nmos w=4u  l=1u   ng=1   $ self-cascode half of the VBN unit

* Bus clamp
XMsn  CB   cl   ve   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 $ conducts at every VE, small for low injection
XMsp  CB   cl_n ve   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ cancels the NMOS gate feedthrough

* Replica bus
* The replica bus is clamped and released with CB and then holds, so that a
* supply step before or after the release reaches both stages alike.
XMdn  rb   cl   ve   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 $ same as the bus clamp
XMdp  rb   cl_n ve   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ same as the bus clamp
XCrb  rb   VSS  cap_cmim w=26u l=26u                         $ 1 pF, matches the bus so that clamp kicks cancel

* Coupling capacitors
XCcm  mi   CB   cap_cmim w=10u l=10u                         $ 150 fF, bottom plate on the bus
XCcr  ri   rb   cap_cmim w=10u l=10u                         $ matches the main coupling capacitor

* Main push-pull stage
XMmn  mo   mi   VSS  VSS  sg13_lv_nmos w=0.5u l=1u   ng=1  $ long for gain and low crowbar current
XMmp  mo   mi   VDD  VDD  sg13_lv_pmos w=1.5u l=1u   ng=1  $ trip point near mid-supply
XMan  mi   az   mo   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 $ auto-zero switch
XMap  mi   az_n mo   VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 $ auto-zero switch

* Replica push-pull stage
XMrn  ro   ri   VSS  VSS  sg13_lv_nmos w=0.5u l=1u   ng=1  $ same as the main stage
XMrp  ro   ri   VDD  VDD  sg13_lv_pmos w=1.5u l=1u   ng=1  $ same as the main stage
XMbn  ri   az   ro   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same as the main switch
XMbp  ri   az_n ro   VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 $ same as the main switch

* Difference stage
XM2a  na   mo   VSS  VSS  sg13_lv_nmos w=0.5u l=1u   ng=1  $ copy of the push-pull NMOS
XM2b  n2   ro   VSS  VSS  sg13_lv_nmos w=0.5u l=1u   ng=1  $ copy of the push-pull NMOS
XM2c  na   na   VDD  VDD  sg13_lv_pmos w=1u   l=0.5u ng=1  $ mirror diode
XM2d  n2   na   VDD  VDD  sg13_lv_pmos w=1u   l=0.5u ng=1  $ mirror output

* Gain stage
XM3p  n3   n2   VDD  VDD  sg13_lv_pmos w=1u   l=0.5u ng=1  $ copy of the mirror, trips at its balance
XM3a  n3   mo   VSS  VSS  sg13_lv_nmos w=0.25u l=1u  ng=1  $ half sink on each stage output
XM3b  n3   ro   VSS  VSS  sg13_lv_nmos w=0.25u l=1u  ng=1  $ loads both stages equally

* Output inverter
XM4n  CMPO n3   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ full-swing output
XM4p  CMPO n3   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ full-swing output

.ends comparator
