# fri5t

fri5t is a 16-word by 16-bit single-port SRAM macro on SKY130 for the descriptor and flow-table buffers
of an optical-link framer. It is built on a five-transistor cell with one bit line. A stored 1 is held
by a feedback pfet and a stored 0 by the leakage of the access device into the grounded bit line. A read
cuts off the cell's inverter, so it is unratioed and the access device can be strong. A static decoder
opens one word line, each of the 16 columns has its own discharge device, skewed-inverter sense
amplifier with a 2-bit trip trim, and write driver, and a small synchronous sequencer turns a 400 MHz
clock into the strobes of a 100 MHz cycle. The headline figure is a 4 ns read access at every corner.

```
            clk rst_n en we
                  |
            +-----------+  dis read wlen wen sae
            | fri5t_seq |------------------------------+
            +-----------+                              |
                                                +------------+
   A[3:0] --------------------------+           | fri5t_ctrl |  READ DIS SAE WEN
                                    |           +------------+------------------+
                            +---------------+                                   |
                            | fri5t_decoder |--- WL[15:0], idle at VWLL ---+    |
                            +---------------+                              |    |
                                                           +---------------+----+--------+
                                                           | 16 x fri5t_column           |
   D[15:0], TRIM[1:0] ------------------------------------>| 16 cells, discharge,        |---> Q[15:0]
                                                           | fri5t_sense, fri5t_wdrv     |
                                                           +-----------------------------+
```

## Results

RESULTS_TABLE

## Set-up and checks

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, Yosys with `read_slang`,
OpenROAD with the flow scripts under `$FLOW_HOME`, Icarus Verilog, Python 3 with numpy and pytest, and
`signoff`, the sign-off command installed on the design machines. `signoff` runs every bench at every
corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. A
last line of `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`, which is
printed with the run.

| Command | What it does |
|---|---|
| `make` | installs numpy and pytest where they are missing, maps the sequencer with Yosys, takes it through the OpenROAD flow and writes both netlists as SPICE under `build/seq` |
| `make check` | `make`, then pytest on the Python code, then `signoff run` on every configuration in `signoff/` |
| `make netlists` | types out the generated netlists and the bench stimulus again (they are committed) |
| `signoff sim signoff/fri5t.toml BENCH --corner tt` | one bench at one corner while designing |

`.ci/run` installs what is missing and runs `make check`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `clk` | input | 400 MHz clock of the sequencer |
| `rst_n` | input | asynchronous reset, active low, to the idle state, released only while `en` is low |
| `en`, `we` | input | sampled at the rising edge that starts a cycle |
| `A[3:0]` | input | word address, static from before tick 0 until DIS rises |
| `D[15:0]` | input | write data, static like the address |
| `Q[15:0]` | output | read data, held until the next read's sense enable |
| `TRIM[1:0]` | input | sense-amplifier trip code, static |
| `VDD` | supply | 1.62 to 1.98 V |
| `VWLL` | supply | 0.2 V, the idle level of the word lines |
| `VSS` | supply | ground |

A cycle starts at the first rising edge of `clk` with `en` high, at least four ticks after the previous
start. `en` must be low for a whole cycle before the clock stops or `rst_n` is asserted.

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
