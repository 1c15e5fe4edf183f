# fri5t

fri5t is a 16-word by 16-bit single-port SRAM macro on SKY130 for the descriptor and flow-table buffers
of an optical-link framer. It is built on a five-transistor cell with one bit line. A stored 1 is held
by a feedback pfet and a stored 0 by the leakage of the access device into the grounded bit line. A read
cuts off the cell's inverter, so it is unratioed and the access device can be strong. A static decoder
opens one word line, each of the 16 columns has its own discharge device, skewed-inverter sense
amplifier with a 2-bit trip trim, and write driver, and a small synchronous sequencer turns a 400 MHz
clock into the strobes of a 100 MHz cycle. The sequencer also registers the address, data and write
enable at the edge that starts a cycle, so the macro has the setup and hold of a synchronous SRAM. The
headline figure is a 4 ns read access at every corner.

```
   clk rst_n en we A[3:0] D[15:0]
                  |
            +-----------+  dis read wlen wen sae
            | fri5t_seq |----------------------------------+
            +-----------+                                  |
               |      |                             +------------+
          addr |      | data                        | fri5t_ctrl |  READ DIS SAE WEN
               |      +---------------------+       +------------+--------+
      +---------------+                     |                             |
      | fri5t_decoder |-- WL[15:0] --+      |                             |
      +---------------+  idle at VWLL|      |                             |
                                     v      v                             v
                               +-------------------------------------------+
               TRIM[1:0] ----->| 16 x fri5t_column: 16 cells, discharge,   |---> Q[15:0]
                               | fri5t_sense, fri5t_wdrv                   |
                               +-------------------------------------------+
```

## Results

The figures below come from `signoff run signoff/fri5t.toml` as `make check` runs it on a clean clone
(SIGNOFF OPEN, every row met but the model's, which is not built). The far column is its extracted
layout in every transistor run, all 16 columns of the macro included, while the decoder and the strobe
buffers are schematics with estimated wire loads (the sign-off command's status therefore reads "on the
schematic"). Every kit cell, in the sequencer and in the benches, is its extraction from the kit's
layout with junction areas and the wiring inside the cell. `strobes` carries the routed sequencer with
its extracted net capacitances, `access` the part of it that drives the read path, `margin` that part's logic in a run of
its own, replayed into its port buffers and clock gate, and `march`, `supply` and `standby` the Yosys
netlist. The flow figures come from OpenSTA on the routed sequencer, and the sequencer figures from
Icarus on its RTL and mapped netlist. VWLL is 0.22 V, 20 mV low at `ss_cold` and `fs_cold` and 20 mV
high at `ff_hot` and `sf_hot`. The schematic column gives the figures of the sign-off before the
column was drawn (commit 0ebc1f7), with the column's schematic, a 9 fF bit-line wire estimate,
150 fF on READ, and the sequencer and strobe buffers of that time with the kit's SPICE cells.

| Row | Limit | Worst, extracted column | At | Worst, schematic column | Status |
|---|---|---|---|---|---|
| read_access | at most 4 ns | 3.86 ns | ss_cold | 3.67 ns | met |
| read_access_stretch | at most 3 ns at tt | 3.33 ns | tt | 3.20 ns | missed (stretch) |
| sample_access (project's own) | at most 4 ns | 3.90 ns | ss_cold, sample 10 | 3.78 ns | met |
| sense_margin | at least 120 mV | 164 mV | ss_cold, sample 10 | 162 mV | met |
| sense_margin_untrimmed | at least 120 mV | 139 mV | ss_cold, sample 10 | 141 mV | met (stretch) |
| checkerboard_errors | at most 0 | 0 | every corner | 0 | met |
| function_typical | at least 512 | 512 | tt | 512 | met |
| function | at least 512 | 512 | every corner | 512 | met |
| word_line_errors (project's own) | at most 0 | 0 | every corner | 0 | met |
| hold_q0 | at most 0.2 V | 0.013 V | fs_cold process, 0 C, 1.98 V | 0.013 V | met |
| hold_q0_samples (project's own) | at most 0.2 V | 0.027 V | fs_cold, 0 C, 1.98 V, sample 15 | 0.029 V | met |
| hold_q0_3sigma (project's own) | at most 0.2 V | 0.028 V | fs_cold, 0 C, 1.98 V | 0.029 V | met |
| hold_q0_active (project's own) | at most 0.2 V | 0.116 V | fs_cold, 0 C, 1.98 V | 0.116 V | met |
| column_hold_q0 (`signoff/column.toml`) | at most 0.2 V | 0.013 V | fs, 0 C, 1.98 V | | met |
| read_current | at most 400 uA | 396 uA | tt | 330 uA | met |
| standby_current | at most 2 uA | 1.71 uA | tt, 85 C, 1.98 V, VWLL +20 mV | 1.39 uA | met |
| model_access | at most 15% | not measured | | | open, no model yet |
| sequencer_bench | at most 0 | 0 | | RTL | met |
| sequencer_reset | at most 0 | 0 | | RTL and mapped netlist | met |
| flow_violations | at most 0 | 0 | | routed layout | met |
| flow_period | at most 2.5 ns | 2.5 ns | | routed layout | met |
| flow_derate | at least 5% | 5% | | routed layout | met |
| flow_setup_slow | at least 0 | 0.094 ns | flow slow corner | routed layout | met |
| flow_hold_slow | at least 0 | 0.159 ns | flow slow corner | routed layout | met |
| flow_setup_fast | at least 0 | 0.783 ns | flow fast corner | routed layout | met |
| flow_hold_fast | at least 0 | 0.122 ns | flow fast corner | routed layout | met |

The hold rows and `hold_q0_active` are DC figures, on which wire capacitance has no bearing, and
`hold_q0_active` simulates the bit cell's schematic. The hold figures are DC points with gmin set to
1e-15 S, because the default 1e-12 S across every junction is larger than the leakage that holds a
stored 0. Standby is 1.71 uA. It was 1.39 uA on the
extracted column with the first cut of the sense amplifier's layout and 1.59 uA with the second, 12 nA
more a column in the periphery at 85 C, whose cause within the sense amplifier has not been traced.
The read-path changes for the kit cells as drawn (one clock buffer, WLEN high at idle, larger
word-line drivers and strobe buffers) added 0.12 uA in the periphery, which has not been split
among them.

Every figure at every corner on the extracted column, from the same run. Margins and sample access
are the range over the 10 mismatch samples, hold is the range over 0 and 85 C and 1.62 and 1.98 V at
each corner's process, and the project's hold rows are the range over 0 and 85 C at 1.98 V. The
table was typed out by `scripts/results_table.py` from the run's `spec/values.csv`.

| Row | Unit | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|
| checkerboard_errors |  | 0 | 0 | 0 | 0 | 0 |
| function_typical |  | 512 |  |  |  |  |
| function |  | 512 | 512 | 512 | 512 | 512 |
| read_current | uA | 395.6 |  |  |  |  |
| standby_current | uA | 1.707 |  |  |  |  |
| read_access | ns | 3.335 | 3.862 | 3.132 | 3.596 | 3.229 |
| read_access_stretch | ns | 3.335 |  |  |  |  |
| sense_margin | mV | 374.6 to 403.3 | 163.5 to 196.7 | 424.6 to 449.4 | 181.9 to 219.3 | 397.5 to 422.6 |
| sense_margin_untrimmed | mV | 359.8 to 379.3 | 139.3 to 164 | 425.9 to 450.8 | 157.9 to 188 | 398 to 423.2 |
| hold_q0 | V | 7.185e-05 to 0.001957 | 0.0001748 to 0.006486 | 2.986e-05 to 0.0006098 | 0.0002838 to 0.01313 | 1.824e-05 to 0.0003163 |
| sequencer_bench |  | 0 |  |  |  |  |
| sequencer_reset |  | 0 |  |  |  |  |
| flow_violations |  | 0 |  |  |  |  |
| flow_period | ns | 2.5 |  |  |  |  |
| flow_derate | % | 5 |  |  |  |  |
| flow_setup_slow | ns | 0.094 |  |  |  |  |
| flow_hold_slow | ns | 0.1589 |  |  |  |  |
| flow_setup_fast | ns | 0.7826 |  |  |  |  |
| flow_hold_fast | ns | 0.1224 |  |  |  |  |
| word_line_errors |  | 0 | 0 | 0 | 0 | 0 |
| hold_q0_samples | V | 0.0001013 to 0.003581 | 0.0002498 to 0.01223 |  | 0.0004014 to 0.02682 |  |
| hold_q0_3sigma | V | 9.471e-05 to 0.0038 | 0.0002332 to 0.01297 |  | 0.0003755 to 0.02843 |  |
| hold_q0_active | V | 0.08471 to 0.09068 | 0.08517 to 0.09209 | 0.08499 to 0.09522 | 0.0913 to 0.1155 | 0.08008 to 0.08999 |
| sample_access | ns | 3.33 to 3.365 | 3.789 to 3.904 | 3.123 to 3.147 | 3.55 to 3.676 | 3.223 to 3.249 |

The same on the schematic column, from the sign-off of commit 0ebc1f7.

| Row | Unit | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|
| read_access | ns | 3.2 | 3.665 | 3.037 | 3.458 | 3.114 |
| sample_access | ns | 3.183 to 3.236 | 3.565 to 3.778 | 3.024 to 3.056 | 3.37 to 3.579 | 3.099 to 3.138 |
| sense_margin | mV | 375 to 425.1 | 161.7 to 222.4 | 419.2 to 454 | 184.6 to 243.3 | 392.7 to 427.2 |
| sense_margin_untrimmed | mV | 354.3 to 400.2 | 141 to 204 | 421.1 to 455.5 | 161.5 to 223.3 | 393.5 to 427.8 |
| checkerboard_errors | | 0 | 0 | 0 | 0 | 0 |
| function | | 512 | 512 | 512 | 512 | 512 |
| word_line_errors | | 0 | 0 | 0 | 0 | 0 |
| hold_q0 | V | 7.185e-05 to 0.001957 | 0.0001748 to 0.006486 | 2.986e-05 to 0.0006098 | 0.0002838 to 0.01313 | 1.824e-05 to 0.0003163 |
| hold_q0_samples | V | 0.0001145 to 0.003786 | 0.0002818 to 0.01299 | | 0.0004536 to 0.02882 | |
| hold_q0_3sigma | V | 9.856e-05 to 0.003786 | 0.0002427 to 0.01295 | | 0.0003908 to 0.02852 | |
| hold_q0_active | V | 0.08471 to 0.09068 | 0.08517 to 0.09209 | 0.08499 to 0.09522 | 0.0913 to 0.1155 | 0.08008 to 0.08999 |
| read_current | uA | 330.1 | | | | |
| standby_current | uA | 1.392 | | | | |

The read path at each corner, from the `access` runs of the same sign-off on the extracted column,
with the schematic column's figure in brackets (ns from tick 0 at the sequencer's clock pin, bit line
in V). The bracketed figures come from the sign-off of commit 0ebc1f7, whose sequencer had a
three-stage clock tree and took its kit cells from the kit's SPICE. The read access is the worst of a 1 after a 1, a 0 after a 1, a 0 after a 0 and a 1 after a 0,
each counted from the time after which Q stays on its side of mid-supply. Q never left its side on the
repeated reads.

| Figure | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|
| word line at the far column | 1.107 (1.13) | 1.772 (1.69) | 0.863 (0.87) | 1.365 (1.35) | 0.982 (1.00) |
| SAE at the far column | 2.753 (2.73) | 2.889 (2.83) | 2.699 (2.68) | 2.813 (2.77) | 2.724 (2.71) |
| read of 1 after 0 | 3.017 (2.96) | 3.862 (3.67) | 2.873 (2.83) | 3.596 (3.46) | 2.918 (2.87) |
| read of 0 after 1 | 3.335 (3.20) | 3.781 (3.56) | 3.132 (3.04) | 3.531 (3.36) | 3.229 (3.11) |
| SAE to Q, 1 after 0 | 0.264 (0.230) | 0.973 (0.834) | 0.174 (0.149) | 0.783 (0.690) | 0.193 (0.163) |
| SAE to Q, 0 after 1 | 0.582 (0.473) | 0.892 (0.725) | 0.433 (0.352) | 0.718 (0.590) | 0.505 (0.405) |
| lowest Q of a repeated 1 | 1.794 (1.799) | 1.614 (1.615) | 1.974 (1.978) | 1.615 (1.607) | 1.974 (1.978) |
| bit line of a 1 at SAE | 1.012 (1.013) | 0.773 (0.781) | 1.243 (1.236) | 0.789 (0.791) | 1.242 (1.235) |
| bit-line ceiling of a 1 | 1.062 (1.082) | 0.826 (0.837) | 1.310 (1.333) | 0.830 (0.844) | 1.315 (1.339) |
| bit line of a 0 at SAE | 0.124 (0.116) | 0.101 (0.095) | 0.146 (0.136) | 0.099 (0.092) | 0.148 (0.138) |

Standby at tt, 85 C, 1.98 V with VWLL 20 mV high is 1.71 uA with every cell storing 1 (0.72 uA of it
the array, taken from a lone cell times 256, and 2.8 nA the sequencer) and 1.03 uA with every cell
storing 0. The cold corners' access budget, with the 0 deadline and the slowest 1 of the mismatch
samples, is in the design notes, from the schematic column.

Not yet built: the real-number model and its comparison with the transistors, the datasheet, the
circuit fault that moves a model figure and one trim code chosen for all columns together. They are
listed in `signoff/pending`.
The runs where the specification's ranges cross outside the corners, on the extracted column, are in
`doc/crossings.rst`. They were made before the sequencer took one clock buffer and the kit cells their
layout capacitance, and have not been made again since.

### Drawn far column

![The far column, sense amplifier on the left](doc/fri5t_column.png)

The far column is drawn by `layout/fri5t_column.tcl` from the kit's Magic device generators under the
ordinary logic rules, and `signoff/column.toml` holds it clean in KLayout's and Magic's DRC, matched
by LVS against `cells/fri5t_column.spice`, and its stored-0 hold on the extracted netlist at every
corner (SIGNOFF PASS). The column is 7.5 by 68.11 um (510.8 um2): the array of 16 cells and three
strap rows is 47.58 um tall, the write driver with the discharge device 7.24 um and the sense
amplifier 13.29 um. The bit cell's pitch is 7.5 by 2.76 um, 20.7 um2, which is 10.9 times the 1.896 um2
of the kit's six-transistor cell drawn under the SRAM rules (`sky130_fd_bd_sram__sram_sp_cell`). The
bit line charges as 45.4 fF on the extraction against 41.6 fF on the schematic with its 9 fF wire
estimate (`bl_cap` at tt). The layout and its figures are in the design notes (drawn far column).

### Run time

Each bench's CPU time against its allocation. The allocations add up to 150 CPU-minutes and kept 20
of them for the drawn column's check and the real-number model. The measured times are those of the
clean-clone run of `.ci/run` of commit 5af32af, whose figures are those above, held to two cores with
`taskset -c 0,1`, so that `make` ran two simulations at once, each on one thread. A deck's time is
taken from the first file of its run folder to the last, which is its CPU time within a few percent,
and `margin` prints the CPU time of every sample.

| Bench | Runs in CI | Allocation (CPU-min) | Measured, one run | Measured, all runs (CPU-min) |
|---|---|---|---|---|
| `march` | 5 corners | 50 (10 a corner) | 908 to 1,053 s | 83.7 |
| `access` | 5 corners | 15 (3 a corner) | 212 to 242 s | 19.4 |
| `margin` | 5 corners by 10 samples | 48 (58 s a sample) | 85 s a sample on average, 107 s at most | 71.2 |
| `supply` | tt | 4 | 367 s | 6.1 |
| `standby` | tt at 85 C, 1.98 V | 6 | 481 s | 8.0 |
| `hold` | 5 corners by 4 points, and 3 corners by 2 points by 30 samples | 2 | under 1 s | 1.8 |
| `hold_active` | 5 corners by 2 points | 1 | under 1 s | 0.1 |
| `sequencer`, `flow`, build, pytest, faults, `signoff/column.toml` | one each | 4 | | 4.0, the rest of the run |
| drawn column (in the benches above), model | | 20 | model not built | |

The whole `.ci/run` on that clean clone took 194.3 CPU-minutes (11,471.2 s user and 188.4 s system,
from `/usr/bin/time`) and 98.3 minutes on the two cores. That is 44 CPU-minutes over the 150 allowed,
with nothing left for the model, so the CPU budget is not met, and `signoff/pending` lists it as
`ci_cpu`. The run fits the 120 minutes of a two-core machine with 22 minutes to spare. Every
whole-macro run grew when the kit cells of the sequencer and the benches became their extraction from
the kit's layout: against the clean-clone run of commit bf149bc (141.8 CPU-minutes), the march took
83.7 CPU-minutes instead of 60.6, the margin samples 85 s instead of 59.7 s, the access runs 19.4
instead of 15.9 and `supply` 367 s instead of 263 s. The extracted kit cells carry the same
transistors as the kit's SPICE, with junction areas and 15 to 96 wiring capacitors a cell. What was tried against the cost is in the design notes (simulation cost and time
step, the margin bench's run time and the drawn far column's run time).

`margin` runs the sequencer's logic apart from the read path and replays it there, `access` reads a
preset array through the part of the routed sequencer that a read uses, the march and `standby` run
with a looser truncation-error tolerance and `supply` with a 200 ps step cap. What each option cost
and changed, and its comparison with a 10 ps step, is in the design notes (simulation cost and time
step, and the margin bench's step comparison and run time).

The design choices, and every failure met while building, are in `doc/design_notes.rst`. The plan's
review, with the run that covers each finding, is in `doc/design_review.rst`.

## Set-up and checks

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, Yosys with `read_slang`,
OpenROAD with the flow scripts under `$FLOW_HOME`, Icarus Verilog, Magic, Netgen, KLayout, Python 3
with numpy and pytest, and
`signoff`, the sign-off command installed on the design machines. `signoff` runs every bench at every
corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. A
last line of `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`, which is
printed with the run.

| Command | What it does |
|---|---|
| `make` | installs numpy and pytest where they are missing, maps the sequencer with Yosys, takes it through the OpenROAD flow and writes both netlists as SPICE under `build/seq` (the Yosys one as `fri5t_seq_mapped`) |
| `make check` | `make`, then pytest on the Python code, then `signoff run` on every configuration in `signoff/`, with as many runs at once as the cores and 4 GB of memory a run allow |
| `make layout` | draws the far column in Magic from `layout/fri5t_column.tcl` into `build/layout/fri5t_column.gds` (part of `make`) |
| `make layout-plot` | draws `doc/fri5t_column.png` from that GDS with KLayout's Python module (`$PYTHON_EXE`) |
| `make netlists` | types out the generated netlists and the bench stimulus again (they are committed) |
| `make pin-timing` | setup and hold of the request pins from the routed sequencer, for the pin table |
| `make crossings` | each block's shortest bench and `access` where the specification's ranges cross outside the corners, written to `doc/crossings.rst` (outside CI) |
| `signoff sim signoff/fri5t.toml BENCH --corner tt` | one bench at one corner while designing |

`.ci/run` installs what is missing and runs `make check`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `clk` | input | 400 MHz clock of the sequencer, 50% duty cycle, at which every figure was taken. Both edges are used. |
| `rst_n` | input | asynchronous reset, active low, to the idle state, released only while `en` is low |
| `en`, `we` | input | registered at the rising edge of `clk` that starts a cycle |
| `A[3:0]` | input | word address, registered at that edge |
| `D[15:0]` | input | write data, registered at that edge |
| `Q[15:0]` | output | read data, held until the next read's sense enable. The figures hold for a load of 11.7 fF on each pin (one `sky130_fd_sc_hd__dfxtp_1` D input and 10 fF of wire). |
| `TRIM[1:0]` | input | sense-amplifier trip code, static |
| `VDD` | supply | 1.62 to 1.98 V |
| `VWLL` | supply | 0.22 V within 20 mV, the idle level of the word lines |
| `VSS` | supply | ground |

A cycle starts at the first rising edge of `clk` with `en` high, at least four ticks after the previous
start. The request pins may change right after that edge, as for any synchronous SRAM, and must meet
the setup and hold below, which `make pin-timing` gives from the routed sequencer at the flow's two
Liberty corners (5% derate, `buf_2` driver, no clock uncertainty). A negative hold means that the pin
may change before the edge.

| Pin | Setup, slow (ns) | Hold, slow (ns) | Setup, fast (ns) | Hold, fast (ns) |
|---|---|---|---|---|
| `en` | 0.698 | 0.008 | 0.167 | 0.033 |
| `we` | 0.653 | -0.047 | 0.146 | 0.014 |
| `A[3:0]` | 0.768 | -0.170 | 0.201 | -0.019 |
| `D[15:0]` | 0.806 | -0.027 | 0.198 | 0.032 |

The slow corner is `ss_100C_1v60` and the fast `ff_n40C_1v95`. Q is valid from the read access time
on. Before it, Q may move, and on a read of the value that Q already holds it may dip briefly. `en`
must be low for a whole cycle before the clock stops or `rst_n` is asserted.

VWLL both sinks and sources current within a read cycle, so its supply must do both. When DIS rises
and grounds the bit lines, their coupling pulls the idle word lines below VWLL, and the drivers' nfets
refill them from it. In the `supply` run at tt, 1.8 V it sourced up to 0.48 mA about 1 ns after the
fall of tick 2, 0.11 pC a cycle, and sank 0.22 pC a cycle. That run caps its step at 200 ps, which was
checked against a 10 ps step for the VDD charge only. In standby at tt, 85 C, 1.98 V VWLL sank
0.34 uA (`standby`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `rtl/` | the sequencer in SystemVerilog |
| `tb/` | the sequencer's self-checking testbench and reset test |
| `flow/` | the OpenROAD flow configuration of the sequencer |
| `layout/` | the Magic script that draws the far column |
| `benches/` | ngspice decks, the generated harness and stimulus, and the margin script |
| `fri5t/` | Python measurement, trim and netlist code |
| `scripts/` | the Yosys script, its make rules and the writer of the generated netlists |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest cases, and planted faults under `tests/faults/` |
| `doc/` | design notes and the design review |
