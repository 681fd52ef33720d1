.. ===========================================================================
.. design_review.rst  review findings and where they are covered
.. ===========================================================================

Design review
=============

The plan was reviewed before any circuit was drawn, and a second round
of cases was raised later against the same plan. A third round reviewed
the places where the first implementation departed from the plan. The
plan's revision onto the cell rail VDDA was reviewed twice (findings V1
to V9), and a fifth round reviewed the design on the rail (W1 to W6).
Each finding is kept below with the fix that the design carries and the
bench that shows it. The last column gives what the run it names
measured on the schematic netlists. In the fourth and fifth rounds,
sign-off means the sign-off run of the commit that started the hold
bench from zero, the one after the regulator got its fast path. Rows of the first three rounds that later changes did not
touch keep the figures of the run they name. An item that is still
missed stands in signoff/pending.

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
R3    The joint N2 and N3 loop is the     serious   Gate switches on the bus side with    loops (pm_n23_deg)              82 to 91 deg by the
      fastest and rings at slow                     single-NMOS switches. The 1 pF bus                                    fifth round's
                                                    capacitor was removed because it                                      reviewer; sign-off
                                                    slowed the fine loop (Design notes,                                   below
                                                    section 2.6)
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
R10   gout times VE difference uses up    serious   Cells on the rail VDDA with a         divider (ve_diff_mv, transfer-  ve_diff 4.6 to 6.7 mV
      the per-division budget                       replica set point, composite          error split)                    over the corners, open
                                                    memories of about 4 uS, 3 pF hold
                                                    capacitors. The 1 nA budget is still
                                                    missed
R11   Fine-step injection is not          serious   P4 samples MR - PR and MR samples     subtraction (error_na)          -166 nA at tt, open
      cancelled in the subtraction                  P4; MR's fine switch has half-size
                                                    dummies
R12   Sampled noise near 1 LSB rms at     serious   None found. The estimate gives 12 to  noise (decision_lsb_rms), a     1.98 LSB rms at tt,
      the last decisions                            36 nA per transfer, and at a 100 ns   .noise estimate of every fine   1.93 at slow, 1.91 at
                                                    cycle even strong-inversion fine      sampling loop                   fast (sign-off), open
                                                    memories leave about 0.5 LSB rms
R13   Bus-switch resistance moves the     serious   Gate switches sense on the bus side   divider (drain_ve_mv)           -6.6 to +6.1 mV at the
      delivering cell off its VE                    of the cell's own bus switch, which                                   cell nodes, the bus
                                                    the same current crosses when the                                     side cancels
                                                    cell delivers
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
S3    The absolute budget does not close  serious   One budget: offset 0.25, transfer     noise_at_decision (noise        1.98 LSB rms at tt,
      once noise is counted, and                    errors 0.15, droop 0.01 and 3-sigma   bench)                          1.93 at slow, 1.91 at
      noiseless transients hide it                  noise 0.09 LSB, so noise within 0.03                                  fast (sign-off), open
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
F1    Memory output conductance is 3 to   serious   Cells on the regulated rail VDDA      supply_step (code_shift_lsb,    VDDA -0.6 mV at tt,
      33 times the 0.5 uS budget, so a              (fourth round). MR is still one pair  vdda_step_mv)                   +0.6 mV at slow; shift
      100 mV supply step moves the code             with 30 to 43 uS (finding W4)                                         4 and -81 LSB
      by 7 to 10 LSB                                                                                                      (sign-off), open
F2    Switching the clamp replica's sink  serious   Replica sinks stay on VBN and the     conversion (code_error_lsb)     code 160 at tt
      gates onto VBN pulls VBN down by              replica runs at 4J all the time                                       (sign-off), open
      109 mV while PR samples its sink,
      so every half is about 114 nA high
      at tt
F3    The divider bench reads PR at its   minor     The divider bench reads PR with CB    divider (error_40u_pct)         divider_40u -0.29 to
      own sampled VE and the comparator             held at VREFP. The comparator bench                                   -0.08 % at tt
      bench uses ideal cells, so neither            still uses its own rail and units                                     (sign-off), open
      sees F1 or F2
F4    The converter benches gave the      minor     Every deck uses 500 ps                conversion (reclose_ns)         0 ns at tt, slow, fast
      sequencer 400 ps of clock-to-Q
      where the dead time was set
      against 500 ps
====  ==================================  ========  ====================================  ==============================  ======================

4 Fourth round
--------------

The second round of the architecture's review replaced the held VREFP
with the regulated cell rail VDDA. Its findings are kept below with the
design as built on the rail. The last column gives what the runs named
in it measured on the schematic netlists, where sign-off means the
sign-off run of the commit that started the hold bench from zero. Rows
updated with MR's two pairs name their own runs.

====  ==================================  ========  ====================================  ==============================  ======================
Ref   Failing case                        Severity  Fix                                   Bench or run                    Ran
====  ==================================  ========  ====================================  ==============================  ======================
V1    A held VREFP leaves VDD in the      serious   Cells, VREFP and the park line on     supply_step, step_decision      VDDA -0.6 mV at tt,
      fine currents and the P coarse                VDDA, regulated against VSS from VDD  (vdda_step_mv)                  +0.6 mV at slow, peaks
      nodes, about 30 nA per N-to-P                                                                                       4.8 and 5.3 mV
      transfer after a 100 mV step                                                                                        (sign-off,
                                                                                                                          supply_step); open
V2    A VE that follows VDD leaves the    serious   VDDA set by a replica stack (a fine   divider (excursion_*_mv,        -3.3 to +19.3 mV at tt
      N cells about 190 mV from it at               unit on an N coarse replica at J),    vstar_*_mv)                     (divider), open
      slow or fast                                  so both cell types sit at VE
V3    One coarse NMOS cannot sit at VE    serious   MR's two pairs, the residue pair at   subtraction                     -0.3 mV on IN, -3.0 mV
      at two currents (MR at 70 and 30              the divider's densities               (photodiode_excursion_mv,       on CB at tt
      uA)                                                                                 residue_excursion_mv,           (subtraction bench,
                                                                                          v_star_*)                       tt)
V4    Steering IREF starves the bias      serious   VBN, the master mirror gate, holds    conversion (vdda_bit1_mv,       VDDA 264 mV, VREFP 383
                                                    on its capacitor while IREF is        vrefp_bit1_mv)                  mV in bit 1 of the
                                                    steered, and every bias current of                                    first conversion at tt
                                                    the rail and its replica comes from                                   (sign-off, finding
                                                    VBN                                                                   W1); open
V5    MR's photodiode pedestal is never   serious   Half-size dummies on MR's fine gate   subtraction (held_mr_ua)        MR holds 27.086 uA for
      paired                                        switches. The pedestal row comes                                      27.3 at tt (sign-off,
                                                    with MR's two pairs                                                   subtraction); open
V6    Restarting an MR pair kicks VREFP   serious   The photodiode pair is precharged     conversion (vrefp_cycle0_mv,    -11.4 and -14.0 mV at
                                                    from the park line from the rounding  vrefp_residue_sample_mv)        tt (conversion bench,
                                                    division on and in idle, the residue                                  tt); open with R7-1
                                                    pair in the warm-up and in idle
                                                    (finding R7-1 keeps the level open)
V7    The comparator bus budget breaks    serious   The clamp replica pulls the bus in,   comparator (bus_ve_mv with      0.007, -0.057 and
      two rows                                      then a switch to VREFP with           each MR pair)                   0.040 mV at tt, slow
                                                    half-size dummies sets it (Design                                     and fast (comparator
                                                    notes, section 1.14)                                                  bench, each corner)
V8    Gate tunnelling outruns the hold    serious   PMOS hold capacitors on VDDA, NMOS    hold (drift_photodiode_*,       photodiode pair 190,
      budgets                                       memories 1 um long with a 2 um lower  drift_residue_*, pr_drift_na)   67.8, 998 nA; residue
                                                    half. PR's drift is a project row                                     pair -19 to +16, -9 to
                                                    (pr_hold_drift). The hold bench now                                   +3, 68 to 214 nA; PR
                                                    gives PR a bias of its own, because                                   11.1, 3.5, 82.4 nA at
                                                    PR's first write had pulled the                                       tt, slow, fast (hold
                                                    shared VDDA while MR sampled                                          bench); open
V9    The budgets of section 8 did not    minor     Stack 0.946 V at ss, 1.08 V, -40 C    loops (vdda_v), divider         VDDA 0.924 V at slow
      close, and the first-cut stack                with composite N coarse memories      (error_*_na)                    (conversion); lines
      was above VDD at slow                                                                                               open
====  ==================================  ========  ====================================  ==============================  ======================

5 Fifth round
-------------

The design on the rail departs from the revised plan in seven places:
self-cascode composites as N coarse memories and J sinks, single-NMOS
gate switches with half-size dummies, 3 pF hold capacitors without a
divider bus capacitor, P coarse devices sized at J + 20 uA, per-bus gate
switches for P4 and MR, the regulator's topology, and a divider bench
that writes every cell eight times before it divides. A reviewer who had
no part in the design read the specification, the plan and the netlists
and checked them by hand and with short decks of its own. Its findings
are kept below. W6 is fixed, and the others stay open against the
bench that will show them.

====  ==================================  ========  ====================================  ==============================  ======================
Ref   Failing case                        Severity  Fix                                   Bench or run                    Ran
====  ==================================  ========  ====================================  ==============================  ======================
W1    The first conversion after reset    serious   Fixed for the first conversion. A     conversion (vdda_bit1_mv,       VDDA 17 mV, VREFP 68
      starts from empty hold capacitors.            warm-up of seven cycles after reset   vrefp_bit1_mv)                  mV in bit 1 at tt,
      At slow N2 and N3 pull VREFP to               writes every cell (Design notes,                                      against 264 and 383 mV
      0.76 V and their fine PMOS ends               section 1.9), and VBN now holds                                       (conversion bench, tt)
      off. The divider bench's eight                while IREF is steered (section
      writes hide it                                1.12). The divider cells' drift over
                                                    a long idle is open
W2    Only bits 1 and 2 are levelled.     serious   Open. Extend the divider bench to     divider (all nine divisions)    not run
      From bit 3 on the P cells sit 24              all nine divisions and choose the
      to 48 mV above VE and the N cells             densities for the least summed
      11 to 37 mV below, 12 to 19 nA a              error
      division, near -1.2 LSB of DNL
W3    Every dummy holds VDD on its gate   serious   Open. Drop the coarse and sink-gate   hold (pr_drift_na, drift_na)    hold: PR 10.1, 3.4 and
      through the hold and tunnels into             dummies, whose injection the fine                                     76.0 nA, MR 33.1,
      the held gate, 149 pA for a 2u                step absorbs, and cancel the fine                                     -22.8 and 820.4 nA at
      dummy at fast, 40 to 60 % of PR's             injection with a small capacitor                                      tt, slow and fast
      drift                                         from the complementary drive                                          (sign-off); the fix
                                                                                                                          not tried yet; open
W4    MR is one pair, 28u/1u with 30 to   serious   Fixed. MR's residue pair at the       subtraction, conversion         subtraction -0.5 nA at
      43 uS, about 48 nA of error at the            divider's densities, 12.7 uS, takes                                   tt with 8u switches
      comparator and about 126 nA a                 every residue (Design notes, section                                  (subtraction bench);
      subtraction in late bits                      3.4)                                                                  conversion 175 at tt
                                                                                                                          (sign-off run of
                                                                                                                          commit 149c071)
W5    3 pF fine capacitors leave 1.8 to   serious   Open. A longer fine half or a 1.5 pF  loops (fine unity gain),        not run
      3.2 % of the fine step unsettled              fine capacitor, with W2 shrinking     divider
      at the end of the 47 ns half,                 the step
      11 to 31 nA a transfer
W6    The regulator's Rz and Cc to        minor     Fixed. A 10 pF fast path from VDDA    rail (load_step_40ns_mv),       rail: -0.58, -0.90,
      ground leave a slow tail: -0.8 mV             to the source of the pass mirror      divider (vdda_ripple_mv)        -0.38 mV left 40 ns
      100 ns after a 20 uA load step, 2             driver M3, degenerated by 1 kOhm,                                     after the load step at
      to 6 nA a transfer, and a set                 twice the amplifier tail and Cc of                                    tt, slow, fast (rail);
      point 1.7 to 2.5 mV off                       0.5 pF (Design notes, section 5.9)                                    regulator loop 75.0,
                                                                                                                          81.5, 74.4 deg
                                                                                                                          (loops); VDDA ripple
                                                                                                                          1.62 mV at tt
                                                                                                                          (divider)
====  ==================================  ========  ====================================  ==============================  ======================

The reviewer found sound: the joint N2 and N3 loops (82 to 91 degrees
without the bus capacitor), the regulator's loop (67 to 69 degrees at
15 to 24 MHz) and its start-up from zero at four process and temperature
combinations, the headroom (VDDA 0.924 V at slow, 156 mV across the pass
device, every composite saturated at VE), VBN units matching to 1.6 %
sigma, P4's plain CB gate switches, the dummies' drive order, MR's
matched bus switches and the divider bench's probe at VREFP.

6 Sixth round
-------------

MR's two pairs, the warm-up after reset and the new order of the IREF
steering change sections 5 and 6 of the plan. A reviewer who had no
part in them read the specification, the plan and the changed netlists
and logic, and checked them by hand. Nothing was simulated in the
review. Its findings are kept below with what was done about them.

====  ==================================  ========  ====================================  ==============================  ======================
Ref   Failing case                        Severity  Fix                                   Bench or run                    Ran
====  ==================================  ========  ====================================  ==============================  ======================
R7-1  The park line is no replica of      serious   Open. A precharge line of its own, a  conversion (vrefp_cycle0_mv,    VREFP -11.4 mV at
      VREFP while a precharged pair                 quarter fine unit on a quarter VBN    vrefp_residue_sample_mv),       cycle 0, -14.0 mV at
      loads it: 11 to 17 mV below VREFP             unit that only gate switches touch,   transfer                        the first residue
      with the photodiode pair on it, 51            costs a port on two blocks and 5 uA                                   sample (conversion
      mV at 27.3 uA in the warm-up, 0.35            of the 480 uA                                                         bench, tt); open
      to 0.9 LSB on the next held input
R7-2  Nothing precharged a pair in idle   serious   Both pairs are precharged whenever    sequencer (testbench); a        sequencer testbench: 0
      after a dark conversion or the                the sequencer idles. The divider      conversion after a long idle    failures; a conversion
      warm-up, so a conversion after a              cells' own idle drift stays with      not run                         after a long idle not
      long idle starts from gates that              finding W1                                                            run; open for the
      drifted by tens of mV                                                                                               divider cells
R7-3  The residue pair's 4u T-switches    serious   Open. 8u T-switches with 4u dummies   subtraction, conversion at      171 at tt with 8u
      are twice one 4u switch, about 5              settle faster, but gave 171 at tt     slow                            switches; subtraction
      kOhm at slow, leaving 23 % of the             against 175 (Design notes, section                                    -266 nA (4u) and -295
      fine step unsettled                           1.10, attempt 9)                                                      nA (8u) at slow
                                                                                                                          (subtraction bench);
                                                                                                                          open
R7-4  The photodiode pair's fine turns    minor     Fixed. The off switch of the fine     conversion (vdda_bit1_mv),      VDDA 17 mV in bit 1
      off 55 to 400 ns after its coarse,            gate is 2u/0.5u, so the fine turns    hold (drift_photodiode_*)       (conversion bench,
      pushing up to 50 uA into the park             off with the coarse, and the coarse                                   tt); photodiode pair
      line                                          is switched off in its source, since                                  0.86 to 1.0 uA over
                                                    a gate switch to VSS leaked 2 nA at                                   7.8 us at fast with
                                                    fast (Design notes, section 1.13)                                     the source switch, 14
                                                                                                                          to 22 uA with the gate
                                                                                                                          switch (hold bench,
                                                                                                                          fast)
R7-5  The supply current is measured at   minor     The zero-scale conversion's supply    range_ends (idd_zero_ua)        471.8 uA at tt, 434.4
      27.3 uA, where the photodiode pair            current is printed, 8 uA inside the                                   at slow, 495.1 at fast
      is off from cycle 11. A dark input            row at tt and 15 uA over it at fast,                                  (sign-off run of
      keeps it on, about 476 to 479 uA              where the row does not apply                                          commit 149c071)
====  ==================================  ========  ====================================  ==============================  ======================

The reviewer found sound: the warm-up's seven cycles and its handling
of START and reset, back-to-back conversions, conversions with no bit
decided 1 and code 255, the exclusions between the two pairs' enables,
the 40-bit sequencer vector, the make-before-break order of the IREF
steering at every corner, the keeper holding the diode node within
about 3 mV of VBN, and the leakage of the new off, precharge and T
switches at fast, 105 C.

7 Results under ordinary sources
--------------------------------

One finding on the published results is kept below.

====  ==================================  ========  ====================================  ==============================  ======================
Ref   Failing case                        Severity  Fix                                   Bench or run                    Ran
====  ==================================  ========  ====================================  ==============================  ======================
D1    With a ramped supply, a             serious   None yet. They read missed            conversion, supply_step,        not run
      buffered clock and its own                                                          divider
      drivers, the converter misses
      the conversion, supply-step and
      divider rows that the benches
      meet at tt
====  ==================================  ========  ====================================  ==============================  ======================
