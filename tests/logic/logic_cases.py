import sys
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, First, ReadOnly, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))

from mertx.logicsim import (  # noqa: E402
    REGISTERS, ComparatorMonitor, Record, SpiMaster, field_bits, field_code, field_value, read_signal, reset,
    run_calibration,
)
from mertx.phase import PhaseModel  # noqa: E402
from mertx.prbs import prbs7, prbs31  # noqa: E402

STEP_PS = 2.2
SKEW_PS = 30

# a converged loop leaves every UI within this of 500 ps on the linear model
UI_BOUND_PS = 2 * STEP_PS

# time-outs of mertx_sequencer, in clk250 cycles
BIAS_TIMEOUT = 1 << 14
CAL_TIMEOUT = 1 << 22

WRITE_VALUES = (0xFF, 0x00, 0xA5, 0x5A)


def state_code(name):
    return field_code("SEQ", "state", name)


async def settled_bytes(dut, count):
    """b at each of the next count rises of the buffered clock that launches it, read after the rise."""
    captured = []
    for _ in range(count):
        await RisingEdge(dut.clk250_buffered)
        await ReadOnly()
        captured.append(read_signal(dut.b))
    await Timer(1, unit="ns")
    return captured


async def read_all(spi):
    return {name: await spi.read_register(name) for name in REGISTERS}


async def drive_lane(dut, spi, release=True):
    """Bring the sequencer to ready, because b0..b7 carry nothing while the driver is off."""
    if release:
        await reset(dut, bias_ok=1)
    monitor = ComparatorMonitor(dut, PhaseModel.linear(STEP_PS))
    monitor.start()
    result = await run_calibration(dut, spi, 10, 4)
    await monitor.stop()
    if not result.done or result.fail:
        raise AssertionError(f"bring-up calibration ended with done {result.done}, fail {result.fail}")


async def calibrate_case(dut, record, model, settle=10, count=4):
    await reset(dut)
    monitor = ComparatorMonitor(dut, model)
    monitor.start()
    result = await run_calibration(dut, SpiMaster(dut), settle, count)
    await monitor.stop()
    record.check("strobes", monitor.strobes > 0, f"{monitor.strobes} strobes answered")
    return result


def check_converged(record, model, result):
    record.check("done", result.done and not result.fail, f"done {result.done}, fail {result.fail}, sat {result.sat}")
    record.check("trim0", result.trims[0] == 32, f"trim0 {result.trims[0]}")
    intervals = model.ui_ps(result.trims)
    worst = max(abs(ui - 500) for ui in intervals)
    record.check(
        "ui", worst <= UI_BOUND_PS,
        f"trims {result.trims}, UIs {' '.join(f'{ui:.1f}' for ui in intervals)} ps, worst {worst:.1f} ps "
        f"against {UI_BOUND_PS:.1f}, {result.cycles} cycles",
    )


# calibration around the phase model

@cocotb.test()
async def calibration_no_skew(dut):
    record = Record("calibration_no_skew", dut._log)
    model = PhaseModel.linear(STEP_PS)
    check_converged(record, model, await calibrate_case(dut, record, model))


@cocotb.test()
@cocotb.parametrize(phase=[0, 1, 2, 3], skew=[SKEW_PS, -SKEW_PS])
async def calibration_skew(dut, phase, skew):
    record = Record(f"calibration_skew_ph{phase}_{skew:+d}ps", dut._log)
    skews = [0, 0, 0, 0]
    skews[phase] = skew
    model = PhaseModel.linear(STEP_PS, tuple(skews))
    check_converged(record, model, await calibrate_case(dut, record, model))


# the offset moves the pattern's and the complement's crossings apart, so a loop that
# works from one decision alone stops off centre
@cocotb.test()
@cocotb.parametrize(offset_mv=[10, -10])
async def calibration_offset(dut, offset_mv):
    record = Record(f"calibration_offset_{offset_mv:+d}mv", dut._log)
    model = PhaseModel.linear(STEP_PS, (0, -8, 12, 5), offset_v=offset_mv * 1e-3, ripple_v=1e-4)
    check_converged(record, model, await calibrate_case(dut, record, model))


@cocotb.test()
@cocotb.parametrize((("phase", "skew", "saturated"), [(1, -100, "trim1"), (2, 100, "trim2"), (3, 100, "trim3")]))
async def calibration_out_of_range(dut, phase, skew, saturated):
    record = Record(f"calibration_out_of_range_ph{phase}_{skew:+d}ps", dut._log)
    skews = [0, 0, 0, 0]
    skews[phase] = skew
    result = await calibrate_case(dut, record, PhaseModel.linear(STEP_PS, tuple(skews)))
    expected = field_code("CAL", "sat", saturated)
    record.check("done_and_fail", result.fail and result.done, f"done {result.done}, fail {result.fail}")
    record.check("sat", result.sat == expected, f"sat {result.sat}, expected {expected} ({saturated})")
    record.check("trims_kept", result.trims == (32, 32, 32, 32), f"trims {result.trims} after the failure")


# write of CAL.start, read back through the write mask

@cocotb.test()
async def cal_start_read_back(dut):
    record = Record("cal_start_read_back", dut._log)
    await reset(dut, bias_ok=1)
    monitor = ComparatorMonitor(dut, PhaseModel.linear(STEP_PS))
    monitor.start()
    spi = SpiMaster(dut)
    await run_calibration(dut, spi, 10, 4)
    written = REGISTERS["CAL"]["fields"]["start"][1]
    mask = REGISTERS["CAL"]["wmask"]
    await spi.write_register("CAL", written)
    read = await spi.read_register("CAL")
    record.check("masked_read_back", read & mask == written & mask,
                 f"wrote {written:#04x}, read {read:#04x}, mask {mask:#04x}")
    record.check("busy", field_value("CAL", "busy", read) == 1, f"CAL read {read:#04x} just after the start")
    record.check("start_clears", field_value("CAL", "start", read) == 0, f"CAL read {read:#04x}")
    await First(RisingEdge(dut.dut.loop_finish), Timer(1 << 22, unit="ns"))
    await ClockCycles(dut.clk250, 2)
    read = await spi.read_register("CAL")
    record.check("done", field_value("CAL", "done", read) == 1, f"CAL read {read:#04x} at the end")
    state, _ = await sequencer_state(spi)
    record.check("ready", state == state_code("ready"), f"state {state} after a calibration started in ready")
    await monitor.stop()


@cocotb.test()
async def cal_start_needs_ready(dut):
    """The loop measures the driven lane, so CAL.start does nothing while the sequencer is idle."""
    record = Record("cal_start_needs_ready", dut._log)
    await reset(dut, bias_ok=1)
    spi = SpiMaster(dut)
    await spi.write_register("CAL", REGISTERS["CAL"]["fields"]["start"][1])
    await ClockCycles(dut.clk250, 100)
    read = await spi.read_register("CAL")
    record.check("not_started", read_signal(dut.dut.loop_busy) == 0 and read == REGISTERS["CAL"]["reset"],
                 f"loop busy {read_signal(dut.dut.loop_busy)}, CAL {read:#04x}")


# registers

@cocotb.test()
async def register_reset_values(dut):
    record = Record("register_reset_values", dut._log)
    await reset(dut)
    values = await read_all(SpiMaster(dut))
    for name, read in values.items():
        expected = REGISTERS[name]["reset"]
        record.check(name, read == expected, f"read {read:#04x}, reset {expected:#04x}")
    ports = {name: read_signal(getattr(dut, name)) for name in
             ("trim0", "trim1", "trim2", "trim3", "swing", "pe_en", "pe_i", "pe_dur", "drv_en", "bias_en", "b")}
    expected_ports = {
        "trim0": 32, "trim1": 32, "trim2": 32, "trim3": 32,
        "swing": field_value("SWING", "swing", REGISTERS["SWING"]["reset"]),
        # held low while the driver is off, whatever PE holds
        "pe_en": 0,
        "pe_i": field_value("PE", "pe_i", REGISTERS["PE"]["reset"]),
        "pe_dur": field_value("PE", "pe_dur", REGISTERS["PE"]["reset"]),
        "drv_en": 0, "bias_en": 0, "b": 0,
    }
    for name, expected in expected_ports.items():
        record.check(f"port_{name}", ports[name] == expected, f"{name} {ports[name]}, expected {expected}")


@cocotb.test()
async def register_read_back(dut):
    record = Record("register_read_back", dut._log)
    await reset(dut)
    spi = SpiMaster(dut)
    for name, register in REGISTERS.items():
        mask = register["wmask"]
        keep = register["reset"] & ~mask
        starts = sum(bits[1] for field, bits in register["fields"].items() if bits[2] == "sc")
        for written in WRITE_VALUES:
            # start bits are left out here because they begin a calibration or a bring-up
            written &= ~starts
            await spi.write_register(name, written)
            read = await spi.read_register(name)
            expected = (written & mask) | keep
            record.check(f"{name}_{written:02x}", read == expected,
                         f"wrote {written:#04x}, read {read:#04x}, expected {expected:#04x}")
        await spi.write_register(name, register["reset"])

    # fields reach their ports
    await spi.write_register("SWING", 0xA5)
    pe = field_bits("PE", "pe_en", 0) | field_bits("PE", "pe_i", 2) | field_bits("PE", "pe_dur", 5)
    await spi.write_register("PE", pe)
    for k, code in enumerate((7, 21, 42, 63)):
        await spi.write_register(f"TRIM{k}", code)
    # CTRL has no enable, so nothing written there turns the driver or bias on
    await spi.write_register("CTRL", 0xFF)
    await ClockCycles(dut.clk250, 2)
    observed = {name: read_signal(getattr(dut, name)) for name in
                ("swing", "pe_en", "pe_i", "pe_dur", "trim0", "trim1", "trim2", "trim3", "drv_en", "bias_en")}
    expected = {"swing": 5, "pe_en": 0, "pe_i": 2, "pe_dur": 5, "trim0": 7, "trim1": 21, "trim2": 42, "trim3": 63,
                "drv_en": 0, "bias_en": 0}
    for name, value in expected.items():
        record.check(f"port_{name}", observed[name] == value, f"{name} {observed[name]}, expected {value}")


@cocotb.test()
async def bad_frames(dut):
    record = Record("bad_frames", dut._log)
    await reset(dut)
    spi = SpiMaster(dut)
    before = await read_all(spi)
    swing = REGISTERS["SWING"]["address"]
    cal = REGISTERS["CAL"]["address"]

    frames = {
        "short_15": spi.word(swing, 0x05)[:15],
        "short_8": spi.word(swing, 0x05)[:8],
        "long_17": spi.word(swing, 0x05) + [1],
        "long_cal_start": spi.word(cal, 0x01) + [0],
        "empty": [],
    }
    for label, bits in frames.items():
        await spi.frame(bits)
        after = await read_all(spi)
        changed = {name: after[name] for name in after if after[name] != before[name]}
        record.check(label, not changed, f"changed: {changed}" if changed else "nothing changed")
    record.check("no_calibration", read_signal(dut.dut.loop_busy) == 0 and read_signal(dut.dut.loop_done) == 0,
                 "a long frame to CAL started no calibration")

    known = {register["address"] for register in REGISTERS.values()}
    for address in (0x0C, 0x3F, 0x55, 0x7F):
        assert address not in known
        await spi.write(address, 0xFF)
        after = await read_all(spi)
        changed = {name: after[name] for name in after if after[name] != before[name]}
        record.check(f"write_{address:02x}", not changed, f"changed: {changed}" if changed else "nothing changed")
        read = await spi.read(address)
        record.check(f"read_{address:02x}", read == 0, f"read {read:#04x}")


# data sources

async def prbs_stream(dut, prbs31_on, count):
    spi = SpiMaster(dut)
    await drive_lane(dut, spi)
    code = field_code("CTRL", "src", "prbs")
    await spi.write_register("CTRL", field_bits("CTRL", "src", code) | field_bits("CTRL", "prbs31", int(prbs31_on)))
    await ClockCycles(dut.clk250, 4)
    captured = await settled_bytes(dut, count)
    return [((byte >> j) & 1) if byte is not None else None for byte in captured for j in range(8)]


def check_prbs(record, bits, length, generator):
    record.check("known", None not in bits, "every bit of b known")
    if None in bits:
        return
    seed = sum(bits[length - 1 - k] << k for k in range(length))
    record.check("seed", seed != 0, f"state from the first {length} bits {seed:#x}")
    if seed == 0:
        return
    expected = generator(len(bits) - length, seed=seed).tolist()
    errors = sum(a != b for a, b in zip(bits[length:], expected))
    record.check("polynomial", errors == 0, f"{errors} of {len(expected)} bits differ from model/mertx/prbs.py")


@cocotb.test()
async def prbs7_source(dut):
    record = Record("prbs7_source", dut._log)
    check_prbs(record, await prbs_stream(dut, False, 64), 7, prbs7)


@cocotb.test()
async def prbs31_source(dut):
    record = Record("prbs31_source", dut._log)
    check_prbs(record, await prbs_stream(dut, True, 128), 31, prbs31)


@cocotb.test()
async def pattern_source(dut):
    record = Record("pattern_source", dut._log)
    spi = SpiMaster(dut)
    await drive_lane(dut, spi)
    await spi.write_register("PATTERN", 0x3)
    await spi.write_register("CTRL", field_bits("CTRL", "src", field_code("CTRL", "src", "pattern")))
    captured = await settled_bytes(dut, 8)
    record.check("both_halves", all(byte == 0x33 for byte in captured),
                 f"b {[hex(b) for b in captured if b is not None]}")


# words through the gearbox, reset released in two cycles of the word

def word_at(index):
    return ((0xA0 + index % 16) << 8) | (0x10 + index % 16)


async def drive_words(dut, words):
    # each word is launched 1 ns after the rise that starts it, wsync high for its first rise
    index = 0
    while index < words:
        await RisingEdge(dut.clk250)
        await Timer(1, unit="ns")
        dut.w.value = word_at(index)
        dut.wsync.value = 1
        await RisingEdge(dut.clk250)
        await Timer(1, unit="ns")
        dut.wsync.value = 0
        index += 1


@cocotb.test()
async def reset_release_alignment(dut):
    record = Record("reset_release_alignment", dut._log)
    for release in (5, 6):
        await reset(dut, release_cycle=0)
        dut.rst_n.value = 0
        await RisingEdge(dut.clk250)
        words = cocotb.start_soon(drive_words(dut, 1 << 30))
        await ClockCycles(dut.clk250, release)
        await Timer(2, unit="ns")
        dut.rst_n.value = 1
        await ClockCycles(dut.clk250, 4)
        await drive_lane(dut, SpiMaster(dut), release=False)
        captured = await settled_bytes(dut, 48)
        words.cancel()
        await Timer(1, unit="ns")

        # the capture begins at any cycle of the word, so it is read from the first low byte on
        low = next((k for k, byte in enumerate(captured) if byte is not None and byte >> 4 == 0x1), len(captured))
        started = captured[low:]
        pairs = [(started[2 * k], started[2 * k + 1]) for k in range(len(started) // 2)]
        record.check(f"release_{release}_words", len(pairs) >= 16, f"{len(pairs)} words seen")
        first = next((k for k in range(16) if word_at(k) & 0xFF == (pairs[0][0] if pairs else -1)), None)
        aligned = first is not None and all(
            pair == (word_at(first + k) & 0xFF, word_at(first + k) >> 8) for k, pair in enumerate(pairs))
        record.check(f"release_{release}_low_byte_first", aligned,
                     "bytes " + " ".join(f"{b:02x}" for b in started[:12]))


# bring-up sequencer

async def sequencer_state(spi):
    value = await spi.read_register("SEQ")
    return field_value("SEQ", "state", value), field_value("SEQ", "flag", value)


@cocotb.test()
async def sequencer_bias_timeout(dut):
    record = Record("sequencer_bias_timeout", dut._log)
    await reset(dut, bias_ok=0)
    spi = SpiMaster(dut)
    await spi.write_register("SEQ", REGISTERS["SEQ"]["fields"]["start"][1])
    state, flags = await sequencer_state(spi)
    record.check("bias_step", state == state_code("bias") and read_signal(dut.bias_en) == 1
                 and read_signal(dut.drv_en) == 0, f"state {state}, bias_en {read_signal(dut.bias_en)}")
    await ClockCycles(dut.clk250, BIAS_TIMEOUT)
    state, flags = await sequencer_state(spi)
    record.check("halt", state == state_code("halt"), f"state {state}")
    record.check("flag", flags == field_code("SEQ", "flag", "bias_timeout"), f"flag {flags}")
    record.check("driver_off", read_signal(dut.drv_en) == 0 and read_signal(dut.bias_en) == 0,
                 f"drv_en {read_signal(dut.drv_en)}, bias_en {read_signal(dut.bias_en)}")


@cocotb.test()
async def sequencer_bias_lost(dut):
    record = Record("sequencer_bias_lost", dut._log)
    await reset(dut, bias_ok=1)
    spi = SpiMaster(dut)
    await spi.write_register("SEQ", REGISTERS["SEQ"]["fields"]["start"][1])
    state, _ = await sequencer_state(spi)
    record.check("driver_step", state == state_code("driver") and read_signal(dut.drv_en) == 1, f"state {state}")
    dut.bias_ok.value = 0
    await ClockCycles(dut.clk250, 8)
    state, flags = await sequencer_state(spi)
    record.check("halt", state == state_code("halt"), f"state {state}")
    record.check("flag", flags == field_code("SEQ", "flag", "bias_lost"), f"flag {flags}")
    record.check("driver_off", read_signal(dut.drv_en) == 0, f"drv_en {read_signal(dut.drv_en)}")


async def bring_up(dut, model):
    await reset(dut, bias_ok=0)
    monitor = ComparatorMonitor(dut, model)
    monitor.start()
    spi = SpiMaster(dut)
    await spi.write_register("SEQ", REGISTERS["SEQ"]["fields"]["start"][1])
    await ClockCycles(dut.clk250, 100)
    dut.bias_ok.value = 1
    await First(RisingEdge(dut.dut.loop_finish), Timer((1 << 22) * 4, unit="ns"))
    await ClockCycles(dut.clk250, 4)
    state, flags = await sequencer_state(spi)
    status = await spi.read_register("CAL")
    trims = tuple([await spi.read_register(f"TRIM{k}") for k in range(4)])
    await monitor.stop()
    return state, flags, status, trims


@cocotb.test()
async def sequencer_bring_up(dut):
    record = Record("sequencer_bring_up", dut._log)
    model = PhaseModel.linear(STEP_PS, (0, 12, -9, 20))
    state, flags, status, trims = await bring_up(dut, model)
    record.check("ready", state == state_code("ready") and flags == 0, f"state {state}, flag {flags}")
    record.check("driver_on", read_signal(dut.drv_en) == 1 and read_signal(dut.bias_en) == 1,
                 f"drv_en {read_signal(dut.drv_en)}")
    record.check("cal_done", field_value("CAL", "done", status) == 1, f"CAL {status:#04x}")
    worst = max(abs(ui - 500) for ui in model.ui_ps(trims))
    record.check("ui", worst <= UI_BOUND_PS, f"trims {trims}, worst UI error {worst:.1f} ps")


@cocotb.test()
async def sequencer_calibration_fails(dut):
    record = Record("sequencer_calibration_fails", dut._log)
    state, flags, status, trims = await bring_up(dut, PhaseModel.linear(STEP_PS, (0, 0, 100, 0)))
    record.check("halt", state == state_code("halt"), f"state {state}")
    record.check("flag", flags == field_code("SEQ", "flag", "cal_fail"), f"flag {flags}")
    record.check("driver_off", read_signal(dut.drv_en) == 0, f"drv_en {read_signal(dut.drv_en)}")
    record.check("sat", field_value("CAL", "sat", status) == field_code("CAL", "sat", "trim2"), f"CAL {status:#04x}")


@cocotb.test()
async def sequencer_calibration_timeout(dut):
    """The longest settle and count codes with a silent comparator outlast the calibration step."""
    record = Record("sequencer_calibration_timeout", dut._log)
    await reset(dut, bias_ok=1)
    spi = SpiMaster(dut)
    longest = field_bits("CALCFG", "settle", 15) | field_bits("CALCFG", "count", 15)
    await spi.write_register("CALCFG", longest)
    await spi.write_register("SEQ", REGISTERS["SEQ"]["fields"]["start"][1])
    await First(RisingEdge(dut.dut.seq_halted), Timer((CAL_TIMEOUT + 1024) * 4 + 4096, unit="ns"))
    busy = read_signal(dut.dut.loop_busy)
    await ClockCycles(dut.clk250, 4)
    state, flags = await sequencer_state(spi)
    status = await spi.read_register("CAL")
    record.check("halt", state == state_code("halt"), f"state {state}")
    record.check("flag", flags == field_code("SEQ", "flag", "cal_timeout"), f"flag {flags}")
    record.check("loop_aborted", busy == 1 and read_signal(dut.dut.loop_busy) == 0,
                 f"loop busy {busy} at the time-out, {read_signal(dut.dut.loop_busy)} after")
    record.check("aborted", (field_value("CAL", "done", status), field_value("CAL", "fail", status),
                             field_value("CAL", "sat", status)) == (1, 1, 0), f"CAL {status:#04x}")
    record.check("driver_off", read_signal(dut.drv_en) == 0 and read_signal(dut.bias_en) == 0,
                 f"drv_en {read_signal(dut.drv_en)}, bias_en {read_signal(dut.bias_en)}")


# stop, the bias watch and a lane held still

START = REGISTERS["SEQ"]["fields"]["start"][1]
STOP = REGISTERS["SEQ"]["fields"]["stop"][1]
OFF = {"drv_en": 0, "bias_en": 0, "pe_en": 0, "b": 0, "loop_busy": 0}

# bias_ok and the bus reach the sequencer through their synchronisers, then drv_en and b follow
# a cycle apart
REACTION_CYCLES = 8
WATCH_CYCLES = 1000


def lane_outputs(dut):
    return {name: read_signal(getattr(dut, name)) for name in ("drv_en", "bias_en", "pe_en", "b")} | {
        "loop_busy": read_signal(dut.dut.loop_busy)}


async def until(dut, condition, limit):
    """Wait for a clk250 rise after which condition() holds, at most limit cycles."""
    for _ in range(limit):
        await RisingEdge(dut.clk250)
        await ReadOnly()
        if condition():
            break
    await Timer(1, unit="ns")
    return condition()


async def changes(dut, signals, cycles):
    """Count the value changes of the given ports over the next cycles."""
    count = 0

    async def watch(signal):
        nonlocal count
        while True:
            await signal.value_change
            count += 1

    watchers = [cocotb.start_soon(watch(signal)) for signal in signals]
    await ClockCycles(dut.clk250, cycles)
    for watcher in watchers:
        watcher.cancel()
    return count


def in_state(dut, name):
    return lambda: read_signal(dut.dut.seq_state) == state_code(name)


async def enter_step(dut, spi, step):
    """Take the sequencer to the step; returns the comparator monitor if one runs."""
    monitor = None
    if step in ("bias", "halt"):
        await reset(dut, bias_ok=0)
        await spi.write_register("SEQ", START)
        if step == "halt":
            await until(dut, in_state(dut, "halt"), BIAS_TIMEOUT + 64)
    elif step == "ready":
        await drive_lane(dut, spi)
    else:
        await reset(dut, bias_ok=1)
        monitor = ComparatorMonitor(dut, PhaseModel.linear(STEP_PS, (0, 12, -9, 20)))
        monitor.start()
        await spi.write_register("SEQ", START)
    return monitor


@cocotb.test()
@cocotb.parametrize(step=["bias", "driver", "cal", "ready", "halt"])
async def sequencer_stop(dut, step):
    record = Record(f"sequencer_stop_in_{step}", dut._log)
    spi = SpiMaster(dut)
    monitor = await enter_step(dut, spi, step)
    flag_before = field_value("SEQ", "flag", await spi.read_register("SEQ")) if step == "halt" else 0
    stopped_in = []

    # the stop frame is shifted at once and released inside the step
    async def release():
        if step == "cal":
            await loop_measuring(dut, MEASURE_STROBE, strobes=4)
        stopped_in.append(read_signal(dut.dut.seq_state))

    await spi.write_register("SEQ", STOP, release)
    await ClockCycles(dut.clk250, REACTION_CYCLES)
    state, flag = await sequencer_state(spi)
    status = await spi.read_register("CAL")
    outputs = lane_outputs(dut)
    record.check("stopped_in_step", stopped_in == [state_code(step)], f"state {stopped_in} when the stop committed")
    record.check("idle", state == state_code("idle"), f"state {state}")
    record.check("lane_off", outputs == OFF, f"{outputs}")
    record.check("flag", flag == flag_before, f"flag {flag}, {flag_before} before the stop")
    if step == "cal":
        record.check("loop_aborted", (field_value("CAL", "busy", status), field_value("CAL", "done", status),
                                      field_value("CAL", "fail", status), field_value("CAL", "sat", status))
                     == (0, 1, 1, 0), f"CAL {status:#04x}")
        strobes = monitor.strobes
    record.check("stop_clears", field_value("SEQ", "stop", await spi.read_register("SEQ")) == 0, "SEQ.stop reads 0")

    # a bias that comes up after the stop must not start the lane
    dut.bias_ok.value = 1
    await ClockCycles(dut.clk250, WATCH_CYCLES)
    state, _ = await sequencer_state(spi)
    outputs = lane_outputs(dut)
    record.check("stays_idle", state == state_code("idle") and outputs == OFF,
                 f"state {state}, {outputs} {WATCH_CYCLES} cycles after bias_ok rose")
    if monitor is not None:
        record.check("no_strobes", step != "cal" or monitor.strobes == strobes,
                     f"{monitor.strobes - strobes if step == 'cal' else 0} strobes after the stop")
        await monitor.stop()

    # only SEQ.start leaves idle
    await spi.write_register("SEQ", START)
    state, flag = await sequencer_state(spi)
    record.check("start_leaves_idle", state in (state_code("driver"), state_code("cal")) and flag == 0,
                 f"state {state}, flag {flag} after SEQ.start")


@cocotb.test()
@cocotb.parametrize(step=["driver", "cal", "ready"])
async def sequencer_bias_lost_after_bias_step(dut, step):
    record = Record(f"sequencer_bias_lost_in_{step}", dut._log)
    spi = SpiMaster(dut)
    monitor = await enter_step(dut, spi, step)
    if step == "driver":
        await until(dut, in_state(dut, "driver"), 64)
    elif step == "cal":
        await loop_measuring(dut, MEASURE_STROBE, strobes=4)
    lost_in = read_signal(dut.dut.seq_state)
    dut.bias_ok.value = 0
    await ClockCycles(dut.clk250, REACTION_CYCLES)
    outputs = lane_outputs(dut)
    strobes = monitor.strobes if monitor is not None else 0
    state, flag = await sequencer_state(spi)
    status = await spi.read_register("CAL")
    record.check("lost_in_step", lost_in == state_code(step), f"state {lost_in} when bias_ok fell")
    record.check("halt", state == state_code("halt"), f"state {state}")
    record.check("flag", flag == field_code("SEQ", "flag", "bias_lost"), f"flag {flag}")
    record.check("lane_off", outputs == OFF, f"{outputs} {REACTION_CYCLES} cycles after bias_ok fell")
    if step == "cal":
        record.check("loop_aborted", (field_value("CAL", "done", status), field_value("CAL", "fail", status),
                                      field_value("CAL", "sat", status)) == (1, 1, 0), f"CAL {status:#04x}")
    if monitor is not None:
        await ClockCycles(dut.clk250, 200)
        record.check("no_strobes", monitor.strobes == strobes, f"{monitor.strobes - strobes} strobes after the halt")
        await monitor.stop()


@cocotb.test()
async def halted_lane_holds_still(dut):
    record = Record("halted_lane_holds_still", dut._log)
    spi = SpiMaster(dut)
    await reset(dut, bias_ok=0)
    words = cocotb.start_soon(drive_words(dut, 1 << 30))
    await spi.write_register("PE", field_bits("PE", "pe_en", 1) | field_bits("PE", "pe_i", 3) | field_bits("PE", "pe_dur", 5))
    await spi.write_register("PATTERN", 0x5)
    await spi.write_register("SEQ", START)
    halted = await until(dut, in_state(dut, "halt"), BIAS_TIMEOUT + 64)
    record.check("halt", halted, f"state {read_signal(dut.dut.seq_state)} after the bias time-out")

    # every source in turn, words arriving all the while
    ports = (dut.b, dut.pe_en)
    for source in ("word", "prbs", "pattern"):
        await spi.write_register("CTRL", field_bits("CTRL", "src", field_code("CTRL", "src", source)))
        count = await changes(dut, ports, WATCH_CYCLES)
        outputs = lane_outputs(dut)
        record.check(f"still_{source}", count == 0 and outputs == OFF,
                     f"{count} changes of b or pe_en in {WATCH_CYCLES} cycles, {outputs}")

    # the lane comes up again and calibration sends its patterns
    await spi.write_register("CTRL", field_bits("CTRL", "src", field_code("CTRL", "src", "word")))
    monitor = ComparatorMonitor(dut, PhaseModel.linear(STEP_PS))
    monitor.start()
    dut.bias_ok.value = 1
    await spi.write_register("SEQ", START)
    await First(RisingEdge(dut.dut.loop_busy), Timer(1 << 12, unit="ns"))
    patterns = set()
    while read_signal(dut.dut.loop_busy) == 1 and len(patterns) < 6:
        patterns.add(read_signal(dut.b))
        await ClockCycles(dut.clk250, 64)
    await monitor.stop()
    words.cancel()
    expected = {0x33, 0xCC, 0x99, 0x66}
    record.check("patterns", expected <= patterns, f"b during calibration {sorted(hex(b) for b in patterns if b is not None)}")
    record.check("pe_en_follows", read_signal(dut.pe_en) == 1 and read_signal(dut.drv_en) == 1,
                 f"pe_en {read_signal(dut.pe_en)}, drv_en {read_signal(dut.drv_en)} while driving")


# abort and CALCFG during a search

MEASURE_STROBE = 2
MEASURE_SETTLE = 1
ABORT = REGISTERS["CAL"]["fields"]["abort"][1]
START_TRIMS = (32, 29, 37, 30)


async def loop_measuring(dut, phase, strobes=0, contrast=None):
    """Wait for a clk250 rise at which the loop is in the given measure phase."""
    while True:
        await RisingEdge(dut.clk250)
        await ReadOnly()
        if (read_signal(dut.dut.loop.measure) == phase and (read_signal(dut.dut.loop.strobes) or 0) >= strobes
                and (contrast is None or read_signal(dut.dut.loop.contrast) == contrast)):
            break
    await Timer(1, unit="ns")


async def start_calibration(dut, spi, model):
    """Bring the lane to ready, then start a calibration over the bus from START_TRIMS with a pattern source."""
    await reset(dut, bias_ok=1)
    monitor = ComparatorMonitor(dut, model)
    monitor.start()
    await run_calibration(dut, spi, 10, 4)
    for k, code in enumerate(START_TRIMS):
        await spi.write_register(f"TRIM{k}", code)
    await spi.write_register("PATTERN", 0xF)
    await spi.write_register("CTRL", field_bits("CTRL", "src", field_code("CTRL", "src", "pattern")))
    await spi.write_register("CAL", REGISTERS["CAL"]["fields"]["start"][1])
    return monitor


@cocotb.test()
async def calibration_abort(dut):
    record = Record("calibration_abort", dut._log)
    spi = SpiMaster(dut)
    model = PhaseModel.linear(STEP_PS, (0, 12, -9, 20))
    monitor = await start_calibration(dut, spi, model)

    # abort in the second contrast, once the first has moved trim2
    await loop_measuring(dut, MEASURE_STROBE, strobes=4, contrast=1)
    moved = read_signal(dut.dut.loop.trim2)
    await spi.write_register("CAL", ABORT)
    strobes = monitor.strobes
    await ClockCycles(dut.clk250, 200)
    status = await spi.read_register("CAL")
    trims = tuple([await spi.read_register(f"TRIM{k}") for k in range(4)])
    state, flags = await sequencer_state(spi)
    bytes_after = await settled_bytes(dut, 4)
    record.check("searching", moved not in (None, START_TRIMS[2]), f"trim2 {moved} when the abort was written")
    record.check("ended", (field_value("CAL", "busy", status), field_value("CAL", "done", status),
                           field_value("CAL", "fail", status), field_value("CAL", "sat", status)) == (0, 1, 1, 0),
                 f"CAL {status:#04x}")
    record.check("start_codes", trims == START_TRIMS, f"trims {trims}, started from {START_TRIMS}")
    record.check("strobes_stop", monitor.strobes == strobes, f"{monitor.strobes - strobes} strobes after the abort")
    record.check("still_ready", (state, flags) == (state_code("ready"), 0), f"state {state}, flag {flags}")
    record.check("source_back", all(byte == 0xFF for byte in bytes_after), f"b {bytes_after}")
    record.check("abort_clears", field_value("CAL", "abort", status) == 0, f"CAL {status:#04x}")

    # an abort of an idle loop changes nothing, and the next start runs to the end
    await spi.write_register("CAL", ABORT)
    again = await spi.read_register("CAL")
    record.check("idle_abort", again == status, f"CAL {again:#04x} after a second abort, {status:#04x} before")
    await spi.write_register("CAL", REGISTERS["CAL"]["fields"]["start"][1])
    await First(RisingEdge(dut.dut.loop_finish), Timer((1 << 22) * 4, unit="ns"))
    await ClockCycles(dut.clk250, 2)
    status = await spi.read_register("CAL")
    trims = tuple([await spi.read_register(f"TRIM{k}") for k in range(4)])
    await monitor.stop()
    record.check("restart_converges", field_value("CAL", "done", status) == 1 and field_value("CAL", "fail", status) == 0,
                 f"CAL {status:#04x}")
    worst = max(abs(ui - 500) for ui in model.ui_ps(trims))
    record.check("restart_ui", worst <= UI_BOUND_PS, f"trims {trims}, worst UI error {worst:.1f} ps")


@cocotb.test()
async def sequencer_calibration_abort(dut):
    record = Record("sequencer_calibration_abort", dut._log)
    await reset(dut, bias_ok=1)
    monitor = ComparatorMonitor(dut, PhaseModel.linear(STEP_PS, (0, 12, -9, 20)))
    monitor.start()
    spi = SpiMaster(dut)
    await spi.write_register("SEQ", REGISTERS["SEQ"]["fields"]["start"][1])
    await loop_measuring(dut, MEASURE_STROBE, strobes=4)
    await spi.write_register("CAL", ABORT)
    await ClockCycles(dut.clk250, 4)
    state, flags = await sequencer_state(spi)
    status = await spi.read_register("CAL")
    await monitor.stop()
    record.check("halt", state == state_code("halt"), f"state {state}")
    record.check("flag", flags == field_code("SEQ", "flag", "cal_aborted"), f"flag {flags}")
    record.check("aborted", (field_value("CAL", "done", status), field_value("CAL", "fail", status),
                             field_value("CAL", "sat", status)) == (1, 1, 0), f"CAL {status:#04x}")
    record.check("driver_off", read_signal(dut.drv_en) == 0 and read_signal(dut.bias_en) == 0,
                 f"drv_en {read_signal(dut.drv_en)}, bias_en {read_signal(dut.bias_en)}")


async def calibration_with_write(dut, model, disturb):
    """One calibration from reset; disturb, if given, writes CALCFG inside a strobe window."""
    await reset(dut, bias_ok=1)
    monitor = ComparatorMonitor(dut, model)
    monitor.start()
    spi = SpiMaster(dut)
    await spi.write_register("SEQ", REGISTERS["SEQ"]["fields"]["start"][1])
    await First(RisingEdge(dut.dut.loop_busy), Timer(1 << 12, unit="ns"))
    started = get_sim_time(unit="ns")
    landed = []
    if disturb:
        async def watch():
            await dut.dut.calcfg.value_change
            await ReadOnly()
            landed.append(read_signal(dut.dut.loop.measure))

        # shift the frame during a settle, then raise csn once the strobes are under way
        await loop_measuring(dut, MEASURE_SETTLE, contrast=1)
        watcher = cocotb.start_soon(watch())
        await spi.write_register("CALCFG", disturb, lambda: loop_measuring(dut, MEASURE_STROBE, strobes=2))
        await watcher
    await First(RisingEdge(dut.dut.loop_finish), Timer((1 << 23) * 4, unit="ns"))
    cycles = round((get_sim_time(unit="ns") - started) / 4)
    await ClockCycles(dut.clk250, 2)
    trims = tuple([await spi.read_register(f"TRIM{k}") for k in range(4)])
    calcfg = await spi.read_register("CALCFG")
    await monitor.stop()
    return trims, cycles, calcfg, landed, monitor.strobes


@cocotb.test()
async def calcfg_write_during_strobes(dut):
    record = Record("calcfg_write_during_strobes", dut._log)
    model = PhaseModel.linear(STEP_PS, (0, 12, -9, 20))
    written = field_bits("CALCFG", "settle", 3) | field_bits("CALCFG", "count", 0)
    plain = await calibration_with_write(dut, model, None)
    disturbed = await calibration_with_write(dut, model, written)
    record.check("inside_window", disturbed[3] == [MEASURE_STROBE],
                 f"loop measure phase {disturbed[3]} when the write committed")
    record.check("register_written", disturbed[2] == written, f"CALCFG {disturbed[2]:#04x}, wrote {written:#04x}")
    record.check("same_trims", disturbed[0] == plain[0], f"trims {disturbed[0]}, undisturbed {plain[0]}")
    record.check("same_length", (disturbed[1], disturbed[4]) == (plain[1], plain[4]),
                 f"{disturbed[1]} cycles and {disturbed[4]} strobes, undisturbed {plain[1]} and {plain[4]}")


# serial-bus read timing

from mertx.logicsim import CLOCK_NS, LogicSimError  # noqa: E402

# first miso bit after the eighth sck rise, at the logic's pins. The sck synchroniser takes the rise
# at the first clk250 edge after it and the bit leaves five cycles later. A first flop that samples
# sck as it changes settles either way, and the late outcome is the next edge, which the sweep's
# coincident phase already shows, so metastability adds no cycle to this bound.
READ_DELAY_NS = 24

READ_VALUE = 0xB4
PHASE_STEP_PS = 250
FRAME_BITS = 16


def read_delays(rises, changes, received):
    """Each data bit's last miso change before the master takes it, in ns after the sck rise that
    launches it (0 for a bit already there), and the bits taken."""
    if len(rises) != FRAME_BITS or len(received) != FRAME_BITS:
        raise LogicSimError(f"{len(rises)} sck rises and {len(received)} bits taken in a {FRAME_BITS}-bit frame")
    delays = []
    for k in range(8):
        launch, sample = rises[7 + k], rises[8 + k]
        moved = [time for time, _ in changes if launch < time < sample]
        delays.append((moved[-1] - launch) / 1000 if moved else 0.0)
    return delays, received[8:]


async def timed_read(dut, spi, address, phase_ps, meta_value=None):
    """One read frame with its eighth sck rise phase_ps after a clk250 rise. meta_value, if given, is
    deposited in the sck synchroniser's first flop just after the edge at that rise."""
    rises, changes = [], []

    async def watch_sck():
        while True:
            await RisingEdge(dut.sck)
            rises.append(get_sim_time(unit="ps"))
            if meta_value is not None and len(rises) == 8:
                await Timer(1, unit="ps")
                dut.dut.spi.sync_sck.meta.value = meta_value

    async def watch_miso():
        while True:
            await dut.miso.value_change
            changes.append((get_sim_time(unit="ps"), read_signal(dut.miso)))

    await RisingEdge(dut.clk250)
    if phase_ps:
        await Timer(phase_ps, unit="ps")
    watchers = [cocotb.start_soon(watch_sck()), cocotb.start_soon(watch_miso())]
    received = await spi.frame(spi.word(0x80 | address, 0))
    for watcher in watchers:
        watcher.cancel()
    await ClockCycles(dut.clk250, 1)
    return read_delays(rises, changes, received)


@cocotb.test()
async def spi_read_timing(dut):
    record = Record("spi_read_timing", dut._log)
    expected = SpiMaster.word(0, READ_VALUE)[8:]

    # delay reader on made-up frames
    rises = [40_000 * (k + 1) for k in range(FRAME_BITS)]
    steps = [(0, 24_000, 1), (1, 14_000, 0), (2, 14_000, 1), (4, 14_000, 0), (5, 14_000, 1), (6, 14_000, 0)]
    changes = [(rises[7 + k] + delay, value) for k, delay, value in steps]
    delays, taken = read_delays(rises, changes, [0] * 8 + expected)
    record.check("reader_known_frame", delays == [24, 14, 14, 0, 14, 14, 14, 0] and taken == expected,
                 f"delays {delays} ns")
    cycle_late = READ_DELAY_NS + CLOCK_NS
    late = [(rises[7] + cycle_late * 1000, 1)] + changes[1:]
    delays, _ = read_delays(rises, late, [0] * 8 + expected)
    record.check("reader_cycle_late", delays[0] == cycle_late and delays[0] > READ_DELAY_NS,
                 f"first bit {delays[0]} ns")
    try:
        read_delays(rises[:-1], changes, [0] * 8 + expected)
        short = "accepted"
    except LogicSimError as error:
        short = str(error)
    record.check("reader_short_frame", short != "accepted", short)

    await reset(dut)
    spi = SpiMaster(dut)
    address = REGISTERS["CALCFG"]["address"]
    await spi.write_register("CALCFG", READ_VALUE)

    # eighth sck rise swept across one clk250 period
    first = {}
    for phase_ps in range(0, CLOCK_NS * 1000, PHASE_STEP_PS):
        delays, taken = await timed_read(dut, spi, address, phase_ps)
        first[phase_ps] = delays[0]
        record.check(f"phase_{phase_ps}ps_byte", taken == expected, f"bits {taken}, expected {expected}")
        moved = [delay for delay in delays[1:] if delay > 0] or [0.0]
        record.check(f"phase_{phase_ps}ps_delay", max(delays) <= READ_DELAY_NS,
                     f"first bit {delays[0]:.2f} ns, later bits {max(moved):.2f} ns after "
                     f"their sck rise, bound {READ_DELAY_NS} ns")
    record.check("sweep", max(first.values()) <= READ_DELAY_NS,
                 f"first bit {min(first.values()):.2f} to {max(first.values()):.2f} ns over {len(first)} phases")

    # first synchroniser flop settling each way at the coincident edge
    settled = {}
    for outcome, value in (("early", 1), ("late", 0)):
        delays, taken = await timed_read(dut, spi, address, 0, meta_value=value)
        settled[outcome] = delays[0]
        record.check(f"metastable_{outcome}", taken == expected and delays[0] <= READ_DELAY_NS,
                     f"first bit {delays[0]:.2f} ns, bits {taken}")
    record.check("metastable_one_cycle", settled["late"] - settled["early"] == CLOCK_NS,
                 f"late {settled['late']:.2f} ns, early {settled['early']:.2f} ns")
