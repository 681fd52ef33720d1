# firm-halver

firm-halver is an 8-bit current-input converter on IHP SG13G2 that
digitises a monitor photodiode's current, 0 to 40 uA full scale, in 80
cycles of a 10 MHz clock from a 1.08 to 1.32 V supply. It needs no
matched mirror ratio. A switched-current divider of S2I (coarse then
fine) memory cells halves a 40 uA reference once per bit, its three
copying phases per division cancelling the mismatch of the two cells
that share the current. A current comparator decides whether each half
is subtracted from the residue held in the input memory, and a ninth
division to half an LSB rounds the code. The analog blocks are
hand-written SPICE on the kit's sg13_lv MOS devices and cap_cmim
capacitors. The sequencer is synthesisable SystemVerilog, run inside
ngspice through d_cosim and Verilator.

## 1 Block diagram

The blocks meet on two buses, the divider bus DB and the comparator bus
CB, and idle outputs are parked on the virtual-earth line VE.

```
   IREF 40 uA                                                  IN 0..40 uA, 2 pF
      |                                                              |
+-----+------+  VREFP, VBN, VE                                +------+-------+
|    bias    |----------------------------------------------->| input_memory |
+-----+------+                                                |  MR, S2I N   |
      | IREF in bit 1                                         +------+-------+
      v                                                              |
DB ===+======+======+======+=======+===========                      |
             |      |      |       |                                 |
            N1     N2     N3      P4, PR   (divider, S2I N and P)    |
                                   |                                 |
CB ================================+=================================+====
                                                                     |
                                                              +------+-------+
                                                              |  comparator  |--> CMPO
                                                              +--------------+
CLK, RST_N, START --> sequencer (SystemVerilog in d_cosim) --> drivers --> switch drives
                          ^ CMPO    |
                                    +--> CODE[7:0], VALID
```

## 2 Results

The figures below come from the sign-off run of 25 December 2026
(`signoff run signoff/firm_halver.toml` on a clean clone, verdict
SIGNOFF OPEN), on the schematic netlists with junction areas and
estimated wire loads. No layout is drawn yet. Nominal devices unless
samples are given. Only a run that ends in SIGNOFF PASS is a sign-off;
until then the items in signoff/pending stand open.

| Row | Limit | tt | slow | fast | State |
|-----|-------|----|------|------|-------|
| conversion_27u3, code error for 27.3 uA | within 1 LSB | -8.72 LSB (166) | -26.72 LSB (148) | -2.72 LSB (172) | missed |
| supply_current | at most 480 uA | 375 uA | | | met |
| transfer_typical, worst of six inputs | at most 1 LSB | 4.64 LSB | | | missed |
| zero_scale, 0 uA | within 1 LSB | 0 | 0 | +1 | met |
| full_scale, 39.8 uA | within 1 LSB | +0.28 | -0.72 | +0.28 | met |
| supply_step, 100 mV at cycle 40 | within 1 LSB | 14 LSB | 30 LSB | | missed |
| divider_20u, 10 samples | within 0.2 % | +0.09 to +0.19 % | -1.40 to -0.87 % | +1.09 to +1.33 % | missed |
| divider_40u, 10 samples | within 0.2 % | -0.61 to -0.55 % | -0.63 to -0.34 % | -1.33 to -1.22 % | missed |
| sampling_loop_stability | at least 60 deg | 80.9 deg | 62.9 deg | 82.6 deg | met |
| comparator_delay, 40 nA | at most 50 ns | 6.9 ns | 23.2 ns | 9.1 ns | met |
| comparator_offset, mean and 3 sigma of 20 samples | within 60 nA | -9.6 to +8.9 nA | -24.3 to +50.3 nA | -9.9 to +12.5 nA | met |
| sequencer_bench, sequencer_codes, sequencer_reset | 0 failures, 256 codes, 0 unknown | 0, 256, 0 | | | met |
| hold_droop (project row) | within 2 nA | 175 nA | 83 nA | 792 nA | missed |
| subtraction_error (project row) | within 3 nA | -166 nA | -874 nA | +224 nA | missed |
| step_in_decision (project row), 20.25 uA | within 1 LSB | 5 LSB | 20 LSB | | missed |
| conversion_slow_hot (project row), ss, 1.08 V, 105 C | within 1 LSB | | -16.72 LSB | | missed |
| divider_40u_slow_hot (project row), ss, 1.08 V, 105 C | within 0.2 % | | +1.19 % | | missed |
| noise_at_decision (project row), estimate from .noise | at most 0.03 LSB rms | 1.37 LSB rms | 1.24 LSB rms | 1.42 LSB rms | missed |

The rows of the real-number model (dnl, inl, model_agreement) and of
the sequencer's OpenROAD flow are not built yet. The planted fault
(auto-zero drives of the comparator swapped) is caught by
comparator_delay at every corner. The causes of the misses and the
attempts made so far are kept in the design notes.


## 3 Use

Two commands serve a fresh machine. The first converts one current at
the typical corner and prints the code, the second runs every test and
the sign-off (it is what continuous integration calls):

```
make convert IIN=27.3u
make test
```

The project needs the tools below on the PATH. `signoff` is the
project's sign-off command: `make test` ends with
`signoff run signoff/firm_halver.toml`, and only its verdict SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failing item is listed
in signoff/pending.

| Tool | Used for |
|------|----------|
| signoff | sign-off of every row at every corner |
| ngspice 45 with d_cosim | circuit simulation with the sequencer inside |
| Verilator | the sequencer model for d_cosim (ngspice vlnggen) |
| Icarus Verilog | the sequencer's self-checking testbench |
| Python 3 with pytest | bench measurements and their tests |

The IHP SG13G2 kit is read from `$PDK_ROOT/ihp-sg13g2`. `.ci/run`
installs the Python packages of requirements.txt and any missing Debian
package, then calls `make test`.

## 4 Files

| Path | Contents |
|------|----------|
| netlist/ | one block a file: bias, input_memory, divider, comparator, drivers, and the top level firm_halver |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench, the sampling-loop cores that the loops and noise benches share, and the converter measurement script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the measurement tests, the sequencer testbench and the planted faults |
| doc/ | block interfaces, the design review table and the design notes |
