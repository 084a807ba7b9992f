#!/usr/bin/env python3
# Area estimate of the blocks from their devices, scaled by what the drawn cells took

import argparse
import re
import sys
from pathlib import Path

PARAMETER = re.compile(r"(\w+)=([0-9.eE+-]+)(u|p|n)?")
SCALE = {"u": 1.0, "n": 1e-3, "p": 1e-6, None: 1.0}

# Device footprint in um2, before wiring
# A MOS finger carries 0.31 um of contacted diffusion each side, and every device 0.3 um of
# spacing round it. MIM plates keep 0.6 um apart and the poly resistors fold with 0.4 um gaps.


def mos(w, l, fingers):
    return (fingers * (l + 0.62) + 0.62 + 0.6) * (w / fingers + 0.6)


def mim(w, l):
    return (w + 1.2) * (l + 1.2)


def poly_resistor(w, l):
    return (w + 0.4) * (l + 0.4)


class AreaError(Exception):
    pass


def parameters(fields):
    # Lengths in um, counts as they stand
    found = {}
    for field in fields:
        match = PARAMETER.fullmatch(field)
        if match:
            if match.group(1) in ("w", "l") and match.group(3) != "u":
                raise AreaError(f"{field} is not given in um")
            found[match.group(1)] = float(match.group(2)) * SCALE[match.group(3)]
    return found


def device_area(path, cells=()):
    """Transistor and resistor area, MIM area and the subcircuit instances of one file."""
    area, plates, children = 0.0, 0.0, {}
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        fields = line.split()
        named = [field for field in fields if "=" not in field]
        model = named[-1]
        values = parameters(fields)
        try:
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                area += mos(values["w"], values["l"], values.get("ng", 1))
            elif model == "cap_cmim":
                plates += mim(values["w"], values["l"])
            elif model == "rppd":
                area += poly_resistor(values["w"], values["l"])
            elif model in cells:
                children[model] = children.get(model, 0) + 1
            else:
                raise AreaError(f"{path} line {number}: no footprint for {model}")
        except KeyError as missing:
            raise AreaError(f"{path} line {number}: {model} has no {missing.args[0]}")
    return area, plates, children


def main(argv=None):
    parser = argparse.ArgumentParser(description="Area estimate of the vouchop blocks.")
    parser.add_argument("cells", help="folder of the block schematics")
    parser.add_argument("--top", default="vouchop_amp")
    parser.add_argument("--drawn", nargs="*", default=[], metavar="CELL=UM2",
                        help="drawn area of a cell, which also sets the wiring factor")
    args = parser.parse_args(argv)

    try:
        drawn = {}
        for item in args.drawn:
            name, _, value = item.partition("=")
            drawn[name] = float(value)
        folder = Path(args.cells)
        known = {path.stem for path in folder.glob("*.spice")}
        top_area, top_plates, counts = device_area(folder / f"{args.top}.spice", known)
        blocks = {name: device_area(folder / f"{name}.spice", known) for name in counts}
    except (OSError, ValueError, AreaError) as error:
        print(f"area_estimate.py: {error}", file=sys.stderr)
        return 1
    for name, (_, _, children) in blocks.items():
        if children:
            print(f"area_estimate.py: {name} holds further cells, which this estimate does not follow",
                  file=sys.stderr)
            return 1
    missing = [name for name in drawn if name not in blocks]
    if missing:
        print(f"area_estimate.py: {', '.join(missing)} is not instantiated in {args.top}", file=sys.stderr)
        return 1
    if not drawn:
        print("area_estimate.py: give at least one drawn cell to set the wiring factor", file=sys.stderr)
        return 1

    # The wiring factor is the drawn area over the devices' own, summed over the drawn cells.
    # MIM arrays tile with little wiring, so their plates count as they are.
    if any(blocks[name][1] for name in drawn):
        print("area_estimate.py: a drawn cell holds MIM plates, which the wiring factor leaves out",
              file=sys.stderr)
        return 1
    factor = sum(drawn.values()) / sum(blocks[name][0] for name in drawn)
    print(f"wiring_factor = {factor:.3f}")
    total = top_area * factor + top_plates
    for name in sorted(blocks):
        devices, plates, _ = blocks[name]
        area = drawn.get(name, devices * factor + plates)
        total += area * counts[name]
        source = "drawn" if name in drawn else "estimated"
        print(f"{name}: {counts[name]} x {area:.0f} um2 ({source}; devices {devices:.0f} um2, "
              f"MIM {plates:.0f} um2)")
    print(f"total_um2 = {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
