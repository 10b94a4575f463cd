"""Tests of the pattern bench's write timing and its stimulus."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pattern  # noqa: E402

VDD = 0.5
ROWS = [0, 6, 9, 15]
BLOCK_START = "* slowest write"
BLOCK_END = "print failed_writes write_ns write_margin_ns"

def measurement_block():
    """The write timing lines of the bench, from its label to its print."""
    text = (ROOT / "benches" / "pattern.sp").read_text()
    start = text.index(BLOCK_START)
    end = text.index(BLOCK_END, start) + len(BLOCK_END)
    return text[start:end]


def ramp(points):
    """PWL text through (ns, volts) points."""
    return "pwl(" + " ".join(f"{time}n {level}" for time, level in points) + ")"


def edge(start_level, end_level, at_ns, width_ns=10):
    return [(0, start_level), (at_ns, start_level), (at_ns + width_ns, end_level)]


def stub_deck(writes, wordlines, pairs, compose=True, stop_ns=6000):
    """Sources named as the bench's nets: word lines, bitlines and an xcolumn with Q and QB per row.

    wordlines maps a row to its PWL points, pairs maps a row to (Q points, QB points).
    """
    lines = ["* pattern write timing stub", ".subckt stub_column ref"]
    for row in ROWS:
        q_points, qb_points = pairs.get(row, ([(0, VDD)], [(0, 0)]))
        lines.append(f"vq{row} q{row} ref {ramp(q_points)}")
        lines.append(f"vqb{row} qb{row} ref {ramp(qb_points)}")
    lines += [".ends stub_column", "xcolumn 0 stub_column"]
    for row in ROWS:
        lines.append(f"vwwl{row} wwl{row} 0 {ramp(wordlines.get(row, [(0, 0)]))}")
    lines += ["vwbl wbl 0 pwl(0 0.02)", "vwblb wblb 0 pwl(0 0.03)", "vvdd vdd 0 0.5",
              f".tran 1n {stop_ns}n", ".control"]
    if compose:
        lines += ["compose write_cycle values " + " ".join(str(cycle) for cycle, _, _ in writes),
                  "compose write_row values " + " ".join(str(row) for _, row, _ in writes),
                  "compose write_value values " + " ".join(str(value) for _, _, value in writes)]
    lines += ["run", "let supply = 0.5", "let half = supply / 2", "let period = 1u",
              measurement_block(), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_stub(tmp_path, deck):
    path = tmp_path / "stub.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE):
        figures[name] = float(value)
    print(f"stub figures: {figures}")
    return figures, output


def pulse(cycle):
    """WWL of a write in this cycle: up 10 ns after the rising edge, down 5 ns after the falling edge."""
    rise = cycle * 1000 + 500
    fall = cycle * 1000 + 1000
    return [(0, 0), (rise, 0), (rise + 10, VDD), (fall, VDD), (fall + 10, 0)]


def flip_to_zero(at_ns):
    """Q falls and QB rises, crossing at at_ns + 10."""
    return edge(VDD, 0, at_ns, 20), edge(0, VDD, at_ns, 20)


def flip_to_one(at_ns):
    return edge(0, VDD, at_ns, 20), edge(VDD, 0, at_ns, 20)


def test_known_write_time_and_margin(tmp_path):
    print("one write of 0: WWL at half VDD at 1505 ns and 2005 ns, the pair crossing at 1610 ns")
    deck = stub_deck([(1, 0, 0)], {0: pulse(1)}, {0: flip_to_zero(1600)})
    figures, _ = run_stub(tmp_path, deck)
    assert figures["failed_writes"] == 0
    assert figures["write_ns"] == pytest.approx(105, abs=1)
    assert figures["write_margin_ns"] == pytest.approx(395, abs=1)


def test_write_of_one_uses_the_other_sign(tmp_path):
    print("one write of 1 on row 9, crossing at 3810 ns")
    deck = stub_deck([(3, 9, 1)], {9: pulse(3)}, {9: flip_to_one(3800)})
    figures, _ = run_stub(tmp_path, deck)
    assert figures["failed_writes"] == 0
    assert figures["write_ns"] == pytest.approx(305, abs=1)
    assert figures["write_margin_ns"] == pytest.approx(195, abs=1)


@pytest.mark.parametrize("slow_first", [True, False])
def test_slowest_write_wins_in_either_order(tmp_path, slow_first):
    print(f"a write of 395 ns and one of 55 ns, the slow one {'first' if slow_first else 'second'}")
    slow, fast = (1, 2) if slow_first else (2, 1)
    deck = stub_deck([(1, 0, 0), (2, 6, 0)], {0: pulse(1), 6: pulse(2)},
                     {0: flip_to_zero(slow * 1000 + 890 if slow == 1 else 1550),
                      6: flip_to_zero(slow * 1000 + 890 if slow == 2 else 2550)})
    figures, _ = run_stub(tmp_path, deck)
    assert figures["failed_writes"] == 0
    assert figures["write_ns"] == pytest.approx(395, abs=1)
    assert figures["write_margin_ns"] == pytest.approx(105, abs=1)


def test_slow_rising_node_sets_the_time(tmp_path):
    print("Q falls at 1610 ns but QB reaches half VDD only at 1795 ns")
    q_points = edge(VDD, 0, 1600, 20)
    qb_points = [(0, 0), (1600, 0), (1620, 0.1), (1790, 0.2), (1820, VDD)]
    deck = stub_deck([(1, 0, 0)], {0: pulse(1)}, {0: (q_points, qb_points)})
    figures, _ = run_stub(tmp_path, deck)
    assert figures["failed_writes"] == 0
    assert figures["write_ns"] == pytest.approx(290, abs=1)
    assert figures["write_margin_ns"] == pytest.approx(210, abs=1)


def test_falling_node_left_above_half_fails(tmp_path):
    print("QB rises but Q stays at 0.3 V through the write")
    q_points = edge(VDD, 0.3, 1600, 20)
    qb_points = edge(0, VDD, 1600, 20)
    deck = stub_deck([(1, 0, 0)], {0: pulse(1)}, {0: (q_points, qb_points)})
    figures, _ = run_stub(tmp_path, deck)
    assert figures["failed_writes"] == 1
    assert figures["write_margin_ns"] < 0


def test_flip_after_word_line_falls_is_negative(tmp_path):
    print("the pair crosses at 2110 ns, after WWL has fallen")
    deck = stub_deck([(1, 15, 0)], {15: pulse(1)}, {15: flip_to_zero(2100)})
    figures, _ = run_stub(tmp_path, deck)
    assert figures["write_margin_ns"] == pytest.approx(-105, abs=1)
    assert figures["write_ns"] == pytest.approx(605, abs=1)


def test_write_that_never_flips_fails(tmp_path):
    print("WWL pulses but the cell keeps its 1")
    deck = stub_deck([(1, 0, 0)], {0: pulse(1)}, {})
    figures, _ = run_stub(tmp_path, deck)
    assert figures["failed_writes"] == 1
    assert figures["write_margin_ns"] == pytest.approx(-1000)
    assert figures["write_ns"] == pytest.approx(1000)


def test_flip_that_reverts_fails(tmp_path):
    print("the cell flips at 1610 ns and falls back at 2210 ns")
    q_points = [(0, VDD), (1600, VDD), (1620, 0), (2200, 0), (2220, VDD)]
    qb_points = [(0, 0), (1600, 0), (1620, VDD), (2200, VDD), (2220, 0)]
    deck = stub_deck([(1, 0, 0)], {0: pulse(1)}, {0: (q_points, qb_points)})
    figures, _ = run_stub(tmp_path, deck)
    assert figures["failed_writes"] == 1
    assert figures["write_margin_ns"] < 0


def test_cell_already_written_fails(tmp_path):
    print("the cell holds 0 before its write of 0")
    deck = stub_deck([(1, 0, 0)], {0: pulse(1)}, {0: ([(0, 0)], [(0, VDD)])})
    figures, _ = run_stub(tmp_path, deck)
    assert figures["failed_writes"] == 1
    assert figures["write_margin_ns"] < 0


def test_missing_word_line_fails(tmp_path):
    print("the cell flips but its WWL never rises")
    deck = stub_deck([(1, 0, 0)], {}, {0: flip_to_zero(1600)})
    figures, _ = run_stub(tmp_path, deck)
    assert figures["failed_writes"] == 1
    assert figures["write_margin_ns"] < 0


def test_row_outside_the_pattern_fails(tmp_path):
    print("a write listed on row 3, which the bench does not probe")
    deck = stub_deck([(1, 3, 0)], {0: pulse(1)}, {0: flip_to_zero(1600)})
    figures, _ = run_stub(tmp_path, deck)
    assert figures["failed_writes"] == 1
    assert figures["write_margin_ns"] < 0


def test_missing_write_list_fails(tmp_path):
    print("no write list composed")
    deck = stub_deck([], {0: pulse(1)}, {0: flip_to_zero(1600)}, compose=False)
    figures, output = run_stub(tmp_path, deck)
    assert figures["write_margin_ns"] < 0
    assert figures["write_ns"] >= 1000


def test_sequence_lists_every_flipping_write():
    print("the generator's writes that flip a cell, against its own contents")
    sequence = pattern.build_sequence()
    contents = dict(sequence.initial)
    expected = []
    for index, cycle in enumerate(sequence.cycles):
        if cycle["kind"] == "write" and cycle["select"]:
            if contents[cycle["row"]] != cycle["data"]:
                expected.append((index, cycle["row"], cycle["data"]))
            contents[cycle["row"]] = cycle["data"]
    assert sequence.flips == expected
    assert len(sequence.flips) == 8
    assert {value for _, _, value in sequence.flips} == {0, 1}
    assert all(row in pattern.PATTERN_ROWS for _, row, _ in sequence.flips)


def test_half_selected_writes_are_not_timed():
    print("writes with WCS low never enter the write list")
    sequence = pattern.build_sequence()
    half_selected = {index for index, cycle in enumerate(sequence.cycles)
                     if cycle["kind"] == "write" and not cycle["select"]}
    assert half_selected
    assert not half_selected & {cycle for cycle, _, _ in sequence.flips}
