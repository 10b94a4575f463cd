#!/usr/bin/env python3
"""Model bench: block runs of each read step, the fitted real-number model in Icarus, and a short read of the whole macro."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import readout  # noqa: E402
import stimulus  # noqa: E402
from readout import ReadoutError  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333e-5
ZERO_CELSIUS = 273.15
# Mobility goes as T^-1.5, so the drive scale (mobility times UT squared) goes as T^0.5.
MOBILITY_EXPONENT = 1.5
# The block runs sit at the ends of the supply and temperature range, so that one fit serves a process
# everywhere in it. Each block deck holds one copy of its block for each supply.
FIT_SUPPLIES = (0.45, 0.55)
FIT_TEMPS = (0.0, 70.0)
COPIES = tuple(range(1, len(FIT_SUPPLIES) + 1))
# Reference point of the fitted parameters
V_FIT, T_FIT = 0.50, 27.0
# Sense offset, 3 sigma of the offset bench's 20 samples at ss_cold (sigma 10.3 mV)
SENSE_OFFSET = 3 * 10.3e-3
TEST_CURRENT = 500e-9
# Share of the supply from which WBL ramps slowly. The cell flips at 21 to 55% of the supply over the
# five corners at both ends of the range.
TRIP_RAMP_START = 0.75
# Swing, as a share of VDD, that the column deck develops before SAEW. Where the swing at SAEW passes
# it by more than SWING_TOLERANCE, the rail reaches half VDD mostly by itself, so the deck runs again
# with SAEW earlier.
DEVELOP_SWING = 0.2
SWING_TOLERANCE = 0.25
ROWS = 16
STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ICARUS_TIMEOUT = 120


STEPS = ["WORDLINE", "SAE", "SENSE", "MUX", "LATCH", "OPEN", "SHIFT", "PRECHARGE"]


class BenchError(Exception):
    pass


# laws and fits

def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + ZERO_CELSIUS)


def log_drive(vdd, temp, vt, slope, tempco):
    """log of (T / T_FIT)^(2 - m) ln^2(1 + exp((V - VT(T)) / (2 n UT))), the current of a device group with its
    gate at V, from subthreshold (exp((V - VT) / (n UT))) into strong inversion ((V - VT)^2)."""
    x = (vdd - vt - tempco * (temp - T_FIT)) / (2 * slope * thermal_voltage(temp))
    if x < -15:
        soft = x
    elif x > 30:
        soft = math.log(x)
    else:
        soft = math.log(math.log1p(math.exp(x)))
    return (2 - MOBILITY_EXPONENT) * math.log((temp + ZERO_CELSIUS) / (T_FIT + ZERO_CELSIUS)) + 2 * soft


def read_current(current, vt, slope, tempco, vdd, temp):
    """The read stack's current at vdd and temp from its current at V_FIT and T_FIT."""
    return current * math.exp(log_drive(vdd, temp, vt, slope, tempco) - log_drive(V_FIT, T_FIT, vt, slope, tempco))


def step_delay(delay, vt, slope, tempco, vdd, temp):
    """A step's delay at vdd and temp from its delay at V_FIT and T_FIT, as C V / I with the step's own law."""
    return delay * (vdd / V_FIT) * math.exp(log_drive(V_FIT, T_FIT, vt, slope, tempco) - log_drive(vdd, temp, vt, slope, tempco))


# Start points and bounds of (VT, n, VT tempco)
LAW_STARTS = [(vt, slope, -1e-3) for vt in (0.15, 0.3, 0.45, 0.6) for slope in (1.2, 2.0, 3.5)]
LAW_BOUNDS = ((-0.5, 1.5), (0.7, 8.0), (-6e-3, 6e-3))
LAW_STEPS = (1e-5, 1e-5, 1e-8)


def fit_law(points, values, kind):
    """(value at V_FIT and T_FIT, VT, n, VT tempco, largest misfit) of a step delay (kind "delay", C V / I) or of
    the read current (kind "current", I), least squares in log over (supply, temperature) points.

    The value at the reference point is the mean of the log misfits, so Levenberg-Marquardt searches VT, n and
    the tempco alone, from a few start points. In deep subthreshold VT and the scale trade off exactly, and
    every such pair gives the same law inside the fitted range."""
    if len(points) != len(values) or len(points) < 4:
        raise BenchError("a law fit needs at least four (supply, temperature) points, each with its value")
    if len({(vdd, temp) for vdd, temp in points}) != len(points) or len({temp for _, temp in points}) < 2:
        raise BenchError(f"a law fit needs distinct points at two temperatures at least: {points}")
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise BenchError(f"a law fit needs positive values: {values}")
    power, sign = {"delay": (1, -1), "current": (0, 1)}[kind]
    measured = numpy.array([math.log(value) - power * math.log(vdd) for (vdd, _), value in zip(points, values)])

    def misfit(theta):
        law = numpy.array([sign * log_drive(vdd, temp, *theta) for vdd, temp in points])
        raw = measured - law
        return raw - raw.mean(), raw.mean()

    lower, upper = numpy.array(LAW_BOUNDS).T
    best = None
    for start in LAW_STARTS:
        theta = numpy.array(start)
        residual, _ = misfit(theta)
        cost, damping = residual @ residual, 1e-3
        for _ in range(300):
            jacobian = numpy.empty((len(points), 3))
            for index, step in enumerate(LAW_STEPS):
                moved = theta.copy()
                moved[index] += step
                jacobian[:, index] = (misfit(moved)[0] - residual) / step
            normal = jacobian.T @ jacobian
            gradient = jacobian.T @ residual
            try:
                change = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal) + 1e-12), -gradient)
            except numpy.linalg.LinAlgError:
                break
            trial = numpy.clip(theta + change, lower, upper)
            trial_residual, _ = misfit(trial)
            trial_cost = trial_residual @ trial_residual
            if trial_cost < cost:
                converged = cost - trial_cost < 1e-14
                theta, residual, cost, damping = trial, trial_residual, trial_cost, damping / 3
                if converged:
                    break
            else:
                damping *= 4
                if damping > 1e10:
                    break
        if best is None or cost < best[0]:
            best = (cost, theta)
    theta = [float(value) for value in best[1]]
    residual, offset = misfit(numpy.array(theta))
    value = math.exp(offset + power * math.log(V_FIT) + sign * log_drive(V_FIT, T_FIT, *theta))
    return value, theta[0], theta[1], theta[2], float(numpy.expm1(numpy.abs(residual)).max())


def fit_plane(points, levels):
    """(level at V_FIT and T_FIT, slope in supply, slope in temperature) of a least-squares plane."""
    if len(points) != len(levels) or len(points) < 3:
        raise BenchError("a plane fit needs at least three (supply, temperature) points, each with its level")
    if len({vdd for vdd, _ in points}) < 2 or len({temp for _, temp in points}) < 2:
        raise BenchError(f"a plane fit needs two supplies and two temperatures at least: {points}")
    matrix = numpy.array([(1.0, vdd - V_FIT, temp - T_FIT) for vdd, temp in points])
    solution = numpy.linalg.lstsq(matrix, numpy.array(levels), rcond=None)[0]
    return tuple(float(value) for value in solution)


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
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDDH", "SIGNOFF_CORNER",
             "SIGNOFF_PROCESS"]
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


def preamble(title, setting, temp=None):
    """Deck head. A block run sets its own temperature after the header's, which is the run's."""
    lines = [title, f".include {setting['SIGNOFF_HEADER']}", f".include {setting['SIGNOFF_NETLIST']}", f".include {STDCELL}"]
    if temp is not None:
        lines += [f".temp {temp:g}"]
    return lines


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
    levels = " ".join(f"supply{index}={supply:g}" for index, supply in zip(COPIES, FIT_SUPPLIES))
    return [f".param {levels}"] + [f"vsupply{index} s{index} 0 {{supply{index}}}" for index in COPIES]


def stack_deck(setting, temp):
    """Read-stack current of row 0 at each fit supply, bitlines held at the supply."""
    lines = preamble("* Model bench: read-stack current", setting, temp) + supplies_lines()
    for index in COPIES:
        supply = f"s{index}"
        lines += [f"vbitline{index} {supply} rbl{index} 0"]
        lines += column_instance(f"stack{index}", supply, supply, supply, "0", f"rbl{index}", supply, supply, "0", supply, {0: supply}, {})
        lines += cell_states(f"stack{index}", [0] + [1] * (ROWS - 1), f"supply{index}")
    lines += [".tran 1n 300n uic"]
    for index in COPIES:
        lines += [f".meas tran current{index} avg i(vbitline{index}) from=250n to=300n",
                  f".meas tran supply{index}_v param='supply{index}'"]
    lines += [".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(setting):
    """Bitline with its column-mux input at V_FIT and T_FIT, precharged and then discharged by a constant current."""
    lines = preamble("* Model bench: bitline capacitance", setting, T_FIT)
    lines += [f".param supply={V_FIT:g}", "vvdd vdd 0 {supply}",
              "vpre pre_src 0 pwl(0 0 100n 0 102n {supply})",
              "xpre pre_b pre_src vdd 0 sg13g2_buf_4",
              f"isink rbl 0 pwl(0 0 150n 0 151n {TEST_CURRENT})"]
    lines += column_instance("load", "vdd", "vdd", "vdd", "0", "rbl", "rblb", "pre_b", "0", "0", {}, {})
    lines += ["xmux rbl rblb vdd vdd vdd vdd vdd vdd 0 vdd vdd vdd out outb vdd 0 column_mux"]
    lines += cell_states("load", [index % 2 for index in range(ROWS)], "supply")
    lines += [".tran 1n 300n uic",
              ".meas tran start when v(rbl)='0.9*supply' fall=1 td=150n",
              ".meas tran stop when v(rbl)='0.5*supply' fall=1 td=150n",
              ".meas tran span_v param='0.4*supply'",
              ".end"]
    return "\n".join(lines) + "\n"


def trip_deck(setting, temp):
    """Write trip point of row 0 at each fit supply: WBL drops to TRIP_RAMP_START of the supply within a
    microsecond, then ramps down at 10 mV/us to ground while the cell holds Q high."""
    lines = preamble("* Model bench: write trip point", setting, temp) + supplies_lines()
    for index in COPIES:
        supply, start = f"supply{index}", f"{TRIP_RAMP_START}*supply{index}"
        lines += [f"vwbl{index} wbl{index} 0 pwl(0 {{{supply}}} 1u {{{supply}}} 2u {{{start}}} '2u+{start}*100u' 0)"]
        lines += column_instance(f"trip{index}", f"s{index}", f"wbl{index}", f"s{index}", f"s{index}", f"s{index}", f"s{index}",
                                 f"s{index}", "0", "0", {}, {0: f"s{index}"})
        lines += cell_states(f"trip{index}", [1] + [0] * (ROWS - 1), supply)
    lines += [f".tran 50n {round(2 + TRIP_RAMP_START * max(FIT_SUPPLIES) * 100) + 2}u uic"]
    for index in COPIES:
        lines += [f".meas tran trip{index} find v(wbl{index}) when v(xtrip{index}.q0)=v(xtrip{index}.qb0)",
                  f".meas tran supply{index}_v param='supply{index}'"]
    lines += [".end"]
    return "\n".join(lines) + "\n"


# Whole-macro read: CLK rises SETTLE after the start and falls half a cycle later, and the run ends
# WINDOW after the falling edge.
SETTLE = 250e-9
WINDOW = 300e-9
READ_ADDRESS = 0
READ_DATA = 0b1010


def read_contents():
    """Checkerboard cells with READ_DATA at READ_ADDRESS."""
    contents = {address: stimulus.checkerboard(address // stimulus.WORDS, address % stimulus.WORDS)
                for address in range(ROWS * stimulus.WORDS)}
    contents[READ_ADDRESS] = READ_DATA
    return contents


def supply_levels(index):
    return f"{{supply{index}}}"


def pwl(name, node, events, level):
    """A PWL source through (time in ns, high) events with 1 ns edges, starting low."""
    points = ["0 0"]
    state = False
    for moment, high in events:
        if high == state:
            continue
        points += [f"{moment}n {level if state else 0}", f"{moment + 1}n {level if high else 0}"]
        state = high
    return f"{name} {node} 0 pwl({' '.join(points)})"


def control_loads(index):
    """The control bench's lumped loads on one copy's outputs, renamed onto that copy's nets."""
    text = (ROOT / "benches" / "control.sp").read_text()
    section = text[text.index("* Load each output"):text.index(".control")]
    lines = []
    for line in section.splitlines():
        fields = line.split()
        if not fields or fields[0][0].lower() not in "xc":
            continue
        nodes = 4 if fields[0][0].lower() == "x" else 2
        renamed = [f"{fields[0]}_{index}"]
        for node in fields[1:1 + nodes]:
            renamed.append("0" if node == "0" else f"s{index}" if node == "VDD" else f"{node.lower()}_{index}")
        lines.append(" ".join(renamed + fields[1 + nodes:]))
    if not lines:
        raise BenchError("the control bench holds no loads to copy")
    return lines


def control_deck(setting, temp):
    """The control of a read at each fit supply: RWL after the rising edge, SAE after the falling edge, and
    PRE_B after the last DONE, with the control bench's loads and the row's read gates on RWL."""
    lines = preamble("* Model bench: control of a read", setting, temp) + supplies_lines()
    lines += ["vvddh vddh 0 {vddh}",
              pwl("vclk", "clk_src", [(500, True), (1000, False)], "{vddh}"),
              pwl("ven", "en_src", [(50, True)], "{vddh}")]
    for index in COPIES:
        supply, n = f"s{index}", index
        lows = " ".join([f"low_{n}"] * 11)
        lines += [
            f"* copy {n}",
            f"xbclk_{n} clk_{n} clk_src vddh 0 sg13g2_buf_1",
            f"xben_{n} en_{n} en_src vddh 0 sg13g2_buf_1",
            f"xblow_{n} low_{n} 0 vddh 0 sg13g2_buf_1",
            f"xbsel_{n} sel_{n} {supply} {supply} 0 sg13g2_buf_1",
            f"xbidle_{n} idle_{n} 0 {supply} 0 sg13g2_buf_1",
            f"xctl_{n} clk_{n} en_{n} {lows} done0_{n} done1_{n} done2_{n} done3_{n} sel_{n} idle_{n} idle_{n} idle_{n}",
            f"+ al0_{n} al1_{n} al2_{n} al3_{n} al4_{n} al5_{n} dl0_{n} dl1_{n} dl2_{n} dl3_{n} selb0_{n} selb1_{n} selb2_{n} selb3_{n}",
            f"+ rden_{n} wren_{n} sae_{n} saew0_{n} saew1_{n} saew2_{n} saew3_{n} pre_b_{n} {supply} 0 control",
            f"xdone0_{n} done0_{n} sae_{n} {supply} 0 sg13g2_buf_1",
            f"xdone1_{n} done1_{n} sae_{n} {supply} 0 sg13g2_buf_1",
            f"xdone2_{n} done2_{n} sae_{n} {supply} 0 sg13g2_buf_1",
            f"xdone3a_{n} done3a_{n} sae_{n} {supply} 0 sg13g2_buf_1",
            f"xdone3_{n} done3_{n} done3a_{n} {supply} 0 sg13g2_buf_1",
            f"xrwl_{n} rwl_{n} sel_{n} rden_{n} {supply} 0 wordline_driver",
            f"xlrwl_{n} 0 rwl_{n} 0 0 sg13_lv_nmos w=12.8u l=0.18u $ read gates of 16 columns",
            f"clrwl_{n} rwl_{n} 0 33f $ their drawn straps and the row wire",
        ]
        lines += control_loads(n)
        lines += [f".ic v(xctl_{n}.rdh)=0 v(xctl_{n}.rdhb)={{supply{n}}}"]
    # Run 1 us past the falling edge with CLK held low. SAE and completion at 0.45 V and 0 C on slow
    # transistors take about 200 ns.
    lines += [".option trtol=20", ".tran 10n 2000n uic"]
    for n in COPIES:
        half = f"'supply{n}/2'"
        lines += [f".meas tran supply{n}_v param='supply{n}'",
                  f".meas tran wordline{n} trig v(clk_{n}) val='vddh/2' rise=1 td=400n targ v(rwl_{n}) val={half} rise=1 td=400n",
                  f".meas tran sae{n} trig v(clk_{n}) val='vddh/2' fall=1 td=900n targ v(sae_{n}) val={half} rise=1 td=900n",
                  f".meas tran saew{n} trig v(clk_{n}) val='vddh/2' fall=1 td=900n targ v(saew0_{n}) val={half} rise=1 td=900n",
                  f".meas tran release{n} trig v(done3_{n}) val={half} rise=1 td=900n targ v(pre_b_{n}) val={half} fall=1 td=900n"]
    lines += [".end"]
    return "\n".join(lines) + "\n"


PRECHARGE_OFF = 100
SENSE_START = 400
SENSE_HOLD = 600
PRECHARGE_AFTER = 650
RECOVERY_WINDOW = 300


def sense_times(develop):
    """(SAEW rise, PRE_B fall) in ns for each copy's develop time in ns."""
    return [(round(SENSE_START + time, 1), round(SENSE_START + time + PRECHARGE_AFTER, 1)) for time in develop]


def column_deck(setting, temp, develop, name):
    """A column at each fit supply reading row 0 against 15 opposite cells into its column mux. PRE_B rises
    first, RWL and the VGND enable rise next and fall as SAEW rises after the develop time of each copy, and
    PRE_B falls after SAEW, so that the run shows the sense amplifier completing the swing from a part swing
    and the bitline's recovery."""
    lines = preamble("* Model bench: column sensing and recovery", setting, temp) + supplies_lines()
    saved = []
    stop = 0
    for n, (fire, release) in zip(COPIES, sense_times(develop)):
        supply, level = f"s{n}", f"{{supply{n}}}"
        stop = max(stop, release + RECOVERY_WINDOW)
        lines += [
            f"* copy {n}",
            pwl(f"vpre_{n}", f"pre_src_{n}", [(PRECHARGE_OFF, True), (release, False)], level),
            pwl(f"vrwl_{n}", f"rwl_src_{n}", [(SENSE_START, True), (fire, False)], level),
            pwl(f"vsae_{n}", f"sae_src_{n}", [(fire, True), (fire + SENSE_HOLD, False)], level),
            f"xdpre_{n} pre_b_{n} pre_src_{n} {supply} {supply} 0 wordline_driver",
            f"xdrwl_{n} rwl_{n} rwl_src_{n} {supply} {supply} 0 wordline_driver",
            f"xdven_{n} ven_{n} rwl_src_{n} {supply} {supply} 0 wordline_driver",
            f"xdsae_{n} saew_{n} sae_src_{n} {supply} {supply} 0 wordline_driver",
            f"xdsel_{n} sel_{n} 0 {supply} 0 sg13g2_buf_1",
            f"xdidle_{n} idle_{n} {supply} {supply} 0 sg13g2_buf_1",
        ]
        lines += column_instance(f"col_{n}", supply, supply, supply, "0", f"rbl_{n}", f"rblb_{n}", f"pre_b_{n}", f"saew_{n}",
                                 f"ven_{n}", {0: f"rwl_{n}"}, {})
        lines += [f"xmux_{n} rbl_{n} rblb_{n} {supply} {supply} {supply} {supply} {supply} {supply} sel_{n} idle_{n} idle_{n} idle_{n}",
                  f"+ mx_{n} mxb_{n} {supply} 0 column_mux"]
        lines += cell_states(f"col_{n}", [1] + [0] * (ROWS - 1), f"supply{n}")
        saved += [f"rbl_{n}", f"rblb_{n}", f"saew_{n}", f"pre_b_{n}"]
    vectors = " ".join(f"v({node})" for node in saved)
    lines += [f".meas tran supply{n}_v param='supply{n}'" for n in COPIES]
    lines += [".option trtol=20", f".tran 10n {stop}n uic", f".save {vectors}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}_waves.txt {vectors}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def develop_error(waves, index, vdd, fire, release):
    """Time from SAEW at half VDD to the pair's difference at DEVELOP_SWING of VDD, in seconds, of one copy.

    The difference, not one rail, since at the fast corners both rails first fall together as RWL rises."""
    times = waves["time"]
    rises = rising_edges(times, readout.trace(waves, f"saew_{index}"), vdd / 2, fire - 5e-9, release)
    rails = [readout.trace(waves, f"{side}_{index}") for side in ("rbl", "rblb")]
    difference = [abs(first - second) for first, second in zip(*rails)]
    opens = rising_edges(times, difference, DEVELOP_SWING * vdd, SENSE_START * 1e-9, release)
    if not rises or not opens:
        raise ReadoutError(f"copy {index} shows no SAEW edge or no swing")
    return opens[0] - rises[0]


def column_timing(waves, index, vdd, fire, release):
    """Sense delay (SAEW to the falling rail at half VDD), the swing at SAEW and the recovery (PRE_B to the
    fallen rail back at 90% of VDD) of one copy; fire and release bound the windows in seconds."""
    times = waves["time"]
    sense = readout.trace(waves, f"saew_{index}")
    rails = [readout.trace(waves, f"{side}_{index}") for side in ("rbl", "rblb")]
    rises = rising_edges(times, sense, vdd / 2, fire - 5e-9, release)
    if not rises:
        raise ReadoutError(f"SAEW of copy {index} never rises")
    start = rises[0]
    low = [readout.value_at(times, rail, release) for rail in rails]
    falling = rails[0] if low[0] < low[1] else rails[1]
    other = rails[1] if low[0] < low[1] else rails[0]
    swing = readout.value_at(times, other, start) - readout.value_at(times, falling, start)
    if not 0 < swing < vdd / 2:
        raise ReadoutError(f"copy {index} has a swing of {swing:.4g} V at SAEW, not between 0 and half VDD")
    resolved = falling_edges(times, falling, vdd / 2, start, release)
    if not resolved:
        raise ReadoutError(f"the falling rail of copy {index} never passes half VDD after SAEW")
    drops = falling_edges(times, readout.trace(waves, f"pre_b_{index}"), vdd / 2, release - 5e-9, times[-1])
    if not drops:
        raise ReadoutError(f"PRE_B of copy {index} never falls")
    back = rising_edges(times, falling, 0.9 * vdd, drops[0], times[-1])
    if not back:
        raise ReadoutError(f"the bitline of copy {index} is not back at 90% of VDD by the end of the run")
    return {"sense": resolved[0] - start, "swing": swing, "recovery": back[0] - drops[0]}


OUTPUT_PERIOD = 1000
OUTPUT_SETTLE = 500
# (cycle, rail that falls, SAE first): reads of 1 and 0 with SAE waiting for the rail, then with the rail waiting
OUTPUT_READS = [(1, "inb", True), (2, "in", True), (3, "inb", False), (4, "in", False)]


def output_deck(setting, temp):
    """Column mux, output latch and level shifter with 10 fF at each fit supply, the selected rails driven as
    in the output bench, in reads of both values where SAE comes first and where the rail comes first."""
    lines = preamble("* Model bench: output path", setting, temp) + supplies_lines() + ["vvddh vddh 0 {vddh}"]
    lines += [pwl("voe", "oe_src", [(20, True)], "{vddh}")]
    sense, rails = [], {"in": [], "inb": []}
    for cycle, rail, sae_first in OUTPUT_READS:
        begin = OUTPUT_SETTLE + (cycle - 1) * OUTPUT_PERIOD
        sense += [(begin + (100 if sae_first else 400), True), (begin + 700, False)]
        rails[rail] += [(begin + (200 if sae_first else 100), True), (begin + 750, False)]
    stop = OUTPUT_SETTLE + len(OUTPUT_READS) * OUTPUT_PERIOD
    for n in COPIES:
        supply, level = f"s{n}", f"{{supply{n}}}"
        # The PWL gives the rail's fall as a rising source, since a falling rail is the only edge that carries data.
        lines += [f"* copy {n}",
                  pwl(f"vsae_{n}", f"sae_src_{n}", sense, level),
                  pwl(f"vin_{n}", f"in_fall_{n}", rails["in"], level),
                  pwl(f"vinb_{n}", f"inb_fall_{n}", rails["inb"], level),
                  f"xdin_{n} in_{n} in_fall_{n} {supply} 0 sg13g2_inv_4",
                  f"xdinb_{n} inb_{n} inb_fall_{n} {supply} 0 sg13g2_inv_4",
                  f"cin_{n} in_{n} 0 25f", f"cinb_{n} inb_{n} 0 25f",
                  f"xdsae_{n} sae_{n} sae_src_{n} {supply} 0 sg13g2_buf_1",
                  f"xdhigh_{n} high_{n} {supply} {supply} 0 sg13g2_buf_1",
                  f"xdsel_{n} sel_{n} 0 {supply} 0 sg13g2_buf_1",
                  f"xdoe_{n} oe_{n} oe_src vddh 0 sg13g2_buf_1",
                  f"xmux_{n} in_{n} inb_{n} high_{n} high_{n} high_{n} high_{n} high_{n} high_{n} sel_{n} high_{n} high_{n} high_{n}",
                  f"+ mx_{n} mxb_{n} {supply} 0 column_mux",
                  f"xol_{n} mx_{n} mxb_{n} sae_{n} ql_{n} done_{n} {supply} 0 output_latch",
                  f"xls_{n} ql_{n} oe_{n} q_{n} {supply} vddh 0 level_shifter",
                  f"cq_{n} q_{n} 0 10f",
                  f"xdonep_{n} done_load_{n} done_{n} {supply} {supply} sg13_lv_pmos w=0.3u l=0.35u",
                  f"xdonen_{n} done_load_{n} done_{n} 0 0 sg13_lv_nmos w=0.15u l=0.18u",
                  f".ic v(xol_{n}.qb)={level} v(ql_{n})=0"]
    lines += [".option trtol=20", f".tran 10n {stop}n"]
    for n in COPIES:
        half, quarter = f"'supply{n}/2'", "'vddh/2'"
        lines += [f".meas tran supply{n}_v param='supply{n}'"]
        for cycle, rail, sae_first in OUTPUT_READS:
            td = f"td={OUTPUT_SETTLE + (cycle - 1) * OUTPUT_PERIOD}n"
            out = "mxb" if rail == "inb" else "mx"
            edge = "rise" if rail == "inb" else "fall"
            if sae_first:
                lines += [f".meas tran mux{cycle}_{n} trig v({rail}_{n}) val={half} fall=1 {td} targ v({out}_{n}) val={half} fall=1 {td}",
                          f".meas tran latch{cycle}_{n} trig v({out}_{n}) val={half} fall=1 {td} targ v(ql_{n}) val={half} {edge}=1 {td}"]
            else:
                lines += [f".meas tran open{cycle}_{n} trig v(sae_{n}) val={half} rise=1 {td} targ v(ql_{n}) val={half} {edge}=1 {td}"]
            lines += [f".meas tran shift{cycle}_{n} trig v(ql_{n}) val={half} {edge}=1 {td} targ v(q_{n}) val={quarter} {edge}=1 {td}",
                      f".meas tran done{cycle}_{n} trig v(ql_{n}) val={half} {edge}=1 {td} targ v(done_{n}) val={half} rise=1 {td}"]
    lines += [".end"]
    return "\n".join(lines) + "\n"


def macro_deck(setting):
    """The whole macro with the drawn column and 10 fF on each Q, in one read of 1010 over output latches that
    hold 0101, so that two Q bits rise and two fall.

    The run starts from the state that an idle cycle leaves: cells, bitlines at VDD, and the read-flag, select
    and completion latches idle. Its pins hold the read from the start, SETTLE before the rising edge."""
    lines = preamble("* Model bench: whole-macro read", setting)
    lines += [".include levels.sp", f".include {ROOT / 'cells' / 'wire_loads.sp'}", ".param tclk=1u",
              f".param settle={SETTLE:g} stop='settle+0.5*tclk+{WINDOW:g}'", "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}",
              "xdut clk en we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 oe q0 q1 q2 q3 vdd vddh 0 kunzite_sram",
              "cq0 q0 0 10f", "cq1 q1 0 10f", "cq2 q2 0 10f", "cq3 q3 0 10f"]

    # pins through sg13g2 buffers on a VDDH supply of their own
    high = {"EN", "OE"} | {f"A{bit}" for bit in range(6) if (READ_ADDRESS >> bit) & 1}
    lines += ["vvdrive vdrive 0 {vddh}",
              f"vsrc_clk src_clk 0 pwl(0 0 {{settle}} 0 {{settle+{stimulus.EDGE}}} {{vddh}} {{settle+0.5*tclk}} {{vddh}} "
              f"{{settle+0.5*tclk+{stimulus.EDGE}}} 0)"]
    for pin in stimulus.INPUTS:
        if pin != "CLK":
            lines.append(f"vsrc_{pin.lower()} src_{pin.lower()} 0 {{{'vddh' if pin in high else 0}}}")
    lines += [f"xdrv_{pin.lower()} {pin.lower()} src_{pin.lower()} vdrive 0 sg13g2_buf_1" for pin in stimulus.INPUTS]

    # idle state
    contents = read_contents()
    lines += stimulus.initial_states(contents) + stimulus.idle_hold_latch(("xdut",))
    lines += [".ic v(xdut.xctl.comp)=0 v(xdut.xctl.compb)={vdd}"]
    lines += [f".ic v(xdut.xctl.hs{line})=0 v(xdut.xctl.hsb{line})={{vdd}}" for line in range(stimulus.WORDS)]
    lines += [f".ic v(xdut.rbl{column})={{vdd}} v(xdut.rblb{column})={{vdd}}" for column in range(ROWS)]
    for bit in range(stimulus.BITS):
        old = 1 - ((READ_DATA >> bit) & 1)
        lines += [f".ic v(xdut.ql{bit})={{{old}*vdd}} v(xdut.xol{bit}.qb)={{{1 - old}*vdd}}"]

    row = READ_ADDRESS // stimulus.WORDS
    columns = [stimulus.column(bit, READ_ADDRESS % stimulus.WORDS) for bit in range(stimulus.BITS)]
    saved = ["q0", "q1", "q2", "q3", "clk", "xdut.sae", f"xdut.rwl{row}"]
    saved += [f"xdut.{side}{column}" for column in columns for side in ("rbl", "rblb")]
    vectors = " ".join(f"v({node})" for node in saved)
    # Take trtol 20 with a 5 ns maximum step. With a 10 ns step the read stopped with 'Timestep too small'
    # 55 ns after the rising edge at ss, 0.55 V, 0 C (xctl.clkb), and with the default trtol and a 10 ns
    # step an earlier whole-macro read stopped at ss_cold.
    lines += [".meas tran tclk_s param='tclk'", ".meas tran vdd_v param='vdd'", ".meas tran vddh_v param='vddh'",
              ".option trtol=20", ".tran 5n {stop} uic", f".save {vectors}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata macro_waves.txt {vectors}", "rusage all", "quit",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", [(0, row, READ_DATA)], columns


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


def block_runs(folder, setting, temp, capacitance):
    """Read-stack current, write trip point and the delay of every step at FIT_SUPPLIES and one temperature."""
    tag = f"{temp:g}c"
    print(f"model: block runs at {temp:g} C", flush=True)
    stack = run_ngspice(folder, f"stack_{tag}", stack_deck(setting, temp))
    supplies = supplies_of(stack, "stack")
    currents = [need(stack, f"current{index}", "stack") for index in COPIES]
    print(f"model: read stack {', '.join(f'{1e9 * current:.4g} nA' for current in currents)} at "
          f"{', '.join(f'{supply:.3g} V' for supply in supplies)}", flush=True)

    trip = run_ngspice(folder, f"trip_{tag}", trip_deck(setting, temp))
    trips = [need(trip, f"trip{index}", "trip") for index in COPIES]
    if any(level >= TRIP_RAMP_START * supply for level, supply in zip(trips, supplies)):
        raise BenchError(f"a cell flipped at {trips} V, before WBL ramped slowly from {TRIP_RAMP_START:.0%} of {supplies} V")
    print(f"model: write trip {', '.join(f'{1e3 * level:.4g} mV' for level in trips)}", flush=True)

    control = run_ngspice(folder, f"control_{tag}", control_deck(setting, temp))
    wordline = [need(control, f"wordline{n}", "control") for n in COPIES]
    sae_only = [need(control, f"sae{n}", "control") for n in COPIES]
    saew = [need(control, f"saew{n}", "control") for n in COPIES]
    release = [need(control, f"release{n}", "control") for n in COPIES]
    # The latches open on SAE and the sense amplifiers on SAEW, so the step ends at the later of the two.
    sae = [max(pair) for pair in zip(sae_only, saew)]
    print(f"model: control, RWL {nanoseconds(wordline)}, SAE {nanoseconds(sae_only)}, SAEW {nanoseconds(saew)}, "
          f"DONE to PRE_B {nanoseconds(release)}", flush=True)

    # Allow half the control's word-line delay for the column's own line drivers to rise.
    develop = [1e9 * (line / 2 + DEVELOP_SWING * supply * capacitance / current)
               for line, supply, current in zip(wordline, supplies, currents)]
    name = f"column_{tag}"
    run_ngspice(folder, name, column_deck(setting, temp, develop, name))
    column_waves = readout.read_waves(folder / f"{name}_waves.txt")
    try:
        column = [column_timing(column_waves, n, supply, 1e-9 * fire, 1e-9 * drop)
                  for n, supply, (fire, drop) in zip(COPIES, supplies, sense_times(develop))]
        wide = [part["swing"] > (1 + SWING_TOLERANCE) * DEVELOP_SWING * supply for part, supply in zip(column, supplies)]
        problem = "swing at SAEW of " + ", ".join(f"{1e3 * part['swing']:.4g} mV" for part, moved in zip(column, wide) if moved)
    except ReadoutError as error:
        wide, problem = [True] * len(COPIES), str(error)
    if any(wide):
        # Where the line drivers are as fast as the develop itself (the fast corners), the first guess
        # overshoots the swing, so move SAEW to where the first run's pair passed it and run once more.
        print(f"model: {problem}; moving SAEW to the pair's {DEVELOP_SWING:.0%} swing", flush=True)
        develop = [max(time + 1e9 * develop_error(column_waves, n, supply, 1e-9 * fire, 1e-9 * drop), 2.0) if moved else time
                   for n, supply, time, (fire, drop), moved in zip(COPIES, supplies, develop, sense_times(develop), wide)]
        run_ngspice(folder, name, column_deck(setting, temp, develop, name))
        column_waves = readout.read_waves(folder / f"{name}_waves.txt")
        column = [column_timing(column_waves, n, supply, 1e-9 * fire, 1e-9 * drop)
                  for n, supply, (fire, drop) in zip(COPIES, supplies, sense_times(develop))]
    swings = ", ".join(f"{1e3 * part['swing']:.4g} mV" for part in column)
    print(f"model: column, swing at SAEW {swings}, "
          f"sense {nanoseconds([part['sense'] for part in column])}, recovery {nanoseconds([part['recovery'] for part in column])}",
          flush=True)

    output = run_ngspice(folder, f"output_{tag}", output_deck(setting, temp))
    steps = {name: [] for name in ("mux", "latch", "open", "shift", "done")}
    for n in COPIES:
        for name in steps:
            found = [need(output, f"{name}{cycle}_{n}", "output") for cycle, _, sae_first in OUTPUT_READS
                     if name in ("shift", "done") or (name in ("mux", "latch")) == sae_first]
            steps[name].append(max(found))
    print("model: output, " + ", ".join(f"{name} {nanoseconds(values)}" for name, values in steps.items()), flush=True)

    for deck, measures in (("trip", trip), ("control", control), ("output", output)):
        values = supplies_of(measures, deck)
        if any(abs(value - supply) > 1e-9 for value, supply in zip(values, supplies)):
            raise BenchError(f"the {deck} deck ran at {values} V, not at the stack deck's {supplies} V")

    precharge = [done + control_part + part["recovery"] for done, control_part, part in zip(steps["done"], release, column)]
    return {"supplies": supplies, "READ": currents, "TRIP": trips, "WORDLINE": wordline, "SAE": sae,
            "SENSE": [part["sense"] for part in column], "MUX": steps["mux"], "LATCH": steps["latch"], "OPEN": steps["open"],
            "SHIFT": steps["shift"], "PRECHARGE": precharge}


def fit(folder, setting):
    """Parameters of the model, and the largest misfit of each law, from block runs at every supply of
    FIT_SUPPLIES and every temperature of FIT_TEMPS."""
    load = run_ngspice(folder, "capacitance", capacitance_deck(setting))
    capacitance = bitline_capacitance(TEST_CURRENT, need(load, "start", "capacitance"), need(load, "stop", "capacitance"),
                                      need(load, "span_v", "capacitance"))
    print(f"model: bitline {1e15 * capacitance:.4g} fF", flush=True)

    points, runs = [], {}
    for temp in FIT_TEMPS:
        blocks = block_runs(folder, setting, temp, capacitance)
        points += [(supply, temp) for supply in blocks.pop("supplies")]
        for name, values in blocks.items():
            runs.setdefault(name, []).extend(values)

    misfits = {}
    current, vt, slope, tempco, misfits["READ"] = fit_law(points, runs["READ"], "current")
    parameters = {"I_READ": current, "VT_READ": vt, "N_READ": slope, "TEMPCO_READ": tempco}
    for name in STEPS:
        delay, vt, slope, tempco, misfits[name] = fit_law(points, runs[name], "delay")
        parameters.update({f"T_{name}": delay, f"VT_{name}": vt, f"N_{name}": slope, f"TEMPCO_{name}": tempco})
    v_trip, trip_slope, trip_tempco = fit_plane(points, runs["TRIP"])
    misfits["TRIP"] = max(abs(level - (v_trip + trip_slope * (vdd - V_FIT) + trip_tempco * (temp - T_FIT)))
                          for (vdd, temp), level in zip(points, runs["TRIP"]))
    parameters.update({"C_BITLINE": capacitance, "SENSE_OFFSET": SENSE_OFFSET, "V_TRIP": v_trip, "TRIP_SLOPE": trip_slope,
                       "TRIP_TEMPCO": trip_tempco, "WBL_LOW": 0.0, "V_FIT": V_FIT, "T_FIT": T_FIT})
    print("model: largest misfit of each law, " + ", ".join(
        f"{name.lower()} {1e3 * value:.3g} mV" if name == "TRIP" else f"{name.lower()} {100 * value:.3g}%"
        for name, value in misfits.items()), flush=True)
    return parameters, misfits


def supplies_of(measures, deck):
    return [need(measures, f"supply{n}_v", deck) for n in COPIES]


def nanoseconds(values):
    return "/".join(f"{1e9 * value:.4g}" for value in values) + " ns"


def read_figures(folder, name, reads, columns):
    measures = readout.read_measures(folder / f"{name}.log")
    tclk, vdd, vddh = (need(measures, figure, name) for figure in ("tclk_s", "vdd_v", "vddh_v"))
    waves = readout.read_waves(folder / f"{name}_waves.txt")
    return read_timing(waves, reads, tclk, vdd, vddh, list(range(stimulus.BITS)), columns)


def main():
    try:
        setting = environment()
        folder = Path(setting["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        print(f"model: corner {setting['SIGNOFF_CORNER']}, VDD {setting['SIGNOFF_VDD']} V, {setting['SIGNOFF_TEMP']} C", flush=True)

        parameters, misfits = fit(folder, setting)
        corner = {"corner": setting["SIGNOFF_CORNER"], "process": setting["SIGNOFF_PROCESS"], "vdd": setting["SIGNOFF_VDD"],
                  "temp": setting["SIGNOFF_TEMP"], "vddh": setting["SIGNOFF_VDDH"]}
        (folder / "fitted.json").write_text(json.dumps({"setting": corner, "parameters": parameters, "misfits": misfits}, indent=1) + "\n")
        model = run_model(folder, parameters, setting["SIGNOFF_VDD"], setting["SIGNOFF_TEMP"])
        check_model_timing(model)

        (folder / "levels.sp").write_text(top_levels())
        text, reads, columns = macro_deck(setting)
        run_ngspice(folder, "macro", text)
        macro = read_figures(folder, "macro", reads, columns)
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
        "model_errors": model["errors"],
        "step_misfit_pct": 100 * max(misfits[name] for name in STEPS),
        "trip_misfit_mv": 1e3 * misfits["TRIP"],
    }
    for name in STEPS:
        figures[f"step_{name.lower()}_ns"] = 1e9 * step_delay(parameters[f"T_{name}"], parameters[f"VT_{name}"], parameters[f"N_{name}"],
                                                                parameters[f"TEMPCO_{name}"], vdd, setting["SIGNOFF_TEMP"])
    print("model: fitted " + ", ".join(f"{name} {value:.6g}" for name, value in parameters.items()))
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"model: CPU {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
