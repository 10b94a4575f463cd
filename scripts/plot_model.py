#!/usr/bin/env python3
"""Plots and tables of the real-number model: access time against VDD for each process, and a shmoo at ss_cold."""

import argparse
import json
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
import model  # noqa: E402

CONFIG = "signoff/kunzite.toml"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
WORST = "ss_cold"
RECORD = ROOT / "doc" / "model_fit.json"
DATASHEET = ROOT / "doc" / "datasheet.md"
START, END = "<!-- model: start -->", "<!-- model: end -->"
OUT = "build/model_collect"
STEPS = ["wordline", "sae", "sense", "mux", "latch", "open", "shift", "precharge"]
FIGURES = ["access_error_pct", "model_access_ns", "transistor_access_ns", "model_swing_pct", "transistor_swing_pct",
           "model_margin_mv", "step_misfit_pct", "trip_misfit_mv"] + [f"step_{step}_ns" for step in STEPS]
SUPPLIES = [round(0.40 + 0.01 * step, 3) for step in range(21)]
FREQUENCIES_MHZ = [round(0.5 + 0.125 * step, 4) for step in range(21)]
CROSSINGS = [(vdd, temp) for temp in (0.0, 70.0) for vdd in (0.45, 0.55)]
WORKERS = 2


def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return f"working tree at {commit}" if dirty.strip() else commit


def read_run(folder):
    """Setting, parameters and figures of one run of the model bench."""
    log, fitted = folder / "command.log", folder / "fitted.json"
    if not log.is_file() or not fitted.is_file():
        raise SystemExit(f"plot_model: the model bench left no log or no fit in {folder}")
    figures = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match and match[1] in FIGURES:
            figures[match[1]] = float(match[2])
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SystemExit(f"plot_model: the model bench printed no {', '.join(missing)}; see {log}")
    record = json.loads(fitted.read_text())
    return {"setting": record["setting"], "parameters": record["parameters"], "figures": figures}


def collect(jobs):
    """Run the model bench at every corner and at its crossings of supply and temperature, and write the record."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(CORNERS), "--out", OUT, "-j", str(jobs)]
    print(f"plot_model: {' '.join(command)}", flush=True)
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folders = sorted(path for path in (ROOT / OUT / "spec" / "model").iterdir() if path.is_dir())
    runs = {folder.name: read_run(folder) for folder in folders}
    for corner in CORNERS:
        if corner not in runs:
            raise SystemExit(f"plot_model: no run of the model bench at {corner} in {OUT}")
        for vdd, temp in CROSSINGS:
            if crossing(runs, corner, vdd, temp) is None:
                raise SystemExit(f"plot_model: no run at {corner}, {vdd} V and {temp:g} C in {OUT}")
    record = {"generator": "scripts/plot_model.py --collect; regenerate it with that command, do not edit it",
              "revision": revision(), "command": " ".join(command), "runs": runs}
    RECORD.write_text(json.dumps(record, indent=1) + "\n")
    print(f"plot_model: wrote {RECORD.relative_to(ROOT)} from {len(runs)} runs")


def crossing(runs, corner, vdd, temp):
    """The run at a corner with its supply and temperature changed, or None."""
    for name, run in runs.items():
        setting = run["setting"]
        if (name != corner and setting["corner"] == corner and abs(setting["vdd"] - vdd) < 1e-9
                and abs(setting["temp"] - temp) < 1e-9):
            return run
    return None


def model_point(parameters, supply, temp, tclk_ns):
    with tempfile.TemporaryDirectory() as folder:
        return model.run_model(Path(folder), parameters, supply, temp, tclk_ns)


def load_record():
    if not RECORD.is_file():
        raise SystemExit(f"plot_model: {RECORD.relative_to(ROOT)} is missing; run plot_model.py --collect first")
    record = json.loads(RECORD.read_text())
    missing = [corner for corner in CORNERS if corner not in record.get("runs", {})]
    if missing:
        raise SystemExit(f"plot_model: the record lacks {', '.join(missing)}")
    return record


def source(record):
    return f"parameters from plot_model.py --collect (signoff sim of the model bench), {record['revision']}"


def plot_access(record, pool):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = record["runs"]
    figure, grid = plt.subplots(2, 3, figsize=(9, 6), dpi=100, sharex=True)
    panels = grid.flatten()
    colours = {0.0: "tab:blue", 27.0: "tab:green", 70.0: "tab:red"}
    for axes, corner in zip(panels, CORNERS):
        nominal = runs[corner]
        points = [(run["setting"]["vdd"], run["setting"]["temp"], run["figures"]["transistor_access_ns"])
                  for run in runs.values() if run["setting"]["corner"] == corner]
        for temp in sorted({temp for _, temp, _ in points}):
            law = list(pool.map(lambda supply: model_point(nominal["parameters"], supply, temp, 1000.0), SUPPLIES))
            colour = colours.get(temp, "tab:grey")
            axes.semilogy(SUPPLIES, [point["law_access_ns"] for point in law], color=colour, label=f"model, {temp:g} C")
            dots = sorted((vdd, access) for vdd, at, access in points if at == temp)
            axes.semilogy(*zip(*dots), "o", color=colour, label=f"whole macro, {temp:g} C")
        if corner == WORST:
            axes.axhline(300, color="grey", linestyle="--", linewidth=1)
            axes.text(0.401, 320, "300 ns", fontsize=7, color="grey")
        axes.set_title(f"{nominal['setting']['process']} fit ({corner})", fontsize=9)
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=6)
        axes.tick_params(labelsize=7)
        print(f"plot_model: access curves of {corner}", flush=True)
    for axes in panels[len(CORNERS):]:
        axes.axis("off")
    for axes in panels[len(CORNERS) - 3:3]:
        axes.xaxis.set_tick_params(labelbottom=True)
        axes.set_xlabel("VDD (V)", fontsize=8)
    figure.suptitle("Model access time with each process's fit (lines) against whole-macro reads (dots)", fontsize=10)
    for axes in grid[1]:
        axes.set_xlabel("VDD (V)", fontsize=8)
    for axes in grid[:, 0]:
        axes.set_ylabel("access time (ns)", fontsize=8)
    figure.text(0.01, 0.01, source(record), fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(ROOT / "doc" / "model_access_vdd.png")
    plt.close(figure)


def plot_shmoo(record, pool):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = record["runs"][WORST]
    temp = run["setting"]["temp"]
    grid = [(supply, frequency) for supply in SUPPLIES for frequency in FREQUENCIES_MHZ]
    results = list(pool.map(lambda point: model_point(run["parameters"], point[0], temp, 1000.0 / point[1]), grid))
    passing = [(supply, frequency) for (supply, frequency), result in zip(grid, results) if result["errors"] == 0]
    failing = [(supply, frequency) for (supply, frequency), result in zip(grid, results) if result["errors"] != 0]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    if passing:
        axes.plot(*zip(*passing), "s", color="tab:green", markersize=6, label="pass")
    if failing:
        axes.plot(*zip(*failing), "s", color="tab:red", markersize=6, label="fail")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("clock (MHz)")
    axes.set_title(f"Model shmoo at {WORST} ({temp:g} C), two writes and three reads", fontsize=10)
    axes.legend(fontsize=8, loc="upper left")
    figure.text(0.01, 0.01, source(record), fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(ROOT / "doc" / "model_shmoo.png")
    plt.close(figure)
    print(f"plot_model: shmoo at {WORST}, {len(passing)} of {len(grid)} points pass", flush=True)
    return len(passing), len(grid)


def number(value):
    return f"{value:.4g}"


def tables(record, shmoo):
    """The datasheet's model section: step delays and access at each corner, and access at every crossing."""
    runs = record["runs"]
    revision = record["revision"]
    tree = f"the {revision}" if revision.startswith("working tree") else f"commit {revision}"
    lines = [f"Generated by `python3 scripts/plot_model.py --collect`, which ran `{record['command']}` on "
             f"{tree}, and wrote `doc/model_fit.json`. Each run fits the model of its process from block "
             "runs at 0.45 and 0.55 V and 0 and 70 C, and reads the whole macro at its own supply and temperature.", "",
             "| corner | " + " | ".join(f"{step} (ns)" for step in ("word line", "SAE", "sense", "mux", "latch", "latch opening",
                                                                   "shifter", "precharge"))
             + " | model access (ns) | transistor access (ns) | error (%) |",
             "|---" * 12 + "|"]
    for corner in CORNERS:
        figures = runs[corner]["figures"]
        lines.append(f"| {corner} | " + " | ".join(number(figures[f"step_{step}_ns"]) for step in STEPS)
                     + f" | {number(figures['model_access_ns'])} | {number(figures['transistor_access_ns'])}"
                     f" | {figures['access_error_pct']:.2f} |")
    lines += ["", "| fit | VDD (V) | temperature (C) | model access (ns) | transistor access (ns) | error (%) |",
              "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for vdd, temp in CROSSINGS:
            figures = crossing(runs, corner, vdd, temp)["figures"]
            lines.append(f"| {corner} | {vdd:.2f} | {temp:g} | {number(figures['model_access_ns'])} | "
                         f"{number(figures['transistor_access_ns'])} | {figures['access_error_pct']:.2f} |")
    worst = max((run["figures"]["access_error_pct"], run["setting"]) for run in runs.values())
    misfit = max((runs[corner]["figures"]["step_misfit_pct"], corner) for corner in CORNERS)
    lines += ["", f"The largest error of these {len(runs)} runs is {worst[0]:.2f}% ({worst[1]['corner']} at "
              f"{worst[1]['vdd']:.2f} V and {worst[1]['temp']:g} C). The largest misfit of a step's law to its own four "
              f"block runs is {misfit[0]:.2f}% (the {misfit[1]} fit). The model passes {shmoo[0]} of the {shmoo[1]} points "
              f"of its shmoo at {WORST}."]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--collect", action="store_true", help="run the model bench at every corner and crossing first")
    parser.add_argument("--jobs", type=int, default=WORKERS, help="cores for the runs of --collect")
    args = parser.parse_args()
    if args.collect:
        collect(args.jobs)
    record = load_record()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        plot_access(record, pool)
        shmoo = plot_shmoo(record, pool)
    DATASHEET.write_text(datasheet.replace_section(DATASHEET.read_text(), START, END, tables(record, shmoo)))
    print("plot_model: wrote doc/model_access_vdd.png, doc/model_shmoo.png and the datasheet's model tables")


if __name__ == "__main__":
    main()
