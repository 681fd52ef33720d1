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
