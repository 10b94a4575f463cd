#!/usr/bin/env python3
"""Model bench: block runs, the fitted real-number model in Icarus, and a short read of the whole macro."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import readout  # noqa: E402
import stimulus  # noqa: E402
from readout import ReadoutError  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333e-5
ZERO_CELSIUS = 273.15
# Current that defines the read stack's threshold; the model's I_SPECIFIC
I_SPECIFIC = 100e-9
# Sense offset, 3 sigma of the offset bench's 20 samples at ss_cold (sigma 10.3 mV)
SENSE_OFFSET = 3 * 10.3e-3
# Threshold shift with temperature, not fitted since each corner has one temperature
VT_TEMPCO = -0.8e-3
TRIP_TEMPCO = 0.0
SUPPLY_STEP = 0.05
TEST_CURRENT = 500e-9
ROWS = 16
READ_ADDRESSES = (0, 15 * stimulus.WORDS)
STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ICARUS_TIMEOUT = 120


class BenchError(Exception):
    pass


# fits

def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + ZERO_CELSIUS)


def read_current(vdd, temp, vt, slope):
    """The model's read-stack law at its own fit temperature."""
    ut = thermal_voltage(temp)
    return I_SPECIFIC * math.exp((vdd - vt) / (slope * ut)) * (1 - math.exp(-vdd / ut))


def fit_read_stack(supplies, currents, temp):
    """(VT, n) of I = I_SPECIFIC exp((V - VT) / (n UT)) (1 - exp(-V / UT)), least squares in log current."""
    if len(supplies) != len(currents) or len(supplies) < 2:
        raise BenchError("the read-stack fit needs at least two supplies, each with its current")
    if any(not math.isfinite(value) or value <= 0 for value in currents):
        raise BenchError(f"the read-stack currents must be positive: {currents}")
    if len(set(supplies)) != len(supplies):
        raise BenchError("the read-stack supplies must differ")
    ut = thermal_voltage(temp)
    points = [(vdd, math.log(current / (I_SPECIFIC * (1 - math.exp(-vdd / ut))))) for vdd, current in zip(supplies, currents)]
    mean_v = sum(v for v, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    gain = sum((v - mean_v) * (y - mean_y) for v, y in points) / sum((v - mean_v) ** 2 for v, _ in points)
    if gain <= 0:
        raise BenchError("the read-stack current does not rise with the supply")
    slope = 1 / (gain * ut)
    vt = mean_v - mean_y / gain
    return vt, slope


def fit_line(supplies, levels):
    """(level at the middle supply, slope) of a least-squares line."""
    if len(supplies) != len(levels) or len(supplies) < 2 or len(set(supplies)) != len(supplies):
        raise BenchError("a line fit needs at least two distinct supplies, each with its level")
    mean_v = sum(supplies) / len(supplies)
    mean_y = sum(levels) / len(levels)
    slope = sum((v - mean_v) * (y - mean_y) for v, y in zip(supplies, levels)) / sum((v - mean_v) ** 2 for v in supplies)
    middle = sorted(supplies)[len(supplies) // 2]
    return mean_y + slope * (middle - mean_v), slope


def bitline_capacitance(current, start, stop, span):
    """C = I dt / dV of a bitline discharged by a constant current."""
    if not (current > 0 and span > 0 and stop > start):
        raise BenchError(f"no bitline capacitance from {current} A over {stop - start} s and {span} V")
    return current * (stop - start) / span


# measurements of the read runs

def rising_edges(times, clock, level, start, stop):
    return [moment for moment, kind in readout.crossings(times, clock, level, start, stop) if kind == "rise"]


def falling_edges(times, clock, level, start, stop):
    return [moment for moment, kind in readout.crossings(times, clock, level, start, stop) if kind == "fall"]


def read_timing(waves, reads, tclk, vdd, vddh, bits, columns):
    """Access, word-line delay, low-phase work and swing at SAE of every read.

    reads holds (cycle, row, data). The access is the slowest bit that changes, from the falling edge
    of CLK at half VDDH to Q at half VDDH. A bit that has not moved by the next rising edge counts as the
    whole low phase. The swing is the smallest pair difference of the selected columns at the rise of SAE.
    """
    times, clock = waves["time"], readout.trace(waves, "clk")
    sense = readout.trace(waves, "sae")
    access = wordline = work = 0.0
    swing = math.inf
    moved = 0
    for cycle, row, data in reads:
        rise = readout.clock_edge(times, clock, vddh / 2, cycle * tclk, (cycle + 1) * tclk, "rise")
        fall = readout.clock_edge(times, clock, vddh / 2, rise, (cycle + 1.25) * tclk, "fall")
        window = min(fall + 0.5 * tclk, times[-1])

        # word line
        lifts = rising_edges(times, readout.trace(waves, f"rwl{row}"), vdd / 2, rise, fall)
        if not lifts:
            raise ReadoutError(f"RWL{row} never rises in the read of cycle {cycle}")
        wordline = max(wordline, lifts[0] - rise)

        # Q bits
        read_access = 0.0
        for bit in bits:
            wave = readout.trace(waves, f"q{bit}")
            wanted = bool((data >> bit) & 1)
            if (readout.value_at(times, wave, fall) > vddh / 2) == wanted:
                continue
            moves = [moment for moment, _ in readout.crossings(times, wave, vddh / 2, fall, window)]
            read_access = max(read_access, (moves[0] if moves else window) - fall)
            moved += 1
        access = max(access, read_access)

        # swing at SAE
        fires = rising_edges(times, sense, vdd / 2, fall - 0.1 * tclk, window)
        if not fires:
            raise ReadoutError(f"SAE never rises in the read of cycle {cycle}")
        for column in columns:
            pair = abs(readout.value_at(times, readout.trace(waves, f"rbl{column}"), fires[0])
                       - readout.value_at(times, readout.trace(waves, f"rblb{column}"), fires[0]))
            swing = min(swing, pair)

        # Low-phase work ends when the pair that fell is back at 90% of VDD.
        back = fall
        for column in columns:
            for side in ("rbl", "rblb"):
                rail = readout.trace(waves, f"{side}{column}")
                low = readout.stretches(times, [(rail, 0.9 * vdd, False)], fall, window)
                if low:
                    back = max(back, low[-1][1])
        work = max(work, back - fall)
    if moved == 0:
        raise ReadoutError("no read changed Q, so no access time was seen")
    return {"access": access, "wordline": wordline, "work": work, "swing": swing}


# runs

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDDH", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"unset: {' '.join(missing)}")
    setting = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDDH"):
        setting[name] = float(setting[name])
    return setting


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    print(f"model: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log.open("w"), stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?i)timestep too small|singular matrix|simulation interrupted|error on line|^error", output, re.M):
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}); see {log}")
    return readout.read_measures(log)


def need(measures, name, deck):
    value = measures.get(name)
    if value is None or not math.isfinite(value):
        raise BenchError(f"{deck} printed no value of {name}")
    return value


def preamble(title, setting):
    return [title, f".include {setting['SIGNOFF_HEADER']}", f".include {setting['SIGNOFF_NETLIST']}", f".include {STDCELL}"]


def column_instance(name, supply, wbl, wblb, wcs, rbl, rblb, pre_b, sae, rden, rwl, wwl):
    """A column on its own supply; rwl and wwl map a row to its line, the other rows are tied low."""
    rwls = " ".join(rwl.get(row, "0") for row in range(ROWS))
    wwls = " ".join(wwl.get(row, "0") for row in range(ROWS))
    return [f"x{name} {wbl} {wblb} {wcs} {rbl} {rblb} vgnd_{name} {pre_b} {sae} {rden}", f"+ {rwls}", f"+ {wwls}", f"+ {supply} 0 column"]


def cell_states(name, states, supply):
    """.ic of the 16 cells of a column, states[row] is 0 or 1, supply the name of its parameter."""
    return [f".ic v(x{name}.q{row})={{{value}*{supply}}} v(x{name}.qb{row})={{{1 - value}*{supply}}}"
            for row, value in enumerate(states)]


def supplies_lines():
    return [f".param supply1={{vdd-{SUPPLY_STEP}}} supply2={{vdd}} supply3={{vdd+{SUPPLY_STEP}}}",
            "vsupply1 s1 0 {supply1}", "vsupply2 s2 0 {supply2}", "vsupply3 s3 0 {supply3}"]


def stack_deck(setting):
    """Read-stack current of row 0 at three supplies, bitlines held at the supply."""
    lines = preamble("* Model bench: read-stack current", setting) + supplies_lines()
    for index in (1, 2, 3):
        supply = f"s{index}"
        lines += [f"vbitline{index} {supply} rbl{index} 0"]
        lines += column_instance(f"stack{index}", supply, supply, supply, "0", f"rbl{index}", supply, supply, "0", supply, {0: supply}, {})
        lines += cell_states(f"stack{index}", [0] + [1] * (ROWS - 1), f"supply{index}")
    lines += [".tran 1n 300n uic"]
    for index in (1, 2, 3):
        lines += [f".meas tran current{index} avg i(vbitline{index}) from=250n to=300n",
                  f".meas tran supply{index}_v param='supply{index}'"]
    lines += [".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(setting):
    """Bitline with its column-mux input, precharged and then discharged by a constant current."""
    lines = preamble("* Model bench: bitline capacitance", setting)
    lines += ["vvdd vdd 0 {vdd}",
              "vpre pre_src 0 pwl(0 0 100n 0 102n {vdd})",
              "xpre pre_b pre_src vdd 0 sg13g2_buf_4",
              f"isink rbl 0 pwl(0 0 150n 0 151n {TEST_CURRENT})"]
    lines += column_instance("load", "vdd", "vdd", "vdd", "0", "rbl", "rblb", "pre_b", "0", "0", {}, {})
    lines += ["xmux rbl rblb vdd vdd vdd vdd vdd vdd 0 vdd vdd vdd out outb vdd 0 column_mux"]
    lines += cell_states("load", [index % 2 for index in range(ROWS)], "vdd")
    lines += [".tran 0.1n 300n uic",
              ".meas tran start when v(rbl)='0.9*vdd' fall=1 td=150n",
              ".meas tran stop when v(rbl)='0.5*vdd' fall=1 td=150n",
              ".meas tran span_v param='0.4*vdd'",
              ".end"]
    return "\n".join(lines) + "\n"


def trip_deck(setting):
    """Write trip point of row 0 at three supplies: WBL ramps down at 10 mV/us while the cell holds Q high."""
    lines = preamble("* Model bench: write trip point", setting) + supplies_lines()
    for index in (1, 2, 3):
        supply = f"s{index}"
        lines += [f"vwbl{index} wbl{index} 0 pwl(0 {{supply{index}}} 2u {{supply{index}}} '2u+(supply{index}+0.1)*100u' -0.1)"]
        lines += column_instance(f"trip{index}", supply, f"wbl{index}", supply, supply, supply, supply, supply, "0", "0", {}, {0: supply})
        lines += cell_states(f"trip{index}", [1] + [0] * (ROWS - 1), f"supply{index}")
    lines += [".tran 50n 80u uic"]
    for index in (1, 2, 3):
        lines += [f".meas tran trip{index} find v(wbl{index}) when v(xtrip{index}.q0)=v(xtrip{index}.qb0)",
                  f".meas tran supply{index}_v param='supply{index}'"]
    lines += [".end"]
    return "\n".join(lines) + "\n"


def read_sequence():
    """Idle, then reads of row 0 (1111) and row 15 (0000) at word 0, so that Q moves both ways."""
    contents = {address: stimulus.checkerboard(address // stimulus.WORDS, address % stimulus.WORDS)
                for address in range(ROWS * stimulus.WORDS)}
    contents[READ_ADDRESSES[0]] = 0b1111
    contents[READ_ADDRESSES[1]] = 0b0000
    sequence = stimulus.Sequence(contents)
    sequence.idle()
    for address in READ_ADDRESSES:
        sequence.read(address)
    return sequence, contents


def read_list(sequence):
    return [(read["cycle"], read["address"] // stimulus.WORDS, read["data"]) for read in sequence.reads]


def path_deck(setting):
    """One column of word 0 with the control, the decoder, its line drivers and its output path.

    The other 15 columns, three output latches and their mux inputs are lumped gate loads of the same
    device kinds, sized as the control bench's loads, with the drawn straps that they would add.
    """
    sequence, contents = read_sequence()
    lines = preamble("* Model bench: falling-edge path", setting) + [f".include {ROOT / 'cells' / 'wire_loads.sp'}"]
    lines += [".param tclk=1u", "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}"]
    lines += stimulus.sources(sequence)
    lines += [
        "* control and decode",
        "xctl clk en we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 done0 done0 done0 done0 col0 col1 col2 col3 al0 al1 al2 al3 al4 al5",
        "+ dl0 dl1 dl2 dl3 selb0 selb1 selb2 selb3 rden wren sae saew0 saew1 saew2 saew3 pre_b vdd 0 control",
        "xdec al0 al1 al2 al3 al4 al5 row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15",
        "+ col0 col1 col2 col3 vdd 0 decoder",
        "xwper al0 al1 al2 al3 al4 al5 dl0 dl1 dl2 dl3 selb0 selb1 selb2 selb3 wren sae 0 periphery_wires",
        "* lines of the two rows read, and the word's VGND enable, write select and write driver",
        "xrwl0 rwl0 row0 rden vdd 0 wordline_driver",
        "xwwl0 wwl0 row0 wren vdd 0 wordline_driver",
        "xrwl15 rwl15 row15 rden vdd 0 wordline_driver",
        "xwwl15 wwl15 row15 wren vdd 0 wordline_driver",
        "xwrow0 rwl0 wwl0 0 row_wires",
        "xwrow15 rwl15 wwl15 0 row_wires",
        "xven0 ven0 col0 rden vdd 0 wordline_driver",
        "xwcs0 wcs0 col0 wren vdd 0 column_select_driver",
        "xwwcs0 wcs0 0 select_wires",
        "xwd0 wbl0 wblb0 dl0 wren vdd 0 write_driver",
        "xwgrp0 wbl0 wblb0 0 group_wires",
        "xwword0 saew0 ven0 0 word_phase_wires",
        "xwglb pre_b 0 phase_wires",
    ]
    lines += column_instance("col0", "vdd", "wbl0", "wblb0", "wcs0", "rbl0", "rblb0", "pre_b", "saew0", "ven0",
                             {0: "rwl0", 15: "rwl15"}, {0: "wwl0", 15: "wwl15"})
    lines += [
        "* output path of bit 0",
        "xmux0 rbl0 rblb0 vdd vdd vdd vdd vdd vdd selb0 selb1 selb2 selb3 mx0 mxb0 vdd 0 column_mux",
        "xol0 mx0 mxb0 sae ql0 done0 vdd 0 output_latch",
        "xls0 ql0 oe q0 vdd vddh 0 level_shifter",
        "cq0 q0 0 10f",
        "* 15 columns on each read word line: 30 read gates and their drawn straps",
        "xlrwl0 0 rwl0 0 0 sg13_lv_nmos w=12u l=0.18u",
        "clrwl0 rwl0 0 30f",
        "xlrwl15 0 rwl15 0 0 sg13_lv_nmos w=12u l=0.18u",
        "clrwl15 rwl15 0 30f",
        "* three more VGND legs and sense footers of word 0, with their straps",
        "xlven0n 0 ven0 0 0 sg13_lv_nmos w=1.2u l=0.25u",
        "xlven0p vdd ven0 vdd vdd sg13_lv_pmos w=0.9u l=0.25u",
        "clven0 ven0 0 12.5f",
        "xlsaew0 0 saew0 0 0 sg13_lv_nmos w=0.9u l=0.18u",
        "clsaew0 saew0 0 10.4f",
        "* the other words' sense footers, as the control bench loads them",
        "xlsaew1 0 saew1 0 0 sg13_lv_nmos w=1.2u l=0.18u",
        "clsaew1 saew1 0 28f",
        "xlsaew2 0 saew2 0 0 sg13_lv_nmos w=1.2u l=0.18u",
        "clsaew2 saew2 0 28f",
        "xlsaew3 0 saew3 0 0 sg13_lv_nmos w=1.2u l=0.18u",
        "clsaew3 saew3 0 28f",
        "* 15 more precharge blocks and their straps",
        "xlpre vdd pre_b vdd vdd sg13_lv_pmos w=37.5u l=0.25u",
        "clpre pre_b 0 54.5f",
        "* three more output latches on SAE",
        "xlsaen 0 sae 0 0 sg13_lv_nmos w=1.8u l=0.18u",
        "xlsaep vdd sae vdd vdd sg13_lv_pmos w=1.8u l=0.35u",
        "* 17 more line drivers on RDEN",
        "xlrdn 0 rden 0 0 sg13_lv_nmos w=6.8u l=0.18u",
        "xlrdp vdd rden vdd vdd sg13_lv_pmos w=17u l=0.35u",
        "* write enable and data loads as in the control bench",
        "xlwr1 0 wren 0 0 sg13_lv_nmos w=10.4u l=0.18u",
        "xlwr2 vdd wren vdd vdd sg13_lv_pmos w=24u l=0.35u",
        "xlwr6 0 wren 0 0 sg13_lv_nmos w=48u l=0.25u",
        "* three more column muxes on each select",
    ]
    for line in range(stimulus.WORDS):
        lines += [f"xlsb{line}n 0 selb{line} 0 0 sg13_lv_nmos w=4.44u l=0.13u",
                  f"xlsb{line}p vdd selb{line} vdd vdd sg13_lv_pmos w=6.72u l=0.13u"]
    states = [(contents[row * stimulus.WORDS] >> 0) & 1 for row in range(ROWS)]
    lines += cell_states("col0", states, "vdd")
    lines += [".ic v(xctl.rdh)=0 v(xctl.rdhb)={vdd}"]
    lines += read_deck_tail(sequence, ["q0", "clk", "sae", "rbl0", "rblb0", "rwl0", "rwl15"], "path")
    return "\n".join(lines) + "\n", sequence


def macro_deck(setting):
    """The whole macro with the drawn column, Q loaded with 10 fF, two reads from .ic cell states."""
    sequence, contents = read_sequence()
    lines = preamble("* Model bench: whole-macro read", setting)
    lines += [".include levels.sp", f".include {ROOT / 'cells' / 'wire_loads.sp'}", ".param tclk=1u", "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}",
              "xdut clk en we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 oe q0 q1 q2 q3 vdd vddh 0 kunzite_sram",
              "cq0 q0 0 10f", "cq1 q1 0 10f", "cq2 q2 0 10f", "cq3 q3 0 10f"]
    lines += stimulus.sources(sequence) + stimulus.initial_states(contents) + stimulus.idle_hold_latch(("xdut",))
    columns = [stimulus.column(bit, 0) for bit in range(stimulus.BITS)]
    saved = ["q0", "q1", "q2", "q3", "clk", "xdut.sae", "xdut.rwl0", "xdut.rwl15"]
    saved += [f"xdut.{side}{column}" for column in columns for side in ("rbl", "rblb")]
    lines += read_deck_tail(sequence, saved, "macro")
    return "\n".join(lines) + "\n", sequence


def read_deck_tail(sequence, saved, name):
    """Run to the end of the last read's low phase and write the waves."""
    stop = f"{len(sequence.cycles) + 0.5}*tclk"
    vectors = " ".join(f"v({node})" for node in saved)
    # Take trtol 20 with the 10 ns maximum step, as the array bench does. With the default trtol the
    # whole-macro read stopped with 'Timestep too small' at ss_cold (2.19 us, xctl.clkb).
    return [".meas tran tclk_s param='tclk'", ".meas tran vdd_v param='vdd'", ".meas tran vddh_v param='vddh'",
            ".option trtol=20", f".tran 10n {{{stop}}} uic", f".save {vectors}",
            ".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}_waves.txt {vectors}", "rusage all", "quit",
            ".endc", ".end"]


def top_levels():
    """The array and the macro top without their .include lines, since the leaf cells come from the netlist."""
    text = []
    for name in ("array", "kunzite_sram"):
        source = (ROOT / "cells" / f"{name}.sp").read_text().splitlines()
        text += [line for line in source if not line.lower().startswith(".include")]
    return "\n".join(text) + "\n"


def run_model(folder, parameters, supply, temp, tclk_ns=1000.0):
    """Compile and run the model bench in Icarus with the fitted parameters."""
    lines = [f"defparam dut.{name} = {value:.9g};" for name, value in parameters.items()]
    (folder / "fitted.svh").write_text("// Generated by benches/model.py from the block runs of this folder\n" + "\n".join(lines) + "\n")
    binary = folder / "model_bench.vvp"
    compile_command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(binary),
                       f"-Pmodel_bench.SUPPLY={supply}", f"-Pmodel_bench.CELSIUS={temp}", f"-Pmodel_bench.TCLK_NS={tclk_ns}",
                       str(ROOT / "model" / "kunzite_sram.sv"), str(ROOT / "benches" / "model_tb.sv")]
    result = subprocess.run(compile_command, capture_output=True, text=True, timeout=ICARUS_TIMEOUT)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=ICARUS_TIMEOUT)
    if result.returncode != 0:
        raise BenchError(f"vvp failed: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = readout.MEASURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    for name in ("errors", "law_access_ns", "swing_pct", "margin_mv"):
        if name not in figures or not math.isfinite(figures[name]):
            raise BenchError(f"the model bench printed no {name}: {result.stdout.strip()}")
    return figures


def check_model_timing(model):
    """The Q edges of the model run must follow its access law.

    A run whose reads all failed (unknown data) shows no edge to time, so then only the law's figure stands.
    """
    if "access_ns" in model and abs(model["access_ns"] - model["law_access_ns"]) > 0.01:
        raise BenchError(f"the model's Q moved {model['access_ns']} ns after the falling edge, "
                         f"against {model['law_access_ns']} ns from its access law")
    if "access_ns" not in model and model["errors"] == 0:
        raise BenchError("the model read without error but no Q edge was timed")


def fit(folder, setting):
    """Parameters of the model from the block runs at this corner."""
    temp, vdd = setting["SIGNOFF_TEMP"], setting["SIGNOFF_VDD"]

    stack = run_ngspice(folder, "stack", stack_deck(setting))
    supplies = [need(stack, f"supply{index}_v", "stack") for index in (1, 2, 3)]
    currents = [need(stack, f"current{index}", "stack") for index in (1, 2, 3)]
    vt, slope = fit_read_stack(supplies, currents, temp)
    print(f"model: read stack {', '.join(f'{1e9 * current:.4g} nA' for current in currents)} at "
          f"{', '.join(f'{supply:.3g} V' for supply in supplies)}; VT {vt:.4f} V, n {slope:.3f}", flush=True)

    load = run_ngspice(folder, "capacitance", capacitance_deck(setting))
    capacitance = bitline_capacitance(TEST_CURRENT, need(load, "start", "capacitance"), need(load, "stop", "capacitance"),
                                      need(load, "span_v", "capacitance"))
    print(f"model: bitline {1e15 * capacitance:.4g} fF", flush=True)

    trip = run_ngspice(folder, "trip", trip_deck(setting))
    trip_supplies = [need(trip, f"supply{index}_v", "trip") for index in (1, 2, 3)]
    trips = [need(trip, f"trip{index}", "trip") for index in (1, 2, 3)]
    v_trip, trip_slope = fit_line(trip_supplies, trips)
    if not trip_supplies[0] < vdd < trip_supplies[2]:
        raise BenchError(f"the trip deck's supplies {trip_supplies} do not straddle {vdd} V")
    print(f"model: write trip {', '.join(f'{1e3 * level:.4g} mV' for level in trips)}", flush=True)

    text, sequence = path_deck(setting)
    run_ngspice(folder, "path", text)
    path = read_figures(folder, "path", sequence, bits=[0], columns=[0])
    print(f"model: path access {1e9 * path['access']:.4g} ns, word line {1e9 * path['wordline']:.4g} ns, "
          f"low-phase work {1e9 * path['work']:.4g} ns", flush=True)

    return {"I_SPECIFIC": I_SPECIFIC, "VT_READ": vt, "N_READ": slope, "VT_TEMPCO": VT_TEMPCO,
            "T_WORDLINE": path["wordline"], "T_PATH": path["access"], "T_PRECHARGE": max(path["work"] - path["access"], 0.0),
            "C_BITLINE": capacitance, "SENSE_OFFSET": SENSE_OFFSET,
            "V_TRIP": v_trip, "TRIP_SLOPE": trip_slope, "TRIP_TEMPCO": TRIP_TEMPCO, "WBL_LOW": 0.0,
            "V_FIT": vdd, "T_FIT": temp}, trips[1]


def read_figures(folder, name, sequence, bits, columns):
    measures = readout.read_measures(folder / f"{name}.log")
    tclk, vdd, vddh = (need(measures, figure, name) for figure in ("tclk_s", "vdd_v", "vddh_v"))
    waves = readout.read_waves(folder / f"{name}_waves.txt")
    return read_timing(waves, read_list(sequence), tclk, vdd, vddh, bits, columns)


def main():
    try:
        setting = environment()
        folder = Path(setting["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        print(f"model: corner {setting['SIGNOFF_CORNER']}, VDD {setting['SIGNOFF_VDD']} V, {setting['SIGNOFF_TEMP']} C", flush=True)

        parameters, trip = fit(folder, setting)
        corner = {"corner": setting["SIGNOFF_CORNER"], "vdd": setting["SIGNOFF_VDD"], "temp": setting["SIGNOFF_TEMP"],
                  "vddh": setting["SIGNOFF_VDDH"]}
        (folder / "fitted.json").write_text(json.dumps({"setting": corner, "parameters": parameters}, indent=1) + "\n")
        model = run_model(folder, parameters, setting["SIGNOFF_VDD"], setting["SIGNOFF_TEMP"])
        check_model_timing(model)

        (folder / "levels.sp").write_text(top_levels())
        text, sequence = macro_deck(setting)
        run_ngspice(folder, "macro", text)
        columns = [stimulus.column(bit, 0) for bit in range(stimulus.BITS)]
        macro = read_figures(folder, "macro", sequence, bits=list(range(stimulus.BITS)), columns=columns)
    except (BenchError, ReadoutError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"model: {error}")

    vdd = setting["SIGNOFF_VDD"]
    transistor_ns = 1e9 * macro["access"]
    figures = {
        "access_error_pct": 100 * abs(model["law_access_ns"] - transistor_ns) / transistor_ns,
        "model_access_ns": model["law_access_ns"],
        "transistor_access_ns": transistor_ns,
        "model_swing_pct": model["swing_pct"],
        "transistor_swing_pct": 100 * macro["swing"] / vdd,
        "model_margin_mv": model["margin_mv"],
        "transistor_margin_mv": 1e3 * trip,
        "model_errors": model["errors"],
    }
    print("model: fitted " + ", ".join(f"{name} {value:.6g}" for name, value in parameters.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
