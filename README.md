# firm-halver

firm-halver is an 8-bit current-input converter on IHP SG13G2 that
digitises a monitor photodiode's current, 0 to 40 uA full scale, in 80
cycles of a 10 MHz clock of 50 % duty cycle from a 1.08 to 1.32 V
supply. It needs no matched mirror ratio. A switched-current divider of
S2I (coarse then fine) memory cells halves a 40 uA reference once per
bit, its three copying phases per division cancelling the mismatch of
the two cells that share the current. A current comparator decides
whether each half is subtracted from the residue held in the input
memory, and a ninth division to half an LSB rounds the code. The input
memory has two coarse-and-fine pairs, a 50 uA pair that samples the
photodiode and a pair at the divider's densities that holds every later
residue. The memory cells run from their own rail VDDA, which the bias
block regulates to the top of a replica stack, so that N and P cells end
their coarse halves at the same virtual earth VE at every corner. The
analog blocks are hand-written SPICE on the kit's sg13_lv MOS devices,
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

The figures below come from the schematic netlists with junction areas
and estimated wire loads, nominal devices unless samples are given. The
Run column names the run. "sign-off 149c071" is `signoff run
signoff/firm_halver.toml` of commit 149c071 on a clean clone, whose rows
are given as far as that run had reached them when this table was
written. A bench name is `signoff sim signoff/firm_halver.toml BENCH` on
the same netlists, and "earlier sign-off" is the run before MR had two
pairs. No layout is drawn yet. Only a run that ends in SIGNOFF PASS is a
sign-off; until then the items in signoff/pending stand open. The table
lists every locked row and the project's own rows.

| Row | Limit | tt | slow | fast | State | Run |
|-----|-------|----|------|------|-------|-----|
| conversion_27u3, first conversion of 27.3 uA | within 1 LSB | +0.28 LSB (175) | -10.72 LSB (164) | +5.28 LSB (180) | missed; at tt met only with the conversion bench's sources; with a ramped supply, a buffered clock and a reference of 100 Mohm and 1 pF the first conversion fails the row | sign-off 149c071 |
| supply_current | at most 480 uA | 447 uA | | | met | sign-off 149c071 |
| transfer_typical, worst of six inputs | at most 1 LSB | 22.72 LSB | | | missed | earlier sign-off |
| zero_scale, 0 uA | within 1 LSB | 0 | 0 | +4 | missed at fast | sign-off 149c071 |
| full_scale, 39.8 uA | within 1 LSB | -1.72 | +0.28 | +0.28 | missed at tt | sign-off 149c071 |
| supply_step, 100 mV at cycle 40 | within 1 LSB | +1 LSB | +14 LSB | | missed; at tt a step within the first conversion, compared with that conversion unstepped, fails the row with those sources | sign-off 149c071 |
| divider_20u, 10 samples | within 0.2 % | +0.024 to +0.185 % | +0.152 to +0.454 % | -0.409 to -0.167 % | missed; divider bench with ideal drives; in the converter, driven by its own drivers, both divisions fail the row at tt and the 40 uA one at fast | sign-off 149c071 |
| divider_40u, 10 samples | within 0.2 % | -0.052 to +0.124 % | +0.067 to +0.369 % | -0.132 to +0.110 % | missed; divider bench with ideal drives; in the converter, driven by its own drivers, both divisions fail the row at tt and the 40 uA one at fast | sign-off 149c071 |
| sampling_loop_stability, VDDA regulator included | at least 60 deg | 75.4 deg (VDDA) | 81.2 deg (VDDA) | 75.4 deg (VDDA) | met | sign-off 149c071, VDDA loop |
| comparator_delay, 40 nA | at most 50 ns | 8.56 ns | 12.8 ns | 13.4 ns | met | comparator bench |
| comparator bus against VE at the decision, either MR pair | within 0.75 mV | 0.007 mV | -0.057 mV | 0.040 mV | met | comparator bench |
| sequencer_bench, sequencer_codes, sequencer_reset | 0 failures, 256 codes, 0 unknown | 0, 256, 0 | | | met | sequencer testbench |
| hold_droop (project row), largest of both MR pairs | within 2 nA | 190 nA | 67.8 nA | 998 nA | missed | hold bench |
| pr_hold_drift (project row), 0.8 us | within 1 nA | 11.1 nA | 3.5 nA | 82.4 nA | missed | hold bench |
| subtraction_error (project row) | within 3 nA | +188 nA | -279 nA | +465 nA | missed | sign-off 149c071 |
| photodiode_pedestal (project row), read at VREFP | within 10 nA | -219 nA | -163 nA | -243 nA | missed | sign-off 149c071 |
| supply_step_down (project row), 100 mV down at cycle 40 | within 1 LSB | 0 LSB | | | met | supply_step bench |
| overrange_code (project row), 45 uA | 255 | 255 | | | met | overrange bench |
| overrange_recovery (project row), 10.05 uA after 45 uA | within 1 LSB | -0.32 LSB | | | met | overrange bench |
| supply current of the zero-scale conversion | at most 480 uA | 472 uA | 434 uA | 495 uA | printed | sign-off 149c071 |
| noise_at_decision (project row), estimate from .noise | at most 0.03 LSB rms | 1.68 LSB rms | | | missed | noise bench |

MR now has two pairs. The photodiode pair samples IN and holds the input
until the first bit decided 1, and the residue pair, a divider N cell
with 12.7 uS, takes every residue from there. The photodiode pair is
switched off once the residue pair has taken over and precharged from
the park line before it samples again, which keeps the supply current at
447 uA. The sequencer warms every cell up in seven cycles after reset,
and VBN now holds while IREF is steered, so VDDA moves by 17 mV in bit 1
of the first conversion, against 264 mV before (conversion bench, tt).
The conversion bench gives 175 for 27.3 uA at tt, but the code is not
within the row at tt for every ordinary source. The conversion bench
prints the residue and the half of every bit. The conversion,
supply-step, divider and hold rows stay listed. The rows of the
real-number model and of the sequencer's OpenROAD flow are not built
yet. The causes of the misses and the attempts made so far are kept in
the design notes.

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
