# firm-halver

firm-halver is an 8-bit current-input converter on IHP SG13G2 that
digitises a monitor photodiode's current, 0 to 40 uA full scale, in 80
cycles of a 10 MHz clock from a 1.08 to 1.32 V supply. It needs no
matched mirror ratio. A switched-current divider of S2I (coarse then
fine) memory cells halves a 40 uA reference once per bit, its three
copying phases per division cancelling the mismatch of the two cells
that share the current. A current comparator decides whether each half
is subtracted from the residue held in the input memory, and a ninth
division to half an LSB rounds the code. The input memory has two
coarse-and-fine pairs, a 50 uA pair that samples the photodiode and a
pair at the divider's densities that holds every later residue. The
memory cells run from their own rail VDDA, which the bias block
regulates to the top of a replica stack, so that N and P cells end their
coarse halves at the same virtual earth VE at every corner. The analog
blocks are hand-written SPICE on the kit's sg13_lv MOS devices,
thin-oxide MOS decoupling and cap_cmim capacitors. The sequencer is
synthesisable SystemVerilog, run inside ngspice through d_cosim and
Verilator.

## 1 Block diagram

The blocks meet on two buses, the divider bus DB and the comparator bus
CB, and idle outputs are parked on the virtual-earth line VE. The cells
take VDDA and VREFP from the bias block, and the drivers, the comparator's
output stages and the sequencer run from VDD.

```
   IREF 40 uA                                                  IN 0..40 uA, 2 pF
      |                                                              |
+-----+------+  VDDA, VREFP, VBN, VE                          +------+-------+
|    bias    |----------------------------------------------->| input_memory |
| VDDA rail  |                                                | MR, S2I N:   |
+-----+------+                                                | photodiode   |
      | IREF in bit 1                                         | and residue  |
      |                                                       | pairs        |
      |                                                       +------+-------+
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

The figures below come from the sign-off run of this commit on a clean
clone (`signoff run signoff/firm_halver.toml`, 25 December 2026), on the
schematic netlists with junction areas and estimated wire loads, where
the Run column says sign-off. Where it names a bench, the figure comes
from `signoff sim signoff/firm_halver.toml BENCH` on the same netlists.
No layout is drawn yet. Nominal devices unless samples are given. Only a
run that ends in SIGNOFF PASS is a sign-off; until then the items in
signoff/pending stand open. The table lists every locked row and the
project's own rows.

| Row | Limit | tt | slow | fast | State | Run |
|-----|-------|----|------|------|-------|-----|
| conversion_27u3, first conversion of 27.3 uA | within 1 LSB | -14.72 LSB (160) | +80.28 LSB (255) | -25.72 LSB (149) | missed | sign-off |
| supply_current | at most 480 uA | 427 uA | | | met | sign-off |
| transfer_typical, worst of six inputs | at most 1 LSB | 22.72 LSB | | | missed | sign-off |
| zero_scale, 0 uA | within 1 LSB | 0 | 0 | +4 | missed at fast | sign-off |
| full_scale, 39.8 uA | within 1 LSB | -22.72 | -2.72 | -29.72 | missed | sign-off |
| supply_step, 100 mV at cycle 40 | within 1 LSB | +4 LSB | -81 LSB | | missed | sign-off |
| divider_20u, 10 samples | within 0.2 % | -0.031 to +0.205 % | +0.137 to +0.336 % | -0.483 to -0.181 % | missed | sign-off |
| divider_40u, 10 samples | within 0.2 % | -0.294 to -0.084 % | -0.019 to +0.196 % | -0.468 to -0.146 % | met at slow | sign-off |
| sampling_loop_stability, VDDA regulator included | at least 60 deg | 75.0 deg (VDDA) | 72.4 deg (MR coarse), VDDA 81.5 deg | 74.4 deg (VDDA) | met | sign-off |
| comparator_delay, 40 nA | at most 50 ns | 7.63 ns | 9.64 ns | 9.52 ns | met | sign-off |
| comparator_offset, mean and 3 sigma of 20 samples | within 60 nA | -15.0 to +9.1 nA | -14.2 to +9.1 nA | -19.2 to +11.0 nA | met | sign-off |
| sequencer_bench, sequencer_codes, sequencer_reset | 0 failures, 256 codes, 0 unknown | 0, 256, 0 | | | met | sign-off |
| hold_droop (project row) | within 2 nA | 33.1 nA | -22.8 nA | 820.4 nA | missed | sign-off |
| pr_hold_drift (project row), 0.8 us | within 1 nA | 10.1 nA | 3.4 nA | 76.0 nA | missed | sign-off |
| subtraction_error (project row) | within 3 nA | -1219 nA | -911 nA | -1783 nA | missed | sign-off |
| step_in_decision (project row), 20.25 uA | within 1 LSB | 0 LSB | -76 LSB | | missed at slow | sign-off |
| conversion_slow_hot (project row), ss, 1.08 V, 105 C | within 1 LSB | | +33.28 LSB (208) | | missed | sign-off |
| divider_40u_slow_hot (project row), ss, 1.08 V, 105 C | within 0.2 % | | +0.196 % | | met | sign-off |
| noise_at_decision (project row), estimate from .noise | at most 0.03 LSB rms | 1.98 LSB rms | 1.93 LSB rms | 1.91 LSB rms | missed | sign-off |

The rail gives VDDA 0.789 V at tt, 0.924 V at slow and 0.629 V at fast
at the end of a conversion, and a 100 mV step of VDD moves it by -0.6 mV
at tt and +0.6 mV at slow, with a peak of 4.8 and 5.3 mV (sign-off). The
regulator has a fast path from VDDA to its pass-device driver, which
leaves -0.58, -0.90 and -0.38 mV of a 40 uA load step 40 ns on at tt,
slow and fast (rail bench), where the compensation alone left -2.65 mV
at tt. The first conversion after reset still starts from empty hold
capacitors, which pull VDDA by 264 mV and VREFP by 383 mV in bit 1 at
tt, and MR is still one pair, so the whole-converter rows are missed and
listed.

The divider meets neither division at tt with its ten samples: the
40 uA division errs by -0.29 to -0.08 % and the 20 uA division reaches
+0.205 % in one sample. The transfer-error split puts the rest on the
cells' own coarse-half excursions in bit 1 and on mismatch. A sizing
that met both rows at tt moved the corners off, and was not kept.

The loops bench now takes four minutes for its three corners at once
(`signoff sim signoff/firm_halver.toml loops`). Its operating point had come
from ngspice's transient fallback, with the rails far from regulation,
and it now fails unless every core's VDDA is regulated. The hold bench
starts from zero, because its operating point no longer converged at
slow with the regulator's fast path. The rows of the real-number model
(dnl, inl, model_agreement) and of the sequencer's OpenROAD flow are not
built yet. The planted fault (auto-zero drives of the comparator
swapped) is caught by comparator_delay. The causes of the misses and
the attempts made so far are kept in the design notes.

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
| benches/ | ngspice decks, one a bench, the sampling-loop cores that the loops and noise benches share, the converter measurement script and the divider's transfer-error split |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the measurement tests, the sequencer testbench and the planted faults |
| doc/ | block interfaces, the design review table and the design notes |
