#!/usr/bin/env python3
"""Area estimate of the macro."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from currents import commit_words  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "kunzite_sram.sp"
LAYOUT = ROOT / "build" / "gds" / "column.gds"
DATASHEET = ROOT / "doc" / "datasheet.md"
START, END = "<!-- area: start -->", "<!-- area: end -->"
LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

# Footprint of a custom MOS: its gate grown by the contacted source and drain along L and by the
# poly end caps along W, in um
MOS_EXTRA_L_UM = 0.8
MOS_EXTRA_W_UM = 0.4
# A cap_cmim plate is grown by its enclosure and spacing on every side, in um
CMIM_EXTRA_UM = 1.2
# An rsil meander takes its own width again in spacing
RESISTOR_SPACING = 2.0
# Placement density of the standard cells, and the channels and supply rings between blocks
STDCELL_DENSITY = 0.7
CHANNEL_SHARE = 0.2
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


def number_um(text):
    """A SPICE length in metres, written with a u or n suffix, in um."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([unm]?)", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the length '{text}'")
    value = float(match.group(1)) * SCALE[match.group(2)]
    return value if match.group(2) else value * 1e6


def read_lef(path):
    """{cell name: area in um2} from the SIZE lines of a LEF."""
    areas, name = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) > 1:
            name = words[1]
        elif words[:1] == ["SIZE"] and name:
            if len(words) < 4 or words[2] != "BY":
                raise ValueError(f"unreadable SIZE line of {name}: {line.strip()}")
            areas[name] = float(words[1]) * float(words[3])
    if not areas:
        raise ValueError(f"{path} holds no cell size")
    return areas


def logical_lines(path, seen=None):
    """Lines of a SPICE file with its includes, continuations joined and comments dropped."""
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        if line.lower().startswith(".include"):
            lines += logical_lines((path.parent / line.split()[1].strip("'\"")).resolve(), seen)
            continue
        lines.append(line.strip())
    return lines


def read_subckts(lines):
    """{name: (ports, default parameters, body lines)}."""
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = subckts[words[1]] = (ports, defaults, [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current[2].append(words)
    return subckts


def resolve(value, parameters):
    """A parameter value, with {name} looked up."""
    match = re.fullmatch(r"\{(\w+)\}", value)
    if match:
        if match.group(1) not in parameters:
            raise ValueError(f"parameter {match.group(1)} is not set")
        return parameters[match.group(1)]
    return value


def devices(subckts, name, parameters, lef):
    """[(kind, area in um2)] of every device under one subcircuit, with footprints as above."""
    if name not in subckts:
        raise ValueError(f"subcircuit {name} is not defined")
    _, defaults, body = subckts[name]
    scope = dict(defaults, **parameters)
    found = []
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        settings = {key: resolve(value, scope) for key, value in
                    (word.split("=", 1) for word in words[1:] if "=" in word)}
        cell = [word for word in words[1:] if "=" not in word][-1]
        if cell in MOS:
            width, length = number_um(settings["w"]), number_um(settings["l"])
            found.append(("mos", (width + MOS_EXTRA_W_UM) * (length + MOS_EXTRA_L_UM)))
        elif cell == "cap_cmim":
            width, length = number_um(settings["w"]), number_um(settings["l"])
            found.append(("cmim", (width + CMIM_EXTRA_UM) * (length + CMIM_EXTRA_UM)))
        elif cell.startswith("rsil"):
            width, length = number_um(settings["w"]), number_um(settings["l"])
            found.append(("resistor", width * length * RESISTOR_SPACING))
        elif cell == "cparasitic":
            continue
        elif cell in lef:
            found.append(("stdcell", lef[cell]))
        else:
            found += devices(subckts, cell, settings, lef)
    return found


def estimate(subckts, lef, column_area, top="kunzite_sram"):
    """{block: (count, area in um2)} of the top's blocks, and the spacing factor of the custom MOS."""
    # Calibrate the custom footprint on the drawn column
    column_footprint = sum(area for kind, area in devices(subckts, "column", {}, lef) if kind == "mos")
    factor = column_area / column_footprint

    # Sum every block kind of the top
    blocks = {}
    for words in subckts[top][2]:
        if not words[0].lower().startswith("x"):
            continue
        cell = [word for word in words[1:] if "=" not in word][-1]
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if cell in ("periphery_wires",):
            continue
        if cell == "array":
            parts = [("column", column_area) for line in subckts["array"][2]
                     if line[0].lower().startswith("x") and line[-1] == "column"]
        else:
            parts = [(kind, area * factor if kind == "mos" else area / STDCELL_DENSITY if kind == "stdcell" else area)
                     for kind, area in devices(subckts, cell, settings, lef)]
        count, area = blocks.get(cell, (0, 0.0))
        blocks[cell] = (count + 1, area + sum(area for _, area in parts))
    return blocks, factor


def column_area_um2(path):
    import gdstk
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells")
    (left, bottom), (right, top) = tops[0].bounding_box()
    return right - left, top - bottom


def render(blocks, factor, width, height, run):
    total = sum(area for _, area in blocks.values())
    lines = [f"Generated by `python3 scripts/area.py` on {run} from cells/kunzite_sram.sp, the drawn column ({width:.2f} um by "
             f"{height:.2f} um in build/gds/column.gds) and the sg13g2_stdcell LEF of the PDK. The array is the "
             "drawn column 16 times. Standard cells take their LEF area at a placement density of "
             f"{STDCELL_DENSITY:.0%}. Each custom MOS takes its gate area grown by {MOS_EXTRA_L_UM} um along L and "
             f"{MOS_EXTRA_W_UM} um along W, times {factor:.2f}, the ratio of the drawn column's area to the same "
             f"sum over its own devices. A cap_cmim takes its plate grown by {CMIM_EXTRA_UM} um, and an rsil "
             f"resistor {RESISTOR_SPACING:g} times its own area. The macro adds {CHANNEL_SHARE:.0%} to the sum "
             "of the blocks for the channels and supply rings between them.", "",
             "| block | instances | area (um2) |", "|---|---|---|"]
    for name, (count, area) in sorted(blocks.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {name} | {count} | {area:,.0f} |")
    lines.append(f"| sum of the blocks | | {total:,.0f} |")
    lines.append(f"| macro estimate | | {total * (1 + CHANNEL_SHARE):,.0f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    if not LAYOUT.is_file():
        sys.exit(f"{LAYOUT.relative_to(ROOT)} is missing: run make gds first")
    if not LEF.is_file():
        sys.exit(f"{LEF} is missing")

    # Read the drawn column, the LEF and the netlists
    width, height = column_area_um2(LAYOUT)
    column_area = width * height
    print(f"drawn column {width:.2f} um by {height:.2f} um = {column_area:.1f} um2")
    blocks, factor = estimate(read_subckts(logical_lines(TOP)), read_lef(LEF), column_area)
    print(f"custom MOS spacing factor from the drawn column: {factor:.2f}")

    # Write the table into the datasheet
    table = render(blocks, factor, width, height, commit_words())
    text = DATASHEET.read_text()
    if text.count(START) != 1 or text.count(END) != 1:
        sys.exit("the datasheet lacks the area markers")
    head, rest = text.split(START, 1)
    DATASHEET.write_text(head + START + "\n" + table + "\n" + END + rest.split(END, 1)[1])
    print(table)
    print(f"wrote the area table of {DATASHEET.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
