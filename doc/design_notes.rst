Design notes
============

Cell hold window
----------------

A stored 0 has no pull-down. It is held by the leakage of the access device MA into the grounded bit
line, which must exceed the off current of the feedback device MF and the junction leakage on Q. The
currents below were simulated with the kit's models, gmin at 1e-15 and junction areas given, with MA's
source (the bit line) grounded and MF's gate at VDD.

First sweep, MA of W = 1 um and MF of W = 0.42 um (pA):

.. list-table::
   :header-rows: 1

   * - Condition
     - MA, Q 0.1 V, WL 0
     - MA, Q 0.1 V, WL 0.2 V
     - MF L 0.25
     - MF L 0.35
     - MF L 0.5
     - MF L 1.0
   * - fs, 85 C, 1.98 V
     - 0.65
     - 16.6
     - 124
     - 7.9
     - 1.22
     - 1.78
   * - tt, 85 C, 1.8 V
     - 1.25
     - 67.3
     - 13.3
     - 1.55
     - 0.50
     - 0.71

MA at a grounded word line reaches a ratio of 5 over MF only at a width of about 4 um, which would
double the bit-line capacitance. An nfet gains about a decade of leakage for every 90 mV of gate bias at
85 C, so the word lines idle at 0.2 V on the supply pin VWLL, to which the word-line drivers pull down.
The same bias is referred to Q, so a Q that rises turns MA off toward the bit line when the bit line is
high, and the idle level costs little standby current.

Chosen sizes, MA 1.5/0.15 and MF 1.68/1 (pA):

.. list-table::
   :header-rows: 1

   * - Condition
     - MA, Q 0.1 V, WL 0
     - MA, Q 0.1 V, WL 0.2 V
     - MA, Q 0.2 V, WL 0
     - MA, Q 0.2 V, WL 0.2 V
     - MF off, Q 0.1 V
     - MF off, Q 0.2 V
   * - fs, 85 C, 1.98 V
     - 1.28
     - 47.2
     - 1.52
     - 60.9
     - 0.79
     - 0.70
   * - tt, 85 C, 1.8 V
     - 2.63
     - 151.8
     - 3.28
     - 195.6
     - 0.66
     - 0.64

The hold ratio at fs, 85 C, 1.98 V and Q of 0.1 V is 60 with VWLL at 0.2 V, against 1.6 with the word
line grounded. Under continuous writes of 1 to another row of the column, the bit line is high for
about 6 ns of each 10 ns. At fs, 85 C, 1.98 V and Q of 0.2 V, MA takes 60.9 pA out of Q with the bit line
grounded and lets 1.16 pA in with it at VDD. Weighted 0.4 and 0.6, less MF's 0.70 pA, 23.0 pA flows out
of Q, so the 0 holds. The hold bench at the simulator's default gmin gives 2.4 mV at fs, 85 C, 1.98 V,
against 0.76 mV with gmin lowered.

Read margin and access
----------------------

The margin bench (``benches/margin.py``) simulates one mismatch sample of the read path at one corner.
It holds the far column, the decoder, the strobe buffers, the 30 cells of the nearer columns on the two
word lines that open, and the routed sequencer. The other columns appear as their strobe gate
capacitance, and Q carries 11.68 fF (a register's D pin from the typical Liberty and 10 fF of wire).
Word 0 of the far column holds 1 and word 1 holds 0. The array is preset as a checkerboard, Q starts
latched high as after a read of 1, and four reads follow with the address launched as
``fri5t/program.py`` launches it: 1 after 1, 0 after 1, 0 after 0 and 1 after 0.

The routed sequencer holds 2,370 transistors. The bench keeps only the cells in the fan-in of the
outputs that a read uses (the strobes, ``addr0`` to ``addr3`` and ``data15``), which are 85 of its
196 cells and 1,086 transistors. Every input pin of a cell left out that sat on a net still driven
becomes a capacitor of its typical Liberty capacitance, among them the clock pins of the 15 unused
data registers and the flow's dummy clock loads. The cut is made from the library's netlist in every
run by ``fri5t/prune.py``.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Meaning
   * - ``read_access_ns``
     - Worst of the four reads. A read's access is the time after which Q stays on the right side of
       mid-supply until the end of its cycle, from the clock edge that starts it, so a dip counts.
   * - ``read_one_after_zero_ns`` and the three others
     - The access of each read.
   * - ``sae_to_q_one_after_zero_ns``, ``sae_to_q_one_after_one_ns``
     - SAE at the far column to Q valid, for the reads of 1. It is 0 for a repeated 1 whose Q never
       leaves the high side.
   * - ``q_one_after_one_low_v``
     - Lowest Q of the repeated 1 after SAE.
   * - ``sense_margin_mv``, ``untrimmed_margin_mv``
     - The lower bit line of a 1 and the higher of a 0 at SAE, against the DC trip at the chosen and at
       the default code.
   * - ``max_fine_step_ps``
     - Longest time step between SAE and 0.25 ns after SAE falls, over the four reads.
   * - ``calibration_cpu_s``, ``corner_cpu_s``, ``cpu_s``
     - CPU time of the trim choice, of the reads at the corner, and of the whole sample.

A read whose Q ends its cycle on the wrong side prints 99 ns. A read whose bit is wrong 9 ns after its
edge sets both margins to -999 mV. A step over 10 ps in the sense window fails the sample.

Trim choice
   The code is chosen at the corner's process, 1.8 V and 25 C, by the rule of ``fri5t/trim.py``. A
   read pair at the default code gives the bit line of a 1 and of a 0 at SAE, and a DC sweep gives the
   trip of each code. A code reads the pattern when the 1 lies above its trip and the 0 below it, and
   the lowest such code is used. Every sample run so far chose code 0. The sweeps use a deck that
   holds the far column alone, because the whole read path with its registers needed gmin stepping for
   most points of a sweep (272 s for four sweeps). ngspice draws each device's mismatch in the order in
   which it expands the instances, so the far column is the first instance of every deck, and every
   deck prints the threshold shift of five of its devices. A sample whose decks disagree fails.

Time step
   The reads run with a 100 ps step limit, except from 2.55 ns after each read's clock edge in the
   stimulus until the delayed copy of SAE in the far column falls. There, two 17 GHz sines in
   quadrature on dummy 10 pF capacitors hold the step under 10 ps through the truncation error
   control, since ngspice has no step limit that changes with time. Breakpoints every 25 ps were tried
   first. After each breakpoint ngspice cuts the next step to a tenth and then doubles it, which took
   four steps a breakpoint and still left steps of 12.8 ps. The sines at 15 GHz left one sample of 10
   at tt with a step of 10.24 ps. Device bypass saved about a quarter of the CPU time but moved the bit line
   of a 1 at SAE by 7 mV and its ceiling by 18 mV, so it is not used.

Step comparison
~~~~~~~~~~~~~~~

The coarse runs are samples 1 to 5 of ``signoff sim signoff/fri5t.toml margin --corner fs_cold
--samples 10 -j 2``. The reference is the ``margin_fine`` bench, the same decks with a 10 ps limit
throughout and default tolerances, run as ``signoff sim signoff/fri5t.toml margin_fine --corner
fs_cold --samples 5 -j 2``. The table gives sample 1 and sample 5, which has the slowest 1 and the
deepest dip of the ten. Differences are coarse minus fine.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - Sample 1 coarse
     - Sample 1 fine
     - Difference
     - Sample 5 coarse
     - Sample 5 fine
     - Difference
   * - Read access (ns)
     - 3.37848
     - 3.37907
     - -0.6 ps
     - 3.52253
     - 3.51868
     - +3.9 ps
   * - SAE to Q, 1 after 0 (ns)
     - 0.55841
     - 0.55042
     - +8.0 ps
     - 0.74709
     - 0.74215
     - +4.9 ps
   * - SAE to Q, 1 after 1 (ns)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Bit line of a 1 at SAE (V)
     - 0.82524
     - 0.82842
     - -3.2 mV
     - 0.79051
     - 0.79174
     - -1.2 mV
   * - Bit line of a 0 at SAE (V)
     - 0.05252
     - 0.05352
     - -1.0 mV
     - 0.05343
     - 0.05452
     - -1.1 mV
   * - Lowest Q of the repeated 1 (V)
     - 1.61878
     - 1.61878
     - 0.0 mV
     - 1.59627
     - 1.59762
     - -1.4 mV
   * - Bit line of a 1 at SAE, 1.8 V and 25 C (V)
     - 1.02063
     - 1.02231
     - -1.7 mV
     - 0.98465
     - 0.98558
     - -0.9 mV
   * - Largest step from SAE to the latch closing (ps)
     - 8.64
     - 10
     -
     - 8.52
     - 10
     -
   * - CPU time (s)
     - 120.3
     - 172.0
     -
     - 124.6
     - 166.3
     -

Over all five samples the largest differences are 3.9 ps of access, 8.0 ps of SAE to Q, 3.2 mV on the
bit line of a 1 and 1.1 mV on that of a 0 at SAE, and 1.4 mV on the lowest Q of a repeated 1. Every one
is inside the bounds of 20 ps, 5 mV and 20 mV. No sample dips by more than 24 mV, so the bound on the
dip is met without a deep dip to test it. The fine runs took 158 to 172 CPU-seconds a sample against
109 to 125 s for the coarse ones.

Access budget
~~~~~~~~~~~~~

From ``signoff sim signoff/fri5t.toml margin --corner CORNER --samples 10 -j 2`` on the schematic
netlists, times in ns from tick 0 at the sequencer's clock pin. The 0 deadline is where Q of a 0
after a 1 passes mid-supply, which is when the latch takes a 0 if no 1 has arrived, plus the pin
driver. The slowest 1 is the largest SAE-to-Q time of a 1 after a 0 over the samples.

.. list-table::
   :header-rows: 1

   * - Line
     - ``ss_cold``
     - ``fs_cold``
   * - SAE at the far column
     - 2.838 to 2.875
     - 2.773 to 2.807
   * - 0 deadline at Q
     - 3.536 to 3.632 (SAE + 0.687 to 0.787)
     - 3.337 to 3.422 (SAE + 0.556 to 0.641)
   * - Slowest 1, SAE to Q
     - 0.916 (sample 5), Q at 3.759
     - 0.747 (sample 5), Q at 3.523
   * - Worst read access
     - 3.759 (sample 5)
     - 3.523 (sample 5)
   * - Left of the 4 ns
     - 0.241
     - 0.477
   * - Lowest Q of a repeated 1 (VDD 1.62 V)
     - 1.602
     - 1.596
   * - Sense margin after trim, untrimmed (mV)
     - 166.5 to 242.5, 142.6 to 212.9
     - 197.2 to 273.2, 173.3 to 243.2

The slowest 1 comes after the latest 0 deadline at both corners, and the access of that sample is the
1's. Its repeated 1 dips by 18 mV at ``ss_cold`` and 24 mV at ``fs_cold``.

Run time
   One sample took 103 to 135 CPU-seconds at ``tt``, ``ss_cold`` and ``fs_cold``, with two samples
   running at once on a shared 8-core machine. The trim choice took 30 to 45 s of it and the reads at
   the corner 71 to 91 s. The allocation of 30 s a sample is not met. Most of the time goes to the
   sequencer's 1,086 transistors and to the 10 ps windows, which take about 1,600 of the 2,500 time
   points of the reads at the corner.

Failures and fixes
------------------

Cold hold
   With MA of W = 1 um and MF of 0.84/0.5, a stored 0 rose to 0.29 V at ss and fs, 0 C, 1.98 V. At 0 C
   MF's off current is almost all gate-induced drain leakage (0.75 pA at 1.98 V), which barely falls with
   temperature, while MA's leakage at a 0.2 V word line falls to 0.12 pA. MF became 1.68/1 and MA
   1.5/0.15, which brings the worst case to 35 mV. The pfet's drain leakage jumps between the kit's size
   bins (0.17 to 2.5 pA over the sizes swept), so mismatch and extraction must recheck it.

Write 1 at fs_cold
   With MN of 1/0.15 and MP and MC of 0.42/0.35, the cell's inverter tripped at 0.713 V, against a
   threshold-dropped 1 of 0.85 to 0.87 V. MP and MC became 0.5 um long and MN 1.5 um wide, which puts the
   trip at 0.667 V and the margin at 203 mV.

Word line closed late at ss_cold
   The word line closed 5.06 ns after tick 0, after READ had started to fall. The falling-edge flip-flop,
   an ``or2_0`` driving the interlock gates and the decoder each took about a third. A buffer on WLEN
   inside the decoder and wider devices on the closing path brought it to 4.93 ns.

Isolation cell in the sequencer
   abc mapped the WLEN gate to ``sky130_fd_sc_hd__lpflow_inputiso1p_1``, a cell of the kit's low-power
   set. The mapping now excludes the ``lpflow`` and ``probe`` cells.

Clock gate unknown to the parser
   ``read_slang`` stopped on the instance of ``sky130_fd_sc_hd__dlclkp_1``. The Yosys script reads the
   typical Liberty as a library first, so the cell is a black box that survives mapping. The script
   asserts exactly one clock gate.

Sequencer cells missing from the decks
   The decks include the sequencer's SPICE netlist as it is, and the kit cells inside it were not defined
   in the run. The converter now appends the kit's definitions of the cells that the netlist uses, so the
   netlist stands alone.

Whole-macro run time
   A 64 ns access run of the whole macro took 134 s of analysis with the default sparse solver, 60% of
   it in device evaluation. KLU brought it to 93 s, so every deck runs with ``.option klu``.

Standby settling
   With the clock stopped for 2 us, the lone stored-0 cell of the standby deck still drew about 1 nA,
   falling slowly, where its operating point gives 0.02 nA. The nodes of a stopped macro settle over
   microseconds, so each stop now lasts 5 us, and the current is averaged over its second half.

Sense latch stuck near 0.7 V
   An always-on keeper fought the latch's three-high input stack, so the latch never took a 1. The
   keeper is now switched off while the latch input is open.

Sense through-current
   The nfet pull-up of the sense node is weak only near mid-rail and drew about 55 uA a unit once the
   node was low. A shared pfet of 0.42/4 in series caps it at about 3 uA.

Cascode in the sense input
   The node between a cascode and the input device charged to about 1.07 V while the bit line developed
   and had to discharge before the sense node could move, so a 1 at 0.75 V was missed at ss_cold. The
   cascode was removed.

Dynamic detector
   A dynamic detector behind the sense node coupled up to 0.35 V during a read of 0, and its threshold
   at ss_cold (about 1.0 V) lay too close to the 1.08 V restore level of the nfet pull-up. A static
   skewed inverter is used.

Read of 0 at ss_cold
   A read of 0 took 0.84 ns from SAE because every stage of the enable delay was long. The first stage,
   which also closes the latch, is back to minimum length, and the delayed enable is out of the path that
   takes a 1.

Open: slow sense at the cold corners
   The trip sits at 0.56 to 0.64 V, above the 0.35 to 0.55 V aimed at, and a bit line only 120 mV above it
   is not resolved within the 1.25 ns SAE pulse at ss_cold. A wider input device saved 0.05 ns but put
   3 fF on the bit line. The DC margin that the margin bench prints is therefore larger than the margin
   that a read at ss_cold can use, and row ``sample_access`` holds every sample's read access to 4 ns
   instead. Q also dips briefly on a repeated 1 at fs_cold and ss_cold, because a 1 is detected later
   than the latch waits before it takes a 0. In the 10-sample runs of the margin bench the deepest dip
   was 24 mV (``fs_cold``, sample 5).

Open: trim range
   The current cap of the pull-up saturates above code 1 at tt and at the hot corners, so codes 1 to 3
   give nearly the same trip there, and at 1.8 V and 25 C every code reads the pattern at every corner
   tried. The trim acts only at the cold corners.

Delay cells on the sequencer's ports
   The flow's port buffering picked ``clkdlybuf4s15_1``, about 0.4 ns on every port including SAE. The
   flow now buffers ports with ``buf_4``.

SAE slowed by hold repair
   With an output delay on ``sae``, repair added a delay cell to fix a hold check that has no meaning for
   a forwarded clock. SAE is now a generated clock on its port with no output delay.

Half-cycle paths of the routed sequencer
   The falling edge reached the falling-edge flip-flops about 60 ps before the rising edge reached their
   sources, so both half-cycle paths missed by 20 to 50 ps at the slow corner. A ``clkbuf_2`` ahead of the
   two falling-edge flip-flops gives them 0.135 and 0.185 ns of slack.

Reset release
   Removal of ``rst_n`` failed by 0.31 ns at the slow corner, because the removal time of ``dfrtp`` there
   is 0.83 ns. Reset is released only while ``en`` is low, when every register's next state is its reset
   value, so removal is waived and recovery is bounded by one tick. The datasheet must state the rule.

Open: clock gate without reset
   The latch inside ``sky130_fd_sc_hd__dlclkp_1`` has no reset. If the clock is high at power-up, SAE is
   unknown through the first high phase while reset is held, which in silicon could be a stray sense
   pulse. The reset test starts the clock low.

SAE in the routed sequencer
   The flow's clock tree put two ``clkbuf_8`` stages ahead of the clock gate and a ``buf_4`` port buffer
   after it, so SAE rose 1.02 ns after ``clk`` at the flow's slow corner, against about 0.2 ns in the
   Yosys netlist. The hook after the tree moves the gate's clock pin onto the ``clk`` net, deletes the
   tree buffers and the port buffer left on that branch, and sizes the gate to ``dlclkp_4``, which gives
   0.49 ns at the slow corner (0.10 ns of it the input edge) and 0.16 ns at the fast. The decks now
   simulate the routed netlist with its net capacitances from the flow's SPEF. Its strobe registers sit
   behind three tree stages, so the word line opens 0.6 ns later at ss_cold than with the Yosys netlist.

Routed netlist conversion
   The clock tree's dummy load (a ``clkinv_1``) has no output net, and OpenROAD writes ports sorted by
   name. The converter reads pin directions from the kit's LEF and gives an open output its own node, and
   takes the port order from the Yosys netlist. An open input still fails.
