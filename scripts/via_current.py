"""Checks the average current of the driver's via arrays and straps against sky130 EM ratings (run with $PYTHON_EXE)."""
import argparse
import math
import os
import sys

import klayout.db as db

# average-current ratings from the kit's tech LEF at 90 C (mA a cut, mA/um)
# met5 is 10.17 mA/um in sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
CUT_RATINGS_90C = {"mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}
STRAP_RATINGS_90C = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "met5": 10.17}

# the driver is signed off at 105 C, where the 90 C figures are halved
DERATING = 0.5

# gds layer and datatype (sky130A klayout layer properties and magic's gds style)
GDS_LAYERS = {
    "mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44),
    "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20),
}


class CheckError(Exception):
    pass


def read_manifest(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read manifest ({error})")

    items = []
    errors = []
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        fields = line.split()
        if len(fields) != 8 or fields[0] not in ("cut", "strap"):
            errors.append(f"{where}: garbled line {line!r}")
            continue
        kind, name, layer = fields[:3]
        try:
            x1, y1, x2, y2, current = (float(field) for field in fields[3:])
        except ValueError:
            errors.append(f"{where}: garbled line {line!r}")
            continue
        if not all(math.isfinite(value) for value in (x1, y1, x2, y2, current)):
            errors.append(f"{where}: garbled line {line!r}")
            continue
        ratings = CUT_RATINGS_90C if kind == "cut" else STRAP_RATINGS_90C
        if layer not in ratings:
            errors.append(f"{where}: unknown {kind} layer {layer!r}")
            continue
        if current < 0:
            errors.append(f"{where}: negative current {current} mA for {name}")
            continue
        if x1 == x2 or y1 == y2:
            errors.append(f"{where}: empty rectangle for {name}")
            continue
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        items.append({"kind": kind, "name": name, "layer": layer, "box": box, "current": current})

    if errors:
        raise CheckError("\n".join(errors))
    for kind in ("cut", "strap"):
        if not any(item["kind"] == kind for item in items):
            raise CheckError(f"{path}: no {kind} items")
    return items


def read_top(path, top_name):
    if not os.path.isfile(path) or not os.access(path, os.R_OK):
        raise CheckError(f"{path}: no readable GDS")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read GDS ({error})")
    top = layout.cell(top_name)
    if top is None:
        raise CheckError(f"{path}: no cell {top_name}")
    return layout, top


def shapes_near(layout, top, layer, box):
    index = layout.find_layer(*GDS_LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec_touching(index, box))


def judge(items, layout, top):
    errors = []
    rows = []
    for item in items:
        box = item["box"].to_itype(layout.dbu)
        region = shapes_near(layout, top, item["layer"], box)

        if item["kind"] == "cut":
            # merge so a cut drawn twice by overlapping instances counts once
            cuts = sum(1 for polygon in region.merged().each() if box.contains(polygon.bbox().center()))
            if cuts == 0:
                errors.append(f"{item['name']}: no {item['layer']} cut inside {item['box']}")
                continue
            size = cuts
            load = item["current"] / cuts
            rating = CUT_RATINGS_90C[item["layer"]] * DERATING
        else:
            uncovered = db.Region(box) - region
            if not uncovered.is_empty():
                errors.append(f"{item['name']}: {item['layer']} does not cover {item['box']}")
                continue
            size = min(item["box"].width(), item["box"].height())
            load = item["current"] / size
            rating = STRAP_RATINGS_90C[item["layer"]] * DERATING

        rows.append((item["kind"], item["name"], item["layer"], size, item["current"], load, rating, load / rating))

    if errors:
        raise CheckError("\n".join(errors))
    return rows


def report(rows):
    print(f"{'kind':<6} {'name':<24} {'layer':<5} {'cuts/um':>8} {'mA':>8} {'mA each':>8} {'rating':>8} {'ratio':>6}")
    for kind, name, layer, size, current, load, rating, ratio in rows:
        size_text = f"{size:d}" if kind == "cut" else f"{size:.3f}"
        print(f"{kind:<6} {name:<24} {layer:<5} {size_text:>8} {current:>8.3f} {load:>8.4f} {rating:>8.3f} {ratio:>6.3f}")

    cut_ratios = [row[7] for row in rows if row[0] == "cut"]
    strap_ratios = [row[7] for row in rows if row[0] == "strap"]
    print(f"via_current_ratio = {max(cut_ratios):.4f}")
    print(f"strap_current_ratio = {max(strap_ratios):.4f}")
    print(f"via_arrays = {len(cut_ratios)}")
    print(f"straps = {len(strap_ratios)}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("manifest")
    parser.add_argument("--top", default="tx_driver")
    parser.add_argument("--limit", type=float, help="exit 1 when any ratio exceeds this, after the report")
    args = parser.parse_args(argv)

    try:
        items = read_manifest(args.manifest)
        layout, top = read_top(args.gds, args.top)
        rows = judge(items, layout, top)
    except CheckError as error:
        sys.exit(f"via_current: {error}")
    report(rows)

    if args.limit is not None:
        over = [row for row in rows if row[7] > args.limit]
        for kind, name, layer, *_, ratio in over:
            print(f"via_current: {name} {layer} is over the rating, ratio {ratio:.3f}", file=sys.stderr)
        if over:
            sys.exit(1)


if __name__ == "__main__":
    main()
