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
    await reset(dut)
    monitor = ComparatorMonitor(dut, PhaseModel.linear(STEP_PS))
    monitor.start()
    spi = SpiMaster(dut)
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
    await monitor.stop()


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
        "pe_en": field_value("PE", "pe_en", REGISTERS["PE"]["reset"]),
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
    await reset(dut)
    spi = SpiMaster(dut)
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
    await reset(dut)
    spi = SpiMaster(dut)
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
        words = cocotb.start_soon(drive_words(dut, 40))
        await ClockCycles(dut.clk250, release)
        await Timer(2, unit="ns")
        dut.rst_n.value = 1
        captured = await settled_bytes(dut, 48)
        words.cancel()
        await Timer(1, unit="ns")

        started = [byte for byte in captured if byte]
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
    return field_value("SEQ", "state", value), field_value("SEQ", "timeout", value)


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
    record.check("flag", flags == field_code("SEQ", "timeout", "bias"), f"timeout flags {flags:#x}")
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
    record.check("flag", flags == field_code("SEQ", "timeout", "driver"), f"timeout flags {flags:#x}")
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
    record.check("ready", state == state_code("ready") and flags == 0, f"state {state}, timeout flags {flags:#x}")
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
    record.check("flag", flags == field_code("SEQ", "timeout", "cal_fail"), f"timeout flags {flags:#x}")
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
    record.check("flag", flags == field_code("SEQ", "timeout", "cal"), f"timeout flags {flags:#x}")
    record.check("loop_aborted", busy == 1 and read_signal(dut.dut.loop_busy) == 0,
                 f"loop busy {busy} at the time-out, {read_signal(dut.dut.loop_busy)} after")
    record.check("aborted", (field_value("CAL", "done", status), field_value("CAL", "fail", status),
                             field_value("CAL", "sat", status)) == (1, 1, 0), f"CAL {status:#04x}")
    record.check("driver_off", read_signal(dut.drv_en) == 0 and read_signal(dut.bias_en) == 0,
                 f"drv_en {read_signal(dut.drv_en)}, bias_en {read_signal(dut.bias_en)}")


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
    await reset(dut)
    monitor = ComparatorMonitor(dut, model)
    monitor.start()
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
    bytes_after = await settled_bytes(dut, 4)
    record.check("searching", moved not in (None, START_TRIMS[2]), f"trim2 {moved} when the abort was written")
    record.check("ended", (field_value("CAL", "busy", status), field_value("CAL", "done", status),
                           field_value("CAL", "fail", status), field_value("CAL", "sat", status)) == (0, 1, 1, 0),
                 f"CAL {status:#04x}")
    record.check("start_codes", trims == START_TRIMS, f"trims {trims}, started from {START_TRIMS}")
    record.check("strobes_stop", monitor.strobes == strobes, f"{monitor.strobes - strobes} strobes after the abort")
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
    record.check("flag", flags == field_code("SEQ", "timeout", "cal_fail"), f"timeout flags {flags:#x}")
    record.check("aborted", (field_value("CAL", "done", status), field_value("CAL", "fail", status),
                             field_value("CAL", "sat", status)) == (1, 1, 0), f"CAL {status:#04x}")
    record.check("driver_off", read_signal(dut.drv_en) == 0 and read_signal(dut.bias_en) == 0,
                 f"drv_en {read_signal(dut.drv_en)}, bias_en {read_signal(dut.bias_en)}")


async def calibration_with_write(dut, model, disturb):
    """One calibration from reset; disturb, if given, writes CALCFG inside a strobe window."""
    await reset(dut)
    monitor = ComparatorMonitor(dut, model)
    monitor.start()
    spi = SpiMaster(dut)
    await spi.write_register("CAL", REGISTERS["CAL"]["fields"]["start"][1])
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
