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
85 C, so the word lines idle at a raised level on the supply pin VWLL, to which the word-line drivers
pull down. It was 0.2 V in the first cut.
The same bias is referred to Q, so a Q that rises turns MA off toward the bit line when the bit line is
high, and the idle level costs little standby current.

First-cut sizes, MA 1.5/0.15 and MF 1.68/1 (pA):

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
of Q, so the 0 holds there. At 0 C it does not, as the next section shows. The hold bench at the
simulator's default gmin gives 2.4 mV at fs, 85 C, 1.98 V, against 0.76 mV with gmin lowered.

Cold hold with mismatch
-----------------------

With the first-cut sizes (MA 1.5/0.15, MF 1.68/1) and VWLL at 0.2 V, a stored 0 sat at 36 mV at ss, 0 C
and 1.98 V, and the highest Q of the far column over 30 mismatch samples reached 0.167 V. With VWLL at
the low end of its tolerance the same cell fails the project's hold rows, as the table below shows.

At 0 C MA works in subthreshold, so its current out of Q hardly grows once Q exceeds a few thermal
voltages, while MF's drain leakage is mostly gate-induced and changes little with temperature. At ss and
fs, 0 C, 1.98 V and a word line at 0.18 V, MA took 0.22 pA out of a Q at 0.1 V and MF put 0.18 pA in,
a ratio near 1.2. The kit's mismatch model gives a 1.5/0.15 nfet a threshold sigma of about 14 mV, which
is a factor of 1.6 in its subthreshold current, so the tail of the samples decides the hold. A short MA
also leaks back into Q when the bit line is high. At Q of 0.1 V the current in from a bit line at VDD
was 0.25 (ss) to 0.38 (fs) of the current out to a grounded one, so a bit line high for three quarters
of every cycle undoes most of the hold.

The cell was resized as below. The kit's nfet leaks least near 0.18 um long at 0 C and more when longer,
while the back leakage from a high bit line falls with length. At 0.2 um it is 0.12 (ss) to 0.16 (fs)
of the outflow, and a width of 3 um brings the outflow at VWLL's low end to 1.58 pA (ss) and 0.80 pA
(fs), against MF's 0.18 pA. The longer, wider MA lowers the read ceiling and the 1 that it passes in a
write, and its channel charge raises the bit line of a 0 at SAE. MF was widened to speed the read,
since at 1 um long its drain leakage at 0 C does not grow with width (0.188 pA at 1.68 um and 0.182 pA
at 2.5 um, ss, 0 C, Q of 0.1 V). MN and MP bring the inverter trip down by about 40 mV for the lower 1.

.. list-table::
   :header-rows: 1

   * - Device
     - First cut
     - Chosen
   * - MA
     - 1.5/0.15
     - 3/0.2
   * - MF
     - 1.68/1
     - 2.5/1
   * - MN
     - 1.5/0.15
     - 2/0.15
   * - MP
     - 0.42/0.5
     - 0.42/1
   * - VWLL nominal
     - 0.2 V
     - 0.22 V

Figures of both cells, simulated on the schematic netlists with ``signoff sim``. The hold rows take 30
samples at ``tt``, ``ss_cold`` and ``fs_cold``, at 0 and 85 C and 1.98 V, and ``hold_active`` runs at
every corner at 0 and 85 C and 1.98 V. Each entry gives the worst case.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - First cut
     - Chosen
   * - Highest stored 0, nominal
     - ``hold``, every corner
     - 83 mV (``ss_cold``, 0 C, 1.98 V)
     - 13 mV (``fs_cold``, 0 C, 1.98 V)
   * - Highest stored 0, every sample
     - ``hold``
     - 0.231 V (``ss_cold``, 0 C)
     - 0.029 V (``fs_cold``, 0 C)
   * - Highest stored 0, mean plus 3 sigma
     - ``hold``
     - 0.236 V (``ss_cold``, 0 C)
     - 0.029 V (``fs_cold``, 0 C)
   * - Stored 0 under writes of 1 to another row
     - ``hold_active``
     - 0.227 V (``ss_cold``, 0 C)
     - 0.115 V (``fs_cold``, 0 C)
   * - Read access
     - ``access``, ``ss_cold``
     - 3.644 ns
     - 3.670 ns
   * - Read access
     - ``access``, ``fs_cold``
     - 3.410 ns
     - 3.474 ns
   * - Bit line of a 1 at SAE, and its ceiling
     - ``access``, ``ss_cold``
     - 0.789 V, 0.854 V
     - 0.782 V, 0.837 V
   * - Bit line of a 1 at SAE, and its ceiling
     - ``access``, ``fs_cold``
     - 0.808 V, 0.871 V
     - 0.790 V, 0.844 V
   * - Bit line of a 0 at SAE
     - ``access``, ``ss_cold``
     - 0.044 V
     - 0.095 V
   * - Write 1 margin
     - ``cell``, ``fs_cold``
     - 200 mV
     - 186 mV
   * - Standby, all ones (array share)
     - ``standby``, ``tt``, 85 C, 1.98 V, VWLL +20 mV
     - not run
     - 1.574 uA (0.716 uA)

An MA of 2/0.3 with VWLL left at 0.2 V held better under bit-line activity (back leakage 0.05 of the
outflow, 0.111 V in ``hold_active``) and drew 0.8 nA for a stored 1 at ``tt``, 85 C and 1.98 V against
2.8 nA (one-cell operating points), but its lower ceiling made the read access 3.715 ns at ``ss_cold``
and 3.540 ns at ``fs_cold``. The chosen cell keeps more of the access budget for mismatch. The sense
margin of the chosen cell has not been simulated, because the margin bench does not yet drive the
sequencer with registered inputs.

Simulation cost and time step
-----------------------------

A whole-macro run spends its time evaluating devices at the points that the edges force, so its cost
follows the number of transistors and of time points. When the figures below were measured, the
routed sequencer held 2,370 transistors, half of the 4,764 of the first access deck, because the flow
chained 71 ``clkbuf_2`` on the request pins for their hold against a three-stage clock tree and
buffered every port with ``buf_4``, and the Yosys netlist held 1,077. With one clock buffer the
routed sequencer holds 1,862. The figures below were measured at ``tt`` with ``/usr/bin/time`` around one ngspice
run, on a machine that was running four to eight other simulations, so they are upper bounds.

.. list-table::
   :header-rows: 1

   * - Run
     - Sequencer
     - Transistors
     - Time points
     - CPU (s)
     - Memory (GB)
   * - ``march``, 50 ps step cap
     - routed
     - 4,764
     -
     - 2,078
     - 3.4
   * - ``march``, 50 ps step cap
     - Yosys netlist
     - 3,471
     - 17,040
     - 1,120
     - 2.6
   * - ``march``, 200 ps step cap
     - Yosys netlist
     - 3,471
     - 9,985
     - 826
     - 2.6
   * - ``march``, 10 ps step
     - Yosys netlist
     - 3,471
     - 68,913
     - 3,152
     - 2.6

Of the 50 ps run's 17,040 points, 10,537 sat at the step cap and covered 527 of its 654 ns, so the cap
bound the step between edges. ``march``, ``supply`` and ``standby`` judge function and the macro's
own supply currents, so they carry the Yosys netlist of the sequencer under the name
``fri5t_seq_mapped``, and the march's step may grow to 200 ps. The routed netlist's timing is judged by
``strobes`` (with the routed netlist from the library), by ``access`` and ``margin`` (the part of it
that drives the read path) and by the flow.

The sense latch resolves within about 0.6 ns of SAE, and a coarse step moves that edge. In every
judged read of ``access`` an idle source puts a breakpoint every 18 ps from 2.6 to 4.3 ns after the
cycle's edge, which spans SAE's arrival at the far column and the latch's close at every corner.
ngspice restarts after each breakpoint at a tenth of the gap and at most doubles its step, so no step
there exceeds 10 ps, and ``access`` fails if one does. Breakpoints 10 ps apart gave the same figures with 2.9 times
the points of a run without them, and 20 ps apart let one step reach 10.7 ps. Two 17 GHz sines on dummy
capacitors, as in ``margin``, held the step under 8.2 ps at ``tt`` with 22% fewer time points and the
same figures within 0.5 ps and 0.3 mV, but took only 4% less CPU time, and are not used.

The options were compared at ``fs_cold`` on the access deck (routed sequencer) against a run with a
10 ps step everywhere and the default tolerances. The criteria are those of the step check: access
and the SAE-to-Q time of a 1 within 20 ps, the bit line of a 1 at SAE within 5 mV and the lowest Q of
a repeated 1 within 20 mV.

.. list-table::
   :header-rows: 1

   * - Run
     - Access (ns)
     - SAE to Q of a 1 (ns)
     - Bit line of a 1 at SAE (V)
     - Lowest Q of a repeated 1 (V)
     - Word line at the far column (ns)
     - CPU (s)
     - Result
   * - 10 ps step, default tolerances
     - 3.3966
     - 0.6229
     - 0.8115
     - 1.6138
     - 1.286
     - 835
     - reference
   * - 50 ps cap, breakpoints every 18 ps
     - 3.3946
     - 0.6267
     - 0.8101
     - 1.6136
     - 1.311
     - 351
     - within every criterion, used
   * - 200 ps cap, breakpoints every 18 ps
     - 3.3957
     - 0.6241
     - 0.8110
     - 1.6130
     - 1.324
     - 352
     - within every criterion, no faster
   * - 50 ps cap, breakpoints, ``bypass=1``
     - 3.4160
     - 0.6481
     - 0.8011
     - 1.6108
     - 1.313
     - 269
     - SAE to Q 25 ps and bit line 10 mV off, rejected
   * - 50 ps cap, breakpoints every 20 ps, ``bypass=1``, reltol 2e-3, abstol 1e-11, vntol 1e-5
     - 3.4461
     - 0.6792
     - 0.7934
     - 1.6045
     - 1.326
     - 243
     - access 49 ps and bit line 18 mV off, rejected

The word line's arrival moves by 25 to 40 ps with the coarser steps, since its edge lies outside the
fine span, and no row depends on it. Looser tolerances and device bypass were rejected for every deck,
although they took 31% off the march. Gear's method made the march 36% slower, and a 1 ns step cap
took only another 6% off it.

Before the kit cells were simulated as drawn, the march was compared at ``tt`` with the same deck at a
10 ps step and default tolerances. Each deck ran alone as ngspice on the deck that ``signoff sim
signoff/fri5t.toml march --corner tt`` writes, with the far column's bit line and SAE saved as well,
while seven other simulations shared the machine.
The differences are the largest over the march's reads of the far column. A valid time is that of
``access``, from tick 0 until Q stays on its side, over the reads whose bit differs from the one
before. No read of the far column repeats its bit in the march.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU (s)
     - Time points
     - Bits right, word-line errors
     - Bit line of a 1 at SAE
     - Bit line of a 0 at SAE
     - Valid time of Q
   * - 10 ps step, default tolerances
     - 2,890
     - 68,914
     - 512, 0
     - reference
     - reference
     - reference, 3.214 ns at worst
   * - 200 ps cap
     - 740
     - 9,984
     - 512, 0
     - 11.8 mV
     - 4.5 mV
     - 59 ps
   * - 200 ps cap, ``trtol=15``
     - 576
     - 8,251
     - 512, 0
     - 6.0 mV
     - 4.1 mV
     - 124 ps
   * - 200 ps cap, ``trtol=15``, reltol 2e-3
     - 528
     - 7,853
     - 512, 0
     - 17.1 mV
     - 3.5 mV
     - 136 ps

Every run read all 512 bits right 9 ns after each edge and found no word-line error, which is all that
the march judges. None of the coarser runs holds the bounds of the step comparison (20 ps on a valid
time, 5 mV on the bit line at SAE), so the march prints no timing and no bit-line figure, and read
timing is judged only by ``access`` and ``margin``, whose steps are fine while the latch resolves.
The march runs with the 200 ps cap and ``trtol=15``. A reltol of 2e-3 saved another 8% but moved the
bit line of a 1 by 17 mV, and is not used.

Each corner of the clock's PULSE is a breakpoint, after which ngspice restarts with a tenth of the gap
to the next one, so every tick of the march starts four runs of steps of a few picoseconds. The march
was run at ``tt`` with the clock as a tanh of a sine instead, with the same edges at the same moments
and the same 80 ps from 10% to 90%. The table compares it on the deck of the current design that
``signoff sim signoff/fri5t.toml march --corner tt`` writes, with the far column's bit line and SAE
saved, each deck run as ngspice with the bench's start-up file beside one to three other runs. The
differences are the largest over the march's reads of the far column, against the run with a 10 ps
step.

.. list-table::
   :header-rows: 1

   * - Run
     - Newton iterations
     - Time points
     - CPU (s)
     - Bit line of a 1 at SAE
     - Bit line of a 0 at SAE
   * - PULSE clock, 10 ps step, default tolerances
     - 231,032
     - 68,914
     - 5,332
     - reference, 1.016 V at least
     - reference, 0.124 V at most
   * - PULSE clock, 200 ps cap, ``trtol=15`` (the march)
     - 44,983
     - 7,923
     - 1,235
     - 17.1 mV
     - 6.9 mV
   * - Smooth clock, 200 ps cap, ``trtol=15``
     - 31,968
     - 4,229
     - 851
     - 23.3 mV
     - 67.8 mV
   * - Smooth clock, 200 ps cap, default ``trtol``
     - 44,731
     - 7,101
     - 975
     - 26.0 mV
     - 10.8 mV

Every run read all 512 bits right with no word-line error. The smooth clock saves iterations only
where it lets the step grow past what the bit line needs, and with the default ``trtol`` it saved
none, so the march keeps the PULSE. Part of the march's difference comes from SAE's edge, found
between coarse points up to 84 ps off. At the reference run's SAE its bit line differs by 10.8 mV for
a 1 and 7.1 mV for a 0, while the smooth clock's 67.9 mV for a 0 stays. With the same clock
``standby`` gave the same figures and ``supply`` read 0.9% more current, since its charge follows the
step (below).

``standby`` allows twice the default truncation error as well, since its figures are taken with the
clock stopped, where the step sits at its 10 ns cap. At ``tt`` its figures came out the same to six
digits with 20,676 Newton iterations against 25,256.

``supply`` judges the charge drawn over 16 reads. At ``tt`` it read 328.112 uA with a 10 ps step
(803 CPU-seconds), 328.756 uA with ngspice's default 50 ps cap and 330.124 uA with a 200 ps cap
(225 s), and it now runs with the 200 ps cap. It prints no timing figure either.

Access deck
~~~~~~~~~~~

The access deck carries the whole macro in transistors and the part of the routed sequencer that a
read uses. ``make`` cuts ``build/seq/fri5t_seq_routed.spice`` down to the fan-in of ``dis``, ``read``,
``wlen``, ``wen``, ``sae`` and ``addr0`` to ``addr3`` with ``python3 -m fri5t.prune`` and writes it as
``fri5t_seq_access`` to ``build/seq/fri5t_seq_access.spice``. The cut keeps 54 of the 134 cells and
774 of the 1,862 transistors. Every input pin that it leaves out on a net still driven becomes its
typical Liberty capacitance, so the clock buffer still carries the clock pins of the data registers. A
read never uses the data pins, so they are tied low and have no drivers.

The program holds the four judged reads and nothing else. Words 0 and 1 and the rest of the far column
are preset as a checkerboard, every sense latch and Q starts as after a read of word 0, and the run
stops 1 ns after the last cycle, at 49.75 ns against 83.75 ns. The other words of columns 0 to 14 are
left to the operating point, as before. With the whole array preset, the operating point fell back to
gmin stepping and took 97 CPU-s at ``tt`` against 4 s with these 46 cells, because ngspice spends time
on every ``.ic`` node in proportion to the size of the circuit in each iteration. The fine step and its
check are those described above. A run at ``tt`` holds 2,956 time points against 3,966, of which 1,712
lie in the fine windows against 1,716, and it needs 2.5 GB of memory against 3.4 GB.

The table gives the CPU time of one run from ``/usr/bin/time``. The ``signoff sim`` runs shared the
machine with one to five other simulations. The two ngspice runs took the decks that the ``tt`` runs
wrote, one after the other, on a machine that was otherwise idle for most of their time.

.. list-table::
   :header-rows: 1

   * - Run
     - Before (s)
     - After (s)
   * - ``signoff sim signoff/fri5t.toml access --corner tt -j 1``
     - 327.3
     - 146.4
   * - ``signoff sim signoff/fri5t.toml access --corner ss_cold -j 1``
     - 279.4
     - 159.7
   * - ``ngspice -b run.sp`` on the ``tt`` deck
     - 308.0
     - 144.8

Figures of the same ``signoff sim`` runs, on the schematic netlists (ns from tick 0, V).

.. list-table::
   :header-rows: 1

   * - Figure
     - ``tt`` before
     - ``tt`` after
     - ``ss_cold`` before
     - ``ss_cold`` after
   * - ``read_access_ns``
     - 3.2008
     - 3.2004
     - 3.6616
     - 3.6654
   * - ``read_one_after_zero_ns``
     - 2.9575
     - 2.9572
     - 3.6616
     - 3.6654
   * - ``read_zero_after_one_ns``
     - 3.2008
     - 3.2004
     - 3.5564
     - 3.5564
   * - ``read_one_after_one_ns``, ``read_zero_after_zero_ns``
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - ``sae_to_q_one_after_zero_ns``
     - 0.2301
     - 0.2302
     - 0.8300
     - 0.8338
   * - ``sae_to_q_zero_after_one_ns``
     - 0.4734
     - 0.4734
     - 0.7248
     - 0.7248
   * - ``bl_at_sae_one_after_zero_v``
     - 1.0132
     - 1.0127
     - 0.7818
     - 0.7806
   * - ``bl_at_sae_zero_after_one_v``
     - 0.1053
     - 0.1157
     - 0.0958
     - 0.0950
   * - ``bl_ceiling_v``
     - 1.0820
     - 1.0820
     - 0.8374
     - 0.8373
   * - ``q_one_after_one_extreme_v``
     - 1.7986
     - 1.7987
     - 1.6125
     - 1.6148
   * - ``q_zero_after_zero_extreme_v``
     - 0.0010
     - 0.0010
     - 0.0007
     - 0.0007
   * - ``wl_far_one_after_zero_ns``
     - 1.1194
     - 1.1306
     - 1.6753
     - 1.6880
   * - ``wl_far_zero_after_one_ns``
     - 1.1276
     - 1.1269
     - 1.6866
     - 1.6864
   * - ``sae_far_one_after_zero_ns``, ``sae_far_zero_after_one_ns``
     - 2.7274, 2.7274
     - 2.7270, 2.7270
     - 2.8316, 2.8316
     - 2.8316, 2.8316
   * - ``fine_step_max_ps``
     - 9.40
     - 9.52
     - 9.40
     - 9.52

Only the bit line of a 0 at SAE at ``tt`` moved by more than 20 ps or 5 mV, by 10.4 mV. The program
accounts for it. In the first one the cell of word 1 had been written three cycles before its first
read, and now it starts preset at ground. The next read of word 1 (0 after 0) differs by 2.3 mV at SAE,
and the first one differs by 0.8 mV at ``ss_cold``. Two ngspice runs of the new ``tt`` deck, one with
the whole routed sequencer in place of the cut and one with the far column's other words as the first
deck's operating point had left them, gave 116.1 mV and 115.5 mV, so neither the cut nor that
background causes the difference. The word line of word 0 reaches the far column up to 13 ps later.
The run with the whole routed sequencer gives 1.1194 ns there, so the cut causes that shift, which no
row depends on.

``ff_hot``, ``fs_cold`` and ``sf_hot`` were run after the change only, the first two at once (177.8,
170.9 and 156.3 CPU-s). Their read access of 3.0369, 3.4577 and 3.1139 ns matches the last clean-clone
run, and the bit line of a 0 at SAE is 9, 8 and 7 mV higher than there, as at ``tt``. At ``tt``, a
first read of word 0 in place of the latch preset, with a 5 ns tail, gave the same figures to 0.1 mV
and 0.1 ps with 3,349 time points against 2,956. A step cap of 100 ps outside the fine windows brought
the points to 2,777 but took 166 CPU-s against 162 s in a run just before it, and moved the word line
by 12 ps, so the cap stays at 50 ps.

Read margin and access
----------------------

The margin bench (``benches/margin.py``) simulates one mismatch sample of the read path at one corner.
It holds the far column, the decoder, the strobe buffers, the 30 cells of the nearer columns on the two
word lines that open, and the routed sequencer's port buffers and clock gate, whose inputs replay
the sequencer's logic from a run of its own. The other columns appear as their strobe gate
capacitance, and Q carries 11.68 fF (a register's D pin from the typical Liberty and 10 fF of wire).
Word 0 of the far column holds 1 and word 1 holds 0. The array is preset as a checkerboard, Q starts
latched high as after a read of 1, and four reads follow with the address launched as
``fri5t/program.py`` launches it: 1 after 1, 0 after 1, 0 after 0 and 1 after 0.

The routed sequencer holds 1,862 transistors, and a read path that carried it spent most of its time
evaluating the sequencer at the fine steps of the sense windows. The bench therefore simulates the
sequencer's logic in a run of its own and replays it into the read run.

The logic run holds the cells in the fan-in of the inputs of the sequencer's port buffers and of its
clock gate, for the outputs that a read uses (the strobes, ``addr0`` to ``addr3`` and ``data15``). The
hold buffers on the request pins are left out, since their delay only moves the moment at which a request
reaches the registers, so the bench drives the registers' side of each chain and its requests change half
a tick after the clock edge, clear of the clock buffer's latency. That leaves 620 transistors. The read run
holds the port buffers and the clock gate, with the bench's clock driver on the clock pin, and drives
their inputs with the logic run's waveforms, rebuilt by straight lines within 10 mV.

The logic run reads word 0 once. At the edge that ends a cycle the sequencer is back in its idle state,
so every later cycle repeats that cycle. The address registers take their edges from a pulse on every
address pin, which they load while reset holds the sequencer idle, rising at the edge of 3.75 ns and
falling at that of 6.25 ns. A join of two pieces that differ by more than 5 mV fails the sample. The
logic run draws its mismatch from the sample's seed plus 1,000, so that its devices draw apart from the
read run's. Every input pin of a cell left out that sat on a net still driven becomes a capacitor of its
typical Liberty capacitance, among them the clock pins of the 15 unused data registers. The cuts are made from the library's netlist in every run by ``fri5t/prune.py``.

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
   * - ``cpu_calibration_logic_s`` and the five others
     - CPU time of each ngspice run: the trip sweeps, the logic run and the read run, for the trim
       pair and for the reads at the corner.

A read whose Q ends its cycle on the wrong side prints 99 ns. A read whose bit is wrong 9 ns after its
edge sets both margins to -999 mV. A step over 10 ps in the sense window fails the sample.

Trim choice
   The code is chosen at the corner's process, 1.8 V and 25 C, by the rule of ``fri5t/trim.py``. A
   read pair at the default code gives the bit line of a 1 and of a 0 at SAE, and a DC sweep gives the
   trip of each code. A code reads the pattern when the 1 lies above its trip and the 0 below it, and
   the lowest such code is used. Every sample run so far chose code 0. The sweeps use a deck that
   holds the far column alone, because the whole read path with its registers needed gmin stepping for
   most points of a sweep (272 s for four sweeps). Each trip comes from a sweep of the bit line from
   0.3 to 1.0 V in 20 mV steps and one in 1 mV steps over 20 mV either side of its crossing. Even the
   column alone went into gmin stepping at about a third of the points, at nodes held only by off
   devices, so the deck puts 1 Tohm from every node to ground (``.option rshunt=1e12``). At ``tt``
   sample 1 that cut the iterations of the sweeps by 3.4 times and moved no trip by more than 0.2 uV.
   ngspice draws each device's mismatch in the order in which it expands the instances, so the far
   column is the first instance of the trip deck and of the read run, and both print the threshold
   shift of five of its devices. A sample whose decks disagree fails.

Time step
   The read run of the four timed reads has a 100 ps step limit, except from 1.0 ns to 4.9 ns after
   each read's clock edge in the stimulus, which ends after the latch has closed at the slowest corner,
   and its logic run has a 10 ps limit throughout. The trim pair's runs have the 100 ps limit, with the
   fine span starting 2.55 ns after each edge, since the pair gives only the bit line at SAE. In the
   fine spans two 17 GHz sines in quadrature on dummy 10 pF capacitors hold the step under 10 ps
   through the truncation error control, since ngspice has no step limit that changes with time. Breakpoints every 25 ps were tried
   first. After each breakpoint ngspice cuts the next step to a tenth and then doubles it, which took
   four steps a breakpoint and still left steps of 12.8 ps. The sines at 15 GHz left one sample of 10
   at tt with a step of 10.24 ps. Device bypass saved about a quarter of the CPU time but moved the bit line
   of a 1 at SAE by 7 mV and its ceiling by 18 mV, so it is not used.

Step comparison
~~~~~~~~~~~~~~~

The coarse runs are samples 1 to 5 of ``signoff sim signoff/fri5t.toml margin --corner fs_cold
--samples 5 -j 2``. The reference is the ``margin_fine`` bench, the same runs with a 10 ps limit
throughout and default tolerances, run as ``signoff sim signoff/fri5t.toml margin_fine --corner
fs_cold --samples 5 -j 2``. Sample 5 has the slowest 1 and the deepest dip of a repeated 1 of the five.
Differences are coarse minus fine.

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
     - 3.45395
     - 3.45435
     - -0.4 ps
     - 3.57878
     - 3.57986
     - -1.1 ps
   * - SAE to Q, 1 after 0 (ns)
     - 0.67513
     - 0.67517
     - -0.04 ps
     - 0.79250
     - 0.79255
     - -0.05 ps
   * - Bit line of a 1 at SAE (V)
     - 0.79270
     - 0.79260
     - +0.10 mV
     - 0.77953
     - 0.77948
     - +0.06 mV
   * - Bit line of a 0 at SAE (V)
     - 0.09056
     - 0.09050
     - +0.06 mV
     - 0.09135
     - 0.09132
     - +0.03 mV
   * - Lowest Q of the repeated 1 (V)
     - 1.60992
     - 1.60998
     - -0.06 mV
     - 1.33783
     - 1.33876
     - -0.9 mV
   * - Bit line of a 1 at SAE, 1.8 V and 25 C (V)
     - 0.97991
     - 0.98083
     - -0.9 mV
     - 0.96453
     - 0.96597
     - -1.4 mV
   * - Largest step from SAE to the latch closing (ps)
     - 8.24
     - 10
     -
     - 8.20
     - 10
     -
   * - CPU time (s)
     - 59.0
     - 88.2
     -
     - 55.6
     - 69.3
     -

Over all five samples the largest differences are 3.4 ps of access, 0.16 ps of SAE to Q, 0.11 mV on the
bit line of a 1 and 0.25 mV on that of a 0 at SAE, 0.9 mV on the lowest Q of a repeated 1 and 1.4 mV on
the trim pair's bit line. Every one is inside the bounds of 20 ps, 5 mV and 20 mV. Most of the access
difference is the clock edge that starts the read, found between coarse points. The CPU times were taken
with the machine's eight cores busy.

The dip of sample 5 shows how tight the bounds are. Q falls at about 23 mV/ps from the moment that the
latch takes a 0 until the 1 is detected, so the depth of a deep dip follows the lateness of the 1
almost picosecond for picosecond. Two earlier forms of the bench missed the 20 mV bound on it. With the
logic run on the 100 ps limit, edges replayed from its sparse points were up to 45 ps off, the 1 came
12 ps late and the dip read 1.058 V against 1.340 V. With the read run's fine span starting only 2.55 ns
after the edge, the dip read 1.058 V against 1.111 V for the same logic run at 10 ps throughout. Both
runs now hold the step that the table shows.

The replay itself was compared at the nominal die, 10 ps throughout, with the ``margin_whole`` bench,
which puts the whole cut sequencer back in the read run (``signoff sim signoff/fri5t.toml margin_whole
--corner fs_cold --samples 0 -j 1`` against ``margin_fine`` the same way). The replayed read path read
2.9 ps later, 1.6 ps later from SAE to Q, with the bit line of a 1 0.5 mV lower and the lowest Q of the
repeated 1 0.6 mV lower, in 87.8 CPU-seconds against 142.5 s.

Access budget
~~~~~~~~~~~~~

From the ``margin`` runs of the clean-clone ``.ci/run`` of commit 0ebc1f7, before the column was
drawn, on the schematic netlists, times in ns from tick 0 at the sequencer's clock pin. It has not been
worked again on the extracted column, whose read path the README gives. The 0 deadline is where Q
of a 0 after a 1 passes mid-supply, which is when the latch takes a 0 if no 1 has arrived, plus the
pin driver. The slowest 1 is the largest SAE-to-Q time of a 1 after a 0 over the samples.

.. list-table::
   :header-rows: 1

   * - Line
     - ``ss_cold``
     - ``fs_cold``
   * - SAE at the far column
     - 2.843 to 2.861
     - 2.779 to 2.794
   * - 0 deadline at Q
     - 3.536 to 3.632 (SAE + 0.686 to 0.785)
     - 3.337 to 3.420 (SAE + 0.555 to 0.640)
   * - Slowest 1, SAE to Q
     - 0.921 (sample 5), Q at 3.778
     - 0.793 (sample 5), Q at 3.579
   * - Worst read access
     - 3.778 (sample 5)
     - 3.579 (sample 5)
   * - Left of the 4 ns
     - 0.222
     - 0.421
   * - Lowest Q of a repeated 1 (VDD 1.62 V)
     - 1.602
     - 1.338
   * - Sense margin after trim, untrimmed (mV)
     - 161.7 to 222.4, 141.0 to 204.0
     - 184.6 to 243.3, 161.5 to 223.3

The slowest 1 comes after the latest 0 deadline at both corners, and the access of that sample is the
1's. Its repeated 1 dips by 18 mV at ``ss_cold`` and by 282 mV at ``fs_cold``, where Q stays 0.53 V
above mid-supply.

Run time
   With the whole cut sequencer in one read path a sample took 103 to 135 CPU-seconds, and a read run
   without the sequencer took an eighth of the time of one with it. With the logic replayed, the five
   samples of the step comparison took 56 to 71 CPU-seconds each with the machine's eight cores busy.
   On average the trip sweeps took 6 s, the trim pair 16 s (its logic run 7 s) and the reads at the
   corner 44 s, of which 17.5 s went to the logic run at 10 ps and 26.4 s to the read run. With the
   bench's drivers the logic run held 844 transistors and the read run 596 at that time.

   The replayed waveforms are PWL sources, whose corners, 10 to 20 ps apart on every edge, are
   breakpoints, and after each of them ngspice restarts with a tenth of the gap. Written as B sources'
   ``pwl`` of time, which set no breakpoints, they gave the same figures within 4.2 ps of access,
   0.02 mV on the bit line at SAE, 1.4 mV on the lowest Q of a repeated 1 and 1.0 mV on the trim
   pair's bit line over the 10 samples of ``signoff sim signoff/fri5t.toml margin --corner ss_cold``,
   and the reads of sample 1 took 12,172 Newton iterations against 16,677. But the B sources took so
   long to evaluate that the read run took only 11% less CPU time and the trim pair's 15% more (the
   decks of sample 1 side by side as ngspice), so the replay stays a PWL source.

   The trip sweeps of sample 1 at ``ss_cold`` took 17,618 iterations, about 57 a point, most of them
   in the fine sweeps near the trip, where the sense node's gain is highest. A fine sweep of 2 mV
   either side of the coarse crossing in 0.5 mV steps gave the same trips to 0.1 uV with 7,666
   iterations, but at 1.8 V and 25 C the coarse crossing of code 1 lay 5 mV from the fine one, outside
   that span, so the sweeps keep their 20 mV span.

Drawn far column
----------------

``layout/fri5t_column.tcl`` draws the column, and ``make layout`` runs it in Magic to write
``build/layout/fri5t_column.gds`` in under a second. Every transistor is a cell of the kit's Magic
device generator (``sky130::sky130_fd_pr__nfet_01v8`` and ``sky130::sky130_fd_pr__pfet_01v8``, one
finger, drawn without gate contacts), and the script paints the gate contacts, wells, taps and wiring
under the ordinary logic rules. The periphery sits under the bit line's lower end.

.. image:: fri5t_column.png

The picture above is drawn by ``make layout-plot`` (``scripts/plot_layout.py`` with KLayout's Python
module) from the GDS of the committed script, turned on its side with the sense amplifier on the left.

.. list-table::
   :header-rows: 1

   * - Part
     - Size (um)
     - Contents
   * - bit cell
     - 7.5 by 2.76
     - MA and MN on the left, MF, MP and MC in the well on the right
   * - strap row
     - 7.5 by 1.14
     - substrate tap under the nfets, well tap in the well, below cell 0, between cells 7 and 8 and
       above cell 15
   * - array
     - 7.5 by 47.58
     - 16 cells in mirrored pairs and three strap rows
   * - write driver and discharge device
     - 7.5 by 7.24
     - ``fri5t_wdrv`` and MDIS, their drains on the bit line
   * - sense amplifier
     - 7.5 by 13.29
     - ``fri5t_sense``, its input device at the top beside the bit line's end
   * - column
     - 7.5 by 68.11
     - 510.8 um2

Cell 2k is flipped about the bit-line contact that it shares with cell 2k+1, and the pairs meet at
the VSS row of MN's sources and the VDD row of MF's sources, which they share too. MA's drain is
3 by 0.29 um, half of it in each cell, so its area is the schematic's 0.435 um2 a cell. The cell's
pitch is 20.7 um2, against 1.896 um2 for the kit's six-transistor cell
(``sky130_fd_bd_sram__sram_sp_cell``, 1.20 by 1.58 um in its LEF), which is drawn under the foundry's
SRAM rules. The five-transistor cell takes 10.9 times that area under logic rules, because of its
device sizes (MA 3/0.2, MF 2.5/1) and the gap between its nfets and its well, since the generator's
pfet well reaches 0.31 um past the diffusion.

The wiring keeps one direction a layer. Local wiring is locali. Metal1 runs the length of the column:
the VSS strap on the left edge, the bit line (0.17 um wide, from the top cell to the sense
amplifier's input gate), READ over the cells' cutoff gates and the VDD strap on the right edge.
Metal2 runs across: one word line a cell, straight over the cell pitch, the strobes DIS, WEN, SAE,
TRIM0 and TRIM1 in the periphery, READ in the lowest strap row, and the short jumpers that take MN's
sources over the bit line to the VSS strap. D comes up from the bottom edge on metal3 over the sense
amplifier. Every port is labelled in the top cell: the word lines, strobes and READ on metal2 at the
left edge, where the decoder and the strobe buffers reach them, the bit line at the top end of its
metal1, and D, Q, VDD and VSS at the bottom edge.

The trim legs are six unit nfets of 0.42/0.6 in one row, the four of the schematic with a dummy at
each end. A dummy has its gate, drain and source on VSS. The LVS drops a device only when all of its
terminals are on one net, so a dummy with its gate on VSS and its drain and source on LIMIT was
counted as an extra device and failed the match. The dummies stay in the extracted netlist that the
benches simulate.

Bit-line load
   ``bl_cap`` (``signoff sim signoff/column.toml bl_cap --corner tt``, and with ``--schematic``)
   charges the bit line of the column alone with 10 uA from 0.2 to 0.8 V in a read before the word
   line opens. The extracted column gives 45.4 fF. The schematic column gives 32.6 fF, and with the
   9 fF of wire that the macro used to add, the estimate was 41.6 fF. The extraction puts 13.0 fF of
   wire on the bit line, of which 5.3 fF goes to the cells' Q nodes (about 0.33 fF a cell, mostly
   between MA's drain and source rows of locali), 4.1 fF to VSS and the substrate and 2.0 fF to the
   word lines. The junctions are the schematic's, since the drawn diffusions have the areas it
   assumed.

Strobe loads
   ``strobe_load`` (same configuration, tt, 1.8 V) takes the charge that one column draws when each
   strobe rises alone. The READ wire of the macro was 150 fF for 1.5 mm of wire, which counted the run
   up every column. That run is now in each column's extraction, so the macro keeps 18 fF for the
   120 um across the columns, as DIS, SAE and WEN do. The word-line and strobe wires across the
   columns stay as estimates, although the drawn column's own metal2 pieces of them are in its
   extraction too, which counts that part twice. ``margin`` stands the 15 nearer columns in by these
   loads.

   .. list-table::
      :header-rows: 1

      * - Strobe
        - Schematic (fF)
        - Extracted (fF)
      * - READ
        - 17.1
        - 29.0
      * - DIS
        - 0.84
        - 2.39
      * - SAE
        - 6.1
        - 9.57
      * - WEN
        - 3.8
        - 5.47

Net names in the benches
   The extraction is flat, and each inner net of the schematic is named by its path joined with
   underscores (``xcell0.q`` becomes ``xcell0_q``). ``signoff`` renames probes of a listed cell that a
   deck places itself, as the hold decks do, but not those reached through ``fri5t_macro``. So the
   stimulus that ``python3 -m fri5t.program`` writes presets the extracted nets, and
   ``python3 -m fri5t.program --schematic benches/stimulus`` writes the schematic's names for a run with
   ``signoff sim --schematic`` (``make netlists`` writes the committed form again). A preset of a net
   that does not exist stops ngspice with an error, so a mismatch cannot pass silently. ``margin``
   reads the column from ``$SIGNOFF_NETLIST`` and finds the devices of its mismatch check by their
   type and gate net, since the extraction numbers devices afresh. ``standby`` and ``margin`` include
   the schematic bit cell for their lone cells and the nearer columns' cells on the open word lines.

Run time
   Each extracted column holds 686 capacitors, 11,000 in a whole-macro deck. Through ``signoff sim``
   with two runs at once, an access run at tt took 153 CPU-s on the schematic column and 191 s on the
   extraction, and at ``ss_cold`` 205 s. The clean-clone ``.ci/run`` took 162.8 CPU-minutes with six
   runs at once and 152.4 with four, and a later run of the same simulations 141.8, against a budget of
   150, so the total is near the limit and moves about 7% with the machine. Two
   reduced netlists made from Magic's were tried in the access deck and are not used. With every
   coupling capacitor lumped to ground (95 capacitors a column) the run took 157 s at tt and 162 s at
   ``ss_cold``, but the read at ``ss_cold`` came out 35 ps slower and the bit line of a 1 at SAE 8 mV
   lower than on the full extraction, outside the 20 ps and 5 mV that a cheaper simulation may move
   them. With the capacitors under 0.05 fF dropped (331 left, 96% of the capacitance) the run took
   180 s at tt and the read came out 12 ps faster.

Failures and fixes
------------------

Cold hold
   With MA of W = 1 um and MF of 0.84/0.5, a stored 0 rose to 0.29 V at ss and fs, 0 C, 1.98 V. At 0 C
   MF's off current is almost all gate-induced drain leakage (0.75 pA at 1.98 V), which barely falls with
   temperature, while MA's leakage at a 0.2 V word line falls to 0.12 pA. MF became 1.68/1 and MA
   1.5/0.15, which brings the worst case to 35 mV. The pfet's drain leakage jumps between the kit's size
   bins (0.17 to 2.5 pA over the sizes swept), so mismatch and extraction must recheck it. The sizes
   changed again for mismatch and bit-line activity, as described under Cold hold with mismatch.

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
   simulate the routed netlist with its net capacitances from the flow's SPEF.

Routed netlist conversion
   The clock tree's dummy load (a ``clkinv_1``) has no output net, and OpenROAD writes ports sorted by
   name. The converter reads pin directions from the kit's LEF and gives an open output its own node, and
   takes the port order from the Yosys netlist. An open input still fails.

Registered request pins and their hold
   A, D, ``we`` and ``en`` are captured in registers behind the clock buffer, while a requester launches
   its next request from its own registers just after the pin's edge. Timed from that edge through a
   virtual clock at 0.2 ns, the request pins needed 0.3 to 0.5 ns more delay at the slow corner. A
   delay cell long enough took 1.2 ns there and broke setup, so the flow chains plain buffers instead. An enable flip-flop was 0.23 ns
   slower at the slow corner than a plain one, so each load enable is a mux ahead of a ``dfxtp_1``, and
   the registers load only while the sequencer is idle. ``make pin-timing`` gives the setup and hold of
   each request pin from the routed netlist.

Standby without the sequencer
   The standby figure counted VDD and VWLL but not the sequencer, which the benches feed from a source
   of its own. The sequencer is part of the macro, so its current now counts. Counted first, it came to
   0.27 uA, for two reasons. The trapezoidal rule rang on every supply current over the 10 ns steps of
   a stopped clock, about 0.36 mA from step to step on the sequencer's, and the average kept part of
   it. And the clock restarts half a cycle before a stop ends, so the averaging window held the charge
   of its first edges. The deck now integrates with Gear's method, and the window ends a cycle before
   the stop does. The sequencer then draws 2.6 nA at tt, 85 C, 1.98 V, and the routed netlist drew
   7.6 nA in a separate run of the sequencer alone. The VDD figure was the same to 0.1 nA either way.

Whole-macro runs out of memory
   A march at ``tt`` was stopped by the kernel (ngspice exit -9) when eight margin runs of 1.9 GB and two
   access runs of 3.4 GB were running beside it on a machine of 24 GB. ``make signoff`` now runs as many
   jobs at once as 4 GB each allows, at most one a core (6 on that machine).

Reset test raced the unreset registers
   The reset test on the mapped netlist found the address and data outputs unknown at the first clock
   edge inside reset, 20 outputs in one sample. Those registers have no reset and take A and D at every
   idle edge, and the cell models' unit delay put their first value exactly at the sampling instant,
   1 ns after the edge. In silicon they settle well before it, and READ and WEN, which are reset, keep
   every word line and write driver shut meanwhile. The test now samples 1.1 ns after each edge. Before
   the first edge the address and data outputs are unknown, which the datasheet must state.

Margin run stalled by its step forcing
   In the first clean-clone run with the replayed sequencer, the trim pair of ``ss_cold`` sample 9
   stopped with a time step of 1e-22 s at 19.68 ns, on the branch of a forcing sine. The sines' envelope
   was the larger of a window source, SAE and SAE's delayed copy, and outside the window it switched
   between near-zero node voltages. The envelope is now the window source alone, whose windows end at
   4.9 ns after each edge, after the latch has closed at every corner (SAE falls 4.19 to 4.51 ns after
   the edge), and the failing deck then ran.

Read access over 4 ns on the extracted column
   With the first cut of the sense amplifier's layout, the read of a 1 after a 0 at ``ss_cold`` took
   4.017 ns (``access``), against 3.665 ns on the schematic. SAE reached the far column 80 ps later
   (2.91 ns) under the heavier enables, and SAE to Q took 1.106 ns against 0.834 ns. Removing the
   extracted capacitors of one group of nets at a time from that run's netlist made SAE to Q 143 ps
   shorter for DETECT (1.85 fF of wire), 98 ps for SENSE (1.55 fF) and 55 ps for LATCH_N, LATCH and Q,
   and brought SAE 78 ps earlier for the SAE nets, whose lane ran 8 um from the foot down to the delay
   chain. The second cut places the detector beside the input device and the latch input, and the
   delay chain nearer its users. DETECT fell to 0.74 fF, SENSE to 1.20 fF, LATCH_N to 1.77 fF and SAE
   to 3.34 fF with its strobe line, and the read took 3.845 ns. In the clean-clone run the ten
   mismatch samples of ``margin`` at ``ss_cold`` gave 3.838 to 3.950 ns, 50 ps inside the limit.

Read current over the limit
   With the first cut of the sense amplifier's layout, ``supply`` drew 406.2 uA at ``tt`` against
   330 uA on the schematic and a limit of 400 uA, because each read charges the extracted wire of the
   strobes, the sense nodes and the word line in every column. The second cut's shorter SAE nets
   brought it to 393.2 uA.

Stored 0s lost with KLU on the extracted column
   The hold deck's operating point at 0 C put every cell of the extracted column at 1 with the KLU
   solver, which every deck of ``signoff/fri5t.toml`` uses, although the nodesets ask for 0 and the
   same deck held the 0s with the default solver. The deck's state check printed its failing figure.
   The hold deck now selects the sparse solver itself.

Read path slow with the kit cells as drawn
   Every whole-macro run took the sequencer's kit cells from the kit's SPICE, which has no junction
   areas and no wiring inside a cell. With each kit cell extracted from the kit's layout, as the column
   is, ``access`` at ``ss_cold`` read a 1 after a 0 in 4.110 ns at code 1. The word line opened at
   2.209 ns and the bit line of a 1 stood at 0.693 V at SAE, against 1.73 ns and 0.777 V before. The
   strobe and address registers sat behind three ``clkbuf_8`` tree stages, and WLEN, which the
   interlock waited for, left through an ``or2_4`` and its port buffer 0.35 ns after READ. Four changes
   mend it. The flow's hook takes the tree out and one ``clkbuf_16`` drives every register, which
   opened the word line at 1.946 ns. WLEN is now low only from the fall of tick 1 to the fall of
   tick 2, from a falling-edge register, so the word line opens on READ and DIS alone (1.827 ns). The
   SAE buffer of ``fri5t_ctrl`` drives its 16 enables with a 16 um pfet, which brought SAE at the far
   column from 2.949 to 2.891 ns, and the 0 deadline counts from SAE. READ's buffer has two stages
   instead of four and each word-line driver an 8 um pfet, which opened the word line at 1.755 ns.
   In the clean-clone run of commit ed7d21c a 1 after a 0 read in 3.862 ns at ``ss_cold``, with the
   word line at 1.772 ns and the bit line at 0.773 V at SAE, and the ten mismatch samples of
   ``margin`` gave 3.789 to 3.904 ns and a margin of 163 to 197 mV.
   Every kit cell that a deck uses is now listed in ``signoff/fri5t.toml`` and simulated as extracted,
   and ``make`` fails if one is missing.

Next request taken at tick 1 in the Yosys netlist
   With the kit cells as drawn, ``march`` at ``ss_cold`` read 160 bits wrong and found 44 word-line
   errors. In the Yosys netlist that the march carries, ``busy`` drove the 20 load-enable muxes of the
   address and data registers unbuffered and rose 1.45 ns after the edge, and the muxes still passed
   the next request at tick 1, whose register then took it. With a 20 ps step cap the muxes settled
   0.14 ns before that edge, and with the march's 200 ps cap they did not. The RTL
   now feeds the muxes through a ``buf_8``. The flow removes it and buffers ``busy`` with two
   ``buf_4`` of its own, as it did before.
