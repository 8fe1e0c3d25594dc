#!/usr/bin/env python3
"""Command benches of signoff/mertx.toml: the transistor lane."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from mertx import channel, lane, measure, spiceio  # noqa: E402

PHASE_STEP = 2e-12


class BenchError(RuntimeError):
    pass


def signoff_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: the bench runs under signoff")
    environment = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environment[name]).is_file():
            raise BenchError(f"{name} names no file: {environment[name]}")
    return environment


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def run_ngspice(work, deck_name, log_name):
    # the same start-up settings as signoff's own deck runs
    (Path(work) / ".spiceinit").write_text(SPICEINIT)
    try:
        result = subprocess.run(
            ["ngspice", "-b", "-o", log_name, deck_name], cwd=work,
            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
        )
    except FileNotFoundError as error:
        raise BenchError("ngspice is not on PATH") from error
    log = (Path(work) / log_name).read_text(errors="replace") if (Path(work) / log_name).exists() else ""
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}; see {Path(work) / log_name}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "timestep too small" in lowered:
            raise BenchError(f"ngspice: {line.strip()}")
    return log


def lane_figures(data, setup, vdd, trace_delay):
    time = data["time"]
    far = data["v(farp)"] - data["v(farn)"]
    first = setup.settle + trace_delay
    eye = measure.eye_scan(time, far, setup.bits, lane.UI, first, setup.compare_bits, PHASE_STEP)
    drawn = {supply: -data[f"i({supply})"] for supply in lane.SUPPLIES}
    energy = measure.energy_per_bit(time, drawn, vdd, setup.settle, setup.compare_bits, lane.UI)
    return eye, energy


def lane_command(arguments):
    environment = signoff_environment()
    work = Path(environment["SIGNOFF_DIR"])
    vdd = float(environment["SIGNOFF_VDD"])

    standins = tuple(name for name in arguments.standin.split(",") if name) if arguments.standin else ()
    codes = lane.Codes(
        swing=arguments.swing, pe_en=arguments.pe_en, pe_i=arguments.pe_i, pe_dur=arguments.pe_dur,
        trims=tuple(arguments.trim),
    )
    setup = lane.LaneSetup(trace=arguments.trace, codes=codes, standins=standins)
    trace_delay = channel.trace_delay(arguments.trace)
    netlist = environment["SIGNOFF_NETLIST"]
    if standins:
        netlist = work / "cells_with_standins.spice"
        netlist.write_text(lane.without_cells(Path(environment["SIGNOFF_NETLIST"]).read_text(), standins))
    text = lane.deck(
        setup, environment["SIGNOFF_HEADER"], netlist,
        ROOT / "benches" / "channel" / f"trace_{arguments.trace}.spice", trace_delay, "lane.dat",
        standin_dir=ROOT / "benches" / "behavioural",
    )
    (work / "lane.sp").write_text(text)
    run_ngspice(work, "lane.sp", "lane.log")

    data = spiceio.read_wrdata(work / "lane.dat")
    eye, energy = lane_figures(data, setup, vdd, trace_delay)
    total, split = energy

    print(f"codes: swing {codes.swing}, pe_en {codes.pe_en}, pe_i {codes.pe_i}, pe_dur {codes.pe_dur}, "
          f"trims {' '.join(str(t) for t in codes.trims)}")
    print(f"bit_errors = {eye.bit_errors}")
    print(f"bits_compared = {eye.bits_compared}")
    print(f"eye_height_mv = {eye.eye_height * 1e3:.2f}")
    print(f"eye_width_ui = {eye.eye_width_ui:.3f}")
    print(f"energy_pj_per_bit = {total * 1e12:.3f}")
    for supply, value in split.items():
        print(f"energy_{supply}_pj = {value * 1e12:.3f}")
    measure.plot_eye(
        data["time"], data["v(farp)"] - data["v(farn)"], eye, lane.UI,
        setup.settle + trace_delay, setup.compare_bits, work / "eye.png",
        title=f"far end, {environment['SIGNOFF_CORNER']}, {eye.bits_compared} bits, "
        + ("with stand-ins" if standins else "transistor lane"),
    )
    if standins:
        print(f"note: stand-ins in this run: {', '.join(standins)}; not a transistor lane")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench.py")
    commands = parser.add_subparsers(dest="command", required=True)
    lane_parser = commands.add_parser("lane")
    lane_parser.add_argument("--trace", default="long", choices=("long", "short"))
    lane_parser.add_argument("--standin", default="", help="cells replaced by behavioural stand-ins")
    defaults = lane.Codes()
    lane_parser.add_argument("--swing", type=int, default=defaults.swing)
    lane_parser.add_argument("--pe-en", type=int, default=defaults.pe_en)
    lane_parser.add_argument("--pe-i", type=int, default=defaults.pe_i)
    lane_parser.add_argument("--pe-dur", type=int, default=defaults.pe_dur)
    lane_parser.add_argument("--trim", type=int, nargs=4, default=list(defaults.trims))
    arguments = parser.parse_args(argv)
    try:
        return lane_command(arguments)
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
