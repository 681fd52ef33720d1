* ===========================================================================
* firm_halver.spice  converter top level
* ===========================================================================

.subckt firm_halver VDD VSS IN IREF CLK RST_N START
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VALID

* ---------------------------------------------------------------------------
* Sequencer and drivers
* ---------------------------------------------------------------------------

xsequencer CLK RST_N START CMPO
+ s_n1 s_n23 s_p4 s_pr s_ms s_mri_c s_mri_f
+ d_n1 d_n2 d_n3 d_p4 d_pr d_iref c_mr c_ms c_pr c_p4 i_mr az_e
+ k_n1 k_n2 k_n3 k_p4 k_pr k_mr k_ms k_in k_db o_mr p_mr p_ms
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VALID VDD VSS
+ sequencer_cosim

xdrivers VDD VSS CLK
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
+ az az_n cl cl_n drivers

* ---------------------------------------------------------------------------
* Analog core
* ---------------------------------------------------------------------------

xbias IREF DB VDDA VREFP VBN VE iref_d iref_d_n iref_b iref_b_n trk trk_n VDD VSS bias

xinput IN CB VE VREFP mr_c mr_ci mr_fi mr_fi_n mr_in mr_in_n mr_cb mr_cb_n
+ mr_k mr_k_n mr_o mr_o_n mr_p ms_c ms_cc ms_cc_n ms_fc ms_fc_n ms_cb ms_cb_n ms_k ms_k_n ms_p
+ in_k in_k_n VDDA VDD VSS input_memory

xdivider DB CB VE VREFP VBN n1_c n1_c_n n1_f n1_f_n n23_c n23_c_n n23_f n23_f_n
+ p4_c p4_c_n p4_cd p4_cd_n p4_fd p4_fd_n p4_cc p4_cc_n p4_fc p4_fc_n
+ pr_c pr_c_n pr_f pr_f_n n1_d n1_d_n n2_d n2_d_n
+ n3_d n3_d_n p4_d p4_d_n pr_d pr_d_n pr_cb pr_cb_n p4_cb p4_cb_n
+ n1_k n1_k_n n2_k n2_k_n n3_k n3_k_n p4_k p4_k_n pr_k pr_k_n db_k db_k_n
+ VDDA VDD VSS divider

xcomparator CB CMPO VREFP VBN az az_n cl cl_n VDDA VDD VSS comparator

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* Estimates for a floorplan of about 150 um x 150 um at 0.2 fF/um. VDDA
* reaches all four analog blocks, so it has the longest run. The divider
* core's own wiring is inside the divider until it is extracted.
cw_db     DB     VSS  30f
cw_cb     CB     VSS  40f
cw_in     IN     VSS  20f
cw_iref   IREF   VSS  20f
cw_ve     VE     VSS  40f
cw_vrefp  VREFP  VSS  40f
cw_vbn    VBN    VSS  30f
cw_vdda   VDDA   VSS  60f
cw_cmpo   CMPO   VSS  10f

.ends firm_halver
