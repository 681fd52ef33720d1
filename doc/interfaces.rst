.. ===========================================================================
.. interfaces.rst  block ports, switch drives and sequencer vector
.. ===========================================================================

Block interfaces
================

1 Nets
------

The blocks of firm-halver meet on the nets below. Every transfer happens
on one of two buses, and every idle output is parked on the VE line.

=========  ===============================================================
Net        Meaning
=========  ===============================================================
VDD, VSS   supply and ground (substrate)
VDDA       cell rail, regulated against VSS by the bias block, 0.62 to 0.95 V
IN         photodiode anode, 0 to 40 uA into the pin, 2 pF to ground
IREF       40 uA into the pin
DB         divider bus: N1, N2, N3, P4, PR and IREF meet here
CB         comparator bus: MR, PR, P4 and the comparator meet here
VE         park line near the virtual earth on VDDA, absorbs parked cells' currents
VREFP      gate reference of every fine PMOS on VDDA (carries no current)
VBN        master mirror gate, the gate of every J sink (a composite NMOS unit)
CMPO       comparator decision, full swing
=========  ===============================================================

2 Conversion schedule
---------------------

A conversion takes 80 cycles. Cycles 0 and 1 sample IN into MR, coarse
in cycle 0 and fine in cycle 1, each for the whole cycle. Bits 1 to 8
follow in cycles 2 to 73, nine bit-cycles j = 0 to 8 each, and cycles
74 to 79 run bit-cycles 0 to 5 of a ninth division for rounding. Bit
k starts at cycle 2 + 9 (k - 1).

The switch groups that are closed in each bit-cycle are listed below.
SRC is IREF for bit 1 (enable d_iref) and PR for later bits (d_pr).

===  ======================  ==============================  ==========
j    Transfer                Connections                      Sampling
===  ======================  ==============================  ==========
0    N2, N3 sample SRC       d_n2 d_n3, SRC                   s_n23
1    P4 samples N3           d_p4 d_n3                        s_p4
2    N1 samples P4 - N2      d_n1 d_p4 d_n2                   s_n1
3    N2, N3 sample SRC - N1  d_n2 d_n3 d_n1, SRC              s_n23
4    PR samples N3           d_pr d_n3, az (CB clamped)       s_pr
5    compare MR - PR         c_mr c_pr                        none
6    settle                  none                             none
7    P4 samples MR - PR      c_p4 c_mr c_pr (bit 1 only)      s_p4
8    MR samples P4           c_mr c_p4 (bit 1 only)           s_mr
===  ======================  ==============================  ==========

The decision flop latches CMPO at the rising edge that ends j = 5. The
enables of j = 7 and j = 8 come from that flop one cycle later. Every
cell that is neither sampling nor connected is parked (k_*).

3 Sequencer vector
------------------

The sequencer is cosimulated with one input vector and one output
vector, because Verilator reorders separate ports. Its inputs are
listed below.

=====  ======  ====================================================
Bit    Name    Meaning
=====  ======  ====================================================
0      clk     CLK, through an analog-to-digital bridge
1      rst_n   asynchronous reset, active low
2      start   conversion request, sampled at a rising edge
3      cmp     comparator output CMPO
=====  ======  ====================================================

Its outputs are registered on the rising edge of CLK and are listed
below.

=====  ========  ==========================================================
Bit    Name      High during
=====  ========  ==========================================================
0      s_n1      N1 samples (coarse on phase 1, fine on phase 2)
1      s_n23     N2 and N3 sample jointly
2      s_p4      P4 samples
3      s_pr      PR samples
4      s_mr      MR samples from CB (j = 8)
5      s_mri_c   MR coarse from IN, the whole of cycle 0
6      s_mri_f   MR fine from IN, the whole of cycle 1
7      d_n1      N1 on DB
8      d_n2      N2 on DB
9      d_n3      N3 on DB
10     d_p4      P4 on DB
11     d_pr      PR on DB
12     d_iref    IREF on DB and off the bias
13     c_mr      MR on CB
14     c_pr      PR on CB
15     c_p4      P4 on CB
16     i_mr      IN on MR (cycles 0 and 1)
17     az        comparator auto-zero and CB clamp (j = 4)
18     k_n1      N1 parked
19     k_n2      N2 parked
20     k_n3      N3 parked
21     k_p4      P4 parked
22     k_pr      PR parked
23     k_mr      MR parked
24     k_in      IN park load connected
25     k_db      DB parked
26-33  code      CODE[7:0]
34     valid     VALID
=====  ========  ==========================================================

4 Switch drives
---------------

The drivers block turns each enable into a complementary pair of gate
drives, ``name`` and ``name_n``. Phase 1 is CLK high and phase 2 is CLK
low, each shortened at its start by the dead time, so a drive that is
gated by a phase opens before any enable moves at a rising edge.

=================================  =====================================================
Drive                              Made from
=================================  =====================================================
n1_c, n23_c, pr_c                  s_X and phase 1 (coarse, reference and sink-gate switches)
n1_f, n23_f, pr_f                  s_X and phase 2 (fine switch)
p4_c                               s_p4 and phase 1 (P4's reference and sink-gate switches)
p4_cd, p4_fd                       s_p4, d_p4 and phase 1 or 2 (P4's gate switches on DB)
p4_cc, p4_fc                       s_p4, c_p4 and phase 1 or 2 (P4's gate switches on CB)
mr_c                               s_mri_c and either phase, or s_mr and phase 1 (MR's reference switch)
mr_ci, mr_fi                       s_mri_c or s_mri_f and either phase (MR's gate switches on IN)
mr_cc, mr_fc                       s_mr and phase 1 or 2 (MR's gate switches on CB)
n1_d n2_d n3_d p4_d pr_d           d_X, closes at once, opens 2 to 5 ns after the enable falls
mr_cb pr_cb p4_cb mr_in            c_X and i_mr, likewise
iref_d                             d_iref, likewise
iref_b                             not d_iref, likewise (make before break on IREF)
trk                                bias tracks IREF: opens at once when d_iref rises,
                                   closes 2 to 5 ns after IREF is back on the bias
n1_k n2_k n3_k p4_k pr_k mr_k      k_X, closes at once, opens at once
in_k db_k                          k_in, k_db, likewise
az                                 az and either phase (opens at the edge that ends j = 4)
cl                                 az, opens 2 to 5 ns after the enable falls
=================================  =====================================================

5 Block ports
-------------

The subcircuits and their ports, in order, are listed below.

==============  ==============================================================================
Subcircuit      Ports
==============  ==============================================================================
bias            IREF DB VDDA VREFP VBN VE iref_d iref_d_n iref_b iref_b_n trk trk_n VDD VSS
input_memory    IN CB VE VREFP mr_c mr_c_n mr_ci mr_ci_n mr_fi mr_fi_n mr_cc mr_cc_n
                mr_fc mr_fc_n mr_in mr_in_n mr_cb mr_cb_n mr_k mr_k_n in_k in_k_n VDDA VDD VSS
divider         DB CB VE VREFP VBN n1_c n1_c_n n1_f n1_f_n n23_c n23_c_n n23_f n23_f_n
                p4_c p4_c_n p4_cd p4_cd_n p4_fd p4_fd_n p4_cc p4_cc_n p4_fc p4_fc_n
                pr_c pr_c_n pr_f pr_f_n n1_d n1_d_n n2_d n2_d_n
                n3_d n3_d_n p4_d p4_d_n pr_d pr_d_n pr_cb pr_cb_n p4_cb p4_cb_n
                n1_k n1_k_n n2_k n2_k_n n3_k n3_k_n p4_k p4_k_n pr_k pr_k_n db_k db_k_n
                VDDA VDD VSS
comparator      CB CMPO VREFP VBN az az_n cl cl_n VDDA VDD VSS
drivers         VDD VSS CLK s_n1 s_n23 s_p4 s_pr s_mr s_mri_c s_mri_f d_n1 d_n2 d_n3 d_p4
                d_pr d_iref c_mr c_pr c_p4 i_mr az k_n1 k_n2 k_n3 k_p4 k_pr k_mr k_in k_db,
                then the drive pairs in the order of the bias, input_memory, divider and
                comparator ports above (iref_d iref_d_n ... db_k db_k_n az az_n cl cl_n)
==============  ==============================================================================

The supply ports of the drivers come first. ngspice replaces a node name
that matches a parameter (every deck defines vdd) when it stands beyond
the 99th port of a subcircuit, so at the end of the drivers' 105 ports
VDD was lost.
