#!/usr/bin/env python3
"""Standby and read currents at every corner."""

import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/kunzite.toml"
LIMITS = ROOT / "signoff" / "kunzite.limits.toml"
DATASHEET = ROOT / "doc" / "datasheet.md"
OUT = Path("build") / "currents"
START, END = "<!-- currents: start -->", "<!-- currents: end -->"
BENCHES = ("energy", "leakage")
BLOCKS = ("control", "decoder", "wordline_driver", "column_select_driver", "write_driver", "array",
          "column_mux", "output_latch", "level_shifter", "decoupling")
CLOCK_PERIOD_US = 1.0
MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NEEDED = {"leakage": ["standby_na", "standby_clock_high_na", "vddh_standby_na"] + [f"leak_{block}_na" for block in BLOCKS],
          "energy": ["read_pj", "vddh_read_pj"]}


def corners(path=LIMITS):
    """[(name, vdd, vddh)] of the locked corners, in their order."""
    table = tomllib.loads(path.read_text())
    found = []
    for corner in table.get("corner", []):
        if "vdd" not in corner or "vddh" not in corner.get("params", {}):
            raise ValueError(f"corner {corner.get('name')} of {path} sets no vdd or vddh")
        found.append((corner["name"], float(corner["vdd"]), float(corner["params"]["vddh"])))
    if not found:
        raise ValueError(f"{path} holds no corner")
    return found


def summary_fault(text, bench, corner):
    """Words of the fault that signoff sim printed for the run, or '' where it printed figures."""
    prefix = f"{bench} {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        return f"expected one line starting '{prefix}', found {len(lines)}"
    # A run that fails prints its fault in place of the first 'name=number'
    first = lines[0][len(prefix):].split(",")[0].strip()
    if not re.fullmatch(r"\w+=\S+", first):
        return lines[0][len(prefix):].strip()
    return ""


def parse_measures(text):
    """{name: value} of the 'name = number' lines of an ngspice log; a line that is no number is an error."""
    figures = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"{match[1]} is not a number: '{match[2]}'") from None
        if not math.isfinite(value):
            raise ValueError(f"{match[1]} is not a number: '{match[2]}'")
        figures[match[1]] = value
    return figures


def run_outcome(summary, log, code, bench, corner):
    """(figures or None, words for a failed cell) from what signoff sim printed, the ngspice log and the exit code.

    The figures come from the ngspice log, because signoff sim shortens its line after 30 figures.
    """
    if fault := summary_fault(summary, bench, corner):
        return None, f"{bench} run failed (exit {code}): {fault}".replace("|", "/")
    if log is None:
        return None, f"{bench} run left no ngspice log"
    try:
        figures = parse_measures(log)
    except ValueError as error:
        return None, f"{bench} run failed: {error}"
    if lost := [name for name in NEEDED[bench] if name not in figures]:
        return None, f"{bench} run printed no {', '.join(lost)}"
    # signoff sim also exits 1 where a row misses its limit at a corner that the row was not written for
    missed = any(line.startswith("row ") and ", missed" in line for line in summary.splitlines())
    if code != 0 and not missed:
        return None, f"{bench} run failed (exit {code})"
    return figures, ""


def summarize(leakage, energy, vdd, vddh):
    """Datasheet figures of one corner from the two benches' figures; a bench that failed is None."""
    row = {}
    if leakage is not None:
        row["standby_na"] = leakage["standby_na"]
        row["standby_clock_high_na"] = leakage["standby_clock_high_na"]
        row["vddh_standby_na"] = leakage["vddh_standby_na"]
        row["blocks_na"] = {block: leakage[f"leak_{block}_na"] for block in BLOCKS}
    if energy is not None:
        row["read_pj"] = energy["read_pj"]
        row["vddh_read_pj"] = energy["vddh_read_pj"]
        # Average current of back-to-back reads: energy over supply and clock period (pJ / V / us = uA)
        row["read_ua"] = energy["read_pj"] / (vdd * CLOCK_PERIOD_US)
        row["vddh_read_ua"] = energy["vddh_read_pj"] / (vddh * CLOCK_PERIOD_US)
    return row


def run_bench(bench, corner):
    """Run one bench at one corner into its own folder and return the exit code."""
    folder = OUT / f"{bench}_{corner}"
    log = ROOT / OUT / f"{bench}_{corner}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    print(f"start {' '.join(command)}", flush=True)
    with open(log, "w") as stream:
        code = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    figures, failure = run_outcome(log.read_text(), read_log(bench, corner), code, bench, corner)
    print(f"done {bench} {corner}: exit {code}, {failure or 'figures read'}", flush=True)
    return code


def read_log(bench, corner):
    """The ngspice log of one run, or None where it is missing."""
    path = ROOT / OUT / f"{bench}_{corner}" / "spec" / bench / corner / "run.log"
    return path.read_text(errors="replace") if path.is_file() else None


def cell(value, digits, failure):
    return failure if value is None else f"{value:.{digits}g}"


def render(results, corner_list, run):
    """Markdown of the currents section from {corner: {bench: (failure words, figures or None)}}."""
    lines = [f"Generated by `python3 scripts/currents.py`, which ran `signoff sim {CONFIG} leakage --corner C "
             f"--samples 0 --out {OUT}/leakage_C` and the same for energy at each corner C on {run}. Standby is the mean current over "
             "the microsecond from 1 us after the clock stops, low in one copy of the macro and high in another with the address, "
             "data and WE pins high, EN and OE low in both, without mismatch. Read energy is the largest charge of four reads (1111, 0000, 1111, "
             "0000) times the supply, precharge included, and the read current is that energy over the supply "
             f"and a {CLOCK_PERIOD_US:g} us cycle.", "",
             "| corner | VDD | VDDH | standby from VDD, clock low (nA) | standby from VDD, clock high (nA) "
             "| standby from VDDH (nA) | read energy from VDD (pJ) "
             "| read energy from VDDH (pJ) | read current from VDD at 1 MHz (uA) "
             "| read current from VDDH at 1 MHz (uA) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, vdd, vddh in corner_list:
        runs = results[name]
        leak_fail, leakage = runs["leakage"]
        energy_fail, energy = runs["energy"]
        row = summarize(leakage, energy, vdd, vddh)
        lines.append(
            f"| {name} | {vdd:.2f} V | {vddh:.2f} V | {cell(row.get('standby_na'), 4, leak_fail)} "
            f"| {cell(row.get('standby_clock_high_na'), 4, leak_fail)} "
            f"| {cell(row.get('vddh_standby_na'), 3, leak_fail)} | {cell(row.get('read_pj'), 3, energy_fail)} "
            f"| {cell(row.get('vddh_read_pj'), 3, energy_fail)} | {cell(row.get('read_ua'), 3, energy_fail)} "
            f"| {cell(row.get('vddh_read_ua'), 3, energy_fail)} |")
    lines += ["", "Standby current from VDD by block with the clock stopped low (nA). Figures of about 0.01 nA and less are at the noise floor of "
              "the simulation, where a negative sign means no current.", "",
              "| block | " + " | ".join(name for name, _, _ in corner_list) + " |",
              "|---|" + "---|" * len(corner_list)]
    for block in BLOCKS:
        cells = []
        for name, vdd, vddh in corner_list:
            failure, leakage = results[name]["leakage"]
            value = None if leakage is None else leakage[f"leak_{block}_na"]
            cells.append(cell(value, 3, failure))
        lines.append(f"| {block} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def replace_section(text, section):
    if START not in text or END not in text:
        raise ValueError("the datasheet lacks the currents markers")
    head, rest = text.split(START, 1)
    return head + START + "\n" + section + "\n" + END + rest.split(END, 1)[1]


def commit_words():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return f"the working tree at commit {head} with uncommitted changes" if dirty else f"commit {head}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once (one ngspice thread each)")
    parser.add_argument("--reuse", action="store_true",
                        help="read the logs of the last runs in build/currents instead of running again")
    args = parser.parse_args()

    # Run the benches, the long energy runs first
    corner_list = corners()
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    record = ROOT / OUT / "currents.json"
    if args.reuse:
        if not record.is_file():
            sys.exit(f"{record.relative_to(ROOT)} is missing: run the benches first")
        saved = json.loads(record.read_text())
        run, codes = saved["run"], saved["codes"]
    else:
        run = commit_words()
        jobs = [(bench, name) for bench in BENCHES for name, _, _ in corner_list]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            outcomes = list(pool.map(lambda job: run_bench(*job), jobs))
        codes = {f"{bench}_{name}": code for (bench, name), code in zip(jobs, outcomes)}
        record.write_text(json.dumps({"run": run, "codes": codes}, indent=1) + "\n")

    # Read every log again, so that a reuse sees exactly what a fresh run saw
    results, failed = {}, []
    for name, _, _ in corner_list:
        results[name] = {}
        for bench in BENCHES:
            key = f"{bench}_{name}"
            log = ROOT / OUT / f"{key}.log"
            if key not in codes or not log.is_file():
                figures, failure = None, f"{bench} run missing"
            else:
                figures, failure = run_outcome(log.read_text(), read_log(bench, name), codes[key], bench, name)
            if figures is None:
                print(f"{name}: {failure}")
                failed.append(key)
            results[name][bench] = (failure, figures)

    # Write the section and print it
    section = render(results, corner_list, run)
    DATASHEET.write_text(replace_section(DATASHEET.read_text(), section))
    print(section)
    print(f"wrote the currents section of {DATASHEET.relative_to(ROOT)}")
    if failed:
        sys.exit(f"failed runs: {', '.join(failed)}")


if __name__ == "__main__":
    main()
