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

* Clamp phases
* The replica pulls the bus in from a rail early in bit-cycle 4, but it
* stands a millivolt or more off VREFP by mismatch, and the cells' VE is
* VREFP itself. Once the bus has come in, a switch to VREFP takes over, so
* the auto-zero stores the bus at the line's own level. The line phase
* starts 4 ns after the auto-zero's first half ends, so that PR's
* reference switch is open before the bus's charge reaches VREFP, and it
* ends at once with cl.

* seen = cl and (az or seen)
XMan1 seen_n cl   sa   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic, minimum drive
XMan2 sa   az   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
XMan3 sa   seen VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
XMap1 seen_n cl   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic
XMap2 seen_n az   sp   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ logic, stacked pull-up
XMap3 sp   seen VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ logic, stacked pull-up
XMai  seen seen_n VSS VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
XMaj  seen seen_n VDD VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ logic

* half = cl and (seen and az_n or half), set as the first half ends
XMbn1 half_n cl   hb   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
XMbn2 hb   seen hc   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
XMbn3 hc   az_n VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
XMbn4 hb   half VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
XMbp1 half_n cl   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic
XMbp2 half_n half hp   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ logic, stacked pull-up
XMbp3 hp   seen VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ logic
XMbp4 hp   az_n VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ logic
XMbi  half half_n VSS VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
XMbj  half half_n VDD VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ logic

* line phase, half delayed on its rise only
XMlp  lp   half_n VDD VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ charges the delay capacitor
XRl   lp   lx   VSS  rppd w=0.5u l=68u                       $ 35 kOhm
XMlx  lx   half_n VSS VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ empties the capacitor as cl falls
XCl   lx   VSS  cap_cmim w=10u l=10u                         $ 150 fF, with the resistor about 4 ns
XMin  lxn  lx   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
XMip  lxn  lx   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ logic
XMfn  lf   lxn  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ line clamp drive
XMfp  lf   lxn  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ twice the NMOS
XMgn  lf_n lf   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ its complement
XMgp  lf_n lf   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ twice the NMOS

* replica phase = cl and not the line phase
XMna  rc_n cl   rcm  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 $ stacked NMOS
XMnb  rcm  lxn  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 $ stacked NMOS
XMpa  rc_n cl   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ NAND pull-up
XMpb  rc_n lxn  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ NAND pull-up
XMqn  rc   rc_n VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ replica phase drive
XMqp  rc   rc_n VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ twice the NMOS

* Bus clamp
XMsn  CB   rc   ve   VSS  sg13_lv_nmos w=4u   l=0.13u ng=1 $ pulls the bus in within 25 ns when slow
XMsp  CB   rc_n ve   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ helps at fast, where VE is lowest
XMln  CB   lf   VREFP VSS sg13_lv_nmos w=2u   l=0.13u ng=1 $ line clamp, settles the bus within 20 ns when slow
XMlq  CB   lf_n VREFP VDD sg13_lv_pmos w=1u   l=0.13u ng=1 $ as the replica switch
XMlm  CB   lf_n CB   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 $ half-size dummy, takes back the release charge
XMlr  CB   lf   CB   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 $ half-size dummy of the PMOS

* Replica bus
* The replica bus has the bus clamp's switches, returned to the replica
* node, and the bus's capacitance, so that the release kick and a supply
* step reach both stages alike.
XMdn  rb   rc   ve   VSS  sg13_lv_nmos w=4u   l=0.13u ng=1 $ same as the bus clamp
XMdp  rb   rc_n ve   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ same as the bus clamp
XMen  rb   lf   ve   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 $ same as the line clamp
XMeq  rb   lf_n ve   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ same as the line clamp
XMem  rb   lf_n rb   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 $ same as the line clamp's dummy
XMer  rb   lf   rb   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 $ same as the line clamp's dummy
XCrb  rb   VSS  cap_cmim w=26u l=26u                         $ 1 pF, as the bus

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
XM2a  na   mo   VSS  VSS  sg13_lv_nmos w=1u   l=2u   ng=1  $ push-pull NMOS ratio, four times its area for matching
XM2b  n2   ro   VSS  VSS  sg13_lv_nmos w=1u   l=2u   ng=1  $ as M2a
XM2c  na   na   VDD  VDD  sg13_lv_pmos w=1u   l=0.5u ng=1  $ mirror diode
XM2d  n2   na   VDD  VDD  sg13_lv_pmos w=1u   l=0.5u ng=1  $ mirror output

* Gain stage
XM3p  n3   n2   VDD  VDD  sg13_lv_pmos w=1u   l=0.5u ng=1  $ copy of the mirror, trips at its balance
XM3a  n3   mo   VSS  VSS  sg13_lv_nmos w=0.5u l=2u   ng=1  $ half of M2a on each stage output
XM3b  n3   ro   VSS  VSS  sg13_lv_nmos w=0.5u l=2u   ng=1  $ loads both stages equally

* Output inverter
XM4n  CMPO n3   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ full-swing output
XM4p  CMPO n3   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 $ full-swing output

.ends comparator
