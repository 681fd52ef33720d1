.. ===========================================================================
.. design_review.rst  review findings and where they are covered
.. ===========================================================================

Design review
=============

The plan was reviewed before any circuit was drawn, and a second round
of cases was raised later against the same plan. A third round reviewed
the places where the implementation departs from the plan. Each finding
is kept below with the fix that the design carries and the bench that
shows it. The last column gives what the sign-off run of 25 December 2026
measured on the schematic netlists. An item that is still missed stands
in signoff/pending.

1 First round
-------------

The table below holds the thirteen findings of the first round.

====  ==================================  ========  ====================================  ==============================  ======================
Ref   Failing case                        Severity  Fix                                   Bench or run                    Ran
====  ==================================  ========  ====================================  ==============================  ======================
R1    An enable gated with CLK re-closes  serious   Two non-overlapping phases with a     conversion (reclose_ns)         0 ns at tt, slow, fast
      a coarse switch for its clock-to-Q            dead time longer than clock-to-Q
      after the edge that ends the                  plus bridge delay at slow
      transfer
R2    Successive subtraction truncates,   serious   Ninth division to IREF/512 and a      transfer (each input's error),  4.64 LSB worst at tt,
      so 4.95 uA errs by -0.68 LSB                  rounding compare; the code saturates  conversion                      open
      before offset                                 at 255
R3    The joint N2 and N3 loop is the     serious   1 pF of cap_cmim on the divider bus.  loops (pm_n23_deg)              67.3 deg at slow (loops
      fastest and rings at slow                     The margin at slow is set by the                                      bench), met
                                                    coarse gate switch, 16u for N2 and
                                                    N3 (Design notes, section 1.7)
R4    IN has no current path outside      minor     Park load holds IN near VE in every   range_ends (in_ve_mv)           -213 mV at tt, +278 at
      cycles 0 and 1, so the photodiode             other cycle, make before break                                        slow, -439 at fast,
      rails                                                                                                               open
R5    The decision reaches more than one  serious   One decision flop; bit register and   sequencer testbench (failures,  0 failures, 256 codes
      flop, so a marginal decision is               subtraction enables derived a cycle   codes_checked)
      read two ways                                 later
R6    Held currents drift at fast         serious   Short gate switches and large hold    hold (drift_na)                 175 nA at tt, 792 at
      (leakage and gate current over 7.8            capacitors on MR, idle outputs                                        fast, open
      us)                                           parked at VE. Gate tunnelling still
                                                    dominates (Design notes, section
                                                    3.3)
R7    Comparator trip point does not      serious   Coupling capacitor, auto-zeroed       comparator (offset_na,          offset within 60 nA at
      track VE, and a systematic offset             push-pull stage, bus clamped to VE    bus_ve_mv)                      every corner
      has no budget                                 by a replica of fine PMOS units
R8    P cells run live off the bias line  serious   Every P cell holds its own sink gate  divider (pr_bit1_na)            ran at tt, slow, fast
      while IREF is steered                         and opens it before the fine switch;                                  with 10 samples
                                                    VBN re-tracks only after a 25 ns
                                                    release
R9    VALID strobes only on a changed     serious   VALID after every conversion          range_ends (valid_gap_cycles),  80 cycles at tt, slow,
      code                                                                                sequencer testbench             fast
R10   gout times VE difference uses up    serious   gout at most 0.5 uS and VE            divider (ve_diff_mv)            ran with 10 samples,
      the per-division budget                       differences within 2 mV are targets;                                  budget missed
                                                    both are missed (finding F1)
R11   Fine-step injection is not          serious   P4 samples MR - PR and MR samples     subtraction (error_na)          -166 nA at tt, open
      cancelled in the subtraction                  P4; MR's fine switch has half-size
                                                    dummies
R12   Sampled noise near 1 LSB rms at     serious   None found. The estimate gives 12 to  noise (decision_lsb_rms), a     1.37 LSB rms at tt,
      the last decisions                            36 nA per transfer, and at a 100 ns   .noise estimate of every fine   open
                                                    cycle even strong-inversion fine      sampling loop
                                                    memories leave about 0.5 LSB rms
R13   Bus-switch resistance moves the     serious   Wide bus switches (64u/64u, 16        divider (drain_ve_mv)           ran with 10 samples,
      delivering cell off its VE                    fingers). gout x R reaches 2e-3 at                                    budget missed
                                                    slow (finding F1)
====  ==================================  ========  ====================================  ==============================  ======================

2 Second round
--------------

The three cases below were raised by reading the plan and the
specification.

====  ==================================  ========  ====================================  ==============================  ======================
Ref   Failing case                        Severity  Fix                                   Bench or run                    Ran
====  ==================================  ========  ====================================  ==============================  ======================
S1    Slow, hot and low supply (ss, 1.08  serious   Project rows at ss, 1.08 V and 105    divider_40u_slow_hot,           -16.72 LSB and +1.19
      V, 105 C) leaves 30 mV of                     C. No headroom fix yet                conversion_slow_hot             %, open
      saturation margin and no corner
      runs it
S2    A supply step between auto-zero     serious   Replica push-pull stage on a replica  step_in_decision                5 LSB at tt, 20 at
      and the decision gives a false                bus clamped and released with CB;     (step_decision bench at 20.25   slow, open
      input to the push-pull stage                  the decision is taken on the          uA)
                                                    difference
S3    The absolute budget does not close  serious   One budget: offset 0.25, transfer     noise_at_decision (noise        1.37 LSB rms at tt,
      once noise is counted, and                    errors 0.15, droop 0.01 and 3-sigma   bench)                          open
      noiseless transients hide it                  noise 0.09 LSB, so noise within 0.03
                                                    LSB rms in a project row
====  ==================================  ========  ====================================  ==============================  ======================

3 Third round
-------------

The implementation departs from the plan in four places: two buses (DB
and CB), a replica push-pull stage in the comparator, the bias lines,
and RC-timed drivers. The findings of their review are kept below.

====  ==================================  ========  ====================================  ==============================  ======================
Ref   Failing case                        Severity  Fix                                   Bench or run                    Ran
====  ==================================  ========  ====================================  ==============================  ======================
F1    Memory output conductance is 3 to   serious   MR's coarse memory became a self-     supply_step (code_shift_lsb),   14 LSB at tt, 30 at
      33 times the 0.5 uS budget, so a              cascode and its fine PMOS runs at     divider (drain_ve_mv)           slow, open
      100 mV supply step moves the code             2.5 units (50 uA). The divider cells
      by 7 to 10 LSB, and gout x bus-               need lower gout or another virtual
      switch R reaches 2e-3 at slow                 earth, which changes the plan
F2    Switching the clamp replica's sink  serious   Replica sinks stay on VBN and the     conversion (code_error_lsb)     code 166 at tt, open
      gates onto VBN pulls VBN down by              replica runs at 4J all the time
      109 mV while PR samples its sink,
      so every half is about 114 nA high
      at tt
F3    The divider bench reads PR at its   minor     Not fixed yet. The subtraction bench  subtraction (held_pr_ua)        -166 nA at tt, open
      own sampled VE and the comparator             reads PR with the real bias,
      bench uses ideal cells, so neither            comparator and CB
      sees F1 or F2
F4    The converter benches gave the      minor     Every deck uses 500 ps                conversion (reclose_ns)         0 ns at tt, slow, fast
      sequencer 400 ps of clock-to-Q
      where the dead time was set
      against 500 ps
====  ==================================  ========  ====================================  ==============================  ======================
