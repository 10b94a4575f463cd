"""Tests of the datasheet scripts: currents, butterfly, area and results table."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import area  # noqa: E402
import currents  # noqa: E402
import datasheet  # noqa: E402
import plot_butterfly  # noqa: E402

LEAKAGE_NAMES = ["standby_na", "standby_clock_high_na", "vddh_standby_na"] + [f"leak_{block}_na" for block in currents.BLOCKS]


def leakage_log(standby=8.25, vddh=0.084, clock_high=9.75):
    """Measure lines as ngspice prints them in a leakage run."""
    figures = {name: 0.5 for name in LEAKAGE_NAMES}
    figures.update(standby_na=standby, standby_clock_high_na=clock_high, vddh_standby_na=vddh)
    lines = ["Circuit: kunzite-sram standby leakage bench", "leak_control_a      =  -6.86500e-10 from=  3.00000e-06 to=  4.00000e-06"]
    return "\n".join(lines + [f"{name:<20}=  {value:.5e}" for name, value in figures.items()]) + "\n"


SUMMARY = "leakage tt: leak_control_a=-6.865e-10, leak_control_na=0.6865, standby_na=8.2541\n"


# currents: what signoff sim and ngspice printed

def test_parse_measures_reads_values_and_signs():
    figures = currents.parse_measures(leakage_log(standby=263.6, vddh=0.2))
    assert figures["standby_na"] == pytest.approx(263.6)
    assert figures["vddh_standby_na"] == pytest.approx(0.2)
    assert figures["leak_control_a"] == pytest.approx(-6.865e-10)


@pytest.mark.parametrize("line", ["read_pj = failed", "read_pj = nan", "read_pj = inf"])
def test_parse_measures_fails_on_a_value_that_is_no_number(line):
    with pytest.raises(ValueError):
        currents.parse_measures(leakage_log() + line + "\n")


def test_summary_fault():
    assert currents.summary_fault(SUMMARY, "leakage", "tt") == ""
    assert "Timestep" in currents.summary_fault(
        "leakage tt: ngspice: Timestep too small; see build/run.log\n", "leakage", "tt")
    assert currents.summary_fault(SUMMARY, "leakage", "ff_hot").startswith("expected one line")
    assert currents.summary_fault(SUMMARY + SUMMARY, "leakage", "tt").startswith("expected one line")
    assert currents.summary_fault("", "leakage", "tt").startswith("expected one line")


def test_run_outcome_reads_the_log():
    figures, failure = currents.run_outcome(SUMMARY, leakage_log(standby=8.25), 0, "leakage", "tt")
    assert failure == "" and figures["standby_na"] == pytest.approx(8.25)


def test_run_outcome_takes_a_missed_row_as_measured():
    summary = SUMMARY.replace("tt:", "ff_hot:") + "row standby_leakage, missed on the schematic: 320 nA (at most 300) at ff_hot\n"
    figures, failure = currents.run_outcome(summary, leakage_log(standby=320), 1, "leakage", "ff_hot")
    assert failure == "" and figures["standby_na"] == pytest.approx(320)


def test_run_outcome_fails_on_an_error_exit_without_a_missed_row():
    figures, failure = currents.run_outcome(SUMMARY, leakage_log(), 1, "leakage", "tt")
    assert figures is None and "failed (exit 1)" in failure


def test_run_outcome_fails_on_a_fault_a_missing_log_or_a_missing_figure():
    fault = "leakage tt: ngspice: exit code -15; see run.log\n"
    assert currents.run_outcome(fault, leakage_log(), 1, "leakage", "tt")[0] is None
    assert currents.run_outcome(SUMMARY, None, 0, "leakage", "tt")[0] is None
    figures, failure = currents.run_outcome(SUMMARY, "standby_na = 8\n", 0, "leakage", "tt")
    assert figures is None and "vddh_standby_na" in failure


def test_read_current_is_energy_over_supply_and_period():
    row = currents.summarize(None, {"read_pj": 0.35, "vddh_read_pj": 0.012}, vdd=0.5, vddh=1.2)
    assert row["read_ua"] == pytest.approx(0.7)
    assert row["vddh_read_ua"] == pytest.approx(0.01)
    assert "standby_na" not in row


def test_render_names_a_failed_run_in_its_cells():
    leakage = currents.parse_measures(leakage_log())
    results = {"tt": {"leakage": ("", leakage), "energy": ("energy run failed (exit 1)", None)}}
    text = currents.render(results, [("tt", 0.5, 1.2)], "commit abc1234")
    row = next(line for line in text.splitlines() if line.startswith("| tt |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[3] == "8.25"
    assert cells[4] == "9.75"
    assert cells[6:] == ["energy run failed (exit 1)"] * 4
    assert "| 0 |" not in text and "|  |" not in text


def test_corners_need_both_supplies(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nvdd = 0.5\nparams = {vddh = 1.2}\n'
                      '[[corner]]\nname = "ss_cold"\nvdd = 0.45\nparams = {vddh = 1.08}\n')
    assert currents.corners(limits) == [("tt", 0.5, 1.2), ("ss_cold", 0.45, 1.08)]
    limits.write_text('[[corner]]\nname = "tt"\nvdd = 0.5\n')
    with pytest.raises(ValueError):
        currents.corners(limits)
    limits.write_text("")
    with pytest.raises(ValueError):
        currents.corners(limits)


def test_replace_section_needs_the_markers():
    text = f"head\n{currents.START}\nold\n{currents.END}\ntail\n"
    assert currents.replace_section(text, "new") == f"head\n{currents.START}\nnew\n{currents.END}\ntail\n"
    with pytest.raises(ValueError):
        currents.replace_section("no markers", "new")


# butterfly: largest squares of the two lobes

def step_curves(first_trip, second_trip, vdd=0.5):
    """Two near-ideal inverters with trip points at first_trip (QB against Q) and second_trip (Q against QB)."""
    sweep = np.linspace(0, vdd, 10001)
    qb_of_q = vdd / 2 * (1 - np.tanh((sweep - first_trip) / 0.0004))
    q_of_qb = vdd / 2 * (1 - np.tanh((sweep - second_trip) / 0.0004))
    return sweep, qb_of_q, q_of_qb


def test_hold_snm_of_offset_inverters():
    # The lobe with QB high spans Q below 0.2 and QB above 0.3, the other Q above 0.2 and QB below 0.3
    lobes = plot_butterfly.hold_snm(*step_curves(0.2, 0.3))
    assert lobes[0][0] == pytest.approx(0.2, abs=0.003)
    assert lobes[1][0] == pytest.approx(0.3, abs=0.003)
    assert lobes[0][1] == pytest.approx((0.0, 0.3), abs=0.01)


def test_hold_snm_in_the_other_order():
    lobes = plot_butterfly.hold_snm(*step_curves(0.3, 0.2))
    assert lobes[0][0] == pytest.approx(0.3, abs=0.003)
    assert lobes[1][0] == pytest.approx(0.2, abs=0.003)


def test_hold_snm_of_symmetric_inverters_is_half_the_supply():
    lobes = plot_butterfly.hold_snm(*step_curves(0.25, 0.25))
    assert [side for side, _ in lobes] == pytest.approx([0.25, 0.25], abs=0.003)


def test_hold_snm_rejects_curves_that_are_no_inverters():
    sweep, qb_of_q, q_of_qb = step_curves(0.2, 0.3)
    with pytest.raises(ValueError):
        plot_butterfly.hold_snm(sweep, sweep * 3, q_of_qb)
    with pytest.raises(ValueError):
        plot_butterfly.hold_snm(sweep, qb_of_q, q_of_qb[:-1])
    broken = qb_of_q.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        plot_butterfly.hold_snm(sweep, broken, q_of_qb)


def test_read_curves(tmp_path):
    sweep, qb_of_q, q_of_qb = step_curves(0.2, 0.3)
    path = tmp_path / "butterfly.txt"
    rows = "\n".join(f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(sweep, qb_of_q, q_of_qb))
    path.write_text("v(forced) v(qbfree) v(qfree)\n" + rows + "\n")
    read = plot_butterfly.read_curves(path)
    assert read[1][0] == pytest.approx(0.5, abs=1e-6) and read[2][-1] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("text", ["", "v(forced) v(qbfree)\n0 0.5\n",
                                  "v(forced) v(qbfree) v(qfree)\n0 0.5 0.5\n",
                                  "v(forced) v(qbfree) v(qfree)\n" + "0 nan 0.5\n" * 30])
def test_read_curves_fails_on_garbled_files(tmp_path, text):
    path = tmp_path / "butterfly.txt"
    path.write_text(text)
    with pytest.raises((ValueError, IndexError)):
        plot_butterfly.read_curves(path)


def test_read_curves_fails_on_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        plot_butterfly.read_curves(tmp_path / "butterfly.txt")


# area estimate

LEF_TEXT = """MACRO sg13g2_inv_1
  SIZE 1.44 BY 3.78 ;
END sg13g2_inv_1
MACRO sg13g2_nor2_1
  SIZE 1.92 BY 3.78 ;
END sg13g2_nor2_1
"""

NETLIST = """* small macro
.subckt inv Y A VDD VSS nwidth=0.2u
XMN1 Y A VSS VSS sg13_lv_nmos w={nwidth} l=0.13u $ comment w=9u
XMP1 Y A VDD VDD sg13_lv_pmos w=0.6u
+ l=0.2u
.ends inv
.subckt column A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.6u l=0.2u
.ends column
.subckt array A Y VDD VSS
xcol0 A Y VDD VSS column
xcol1 A Y VDD VSS column
.ends array
.subckt logic Y A B VDD VSS
xgate Y A B VDD VSS sg13g2_nor2_1
.ends logic
.subckt decap PLUS MINUS
xcap PLUS MINUS cap_cmim w=10u l=10u
.ends decap
.subckt limit A VSS
xres A VSS VSS rsil w=0.5u l=20u
.ends limit
.subckt top A Y VDD VSS
xinv Y A VDD VSS inv nwidth=0.6u
xlogic Y A B VDD VSS logic
xdecap VDD VSS decap
xlimit A VSS limit
xarray A Y VDD VSS array
xwires A VSS periphery_wires
.ends top
"""


def test_number_um():
    assert area.number_um("0.5u") == pytest.approx(0.5)
    assert area.number_um("200u") == pytest.approx(200)
    assert area.number_um("130n") == pytest.approx(0.13)
    assert area.number_um("1e-6") == pytest.approx(1.0)
    with pytest.raises(ValueError):
        area.number_um("wide")


def test_read_lef(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(LEF_TEXT)
    assert area.read_lef(path) == pytest.approx({"sg13g2_inv_1": 5.4432, "sg13g2_nor2_1": 7.2576})
    path.write_text("MACRO sg13g2_inv_1\n  SIZE 1.44 3.78 ;\n")
    with pytest.raises(ValueError):
        area.read_lef(path)
    path.write_text("")
    with pytest.raises(ValueError):
        area.read_lef(path)


def test_estimate_known_macro(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text(NETLIST)
    subckts = area.read_subckts(area.logical_lines(path))
    lef = {"sg13g2_nor2_1": 7.0}
    column_footprint = (0.6 + area.MOS_EXTRA_W_UM) * (0.2 + area.MOS_EXTRA_L_UM)
    blocks, factor = area.estimate(subckts, lef, column_area=10.0, top="top")
    assert factor == pytest.approx(10.0 / column_footprint)
    inverter = ((0.6 + area.MOS_EXTRA_W_UM) * (0.13 + area.MOS_EXTRA_L_UM)
                + (0.6 + area.MOS_EXTRA_W_UM) * (0.2 + area.MOS_EXTRA_L_UM)) * factor
    assert blocks["inv"] == (1, pytest.approx(inverter))
    assert blocks["logic"] == (1, pytest.approx(7.0 / area.STDCELL_DENSITY))
    assert blocks["decap"] == (1, pytest.approx((10 + area.CMIM_EXTRA_UM) ** 2))
    assert blocks["limit"] == (1, pytest.approx(0.5 * 20 * area.RESISTOR_SPACING))
    assert blocks["array"] == (1, pytest.approx(20.0))
    assert "periphery_wires" not in blocks


def test_estimate_fails_on_an_unknown_cell_or_parameter(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text(NETLIST.replace("sg13g2_nor2_1", "sg13g2_nor9_1"))
    with pytest.raises(ValueError):
        area.estimate(area.read_subckts(area.logical_lines(path)), {}, 10.0, top="top")
    path.write_text(NETLIST.replace(" nwidth=0.2u", "").replace(" nwidth=0.6u", ""))
    with pytest.raises(ValueError):
        area.estimate(area.read_subckts(area.logical_lines(path)), {"sg13g2_nor2_1": 7.0}, 10.0, top="top")


# results table

README_TEXT = """# Title

<!-- results: start -->
Generated by scripts/results.py from a CI run at commit abc1234.

| row | limit | worst figure | where | status | open item |
|---|---|---|---|---|---|
| access_time | at most 300 | 141.1 ns | ss_cold | met on the schematic |  |
| model_agreement | at most 15 | none | none | not measured, pending | no model yet |
<!-- results: end -->
"""

SIGNOFF_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| access_time | at most 300 | 141.1 | ns | ss_cold | 90.2 | 141.1 | met on the schematic |
| fast_clock | at most 0 | 12 |  | ss_cold tclk=500n | 12 | 12 | missed on the schematic (stretch) |
"""


def test_rows_from_readme():
    run, rows = datasheet.rows_from_readme(README_TEXT)
    assert run == "a CI run at commit abc1234"
    assert rows[0] == ["access_time", "at most 300", "141.1 ns", "ss_cold", "met on the schematic", ""]
    assert rows[1][4] == "not measured, pending"


@pytest.mark.parametrize("text", [
    README_TEXT.replace("<!-- results: end -->", ""),
    README_TEXT.replace("Generated by scripts/results.py from", "Written from"),
    README_TEXT.replace("| access_time | at most 300 | 141.1 ns | ss_cold |", "| access_time | at most 300 |"),
    README_TEXT.replace("| row | limit |", "| name | limit |"),
])
def test_rows_from_readme_fails_on_garbled_sections(text):
    with pytest.raises(ValueError):
        datasheet.rows_from_readme(text)


def test_rows_from_table(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(SIGNOFF_TABLE)
    pending = tmp_path / "pending"
    pending.write_text("# open items\nfast_clock_stretch  the sequence does not fit 250 ns phases\n")
    rows = datasheet.rows_from_table(table, pending)
    assert rows[0] == ["access_time", "at most 300", "141.1 ns", "ss_cold", "met on the schematic", ""]
    assert rows[1][2] == "12"
    assert rows[1][4] == "missed on the schematic (stretch), pending"
    table.write_text("no table\n")
    with pytest.raises(SystemExit):
        datasheet.rows_from_table(table, pending)


def test_replace_section_of_the_datasheet():
    text = f"a\n{datasheet.START}\nold\n{datasheet.END}\nb\n"
    assert datasheet.replace_section(text, datasheet.START, datasheet.END, "new") == \
        f"a\n{datasheet.START}\nnew\n{datasheet.END}\nb\n"
    with pytest.raises(ValueError):
        datasheet.replace_section(f"{datasheet.END}\n{datasheet.START}\n", datasheet.START, datasheet.END, "new")


# shortest access time

def access_waves(q_moves, end=7e-6):
    """CLK at 1 us with edges every 500 ns, and four Q bits each toggling at its own given times."""
    times = [index * 1e-9 for index in range(int(round(end / 1e-9)) + 1)]

    def toggles(edges, start_level):
        values = []
        for moment in times:
            level = start_level
            for edge in edges:
                if moment >= edge + 1e-9:
                    level = 1 - level
                elif moment > edge:
                    level = level + (1 - 2 * level) * (moment - edge) / 1e-9
                    break
                else:
                    break
            values.append(level * 1.2)
        return values

    waves = {"time": times, "clk": toggles([k * 0.5e-6 for k in range(1, 14)], 0)}
    for bit in range(4):
        waves[f"q{bit}"] = toggles(q_moves.get(bit, []), 0)
    return waves


READS = [{"cycle": 1, "sample_tclk": 3}, {"cycle": 3, "sample_tclk": 5}]


def test_shortest_access_takes_the_earliest_bit_of_the_fastest_read():
    # Reads sense at the falling edges at 2 us and 4 us
    waves = access_waves({0: [2.150e-6], 1: [2.090e-6], 2: [4.070e-6], 3: [4.200e-6]})
    assert datasheet.shortest_access(waves, READS, 1e-6, 1.2) == pytest.approx(70.5e-9, abs=1e-9)


def test_shortest_access_in_the_other_order():
    waves = access_waves({0: [2.060e-6], 2: [4.095e-6]})
    assert datasheet.shortest_access(waves, READS, 1e-6, 1.2) == pytest.approx(60.5e-9, abs=1e-9)


def test_shortest_access_counts_a_glitch():
    waves = access_waves({1: [2.150e-6], 3: [4.040e-6, 4.045e-6]})
    assert datasheet.shortest_access(waves, READS, 1e-6, 1.2) == pytest.approx(40.5e-9, abs=1e-9)


def test_shortest_access_ignores_moves_before_the_falling_edge():
    waves = access_waves({0: [1.7e-6, 2.120e-6]})
    assert datasheet.shortest_access(waves, READS, 1e-6, 1.2) == pytest.approx(120.5e-9, abs=1e-9)


def test_shortest_access_fails_without_a_move_or_a_bit():
    with pytest.raises(datasheet.readout.ReadoutError):
        datasheet.shortest_access(access_waves({}), READS, 1e-6, 1.2)
    waves = access_waves({0: [2.1e-6]})
    del waves["q3"]
    with pytest.raises(datasheet.readout.ReadoutError):
        datasheet.shortest_access(waves, READS, 1e-6, 1.2)
