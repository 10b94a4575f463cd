#!/usr/bin/env python3
"""Figures of the whole-macro benches, read from what ngspice wrote in the run folder."""

import bisect
import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROWS, WORDS, BITS = 16, 4, 4
MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class ReadoutError(Exception):
    pass


def read_waves(path):
    """{name: [values]} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ReadoutError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ReadoutError(f"{path} holds no waveform")
    names = [re.sub(r"^xdut\.", "", re.sub(r"^v\((.*)\)$", r"\1", name.lower())) for name in lines[0]]
    if len(set(names)) != len(names):
        raise ReadoutError(f"{path} names a trace twice")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise ReadoutError(f"{path}:{number} has {len(words)} values for {len(names)} names")
        try:
            for name, word in zip(names, words):
                columns[name].append(float(word))
        except ValueError:
            raise ReadoutError(f"{path}:{number} is not numeric") from None
    if names[0] != "time" or any(b < a for a, b in zip(columns["time"], columns["time"][1:])):
        raise ReadoutError(f"{path}: the first column is not a rising time")
    return columns


def read_measures(path):
    """{name: value} of the 'name = number' lines of an ngspice log; a failed measure has no value."""
    path = Path(path)
    if not path.is_file():
        raise ReadoutError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = MEASURE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                found[match[1].lower()] = math.nan
    return found


def value_at(times, values, moment):
    """Linear interpolation inside the record; outside it is an error."""
    if not times or moment < times[0] or moment > times[-1]:
        raise ReadoutError(f"time {moment:.4g} s is outside the record")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= moment:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (moment - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def crossings(times, values, level, start, stop):
    """[(time, 'rise' or 'fall')] of every crossing of level between start and stop."""
    found = []
    for index in range(max(1, bisect.bisect_left(times, start)), len(times)):
        if times[index - 1] > stop:
            break
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            moment = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
            if start <= moment <= stop:
                found.append((moment, "rise" if after > before else "fall"))
    return found


def peak(times, values, start, stop):
    chosen = [value for time, value in zip(times, values) if start <= time <= stop]
    if not chosen:
        raise ReadoutError(f"no sample between {start:.4g} s and {stop:.4g} s")
    return max(chosen)


def trace(waves, name):
    if name not in waves:
        raise ReadoutError(f"the record lacks {name}")
    return waves[name]


def stretches(times, conditions, start, stop):
    """[(begin, end)] between start and stop in which every (values, level, above) condition holds."""
    if stop <= start:
        return []
    breaks = {start, stop}
    for values, level, _ in conditions:
        breaks.update(moment for moment, _ in crossings(times, values, level, start, stop))
    breaks = sorted(breaks)
    found = []
    for begin, end in zip(breaks, breaks[1:]):
        middle = (begin + end) / 2
        if all((value_at(times, values, middle) > level) == above for values, level, above in conditions):
            if found and found[-1][1] == begin:
                found[-1] = (found[-1][0], end)
            else:
                found.append((begin, end))
    return found


def clock_edge(times, clock, level, start, stop, sense):
    edges = [moment for moment, kind in crossings(times, clock, level, start, stop) if kind == sense]
    if not edges:
        raise ReadoutError(f"CLK does not {sense} between {start:.4g} s and {stop:.4g} s")
    return edges[0]


def settled_after(times, values, target, band, start, stop):
    """End of the last stretch in [start, stop] with values more than band from target; start if there is none.
    A signal still outside the band at stop settles at stop at the earliest."""
    outside = stretches(times, [(values, target + band, True)], start, stop)
    outside += stretches(times, [(values, target - band, False)], start, stop)
    return max([start] + [end for _, end in outside])


def sense_pulse(times, sense, vdd, start, stop):
    """(rise, fall) of the first SAE pulse that rises in [start, stop]; fall is None when SAE is still high at stop."""
    found = crossings(times, sense, vdd / 2, start, stop)
    rises = [moment for moment, kind in found if kind == "rise"]
    if not rises:
        return None, None
    falls = [moment for moment, kind in found if kind == "fall" and moment > rises[0]]
    return rises[0], (falls[0] if falls else None)


def select_margin(expected, waves, tclk, vdd, vddh):
    """Smallest time, in s, from the last SELB line settling within 10% of VDD of the read's one-hot state
    (the selected word low, the others high) to the rise of SAE. The lines must stay settled until SAE falls."""
    times, clock, sense = waves["time"], trace(waves, "clk"), trace(waves, "sae")
    lines = [trace(waves, f"selb{word}") for word in range(WORDS)]
    worst = None
    for read in expected["reads"]:
        rise = clock_edge(times, clock, vddh / 2, read["cycle"] * tclk, (read["cycle"] + 1) * tclk, "rise")
        stop = min(read["sample_tclk"] * tclk, times[-1])
        fire, fall = sense_pulse(times, sense, vdd, rise, stop)

        # A read whose SAE never rises counts its whole window as late.
        if fire is None:
            margin = rise - stop
        else:
            end = fall if fall is not None else stop
            word = read["address"] % WORDS
            settled = max(settled_after(times, line, 0.0 if index == word else vdd, 0.1 * vdd, rise, end)
                          for index, line in enumerate(lines))
            margin = fire - settled
        worst = margin if worst is None else min(worst, margin)
    if worst is None:
        raise ReadoutError("the expected data holds no read")
    return worst


def sae_margin(expected, waves, tclk, vdd, vddh):
    """Smallest time, in s, from each output latch settling within 10% of VDD of the bit read, after its data
    rail (MXB for a 1, MX for a 0) has fallen through half VDD, to the fall of SAE; every group, every read."""
    times, clock, sense = waves["time"], trace(waves, "clk"), trace(waves, "sae")
    worst = None
    for read in expected["reads"]:
        rise = clock_edge(times, clock, vddh / 2, read["cycle"] * tclk, (read["cycle"] + 1) * tclk, "rise")
        stop = min(read["sample_tclk"] * tclk, times[-1])
        fire, fall = sense_pulse(times, sense, vdd, rise, stop)
        for group in range(BITS):
            bit = (read["data"] >> group) & 1
            rail = trace(waves, f"mxb{group}" if bit else f"mx{group}")
            latch = trace(waves, f"ql{group}")
            drops = [moment for moment, kind in crossings(times, rail, vdd / 2, rise, stop) if kind == "fall"]

            # Without an SAE pulse or a falling rail the latch never takes the data, so the window counts as late.
            if fire is None or fall is None or not drops:
                margin = rise - stop
                worst = margin if worst is None else min(worst, margin)
                continue

            # A latch still moving when SAE falls counts until it first reaches its level. Later disturbances,
            # such as the next read's rails, are not part of this race.
            settled = settled_after(times, latch, bit * vdd, 0.1 * vdd, drops[0], fall)
            if settled >= fall:
                inside = stretches(times, [(latch, (bit - 0.1) * vdd, True), (latch, (bit + 0.1) * vdd, False)], fall, stop)
                settled = inside[0][0] if inside else stop
            margin = fall - settled
            worst = margin if worst is None else min(worst, margin)
    if worst is None:
        raise ReadoutError("the expected data holds no read")
    return worst


def recovery(expected, waves, tclk, vdd, vddh):
    """Smallest time, in s, from the last bitline back within 10% of VDD to the next rising edge of CLK."""
    times, clock = waves["time"], trace(waves, "clk")
    rails = [trace(waves, f"{side}{column}") for side in ("rbl", "rblb") for column in range(WORDS * BITS)]
    level = 0.9 * vdd
    worst = None
    for read in expected["reads"]:
        fall = clock_edge(times, clock, vddh / 2, (read["cycle"] + 0.75) * tclk, (read["cycle"] + 1.25) * tclk, "fall")
        rise = clock_edge(times, clock, vddh / 2, fall, fall + tclk, "rise")
        back, late = fall, 0.0
        for rail in rails:
            if value_at(times, rail, rise) < level:
                returns = [moment for moment, kind in crossings(times, rail, level, rise, times[-1]) if kind == "rise"]
                late = max(late, (returns[0] if returns else times[-1]) - rise)
            else:
                low = stretches(times, [(rail, level, False)], fall, rise)
                if low:
                    back = max(back, low[-1][1])
        margin = -late if late > 0 else rise - back
        worst = margin if worst is None else min(worst, margin)
    if worst is None:
        raise ReadoutError("the expected data holds no read")
    return worst


def load_expected(name):
    path = Path(os.environ.get("KUNZITE_EXPECTED", ROOT / "tests" / "cases" / f"{name}_expected.json"))
    if not path.is_file():
        raise ReadoutError(f"{path} is missing")
    expected = json.loads(path.read_text())
    for key in ("cycles", "reads", "final"):
        if key not in expected:
            raise ReadoutError(f"{path} lacks {key}")
    return expected


def need(measures, name):
    value = measures.get(name)
    if value is None or not math.isfinite(value):
        raise ReadoutError(f"the log has no value of {name}")
    return value


def read_errors(expected, waves, tclk, vddh):
    """Bits of every read whose Q at the next falling edge differs from the data written."""
    errors = 0
    for read in expected["reads"]:
        moment = read["sample_tclk"] * tclk
        for bit in range(BITS):
            level = value_at(waves["time"], waves[f"q{bit}"], moment)
            errors += (level > vddh / 2) != bool((read["data"] >> bit) & 1)
    return errors


def disturbed_cells(expected, measures, vdd):
    """Cells whose storage node Q at the end differs from what was written last."""
    count = 0
    for address, data in expected["final"].items():
        row, word = divmod(int(address), WORDS)
        for bit in range(BITS):
            level = need(measures, f"state_{row}_{BITS * bit + word}")
            count += (level > vdd / 2) != bool((data >> bit) & 1)
    return count


def wanted_lines(cycle_kind, address):
    """The word lines and column selects that should rise in a cycle."""
    if cycle_kind == "read":
        return {f"rwl{address // WORDS}"}
    if cycle_kind == "write":
        return {f"wwl{address // WORDS}", f"wcs{address % WORDS}"}
    return set()


def stray_peak(expected, waves, tclk):
    """Highest level, in V, that any word line or column select reaches in a cycle where it should stay low."""
    lines = [name for name in waves if re.fullmatch(r"(rwl|wwl)\d+|wcs\d", name)]
    if len(lines) != 2 * ROWS + WORDS:
        raise ReadoutError(f"the record holds {len(lines)} of the {2 * ROWS + WORDS} word lines and column selects")
    kinds = expected.get("kinds")
    if kinds is None or len(kinds) != expected["cycles"]:
        raise ReadoutError("the expected data lacks the kind of each cycle")
    worst = 0.0
    for cycle, (kind, address) in enumerate(kinds):
        start, stop = (cycle + 0.5) * tclk, (cycle + 1.5) * tclk
        stop = min(stop, waves["time"][-1])
        for name in lines:
            if name not in wanted_lines(kind, address):
                worst = max(worst, peak(waves["time"], waves[name], start, stop))
    return worst


def array_figures(folder):
    expected = load_expected("array")
    measures = read_measures(folder / "run.log")
    waves = read_waves(folder / "array_waves.txt")
    tclk, vdd, vddh = need(measures, "tclk_s"), need(measures, "vdd_v"), need(measures, "vddh_v")
    figures = {"errors": read_errors(expected, waves, tclk, vddh), "disturbed": disturbed_cells(expected, measures, vdd),
               "stray_peak_mv": round(1000 * stray_peak(expected, waves, tclk), 2)}
    figures.update(timing_figures(expected, waves, tclk, vdd, vddh))
    return figures


def sense_pulses(expected, waves, tclk, vdd, vddh):
    """Rises of SAE from each read's falling edge to the next falling edge, one count a read."""
    times, clock, sense = waves["time"], trace(waves, "clk"), trace(waves, "sae")
    counts = []
    for read, start, stop in read_windows(expected, tclk):
        edge = clock_edge(times, clock, vddh / 2, start - 0.1 * tclk, stop, "fall")
        counts.append(len([moment for moment, kind in crossings(times, sense, vdd / 2, edge - 0.05 * tclk, stop) if kind == "rise"]))
    if not counts:
        raise ReadoutError("the expected data holds no read")
    return counts


def timing_figures(expected, waves, tclk, vdd, vddh):
    """SAE pulses, and the select, SAE and bitline recovery margins of every read, in ns."""
    pulses = sense_pulses(expected, waves, tclk, vdd, vddh)
    return {"sae_pulses_min": min(pulses), "sae_pulses_max": max(pulses),
            "select_margin_ns": round(select_margin(expected, waves, tclk, vdd, vddh) * 1e9, 3),
            "sae_margin_ns": round(sae_margin(expected, waves, tclk, vdd, vddh) * 1e9, 3),
            "recovery_ns": round(recovery(expected, waves, tclk, vdd, vddh) * 1e9, 3)}


def read_windows(expected, tclk):
    """(read, start, stop) for each read: from its falling edge to the next falling edge."""
    return [(read, (read["cycle"] + 1) * tclk, read["sample_tclk"] * tclk) for read in expected["reads"]]


def sampled_within(expected, cycles):
    """The expected data cut to the reads whose Q is sampled within the first `cycles` cycles of the sequence."""
    if cycles != int(cycles) or not 1 <= cycles <= expected["cycles"]:
        raise ReadoutError(f"the run took {cycles} cycles of a sequence of {expected['cycles']}")
    reads = [read for read in expected["reads"] if read["sample_tclk"] <= cycles]
    if not reads:
        raise ReadoutError(f"no read of the sequence is sampled within its first {int(cycles)} cycles")
    return dict(expected, reads=reads)


def access_figures(folder):
    """Access time and errors, with the timing figures of every read sampled within the cycles run."""
    measures = read_measures(folder / "run.log")
    expected = sampled_within(load_expected("access"), need(measures, "cycles_run"))
    waves = read_waves(folder / "access_waves.txt")
    tclk, vdd, vddh = need(measures, "tclk_s"), need(measures, "vdd_v"), need(measures, "vddh_v")
    times = waves["time"]
    slowest = 0.0
    for read, start, stop in read_windows(expected, tclk):
        edges = [moment for moment, sense in crossings(times, waves["clk"], vddh / 2, start - 0.1 * tclk, stop) if sense == "fall"]
        if not edges:
            raise ReadoutError(f"CLK never falls after the read of cycle {read['cycle']}")
        edge = edges[0]
        for bit in range(BITS):
            before = value_at(times, waves[f"q{bit}"], edge) > vddh / 2
            wanted = bool((read["data"] >> bit) & 1)
            if before == wanted:
                continue
            moves = [moment for moment, _ in crossings(times, waves[f"q{bit}"], vddh / 2, edge, stop)]
            # A bit that never gets there counts as the whole window, a lower bound of its access time.
            slowest = max(slowest, (moves[0] if moves else stop) - edge)
    if slowest == 0.0:
        raise ReadoutError("no read changed Q, so no access time was seen")
    figures = {"access_ns": round(slowest * 1e9, 3), "errors": read_errors(expected, waves, tclk, vddh),
               "reads": len(expected["reads"])}
    figures.update(timing_figures(expected, waves, tclk, vdd, vddh))
    return figures


FIGURES = {"array": array_figures, "access": access_figures}


def main(argv):
    if len(argv) != 2 or argv[1] not in FIGURES:
        sys.exit(f"usage: readout.py {'|'.join(FIGURES)}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = FIGURES[argv[1]](folder)
    except ReadoutError as error:
        sys.exit(f"readout: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
