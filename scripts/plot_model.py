#!/usr/bin/env python3
"""Plots of the real-number model: access time against VDD at every corner, and a shmoo at ss_cold."""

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
import model  # noqa: E402

CONFIG = "signoff/kunzite.toml"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
WORST = "ss_cold"
RECORD = ROOT / "doc" / "model_fit.json"
STEPS = ["wordline", "sae", "sense", "mux", "latch", "open", "shift", "precharge"]
FIGURES = ["access_error_pct", "model_access_ns", "transistor_access_ns", "model_swing_pct", "transistor_swing_pct",
           "model_margin_mv", "transistor_margin_mv"] + [f"step_{step}_ns" for step in STEPS]
SUPPLIES = [round(0.40 + 0.01 * step, 3) for step in range(21)]
FREQUENCIES_MHZ = [round(0.5 + 0.125 * step, 4) for step in range(21)]
WORKERS = 2
# Second supply of the whole-macro points, inside the range and 40 to 50 mV from the corner's own.
# sf_cold takes 0.49 V, since its whole-macro read at 0.50 V stopped with 'Timestep too small' at 25 ns.
SECOND_SUPPLY = {"tt": 0.55, "ss_cold": 0.50, "ff_hot": 0.50, "sf_cold": 0.49, "fs_hot": 0.50}


def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return f"working tree at {commit}" if dirty.strip() else commit


def run_corner(corner, supply=None):
    """One signoff sim of the model bench into build/model_<corner>, or at another supply into build/model_<corner>_<mV>."""
    out = f"build/model_{corner}" if supply is None else f"build/model_{corner}_{round(1000 * supply)}"
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", out, "-j", "1"]
    if supply is not None:
        command += ["--at", f"vdd={supply}"]
    print(f"plot_model: {' '.join(command)}", flush=True)
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = sorted((ROOT / out / "spec" / "model").glob("*/fitted.json"))
    if len(found) != 1:
        raise SystemExit(f"plot_model: the model bench at {corner} left {len(found)} fits in {out}")
    folder = found[0].parent
    log = folder / "command.log"
    fitted = folder / "fitted.json"
    if not log.is_file():
        raise SystemExit(f"plot_model: the model bench at {corner} left no log in {folder}")
    figures = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match and match[1] in FIGURES:
            figures[match[1]] = float(match[2])
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SystemExit(f"plot_model: the model bench at {corner} printed no {', '.join(missing)}; see {log}")
    return {"command": " ".join(command), "setting": json.loads(fitted.read_text())["setting"],
            "parameters": json.loads(fitted.read_text())["parameters"], "figures": figures}


def collect():
    jobs = [(corner, None) for corner in CORNERS] + [(corner, SECOND_SUPPLY[corner]) for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        done = list(pool.map(lambda job: run_corner(*job), jobs))
    runs = dict(zip(CORNERS, done[:len(CORNERS)]))
    seconds = dict(zip(CORNERS, done[len(CORNERS):]))
    for corner, second in seconds.items():
        supply = second["setting"]["vdd"]
        if abs(supply - SECOND_SUPPLY[corner]) > 1e-9:
            raise SystemExit(f"plot_model: the second run at {corner} ran at {supply} V, not {SECOND_SUPPLY[corner]} V")
        parameters = runs[corner]["parameters"]
        model_ns = model_point(parameters, supply, runs[corner]["setting"]["temp"], 1000.0)["law_access_ns"]
        transistor_ns = second["figures"]["transistor_access_ns"]
        runs[corner]["second"] = {"command": second["command"], "vdd": supply, "model_access_ns": model_ns,
                                  "transistor_access_ns": transistor_ns,
                                  "access_error_pct": 100 * abs(model_ns - transistor_ns) / transistor_ns}
        print(f"plot_model: {corner} at {supply} V, model {model_ns:.4g} ns, transistors {transistor_ns:.4g} ns", flush=True)
    record = {"generator": "scripts/plot_model.py --collect; regenerate it with that command, do not edit it",
              "revision": revision(), "corners": runs}
    RECORD.write_text(json.dumps(record, indent=1) + "\n")
    print(f"plot_model: wrote {RECORD.relative_to(ROOT)}")


def model_point(parameters, supply, temp, tclk_ns):
    with tempfile.TemporaryDirectory() as folder:
        return model.run_model(Path(folder), parameters, supply, temp, tclk_ns)


def load_record():
    if not RECORD.is_file():
        raise SystemExit(f"plot_model: {RECORD.relative_to(ROOT)} is missing; run plot_model.py --collect first")
    record = json.loads(RECORD.read_text())
    missing = [corner for corner in CORNERS if corner not in record.get("corners", {})]
    if missing:
        raise SystemExit(f"plot_model: the record lacks {', '.join(missing)}")
    return record


def source(record):
    return f"parameters from plot_model.py --collect (signoff sim of the model bench), {record['revision']}"


def plot_access(record, pool):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        run = record["corners"][corner]
        temp = run["setting"]["temp"]
        points = list(pool.map(lambda supply: model_point(run["parameters"], supply, temp, 1000.0), SUPPLIES))
        access = [point["law_access_ns"] for point in points]
        line, = axes.semilogy(SUPPLIES, access, label=f"{corner}, {temp:g} C")
        supplies = [run["setting"]["vdd"]]
        transistors = [run["figures"]["transistor_access_ns"]]
        if "second" in run:
            supplies.append(run["second"]["vdd"])
            transistors.append(run["second"]["transistor_access_ns"])
        axes.semilogy(supplies, transistors, "o", color=line.get_color())
        print(f"plot_model: access curve of {corner}", flush=True)
    axes.axhline(300, color="grey", linestyle="--", linewidth=1)
    axes.text(0.401, 320, "300 ns at ss_cold", fontsize=8, color="grey")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("access time (ns)")
    axes.set_title("Model access time; dots are the whole-macro transistor reads", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, source(record), fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(ROOT / "doc" / "model_access_vdd.png")
    plt.close(figure)


def plot_shmoo(record, pool):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = record["corners"][WORST]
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--collect", action="store_true", help="run the model bench at every corner and write the record first")
    args = parser.parse_args()
    if args.collect:
        collect()
    record = load_record()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        plot_access(record, pool)
        plot_shmoo(record, pool)
    print("plot_model: wrote doc/model_access_vdd.png and doc/model_shmoo.png")


if __name__ == "__main__":
    main()
