#!/usr/bin/env python3
"""Command benches of signoff/mertx.toml: lane, training, phase and model."""

import argparse
import os
import resource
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


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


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


def lane_supply_noise(data, setup, trace_delay):
    """On-chip droop of each rail (V peak to peak) and far-end crossing spread (s) over the compared bits."""
    time = data["time"]
    start, stop = setup.settle, setup.settle + setup.compare_bits * lane.UI
    droop = {}
    for supply in lane.SUPPLIES:
        rail = data[f"v({supply}_n)"]
        ground = lane.GROUNDS[supply]
        if ground != "0":
            rail = rail - data[f"v({ground})"]
        droop[supply] = measure.peak_to_peak(time, rail, start, stop)
    far = data["v(farp)"] - data["v(farn)"]
    spread = measure.crossing_spread(time, far, lane.UI, setup.settle + trace_delay, setup.compare_bits)
    return droop, spread


def lane_codes(arguments, environment, work):
    """Codes for the lane: trained on the model at this corner, or given on the command line."""
    if arguments.codes == "given":
        codes = lane.Codes(swing=arguments.swing, pe_en=arguments.pe_en, pe_i=arguments.pe_i,
                           pe_dur=arguments.pe_dur, trims=tuple(arguments.trim))
        return codes, None

    from mertx import firmware, link, logicsim, phasebench, training

    try:
        result = training.train_corner(
            environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], work / "training",
            float(environment["SIGNOFF_VDD"]), environment["SIGNOFF_CORNER"],
            cases=tuple(case for case in training.CASES if case.name == arguments.trace),
        )
    except (training.TrainingError, link.LinkError, logicsim.LogicSimError, firmware.FirmwareError,
            phasebench.BenchError) as error:
        raise BenchError(f"training: {error}") from error
    outcome = result.outcomes[arguments.trace]
    if not outcome.training.ok:
        raise BenchError(f"training found no code on the {arguments.trace} trace: {outcome.training.status_name}")
    margin = result.margins[arguments.trace]
    print(f"training on the model: {outcome.training.codes_tried} codes tried, margin {margin.height_mv:.1f} mV "
          f"and {margin.width_ui:.3f} UI at BER {margin.ber:g} with {margin.noise_mv:g} mV rms noise and "
          f"{margin.jitter_ps:g} ps rms jitter, model energy {result.energy_pj_per_bit[arguments.trace]:.3f} pJ/bit")
    driver = link.DriverModel.load(work / "training" / "driver_model.json")
    return outcome.training.codes, link.LinkModel(driver, arguments.trace)


def lane_command(arguments):
    environment = signoff_environment()
    work = Path(environment["SIGNOFF_DIR"])
    vdd = float(environment["SIGNOFF_VDD"])

    standins = tuple(name for name in arguments.standin.split(",") if name) if arguments.standin else ()
    codes, model = lane_codes(arguments, environment, work)
    setup = lane.LaneSetup(trace=arguments.trace, codes=codes, standins=standins,
                           package=not arguments.no_package, wires=not arguments.no_wires)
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
    before = child_cpu_seconds()
    run_ngspice(work, "lane.sp", "lane.log")
    lane_cpu = child_cpu_seconds() - before

    data = spiceio.read_wrdata(work / "lane.dat")
    eye, energy = lane_figures(data, setup, vdd, trace_delay)
    total, split = energy
    droop, spread = lane_supply_noise(data, setup, trace_delay)

    print(f"codes ({arguments.codes}): swing {codes.swing}, pe_en {codes.pe_en}, pe_i {codes.pe_i}, "
          f"pe_dur {codes.pe_dur}, trims {' '.join(str(t) for t in codes.trims)}")
    print(f"bit_errors = {eye.bit_errors}")
    print(f"bits_compared = {eye.bits_compared}")
    print(f"eye_height_mv = {eye.eye_height * 1e3:.2f}")
    print(f"eye_width_ui = {eye.eye_width_ui:.3f}")
    print(f"far_ddj_ps = {spread * 1e12:.2f}")
    for supply, value in droop.items():
        print(f"droop_{supply}_mvpp = {value * 1e3:.1f}")
    print(f"energy_pj_per_bit = {total * 1e12:.3f}")
    for supply, value in split.items():
        print(f"energy_{supply}_pj = {value * 1e12:.3f}")
    if model is not None:
        # the same bits from the same static start, scanned from the bit the transistor run aligned to
        height, width = model.sequence_eye(codes, setup.bits, eye.lag)
        print(f"model_eye_height_mv = {height:.2f}")
        print(f"model_eye_width_ui = {width:.3f}")
        print(f"model_eye_error_pct = {100 * abs(height - eye.eye_height * 1e3) / abs(eye.eye_height * 1e3):.2f}")
    measure.plot_eye(
        data["time"], data["v(farp)"] - data["v(farn)"], eye, lane.UI,
        setup.settle + trace_delay, setup.compare_bits, work / "eye.png",
        title=f"far end, {environment['SIGNOFF_CORNER']}, {eye.bits_compared} bits, "
        + ("with stand-ins" if standins else "transistor lane"),
    )
    if standins:
        print(f"note: stand-ins in this run: {', '.join(standins)}; not a transistor lane")
    if not setup.package:
        print("note: no package and no decoupling in this run; not the lane as built")
    if not setup.wires:
        print("note: no wires between blocks in this run; not the lane as built")
    print(f"cpu seconds at {environment['SIGNOFF_CORNER']}: transistor lane {lane_cpu:.1f}")
    return 0


def print_training(corner, result):
    from mertx import firmware, sideband

    first = next(iter(result.margins.values()))
    limits = firmware.Limits()
    print(f"model: statistical eye at BER {first.ber:g}, {first.noise_mv:g} mV rms receiver noise, "
          f"{first.jitter_ps:g} ps rms random jitter; energy from the model's supply currents")
    print(f"sideband: receiver window {sideband.WINDOW_CYCLES} cycles after each request, request "
          f"{limits.settle_cycles} cycles after a code change, answer awaited {limits.answer_cycles} cycles, "
          f"at most 3 requests a code")
    for name, outcome in result.outcomes.items():
        case, trained, codes = outcome.case, outcome.training, outcome.training.codes
        margin = result.margins[name]
        print(f"{name}: {case.trace} trace, target {case.height_mv:g} mV and {case.width_ui:g} UI, "
              f"{trained.status_name}, {trained.codes_tried} codes tried in {trained.requests} requests "
              f"({trained.repeats} repeated); swing {codes.swing}, "
              f"pe_en {codes.pe_en}, pe_i {codes.pe_i}, pe_dur {codes.pe_dur}, "
              f"trims {' '.join(str(t) for t in codes.trims)}")
        print(f"{name}_requests = {trained.requests}")
        print(f"{name}_height_mv = {margin.height_mv:.2f}")
        print(f"{name}_width_ui = {margin.width_ui:.3f}")
        print(f"{name}_energy_pj_per_bit = {result.energy_pj_per_bit[name]:.3f}")
        print(f"{name}_logic_cycles = {outcome.cycles}")
        print(f"{name}_logic_cpu_s = {outcome.cpu_s:.1f}")

    trained = {name: result.outcomes[name].training for name in ("long", "short")}
    for name, entry in trained.items():
        print(f"{name}_trained = {int(entry.ok)}")
    if all(entry.ok for entry in trained.values()):
        print(f"short_saving_pct = {result.short_saving_pct:.2f}")
    else:
        failed = ", ".join(name for name, entry in trained.items() if not entry.ok)
        print(f"note: no short_saving_pct, because no code clears the target on the {failed} trace")
    print(f"no_code_reported = {result.no_code_reported}")
    print(f"cpu seconds at {corner}: driver runs {result.driver_cpu_s:.1f}, phase runs {result.phase_cpu_s:.1f}, "
          f"logic and firmware {result.logic_cpu_s:.1f}")


def training_command(arguments):
    from mertx import firmware, link, logicsim, phasebench, training

    environment = signoff_environment()
    try:
        result = training.train_corner(
            environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], Path(environment["SIGNOFF_DIR"]),
            float(environment["SIGNOFF_VDD"]), environment["SIGNOFF_CORNER"],
        )
    except (training.TrainingError, link.LinkError, logicsim.LogicSimError, firmware.FirmwareError,
            phasebench.BenchError) as error:
        raise BenchError(str(error)) from error
    print_training(environment["SIGNOFF_CORNER"], result)
    plot_training(environment, result)
    return 0


def plot_training(environment, result):
    """The firmware's search and the bathtub of the trained long-trace code, into the run folder."""
    from mertx import firmware, link, plots

    work = Path(environment["SIGNOFF_DIR"])
    corner = environment["SIGNOFF_CORNER"]
    outcome = result.outcomes["long"]
    plots.plot_search(outcome.answers, firmware.TARGET_HEIGHT_MV, firmware.TARGET_WIDTH_UI,
                      work / "training.png", f"long-trace training on the model, {corner}")
    if not outcome.training.ok:
        return
    model = link.LinkModel(link.DriverModel.load(work / "driver_model.json"), "long")
    phase, log10_ber = plots.bathtub(model.pulse_response(outcome.training.codes), link.TIME_STEP, link.UI)
    plots.plot_bathtub(phase, log10_ber, work / "bathtub.png",
                       f"model bathtub, long trace, trained code, {corner}, 1 mV rms noise, no jitter")


def phase_command(arguments):
    import resource

    from mertx import logicsim, phasebench

    environment = signoff_environment()
    work = Path(environment["SIGNOFF_DIR"])
    bench = phasebench.PhaseBench(work, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                                  float(environment["SIGNOFF_VDD"]))
    try:
        found, extremes, timing, results = phasebench.run_cases(bench, logicsim.calibrate_all)
    except (phasebench.BenchError, logicsim.LogicSimError) as error:
        raise BenchError(str(error)) from error
    finally:
        bench.close()

    for case in results:
        state = "done" if case.done and not case.fail else "failed"
        print(f"{case.name}: skew {' '.join(f'{s:+g}' for s in case.skew)} ps, calibration {state} "
              f"in {case.cycles} cycles, trims {' '.join(str(t) for t in case.trims)}; "
              f"UIs before {' '.join(f'{ui:.1f}' for ui in case.before)} ps (model), "
              f"after {' '.join(f'{ui:.1f}' for ui in case.lane_ui_ps)} ps (mean of each lane), "
              f"{case.serial.intervals.size} UIs measured")
    for name, value in phasebench.figures(found, extremes, timing, results):
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


MODEL_CODES = (
    lane.Codes(),
    lane.Codes(pe_en=0),
    lane.Codes(swing=0, pe_en=0),
    lane.Codes(swing=7, pe_en=0),
    lane.Codes(swing=3, pe_i=3, pe_dur=7),
    lane.Codes(swing=7, pe_i=3, pe_dur=7),
)


def code_name(codes):
    return f"s{codes.swing}e{codes.pe_en}i{codes.pe_i}d{codes.pe_dur}"


def model_command(arguments):
    import time

    from mertx import link

    environment = signoff_environment()
    work = Path(environment["SIGNOFF_DIR"])
    vdd = float(environment["SIGNOFF_VDD"])
    corner = environment["SIGNOFF_CORNER"]
    try:
        driver = link.characterise_driver(
            environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], work / "driver", vdd, corner)
        driver.save(work / "driver.json")
        driver = link.DriverModel.load(work / "driver.json")
    except link.LinkError as error:
        raise BenchError(str(error)) from error

    print(f"driver at {corner}: Norton source from transistor runs of tx_predrv, tx_pulsegen, tx_driver, "
          f"tx_cmfb, tx_bias and tx_pad, reference codes {driver.reference}")
    print(f"characterisation_cpu_s = {driver.cpu_seconds:.1f}")
    for swing in range(link.SWING_CODES):
        print(f"norton_ma_swing{swing} = {driver.norton_ma(swing):.3f}")
    for current in range(link.CURRENT_CODES):
        print(f"pulse_strength_pe_i{current} = {driver.pulse_strength(current):.3f}")
    print(f"output_ohm_1ghz = {abs(driver.output_impedance([1e9])[0]):.2f}")

    reset = lane.Codes()
    models = {trace: link.LinkModel(driver, trace) for trace in ("long", "short")}
    first = models["long"].margin(reset)
    print(f"statistical eye at BER {first.ber:g} with {first.noise_mv:g} mV rms receiver noise and "
          f"{first.jitter_ps:g} ps rms random jitter; PRBS7 eye by superposition, threshold 0 V")
    for trace, model in models.items():
        margin = model.margin(reset)
        height, width = model.prbs7_eye(reset)
        print(f"{trace}_stat_height_mv = {margin.height_mv:.2f}")
        print(f"{trace}_stat_width_ui = {margin.width_ui:.3f}")
        print(f"{trace}_prbs7_height_mv = {height:.2f}")
        print(f"{trace}_prbs7_width_ui = {width:.3f}")
        print(f"{trace} sideband at the reset codes: {model.sideband(reset)}")

    print("supplies at the reset codes: " + ", ".join(f"{key} {name}" for key, name in link.SUPPLY_BLOCKS.items()))
    for supply, current in driver.supply_split_ma(reset).items():
        print(f"supply_ma_{supply} = {current:.3f}")
    for codes in MODEL_CODES:
        name = code_name(codes)
        print(f"supply_ma_{name} = {driver.supply_current_ma(codes):.3f}")
        print(f"energy_pj_{name} = {models['long'].energy_pj_per_bit(codes):.3f}")
        for trace, model in models.items():
            margin = model.margin(codes)
            print(f"{trace}_stat_height_mv_{name} = {margin.height_mv:.2f}")
            print(f"{trace}_stat_width_ui_{name} = {margin.width_ui:.3f}")
    print("energy covers driver, pads, bias, reference, common-mode amplifier, pre-driver and pulse generator, "
          "at a transition density of 0.5; clock buffers, serialiser and gearbox are not included")

    # fresh codes, so the cache does not hide the cost of a query
    start = time.process_time()
    queries = [lane.Codes(swing=s, pe_en=1, pe_i=i, pe_dur=5) for s in range(8) for i in (0, 2)]
    for codes in queries:
        models["long"].margin(codes)
    print(f"margin_query_ms = {(time.process_time() - start) / len(queries) * 1e3:.1f}")

    if arguments.check:
        for trace in arguments.check:
            deck = link.check_deck(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], vdd, reset,
                                   ROOT / "benches" / "channel" / f"trace_{trace}.spice", trace,
                                   f"check_{trace}.dat", driver.polarity)
            (work / f"check_{trace}.sp").write_text(deck)
            try:
                link.run_ngspice(work, f"check_{trace}.sp", f"check_{trace}.log")
            except link.LinkError as error:
                raise BenchError(str(error)) from error
            data = spiceio.read_wrdata(work / f"check_{trace}.dat")
            transistor, model = link.check_eyes(data, models[trace], reset, trace)
            print(f"{trace} check: PRBS7 from a static start, {link.CHECK_LEAD_BITS} bits before the "
                  f"{link.PRBS7_PERIOD} compared, transistors against the model on the same bits")
            print(f"{trace}_check_height_mv = {transistor[0]:.2f}")
            print(f"{trace}_check_width_ui = {transistor[1]:.3f}")
            print(f"{trace}_check_bit_errors = {transistor[2]}")
            print(f"{trace}_check_model_height_mv = {model[0]:.2f}")
            print(f"{trace}_check_model_width_ui = {model[1]:.3f}")
            print(f"{trace}_check_error_pct = {100 * (model[0] - transistor[0]) / transistor[0]:.2f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench.py")
    commands = parser.add_subparsers(dest="command", required=True)
    lane_parser = commands.add_parser("lane")
    lane_parser.add_argument("--trace", default="long", choices=("long", "short"))
    lane_parser.add_argument("--standin", default="", help="cells replaced by behavioural stand-ins")
    lane_parser.add_argument("--codes", default="trained", choices=("trained", "given"),
                             help="train on the model at the corner, or take the codes below")
    defaults = lane.Codes()
    lane_parser.add_argument("--swing", type=int, default=defaults.swing)
    lane_parser.add_argument("--pe-en", type=int, default=defaults.pe_en)
    lane_parser.add_argument("--pe-i", type=int, default=defaults.pe_i)
    lane_parser.add_argument("--pe-dur", type=int, default=defaults.pe_dur)
    lane_parser.add_argument("--trim", type=int, nargs=4, default=list(defaults.trims))
    lane_parser.add_argument("--no-package", action="store_true",
                             help="ideal supplies on chip, no bond wires or decoupling, for comparison")
    lane_parser.add_argument("--no-wires", action="store_true",
                             help="no wire capacitance between blocks, for comparison")
    lane_parser.set_defaults(run=lane_command)
    commands.add_parser("training").set_defaults(run=training_command)
    commands.add_parser("phase").set_defaults(run=phase_command)
    model_parser = commands.add_parser("model")
    model_parser.add_argument("--check", nargs="*", default=[], choices=("long", "short"),
                              help="traces on which a transistor PRBS7 run checks the model's eye")
    model_parser.set_defaults(run=model_command)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"{arguments.command} failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
