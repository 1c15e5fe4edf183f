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
(SIGNOFF OPEN, 18 of 19 rows met). Transistor figures are simulated on the schematic netlists, with the
routed sequencer and estimated wire capacitance, since no block is drawn yet. The flow figures come from
OpenSTA on the routed sequencer, and the sequencer figures from Icarus on its RTL and mapped netlist.

| Row | Limit | Worst | At | Source | Status |
|---|---|---|---|---|---|
| read_access | at most 4 ns | 3.65 ns | ss_cold | schematic | met |
| read_access_stretch | at most 3 ns at tt | 3.22 ns | tt | schematic | missed (stretch) |
| sense_margin | at least 120 mV | 165 mV | ss_cold, sample 7 | schematic, 10 samples | met |
| sense_margin_untrimmed | at least 120 mV | 143 mV | ss_cold, sample 7 | schematic, 10 samples | met (stretch) |
| checkerboard_errors | at most 0 | 0 | every corner | schematic | met |
| function_typical | at least 512 | 512 | tt | schematic | met |
| function | at least 512 | 512 | every corner | schematic | met |
| word_line_errors (project's own) | at most 0 | 0 | every corner | schematic | met |
| hold_q0 | at most 0.2 V | 0.036 V | ss_cold process, 0 C, 1.98 V | schematic | met |
| read_current | at most 400 uA | 311 uA | tt | schematic | met |
| standby_current | at most 2 uA | 0.67 uA | tt, 85 C | schematic | met |
| model_access | at most 15% | not measured | | | open, no model yet |
| sequencer_bench | at most 0 | 0 | | RTL | met |
| sequencer_reset | at most 0 | 0 | | RTL and mapped netlist | met |
| flow_violations | at most 0 | 0 | | routed layout | met |
| flow_period | at most 2.5 ns | 2.5 ns | | routed layout | met |
| flow_derate | at least 5% | 5% | | routed layout | met |
| flow_setup_slow | at least 0 | 0.133 ns | flow slow corner | routed layout | met |
| flow_hold_slow | at least 0 | 0.363 ns | flow slow corner | routed layout | met |
| flow_setup_fast | at least 0 | 0.882 ns | flow fast corner | routed layout | met |
| flow_hold_fast | at least 0 | 0.156 ns | flow fast corner | routed layout | met |

Every figure at every corner, from the same run (schematic). Margins are the range over the 10
mismatch samples, and hold is the range over 0 and 85 C and 1.62 and 1.98 V at each corner's process.
The table was typed out by `scripts/results_table.py` from the run's `spec/values.csv`.

| Row | Unit | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|
| read_access | ns | 3.218 | 3.647 | 3.055 | 3.415 | 3.131 |
| sense_margin | mV | 406.6 to 456.9 | 165 to 228.7 | 484.3 to 522.4 | 205.3 to 254.2 | 458.9 to 496.5 |
| sense_margin_untrimmed | mV | 389.6 to 441.3 | 142.7 to 206.2 | 486.3 to 524.7 | 183.1 to 231.9 | 459.4 to 498.1 |
| checkerboard_errors | | 0 | 0 | 0 | 0 | 0 |
| function | | 512 | 512 | 512 | 512 | 512 |
| word_line_errors | | 0 | 0 | 0 | 0 | 0 |
| hold_q0 | V | 0.0001582 to 0.00593 | 0.0004538 to 0.03622 | 5.832e-05 to 0.001293 | 0.0005142 to 0.03486 | 4.895e-05 to 0.001223 |
| read_current | uA | 311 | | | | |
| standby_current | uA | 0.6669 | | | | |

The read path at each corner, from the `access` runs of the same sign-off (ns from tick 0 at the
sequencer's clock pin, bit line in V):

| Figure | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|
| word line at the far column | 1.08 | 1.64 | 0.87 | 1.31 | 0.96 |
| SAE at the far column | 2.74 | 2.84 | 2.69 | 2.79 | 2.72 |
| read of 1 after 0 | 2.97 | 3.65 | 2.85 | 3.41 | 2.89 |
| read of 0 after 1 | 3.22 | 3.57 | 3.06 | 3.38 | 3.13 |
| bit line of a 1 at SAE | 1.037 | 0.787 | 1.281 | 0.807 | 1.275 |
| bit-line ceiling of a 1 | 1.142 | 0.857 | 1.425 | 0.871 | 1.420 |
| bit line of a 0 at SAE | 0.052 | 0.045 | 0.070 | 0.041 | 0.069 |

Standby at tt, 85 C is 0.67 uA with every cell storing 1 (0.28 uA of it the array, taken from a lone
cell times 256) and 0.40 uA with every cell storing 0 (0.01 uA the array). The word-line supply VWLL
sinks 6.9 uA during continuous reads.

The margin is the bit line at SAE against the trip from a DC sweep. At the cold corners a bit line
120 mV over the trip is not resolved within the 1.25 ns SAE pulse, so the margin that a read can use
there is smaller than the printed one (see the design notes).

Not yet built: the drawn far column with its DRC, LVS and extraction, the real-number model and its
comparison with the transistors, the datasheet, the circuit fault that moves a model figure, the
layout fault and one trim code chosen for all columns together. They are listed in `signoff/pending`.
The runs where the specification's ranges cross outside the corners are in `doc/crossings.rst`.

### Run time

CPU time of each bench against its allocation. The allocations add up to 150 CPU-minutes with room
for the drawn column's check and the real-number model. Each time was measured with `/usr/bin/time`
around one `signoff sim` (or ngspice) run at the corner named, on one thread, on a machine of 8 cores
that was running three to six other simulations.

| Bench | Runs in CI | Allocation | Measured | CI total (CPU-min) |
|---|---|---|---|---|
| `march` | 5 corners | 12 min a corner | 826 s at tt | about 69 |
| `access` | 5 corners | 3 min a corner | 351 s at fs_cold (five fine reads, earlier cell) | about 29 |
| `margin` | 5 corners by 10 samples | 30 s a sample | 103 to 135 s a sample at tt, ss_cold, fs_cold | about 100 |
| `supply` | tt | 5 min | 313 s | 5.2 |
| `standby` | tt at 85 C, 1.98 V | 10 min | 361 s | 6.0 |
| `hold` | 5 corners by 4 points, 3 corners by 2 points by 30 samples | 2 min | 73 s for its 200 runs | 1.2 |
| `hold_active` | 5 corners by 2 points | 1 min | 4 s | 0.1 |
| `sequencer` | one | 1 min | about 1 s | under 0.1 |
| `flow` | one | 3 min | 78 s on 2 cores | 2.6 |
| drawn column, model | | 20 min together | not built | |

CI_TOTAL

The design choices, and every failure met while building, are in `doc/design_notes.rst`. The plan's
review, with the run that covers each finding, is in `doc/design_review.rst`.

## Set-up and checks

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, Yosys with `read_slang`,
OpenROAD with the flow scripts under `$FLOW_HOME`, Icarus Verilog, Python 3 with numpy and pytest, and
`signoff`, the sign-off command installed on the design machines. `signoff` runs every bench at every
corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. A
last line of `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`, which is
printed with the run.

| Command | What it does |
|---|---|
| `make` | installs numpy and pytest where they are missing, maps the sequencer with Yosys, takes it through the OpenROAD flow and writes both netlists as SPICE under `build/seq` (the Yosys one as `fri5t_seq_mapped`) |
| `make check` | `make`, then pytest on the Python code, then `signoff run` on every configuration in `signoff/`, with as many runs at once as the cores and 4 GB of memory a run allow |
| `make netlists` | types out the generated netlists and the bench stimulus again (they are committed) |
| `make pin-timing` | setup and hold of the request pins from the routed sequencer, for the pin table |
| `make crossings` | each block's shortest bench and `access` where the specification's ranges cross outside the corners, written to `doc/crossings.rst` (outside CI) |
| `signoff sim signoff/fri5t.toml BENCH --corner tt` | one bench at one corner while designing |

`.ci/run` installs what is missing and runs `make check`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `clk` | input | 400 MHz clock of the sequencer |
| `rst_n` | input | asynchronous reset, active low, to the idle state, released only while `en` is low |
| `en`, `we` | input | registered at the rising edge of `clk` that starts a cycle |
| `A[3:0]` | input | word address, registered at that edge |
| `D[15:0]` | input | write data, registered at that edge |
| `Q[15:0]` | output | read data, held until the next read's sense enable |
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
| `en` | 0.846 | -0.087 | 0.229 | -0.006 |
| `we` | 0.774 | -0.141 | 0.232 | -0.011 |
| `A[3:0]` | 0.794 | -0.089 | 0.216 | 0.005 |
| `D[15:0]` | 0.846 | -0.075 | 0.222 | 0.010 |

The slow corner is `ss_100C_1v60` and the fast `ff_n40C_1v95`. Q is valid from the read access time
on. Before it, Q may move, and on a read of the value that Q already holds it may dip briefly. `en`
must be low for a whole cycle before the clock stops or `rst_n` is asserted.

VWLL sinks the current that the word-line drivers pull from the idle word lines. It sank 11.9 uA
during continuous checkerboard reads at tt, 1.8 V (`supply`) and 0.17 uA in standby at tt, 85 C,
1.98 V (`standby`), and sourced no current in either run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `rtl/` | the sequencer in SystemVerilog |
| `tb/` | the sequencer's self-checking testbench and reset test |
| `flow/` | the OpenROAD flow configuration of the sequencer |
| `benches/` | ngspice decks, the generated harness and stimulus, and the margin script |
| `fri5t/` | Python measurement, trim and netlist code |
| `scripts/` | the Yosys script, its make rules and the writer of the generated netlists |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest cases, and planted faults under `tests/faults/` |
| `doc/` | design notes and the design review |
