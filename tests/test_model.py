"""Tests of the model bench's fits and measurements, and of the model in Icarus."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from readout import ReadoutError  # noqa: E402

TCLK = 1e-6
VDD, VDDH = 0.5, 1.2


# laws and fits

POINTS = [(vdd, temp) for temp in (0.0, 70.0) for vdd in (0.45, 0.50, 0.55)]


def law_delays(delay, vt, slope, tempco, points=POINTS):
    return [model.step_delay(delay, vt, slope, tempco, vdd, temp) for vdd, temp in points]


def test_step_delay_is_its_own_delay_at_the_reference_point():
    assert model.step_delay(20e-9, 0.4, 1.5, -1e-3, model.V_FIT, model.T_FIT) == pytest.approx(20e-9, rel=1e-12)


def test_step_delay_halves_with_twice_the_current_in_subthreshold():
    # Far below VT the drive is exp((V - VT) / (n UT)), so n UT ln 2 more supply doubles it.
    step = 1.5 * model.thermal_voltage(model.T_FIT) * math.log(2)
    ratio = model.step_delay(1.0, 1.6, 1.5, 0.0, model.V_FIT + step, model.T_FIT)
    assert ratio == pytest.approx((model.V_FIT + step) / model.V_FIT / 2, rel=1e-5)


def test_step_delay_follows_the_square_law_in_strong_inversion():
    # Far above VT the drive is ((V - VT) / (2 n UT))^2, so the delay goes as V / (V - VT)^2.
    ratio = model.step_delay(1.0, -1.0, 0.7, 0.0, 0.40, model.T_FIT)
    assert ratio == pytest.approx((0.40 / 0.50) * (1.50 / 1.40) ** 2, rel=1e-3)


def test_step_delay_falls_with_heat_below_threshold_and_rises_above_it():
    below = [model.step_delay(1.0, 0.55, 1.4, -1e-3, 0.45, temp) for temp in (0.0, 70.0)]
    above = [model.step_delay(1.0, 0.0, 1.4, -1e-3, 0.55, temp) for temp in (0.0, 70.0)]
    assert below[1] < 0.5 * below[0]
    assert above[1] > above[0]


@pytest.mark.parametrize("truth", [(20e-9, 0.35, 1.4, -1.2e-3), (100e-9, 0.50, 1.6, -0.8e-3), (5e-9, 0.10, 1.3, -2e-3)])
def test_delay_fit_recovers_the_law(truth):
    delay, vt, slope, tempco, misfit = model.fit_law(POINTS, law_delays(*truth), "delay")
    assert delay == pytest.approx(truth[0], rel=1e-6)
    assert (vt, slope, tempco) == pytest.approx(truth[1:], rel=1e-4, abs=1e-7)
    assert misfit < 1e-6


def test_delay_fit_takes_the_points_in_any_order():
    points = list(reversed(POINTS))
    fitted = model.fit_law(points, law_delays(20e-9, 0.35, 1.4, -1.2e-3, points), "delay")
    assert fitted[:4] == pytest.approx((20e-9, 0.35, 1.4, -1.2e-3), rel=1e-4)


def test_delay_fit_reports_a_point_off_the_law():
    delays = law_delays(20e-9, 0.35, 1.4, -1.2e-3)
    delays[2] *= 1.3
    assert 0.05 < model.fit_law(POINTS, delays, "delay")[4] < 0.3


def test_current_fit_recovers_the_law():
    currents = [model.read_current(1e-6, 0.30, 1.5, -1e-3, vdd, temp) for vdd, temp in POINTS]
    current, vt, slope, tempco, _ = model.fit_law(POINTS, currents, "current")
    assert current == pytest.approx(1e-6, rel=1e-6)
    assert (vt, slope, tempco) == pytest.approx((0.30, 1.5, -1e-3), rel=1e-4)


def test_current_fit_sees_a_doubled_current():
    currents = [2 * model.read_current(1e-6, 0.30, 1.5, -1e-3, vdd, temp) for vdd, temp in POINTS]
    assert model.fit_law(POINTS, currents, "current")[0] == pytest.approx(2e-6, rel=1e-6)


@pytest.mark.parametrize("values", [[1e-8, 0.0, 3e-8, 1e-8, 1e-8, 1e-8], [1e-8, -2e-8, 3e-8, 1e-8, 1e-8, 1e-8],
                                    [1e-8, math.nan, 3e-8, 1e-8, 1e-8, 1e-8], [1e-8, 2e-8, 3e-8]])
def test_law_fit_refuses_bad_values(values):
    with pytest.raises(model.BenchError):
        model.fit_law(POINTS, values, "delay")


def test_law_fit_needs_two_temperatures():
    points = [(0.40, 0.0), (0.45, 0.0), (0.50, 0.0), (0.55, 0.0)]
    with pytest.raises(model.BenchError):
        model.fit_law(points, law_delays(20e-9, 0.35, 1.4, -1.2e-3, points), "delay")


def test_plane_fit_gives_the_level_and_both_slopes():
    levels = [0.19 + 0.4 * (vdd - model.V_FIT) + 6e-4 * (temp - model.T_FIT) for vdd, temp in POINTS]
    assert model.fit_plane(POINTS, levels) == pytest.approx((0.19, 0.4, 6e-4), rel=1e-9)
    assert model.fit_plane(list(reversed(POINTS)), list(reversed(levels))) == pytest.approx((0.19, 0.4, 6e-4), rel=1e-9)


def test_plane_fit_refuses_one_temperature_and_a_missing_level():
    with pytest.raises(model.BenchError):
        model.fit_plane([(0.45, 0.0), (0.50, 0.0), (0.55, 0.0)], [0.15, 0.16, 0.17])
    with pytest.raises(model.BenchError):
        model.fit_plane(POINTS, [0.15, 0.16, 0.17])


def test_bitline_capacitance():
    assert model.bitline_capacitance(500e-9, 150e-9, 164e-9, 0.2) == pytest.approx(35e-15)
    with pytest.raises(model.BenchError):
        model.bitline_capacitance(500e-9, 164e-9, 150e-9, 0.2)
    with pytest.raises(model.BenchError):
        model.bitline_capacitance(-500e-9, 150e-9, 164e-9, 0.2)


def test_control_loads_move_onto_the_copy():
    lines = model.control_loads(2)
    assert "xlsae2_2 0 sae_2 0 0 sg13_lv_nmos w=2.4u l=0.18u" in lines
    assert "xlsae3_2 s2 sae_2 s2 s2 sg13_lv_pmos w=2.4u l=0.35u" in lines
    assert "clsae_2 sae_2 0 4f" in lines
    assert not any(" VDD" in line or "SAE " in line for line in lines)


def test_pwl_gives_one_edge_for_each_change():
    line = model.pwl("vx", "x", [(100, True), (200, True), (300, False)], "{supply1}")
    assert line == "vx x 0 pwl(0 0 100n 0 101n {supply1} 300n {supply1} 301n 0)"


def column_waves(falling, swing=0.08, sense=30e-9, recovery=40e-9):
    """A copy's rails, SAEW and PRE_B: SAEW rises at 500 ns, PRE_B falls at 1000 ns."""
    times = [index * 1e-9 for index in range(0, 1501)]
    low = [(0.0, VDD), (400e-9, VDD), (500e-9, VDD - swing), (500e-9 + sense * 2 * (0.5 - swing / VDD) / (1 - 2 * swing / VDD), VDD / 2)]
    low += [(500e-9 + 2 * sense, 0.0), (1000e-9, 0.0), (1000e-9 + recovery / 0.9, VDD)]
    high = [(0.0, VDD)]
    waves = {"time": times, "saew_1": ramp(times, [(0.0, 0.0), (499e-9, 0.0), (501e-9, VDD), (900e-9, VDD), (901e-9, 0.0)]),
             "pre_b_1": ramp(times, [(0.0, VDD), (999e-9, VDD), (1001e-9, 0.0)])}
    waves["rbl_1"] = ramp(times, low if falling == "rbl" else high)
    waves["rblb_1"] = ramp(times, low if falling == "rblb" else high)
    return waves


@pytest.mark.parametrize("falling", ["rbl", "rblb"])
def test_column_timing_follows_the_falling_rail(falling):
    found = model.column_timing(column_waves(falling), 1, VDD, 500e-9, 1000e-9)
    assert found["swing"] == pytest.approx(0.08, abs=1e-3)
    assert found["recovery"] == pytest.approx(40e-9, abs=1e-9)
    assert 10e-9 < found["sense"] < 40e-9


@pytest.mark.parametrize("falling", ["rbl", "rblb"])
def test_develop_error_finds_where_the_rail_passed_the_swing(falling):
    # The rail falls 0.3 V from 400 to 500 ns, so the pair is 20% of VDD apart at 433.3 ns, against SAEW at 500 ns.
    waves = column_waves(falling, swing=0.3)
    assert model.develop_error(waves, 1, VDD, 500e-9, 1000e-9) == pytest.approx(-66.7e-9, abs=0.5e-9)


def test_develop_error_takes_the_difference_of_rails_that_fall_together():
    # Both rails drop 0.15 V by 450 ns, and only one falls on, so the pair is 0.1 V apart at 475 ns.
    times = [index * 1e-9 for index in range(0, 1001)]
    waves = {"time": times, "saew_1": ramp(times, [(0.0, 0.0), (499e-9, 0.0), (501e-9, VDD)]),
             "rbl_1": ramp(times, [(0.0, VDD), (400e-9, VDD), (450e-9, VDD - 0.15), (500e-9, VDD - 0.35), (600e-9, 0.0)]),
             "rblb_1": ramp(times, [(0.0, VDD), (400e-9, VDD), (450e-9, VDD - 0.15)])}
    assert model.develop_error(waves, 1, VDD, 500e-9, 1000e-9) == pytest.approx(-25e-9, abs=0.5e-9)


def test_column_timing_refuses_a_full_swing_and_a_missing_trace():
    with pytest.raises(ReadoutError):
        model.column_timing(column_waves("rbl", swing=0.3), 1, VDD, 500e-9, 1000e-9)
    waves = column_waves("rbl")
    del waves["pre_b_1"]
    with pytest.raises(ReadoutError):
        model.column_timing(waves, 1, VDD, 500e-9, 1000e-9)


# read timing

def ramp(times, points):
    """Piecewise-linear wave through (time, level) points, flat outside them."""
    values = []
    for moment in times:
        if moment <= points[0][0]:
            values.append(points[0][1])
            continue
        level = points[-1][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= moment <= t1:
                level = v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
                break
        values.append(level)
    return values


def read_waves(access, wordline=20e-9, swing=0.4, back=60e-9):
    """Reads in cycles 1 and 2 of row 0 (Q to 1) and row 15 (Q to 0), with the given access of each."""
    times = [index * 1e-9 for index in range(0, 3601)]
    clock = [(0.0, 0.0)]
    for cycle in range(3):
        rise, fall = (cycle + 0.5) * TCLK, (cycle + 1) * TCLK
        clock += [(rise, 0.0), (rise + 2e-9, VDDH), (fall, VDDH), (fall + 2e-9, 0.0)]
    edge = 1e-9
    waves = {"time": times, "clk": ramp(times, clock)}
    sense, q0, rwl0, rwl15, rbl0, rblb0 = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, VDD)], [(0.0, VDD)]
    for index, (cycle, line) in enumerate(((1, rwl0), (2, rwl15))):
        rise, fall = (cycle + 0.5) * TCLK, (cycle + 1) * TCLK
        line += [(rise + wordline - edge, 0.0), (rise + wordline + edge, VDD), (fall, VDD), (fall + 2e-9, 0.0)]
        sense += [(fall, 0.0), (fall + 4e-9, VDD), (fall + 100e-9, VDD), (fall + 104e-9, 0.0)]
        falling = rbl0 if index == 0 else rblb0
        falling += [(rise + wordline, VDD), (fall, VDD - swing), (fall + 20e-9, 0.0), (fall + back - 10e-9, 0.0), (fall + back, VDD)]
        level = VDDH if index == 0 else 0.0
        q0 += [(fall + access[index] - edge, VDDH - level), (fall + access[index] + edge, level)]
    for name, points in (("sae", sense), ("q0", q0), ("rwl0", rwl0), ("rwl15", rwl15), ("rbl0", rbl0), ("rblb0", rblb0)):
        waves[name] = ramp(times, points)
    return waves


READS = [(1, 0, 0b1111), (2, 15, 0b0000)]


def timing(waves):
    return model.read_timing(waves, READS, TCLK, VDD, VDDH, bits=[0], columns=[0])


@pytest.mark.parametrize("access", [(40e-9, 70e-9), (70e-9, 40e-9)])
def test_read_timing_takes_the_slowest_read(access):
    # CLK crosses half VDDH 1 ns into its edge, and SAE crosses half VDD 2 ns into its own.
    figures = timing(read_waves(access))
    assert figures["access"] == pytest.approx(69e-9, abs=0.1e-9)
    assert figures["wordline"] == pytest.approx(19e-9, abs=0.1e-9)
    assert figures["swing"] == pytest.approx(0.4 + 0.1 * (VDD - 0.4), abs=1e-3)
    assert figures["work"] == pytest.approx(58e-9, abs=0.1e-9)


def test_read_timing_counts_a_stuck_bit_as_the_whole_low_phase():
    figures = timing(read_waves((40e-9, 900e-9)))
    assert figures["access"] == pytest.approx(0.5 * TCLK, abs=0.1e-9)


def test_read_timing_needs_every_trace():
    waves = read_waves((40e-9, 70e-9))
    del waves["sae"]
    with pytest.raises(ReadoutError):
        timing(waves)


def test_read_timing_needs_a_moving_q():
    waves = read_waves((40e-9, 70e-9))
    waves["q0"] = [0.0] * len(waves["time"])
    with pytest.raises(ReadoutError):
        model.read_timing(waves, [(1, 0, 0b0000), (2, 15, 0b0000)], TCLK, VDD, VDDH, bits=[0], columns=[0])


# bench plumbing

def test_environment_must_be_complete(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDDH", "SIGNOFF_CORNER",
                 "SIGNOFF_PROCESS"):
        monkeypatch.setenv(name, "1")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(model.BenchError):
        model.environment()


def test_top_levels_hold_no_leaf_cells():
    text = model.top_levels()
    assert ".subckt kunzite_sram " in text and ".subckt array " in text
    assert ".include" not in text.lower()
    assert ".subckt column " not in text and ".subckt control " not in text


def test_a_failed_simulation_stops_the_bench(tmp_path):
    with pytest.raises(model.BenchError):
        model.run_ngspice(tmp_path, "broken", "* broken deck\nr1 a 0 1k\nxmissing a 0 nosuchcell\n.tran 1n 10n\n.end\n")


def test_a_missing_measure_stops_the_bench(tmp_path):
    measures = model.run_ngspice(tmp_path, "plain", "* plain deck\nv1 a 0 1\nr1 a 0 1k\n.tran 1n 10n\n.meas tran level find v(a) at=5n\n.end\n")
    assert model.need(measures, "level", "plain") == pytest.approx(1.0)
    with pytest.raises(model.BenchError):
        model.need(measures, "current", "plain")


# model in Icarus

STEP_DELAYS = {"WORDLINE": 20e-9, "SAE": 25e-9, "SENSE": 10e-9, "MUX": 30e-9, "LATCH": 12e-9, "OPEN": 20e-9, "SHIFT": 15e-9,
               "PRECHARGE": 30e-9}
TYPICAL = {"I_READ": 100e-9, "VT_READ": 0.45, "N_READ": 1.4, "TEMPCO_READ": -0.8e-3}
for step, step_time in STEP_DELAYS.items():
    TYPICAL.update({f"T_{step}": step_time, f"VT_{step}": 0.40, f"N_{step}": 1.5, f"TEMPCO_{step}": -1e-3})
TYPICAL.update({"C_BITLINE": 35e-15, "SENSE_OFFSET": 30.9e-3, "V_TRIP": 0.18, "TRIP_SLOPE": 0.4,
                "TRIP_TEMPCO": 0.0, "WBL_LOW": 0.0, "V_FIT": 0.5, "T_FIT": 27.0})
# SAE, the latch opening and the shifter, since the rail is through the mux long before SAE
TYPICAL_ACCESS = 60.0


def test_model_bench_reads_back_at_the_fit_point(tmp_path):
    figures = model.run_model(tmp_path, TYPICAL, 0.5, 27.0)
    assert figures["errors"] == 0
    assert figures["access_ns"] == pytest.approx(TYPICAL_ACCESS, abs=0.01)
    assert figures["law_access_ns"] == pytest.approx(TYPICAL_ACCESS, abs=0.01)
    assert figures["margin_mv"] == pytest.approx(180.0, abs=0.01)
    assert figures["swing_pct"] == pytest.approx(100.0)


def law_step(parameters, name, vdd, temp):
    return model.step_delay(parameters[f"T_{name}"], parameters[f"VT_{name}"], parameters[f"N_{name}"], parameters[f"TEMPCO_{name}"],
                            vdd, temp)


def test_model_access_follows_each_steps_law_away_from_the_fit_point(tmp_path):
    parameters = dict(TYPICAL, VT_OPEN=0.1, N_OPEN=2.0, TEMPCO_OPEN=-2e-3, VT_SHIFT=0.6)
    figures = model.run_model(tmp_path, parameters, 0.45, 60.0)
    wanted = sum(law_step(parameters, name, 0.45, 60.0) for name in ("SAE", "OPEN", "SHIFT"))
    assert figures["access_ns"] == pytest.approx(1e9 * wanted, rel=1e-4)


def test_model_access_takes_the_rail_through_the_mux_when_it_comes_last(tmp_path):
    # A mux of 550 ns brings the rail, which passed half VDD in the high phase, after SAE.
    parameters = dict(TYPICAL, T_MUX=550e-9)
    figures = model.run_model(tmp_path, parameters, 0.5, 27.0)
    current = TYPICAL["I_READ"]
    rail = 20e-9 + 0.25 * 35e-15 / current - 500e-9
    assert figures["law_access_ns"] == pytest.approx(1e9 * (rail + 550e-9 + 12e-9 + 15e-9), abs=0.01)


def test_model_access_waits_for_the_sense_amplifier_after_a_short_develop(tmp_path):
    # With 490 ns of word-line delay and 100 fF the rail has not reached half VDD at SAE.
    figures = model.run_model(tmp_path, dict(TYPICAL, T_WORDLINE=490e-9, C_BITLINE=100e-15), 0.5, 27.0)
    assert figures["law_access_ns"] == pytest.approx(25.0 + 10.0 + 30.0 + 12.0 + 15.0, abs=0.01)


def test_model_fails_where_the_write_margin_is_negative(tmp_path):
    figures = model.run_model(tmp_path, dict(TYPICAL, V_TRIP=-0.01), 0.5, 27.0)
    assert figures["errors"] == 12


def behaviour(tmp_path, **parameters):
    """Run the model's behaviour testbench and return its lines as a dictionary."""
    binary = tmp_path / "behaviour.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)] + [f"-Pmodel_tb.{name}={value}" for name, value in parameters.items()]
    command += [str(ROOT / "model" / "kunzite_sram.sv"), str(ROOT / "tests" / "cases" / "model_tb.sv")]
    subprocess.run(command, check=True, capture_output=True, timeout=60)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=60).stdout
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


def test_write_then_read_returns_the_data(tmp_path):
    found = behaviour(tmp_path)
    assert found == {"read": "0110", "stored": "0110", "disabled": "0000"}


def test_negative_margin_leaves_the_cell_unchanged(tmp_path):
    found = behaviour(tmp_path, V_TRIP=-0.01)
    assert found["stored"] == "1010" and found["read"] == "1010"


def test_access_past_the_low_phase_gives_unknown_data(tmp_path):
    # The model's default SAE and latch opening take 15.7 ns before the shifter.
    assert behaviour(tmp_path, T_SHIFT=484e-9)["read"] == "0110"
    assert behaviour(tmp_path, T_SHIFT=486e-9)["read"] == "xxxx"


def test_swing_below_the_sense_offset_gives_unknown_data(tmp_path):
    assert behaviour(tmp_path, C_BITLINE=1e-9)["read"] == "xxxx"


def test_late_precharge_spoils_the_next_read(tmp_path):
    # The latch settles 45 ns after the falling edge, so the precharge overruns at 455 ns.
    assert model.run_model(tmp_path, dict(TYPICAL, T_PRECHARGE=445e-9), 0.5, 27.0)["errors"] == 0
    assert model.run_model(tmp_path, dict(TYPICAL, T_PRECHARGE=465e-9), 0.5, 27.0)["errors"] == 8


def test_model_bench_times_an_access_shorter_than_the_launch_delay(tmp_path):
    # The pins move 10 ns after the falling edge, and raising OE must not count as an access.
    short = dict(TYPICAL, T_SAE=1e-9, T_OPEN=1e-9, T_SHIFT=2e-9)
    assert model.run_model(tmp_path, short, 0.5, 27.0)["access_ns"] == pytest.approx(4.0, abs=0.01)


def test_model_edges_must_follow_the_access_law():
    model.check_model_timing({"errors": 0, "access_ns": 60.0, "law_access_ns": 60.004})
    model.check_model_timing({"errors": 12, "law_access_ns": 600.0})
    with pytest.raises(model.BenchError):
        model.check_model_timing({"errors": 0, "access_ns": 30.0, "law_access_ns": 60.0})
    with pytest.raises(model.BenchError):
        model.check_model_timing({"errors": 0, "law_access_ns": 60.0})
