import os
import pickle
import time
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.task import bridge, resume
from cocotb.triggers import ClockCycles, RisingEdge, Timer

from mertx import firmware, lane, link, logicsim
from mertx.phase import PhaseModel

RESET_CYCLES = 8
REGISTERS = firmware.REGISTERS
CODE_PORTS = ("swing", "pe_en", "pe_i", "pe_dur", "trim0", "trim1", "trim2", "trim3")
SHUT_EYE = (0.0, 0.0)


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


class LogicHal:
    """Each register access is an SPI frame on mertx_logic, and the sideband answers for the codes on its ports."""

    def __init__(self, dut, link, monitor):
        self.dut = dut
        self.spi = logicsim.SpiMaster(dut)
        self.link = link
        self.monitor = monitor
        self.answers = []
        self.late_strobes = 0
        self.guard = None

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
        await self.spi.write(address, value)

    @resume
    async def read(self, address):
        value = await self.spi.read(address)
        if address == REGISTERS["MERTX_CAL_ADDR"] and value & REGISTERS["MERTX_CAL_DONE_MASK"]:
            await self.leave_comparator()
        return value

    @resume
    async def wait(self, cycles):
        await Timer(cycles * logicsim.CLOCK_NS, unit="ns")

    def sending_prbs(self):
        source = (port_value(self.dut.dut.ctrl) & REGISTERS["MERTX_CTRL_SRC_MASK"]) >> REGISTERS["MERTX_CTRL_SRC_SHIFT"]
        return port_value(self.dut.drv_en) == 1 and source == REGISTERS["MERTX_CTRL_SRC_PRBS"]

    # the receiver sees nothing while the driver is off or the lane sends anything but PRBS
    @resume
    async def margin(self):
        codes = port_codes(self.dut)
        if not self.sending_prbs():
            self.answers.append((codes, *SHUT_EYE))
            return link.sideband_line(*SHUT_EYE)
        height_mv, width_ui = self.link.margin(codes)[:2]
        self.answers.append((codes, float(height_mv), float(width_ui)))
        return self.link.sideband(codes)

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


def cycle_now():
    return round(get_sim_time(unit="ns") / logicsim.CLOCK_NS)


def skewed(model, skew_ps):
    values = model.to_dict()
    values["edges_ps"] = [edge + skew for edge, skew in zip(values["edges_ps"], skew_ps)]
    return PhaseModel.from_dict(values)


def loop_state(dut):
    """What is left running once the firmware returns."""
    return {
        "drv_en": port_value(dut.drv_en),
        "bias_en": port_value(dut.bias_en),
        "loop_busy": port_value(dut.dut.loop_busy),
        "b": port_value(dut.b),
        "ctrl": port_value(dut.dut.ctrl),
        "calcfg": port_value(dut.dut.calcfg),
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
        hal = LogicHal(dut, links[case["trace"]], monitor)

        first_cycle = cycle_now()
        started = time.process_time()
        training = await bridge(fw.train)(hal, case["height_mv"], case["width_ui"], limits)
        await hal.leave_comparator()
        await ClockCycles(dut.clk250, 4)
        left = loop_state(dut)
        hal.guard.cancel()
        assert hal.late_strobes == 0, f"{hal.late_strobes} comparator strobes after the loop finished"

        outcomes.append({
            "name": case["name"],
            "training": training,
            "ports": port_codes(dut),
            "left": left,
            "answers": hal.answers,
            "strobes": monitor.strobes,
            "cycles": cycle_now() - first_cycle,
            "cpu_s": time.process_time() - started,
        })

    Path(os.environ["MERTX_TRAINING_OUTPUT"]).write_bytes(pickle.dumps(outcomes))
