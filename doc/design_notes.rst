.. ===========================================================================
.. design_notes.rst  design failures with their causes and fixes
.. ===========================================================================

Design notes
============

Each failure met while designing firm-halver is kept here with its cause
and its fix, or with the reason it is still open. Attempts at a limit
that is still missed are numbered, so that a row can be shown out of
reach after three of them.

1 Whole converter
-----------------

1.1 Operating point of the whole converter
   The first conversion bench stopped at the operating point (gmin and
   source stepping both failed). The hold capacitors sit behind open
   switches, and the photodiode and reference currents had no DC path
   while every switch was open. The benches now model the photodiode
   and the reference as sources with a clamp diode to their own supply,
   as real parts have, and start from zero (uic) with reset held.

1.2 Run time
   One microsecond of the whole converter took 52 s with reltol 1e-4
   and a 1 ns step limit, so a conversion of 8 us ran for about seven
   minutes against a budget of five. About two thirds of the 400 MOS
   devices are in the drivers.

1.3 Comparator clamp at the wrong level
   The first whole conversion of 27.3 uA gave code 100 for an ideal
   174.72, and bit 1 was decided wrongly. The VE clamp replica in the
   comparator used 3u/2u PMOS diodes and 2u/2u sinks instead of the
   cells' fine unit and the bias block's VBN unit, so it held CB near
   0.5 V instead of VE (about 0.66 V at tt). Every decision started with
   the held cells far from the voltage at which they had sampled. The
   replica now has four fine units (24u/2u, ng=4) on four VBN units
   (4u/8u), at 4J. The next conversion gave 168 (conversion bench, tt).

1.4 Comparator bench on the old units
   The comparator bench made its own VREFP and VBN from the old 3u/2u and
   2u/2u devices, so the corrected replica sat at another VE than the
   bench's ideal cells and the trip search ran off its range (offset
   printed as 999). The bench now makes both lines from the bias block's
   unit devices at J. At tt it then gave an offset of -9.5 nA, a delay
   of 6.6 ns and the bus 7.3 mV from VE at the decision (comparator
   bench, tt, nominal devices). The 3-sigma offset of 20 samples was
   -78 nA at slow until the replica sinks were kept on VBN (section 2.2),
   after which it is -24 to +50 nA (sign-off run of 25 December 2026).

1.5 Residue lost in the input memory
   Code 168 for 27.3 uA comes from residue lost before bit 5 was decided.
   At bit 5 the bus moved up, so MR held less than the 1.25 uA half,
   where 2.3 uA was due (conversion bench, tt, with CB and the comparator
   nodes saved). The subtraction bench splits the loss at tt: MR held
   26.72 uA after sampling 27.3 uA (about 50 nA of it from the photodiode
   node still moving at the end of cycle 1, the rest MR's fine step),
   PR held 20.17 uA after bit 1, and one subtraction lost a further
   232 nA, of which 73 nA fell in P4's copy and 159 nA in MR's. The
   fine steps of MR and P4 have the same sign, so the pairwise
   cancellation that the plan relies on does not happen while MR's fine
   memory is sized unlike the divider cells'.

1.6 Supply step between auto-zero and decision
   With ideal cells (no output conductance) and the 100 mV step placed
   between the auto-zero and the clamp release, the comparator bench's
   trip search runs off its 256 nA range at tt and slow (step_shift_na
   printed as 999; 10.5 nA at fast), although the replica stage was
   added for that case. The whole converter is run on the same case by
   the step_decision bench, whose code moves by 5 LSB at tt and 20 LSB
   at slow (sign-off run of 25 December 2026). Part of that shift is the
   memory output conductance of the design review's finding F1.

1.7 Sampling loops short of phase margin
   The loops bench breaks each cell's sampling loop at its gate switch
   (Middlebrook injection through a copy of the switch) and finds every
   loop short of 60 degrees in at least one case. MR's fine loop gives
   44.5 degrees at tt and the joint N2 and N3 coarse loop 46.1 degrees at
   slow (loops bench, tt and slow, nominal devices). The cause in both is
   the gate switch resistance, not the bus capacitance. The 4u coarse
   switch of N2 and N3 is 23.8 kohm at slow, where its node sits at
   0.55 V on a 1.08 V supply at -40 C, and 1 pF more on DB moves the
   margin by only 0.3 degrees.
   MR's long gate switches (1u/0.5u coarse, 0.5u/0.5u fine) are 5.7 and
   14 kohm at tt, and a fine switch four times as wide gives 69.4 degrees.

   The coarse gate switches of N2 and N3 are now 16u with four fingers,
   and their drive has twice the output stage for the larger load. The
   joint loop then keeps 67.3 degrees at slow, and the worst loop of the
   bench is MR's dark coarse loop at 62.9 degrees (loops bench, slow,
   nominal devices). The fine step absorbs the larger injection, and one
   division moves by less than 0.1 % of the half at every corner
   (divider bench, nominal devices, 105 C).

   The first sign-off run with the wider switches failed the row at tt
   with -361 degrees. P4's fine loop showed a unity crossing at 26 GHz,
   where the AC solution scatters from point to point because the 1e9 H
   chokes of the bench leave the matrix badly conditioned. The loop gain
   is clean up to 2 GHz and falls below 0.01 there. The loops bench now
   sweeps to 1 GHz, and the worst loop is 80.9 degrees at tt, 62.9 at
   slow and 82.6 at fast (loops bench).

1.8 VBN tracking resumed while the diode node was empty
   While IREF is in the divider (bit-cycles 0 and 3 of bit 1) the VBN
   diode node falls to ground. The track switch closed again 3 ns after
   IREF returned, while the node was still coming back, and the charge
   sharing pulled VBN down during PR's coarse half. The track switch now
   closes after a 25 ns release (a 35 kohm poly resistor on 1 pF). A
   first attempt that also held VBN open-loop while P4 or PR sampled made
   matters worse (code 160 at tt), because the sink gate of a P cell
   that has never sampled shares its charge with the 1 pF hold capacitor.

1.9 First conversion after reset
   Every hold capacitor starts empty after power-up. In the first
   conversion each P-cell sink gate and each fine gate charges from VBN
   and VREFP as it samples for the first time. VBN falls from 0.67 V to
   0.50 V at the start of PR's first coarse half and is still 80 mV low
   at its end, VREFP rises by up to 0.2 V, and PR holds 21.16 uA after
   bit 1 where 20 uA is due (conversion bench, tt, with current probes
   on the CB switches). The first conversion of 27.3 uA therefore gives
   168 at tt. Later conversions start from hold capacitors near their
   operating points.

   The sequencer now runs a warm-up of seven cycles after reset, the
   input sample and bit 1's bit-cycles 0 to 4 with no decision and no
   VALID, so that every cell holds a level from a real transfer before
   the first conversion. MR's residue pair, which first samples in the
   first conversion, is precharged from the park line through it. A
   START seen during the warm-up starts the conversion right after it, so
   the benches' first conversion starts at 1500 ns.

1.10 Conversion of 27.3 uA (conversion_27u3)
   The row is missed at tt after the attempts below (conversion bench,
   first conversion after reset, tt, ideal 174.72).

   ====  ============================================================  =====
   No.   Change                                                        Code
   ====  ============================================================  =====
   1     comparator clamp replica on the cells' units (section 1.3)    168
   2     MR's fine step removed (section 3.1), replica sinks kept on   168
         VBN (section 2.2), 500 ps sequencer clock-to-Q
   3     VBN also held while P4 or PR samples (section 1.8)            160
   4     VBN tracking resumed after a 25 ns release (section 1.8)      168
   ====  ============================================================  =====

   With attempt 4 a second conversion right after the first gives 180
   (two back-to-back conversions, tt), so the error is not only the
   empty hold capacitors of section 1.9. Bit 1 decides correctly, and the
   halves and the subtractions then carry errors of 0.1 to 1 uA each,
   for the reasons of sections 2.1 and 3.2. The row stays listed until the
   cells' output conductance and fine-loop settling are reworked.

   With the wider N2 and N3 coarse switches of section 1.7 the first
   conversion gives 166 at tt (conversion bench). Bit 5 flips from 1 to 0,
   so its residue already sat at the half before the change, and a shift
   of a few nA in one division decides it. This is not counted as an
   attempt at the row.

   On the cell rail, with MR's two pairs and the warm-up of section 1.9,
   the attempts below followed (conversion bench, tt, first conversion
   after the warm-up).

   ====  ============================================================  =====
   No.   Change                                                        Code
   ====  ============================================================  =====
   5     MR's residue pair with 8u T-switches and a fine dummy, the    169
         idle pair precharged from the park line, warm-up after reset
   6     IREF steered after the track switch opens, diode keeper       170
         (section 1.12)
   7     photodiode pair switched off once the residue pair has taken  171
         over (section 1.13)
   8     residue pair's gate switches as the divider cells' 4u         175
         switches, each with a half-size dummy
   9     attempt 8 with 8u T-switches and 4u dummies, for settling at  171
         slow (Design review, finding R7-3)
   ====  ============================================================  =====

   Attempt 8 is the netlist and meets the row at tt in the conversion
   bench only, 175 for 174.72. Its residue after the first subtraction,
   read on the park line, was 0.36 uA low, against 0.54 uA with attempt
   7, and the residues of the later bits stay within 0.15 uA of the ideal
   (conversion bench, tt).

1.11 Photodiode node far from VE at cycle 0
   The IN park load is a copy of a cell in its coarse phase, a diode
   NMOS fed by a fine unit, so IN settles at that diode's VGS rather
   than at VE. At the start of MR's sampling IN sits 213 mV below VE at
   tt, 278 mV above at slow and 439 mV below at fast (range_ends bench,
   sign-off run of 25 December 2026). MR's coarse half pulls the 2 pF
   node in, but the gap costs settling time. A park load that ends at
   VE is still to be designed.

1.12 VBN pulled down as IREF was steered
   In bit-cycles 0 and 3 of bit 1 VDDA fell by up to 160 mV and VREFP
   rose by 100 mV, in the first conversion and in every later one
   (conversion bench, tt, with the bias nodes saved). IREF reached DB
   while the track switch still conducted, so the diode node and VBN fell
   together by 33 mV before VBN was held. Every J sink lost current, the
   regulator's set point read VDDA as high and cut the pass device.
   The drivers now open the track switch at once, join IREF to DB 3 ns
   later and take it off the diode 6 ns later.

   The diode node then fell to 0.1 V while IREF was away, and when P4
   sampled its sink gate in bit-cycle 1, with tracking still open for
   25 ns, VBN fell by 85 mV. Two fine units now feed the diode node while
   IREF is in the divider, so it stays within 70 mV of VBN, and tracking
   resumes 3 ns after IREF returns. VDDA then moves by 17 mV in bit 1,
   against 168 mV before, and VREFP by 68 mV, which is the N2 and N3 fine
   gates joining it at the start of bit 1 (conversion bench, tt).

1.13 Supply current with two MR pairs
   With both MR pairs biased through the conversion the supply current
   was 513 uA at tt, against 480 uA (conversion bench, tt). The 427 uA
   of the earlier sign-off was low because VDDA collapsed in bit 1
   (section 1.12). The photodiode pair is now switched off from the cycle
   after the residue pair takes over until the rounding division, and
   precharged from the park line from there until it samples again. The
   supply current is 445 uA at tt (conversion bench, tt). The first cut
   pulled the coarse gate to VSS through a 0.5u/1u switch, which leaked
   about 2 nA at fast, 105 C, and drifted the held input by 14 to 22 uA
   over 7.8 us (hold bench, fast). The coarse is now switched off by a
   switch in its source, so no off switch touches its held gate, and the
   fine gate's off switch is a 2u/0.5u PMOS, which turns the fine off with
   the coarse (Design review, finding R7-4).

1.14 Comparator bus off VE at the decision
   The bus sat 3.7 to 4.1 mV off VREFP at the decision (comparator bench,
   earlier sign-off), against the 0.75 mV line, which is 240 nA at the
   photodiode pair's 64 uS. The clamp replica stands a millivolt or more
   off VREFP by mismatch and its switch kicks the bus as it opens. The
   clamp now runs in two phases. The replica pulls the bus in from a rail
   early in bit-cycle 4 through a 4u switch, then a switch to VREFP itself
   takes over, from 4 ns after the auto-zero's first half, so that PR's
   reference switch is open before the bus's charge reaches VREFP. The
   line switch has half-size dummies, the replica bus carries copies of
   both switches, and the difference stage is four times larger for
   matching. The bus is then within 0.06 mV of VE at the decision with
   either MR pair (comparator bench at tt, slow and fast, nominal devices).

2 Divider
---------

2.1 Division error above 0.2 percent (divider_20u, divider_40u)
   One division misses the 0.2 % rows at every corner. Ten sizings of the
   cells, their hold capacitors and the bus switches came first, and the
   best of them is the present netlist: error_40u_pct -0.556 and
   error_20u_pct +0.235 at tt, -0.295 and -0.903 at slow, -1.238 and
   +1.332 at fast, +1.189 and -1.013 at ss, 1.08 V, 105 C (divider bench,
   nominal devices). The figures of those ten were not kept one by one.
   Sixteen further attempts are numbered 11 to 26 below (14 to 16 share
   a row), each against the
   present netlist (divider bench, error_40u_pct / error_20u_pct).

   =====  ====================================  =================  =================  =================
   No.    Change                                tt                 slow               fast
   =====  ====================================  =================  =================  =================
   11     N2 and N3 coarse 7u, N1 5u            +0.675 / +0.163    -2.137 / -5.491    -0.191 / +0.907
   12     11 with a 0.5 pF fine capacitor       +0.120 / -0.036    not run            not run
   13     11 with a 0.27 pF fine capacitor      -0.116 / -0.191    -0.900 / -1.805    not run
   14-16  12 or 13 with a 3u/5u or 3.5u/4.5u    -0.179 to +0.103   not run            not run
          fine switch (three variants)          / -0.210 to
                                                -0.029
   17     every N coarse 12u                    -0.209 / +0.165    +0.035 / -0.958    -0.908 / +1.146
   18     N1 coarse 11u alone                   -0.326 / +0.419    -0.072 / -0.678    -0.910 / +1.757
   19     fine switch 3.5u/4.5u alone           -0.579 / +0.226    -0.463 / -1.017    -1.257 / +1.360
   =====  ====================================  =================  =================  =================

   Attempts 20 to 26 were each worse than the netlist at its worst corner:
   a fine capacitor of 0.5 pF (20) or 1.9 pF (21), a 64u P coarse device
   (22), changed N (23) or P (24) coarse hold capacitors, a 32u/16u N
   coarse device (25) and a 16u/16u P sink (26).

   The rows stay unmet and listed. The fine-step injection is not the
   main error: the fine gates step by 0.1 to 0.6 mV (20 to 120 nA). At the
   end of the coarse half an N cell's node sits at the coarse NMOS VGS,
   110 to 160 mV below VE at tt, about 300 mV below at fast and up to
   75 mV above at ss and 105 C. The delivering cells have 7 to 12 uS of
   output conductance (a single NMOS stays near 0.1 Id per volt even at
   8 to 16 um), so each transfer errs by 100 to 570 nA, and the fine loop
   (about 12 ns against a 47 ns fine half) is still moving at the end of
   the half. Narrowing the N coarse devices centres tt but gives -5.5 %
   at slow. A lower memory output conductance or a different virtual
   earth is needed, which changes the plan.

2.2 VBN pulled down as PR samples its sink gate
   At the start of bit-cycle 4 the comparator switched the gates of its
   four replica sinks (128 um2, at 0 V) onto VBN, which holds on 1 pF,
   while PR's sink was sampling VBN. VBN fell by 109 mV at tt and was still
   28 mV low at the end of PR's coarse half, so every half was about
   114 nA high at tt and 202 nA at slow. The replica sinks now stay on VBN
   and the replica runs at 4J all the time.

2.3 Fine-switch injection of the complementary gate switches
   With the cells on VDDA every held gate sits at 0.27 to 0.45 V, where
   the PMOS half of a complementary gate switch never conducts, so nothing
   took back the NMOS half's channel charge when the fine switch opened.
   The fine current of every cell grew by 200 to 300 nA after its
   sampling ended (divider bench, transfer-error split, tt, first cut on
   VDDA, 4u complementary gate switches). Every gate switch is now one
   NMOS with a half-size dummy on the held side. The measured error of
   each transfer then follows g_A (V*_B - V*_A) to within a few tens of nA.

2.4 Output conductance of a single NMOS memory
   A single 12u/1u coarse NMOS at 30 to 40 uA with its drain at VE has
   16 to 21 uS (operating point, tt), because the drain sits barely above
   the saturation voltage of a device in weak inversion. The coarse memory
   of every N cell, and every J sink, is now a self-cascode composite on
   one gate: an upper device of 8u/1u and a lower device of 4u/2u in
   triode per 5 uA unit. The composite has about 4 uS at 30 uA at VDS = VE
   and a VGS of 0.443 V at ss, -40 C, which keeps the replica stack at
   0.946 V there (single-device runs on the kit's models).

2.5 Drain-to-gate coupling of a held cell
   The measured transfer errors were 2 to 3.5 times g_A (V*_B - V*_A)
   with g_A from the operating point. A held gate is a capacitive divider
   between the device's gate-drain capacitance and its hold capacitor, so
   a move of the drain moves the held current by gm Cgd/C as well as by
   gds. With 1 pF hold capacitors that term was as large as gds. The hold
   capacitors are now 3 pF for the coarse, fine and P-cell sink gates.

2.6 Fine loop slowed by the bus capacitor
   In the fine half the fine PMOS is a diode loaded by its own hold
   capacitor and the bus, so the step settles with (C_f + C_bus)/gm_f,
   10 to 13 ns against a 47 ns half. The bus still moved by 10 uV/ns at
   the end of bit 1's cycles, about 20 nA on 2 pF. The 1 pF bus capacitor
   of finding R3 is removed. The joint N2 and N3 loop keeps its margin
   with the gate switch on the bus side (loops bench).

2.7 VREFP slewing at the slow corner
   At slow the first divisions erred by about +1 uA. The operating point
   leaves every fine gate near VDDA, and the VREFP line's J sink pulls
   15 pF of fine capacitors down by only about 0.1 V a cycle, so after the
   bench's three writes the fine gates were still 50 to 200 mV above
   VREFP. The divider bench now writes every cell eight times before the
   division. The converter meets the same start at its first conversion
   (first_conversion in signoff/pending).

2.8 Mismatch of N1 against the replica
   Two of ten mismatch samples missed divider_20u by 4 to 9 nA. In both,
   N1's coarse-half voltage sat 6.7 and 7.1 mV below VE, against 0.9 mV
   in a good sample, because the lower device of the composite (8u/1u
   for N1 and the replica) set the composite's VGS. The lower devices are
   now 4u/2u a unit, four times the area at the same W/L.

2.9 P cells centred above mid signal
   With P4 and PR at the fine-unit density at J + 10 uA, both divisions
   erred low (divider bench, tt), because the P cells' V* sits below the
   N cells' by their sink and coarse-switch injection. The P coarse PMOS
   is at the fine-unit density at J + 20 uA (96u/1u), which levels V*
   between the cell types over the first two divisions.

2.10 Sign of the bus-switch currents
   PSP reports ids from whichever terminal acts as drain, so the first
   transfer-error split had the sign of every N cell's current wrong.
   The divider bench multiplies ids by the device's sdint, which is -1
   where source and drain are interchanged.

2.11 Division on the rail (divider_20u, divider_40u)
   With the cells on VDDA the transfer-error split accounts for each
   division. The measured change of every delivered current follows
   g_A (V*_B - V*_A), with g_A from the operating point, to within a
   factor of about 2.5, the rest being the drain-to-gate coupling of
   section 2.5 and what is left of the fine-switch injection. With the
   regulator of the bias block in place of an ideal rail, VDDA moves by
   up to 5.8 mV between the ends of bit 1's cycles and settles over
   hundreds of ns (vdda_ripple_mv 4.4 mV, divider bench, tt). The
   regulator answers the load steps of bit 1 (IREF steered into the
   divider, N2 and N3 parking with 40 uA, PR sampling) with a slow tail,
   and every N cell's composite turns a rail move into about 5 nA per mV,
   because its held gate is referred to VSS while the bus follows VREFP.
   That moves the 40 uA division by about -30 nA against an ideal rail.
   The attempts on the rail are listed below (divider bench run by hand
   on variant netlists with the bias block of this commit, tt; the first
   row is the sign-off run of this commit with its ten samples).

   ====  ==========================================  =====================  =====================
   No.   Change                                      error_40u_na           error_20u_na
   ====  ==========================================  =====================  =====================
   27    as built: N2 and N3 at six units, P coarse  -66.3 to -32.8         +1.9 to +19.0
         96u (10 samples)
   28    P coarse 108u (10 samples)                  -47.0 to -13.9         +13.3 to +31.6
   29    N2 and N3 at five units, P coarse 108u      -28.7 (nominal)        -17.8 (nominal)
   30    N2 and N3 at five units, P coarse 116u      -37.5 to -1.7          -22.9 to -1.2
         (10 samples)
   31    as 27, with the regulator's fast path of    -59.9 to -16.3         -2.8 to +19.1
         section 5.9 (10 samples)
   32    as 31, N2 and N3 at five units, P coarse    -24.2 to +22.6         -14.5 to +6.4
         132u (10 samples)
   ====  ==========================================  =====================  =====================

   No sizing of the cells took both divisions into their rows, because
   the rail's error was largest in bit 1 and the cell sizes move both
   divisions together. Attempt 31 mends the rail's settling instead and
   is kept. What remains at tt is the mismatch spread (sigma 13.7 nA in
   the 40 uA division) around a mean of -30.5 nA that the cells' own
   excursions leave (finding W2).

   On that rail, attempt 32 and its neighbours (P coarse 128u to 140u
   with N2 and N3 at five units) stayed inside both rows at tt with ten
   samples on the divider bench. The same cells at the other corners,
   nominal devices, gave +0.45 % at 40 uA at ss, 1.08 V, 105 C against
   +0.20 % for attempt 31, +0.25 % at 40 uA at slow and -0.48 % at 20 uA
   at fast (divider bench). A wider P coarse device also lifts the P
   cells further above VE in the later bits, which the bench does not
   divide yet. Attempt 32 trades the corners for the typical corner on
   two of nine divisions, so it was not kept, and both rows stay listed
   until the cells are levelled over every division and corner.

3 Input memory
--------------

3.1 MR's fine step and its held current
   MR held 26.72 uA after sampling 27.3 uA at tt. Its fine PMOS (60u/1u)
   had five times the fine unit's W/L, so MR ran at about 95 uA instead of
   50 uA, and its fine switch was small and long against a 490 fF
   capacitor, so the fine loop rang against the photodiode. Five attempts
   follow (subtraction bench, held_mr_ua minus 27.3 uA).

   ====  ==================================================  ========================
   No.   Change                                              Held error
   ====  ==================================================  ========================
   1     fine PMOS 60u/2u (2.5 units), 2 pF fine capacitor,  +836 nA, fine loop
         64u bus switch                                      unsettled
   2     fine switch 8u, reference switch 4u                 -198 nA
   3     half-size dummies on the fine gate, 2 pF coarse     -58 nA, slow -300 nA
         capacitor, 4u coarse and 16u reference switches,
         1.5 pF fine capacitor
   4     coarse NMOS 10u/4u, fine switch 6u with 3u          -47 nA, slow -206 nA,
         dummies, park PMOS at the unit's 2u length          fast -20 nA
   5     coarse memory as a self-cascode pair on one gate    -38 nA, slow -174 nA,
                                                             fast -4 nA
   ====  ==================================================  ========================

   Attempt 5 is the netlist. The self-cascode halves the coarse output
   conductance (4.5, 6.0 and 3.4 uS at tt, slow and fast). What is left is
   the bus switch drop times MR's output conductance and about 10 nA of
   gate tunnelling over the hold.

3.2 Residue subtraction (subtraction_error)
   One subtraction errs by -314 nA at tt, -1873 nA at slow and +144 nA at
   fast after attempt 5 above (subtraction bench), against 3 nA. MR's
   share is about -75 nA at tt. The rest is PR, which holds 156 nA high at
   tt and 553 nA at slow with its VE 16 mV and 77 mV above the others.
   The row is missed after the five attempts above and stays listed.

3.3 Hold droop (hold_droop)
   MR's held current drifts by 175 nA at tt, 792 nA at fast and 83 nA at
   slow over 7.8 us (hold bench), against 2 nA. The drift comes from gate
   tunnelling of the thin-oxide memory devices (about 155 pA on the coarse
   gate at tt), not from the switches. Thick-oxide memory devices, or
   gates whose drifts cancel, are needed. The row stays listed.

3.4 MR's two pairs
   MR's single pair sat 21.5 mV below VE when it sampled a residue, and
   its 30 to 60 uS of output conductance turned every subtraction into an
   error of about 1 uA. The residue pair is a divider N cell at the
   divider's densities, so it sits within 3 mV of VE as it samples, with
   12.7 uS (subtraction bench, tt). The photodiode pair has 64 uS. It
   samples at 3.1 mV above VREFP and delivers to P4 at 5.5 mV above, so
   its share of the first subtraction's split is +355 nA, PR's +137 nA
   and the residue pair's read +19 nA (subtraction bench, tt). The
   subtraction bench's error is -0.5 nA at tt, -349 nA at slow and
   +145 nA at fast with 8u T-switches on the residue pair (subtraction
   bench at each corner), and the held error of the photodiode sample,
   read at VREFP, is -226 nA at tt against the 10 nA line, most of it its
   64 uS times the 3.1 mV between its V* and VREFP.

4 Noise
-------

4.1 Sampled noise at the last decision (noise_at_decision)
   The absolute rows allow 1 LSB, and rounding takes 0.5 LSB of it. The
   other 0.5 LSB is shared as comparator offset 0.25 LSB, division and
   subtraction errors 0.15 LSB, droop 0.01 LSB and 3-sigma noise
   0.09 LSB, so the sampled noise at the last decision must stay within
   0.03 LSB rms (4.7 nA). With 0.3 LSB rms, the figure of the firm-halver
   architecture (section 8, Budgets), and offset and transfer errors at
   their shares, a conversion of 27.3 uA would return 176 about one time
   in five.

   The noise bench runs .noise on every fine sampling loop with the
   delivering cell live, integrates the frozen gate voltage from 125 kHz
   to 1 GHz and multiplies it by the fine memory's gm. The first
   estimate gives 12 to 36 nA rms per transfer and 1.37 LSB rms at the
   rounding decision of code 255 at tt, 1.24 at slow and 1.42 at fast
   (noise bench). The fine gate
   switch, the fine memory and the coarse memory contribute about
   equally, so each transfer is close to kT/C of the 1 pF fine hold
   capacitor times a fine gm of 186 uS (gm/Id of 9 at J).

   The held noise is about sqrt(kT gm / tau) with tau = C/gm, and tau
   must stay near 7 ns for the fine step to settle in a 50 ns half-cycle.
   A fine memory in strong inversion (gm/Id of 4 at 20 uA) would still
   hold about 7 nA per transfer. Each division reaches the rounding
   decision with a weight of nearly 2, and nine divisions and eight
   subtractions add about 11 times the per-transfer noise, which is
   0.5 LSB rms. The row is missed after one attempt (the cells as built),
   and at this clock and bias no sizing of the cells closes it. Lower
   cell bias, fewer transfers per bit or a longer cycle would each have
   to change the architecture.

   The noise bench shares the loops bench's cores, and on the rail its
   operating point had come from ngspice's transient fallback as well
   (section 5.10), so the figures above describe no regulated state. With
   the 10 nS shunt and the same check of every core's VDDA, the sign-off
   run of the regulator with its fast path gives 15 to 74 nA rms per
   transfer (MR's loops the largest) and 1.98 LSB rms at tt, 1.93 at slow
   and 1.91 at fast.

5 Cell rail
-----------

5.1 The rail and its set point
   The cells, VREFP, the VE line and the comparator's clamp replica run
   from VDDA, which the bias block regulates against VSS from VDD. A sense
   diode (one fine unit from VDDA with a J sink) gives VDDA - VSG(J), a
   replica fine unit copies that current into an N coarse replica of four
   composite units, and a PMOS-input amplifier drives the pass device so
   that both are equal. VDDA is then VGS(N at J) + VSG(fine unit at J),
   0.946 V at ss, 1.08 V, -40 C from single-device runs, and every bias
   current of the rail comes from VBN, which holds while IREF is steered.

5.2 Start-up of the rail
   With VDDA at zero both amplifier inputs sit at VSS, and the output
   rose only by the input offset. A small start-up branch pulls the
   replica node and the amplifier's output up from VDD until VDDA passes
   the NMOS threshold. VDDA still takes about 600 ns to settle at slow,
   and MR held 2.28 uA too much when it sampled during the start
   (subtraction bench, slow). The converter benches hold reset to 750 ns,
   and the warm-up after it (section 1.9) puts the first conversion at
   1500 ns. The subtraction and hold benches start their sampling after
   600 to 800 ns.

5.3 Drivers lost their supply
   The whole drivers block ran without supply (code 255, VDDA 0.47 V)
   once the new drives took its port count to 105. ngspice replaces a
   node name that matches a parameter (every deck defines vdd) when it
   stands beyond the 99th port of a subcircuit. The drivers' supply ports
   now come first.

5.4 IN parked off VE
   The park switch's drop put IN 20 mV off VE. The park NMOS's gate now
   senses IN itself, and IN parked 11.5 mV above VREFP at 27.3 uA
   (subtraction bench, tt).

5.5 CB at a rail after a decision
   CB sits at a rail for cycles after a decision, where an off 4u switch
   leaks 9 nA at fast, 105 C, against 0.12 nA with 20 mV across it. MR's
   gate switches on CB are T-switches with their middle on VE while open.

5.6 Held gates leaking toward the VDD well, and dummies that tunnel
   At fast the PMOS halves of MR's gate switches drifted MR by 6.0 uA
   over 7.8 us through their junctions and drain leakage, and NMOS-only
   switches gave 4.6 uA. A half-size dummy's gate sits at VDD for the
   whole hold and tunnels into the held gate. With dummies on MR's two
   fine switches only, the drift at fast is 1.4 uA (hold bench, fast) and
   the subtraction's copy error +0.35 uA at tt (subtraction bench). The
   divider's gate switches carry dummies on every gate and see the same
   effect at fast, which the corners work must weigh against their
   injection.

5.7 PR's drift (pr_hold_drift)
   PR drifts by 5.9 nA holding 20 uA and by 2.8 nA holding 5 uA over
   0.8 us at tt (hold bench, tt), against 1 nA. At tt the coarse and fine
   PMOS gates rise by about 20 uV and the sink gate falls by 10 uV over
   the hold, so the three drifts add rather than cancel. A scratch copy
   of the bench, with PR parked on a line that two copies overloaded,
   gave 12 nA with 3 pF on the sink gate and 8.5 nA with 1 pF (attempts
   1 and 2, tt), and a larger sink (64u or 96u upper devices) made it
   worse (20 and 26 nA, attempt 3). The row stays listed, with PR at
   10.1 nA at tt in the hold bench of section 5.11.


5.8 Loops bench guard at fast
   In the sign-off run on the rail the loops bench called N2 and N3's
   fine loop at fast positive feedback, because its phase at 1 kHz was
   -93 degrees. The loop has its dominant pole below 1 kHz and crosses
   unity at about 15 MHz, so the guard, written for loops whose phase
   starts near zero, was wrong for it. Only a phase beyond 135 degrees at
   1 kHz now counts as positive feedback. The phase margin itself is
   still taken at the downward unity crossing.

5.9 Regulator's settling tail (finding W6)
   A 48 uA load step dips VDDA by 4.37 mV and leaves 2.65 mV 40 ns on
   (rail bench, tt). The amplifier's output ya reaches its new level
   within 20 ns and the pass device then carries the new load, but VDDA
   keeps an error of (ya - yz)/(gm Rz), which decays only as Cc charges,
   with the time constant Rz Cc of 93 ns. A copy of the rail deck with an
   AC break at the pass gate (Middlebrook's double injection, the load a
   plain mirror, so its margin reads lower than the loops bench's) swept
   the compensation at tt. Figures are VDDA's error 50 ns after the step
   and the loop's phase margin:

   - as built: -2.67 mV, 63.6 degrees at 23.7 MHz;
   - Cc 1.5 pF: -1.74 mV, 60.0 degrees; Cc 1 pF: -1.09 mV, 56.5
     degrees; Cc 0.7 pF: -0.61 mV, 52.4 degrees;
   - Rz 1.5 times with Cc 1 pF: -1.21 mV, 50.0 degrees; Rz twice with
     Cc 1.5 pF: -1.44 mV, 40.6 degrees;
   - twice the amplifier's tail current: -1.79 mV, 57.4 degrees; with
     120 pF of decoupling as well: -1.88 mV, 66.1 degrees;
   - M3 twice as wide with 120 pF: -2.21 mV, 65.7 degrees;
   - a 1:8 pass mirror with twice the tail current and half of Rz:
     -3.15 mV, 70.7 degrees.

   The tail decays with Rz Cc, and the margin ties the zero to about a
   tenth of the crossover, so at the 20 to 30 MHz that the sense node,
   ya and the pass gate allow, no setting of the compensation alone
   leaves less than about 1.7 mV at 50 ns above 60 degrees.

   A fast path gives the margin back. A 10 pF capacitor from VDDA to the
   pass gate gp gave 87.5 degrees, but gp follows VDD, and even 2 pF put
   30 mV of a 10 ns, 100 mV supply step onto VDDA (60 mV with 10 pF,
   against 7.3 mV as built). The capacitor therefore goes to the source of
   M3, now degenerated by 1 kOhm, which VDD does not reach. With it, twice
   the amplifier's tail current and Cc cut to 0.5 pF, the copy of the rail
   deck gave 74.5, 80.3 and 72.7 degrees at tt, slow and fast and an error
   of -0.67, -1.03 and -0.61 mV 50 ns after the step. The rail bench on
   the block gives a first dip of -2.54, -2.27 and -3.10 mV, -0.58, -0.90
   and -0.38 mV left 40 ns on, a supply step of 4.8, 5.5 and 5.2 mV and
   start-up within 212, 286 and 214 ns at tt, slow and fast. The set
   point is 0.4, -2.9 and 4.9 mV off, because the degeneration costs 3 dB
   of DC gain. At tt the divider bench's VDDA ripple over bit 1 fell from
   4.44 to 1.62 mV, and with ten samples divider_40u moved from -0.33 to
   -0.16 % to -0.30 to -0.08 % and divider_20u stayed inside the row on
   the divider bench at -0.03 to +0.19 % (attempt 31). The V* differences
   left in the split, 2 to 3 mV in bit 1, come from the cells' own
   coarse-half excursions, with N2 and N3 19 mV from VE when they sample
   IREF (finding W2).

5.10 Loops bench without an operating point
   CI on the last submission ended with its spec check failed. Of the
   rows that signoff/pending does not list, sampling_loop_stability at
   tt and slow had not been seen finished, and the loops bench run alone
   at tt went 52 minutes without printing a figure. Its log showed
   dynamic and true gmin stepping and source stepping failing, and
   ngspice falling back to its transient operating point. A copy of the
   deck that stopped after the operating point showed why this was slow
   and wrong: the fallback, 10 us of transient in which the 1e9 H chokes
   that carry the held levels barely conduct, ended with VDDA at 0.33 V
   at tt. The shunt that the bench puts on every node decides whether
   dynamic gmin stepping converges. With 1e-11 S it failed at every
   corner, with 1 nS it converged at tt (233 s) but failed at slow with
   the regulator as it was and at fast with the regulator of section
   5.9, and with 10 nS it converged at all three corners in 20 to 70 s,
   with VDDA at 0.787, 0.919 and 0.626 V. The bench keeps the 10 nS
   shunt, which is far below any node's admittance at a loop's unity
   gain, and it now fails unless every core's VDDA sits within 20 mV of
   the regulator core's and above 0.5 V, so that an operating point from
   the fallback can no longer give a figure.

5.11 Hold bench without an operating point at slow
   In the sign-off run of the regulator with its fast path the hold bench
   failed at slow: gmin and source stepping failed and ngspice's
   transient fallback stopped with a time step too small. The bench now
   starts from zero, as the conversion bench does, and VDDA settles within
   300 ns, well before MR's fine cycle at 700 ns. Started from zero, the
   hold bench gives MR's worst drift as 33.1, -22.8 and 820.4 nA and PR's
   as 10.1, 3.4 and 76.0 nA at tt, slow and fast. The same bench on the
   commit before the fast path gives 133 nA and 10.0 nA at tt, and 156 nA
   and 10.0 nA at tt from its operating point, so the 249 nA and 5.9 nA
   quoted before came from an older netlist.

