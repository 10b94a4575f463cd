#!/usr/bin/env python3
"""Pin stimulus, initial states and expected data of the whole-macro benches."""

import argparse
import json
import random
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROWS, WORDS, BITS = 16, 4, 4
INPUTS = ["CLK", "EN", "WE", "A0", "A1", "A2", "A3", "A4", "A5", "D0", "D1", "D2", "D3", "OE"]
# Launch after the falling edge, as the 1.2 V domain does
LAUNCH = "10n"
EDGE = "2n"
WHOLE_MACRO_TAIL = "0.05*tclk"


def column(bit, word):
    return BITS * bit + word


def checkerboard(row, word, inverse=False):
    """Physical checkerboard: cell (row, column) holds (row + column) mod 2, so every bit of a word is equal."""
    value = (row + word + inverse) % 2
    return sum(value << bit for bit in range(BITS))


class Sequence:
    """Cycles of the macro. Cycle k rises at (k + 0.5) tclk and falls at (k + 1) tclk."""

    def __init__(self, contents):
        self.contents = dict(contents)
        self.cycles = []
        self.kinds = []
        self.reads = []

    def idle(self, data=0):
        self.kinds.append(["idle", 0])
        self.cycles.append({"EN": 0, "WE": 0, "A": 0, "D": data})

    def write(self, address, data):
        self.kinds.append(["write", address])
        self.cycles.append({"EN": 1, "WE": 1, "A": address, "D": data})
        self.contents[address] = data

    def read(self, address):
        # Q of a read is sampled at the next falling edge
        self.reads.append({"cycle": len(self.cycles), "address": address, "data": self.contents[address],
                           "sample_tclk": len(self.cycles) + 2})
        self.kinds.append(["read", address])
        self.cycles.append({"EN": 1, "WE": 0, "A": address, "D": 0})

    def levels(self, pin):
        values = []
        for cycle in self.cycles:
            if pin in ("EN", "WE"):
                values.append(cycle[pin])
            elif pin[0] in "AD":
                values.append((cycle[pin[0]] >> int(pin[1:])) & 1)
        return values


def clock(count):
    points = ["0 0"]
    for index in range(count):
        rise, fall = f"{index}*tclk+0.5*tclk", f"{index + 1}*tclk"
        points += [f"{{{rise}}} 0", f"{{{rise}+{EDGE}}} {{vddh}}", f"{{{fall}}} {{vddh}}", f"{{{fall}+{EDGE}}} 0"]
    return " ".join(points)


def sources(sequence, stopped_after=None, oe=1, launch=LAUNCH):
    """Sources and VDDH buffers for every input pin. The buffers give the pins real edges.
    The pins of cycle k change at k tclk + launch, launch after the falling edge that ends cycle k - 1."""
    lines = ["* pin drivers: ideal sources feed sg13g2 buffers on a VDDH supply of their own",
             "vvdrive vdrive 0 {vddh}"]
    count = len(sequence.cycles) if stopped_after is None else stopped_after
    for pin in INPUTS:
        if pin == "CLK":
            text = clock(count)
        elif pin == "OE":
            text = f"0 {{{oe}*vddh}}"
        else:
            levels = sequence.levels(pin)
            points = ["0 " + ("{vddh}" if levels[0] else "0")]
            for index in range(1, len(levels)):
                if levels[index] != levels[index - 1]:
                    old, new = ("{vddh}" if levels[index - 1] else "0"), ("{vddh}" if levels[index] else "0")
                    points += [f"{{{index}*tclk+{launch}}} {old}", f"{{{index}*tclk+{launch}+{EDGE}}} {new}"]
            text = " ".join(points)
        lines.append(f"vsrc_{pin.lower()} src_{pin.lower()} 0 pwl({text})")
        lines.append(f"xdrv_{pin.lower()} {pin.lower()} src_{pin.lower()} vdrive 0 sg13g2_buf_1")
    return lines


def initial_states(contents, instances=("xdut",)):
    """.ic lines of the storage nodes of every cell."""
    lines = ["* cell contents"]
    for instance in instances:
        for address, data in sorted(contents.items()):
            row, word = divmod(address, WORDS)
            for bit in range(BITS):
                value = (data >> bit) & 1
                node = f"{instance}.xarray.xcol{column(bit, word)}"
                lines.append(f".ic v({node}.q{row})={{{value}*vdd}} v({node}.qb{row})={{{1 - value}*vdd}}")
    return lines


def one_hot(word, inverse=False):
    """Bit word set alone, or clear alone with inverse."""
    value = 1 << word
    return value ^ (2 ** BITS - 1) if inverse else value


def array_sequence():
    """One-hot words written over their complements on row 6 and read back.

    Every cell of row 6 flips, and each group's write driver writes a 1 into one word and a 0 into the other
    three, so every output path reads both values. Across the four words each data bit is set in one word alone,
    so crossed data bits or a stuck mux select show. The writes to the four words run back to back and the first
    read follows the last write in the same row, so a column select that lingers from one write puts the next
    word's data into it. Row 6 gives the two predecoders unequal codes. Reads of both values in every column come
    from the column and pattern benches at every corner, and the access bench reads the first and last rows."""
    contents = {row * WORDS + word: checkerboard(row, word, inverse=True) for row in range(ROWS) for word in range(WORDS)}
    for word in range(WORDS):
        contents[6 * WORDS + word] = one_hot(word, inverse=True)
    sequence = Sequence(contents)
    start = dict(sequence.contents)
    sequence.idle()

    # write the one-hot words over their complements, then read them back
    for word in range(WORDS):
        sequence.write(6 * WORDS + word, one_hot(word))
    for word in range(WORDS):
        sequence.read(6 * WORDS + word)
    sequence.idle()
    return sequence, start


def access_sequence():
    """A write and reads that flip every Q bit both ways, in the first and last rows.

    The write of word 1 comes between cycles at address 0, one bit away, so that a late address or a short hold
    can write only that pair of words, and both are read back next. It writes 1010 over 0101 after an idle cycle
    that carries 0101 on the data pins, so that every data pin and every cell of the word changes. The first five
    cycles hold the write and both reads back, and the pin-hold and mismatch rows run only those (.param cycles)."""
    contents = {address: checkerboard(address // WORDS, address % WORDS) for address in range(ROWS * WORDS)}
    contents[0] = 0b1111
    contents[1] = 0b0101
    contents[15 * WORDS + 3] = 0b0000
    start = dict(contents)
    sequence = Sequence(contents)
    sequence.idle(data=0b0101)
    sequence.write(1, 0b1010)
    sequence.read(0)
    sequence.read(1)
    sequence.read(15 * WORDS + 3)
    sequence.read(0)
    sequence.idle()
    return sequence, start


def energy_sequence():
    """Reads of both data values after an idle cycle."""
    contents = {address: checkerboard(address // WORDS, address % WORDS) for address in range(ROWS * WORDS)}
    contents[5 * WORDS + 0] = 0b1111
    contents[10 * WORDS + 1] = 0b0000
    start = dict(contents)
    sequence = Sequence(contents)
    sequence.idle()
    for address in (5 * WORDS, 10 * WORDS + 1, 5 * WORDS, 10 * WORDS + 1):
        sequence.read(address)
    sequence.idle()
    return sequence, start


LATCH_NODES = (["xctl.enlb", "xctl.welb"] + [f"xctl.alb{bit}" for bit in range(6)] + [f"xctl.dlb{bit}" for bit in range(4)]
               + ["xctl.rdhb"] + [f"xctl.hs{line}" for line in range(WORDS)] + ["xctl.comp"] + [f"xol{group}.qb" for group in range(4)])


def leakage_sequence(seed):
    """Random cells and latch states, one idle cycle, then the clock stops low with EN and OE low. The leakage
    bench's second macro starts from the same states and stops with the clock high."""
    generator = random.Random(seed)
    contents = {address: generator.randrange(16) for address in range(ROWS * WORDS)}
    latches = {node: generator.randrange(2) for node in LATCH_NODES}
    sequence = Sequence(contents)
    sequence.idle()
    sequence.idle()
    return sequence, contents, latches


def latch_states(latches, instances):
    lines = [f"* random latch states, seed {latches['seed']}"]
    for instance in instances:
        for node, value in latches.items():
            if node != "seed":
                lines.append(f".ic v({instance}.{node})={{{value}*vdd}}")
    return lines


def leakage_clock_high_sources(count):
    """Pin drivers of the second macro of the leakage bench, on nets named <pin>_high. After the same idle
    cycles as the first, WE, A and D rise after the last falling edge and the clock stops high at the next
    rising edge, while EN and OE stay low."""
    lines = ["* pin drivers of the macro stopped with the clock high"]
    for pin in INPUTS:
        if pin == "CLK":
            text = clock(count) + f" {{{count}*tclk+0.5*tclk}} 0 {{{count}*tclk+0.5*tclk+{EDGE}}} {{vddh}}"
        elif pin in ("EN", "OE"):
            text = "0 0"
        else:
            text = f"0 0 {{{count}*tclk+{LAUNCH}}} 0 {{{count}*tclk+{LAUNCH}+{EDGE}}} {{vddh}}"
        lines.append(f"vsrc_{pin.lower()}_high src_{pin.lower()}_high 0 pwl({text})")
        lines.append(f"xdrv_{pin.lower()}_high {pin.lower()}_high src_{pin.lower()}_high vdrive 0 sg13g2_buf_1")
    return lines


def idle_hold_latch(instances):
    """The read-flag hold latch in its idle state. It holds through the low phase in which every run
    starts, so from 0 V on both sides it would take over 100 ns to resolve, and a step longer than
    10 ns through that resolution stopped ngspice with 'Timestep too small' (see the note on the
    cold array runs). An idle cycle leaves RDH low and RDHB at VDD."""
    lines = ["* read-flag hold latch in its idle state"]
    for instance in instances:
        lines.append(f".ic v({instance}.xctl.rdh)=0 v({instance}.xctl.rdhb)={{vdd}}")
    return lines


def write_bench(name, sequence, start, extra=(), stopped_after=None, oe=1, instances=("xdut",), hold_idle=True, launch=LAUNCH,
                prefix=False, tail="0.5*tclk"):
    """Stimulus and expected data of one bench, whose run ends `tail` after the last falling edge. With prefix,
    the run stops after the first `cycles` cycles, a parameter that a row may set, and the readout compares the
    reads sampled by then."""
    folder = ROOT / "tests" / "cases"
    lines = [f"* {name} bench stimulus", "* Generated by benches/stimulus.py; edit the generator, not this file."]
    if prefix:
        lines += [f".param cycles={len(sequence.cycles)}", f".param stop_time={{cycles*tclk+{tail}}}",
                  ".meas tran cycles_run param='cycles'"]
    else:
        lines += [f".param stop_time={{{len(sequence.cycles)}*tclk+{tail}}}"]
    lines += sources(sequence, stopped_after, oe, launch) + initial_states(start, instances) + list(extra)
    if hold_idle:
        lines += idle_hold_latch(instances)
    (folder / f"{name}_stimulus.sp").write_text("\n".join(lines) + "\n")
    expected = {"generator": "benches/stimulus.py", "cycles": len(sequence.cycles), "kinds": sequence.kinds, "reads": sequence.reads,
                "final": {str(address): data for address, data in sorted(sequence.contents.items())}}
    (folder / f"{name}_expected.json").write_text(json.dumps(expected, indent=1) + "\n")
    print(f"wrote tests/cases/{name}_stimulus.sp and {name}_expected.json ({len(sequence.cycles)} cycles)")


def storage_measures(sequence):
    """A measure of every cell's Q at the end of the run, for the count of disturbed cells."""
    lines = ["* storage nodes at the end"]
    for row in range(ROWS):
        lines.append(".save " + " ".join(f"v(xdut.xarray.xcol{col}.q{row})" for col in range(WORDS * BITS)))
    for row in range(ROWS):
        for col in range(WORDS * BITS):
            lines.append(f".meas tran state_{row}_{col} find v(xdut.xarray.xcol{col}.q{row}) at={{stop_time-1n}}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=20261221)
    args = parser.parse_args()
    sequence, start = array_sequence()
    # End the whole-macro runs 50 ns after the falling edge at which the last read is sampled, since every
    # figure of their readout lies before it.
    write_bench("array", sequence, start, storage_measures(sequence), tail=WHOLE_MACRO_TAIL)
    write_bench("access", *access_sequence(), launch="launch", prefix=True, tail=WHOLE_MACRO_TAIL)
    write_bench("energy", *energy_sequence(), instances=("xsplit",))
    sequence, start, latches = leakage_sequence(args.seed)
    latches["seed"] = args.seed
    write_bench("leakage", sequence, start, leakage_clock_high_sources(2) + latch_states(latches, ("xsplit", "xhigh")),
                stopped_after=2, oe=0, instances=("xsplit", "xhigh"), hold_idle=False)


if __name__ == "__main__":
    main()
