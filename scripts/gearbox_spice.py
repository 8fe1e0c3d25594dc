#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "mertx_gearbox.sv"
TOP = "mertx_gearbox"
CELL = "tx_gearbox"
KIT = "sky130_fd_sc_hd"
LIBERTY = f"{KIT}__tt_025C_1v80.lib"

PORTS = (
    [f"w{index}" for index in range(16)]
    + ["clk250", "rst_n", "wsync"]
    + [f"b{index}" for index in range(8)]
)
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# pre-layout estimates
WIRE_UM_PER_PIN = 10.0
WIRE_FF_PER_UM = 0.1

# a contacted terminal, licon with its gate spacing and diffusion enclosure
DIFFUSION_UM = 0.29

MOS_MODEL = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


class FlowError(Exception):
    pass


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "sky130A" / "libs.ref" / KIT
    liberty = kit / "lib" / LIBERTY
    spice = kit / "spice" / f"{KIT}.spice"
    for path in (liberty, spice):
        if not path.is_file():
            raise FlowError(f"missing kit file {path}")
    return liberty, spice


def synthesise(liberty, work):
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / f"{TOP}.json"
    log = work / "yosys.log"
    script = work / "synth.ys"
    script.write_text("\n".join([
        f'read_liberty -lib "{liberty}"',
        f"read_slang {RTL.relative_to(ROOT)}",
        f"hierarchy -check -top {TOP}",
        f"synth -flatten -top {TOP}",
        f'dfflibmap -liberty "{liberty}"',
        f'abc -liberty "{liberty}"',
        "setundef -zero",
        f"hilomap -singleton -hicell {KIT}__conb_1 HI -locell {KIT}__conb_1 LO",
        "opt_clean -purge",
        "check -assert",
        f'stat -liberty "{liberty}"',
        f'write_json "{netlist}"',
        "",
    ]))

    # abc hangs when its temporary path is long, so yosys gets the short system one
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(
            ["yosys", "-q", "-l", str(log), "-s", str(script)],
            cwd=ROOT, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True,
            timeout=300,
        )
    except FileNotFoundError:
        raise FlowError("yosys not found on PATH")
    except subprocess.TimeoutExpired:
        raise FlowError(f"yosys did not finish in 300 s, see {log}")
    if result.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-20:]) if log.exists() else ""
        raise FlowError(f"yosys failed ({result.returncode})\n{result.stderr}\n{tail}")
    return json.loads(netlist.read_text())["modules"]


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise FlowError(f"cannot read SPICE number {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_kit(path):
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())

    cells = {}
    name = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "body": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name and not line.startswith("*"):
            cells[name]["body"].append(line)
    return cells


def is_mos(line):
    words = line.split()
    return words[0][0] in "xXmM" and bool(MOS_MODEL.match([w for w in words if "=" not in w][-1]))


def with_junctions(line):
    if not is_mos(line):
        return line
    params = {word.split("=", 1)[0].lower(): word for word in line.split() if "=" in word}
    missing = [key for key in ("ad", "as", "pd", "ps") if key not in params]
    if not missing:
        return line

    # w=420000u reads as 0.42, which the models' scale=1e-6 turns into micrometres
    width = spice_number(params["w"].split("=", 1)[1])
    area = width * DIFFUSION_UM
    perimeter = 2.0 * (width + DIFFUSION_UM)
    values = {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}
    return line + " " + " ".join(f"{key}={values[key]:.6g}" for key in missing)


def cell_closure(kit, used):
    order = []
    pending = sorted(used)
    while pending:
        name = pending.pop(0)
        if name in order:
            continue
        if name not in kit:
            raise FlowError(f"cell {name} is not in the kit netlist")
        order.append(name)
        for line in kit[name]["body"]:
            words = line.split()
            if words[0][0] in "xX":
                model = [word for word in words if "=" not in word][-1]
                if model in kit and model not in order:
                    pending.append(model)
    return order


def net_names(module):
    names = {}
    for port, bits in (("b", 8), ("w", 16)):
        if len(module["ports"][port]["bits"]) != bits:
            raise FlowError(f"port {port} is not {bits} bits wide")
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str):
                raise FlowError(f"port {port} bit {index} is tied to {bit}")
            name = f"{port}{index}" if len(info["bits"]) > 1 else port
            if bit in names:
                raise FlowError(f"ports {names[bit]} and {name} share a net")
            names[bit] = name
    if set(names.values()) != set(PORTS):
        raise FlowError(f"ports differ from {' '.join(PORTS)}")

    public = {}
    for netname, info in module["netnames"].items():
        if info.get("hide_name"):
            continue
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            scalar = len(info["bits"]) == 1
            name = netname if scalar else f"{netname}{index}"
            public.setdefault(bit, []).append((not scalar, re.sub(r"[^A-Za-z0-9_]", "_", name)))
    for bit, candidates in public.items():
        names[bit] = min(candidates)[1]
    return names


def build(modules, kit):
    module = modules[TOP]
    names = net_names(module)
    pins_on_net = {}
    instances = []

    for cell in module["cells"].values():
        kind = cell["type"]
        if kind not in kit:
            raise FlowError(f"unmapped cell {kind}")
        connections = cell["connections"]
        directions = {pin: info["direction"] for pin, info in modules[kind]["ports"].items()}
        nets = {}
        for pin, bits in connections.items():
            if len(bits) != 1 or isinstance(bits[0], str):
                raise FlowError(f"{kind} pin {pin} has a constant or bus connection {bits}")
            bit = bits[0]
            nets[pin] = names.setdefault(bit, f"n{bit}")
        outputs = sorted(nets[pin] for pin in nets if directions.get(pin) == "output")
        if not outputs:
            raise FlowError(f"{kind} drives no net")
        instances.append((f"x{outputs[0]}", kind, nets, directions))
    if len(set(names.values())) != len(names):
        raise FlowError("two nets share a name")

    lines = []
    for instance, kind, nets, directions in sorted(instances, key=lambda item: item[:2]):
        order = []
        for pin in kit[kind]["pins"]:
            if pin in SUPPLY:
                order.append(SUPPLY[pin])
            elif pin in nets or directions.get(pin) == "output":
                net = nets.get(pin, f"{instance}_{pin.lower()}")
                order.append(net)
                pins_on_net[net] = pins_on_net.get(net, 0) + 1
            else:
                raise FlowError(f"{instance} ({kind}) leaves input {pin} open")
        unknown = set(nets) - set(kit[kind]["pins"])
        if unknown:
            raise FlowError(f"{instance} ({kind}) has pins {sorted(unknown)} the kit lacks")
        lines.append(f"{instance} {' '.join(order)} {kind}")

    for port in PORTS:
        pins_on_net[port] = pins_on_net.get(port, 0) + 1

    # wire load
    caps = []
    for net in sorted(pins_on_net):
        femtofarads = WIRE_FF_PER_UM * WIRE_UM_PER_PIN * pins_on_net[net]
        caps.append(f"cw_{net} {net} vss {femtofarads:g}f")
    return lines, caps


def write_netlist(out, modules, kit):
    instances, caps = build(modules, kit)
    used = sorted({line.split()[-1] for line in instances})
    text = [
        f"* {CELL}: {TOP} synthesised to {KIT} ({LIBERTY})",
        f"* wire load cw_*: {WIRE_UM_PER_PIN:g} um of route per pin on the net, "
        f"{WIRE_FF_PER_UM:g} fF/um",
        f"* kit transistors without junctions: ad = as = w * {DIFFUSION_UM:g} um, "
        f"pd = ps = 2 * (w + {DIFFUSION_UM:g} um)",
        "",
        f".subckt {CELL} {' '.join(PORTS)} vdd vss",
        *instances,
        "",
        *caps,
        f".ends {CELL}",
    ]
    for name in cell_closure(kit, used):
        body = [with_junctions(line) for line in kit[name]["body"]]
        text += ["", f".subckt {name} {' '.join(kit[name]['pins'])}", *body, ".ends"]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text) + "\n")
    return instances


def main():
    parser = argparse.ArgumentParser(description=f"synthesise {TOP} and write it as SPICE")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    try:
        liberty, spice = kit_paths()
        modules = synthesise(liberty, args.out.parent / "synth")
        kit = read_kit(spice)
        instances = write_netlist(args.out, modules, kit)
    except FlowError as error:
        print(f"gearbox_spice: {error}", file=sys.stderr)
        return 1

    counts = {}
    for line in instances:
        kind = line.split()[-1]
        counts[kind] = counts.get(kind, 0) + 1
    transistors = sum(count * sum(map(is_mos, kit[kind]["body"])) for kind, count in counts.items())
    summary = ", ".join(f"{count} {kind}" for kind, count in sorted(counts.items()))
    print(f"{CELL}: {len(instances)} cells ({summary}), {transistors} transistors -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
