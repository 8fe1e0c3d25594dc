#!/usr/bin/env python3
"""Lane floorplan: block outlines, routes between blocks and their wire capacitance."""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FLOORPLAN = ROOT / "layout" / "floorplan.toml"
WIRES = ROOT / "benches" / "wires.spice"
KINDS = ("signal", "clock", "bias", "pad", "static")


class FloorplanError(ValueError):
    pass


@dataclass(frozen=True)
class Block:
    instance: str
    cell: str
    x: float
    y: float
    width: float
    height: float
    drawn: bool = False


@dataclass(frozen=True)
class Net:
    name: str
    kind: str
    routes: tuple
    group: str = ""

    @property
    def drawn_length(self):
        return sum(polyline_length(route) for route in self.routes)


def polyline_length(points):
    if len(points) < 2:
        raise FloorplanError(f"a route needs two points at least, not {points}")
    total = 0.0
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise FloorplanError(f"route step ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")
        total += abs(x1 - x0) + abs(y1 - y0)
    return total


@dataclass(frozen=True)
class Pin:
    instance: str
    name: str
    net: str
    x: float
    y: float


@dataclass
class Floorplan:
    width: float
    height: float
    farads_per_um: float
    blocks: list
    nets: dict
    pins: list

    def length(self, name):
        """Routed length in um; a matched group carries its longest member."""
        net = self.net(name)
        if not net.group:
            return net.drawn_length
        return max(other.drawn_length for other in self.nets.values() if other.group == net.group)

    def capacitance(self, name):
        return self.length(name) * self.farads_per_um

    def net(self, name):
        if name not in self.nets:
            raise FloorplanError(f"no net {name!r} in the floorplan")
        return self.nets[name]

    def block(self, instance):
        for block in self.blocks:
            if block.instance == instance:
                return block
        raise FloorplanError(f"no block {instance!r} in the floorplan")


def _number(table, key, where):
    value = table.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FloorplanError(f"{where}: {key} must be a number, not {value!r}")
    return float(value)


def parse(text):
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise FloorplanError(f"floorplan does not parse: {error}") from error
    lane = table.get("lane")
    if not isinstance(lane, dict):
        raise FloorplanError("floorplan has no [lane] table")
    width = _number(lane, "width", "lane")
    height = _number(lane, "height", "lane")
    farads = _number(lane, "wire_f_per_um", "lane")

    blocks = []
    for entry in table.get("block", []):
        where = f"block {entry.get('instance', '?')}"
        block = Block(str(entry.get("instance", "")), str(entry.get("cell", "")),
                      _number(entry, "x", where), _number(entry, "y", where),
                      _number(entry, "width", where), _number(entry, "height", where),
                      bool(entry.get("drawn", False)))
        if not block.instance or not block.cell:
            raise FloorplanError(f"{where}: instance and cell are required")
        if block.width <= 0 or block.height <= 0:
            raise FloorplanError(f"{where}: outline must have a positive size")
        if block.x < 0 or block.y < 0 or block.x + block.width > width or block.y + block.height > height:
            raise FloorplanError(f"{where}: outside the lane outline")
        blocks.append(block)
    if not blocks:
        raise FloorplanError("floorplan places no block")
    for index, block in enumerate(blocks):
        for other in blocks[index + 1:]:
            if (block.x < other.x + other.width and other.x < block.x + block.width
                    and block.y < other.y + other.height and other.y < block.y + block.height):
                raise FloorplanError(f"blocks {block.instance} and {other.instance} overlap")

    nets = {}
    for entry in table.get("net", []):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise FloorplanError(f"a net has no name: {entry}")
        if name in nets:
            raise FloorplanError(f"net {name} is listed twice")
        kind = entry.get("kind")
        if kind not in KINDS:
            raise FloorplanError(f"net {name}: kind must be one of {', '.join(KINDS)}, not {kind!r}")
        routes = entry.get("routes")
        if not isinstance(routes, list) or not routes:
            raise FloorplanError(f"net {name}: no routes")
        parsed = []
        for route in routes:
            try:
                points = tuple((float(x), float(y)) for x, y in route)
            except (TypeError, ValueError) as error:
                raise FloorplanError(f"net {name}: a route point is not an (x, y) pair") from error
            for x, y in points:
                if not (0 <= x <= width and 0 <= y <= height):
                    raise FloorplanError(f"net {name}: point ({x}, {y}) is outside the lane")
            polyline_length(points)
            parsed.append(points)
        nets[name] = Net(name, kind, tuple(parsed), str(entry.get("group", "")))
    if not nets:
        raise FloorplanError("floorplan routes no net")

    pins = []
    instances = {block.instance for block in blocks}
    for entry in table.get("pin", []):
        where = f"pin {entry.get('instance', '?')}.{entry.get('name', '?')}"
        pin = Pin(str(entry.get("instance", "")), str(entry.get("name", "")), str(entry.get("net", "")),
                  _number(entry, "x", where), _number(entry, "y", where))
        if pin.instance not in instances:
            raise FloorplanError(f"{where}: no block {pin.instance!r}")
        if pin.net not in nets:
            raise FloorplanError(f"{where}: no net {pin.net!r}")
        ends = [point for route in nets[pin.net].routes for point in (route[0], route[-1])]
        if not any(abs(x - pin.x) < 1e-6 and abs(y - pin.y) < 1e-6 for x, y in ends):
            raise FloorplanError(f"{where}: no route of {pin.net} ends on the pin at ({pin.x}, {pin.y})")
        pins.append(pin)
    return Floorplan(width, height, farads, blocks, nets, pins)


def load(path=FLOORPLAN):
    path = Path(path)
    if not path.is_file():
        raise FloorplanError(f"no floorplan at {path}")
    return parse(path.read_text())


def wires_spice(plan, source="layout/floorplan.toml"):
    lines = [
        f"* generated by model/mertx/floorplan.py from {source}; edit the floorplan and rerun make floorplan",
        f"* wire capacitance to vss of each net between blocks, {plan.farads_per_um * 1e15 * 1e3:g} aF/um of route",
    ]
    for name in sorted(plan.nets):
        lines.append(f".param cw_{name} = {plan.capacitance(name) * 1e15:.2f}f")
    return "\n".join(lines) + "\n"


def plot(plan, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    colours = {"signal": "tab:blue", "clock": "tab:orange", "bias": "tab:green", "pad": "tab:red",
               "static": "0.6"}
    figure, axes = plt.subplots(figsize=(9.0, 1.0 + 8.0 * plan.height / plan.width))
    for block in plan.blocks:
        axes.add_patch(Rectangle((block.x, block.y), block.width, block.height, fill=block.drawn,
                                 facecolor="0.85", edgecolor="black", linewidth=0.8))
        axes.text(block.x + block.width / 2, block.y + block.height / 2, f"{block.instance}\n{block.cell}",
                  ha="center", va="center", fontsize=5.5)
    for net in plan.nets.values():
        for route in net.routes:
            xs, ys = zip(*route)
            axes.plot(xs, ys, color=colours[net.kind], linewidth=0.7)
    for kind, colour in colours.items():
        axes.plot([], [], color=colour, label=kind)
    axes.add_patch(Rectangle((0, 0), plan.width, plan.height, fill=False, edgecolor="black", linewidth=1.2))
    axes.set_xlim(-10, plan.width + 10)
    axes.set_ylim(-10, plan.height + 10)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um), bond pads on the north die edge")
    axes.set_title("lane floorplan: drawn tx_driver filled, other outlines estimated")
    axes.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="floorplan.py")
    parser.add_argument("--floorplan", default=str(FLOORPLAN))
    parser.add_argument("--spice", help="write the wire parameters here")
    parser.add_argument("--plot", help="draw the floorplan into this PNG")
    parser.add_argument("--table", action="store_true", help="print each net's length and capacitance")
    arguments = parser.parse_args(argv)
    try:
        plan = load(arguments.floorplan)
    except FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    if arguments.spice:
        Path(arguments.spice).write_text(wires_spice(plan))
    if arguments.plot:
        plot(plan, arguments.plot)
    if arguments.table:
        for name in sorted(plan.nets):
            net = plan.net(name)
            print(f"{name:8s} {net.kind:7s} {plan.length(name):7.1f} um {plan.capacitance(name) * 1e15:6.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
