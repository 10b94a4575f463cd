#!/usr/bin/env python3
"""Hold butterfly of the bitcell."""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kunzite.limits.toml"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
# The hold_snm row is judged at 0.45 V at every corner
HOLD_VDD = 0.45
STEP_V = 0.0005


def corner_conditions(name, path=LIMITS):
    """(process, temperature) of a locked corner."""
    for corner in tomllib.loads(path.read_text()).get("corner", []):
        if corner["name"] == name:
            return corner["process"], float(corner["temp"])
    raise ValueError(f"{path} has no corner {name}")


def write_deck(folder, corner, process, temperature, vdd):
    # One mismatch-free cell per curve, in standby as in the snm bench, with one storage node forced
    lines = [f"Kunzite-SRAM bitcell butterfly at {corner}",
             f".lib {MODELS} mos_{process}",
             f".include {ROOT / 'cells' / 'bitcell.sp'}",
             f".temp {temperature:g}",
             f".param vdd={vdd:g}",
             "vvdd vdd 0 {vdd}",
             "vforce forced 0 dc 0",
             "eforce forcedb 0 forced 0 1",
             "xqforced vdd vdd 0 0 vdd vdd 0 vdd forced qbfree vdd 0 bitcell mismatch=0",
             "xqbforced vdd vdd 0 0 vdd vdd 0 vdd qfree forcedb vdd 0 bitcell mismatch=0",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             f"dc vforce 0 {vdd:g} {STEP_V:g}",
             "wrdata butterfly.txt v(forced) v(qbfree) v(qfree)",
             ".endc", ".end"]
    (folder / "butterfly.sp").write_text("\n".join(lines) + "\n")


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = sorted(Path(pdk, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SystemExit(f"no OSDI models under {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi")
    text = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi '{path}'" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(text) + "\n")


def read_curves(path):
    """(forced node voltage, QB with Q forced, Q with QB forced) from the wrdata file."""
    wanted = ["v(forced)", "v(qbfree)", "v(qfree)"]
    with open(path) as stream:
        header = stream.readline().split()
        if any(name not in header for name in wanted):
            raise ValueError(f"{path}: expected the columns {wanted}, found {header}")
        data = np.loadtxt(stream, ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 20:
        raise ValueError(f"{path}: expected {len(header)} columns and a sweep, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: the sweep holds values that are not numbers")
    return tuple(data[:, header.index(name)] for name in wanted)


def hold_snm(sweep, qb_of_q, q_of_qb):
    """Sides of the largest squares in the two lobes, with their corners.

    The first curve is the points (x, qb_of_q), the second (q_of_qb, x). Along each line Q - QB = d
    both curves are met once, and the largest square with a diagonal on that line has the side half
    the difference of Q + QB at the two crossings.
    Returns [(side, lower left corner (Q, QB)) of the lobe with QB high, the same of the lobe with Q high].
    """
    sweep, qb_of_q, q_of_qb = (np.asarray(values, dtype=float) for values in (sweep, qb_of_q, q_of_qb))
    if not (len(sweep) == len(qb_of_q) == len(q_of_qb)) or len(sweep) < 20:
        raise ValueError("the three curves must be sweeps of equal length")
    if not np.all(np.isfinite(np.concatenate([sweep, qb_of_q, q_of_qb]))):
        raise ValueError("the curves hold values that are not numbers")
    if np.any(np.diff(sweep) <= 0):
        raise ValueError("the forced node must rise through the sweep")

    # Each curve's Q - QB must be monotonic to meet each line once
    first_difference = sweep - qb_of_q
    second_difference = q_of_qb - sweep
    if np.any(np.diff(first_difference) <= 0) or np.any(np.diff(second_difference) >= 0):
        raise ValueError("a transfer curve is not monotonic, so it is no inverter")
    low = max(first_difference[0], second_difference[-1])
    high = min(first_difference[-1], second_difference[0])
    differences = np.linspace(low, high, 4001)

    # Sum Q + QB on each curve at every difference
    first_q = np.interp(differences, first_difference, sweep)
    first_sum = 2 * first_q - differences
    second_qb = np.interp(differences, second_difference[::-1], sweep[::-1])
    second_sum = 2 * second_qb + differences
    half_gap = (first_sum - second_sum) / 2

    # Place the square of each lobe
    lobes = []
    for sign in (1, -1):
        index = int(np.argmax(sign * half_gap))
        side = float(sign * half_gap[index])
        smaller_sum = min(first_sum[index], second_sum[index])
        corner = ((smaller_sum + differences[index]) / 2, (smaller_sum - differences[index]) / 2)
        lobes.append((side, corner))
    return lobes


def plot(path, sweep, qb_of_q, q_of_qb, lobes, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(figsize=(4.2, 4.2), dpi=100)
    axes.plot(sweep, qb_of_q, color="tab:blue", label="QB against Q")
    axes.plot(q_of_qb, sweep, color="tab:red", label="Q against QB")
    smallest = min(side for side, _ in lobes)
    for side, corner in lobes:
        worst = side == smallest
        axes.add_patch(Rectangle(corner, side, side, fill=False, color="black",
                                 linestyle="-" if worst else "--", linewidth=1.2 if worst else 0.8))
        axes.annotate(f"{1000 * side:.1f} mV", (corner[0] + side / 2, corner[1] + side / 2), ha="center",
                      va="center", fontsize=8)
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="fs_hot")
    parser.add_argument("--work", default=str(ROOT / "build" / "butterfly"))
    parser.add_argument("--plot", help="default doc/butterfly_CORNER.png")
    args = parser.parse_args()
    picture = Path(args.plot or ROOT / "doc" / f"butterfly_{args.corner}.png")

    # Sweep both curves at the corner
    process, temperature = corner_conditions(args.corner)
    folder = Path(args.work, args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "butterfly.txt").unlink(missing_ok=True)
    write_deck(folder, args.corner, process, temperature, HOLD_VDD)
    spiceinit(folder)
    print(f"sweeping the butterfly at {args.corner} ({process}, {HOLD_VDD} V, {temperature:g} C)", flush=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "butterfly.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True)
    (folder / "butterfly.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "butterfly.txt").exists():
        sys.exit(f"ngspice failed; see {folder / 'butterfly.log'}")

    # Measure both lobes and plot
    sweep, qb_of_q, q_of_qb = read_curves(folder / "butterfly.txt")
    lobes = hold_snm(sweep, qb_of_q, q_of_qb)
    snm = min(side for side, _ in lobes)
    print(f"lobe with QB high {1000 * lobes[0][0]:.2f} mV, lobe with Q high {1000 * lobes[1][0]:.2f} mV")
    print(f"hold_snm_nominal_mv = {1000 * snm:.2f}")
    plot(picture, sweep, qb_of_q, q_of_qb, lobes,
         f"Hold butterfly at {args.corner} ({process}, {HOLD_VDD} V, {temperature:g} C), no mismatch")
    size = picture.stat().st_size
    print(f"wrote {picture.relative_to(ROOT)}, {size // 1024} kB")
    if size > 100 * 1024:
        sys.exit("the picture is over 100 kB")


if __name__ == "__main__":
    main()
