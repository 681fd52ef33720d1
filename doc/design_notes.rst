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

1.11 Photodiode node far from VE at cycle 0
   The IN park load is a copy of a cell in its coarse phase, a diode
   NMOS fed by a fine unit, so IN settles at that diode's VGS rather
   than at VE. At the start of MR's sampling IN sits 213 mV below VE at
   tt, 278 mV above at slow and 439 mV below at fast (range_ends bench,
   sign-off run of 25 December 2026). MR's coarse half pulls the 2 pF
   node in, but the gap costs settling time. A park load that ends at
   VE is still to be designed.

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

