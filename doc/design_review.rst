.. ===========================================================================
.. design_review.rst  review findings and where they are covered
.. ===========================================================================

Design review
=============

The plan was reviewed before any circuit was drawn, and a second round
of cases was raised later against the same plan. Each finding is kept
below with the fix that the design carries and the bench or run that
shows it. A finding whose bench has not run at the corner it names is
marked as not run yet, and its item stands in the pending list.

1 First round
-------------

The table below holds the thirteen findings of the first round.

=====  ==========================================  ========  =====================================================  ========================================  =================
Ref    Failing case                                Severity  Fix                                                    Bench or run                              Ran
=====  ==========================================  ========  =====================================================  ========================================  =================
R1     An enable gated with CLK re-closes a         serious   Two non-overlapping phases with a dead time longer     conversion (conversion.reclose_ns)        tt
       coarse switch for its clock-to-Q after                 than clock-to-Q plus bridge delay at slow
       the edge that ends the transfer
R2     Successive subtraction truncates, so         serious   Ninth division to IREF/512 and a rounding compare;     transfer (each input's error),            tt
       4.95 uA errs by -0.68 LSB before offset                the code saturates at 255                              conversion at every corner
R3     The joint N2 and N3 loop is the fastest      serious   1 to 2 pF of cap_cmim on the divider bus               loops (loops.pm_n23_deg)                  tt
       and rings at slow
R4     IN has no current path outside cycles        minor     Park load holds IN near VE in every other cycle,       range_ends (range_ends.in_ve_mv)          tt
       0 and 1, so the photodiode rails                       make before break
R5     The decision reaches more than one flop,     serious   One decision flop, bit register and subtraction        sequencer RTL (one flop samples cmp);     not run yet
       so a marginal decision is read two ways                enables derived a cycle later                          yosys check and 127/128 conversion
R6     Held currents drift at fast (leakage and     serious   Low-leakage switches on MR's gate nodes, idle outputs  hold (hold.drift_na)                      tt
       gate current over 7.8 us)                              parked at VE
R7     Comparator trip point does not track VE,     serious   Coupling capacitor, auto-zeroed push-pull stage,       comparator (offset, comparator.bus_ve_mv) tt
       systematic offset has no budget                        bus clamped to VE by a fine-PMOS replica
R8     P cells run live off the bias line while     serious   Every P cell holds its own sink gate on a capacitor    divider (divider.pr_bit1_na)              tt
       IREF is steered                                        and opens it before the fine switch
R9     VALID strobes only on a changed code         serious   VALID after every conversion                           range_ends (range_ends.valid_gap_cycles)  tt
R10    gout times VE difference uses up the         serious   gout at most 0.5 uS, VE differences within 2 mV        divider (divider.ve_diff_mv)              tt
       per-division budget
R11    Fine-step injection is not cancelled in      serious   P4 samples MR - PR and MR samples P4, so the           subtraction (subtraction.error_na)        tt
       the subtraction                                        injections cancel in pairs
R12    Sampled noise near 1 LSB rms at the last     serious   Low cell gm, long fine time constants, budget          .noise estimate per sampling loop         not run yet
       decisions                                              0.3 LSB rms at the last decision
R13    Bus-switch resistance moves the              serious   Wide NMOS-dominant bus switches, gout x R at most      divider (divider.drain_ve_mv)             tt
       delivering cell off its VE                             1e-4 at slow
=====  ==========================================  ========  =====================================================  ========================================  =================

2 Second round
--------------

The three cases below were raised by reading the plan and the
specification. Each is kept with its present state.

=====  ==========================================  ========  =====================================================  ========================================  =================
Ref    Failing case                                Severity  Fix                                                    Bench or run                              Ran
=====  ==========================================  ========  =====================================================  ========================================  =================
S1     Slow, hot and low supply (ss, 1.08 V,        serious   Headroom margins held at ss and 1.08 V over the whole  divider and conversion at ss, 1.08 V,     not run yet
       105 C) leaves 30 mV of saturation margin               temperature range                                      105 C (pending)
       and no corner runs it
S2     A supply step between auto-zero and the      serious   Replica push-pull stage auto-zeroed alike and fed      supply step in bit-cycle 5 at 20.25 uA    not run yet
       decision gives a false input to the                    from a node kept at VE, decision on the difference     (pending)
       push-pull stage
S3     The absolute budget does not close once      serious   One budget in which offset, transfer error, droop and  noise estimate plus measured errors       not run yet
       noise is counted, and noiseless                        3-sigma noise fit 0.5 LSB                              (pending)
       transients hide it
=====  ==========================================  ========  =====================================================  ========================================  =================

3 Third round
-------------

The implementation departs from the plan in four places: two buses (DB
and CB), a replica push-pull stage in the comparator, the bias lines, and
RC-timed drivers. These were reviewed against the specification and the
plan, and the findings are kept below.

=====  ==========================================  ========  =====================================================  ========================================  =================
Ref    Failing case                                Severity  Fix                                                    Bench or run                              Ran
=====  ==========================================  ========  =====================================================  ========================================  =================
F1     Memory output conductance is 3 to 33 times   serious   Not fixed. MR's coarse memory became a self-cascode    supply_step (supply_step.code_shift_lsb), RUN_F1
       the 0.5 uS budget, so a 100 mV supply step             and its fine PMOS runs at 2.5 units (50 uA). The       divider (divider.drain_ve_mv)
       moves the code by 7 to 10 LSB, and gout x              divider cells need lower gout or another virtual
       bus-switch R reaches 2e-3 at slow                      earth, which changes the plan
F2     Switching the clamp replica's sink gates     serious   Replica sinks stay on VBN and the replica runs at 4J   conversion (conversion.code_error_lsb),   RUN_F2
       onto VBN pulls VBN down by 109 mV while PR             all the time                                           subtraction (subtraction.held_pr_ua)
       samples its sink, so every half is about
       114 nA high at tt
F3     The divider bench reads PR at its own        minor     Not fixed yet. The subtraction bench reads PR with     subtraction (subtraction.held_pr_ua)      RUN_F3
       sampled VE and the comparator bench uses               the real bias, comparator and CB
       ideal cells, so neither sees F1 or F2
F4     The converter benches gave the sequencer     minor     Every deck uses 500 ps                                 conversion (conversion.reclose_ns)        RUN_F4
       400 ps of clock-to-Q where the dead time
       was set against 500 ps
=====  ==========================================  ========  =====================================================  ========================================  =================
