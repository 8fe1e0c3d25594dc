"""Training on the logic: the firmware against mertx_logic in Icarus, with the phase and link models."""

import functools
import pickle
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from mertx import firmware, lane, link, logicsim, phasebench
from mertx.phase import PhaseModel

ROOT = Path(__file__).resolve().parents[2]
TRAINING_TESTS = ROOT / "tests" / "training"
COSIM_MODULE = "cosim_training"
UNREACHABLE_HEIGHT_MV = 400

# the simulator's Python finds the co-simulation module through the PYTHONPATH that logicsim passes on
if str(TRAINING_TESTS) not in sys.path:
    sys.path.append(str(TRAINING_TESTS))


class TrainingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    """A training run on the logic. garbled and lost hold the counts of the requests (1 for the
    first) whose answers arrive garbled or never, stale makes the receiver answer the first request
    after a code change with its previous line, identity is what another device on the bus answers
    at address 0 in place of the logic, and bias_ok falls when request bias_lost_at_request is sent."""

    name: str
    trace: str
    height_mv: float = firmware.TARGET_HEIGHT_MV
    width_ui: float = firmware.TARGET_WIDTH_UI
    bias_ok: int = 1
    phase_skew_ps: tuple = (0.0, 0.0, 0.0, 0.0)
    garbled: tuple = ()
    lost: tuple = ()
    stale: bool = False
    identity: int = None
    bias_lost_at_request: int = 0


CASES = (
    Case("long", "long"),
    Case("short", "short"),
    Case("unreachable", "long", height_mv=UNREACHABLE_HEIGHT_MV),
)


@dataclass
class Outcome:
    """ports are the codes at the logic's pins (pe_en is low while the driver is off), registers
    the codes in its registers, and answers the receiver's measurements that reached the firmware
    unspoiled, as (codes, height in mV, width in UI)."""

    case: Case
    training: firmware.Training
    ports: lane.Codes
    registers: lane.Codes
    answers: list
    exchanges: list
    history: list
    write_frames: int
    write_calls: int
    strobes: int
    cycles: int
    cpu_s: float
    left: dict


@dataclass
class CornerTraining:
    outcomes: dict
    energy_pj_per_bit: dict
    margins: dict
    driver_cpu_s: float = 0.0
    phase_cpu_s: float = 0.0
    logic_cpu_s: float = 0.0

    @property
    def codes(self):
        """Trained codes and trims of each trace, for the lane."""
        return {name: self.outcomes[name].training.codes for name in ("long", "short")}

    @property
    def short_saving_pct(self):
        long, short = self.energy_pj_per_bit["long"], self.energy_pj_per_bit["short"]
        return 100 * (long - short) / long

    @property
    def no_code_reported(self):
        return int(self.outcomes["unreachable"].training.no_code)


def open_link(driver_path, trace):
    return link.LinkModel(link.DriverModel.load(driver_path), trace)


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_cases(cases, phase_model, links, workdir, limits=None, library=firmware.LIBRARY):
    """Train every case in one Icarus run, a reset before each.

    links maps a trace name to a picklable callable that builds its link model inside the simulator."""
    if not isinstance(phase_model, PhaseModel):
        raise TrainingError("run_cases needs a PhaseModel")
    missing = sorted({case.trace for case in cases} - set(links))
    if missing:
        raise TrainingError(f"no link model for {', '.join(missing)}")
    work = Path(workdir)
    work.mkdir(parents=True, exist_ok=True)
    limits = limits or firmware.Limits()

    compiled = logicsim.compile_logic(work)
    request, answer = work / "training_input.pkl", work / "training_output.pkl"
    answer.unlink(missing_ok=True)
    request.write_bytes(pickle.dumps({
        "library": str(library),
        "limits": vars(limits),
        "phase_model": phase_model.to_dict(),
        "links": dict(links),
        "cases": [vars(case) for case in cases],
    }))
    run, failed = logicsim.run_cocotb(
        work, compiled, COSIM_MODULE,
        {"MERTX_TRAINING_INPUT": str(request), "MERTX_TRAINING_OUTPUT": str(answer)},
        log_name="training.log",
    )
    if failed or run != 1 or not answer.is_file():
        raise TrainingError(f"co-simulation failed; see {work / 'training.log'}")

    records = pickle.loads(answer.read_bytes())
    if [record["name"] for record in records] != [case.name for case in cases]:
        raise TrainingError(f"co-simulation answered {len(records)} of {len(cases)} cases")
    fields = set(Outcome.__dataclass_fields__) - {"case"}
    return {case.name: Outcome(case=case, **{key: record[key] for key in fields})
            for case, record in zip(cases, records)}


def check_outcome(outcome):
    """The firmware's own report must agree with the logic's registers, and with its pins when the
    lane runs, after training."""
    training, registers = outcome.training, outcome.registers
    if training.codes != registers:
        raise TrainingError(f"{outcome.case.name}: firmware reports {training.codes}, logic holds {registers}")
    if training.ok or training.no_code:
        if outcome.ports != registers:
            raise TrainingError(f"{outcome.case.name}: the logic drives {outcome.ports} with {registers} written")
        if not outcome.answers:
            raise TrainingError(f"{outcome.case.name}: the firmware asked the sideband nothing")
        return
    raise TrainingError(f"{outcome.case.name}: firmware stopped with {training.status_name}")


def train_corner(header, netlist, workdir, vdd, corner="", characterise_phase=None, cases=CASES):
    """Block runs at the corner, then the firmware and logic on both traces and on an unreachable target."""
    work = Path(workdir)
    work.mkdir(parents=True, exist_ok=True)
    characterise_phase = characterise_phase or phasebench.characterise_phase

    before = child_cpu_seconds()
    driver = link.characterise_driver(header, netlist, work / "driver", vdd, corner)
    driver_cpu = child_cpu_seconds() - before
    driver_path = work / "driver_model.json"
    driver.save(driver_path)

    before = child_cpu_seconds()
    phase_model = characterise_phase(header, netlist, work / "phase", vdd)
    phase_cpu = child_cpu_seconds() - before

    traces = sorted({case.trace for case in cases})
    links = {trace: functools.partial(open_link, driver_path, trace) for trace in traces}
    before = child_cpu_seconds()
    outcomes = run_cases(cases, phase_model, links, work / "logic")
    logic_cpu = child_cpu_seconds() - before

    for outcome in outcomes.values():
        check_outcome(outcome)
    models = {trace: open_link(driver_path, trace) for trace in traces}
    energy, margins = {}, {}
    for name, outcome in outcomes.items():
        codes = outcome.training.codes
        energy[name] = models[outcome.case.trace].energy_pj_per_bit(codes)
        margins[name] = models[outcome.case.trace].margin(codes)
    return CornerTraining(
        outcomes=outcomes, energy_pj_per_bit=energy, margins=margins,
        driver_cpu_s=driver_cpu, phase_cpu_s=phase_cpu, logic_cpu_s=logic_cpu,
    )
