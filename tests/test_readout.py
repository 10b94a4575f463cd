"""Tests of the whole-macro bench readout."""

import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import readout  # noqa: E402

TCLK = 1e-6
VDD, VDDH = 0.5, 1.2


def write_waves(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    text = " ".join(f"v({name})" if name != "time" else name for name in names) + "\n"
    text += "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
    path.write_text(text)


def step_wave(times, edges, start_level, high):
    """A signal that toggles at each edge time, with a 1 ns ramp."""
    values = []
    for moment in times:
        level = start_level
        for edge in edges:
            share = min(max((moment - edge) / 1e-9, 0.0), 1.0)
            level = level + (1 - 2 * level) * share if share < 1 else 1 - level
            if share < 1:
                break
        values.append(level * high)
    return values


def quiet_rails(times):
    """Every bitline, mux output and SELB line held at VDD, every output latch at 0 V."""
    names = [f"{side}{column}" for side in ("rbl", "rblb") for column in range(16)]
    names += [f"{side}{group}" for side in ("mx", "mxb") for group in range(4)]
    names += [f"selb{word}" for word in range(4)]
    waves = {name: [VDD] * len(times) for name in names}
    waves.update({f"ql{group}": [0.0] * len(times) for group in range(4)})
    return waves


def read_record(edges, end=4.7e-6):
    """Clock with edges every 500 ns, SAE and rails given as {name: (start level, edge times)}."""
    times = [index * 1e-9 for index in range(int(round(end / 1e-9)) + 1)]
    waves = {"time": times, "clk": step_wave(times, [k * 0.5e-6 for k in range(1, int(end / 0.5e-6) + 1)], 0, VDDH)}
    waves.update(quiet_rails(times))
    for name, (level, moments) in edges.items():
        waves[name] = step_wave(times, moments, level, VDD)
    return waves


def two_reads(first_address=6, second_address=6, first_data=0, second_data=0):
    return {"cycles": 5, "reads": [{"cycle": 1, "address": first_address, "data": first_data, "sample_tclk": 3},
                                   {"cycle": 3, "address": second_address, "data": second_data, "sample_tclk": 5}]}


# SAE pulses of the two reads, rising 50 ns after each falling edge and 150 ns wide
SENSE = (0, [2.05e-6, 2.2e-6, 4.05e-6, 4.2e-6])


def test_crossing_time_and_direction():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    rising = readout.crossings(times, [0.0, 0.0, 1.0, 1.0], 0.5, 0, 3e-9)
    assert rising == [(pytest.approx(1.5e-9), "rise")]
    falling = readout.crossings(times, [1.0, 1.0, 0.0, 0.0], 0.25, 0, 3e-9)
    assert falling == [(pytest.approx(1.75e-9), "fall")]


def test_value_at_interpolates_and_refuses_outside():
    times = [0.0, 2.0]
    assert readout.value_at(times, [0.0, 4.0], 0.5) == pytest.approx(1.0)
    with pytest.raises(readout.ReadoutError):
        readout.value_at(times, [0.0, 4.0], 3.0)


def test_peak_picks_highest_in_either_order():
    times = [0.0, 1.0, 2.0, 3.0]
    assert readout.peak(times, [0.1, 0.4, 0.2, 0.0], 0, 3) == 0.4
    assert readout.peak(times, [0.2, 0.1, 0.4, 0.0], 0, 3) == 0.4
    with pytest.raises(readout.ReadoutError):
        readout.peak(times, [0.1, 0.4, 0.2, 0.0], 5, 6)


def test_read_errors_counts_each_wrong_bit():
    expected = {"reads": [{"data": 0b0101, "sample_tclk": 2}, {"data": 0b0011, "sample_tclk": 3}]}
    times = [0.0, 2.5e-6, 3.5e-6]
    waves = {"time": times}
    for bit in range(4):
        first = (0b0101 >> bit) & 1
        second = (0b0011 >> bit) & 1
        waves[f"q{bit}"] = [first * VDDH, first * VDDH, second * VDDH]
    waves["q1"] = [VDDH * 0, 0.0, 0.0]  # bit 1 of the second read is wrong
    assert readout.read_errors(expected, waves, TCLK, VDDH) == 1


def test_disturbed_counts_cells_and_needs_every_measure():
    expected = {"final": {"0": 0b0001}}
    measures = {f"state_0_{4 * bit}": (VDD if bit == 0 else 0.0) for bit in range(4)}
    assert readout.disturbed_cells(expected, measures, VDD) == 0
    measures["state_0_8"] = VDD
    assert readout.disturbed_cells(expected, measures, VDD) == 1
    del measures["state_0_12"]
    with pytest.raises(readout.ReadoutError):
        readout.disturbed_cells(expected, measures, VDD)


def test_stray_peak_ignores_selected_lines_only():
    times = [0.4e-6, 0.9e-6, 1.4e-6]
    waves = {"time": times}
    for name in [f"rwl{r}" for r in range(16)] + [f"wwl{r}" for r in range(16)] + [f"wcs{w}" for w in range(4)]:
        waves[name] = [0.0, 0.0, 0.0]
    waves["wwl2"] = [0.0, VDD, 0.0]
    waves["wcs1"] = [0.0, VDD, 0.0]
    expected = {"cycles": 1, "kinds": [["write", 9]]}
    assert readout.stray_peak(expected, waves, TCLK) == 0.0
    waves["wcs0"] = [0.0, 0.12, 0.0]
    assert readout.stray_peak(expected, waves, TCLK) == pytest.approx(0.12)
    expected["kinds"] = [["write", 8]]
    assert readout.stray_peak(expected, waves, TCLK) == pytest.approx(VDD)


def test_access_time_is_from_falling_clock_to_q(tmp_path, monkeypatch):
    # one read in cycle 1: CLK falls at 2 us, Q rises 120 ns later
    times = [index * 1e-9 for index in range(0, 3500)]
    clock_edges = [0.5e-6, 1e-6, 1.5e-6, 2e-6, 2.5e-6, 3e-6]
    waves = {"time": times, "clk": step_wave(times, clock_edges, 0, VDDH)}
    waves.update(quiet_rails(times))
    for bit in range(4):
        waves[f"q{bit}"] = step_wave(times, [2.12e-6], 0, VDDH)
    waves["sae"] = step_wave(times, [2.01e-6, 2.2e-6], 0, VDD)
    waves["selb0"] = [0.0] * len(times)
    for group in range(4):
        waves[f"mxb{group}"] = step_wave(times, [1.9e-6], 1, VDD)
        waves[f"ql{group}"] = step_wave(times, [2.08e-6], 0, VDD)
    write_waves(tmp_path / "access_waves.txt", waves)
    (tmp_path / "run.log").write_text("tclk_s = 1e-06\nvdd_v = 0.5\nvddh_v = 1.2\ncycles_run = 3\n")
    expected = {"cycles": 3, "kinds": [["idle", 0], ["read", 0], ["idle", 0]], "final": {},
                "reads": [{"cycle": 1, "address": 0, "data": 15, "sample_tclk": 3}]}
    (tmp_path / "expected.json").write_text(json.dumps(expected))
    monkeypatch.setenv("KUNZITE_EXPECTED", str(tmp_path / "expected.json"))
    figures = readout.access_figures(tmp_path)
    assert figures["access_ns"] == pytest.approx(120.5, abs=0.6)
    assert figures["errors"] == 0
    assert figures["sae_pulses_min"] == figures["sae_pulses_max"] == 1
    # SAE falls at 2.2005 us, the latches are within 10% of VDD at 2.0809 us
    assert figures["sae_margin_ns"] == pytest.approx(119.6, abs=0.01)
    # SELB0 is low from the start, so the selects are settled at the rising edge of 1.5005 us
    assert figures["select_margin_ns"] == pytest.approx(510, abs=0.01)
    assert figures["recovery_ns"] == pytest.approx(500, abs=0.01)
    assert figures["reads"] == 1


def test_q_that_never_moves_is_an_error_not_a_fast_read(tmp_path, monkeypatch):
    times = [index * 1e-9 for index in range(0, 3500)]
    waves = {"time": times, "clk": step_wave(times, [0.5e-6, 1e-6, 1.5e-6, 2e-6, 2.5e-6, 3e-6], 0, VDDH)}
    waves.update(quiet_rails(times))
    for bit in range(4):
        waves[f"q{bit}"] = [0.0] * len(times)
    waves["sae"] = step_wave(times, [2.01e-6, 2.2e-6], 0, VDD)
    write_waves(tmp_path / "access_waves.txt", waves)
    (tmp_path / "run.log").write_text("tclk_s = 1e-06\nvdd_v = 0.5\nvddh_v = 1.2\ncycles_run = 3\n")
    expected = {"cycles": 3, "kinds": [], "final": {}, "reads": [{"cycle": 1, "address": 0, "data": 15, "sample_tclk": 3}]}
    (tmp_path / "expected.json").write_text(json.dumps(expected))
    monkeypatch.setenv("KUNZITE_EXPECTED", str(tmp_path / "expected.json"))
    figures = readout.access_figures(tmp_path)
    assert figures["errors"] == 4
    # the window runs from the falling edge at 2 us to the sample at 3 us
    assert figures["access_ns"] == pytest.approx(1000, abs=1.5)


def prefix_reads():
    return {"cycles": 7, "reads": [{"cycle": 2, "address": 0, "data": 15, "sample_tclk": 4},
                                   {"cycle": 3, "address": 1, "data": 10, "sample_tclk": 5},
                                   {"cycle": 4, "address": 63, "data": 0, "sample_tclk": 6},
                                   {"cycle": 5, "address": 0, "data": 15, "sample_tclk": 7}]}


def test_a_shorter_run_compares_the_reads_sampled_within_it():
    assert [read["address"] for read in readout.sampled_within(prefix_reads(), 5)["reads"]] == [0, 1]
    assert [read["address"] for read in readout.sampled_within(prefix_reads(), 6)["reads"]] == [0, 1, 63]
    assert len(readout.sampled_within(prefix_reads(), 7)["reads"]) == 4


@pytest.mark.parametrize("cycles", [3, 0, 8, 5.5, -1])
def test_a_run_with_no_read_or_more_cycles_than_the_sequence_fails(cycles):
    with pytest.raises(readout.ReadoutError):
        readout.sampled_within(prefix_reads(), cycles)


def test_access_readout_needs_the_cycles_run(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("tclk_s = 1e-06\nvdd_v = 0.5\nvddh_v = 1.2\n")
    (tmp_path / "expected.json").write_text(json.dumps(dict(prefix_reads(), kinds=[], final={})))
    monkeypatch.setenv("KUNZITE_EXPECTED", str(tmp_path / "expected.json"))
    with pytest.raises(readout.ReadoutError):
        readout.access_figures(tmp_path)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(readout.ReadoutError):
        readout.read_waves(tmp_path / "none.txt")
    (tmp_path / "bad.txt").write_text("time v(q0)\n0 0\n1e-9 x\n2e-9 1\n")
    with pytest.raises(readout.ReadoutError):
        readout.read_waves(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text("time v(q0)\n0 0 5\n1e-9 1\n2e-9 1\n")
    with pytest.raises(readout.ReadoutError):
        readout.read_waves(tmp_path / "short.txt")
    (tmp_path / "twice.txt").write_text("time v(q0) v(xdut.q0)\n0 0 0\n1e-9 1 1\n2e-9 1 1\n")
    with pytest.raises(readout.ReadoutError):
        readout.read_waves(tmp_path / "twice.txt")
    (tmp_path / "run.log").write_text("tclk_s = failed\n")
    with pytest.raises(readout.ReadoutError):
        readout.need(readout.read_measures(tmp_path / "run.log"), "tclk_s")
    with pytest.raises(readout.ReadoutError):
        readout.need(readout.read_measures(tmp_path / "run.log"), "vdd_v")


def test_select_margin_from_last_selb_settling_to_sae():
    # address 6 selects word 2; SELB2 falls at 1.6 us and is within 10% of VDD 0.9 ns later
    waves = read_record({"sae": SENSE, "selb2": (1, [1.6e-6])})
    # the second read keeps word 2, so its lines are settled at its rising edge and it leaves 550 ns
    assert readout.select_margin(two_reads(), waves, TCLK, VDD, VDDH) == pytest.approx(2.0505e-6 - 1.6009e-6, abs=1e-11)


def test_select_margin_takes_the_latest_line_in_either_order():
    # address 5 selects word 1; SELB1 falls and SELB2, low before, rises back
    for falls, rises, late in ((1.7e-6, 1.6e-6, 1.7009e-6), (1.6e-6, 1.7e-6, 1.7009e-6)):
        waves = read_record({"sae": SENSE, "selb1": (1, [falls]), "selb2": (0, [rises])})
        assert readout.select_margin(two_reads(5, 5), waves, TCLK, VDD, VDDH) == pytest.approx(2.0505e-6 - late, abs=1e-11)


def test_select_margin_takes_the_worse_read_in_either_order():
    # address 6 then address 5: SELB2 falls for the first read, SELB1 falls and SELB2 rises for the second
    for first, second in ((1.7e-6, 3.6e-6), (1.6e-6, 3.7e-6)):
        waves = read_record({"sae": SENSE, "selb2": (1, [first, second]), "selb1": (1, [second])})
        assert readout.select_margin(two_reads(6, 5), waves, TCLK, VDD, VDDH) == pytest.approx(349.6e-9, abs=1e-11)


def test_select_margin_is_negative_when_a_line_settles_late():
    # SELB2 reaches its level only 100 ns after SAE rises
    waves = read_record({"sae": SENSE, "selb2": (1, [2.15e-6])})
    assert readout.select_margin(two_reads(), waves, TCLK, VDD, VDDH) == pytest.approx(2.0505e-6 - 2.1509e-6, abs=1e-11)
    # a stale line that dips while SAE is high counts up to its return
    waves = read_record({"sae": SENSE, "selb2": (1, [1.6e-6]), "selb0": (1, [2.1e-6, 2.12e-6])})
    assert readout.select_margin(two_reads(), waves, TCLK, VDD, VDDH) == pytest.approx(2.0505e-6 - 2.1209e-6, abs=1e-11)
    # a read whose SAE never fires counts its whole window
    waves = read_record({"sae": (0, [4.05e-6, 4.2e-6]), "selb2": (1, [1.6e-6])})
    assert readout.select_margin(two_reads(), waves, TCLK, VDD, VDDH) == pytest.approx(1.5005e-6 - 3e-6, abs=1e-11)


def test_select_margin_ignores_the_next_read_changing_the_lines():
    # the second read selects word 1, so SELB2 rises at its rising edge, after the first read's SAE has fallen
    waves = read_record({"sae": SENSE, "selb2": (1, [1.6e-6, 3.6e-6]), "selb1": (1, [3.6e-6])})
    assert readout.select_margin(two_reads(6, 5), waves, TCLK, VDD, VDDH) == pytest.approx(2.0505e-6 - 1.6009e-6, abs=1e-11)


def test_sae_margin_from_latch_settling_to_sae_fall():
    # a 1 in bit 0: MXB0 falls at 1.8 us, QL0 rises at 2.08 us and is within 10% of VDD at 2.0809 us
    # the other bits read 0, so MX1 to MX3 fall and their latches, already low, settle at the rail's fall
    edges = {"sae": SENSE, "mxb0": (1, [1.8e-6, 2.3e-6]), "ql0": (0, [2.08e-6])}
    edges.update({f"mx{group}": (1, [1.8e-6, 2.3e-6, 3.8e-6]) for group in range(1, 4)})
    edges["mxb0"] = (1, [1.8e-6, 2.3e-6, 3.8e-6])
    waves = read_record(edges)
    expected = two_reads(6, 6, 0b0001, 0b0001)
    assert readout.sae_margin(expected, waves, TCLK, VDD, VDDH) == pytest.approx(2.2005e-6 - 2.0809e-6, abs=1e-11)
    # the rail of the other value is not the data rail, so a swapped rail reads no data
    swapped = two_reads(6, 6, 0b1110, 0b1110)
    assert readout.sae_margin(swapped, waves, TCLK, VDD, VDDH) < 0


def test_sae_margin_takes_the_worst_group_and_read_in_either_order():
    for late_group, early_group in ((1, 2), (2, 1)):
        edges = {"sae": SENSE, f"ql{late_group}": (0, [2.15e-6]), f"ql{early_group}": (0, [2.05e-6])}
        edges.update({f"mxb{group}": (1, [1.8e-6, 2.3e-6, 3.8e-6]) for group in range(4)})
        edges.update({f"ql{group}": (0, [2.1e-6]) for group in (0, 3)})
        waves = read_record(edges)
        assert readout.sae_margin(two_reads(6, 6, 0b1111, 0b1111), waves, TCLK, VDD, VDDH) == pytest.approx(2.2005e-6 - 2.1509e-6, abs=1e-11)
    for first, second in ((2.15e-6, 4.1e-6), (2.1e-6, 4.15e-6)):
        edges = {"sae": SENSE, "mxb0": (1, [1.8e-6, 2.3e-6]), "mx0": (1, [3.8e-6]), "ql0": (0, [first, second])}
        edges.update({f"mx{group}": (1, [1.8e-6, 2.3e-6, 3.8e-6]) for group in range(1, 4)})
        waves = read_record(edges)
        assert readout.sae_margin(two_reads(6, 6, 0b0001, 0), waves, TCLK, VDD, VDDH) == pytest.approx(49.6e-9, abs=1e-11)


def test_sae_margin_ignores_a_dip_after_sae_has_fallen():
    # the next read's rail couples into the held latch at 2.6 us, after this read's SAE has fallen
    edges = {"sae": SENSE, "mxb0": (1, [1.8e-6, 2.3e-6, 2.6e-6]), "ql0": (0, [2.08e-6, 2.6e-6, 2.605e-6])}
    edges.update({f"mx{group}": (1, [1.8e-6]) for group in range(1, 4)})
    one_read = {"cycles": 3, "reads": [{"cycle": 1, "address": 6, "data": 1, "sample_tclk": 3}]}
    waves = read_record(edges)
    assert readout.sae_margin(one_read, waves, TCLK, VDD, VDDH) == pytest.approx(2.2005e-6 - 2.0809e-6, abs=1e-11)


def test_sae_margin_is_negative_when_the_latch_is_late():
    edges = {"sae": SENSE, "mxb0": (1, [1.8e-6]), "ql0": (0, [2.25e-6])}
    edges.update({f"mx{group}": (1, [1.8e-6]) for group in range(1, 4)})
    one_read = {"cycles": 3, "reads": [{"cycle": 1, "address": 6, "data": 1, "sample_tclk": 3}]}
    waves = read_record(edges)
    assert readout.sae_margin(one_read, waves, TCLK, VDD, VDDH) == pytest.approx(2.2005e-6 - 2.2509e-6, abs=1e-11)
    # a latch that never gets there counts until the sample at 3 us
    edges["ql0"] = (0, [])
    waves = read_record(edges)
    assert readout.sae_margin(one_read, waves, TCLK, VDD, VDDH) == pytest.approx(2.2005e-6 - 3e-6, abs=1e-11)
    # a data rail that never falls leaves the latch without data
    del edges["mxb0"]
    edges["ql0"] = (0, [2.08e-6])
    waves = read_record(edges)
    assert readout.sae_margin(one_read, waves, TCLK, VDD, VDDH) == pytest.approx(1.5005e-6 - 3e-6, abs=1e-11)


def test_recovery_from_last_rail_back_to_next_rise():
    # CLK falls at 2 us and rises again at 2.5 us; a 1 ns ramp reaches 90% of VDD 0.9 ns after its edge
    for late, early in (("rbl5", "rblb9"), ("rblb9", "rbl5")):
        edges = {late: (1, [1.7e-6, 2.2e-6]), early: (1, [1.7e-6, 2.1e-6])}
        waves = read_record(edges)
        assert readout.recovery(two_reads(), waves, TCLK, VDD, VDDH) == pytest.approx(2.5005e-6 - 2.2009e-6, abs=1e-11)


def test_recovery_takes_the_worse_read_in_either_order():
    for first, second in ((2.2e-6, 4.1e-6), (2.1e-6, 4.2e-6)):
        edges = {"rbl0": (1, [1.7e-6, first, 3.7e-6, second])}
        waves = read_record(edges)
        assert readout.recovery(two_reads(), waves, TCLK, VDD, VDDH) == pytest.approx(299.6e-9, abs=1e-11)


def test_recovery_is_negative_when_a_rail_is_late():
    edges = {"rblb15": (1, [1.7e-6, 2.6e-6])}
    waves = read_record(edges)
    assert readout.recovery(two_reads(), waves, TCLK, VDD, VDDH) == pytest.approx(-(2.6009e-6 - 2.5005e-6), abs=1e-11)
    # a rail that never comes back counts until the end of the record
    edges = {"rblb15": (1, [1.7e-6])}
    waves = read_record(edges)
    assert readout.recovery(two_reads(), waves, TCLK, VDD, VDDH) == pytest.approx(-(4.7e-6 - 2.5005e-6), abs=1e-11)


def test_margins_need_every_trace():
    waves = read_record({"sae": SENSE})
    del waves["rblb12"]
    with pytest.raises(readout.ReadoutError):
        readout.recovery(two_reads(), waves, TCLK, VDD, VDDH)
    for name in ("selb3", "sae"):
        waves = read_record({"sae": SENSE})
        del waves[name]
        with pytest.raises(readout.ReadoutError):
            readout.select_margin(two_reads(), waves, TCLK, VDD, VDDH)
    for name in ("mx1", "ql2", "sae"):
        waves = read_record({"sae": SENSE})
        del waves[name]
        with pytest.raises(readout.ReadoutError):
            readout.sae_margin(two_reads(), waves, TCLK, VDD, VDDH)
    # a clock stuck low has no edge to measure from
    waves = read_record({})
    waves["clk"] = [0.0] * len(waves["time"])
    with pytest.raises(readout.ReadoutError):
        readout.select_margin(two_reads(), waves, TCLK, VDD, VDDH)
    with pytest.raises(readout.ReadoutError):
        readout.sae_margin(two_reads(), waves, TCLK, VDD, VDDH)
    with pytest.raises(readout.ReadoutError):
        readout.recovery(two_reads(), waves, TCLK, VDD, VDDH)
    with pytest.raises(readout.ReadoutError):
        readout.recovery({"cycles": 1, "reads": []}, read_record({}), TCLK, VDD, VDDH)
    with pytest.raises(readout.ReadoutError):
        readout.sae_margin({"cycles": 1, "reads": []}, read_record({}), TCLK, VDD, VDDH)
