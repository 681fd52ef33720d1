* ===========================================================================
* drivers.spice  phase generator and complementary switch drives
* ===========================================================================

* Every drive output is loaded by about 20 fF of switch gates and 10 fF of
* wire, and its last two inverters are sized for that 30 fF.

* ---------------------------------------------------------------------------
* Drive stages
* ---------------------------------------------------------------------------

.subckt drivers_buffer a q q_n VDD VSS
XMn1  q_n  a    VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ about 150 ps into 30 fF at tt
XMp1  q_n  a    VDD  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  $ twice the NMOS for equal edges
XMn2  q    q_n  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ same load as q_n
XMp2  q    q_n  VDD  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  $ twice the NMOS for equal edges
.ends drivers_buffer

* ---------------------------------------------------------------------------
* Phase-gated drives
* ---------------------------------------------------------------------------

.subckt drivers_gated en phase q q_n VDD VSS scale=1
XMn1  q_n  phase m    VSS  sg13_lv_nmos w={1u*scale}   l=0.13u ng=1  $ stacked pair at twice the inverter width
XMn2  m    en    VSS  VSS  sg13_lv_nmos w={1u*scale}   l=0.13u ng=1  $ enable settles first, so it sits at the rail
XMp1  q_n  phase VDD  VDD  sg13_lv_pmos w={1u*scale}   l=0.13u ng=1  $ the prompt edge, one device into 30 fF
XMp2  q_n  en    VDD  VDD  sg13_lv_pmos w={1u*scale}   l=0.13u ng=1  $ same as the phase device
XMn3  q    q_n   VSS  VSS  sg13_lv_nmos w={0.5u*scale} l=0.13u ng=1  $ 30 fF output
XMp3  q    q_n   VDD  VDD  sg13_lv_pmos w={1u*scale}   l=0.13u ng=1  $ twice the NMOS for equal edges
.ends drivers_gated

* Two enables and a phase
.subckt drivers_gated3 en_a en_b phase q q_n VDD VSS scale=1
XMn1  q_n  phase m1   VSS  sg13_lv_nmos w={1.5u*scale} l=0.13u ng=1  $ stack of three at three times the inverter width
XMn2  m1   en_a  m2   VSS  sg13_lv_nmos w={1.5u*scale} l=0.13u ng=1  $ enables settle first, so they sit at the rail
XMn3  m2   en_b  VSS  VSS  sg13_lv_nmos w={1.5u*scale} l=0.13u ng=1  $ stack of three
XMp1  q_n  phase VDD  VDD  sg13_lv_pmos w={1u*scale}   l=0.13u ng=1  $ the prompt edge, one device into 30 fF
XMp2  q_n  en_a  VDD  VDD  sg13_lv_pmos w={1u*scale}   l=0.13u ng=1  $ same as the phase device
XMp3  q_n  en_b  VDD  VDD  sg13_lv_pmos w={1u*scale}   l=0.13u ng=1  $ same as the phase device
XMn4  q    q_n   VSS  VSS  sg13_lv_nmos w={0.5u*scale} l=0.13u ng=1  $ 30 fF output
XMp4  q    q_n   VDD  VDD  sg13_lv_pmos w={1u*scale}   l=0.13u ng=1  $ twice the NMOS for equal edges
.ends drivers_gated3

* ---------------------------------------------------------------------------
* Release-delayed drive
* ---------------------------------------------------------------------------

* The capacitor is emptied at once when the enable rises and recharged
* through the poly resistor when it falls, so the drive closes at once and
* opens after about 0.7 RC. Resistor and capacitor vary far less over the
* corners than a starved transistor would.
.subckt drivers_release a q q_n VDD VSS hold=8u discharge=0.5u
XMp   p    a    VDD  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  $ a few kohm, small beside the resistor
XR    p    x    VSS  rppd w=0.5u l=68u                        $ 35 kohm, sets the release delay
XMn   x    a    VSS  VSS  sg13_lv_nmos w={discharge} l=0.13u ng=1  $ empties the capacitor within 0.2 ns, 1 ns for 1 pF at 1u
XC    x    VSS  cap_cmim w={hold} l={hold}                    $ 96 fF, with the resistor 0.7 RC near 3 ns
XMn1  q    x    VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ 30 fF output, trips near mid-supply
XMp1  q    x    VDD  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  $ twice the NMOS for equal edges
XMn2  q_n  q    VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ 30 fF output
XMp2  q_n  q    VDD  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  $ twice the NMOS for equal edges
.ends drivers_release

* ---------------------------------------------------------------------------
* Phase generator
* ---------------------------------------------------------------------------

* phi = a and a delayed. a_n falls through the NOR at once, and x delays
* only the rise.
.subckt drivers_phase a_n phi VDD VSS
XMp   p    a_n  VDD  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  $ a few kohm, small beside the resistor
XR    p    x    VSS  rppd w=0.5u l=44u                        $ 23 kohm, sets the dead time
XMn   x    a_n  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ resets x within the other phase
XC    x    VSS  cap_cmim w=6u l=6u                            $ 54 fF
XMn1  s    x    VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ small, limits crowbar current on the ramp
XMp1  s    x    VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ trips near mid-supply
XMn2  phi  a_n  VSS  VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ the prompt edge into eleven gate inputs, 40 fF
XMn3  phi  s    VSS  VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ same as the prompt device
XMp2  m    a_n  VDD  VDD  sg13_lv_pmos w=3u    l=0.13u ng=1  $ stacked PMOS, twice a single one
XMp3  phi  s    m    VDD  sg13_lv_pmos w=3u    l=0.13u ng=1  $ stacked PMOS
.ends drivers_phase

* ---------------------------------------------------------------------------
* Drivers
* ---------------------------------------------------------------------------

* The supplies come first. ngspice reads a node of an instance past its
* 99th as a parameter when a .param of that name exists, and every deck
* defines vdd, so VDD must stay among the first 99 ports.
.subckt drivers VDD VSS CLK
+ s_n1 s_n23 s_p4 s_pr s_ms s_mri_c s_mri_f
+ d_n1 d_n2 d_n3 d_p4 d_pr d_iref c_mr c_ms c_pr c_p4 i_mr az_e
+ k_n1 k_n2 k_n3 k_p4 k_pr k_mr k_ms k_in k_db o_mr p_mr p_ms
+ iref_d iref_d_n iref_b iref_b_n trk trk_n
+ mr_c mr_c_n mr_ci mr_ci_n mr_fi mr_fi_n mr_in mr_in_n mr_cb mr_cb_n mr_k mr_k_n mr_o mr_o_n mr_p mr_p_n
+ ms_c ms_c_n ms_cc ms_cc_n ms_fc ms_fc_n ms_cb ms_cb_n ms_k ms_k_n ms_p ms_p_n in_k in_k_n
+ n1_c n1_c_n n1_f n1_f_n n23_c n23_c_n n23_f n23_f_n
+ p4_c p4_c_n p4_cd p4_cd_n p4_fd p4_fd_n p4_cc p4_cc_n p4_fc p4_fc_n
+ pr_c pr_c_n pr_f pr_f_n
+ n1_d n1_d_n n2_d n2_d_n n3_d n3_d_n p4_d p4_d_n pr_d pr_d_n
+ pr_cb pr_cb_n p4_cb p4_cb_n
+ n1_k n1_k_n n2_k n2_k_n n3_k n3_k_n p4_k p4_k_n pr_k pr_k_n db_k db_k_n
+ az az_n cl cl_n

* Clock and phases
XMn1  clk_n  CLK    VSS  VSS  sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ a phase generator and an inverter, 10 fF
XMp1  clk_n  CLK    VDD  VDD  sg13_lv_pmos w=1.6u  l=0.13u ng=1  $ twice the NMOS
XMn2  clk_p  clk_n  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ one phase generator
XMp2  clk_p  clk_n  VDD  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  $ twice the NMOS
Xphase1 clk_n phi1 VDD VSS drivers_phase
Xphase2 clk_p phi2 VDD VSS drivers_phase

* either = phi1 or phi2
XMn3  either_n phi1 VSS VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ drives one inverter
XMn4  either_n phi2 VSS VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ drives one inverter
XMp3  m_either phi1 VDD VDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ stacked PMOS
XMp4  either_n phi2 m_either VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ stacked PMOS
XMn5  either either_n VSS VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ four gate inputs and wire, 20 fF
XMp5  either either_n VDD VDD sg13_lv_pmos w=1u    l=0.13u ng=1  $ twice the NMOS

* Coarse and fine drives
Xn1_c   s_n1   phi1  n1_c   n1_c_n   VDD VSS drivers_gated
Xn23_c  s_n23  phi1  n23_c  n23_c_n  VDD VSS drivers_gated scale=2  $ N2 and N3 coarse switches at 16u, about 70 fF
Xpr_c   s_pr   phi1  pr_c   pr_c_n   VDD VSS drivers_gated
Xn1_f   s_n1   phi2  n1_f   n1_f_n   VDD VSS drivers_gated
Xn23_f  s_n23  phi2  n23_f  n23_f_n  VDD VSS drivers_gated
Xpr_f   s_pr   phi2  pr_f   pr_f_n   VDD VSS drivers_gated

* P4 drives by bus
* The bus enables are the sequencer's own, not the delayed bus releases, so
* each gate switch opens with its phase.
Xp4_c   s_p4   phi1  p4_c   p4_c_n   VDD VSS drivers_gated
Xp4_cd  s_p4   d_p4  phi1   p4_cd    p4_cd_n  VDD VSS drivers_gated3
Xp4_fd  s_p4   d_p4  phi2   p4_fd    p4_fd_n  VDD VSS drivers_gated3
Xp4_cc  s_p4   c_p4  phi1   p4_cc    p4_cc_n  VDD VSS drivers_gated3
Xp4_fc  s_p4   c_p4  phi2   p4_fc    p4_fc_n  VDD VSS drivers_gated3

* MR drives
* The photodiode pair samples IN in both phases of cycles 0 and 1, the
* residue pair samples CB with s_ms in bit-cycle 8.
Xmr_c   s_mri_c either mr_c   mr_c_n   VDD VSS drivers_gated
Xmr_ci  s_mri_c either mr_ci  mr_ci_n  VDD VSS drivers_gated
Xmr_fi  s_mri_f either mr_fi  mr_fi_n  VDD VSS drivers_gated
Xms_c   s_ms   phi1  ms_c   ms_c_n   VDD VSS drivers_gated
Xms_cc  s_ms   phi1  ms_cc  ms_cc_n  VDD VSS drivers_gated
Xms_fc  s_ms   phi2  ms_fc  ms_fc_n  VDD VSS drivers_gated scale=2  $ T-switch and dummies, about 60 fF

* Connection drives
Xn1_d   d_n1   n1_d   n1_d_n   VDD VSS drivers_release
Xn2_d   d_n2   n2_d   n2_d_n   VDD VSS drivers_release
Xn3_d   d_n3   n3_d   n3_d_n   VDD VSS drivers_release
Xp4_d   d_p4   p4_d   p4_d_n   VDD VSS drivers_release
Xpr_d   d_pr   pr_d   pr_d_n   VDD VSS drivers_release
Xmr_cb  c_mr   mr_cb  mr_cb_n  VDD VSS drivers_release
Xms_cb  c_ms   ms_cb  ms_cb_n  VDD VSS drivers_release
Xpr_cb  c_pr   pr_cb  pr_cb_n  VDD VSS drivers_release
Xp4_cb  c_p4   p4_cb  p4_cb_n  VDD VSS drivers_release
Xmr_in  i_mr   mr_in  mr_in_n  VDD VSS drivers_release

* IREF steering
* VBN holds on its capacitor while IREF is in the divider. The track
* switch opens at once, IREF joins DB 3 ns later and leaves the diode 6 ns
* later, because IREF reaching DB while the track switch still conducted
* pulled VBN down by 33 mV. On the way back IREF joins the diode first and
* leaves DB 3 ns later. The bias keeps the diode node up meanwhile, so
* tracking resumes 3 ns after IREF returns, early in the coarse half in
* which P4 copies VBN.
XMn6  d_iref_n d_iref VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two release inputs
XMp6  d_iref_n d_iref VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
Xiref_l d_iref_n iref_l_n iref_l VDD VSS drivers_release       $ iref_l rises 3 ns late, falls at once
Xiref_d iref_l   iref_d iref_d_n VDD VSS drivers_release       $ closes 3 ns late, opens 3 ns late
Xiref_b d_iref_n iref_b iref_b_n VDD VSS drivers_release hold=13u  $ 250 fF, opens 6 ns late
Xtrk    d_iref   trk_n  trk      VDD VSS drivers_release

* Park drives
Xn1_k   k_n1   n1_k   n1_k_n   VDD VSS drivers_buffer
Xn2_k   k_n2   n2_k   n2_k_n   VDD VSS drivers_buffer
Xn3_k   k_n3   n3_k   n3_k_n   VDD VSS drivers_buffer
Xp4_k   k_p4   p4_k   p4_k_n   VDD VSS drivers_buffer
Xpr_k   k_pr   pr_k   pr_k_n   VDD VSS drivers_buffer
Xmr_k   k_mr   mr_k   mr_k_n   VDD VSS drivers_buffer
Xms_k   k_ms   ms_k   ms_k_n   VDD VSS drivers_buffer
Xin_k   k_in   in_k   in_k_n   VDD VSS drivers_buffer
Xdb_k   k_db   db_k   db_k_n   VDD VSS drivers_buffer

* MR off and precharge drives
Xmr_o   o_mr   mr_o   mr_o_n   VDD VSS drivers_buffer
Xmr_p   p_mr   mr_p   mr_p_n   VDD VSS drivers_buffer
Xms_p   p_ms   ms_p   ms_p_n   VDD VSS drivers_buffer

* Comparator
Xaz     az_e   either az     az_n     VDD VSS drivers_gated
Xcl     az_e   cl     cl_n   VDD VSS drivers_release

.ends drivers
