#!/usr/bin/env python3
"""mertx_logic in Icarus under cocotb, with the phase model answering the comparator."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT / "model") not in sys.path:
    sys.path.insert(0, str(ROOT / "model"))

import cocotb  # noqa: E402
from cocotb.simtime import get_sim_time  # noqa: E402
from cocotb.triggers import ClockCycles, First, ReadOnly, RisingEdge, Timer  # noqa: E402

from mertx.phase import CLOCK_PERIOD_S, Comparator, PhaseModel  # noqa: E402

RTL = [
    ROOT / "rtl" / name for name in (
        "mertx_regs_pkg.sv", "mertx_counter.sv", "mertx_sync.sv", "mertx_spi.sv", "mertx_prbs.sv",
        "mertx_phase_loop.sv", "mertx_sequencer.sv", "mertx_gearbox.sv", "mertx_logic.sv",
    )
]
TOP = "mertx_logic"
HARNESS = "mertx_harness"
REGISTER_TABLE = ROOT / "rtl" / "mertx_regs.toml"
RESET_BENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
CASES_MODULE = "logic_cases"

CLOCK_NS = round(CLOCK_PERIOD_S * 1e9)
SPI_HALF_NS = 20
SPI_GAP_CYCLES = 10
COMPARATOR_DELAY_NS = 1
BUFFERED_CLOCK_DELAY_NS = 0.4

# the longest calibration at the reset CALCFG, with every search crossing the whole trim range,
# is about 1.3e6 cycles
CALIBRATION_CYCLE_LIMIT = 1 << 23

# bias step with bias_ok high, then the driver step of 2^8 cycles
SEQUENCER_START_CYCLES = 512


class LogicSimError(RuntimeError):
    pass


@dataclass
class CalResult:
    trims: tuple
    done: bool
    fail: bool
    sat: int
    cycles: int


# register map from the table, for the testbench side

def register_map(path=REGISTER_TABLE):
    table = tomllib.loads(Path(path).read_text())
    registers = {}
    for register in table["register"]:
        fields, values = {}, {}
        for field in register["fields"]:
            high, low = field["bits"]
            fields[field["name"]] = (low, ((1 << (high - low + 1)) - 1) << low, field["access"])
            values[field["name"]] = dict(field.get("values", {}))
        registers[register["name"]] = {
            "address": register["address"],
            "reset": sum(field["reset"] << field["bits"][1] for field in register["fields"]),
            "wmask": sum(mask for _, mask, access in fields.values() if access == "rw"),
            "fields": fields,
            "values": values,
        }
    return registers


REGISTERS = register_map()


def field_value(name, field, value):
    shift, mask, _ = REGISTERS[name]["fields"][field]
    return (value & mask) >> shift


def field_bits(name, field, value):
    shift, mask, _ = REGISTERS[name]["fields"][field]
    return (value << shift) & mask


def field_code(name, field, value_name):
    return REGISTERS[name]["values"][field][value_name]


# cocotb side

class Record:
    """Checks of one bench case, one JSON line each in the file that MERTX_LOGIC_RECORD names."""

    def __init__(self, case, log=None):
        self.case = case
        self.path = Path(os.environ["MERTX_LOGIC_RECORD"])
        self.log = log

    def check(self, name, ok, detail=""):
        with open(self.path, "a") as record:
            record.write(json.dumps({"case": self.case, "check": name, "ok": bool(ok), "detail": detail}) + "\n")
        if self.log is not None:
            self.log.info(f"{'pass' if ok else 'FAIL'} {self.case}.{name} {detail}")
        return bool(ok)


def read_signal(signal):
    value = signal.value
    if not value.is_resolvable:
        return None
    return int(value)


def bits_of(byte):
    return tuple((byte >> j) & 1 for j in range(8))


# the harness packs what the comparator sees into one vector, so that a change of any of these
# ports wakes the monitor through one trigger and one read
VIEW = (("cmp_clk", 1), ("trim3", 6), ("trim2", 6), ("trim1", 6), ("trim0", 6), ("b", 8))
WEAK_LEVELS = str.maketrans("LHlh", "0101")


def view_fields(text):
    """Each port of the comparator view from its binary string, None where a bit is unknown."""
    text = text.translate(WEAK_LEVELS)
    if len(text) != sum(width for _, width in VIEW):
        raise LogicSimError(f"comparator view has {len(text)} bits")
    fields, start = {}, 0
    for name, width in VIEW:
        bits = text[start:start + width]
        fields[name] = int(bits, 2) if bits.strip("01") == "" else None
        start += width
    return fields


async def reset(dut, release_cycle=4, bias_ok=0):
    """Inputs defined, rst_n released 1 ns after the given rise of the harness clock."""
    for name, value in (("w", 0), ("wsync", 0), ("sck", 0), ("csn", 1), ("mosi", 0), ("cmp_out", 0),
                        ("bias_ok", bias_ok), ("rst_n", 0)):
        getattr(dut, name).value = value
    await ClockCycles(dut.clk250, release_cycle)
    await Timer(1, unit="ns")
    dut.rst_n.value = 1
    await ClockCycles(dut.clk250, 4)


class SpiMaster:
    """Mode 0 at 25 MHz."""

    def __init__(self, dut, half_ns=SPI_HALF_NS):
        self.dut = dut
        self.half_ns = half_ns

    async def frame(self, bits, before_release=None):
        """Shift the bits, await before_release() if given, then raise csn, which commits a write."""
        dut = self.dut
        received = []
        dut.csn.value = 0
        await Timer(self.half_ns, unit="ns")
        for bit in bits:
            dut.mosi.value = bit
            await Timer(self.half_ns, unit="ns")
            dut.sck.value = 1
            received.append(read_signal(dut.miso))
            await Timer(self.half_ns, unit="ns")
            dut.sck.value = 0
        await Timer(self.half_ns, unit="ns")
        if before_release is not None:
            await before_release()
        dut.csn.value = 1
        dut.mosi.value = 0

        # csn passes its synchroniser, the write commits and a start bit reaches the loop
        await ClockCycles(dut.clk250, SPI_GAP_CYCLES)
        return received

    @staticmethod
    def word(command, data):
        return [(command >> (7 - j)) & 1 for j in range(8)] + [(data >> (7 - j)) & 1 for j in range(8)]

    async def write(self, address, data, before_release=None):
        await self.frame(self.word(address & 0x7F, data), before_release)

    async def read(self, address):
        received = await self.frame(self.word(0x80 | (address & 0x7F), 0))
        data = received[8:]
        if None in data:
            raise LogicSimError(f"miso unknown while reading {address:#04x}")
        return sum(bit << (7 - j) for j, bit in enumerate(data))

    async def write_register(self, name, value, before_release=None):
        await self.write(REGISTERS[name]["address"], value, before_release)

    async def read_register(self, name):
        return await self.read(REGISTERS[name]["address"])


class ComparatorMonitor:
    """Steps the RC sections between changes of b or the trims and answers each cmp_clk rise."""

    def __init__(self, dut, model):
        self.dut = dut
        self.comparator = Comparator(model)
        self.view = dut.comparator_view
        self.byte = (0,) * 8
        self.trims = (32, 32, 32, 32)
        self.strobe_level = 0
        self.time_ns = 0
        self.strobes = 0
        self.task = None

    def start(self):
        self.time_ns = get_sim_time(unit="ns")
        self.sample()
        self.task = cocotb.start_soon(self.run())

    async def stop(self):
        # a cancelled task must run once more before the test may end
        if self.task is not None:
            self.task.cancel()
            await Timer(CLOCK_NS, unit="ns")
            self.task = None

    def sample(self):
        fields = view_fields(str(self.view.value))
        byte = fields["b"]
        self.byte = bits_of(byte or 0)
        trims = [fields[f"trim{k}"] for k in range(4)]
        if None not in trims:
            self.trims = tuple(trims)
        self.strobe_level = fields["cmp_clk"] or 0

    async def answer(self, decision):
        await Timer(COMPARATOR_DELAY_NS, unit="ns")
        self.dut.cmp_out.value = decision

    async def run(self):
        change = self.view.value_change
        while True:
            await change
            await ReadOnly()

            # b and the trims change within half a cycle after clk250 rises, so the elapsed time
            # rounds to whole cycles
            now = get_sim_time(unit="ns")
            cycles = round((now - self.time_ns) / CLOCK_NS)
            self.comparator.hold(self.byte, self.trims, cycles)
            self.time_ns += cycles * CLOCK_NS

            previous = self.strobe_level
            self.sample()
            if self.strobe_level and not previous:
                self.strobes += 1
                cocotb.start_soon(self.answer(self.comparator.decide()))


async def run_calibration(dut, spi, settle, count, cycle_limit=CALIBRATION_CYCLE_LIMIT):
    """SEQ.start with bias_ok high, so the sequencer starts the loop after its driver step; wait for
    the loop and read the result back."""
    await spi.write_register("CALCFG", field_bits("CALCFG", "settle", settle) | field_bits("CALCFG", "count", count))
    dut.bias_ok.value = 1
    await spi.write_register("SEQ", REGISTERS["SEQ"]["fields"]["start"][1])
    if read_signal(dut.dut.loop_busy) != 1:
        await First(RisingEdge(dut.dut.loop_busy), Timer(SEQUENCER_START_CYCLES * CLOCK_NS, unit="ns"))
    if read_signal(dut.dut.loop_busy) != 1:
        raise LogicSimError(f"the sequencer did not start the loop within {SEQUENCER_START_CYCLES} cycles")
    started = get_sim_time(unit="ns")
    await First(RisingEdge(dut.dut.loop_finish), Timer(cycle_limit * CLOCK_NS, unit="ns"))
    if read_signal(dut.dut.loop_finish) != 1:
        raise LogicSimError(f"calibration still busy after {cycle_limit} cycles")
    cycles = round((get_sim_time(unit="ns") - started) / CLOCK_NS)
    await ClockCycles(dut.clk250, 2)

    status = await spi.read_register("CAL")
    trims = tuple([await spi.read_register(f"TRIM{k}") for k in range(4)])
    return CalResult(
        trims=trims,
        done=bool(field_value("CAL", "done", status)),
        fail=bool(field_value("CAL", "fail", status)),
        sat=field_value("CAL", "sat", status),
        cycles=cycles,
    )


@cocotb.test()
async def calibrations(dut):
    request = json.loads(Path(os.environ["MERTX_CALIBRATION"]).read_text())
    results = []
    for entry in request["models"]:
        model = PhaseModel.from_dict(entry)
        await reset(dut)
        monitor = ComparatorMonitor(dut, model)
        monitor.start()
        result = await run_calibration(dut, SpiMaster(dut), request["settle"], request["count"])
        await monitor.stop()
        results.append(asdict(result) | {"strobes": monitor.strobes})
    Path(os.environ["MERTX_CALIBRATION_RESULT"]).write_text(json.dumps(results))


# simulator side

# cocotb's own clock costs about three times the logic's simulation time, so the harness makes
# clk250 itself when the run asks for it with +harness_clock
HARNESS_TEXT = f"""// written by model/mertx/logicsim.py for each run
module {HARNESS};
  logic        clk250 = 1'b0;
  wire         clk250_buffered;
  logic        rst_n, wsync, sck, csn, mosi, cmp_out, bias_ok;
  logic [15:0] w;
  wire         miso, cmp_clk, pe_en, drv_en, bias_en;
  wire  [7:0]  b;
  wire  [5:0]  trim0, trim1, trim2, trim3;
  wire  [2:0]  swing, pe_dur;
  wire  [1:0]  pe_i;

  initial
    if ($test$plusargs("harness_clock"))
      forever #{CLOCK_NS / 2:g} clk250 = !clk250;

  // tx_clkbuf at code 32
  assign #{BUFFERED_CLOCK_DELAY_NS:g} clk250_buffered = clk250;

  // what the comparator model sees
  wire  [32:0] comparator_view = {{cmp_clk, trim3, trim2, trim1, trim0, b}};

  {TOP} dut (.*);
endmodule
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicSimError(f"{name} is not on PATH")
    return path


def compile_logic(workdir, extra_sources=(), top=HARNESS):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "cmds.f").write_text("+timescale+1ns/1ps\n")
    sources = [str(path) for path in RTL] + [str(path) for path in extra_sources]
    if top == HARNESS:
        (workdir / "harness.sv").write_text(HARNESS_TEXT)
        sources.append(str(workdir / "harness.sv"))
    output = workdir / f"{top}.vvp"
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-f", str(workdir / "cmds.f"), "-s", top, "-o", str(output)] + sources,
        capture_output=True, text=True,
    )
    if result.returncode != 0:
        raise LogicSimError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return output


def cocotb_environment(workdir, module, results, extra=None):
    import cocotb_tools.config
    import find_libpython

    libpython = find_libpython.find_libpython()
    if libpython is None:
        raise LogicSimError("libpython not found for cocotb")
    environment = dict(os.environ)

    # one BLAS thread, because the idle threads of a larger pool spin and cost CPU at every import
    # of numpy and scipy in the simulator's Python
    environment.setdefault("OPENBLAS_NUM_THREADS", "1")
    environment.update({
        "COCOTB_TOPLEVEL": HARNESS,
        "COCOTB_TEST_MODULES": module,
        "TOPLEVEL_LANG": "verilog",
        "COCOTB_RESULTS_FILE": str(results),
        "COCOTB_RANDOM_SEED": "1",
        "PYGPI_PYTHON_BIN": sys.executable,
        "GPI_USERS": ";".join([libpython, cocotb_tools.config.pygpi_entry_point()]),
        "PYTHONPATH": os.pathsep.join([str(ROOT / "model"), str(ROOT / "tests" / "logic")] + sys.path),
        "PATH": environment.get("PATH", "") + os.pathsep + str(cocotb_tools.config.libs_dir),
    })
    environment.update(extra or {})
    return environment


def run_cocotb(workdir, compiled, module, extra_env=None, log_name="cocotb.log", harness_clock=False):
    """Run every test of a module; returns the count run and the names of those that failed.

    Without harness_clock the module must drive clk250 itself."""
    import cocotb_tools.config

    workdir = Path(workdir)
    results = workdir / "results.xml"
    results.unlink(missing_ok=True)
    environment = cocotb_environment(workdir, module, results, extra_env)
    with open(workdir / log_name, "w") as log:
        process = subprocess.run(
            [tool("vvp"), "-m", str(cocotb_tools.config.lib_entry("vpi", "icarus")), str(compiled), "-none"]
            + (["+harness_clock"] if harness_clock else []),
            cwd=workdir, env=environment, stdout=log, stderr=subprocess.STDOUT,
        )
    if not results.is_file():
        raise LogicSimError(f"cocotb left no results (vvp exit {process.returncode}); see {workdir / log_name}")
    run, failed = 0, []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        run += 1
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
    if process.returncode != 0 and not failed:
        raise LogicSimError(f"vvp exited {process.returncode}; see {workdir / log_name}")
    return run, failed


def calibrate_all(models, settle=10, count=4, workdir=None):
    """One simulator run, one reset and calibration per model."""
    for model in models:
        if not isinstance(model, PhaseModel):
            raise LogicSimError("calibrate needs PhaseModel instances")
    with tempfile.TemporaryDirectory(prefix="mertx_logic_") as scratch:
        work = Path(workdir) if workdir is not None else Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        compiled = compile_logic(work)
        request, answer = work / "calibration.json", work / "calibration_result.json"
        answer.unlink(missing_ok=True)
        request.write_text(json.dumps({"settle": settle, "count": count,
                                       "models": [model.to_dict() for model in models]}))
        run, failed = run_cocotb(
            work, compiled, "mertx.logicsim",
            {"MERTX_CALIBRATION": str(request), "MERTX_CALIBRATION_RESULT": str(answer),
             "COCOTB_TEST_FILTER": "calibrations"},
            log_name="calibration.log", harness_clock=True,
        )
        if failed or run != 1 or not answer.is_file():
            raise LogicSimError(f"calibration run failed; see {work / 'calibration.log'}")
        results = json.loads(answer.read_text())
    if len(results) != len(models):
        raise LogicSimError(f"{len(results)} calibration results for {len(models)} models")
    return [CalResult(trims=tuple(r["trims"]), done=r["done"], fail=r["fail"], sat=r["sat"], cycles=r["cycles"])
            for r in results]


def calibrate(model, settle=10, count=4, workdir=None):
    return calibrate_all([model], settle, count, workdir)[0]


def reset_test(workdir):
    """Unknown outputs after reset in plain Icarus, with the inputs held at defined values."""
    workdir = Path(workdir)
    compiled = compile_logic(workdir, [RESET_BENCH], top="reset_tb")
    result = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, cwd=workdir)
    (workdir / "reset_test.log").write_text(result.stdout + result.stderr)
    checked = re.search(r"^outputs_checked (\d+)$", result.stdout, re.M)
    count = re.search(r"^reset_unknown_outputs (\d+)$", result.stdout, re.M)
    if result.returncode != 0 or not checked or not count or int(checked.group(1)) == 0:
        raise LogicSimError(f"reset test did not finish; see {workdir / 'reset_test.log'}")
    unknown = re.findall(r"^unknown (\S+) (.*)$", result.stdout, re.M)
    return int(count.group(1)), unknown


def bench_command(arguments):
    started = time.process_time()
    scratch = None
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        scratch = tempfile.TemporaryDirectory(prefix="mertx_logic_bench_")
        work = Path(scratch.name)
    work.mkdir(parents=True, exist_ok=True)

    compiled = compile_logic(work)
    record = work / "checks.jsonl"
    record.unlink(missing_ok=True)
    extra = {"MERTX_LOGIC_RECORD": str(record)}
    if arguments.case:
        extra["COCOTB_TEST_FILTER"] = arguments.case
    run, failed_tests = run_cocotb(work, compiled, CASES_MODULE, extra, log_name="cases.log", harness_clock=True)
    if run == 0:
        raise LogicSimError(f"no bench case ran; see {work / 'cases.log'}")

    checks = [json.loads(line) for line in record.read_text().splitlines()] if record.exists() else []
    failures = [f"FAIL {check['case']}.{check['check']}: {check['detail']}" for check in checks if not check["ok"]]
    cases_with_checks = {check["case"] for check in checks}
    failures += [f"FAIL {name}: the case raised or stopped, see cases.log" for name in failed_tests]
    if len(cases_with_checks) < run:
        failures.append(f"FAIL {run - len(cases_with_checks)} case(s) recorded no check")

    unknown_count, unknown = reset_test(work)
    for name, when in unknown:
        print(f"reset test: {name} unknown {when}")

    for line in failures:
        print(line)
    print(f"checks = {len(checks)}")
    print(f"failures = {len(failures)}")
    print(f"cases = {run}")
    print(f"reset_unknown_outputs = {unknown_count}")
    print(f"cpu_s = {time.process_time() - started + children_cpu():.1f}")
    if scratch is not None:
        scratch.cleanup()
    return 0


def children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def main(argv=None):
    parser = argparse.ArgumentParser(prog="logicsim.py")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="cocotb bench of mertx_logic around the phase model, and the reset test")
    bench.add_argument("--case", default="", help="run only the cases whose names match this expression")
    arguments = parser.parse_args(argv)
    try:
        return bench_command(arguments)
    except (LogicSimError, OSError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
