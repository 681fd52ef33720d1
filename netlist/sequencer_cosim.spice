* ===========================================================================
* sequencer_cosim.spice  bridges around the cosimulated sequencer
* ===========================================================================

* The d_cosim model sequencer_rtl is defined in each deck, because only the
* deck knows where the project root is. Its delay stands in for the
* clock-to-Q of the sequencer's flip-flops and their wiring at the slow
* corner, and the drivers' dead time is set against it, so every deck uses
* exactly this line:
*   .model sequencer_rtl d_cosim simulation="$ROOT/build/sequencer/sequencer.so" delay=500p

.subckt sequencer_cosim CLK RST_N START CMPO
+ s_n1 s_n23 s_p4 s_pr s_ms s_mri_c s_mri_f
+ d_n1 d_n2 d_n3 d_p4 d_pr d_iref c_mr c_ms c_pr c_p4 i_mr az
+ k_n1 k_n2 k_n3 k_p4 k_pr k_mr k_ms k_in k_db o_mr p_mr p_ms
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VALID VDD VSS

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------

* A level inside the band reads as unknown, which the Verilated model
* ignores, so the band acts as hysteresis on a slow CMPO.
ain [CLK RST_N START CMPO] [clk_d rst_d start_d cmp_d] sequencer_in

.model sequencer_in adc_bridge (in_low={0.45*vdd} in_high={0.55*vdd}
+ rise_delay=20p fall_delay=20p)

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------

* d_cosim connects each vector from its most significant bit down
aseq [cmp_d start_d rst_d clk_d]
+ [q_valid q_code7 q_code6 q_code5 q_code4 q_code3 q_code2 q_code1 q_code0
+  q_p_ms q_p_mr q_o_mr q_k_db q_k_in q_k_ms q_k_mr q_k_pr q_k_p4 q_k_n3 q_k_n2
+  q_k_n1 q_az q_i_mr q_c_p4 q_c_pr q_c_ms q_c_mr q_d_iref q_d_pr q_d_p4
+  q_d_n3 q_d_n2 q_d_n1 q_s_mri_f q_s_mri_c q_s_ms q_s_pr q_s_p4 q_s_n23
+  q_s_n1]
+ sequencer_rtl

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------

aout
+ [q_s_n1 q_s_n23 q_s_p4 q_s_pr q_s_ms q_s_mri_c q_s_mri_f q_d_n1 q_d_n2
+  q_d_n3 q_d_p4 q_d_pr q_d_iref q_c_mr q_c_ms q_c_pr q_c_p4 q_i_mr q_az
+  q_k_n1 q_k_n2 q_k_n3 q_k_p4 q_k_pr q_k_mr q_k_ms q_k_in q_k_db q_o_mr
+  q_p_mr q_p_ms q_code0 q_code1 q_code2 q_code3 q_code4 q_code5 q_code6 q_code7
+  q_valid]
+ [s_n1 s_n23 s_p4 s_pr s_ms s_mri_c s_mri_f d_n1 d_n2 d_n3 d_p4 d_pr d_iref
+  c_mr c_ms c_pr c_p4 i_mr az k_n1 k_n2 k_n3 k_p4 k_pr k_mr k_ms k_in k_db
+  o_mr p_mr p_ms CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VALID]
+ sequencer_out

.model sequencer_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=200p t_fall=200p)

.ends sequencer_cosim
