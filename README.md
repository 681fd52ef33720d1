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
            IREF 40 uA                              IN 0..40 uA (2 pF)
                |                                        |
        +-------+-------+                         +------+------+
        |     bias      |--- VREFP, VBN, VE ----->| input_memory|
        | mirror, lines |                         |  MR (S2I N) |
        +-------+-------+                         +------+------+
                | d_iref                                 | c_mr
                v                                        v
   DB  ===+=====+=====+=====+=====+====       CB  ====+==+=====+=========
          |     |     |     |     |                   |        |
         N1    N2    N3    P4    PR ------ pr_cb -----+       +----------+
        (S2I N cells)  (S2I P cells)--- p4_cb --------+       |comparator|--- CMPO
                  divider                                     +----------+     |
                                                                               v
   CLK, RST_N, START --> sequencer (SystemVerilog, d_cosim) --> drivers --> switch drives
                              |
                              +--> CODE[7:0], VALID
```

## 2 Results

The figures below come from the runs named beside them. Every one is
simulated from the schematic netlists (no layout is drawn yet), with
junction areas and estimated wire loads. Only a `signoff run` that ends
in SIGNOFF PASS is a sign-off; until then the items in signoff/pending
stand open.

RESULTS_TABLE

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
| benches/ | ngspice decks, one a bench, and the converter measurement script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the measurement tests, the sequencer testbench and the planted faults |
| doc/ | block interfaces, the design review table and the design notes |
