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
5    compare MR - PR         c_mr or c_ms, c_pr               none
6    settle                  none                             none
7    P4 samples MR - PR      c_p4, c_mr or c_ms, c_pr         s_p4
8    MR samples P4           c_ms c_p4                        s_ms
===  ======================  ==============================  ==========

The decision flop latches CMPO at the rising edge that ends j = 5. The
enables of j = 7 and j = 8 come from that flop one cycle later, and only
for a bit decided 1. Every
cell that is neither sampling nor connected is parked (k_*).

MR has two pairs. The photodiode pair samples IN in cycles 0 and 1 and
holds the residue until the first bit decided 1. Its residue pair takes
the residue in j = 8 of that bit and holds it to the end of the
conversion, and the photodiode pair is then off (o_mr) until the
rounding division and precharged from the park line (p_mr) from there
until it samples again.

After reset the sequencer runs a warm-up of seven cycles, cycles 0 and 1
and bit-cycles 0 to 4 of bit 1, with no decision and no VALID, so that
every hold capacitor holds a level from a real transfer before the first
conversion. The residue pair is precharged through it (p_ms). A START
seen during the warm-up starts the conversion right after it.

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
4      s_ms      MR's residue pair samples from CB (j = 8)
5      s_mri_c   photodiode pair coarse from IN, the whole of cycle 0
6      s_mri_f   photodiode pair fine from IN, the whole of cycle 1
7      d_n1      N1 on DB
8      d_n2      N2 on DB
9      d_n3      N3 on DB
10     d_p4      P4 on DB
11     d_pr      PR on DB
12     d_iref    IREF on DB and off the bias
13     c_mr      photodiode pair on CB
14     c_ms      residue pair on CB
15     c_pr      PR on CB
16     c_p4      P4 on CB
17     i_mr      IN on the photodiode pair (cycles 0 and 1)
18     az        comparator auto-zero and CB clamp (j = 4)
19     k_n1      N1 parked
20     k_n2      N2 parked
21     k_n3      N3 parked
22     k_p4      P4 parked
23     k_pr      PR parked
24     k_mr      photodiode pair parked
25     k_ms      residue pair parked
26     k_in      IN park load connected
27     k_db      DB parked
28     o_mr      photodiode pair off
29     p_mr      photodiode pair precharged (and in reset)
30     p_ms      residue pair precharged (reset and warm-up)
31-38  code      CODE[7:0]
39     valid     VALID
=====  ========  ==========================================================

4 Switch drives
---------------

The drivers block turns each enable into a complementary pair of gate
drives, ``name`` and ``name_n``. Phase 1 is CLK high and phase 2 is CLK
low, each shortened at its start by the dead time, so a drive that is
gated by a phase opens before any enable moves at a rising edge. CLK
has a 50 % duty cycle.

==================================  =====================================================
Drive                               Made from
==================================  =====================================================
n1_c, n23_c, pr_c                   s_X and phase 1 (coarse, reference and sink-gate switches)
n1_f, n23_f, pr_f                   s_X and phase 2 (fine switch)
p4_c                                s_p4 and phase 1 (P4's reference and sink-gate switches)
p4_cd, p4_fd                        s_p4, d_p4 and phase 1 or 2 (P4's gate switches on DB)
p4_cc, p4_fc                        s_p4, c_p4 and phase 1 or 2 (P4's gate switches on CB)
mr_c                                s_mri_c and either phase (photodiode pair's reference switch)
mr_ci, mr_fi                        s_mri_c or s_mri_f and either phase (its gate switches on IN)
ms_c, ms_cc, ms_fc                  s_ms and phase 1 or 2 (residue pair's reference and CB switches)
n1_d n2_d n3_d p4_d pr_d            d_X, closes at once, opens 2 to 5 ns after the enable falls
mr_cb ms_cb pr_cb p4_cb mr_in       c_X and i_mr, likewise
trk                                 bias tracks IREF: opens at once when d_iref rises,
                                    closes 2 to 5 ns after it falls
iref_d                              d_iref, closes and opens 2 to 5 ns late (after trk opens)
iref_b                              not d_iref, closes at once, opens about 6 ns late
                                    (make before break on IREF)
n1_k n2_k n3_k p4_k pr_k mr_k ms_k  k_X, closes at once, opens at once
in_k db_k mr_o mr_p ms_p            k_in, k_db, o_mr, p_mr, p_ms, likewise
az                                  az and either phase (opens at the edge that ends j = 4)
cl                                  az, opens 2 to 5 ns after the enable falls
==================================  =====================================================

5 Block ports
-------------

The subcircuits and their ports, in order, are listed below.

==============  ==============================================================================
Subcircuit      Ports
==============  ==============================================================================
bias            IREF DB VDDA VREFP VBN VE iref_d iref_d_n iref_b iref_b_n trk trk_n VDD VSS
input_memory    IN CB VE VREFP mr_c mr_ci mr_fi mr_fi_n mr_in mr_in_n mr_cb mr_cb_n
                mr_k mr_k_n mr_o mr_o_n mr_p ms_c ms_cc ms_cc_n ms_fc ms_fc_n ms_cb ms_cb_n
                ms_k ms_k_n ms_p in_k in_k_n VDDA VDD VSS
divider         DB CB VE VREFP VBN n1_c n1_c_n n1_f n1_f_n n23_c n23_c_n n23_f n23_f_n
                p4_c p4_c_n p4_cd p4_cd_n p4_fd p4_fd_n p4_cc p4_cc_n p4_fc p4_fc_n
                pr_c pr_c_n pr_f pr_f_n n1_d n1_d_n n2_d n2_d_n
                n3_d n3_d_n p4_d p4_d_n pr_d pr_d_n pr_cb pr_cb_n p4_cb p4_cb_n
                n1_k n1_k_n n2_k n2_k_n n3_k n3_k_n p4_k p4_k_n pr_k pr_k_n db_k db_k_n
                VDDA VDD VSS
comparator      CB CMPO VREFP VBN az az_n cl cl_n VDDA VDD VSS
drivers         VDD VSS CLK s_n1 s_n23 s_p4 s_pr s_ms s_mri_c s_mri_f d_n1 d_n2 d_n3 d_p4
                d_pr d_iref c_mr c_ms c_pr c_p4 i_mr az k_n1 k_n2 k_n3 k_p4 k_pr k_mr k_ms
                k_in k_db o_mr p_mr p_ms, then the drive pairs in the order of the bias,
                input_memory, divider and comparator ports above (iref_d iref_d_n ...
                db_k db_k_n az az_n cl cl_n), with every drive pair complete
==============  ==============================================================================

The supply ports of the drivers come first. ngspice replaces a node name
that matches a parameter (every deck defines vdd) when it stands beyond
the 99th port of a subcircuit, so at the end of the drivers' ports VDD
was lost.
