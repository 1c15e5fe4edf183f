"""Cycle programs of the macro testbenches and the stimulus they need.

Times are those of the stimulus sources. The bench clock rises at 1.25 ns
and every 2.5 ns after. Reset is released at 5 ns and en rises at 7.5 ns,
so the first cycle starts at the clock edge of 8.75 ns and every cycle
after it follows 10 ns later while en stays high.
"""

import argparse
import pathlib

TICK = 2.5e-9
CYCLE = 4 * TICK
FIRST_EDGE = 1.25e-9
RESET_RELEASE = 5e-9
EN_RISE = 7.5e-9
START = 8.75e-9
EDGE = 100e-12
WORDS = 16
BITS = 16

# A synchronous requester launches the next address, data, we and en this long after the edge
# that starts a cycle, and the sequencer holds what it took at that edge.
LAUNCH = 0.25e-9

# trim pins change here, ahead of the cycle that they serve
SETUP = 1.75e-9

# A coarse step moves the sense latch's fast edges, so in every read of the access program the
# step is held to FINE_STEP from the earliest SAE at the far column to the latest close of the latch
# over the corners. An idle source puts a breakpoint every FINE_GAP there. ngspice restarts after a
# breakpoint at a tenth of the gap and at most doubles its step, so every step inside stays under
# 10 ps with about half the breakpoints of a 10 ps spacing. Times are from the cycle's edge.
FINE_FROM, FINE_TO = 2.6e-9, 4.3e-9
FINE_GAP, FINE_STEP = 18e-12, 10e-12


def checkerboard(address, inverse=False):
    """Word of the checkerboard: bit j of word n is (n + j) mod 2."""
    return [((address + bit) % 2) ^ int(inverse) for bit in range(BITS)]


def march():
    ops = [("write", n, checkerboard(n)) for n in range(WORDS)]
    ops += [("read", n, checkerboard(n)) for n in range(WORDS)]
    ops += [("write", n, checkerboard(n, True)) for n in range(WORDS)]
    ops += [("read", n, checkerboard(n, True)) for n in range(WORDS)]
    return ops


def access():
    # column 15 reads 1 from word 0 and 0 from word 1 of the preset array
    zero, one = checkerboard(0), checkerboard(1)
    return [("read", word, data) for word, data in ((0, zero), (1, one), (1, one), (0, zero))]


# the judged reads of the access program: cycle, bit read, bit before
ACCESS_READS = ((0, 1, 1), (1, 0, 1), (2, 0, 0), (3, 1, 0))


def supply():
    return [("read", n, checkerboard(n)) for n in range(WORDS)]


def standby():
    zeros = [0] * BITS
    ops = [("stop", STOP_CYCLES)] + [("write", n, zeros) for n in range(WORDS)]
    return ops + [("stop", STOP_CYCLES)]


PROGRAMS = {"march": march, "access": access, "supply": supply, "standby": standby}
STOP_CYCLES = 500

# Array contents set as initial conditions, where a program's figure does not depend on how they
# were written. The march writes its own. A bit given as None is left to the operating point.
PRESETS = {"supply": [checkerboard(n) for n in range(WORDS)],
           "standby": [[1] * BITS for n in range(WORDS)]}

# The access reads preset only the two words that they read and the rest of the far column, whose
# bit line they judge. With the whole array preset, the operating point fell back to gmin stepping
# and took 97 CPU-s at tt, against 4 s for these 46 cells, because ngspice spends time on every .ic
# node in proportion to the size of the circuit in each iteration.
FAR = BITS - 1
PRESETS["access"] = [[checkerboard(n)[bit] if n in (0, 1) or bit == FAR else None for bit in range(BITS)]
                     for n in range(WORDS)]

# Sense latches and Q pins set as after a read of these bits, so that the first read of a program
# already follows a read. The access reads start with a repeated 1 on column 15.
LATCHED = {"access": checkerboard(0)}

# How long a run goes on after the end of its last cycle. The access figures end with the last
# read's cycle, which the sequencer's clock pin reaches a little after the stimulus edge.
TAILS = {"access": 1e-9}

# programs whose harness ties the data pins low, so their stimulus drives no data pin
NO_DATA = {"access"}


def column_net(path, schematic=False):
    """A net inside the column by its schematic path. The drawn column's extraction is flat and names
    each inner net of the schematic by its path joined with underscores."""
    return path if schematic else path.replace(".", "_")


def column_node(bit, path, name, schematic=False):
    return f"xmacro.xcolumn{bit}.{column_net(f'{path}.{name}', schematic)}"


def cell_node(word, bit, name, schematic=False):
    return column_node(bit, f"xcell{word}", name, schematic)


def preset(words, schematic=False):
    """Initial conditions of Q and X of every cell that the array contents give a value."""
    lines = []
    for word, bits in enumerate(words):
        values = []
        for bit, value in enumerate(bits):
            if value is None:
                continue
            high, low = ("{vdd}", "0") if value else ("0", "{vdd}")
            values += [f"v({cell_node(word, bit, 'q', schematic)})={high}",
                       f"v({cell_node(word, bit, 'x', schematic)})={low}"]
        lines += [".ic " + " ".join(values[index:index + 4]) for index in range(0, len(values), 4)]
    return "\n".join(lines) + "\n"


def latched(bits, schematic=False):
    """Initial conditions of every column's sense latch and Q pin, as after a read of the given bits."""
    values = []
    for bit, value in enumerate(bits):
        high, low = ("{vdd}", "0") if value else ("0", "{vdd}")
        values += [f"v(q{bit})={high}", f"v({column_node(bit, 'xsense', 'latch', schematic)})={high}",
                   f"v({column_node(bit, 'xsense', 'latch_n', schematic)})={low}"]
    return "".join(".ic " + " ".join(values[index:index + 3]) + "\n" for index in range(0, len(values), 3))


def cycle_start(index):
    return START + index * CYCLE


def cycles(ops):
    """One entry a cycle: the op, or None for a cycle with en low.

    A stop of n cycles keeps en low throughout, runs the clock in its first
    and last cycle and stops it in between, so the macro is idle for a whole
    cycle before the clock stops and before it starts again.
    """
    slots, running = [], []
    for op in ops:
        if op[0] == "stop":
            slots += [None] * op[1]
            running += [True] + [False] * (op[1] - 2) + [True]
        else:
            slots.append(op)
            running.append(True)
    return slots, running


def stopped_windows(ops):
    """Start and end of each span with the clock stopped, in source time."""
    slots, running = cycles(ops)
    windows, begin = [], None
    for index, on in enumerate(running + [True]):
        if not on and begin is None:
            begin = cycle_start(index)
        if on and begin is not None:
            windows.append((begin, cycle_start(index)))
            begin = None
    return windows


def stop_time(ops, tail=2 * TICK):
    return cycle_start(len(cycles(ops)[0])) + tail


def clock(ops):
    """A running clock as PULSE, or a PWL of the ticks of the running cycles."""
    slots, running = cycles(ops)
    if all(running):
        return "Vclk clk_src 0 PULSE(0 {vdd} 1.2n 100p 100p 1.15n 2.5n)"
    points = [(0.0, 0)]
    rise = FIRST_EDGE
    while rise < stop_time(ops):
        index = int((rise - START + CYCLE / 2) // CYCLE) if rise >= START else -1
        if index < 0 or index >= len(running) or running[index]:
            points += [(rise - EDGE / 2, 0), (rise + EDGE / 2, 1),
                       (rise + TICK / 2 - EDGE / 2, 1), (rise + TICK / 2 + EDGE / 2, 0)]
        rise += TICK
    return _pwl("clk", "clk_src", points)


def _pwl(name, node, points):
    pairs = [f"{time * 1e9:.2f}n {'{vdd}' if level else '0'}" for time, level in points]
    rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return f"V{name} {node} 0 PWL(" + "\n+ ".join(rows) + ")"


def launch_time(index):
    """When the requester launches what cycle index takes: just after the previous cycle's start."""
    return cycle_start(index - 1) + LAUNCH


def _levels(values):
    """PWL corners of a signal that takes values[k] from its launch for cycle k."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            when = launch_time(index)
            points += [(when, values[index - 1]), (when + EDGE, values[index])]
    return points


def stimulus(ops, data=True, tail=2 * TICK):
    """ngspice sources for clock, address, data, we and en of a cycle program.

    Address and data hold their last value through cycles with en low. With
    data false the data sources are left out. The run stops tail after the
    last cycle.
    """
    slots, running = cycles(ops)
    held, address, word = [], 0, [0] * BITS
    for slot in slots:
        if slot is not None:
            address = slot[1]
            word = slot[2] if slot[0] == "write" else word
        held.append((address, word, slot))
    lines = [clock(ops)]
    for bit in range(4):
        lines.append(_pwl(f"a{bit}", f"a{bit}_src", _levels([(a >> bit) & 1 for a, w, s in held])))
    lines.append(_pwl("we", "we_src", _levels([int(s is not None and s[0] == "write")
                                               for a, w, s in held])))
    for bit in range(BITS if data else 0):
        lines.append(_pwl(f"d{bit}", f"d{bit}_src", _levels([w[bit] for a, w, s in held])))
    # The sequencer starts at any edge that finds it idle with en high, so after a pause en rises
    # only in the tick before the cycle's first edge.
    enable = [0] + [int(s is not None) for a, w, s in held] + [0]
    points = [(0.0, 0)]
    for index in range(1, len(enable)):
        if enable[index] != enable[index - 1]:
            if index == 1:
                when = EN_RISE
            elif enable[index]:
                when = cycle_start(index - 1) - TICK + LAUNCH
            else:
                when = launch_time(index - 1)
            points += [(when, enable[index - 1]), (when + EDGE, enable[index])]
    lines.append(_pwl("en", "en_src", points))
    lines.append(f".param tstop={stop_time(ops, tail) * 1e9:.3f}n")
    return "\n".join(lines) + "\n"


def fine_steps(ops, judged):
    """An idle source whose corners hold the time step fine while each judged read's latch resolves."""
    slots, _ = cycles(ops)
    count = round((FINE_TO - FINE_FROM) / FINE_GAP)
    points = [(0.0, 0)]
    for index, slot in enumerate(slots):
        if index in judged:
            assert slot is not None and slot[0] == "read"
            begin = cycle_start(index) + FINE_FROM
            points += [(begin + step * FINE_GAP, 0) for step in range(count + 1)]
    pairs = [f"{time * 1e9:.3f}n 0" for time, level in points]
    rows = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "Vfine fine 0 PWL(" + "\n+ ".join(rows) + ")\nRfine fine 0 1k\n"


# the cycles of the reads that each program times, which get the fine step
FINE = {"access": [index for index, bit, before in ACCESS_READS]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the stimulus of the macro testbenches")
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("--schematic", action="store_true",
                        help="name the column's inner nets as in its schematic, for a run with signoff sim --schematic")
    args = parser.parse_args(argv)
    args.folder.mkdir(parents=True, exist_ok=True)
    for name, program in PROGRAMS.items():
        text = f"* generated by python3 -m fri5t.program{' --schematic' if args.schematic else ''} from the {name} program\n"
        text += stimulus(program(), data=name not in NO_DATA, tail=TAILS.get(name, 2 * TICK))
        if name in PRESETS:
            text += preset(PRESETS[name], args.schematic)
        if name in LATCHED:
            text += latched(LATCHED[name], args.schematic)
        if name in FINE:
            text += fine_steps(program(), FINE[name])
        (args.folder / f"{name}.sp").write_text(text)


if __name__ == "__main__":
    main()
