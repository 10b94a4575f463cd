#!/usr/bin/env python3
"""Stock flow of the self-test controller."""

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "flow"
DESIGN = "kunzite_bist"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
FLOW_TIMEOUT_S = 3600

GROUP_SLACK = re.compile(r"^\s*(\S+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$")
SECTION = re.compile(r"^== (setup|hold|end)(?: (\w+))?\s*$")
ANTENNA = re.compile(r"Found (\d+) (net|pin) violations")


class FlowError(Exception):
    pass


def parse_slack(text):
    """Worst slack in ns of each check at each corner, from report.tcl's slack_only tables."""
    if not re.search(r"^\s*time 1ns\s*$", text, re.M):
        raise FlowError("the timing report does not give its time unit as 1ns")
    tables = {}
    current = None
    for line in text.splitlines():
        section = SECTION.match(line)
        if section:
            current = None if section[1] == "end" else (section[1], section[2])
            if current in tables:
                raise FlowError(f"the timing report repeats {current[0]} at {current[1]}")
            if current:
                tables[current] = {}
            continue
        if current is None:
            continue
        group = GROUP_SLACK.match(line)
        if group and group[1] != "Group":
            tables[current][group[1]] = float(group[2])
        elif line.strip() and not re.fullmatch(r"\s*(Group\s+Slack|-+)\s*", line):
            raise FlowError(f"unread line in the {current[0]} table at {current[1]}: {line.strip()}")
    worst = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            groups = tables.get((check, corner))
            if not groups:
                raise FlowError(f"no {check} table at the {corner} corner")
            if "clk" not in groups:
                raise FlowError(f"no clk paths in the {check} table at the {corner} corner")
            worst[(check, corner)] = min(groups.values())
    return worst


def worst_slack(slacks, check):
    """Corner and value of the lowest slack of one check."""
    corner = min(CORNERS, key=lambda name: slacks[(check, name)])
    return corner, slacks[(check, corner)]


def count_antennas(text):
    """Net and pin antenna violations reported by check_antennas."""
    found = {kind: [int(count) for count, name in ANTENNA.findall(text) if name == kind] for kind in ("net", "pin")}
    if len(found["net"]) != 1 or len(found["pin"]) != 1:
        raise FlowError("check_antennas did not report exactly one net and one pin count")
    return found["net"][0] + found["pin"][0]


def count_route_drc(path):
    """Violations left by the detailed router, from its DRC report (empty when clean)."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    text = path.read_text(errors="replace")
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if text.strip() and count == 0:
        raise FlowError(f"{path} holds text but no violation entries")
    return count


def count_layout_drc(path):
    """KLayout DRC items by rule, from the report database of the kit's deck."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} is not a report database: {error}") from None
    if tree.getroot().tag != "report-database":
        raise FlowError(f"{path} is not a report database")
    counts = {}
    for item in tree.getroot().iter("item"):
        category = (item.findtext("category") or "").strip().strip("'")
        if not category:
            raise FlowError(f"{path} has an item without a rule")
        counts[category] = counts.get(category, 0) + 1
    return counts


def parse_deck_total(text):
    """The error total that the kit's deck prints at its end."""
    found = re.findall(r"^Number of DRC errors: (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError("the DRC log does not give one error total")
    return int(found[0])


def run_logged(command, log, environment, timeout, cwd):
    with open(log, "w") as stream:
        run = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment,
                             timeout=timeout, cwd=cwd)
    if run.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"{command[0]} exited with {run.returncode}, log {log}:\n{tail}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        print("flow: FLOW_HOME does not name the OpenROAD flow scripts", file=sys.stderr)
        return 1
    flow_home = Path(flow_home)
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Start from an empty flow tree, so that no result of an earlier run is read
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    platform = flow_home / "platforms" / PLATFORM
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={SOURCE / 'config.mk'}",
            f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", "NUM_CORES=1"]
    environment = dict(os.environ)

    try:
        # Run the stock flow
        print(f"flow: synthesis to GDS in {work}", flush=True)
        run_logged(make + ["finish"], work / "flow.log", environment, FLOW_TIMEOUT_S, work)

        # Check the GDS with the kit's full deck. Its global density rules are switched off,
        # because fill and density are judged on the whole chip, not on one block.
        print("flow: KLayout DRC of the final GDS, without the global density rules", flush=True)
        run_logged(["klayout", "-b", "-zz", "-rd", f"in_gds={results / '6_final.gds'}",
                    "-rd", f"report_file={work / 'drc.lyrdb'}", "-rd", "densityRules=false",
                    "-r", str(platform / "drc" / "sg13g2_maximal.lydrc")],
                   work / "drc.log", environment, FLOW_TIMEOUT_S, work)

        # Time the routed design at both corners
        print("flow: timing at the slow and fast corners", flush=True)
        environment.update({
            "SLOW_LIBERTY": str(platform / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"),
            "FAST_LIBERTY": str(platform / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
            "FINAL_ODB": str(results / "6_final.odb"),
            "FINAL_SPEF": str(results / "6_final.spef"),
            "CONSTRAINTS": str(SOURCE / "constraint.sdc"),
        })
        for name in ("FINAL_ODB", "FINAL_SPEF"):
            if not Path(environment[name]).is_file():
                raise FlowError(f"{environment[name]} is missing")
        run_logged(["openroad", "-no_init", "-exit", str(SOURCE / "report.tcl")], work / "report.log",
                   environment, FLOW_TIMEOUT_S, work)
        report = (work / "report.log").read_text(errors="replace")
        slacks = parse_slack(report)
        antennas = count_antennas(report)
        routing = count_route_drc(reports / "5_route_drc.rpt")
        layout = count_layout_drc(work / "drc.lyrdb")
        deck_total = parse_deck_total((work / "drc.log").read_text(errors="replace"))
        if deck_total != sum(layout.values()):
            raise FlowError(f"the DRC log counts {deck_total} errors and its report {sum(layout.values())}")
    except (FlowError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Report
    for (check, corner), value in sorted(slacks.items()):
        print(f"flow: {check} slack at {corner} {value:.4f} ns")
    for rule, count in sorted(layout.items()):
        print(f"flow: DRC rule {rule}: {count}")
    print(f"flow: {routing} routing, {antennas} antenna and {sum(layout.values())} DRC violations")
    print(f"violations = {routing + antennas + sum(layout.values())}")
    print(f"setup_slack_ns = {worst_slack(slacks, 'setup')[1]:.4f}")
    print(f"hold_slack_ns = {worst_slack(slacks, 'hold')[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
