import os
import pickle
import time
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.task import bridge, resume
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from mertx import firmware, lane, logicsim, sideband
from mertx.phase import PhaseModel
from spoiled_sideband import Faults, SpoiledSideband

RESET_CYCLES = 8
REGISTERS = firmware.REGISTERS
CODE_PORTS = ("swing", "pe_en", "pe_i", "pe_dur", "trim0", "trim1", "trim2", "trim3")


def port_value(signal):
    value = logicsim.read_signal(signal)
    if value is None:
        raise AssertionError(f"{signal._name} is {signal.value} while it is read")
    return value


def port_codes(dut):
    values = {name: port_value(getattr(dut, name)) for name in CODE_PORTS}
    return lane.Codes(
        swing=values["swing"], pe_en=values["pe_en"], pe_i=values["pe_i"], pe_dur=values["pe_dur"],
        trims=tuple(values[f"trim{k}"] for k in range(4)),
    )


def register_codes(dut):
    pe = port_value(dut.dut.pe_reg)
    return lane.Codes(
        swing=port_value(dut.dut.swing_reg) & REGISTERS["MERTX_SWING_SWING_MASK"],
        pe_en=(pe & REGISTERS["MERTX_PE_PE_EN_MASK"]) >> REGISTERS["MERTX_PE_PE_EN_SHIFT"],
        pe_i=(pe & REGISTERS["MERTX_PE_PE_I_MASK"]) >> REGISTERS["MERTX_PE_PE_I_SHIFT"],
        pe_dur=(pe & REGISTERS["MERTX_PE_PE_DUR_MASK"]) >> REGISTERS["MERTX_PE_PE_DUR_SHIFT"],
        trims=tuple(port_value(getattr(dut, f"trim{k}")) for k in range(4)),
    )


def sending_prbs(dut):
    source = (port_value(dut.dut.ctrl) & REGISTERS["MERTX_CTRL_SRC_MASK"]) >> REGISTERS["MERTX_CTRL_SRC_SHIFT"]
    return source == REGISTERS["MERTX_CTRL_SRC_PRBS"]


def cycle_now():
    return round(get_sim_time(unit="ns") / logicsim.CLOCK_NS)


class LogicHal:
    """Each register access is an SPI frame on mertx_logic. The receiver's history takes the codes
    and the data source from the logic's pins and registers after every write and at every edge of
    drv_en."""

    def __init__(self, dut, link, monitor, case):
        self.dut = dut
        self.spi = logicsim.SpiMaster(dut)
        self.link = link
        self.monitor = monitor
        self.receiver = sideband.Receiver(link.margin)
        self.sideband = SpoiledSideband(self.receiver, Faults(case["garbled"], case["lost"], case["stale"]))
        self.identity = case["identity"]
        self.bias_lost_at_request = case["bias_lost_at_request"]
        self.late_strobes = 0
        self.write_frames = 0
        self.write_calls = 0
        self.guard = None
        self.watchers = []

    def note(self):
        state = sideband.LaneState(port_codes(self.dut), port_value(self.dut.drv_en) == 1, sending_prbs(self.dut))
        self.receiver.record(cycle_now(), state)

    async def watch_driver(self):
        while True:
            await self.dut.drv_en.value_change
            await ReadOnly()
            self.note()

    async def count_write_frames(self):
        while True:
            await RisingEdge(self.dut.dut.write)
            self.write_frames += 1

    def start(self):
        self.note()
        self.watchers = [cocotb.start_soon(self.watch_driver()), cocotb.start_soon(self.count_write_frames())]

    def stop(self):
        for task in self.watchers:
            task.cancel()

    async def count_late_strobes(self):
        while True:
            await RisingEdge(self.dut.cmp_clk)
            self.late_strobes += 1

    # once the loop has finished nothing strobes the comparator until the next reset, so the
    # monitor is stopped to spare a Python call on every PRBS byte, and a guard counts any strobe
    async def leave_comparator(self):
        if self.guard is None:
            await self.monitor.stop()
            self.guard = cocotb.start_soon(self.count_late_strobes())

    @resume
    async def write(self, address, value):
        self.write_calls += 1
        await self.spi.write(address, value)
        self.note()

    # another device on the bus answers the ID read without a frame reaching the logic
    @resume
    async def read(self, address):
        if address == REGISTERS["MERTX_ID_ADDR"] and self.identity is not None:
            return self.identity
        value = await self.spi.read(address)
        if address == REGISTERS["MERTX_CAL_ADDR"] and value & REGISTERS["MERTX_CAL_DONE_MASK"]:
            await self.leave_comparator()
        return value

    @resume
    async def wait(self, cycles):
        await Timer(cycles * logicsim.CLOCK_NS, unit="ns")

    @resume
    async def margin_request(self, number):
        if len(self.sideband.exchanges) + 1 == self.bias_lost_at_request:
            self.dut.bias_ok.value = 0
        self.sideband.request(number, cycle_now())

    @resume
    async def margin_answer(self, cycles):
        now = cycle_now()
        due = self.sideband.due()
        if due is None or due > now + cycles:
            await Timer(cycles * logicsim.CLOCK_NS, unit="ns")
            return None
        if due > now:
            await Timer((due - now) * logicsim.CLOCK_NS, unit="ns")
        return self.sideband.answer(cycle_now())

    def supply_current_ma(self, codes):
        return self.link.supply_current_ma(codes)


async def reset(dut, bias_ok):
    for name, value in (("w", 0), ("wsync", 0), ("sck", 0), ("csn", 1), ("mosi", 0), ("cmp_out", 0),
                        ("bias_ok", bias_ok), ("rst_n", 0)):
        getattr(dut, name).value = value
    await ClockCycles(dut.clk250, RESET_CYCLES)
    await Timer(1, unit="ns")
    dut.rst_n.value = 1
    await ClockCycles(dut.clk250, RESET_CYCLES)


def skewed(model, skew_ps):
    values = model.to_dict()
    values["edges_ps"] = [edge + skew for edge, skew in zip(values["edges_ps"], skew_ps)]
    return PhaseModel.from_dict(values)


def loop_state(dut):
    """What is left running once the firmware returns."""
    return {
        "drv_en": port_value(dut.drv_en),
        "bias_en": port_value(dut.bias_en),
        "pe_en": port_value(dut.pe_en),
        "loop_busy": port_value(dut.dut.loop_busy),
        "b": port_value(dut.b),
        "ctrl": port_value(dut.dut.ctrl),
        "calcfg": port_value(dut.dut.calcfg),
        "seq_state": port_value(dut.dut.seq_state),
        "seq_flag": port_value(dut.dut.seq_flag),
    }


@cocotb.test()
async def train_cases(dut):
    setup = pickle.loads(Path(os.environ["MERTX_TRAINING_INPUT"]).read_bytes())
    fw = firmware.Firmware(setup["library"])
    limits = firmware.Limits(**setup["limits"])
    model = PhaseModel.from_dict(setup["phase_model"])
    links = {}
    Clock(dut.clk250, logicsim.CLOCK_NS, unit="ns", impl="gpi").start()
    outcomes = []

    for case in setup["cases"]:
        if case["trace"] not in links:
            links[case["trace"]] = setup["links"][case["trace"]]()
        await reset(dut, case["bias_ok"])
        monitor = logicsim.ComparatorMonitor(dut, skewed(model, case["phase_skew_ps"]))
        monitor.start()
        hal = LogicHal(dut, links[case["trace"]], monitor, case)
        hal.start()

        first_cycle = cycle_now()
        started = time.process_time()
        training = await bridge(fw.train)(hal, case["height_mv"], case["width_ui"], limits)
        cpu_s = time.process_time() - started
        cycles = cycle_now() - first_cycle
        await hal.leave_comparator()
        await ClockCycles(dut.clk250, 4)
        left = loop_state(dut)
        hal.stop()
        hal.guard.cancel()
        assert hal.late_strobes == 0, f"{hal.late_strobes} comparator strobes after the loop finished"

        outcomes.append({
            "name": case["name"],
            "training": training,
            "ports": port_codes(dut),
            "registers": register_codes(dut),
            "left": left,
            "answers": [(entry.codes, entry.height_mv, entry.width_ui) for entry in hal.sideband.delivered()],
            "exchanges": hal.sideband.exchanges,
            "history": hal.receiver.history,
            "write_frames": hal.write_frames,
            "write_calls": hal.write_calls,
            "strobes": monitor.strobes,
            "cycles": cycles,
            "cpu_s": cpu_s,
        })

    Path(os.environ["MERTX_TRAINING_OUTPUT"]).write_bytes(pickle.dumps(outcomes))
