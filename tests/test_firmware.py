import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from mertx import firmware  # noqa: E402
from mertx.link import sideband_line  # noqa: E402
from mertx.firmware import REGISTERS, STATUS  # noqa: E402

WRITTEN = ("CTRL", "SWING", "PE", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "CALCFG")
CALIBRATED_TRIMS = (32, 41, 27, 36)
LIMITS = firmware.Limits(bring_up_polls=20, poll_cycles=100, settle_cycles=8)


def address(name):
    return REGISTERS[f"MERTX_{name}_ADDR"]


def reset(name):
    return REGISTERS[f"MERTX_{name}_RESET"]


def every_code():
    codes = []
    for swing in range(8):
        codes.append((swing, 0, 0, 0))
        codes += [(swing, 1, pe_i, pe_dur) for pe_i in range(4) for pe_dur in range(8)]
    return codes


def default_margin(swing, pe_en, pe_i, pe_dur):
    height = 20 + 10 * swing + (8 * (pe_i + 1) - abs(pe_dur - 2) if pe_en else 0)
    width = 0.40 + (0.05 * pe_i + 0.02 * (3 - abs(pe_dur - 2)) if pe_en else 0)
    return height, width


def default_current(swing, pe_en, pe_i, pe_dur):
    return 2.3 + 0.5 * swing + (1.5 * (1 + pe_i) * (0.2 + 0.05 * pe_dur) if pe_en else 0)


BIAS_TIMEOUT = 1 << 14
DRIVER_SETTLE = 1 << 8
CAL_TIMEOUT = 1 << 22
STATE = {name: REGISTERS[f"MERTX_SEQ_STATE_{name.upper()}"]
         for name in ("idle", "bias", "driver", "cal", "ready", "halt")}
FLAG = {name: REGISTERS[f"MERTX_SEQ_TIMEOUT_{name.upper()}"] for name in ("bias", "driver", "cal", "cal_fail")}
CAL_DONE = REGISTERS["MERTX_CAL_DONE_MASK"]
CAL_FAIL = REGISTERS["MERTX_CAL_FAIL_MASK"]
CAL_BUSY = REGISTERS["MERTX_CAL_BUSY_MASK"]
SHUT_EYE = sideband_line(0.0, 0.0)


class FakeHal:
    """Registers, sequencer, loop and receiver with a known answer for every code.

    Time moves only in wait(). The sequencer and loop follow mertx_logic: bias_ok must rise within
    2^14 cycles of SEQ.start, the driver settles for 2^8, the loop then runs for calibration_cycles
    and either converges or saturates the named trim. Every finish sets done, with fail on a
    saturation or an abort, and a failed calibration halts the sequencer with the driver off.
    The receiver answers a shut eye unless the driver is on and the source is PRBS."""

    def __init__(self, margin=default_margin, current=default_current, calibration_cycles=450,
                 saturates=None, bias_ok_from=0, bias_ok_until=None, identity=None, calcfg=None):
        self.registers = {value: REGISTERS[name.replace("_ADDR", "_RESET")]
                          for name, value in REGISTERS.items() if name.endswith("_ADDR")}
        if identity is not None:
            self.registers[address("ID")] = identity
        if calcfg is not None:
            self.registers[address("CALCFG")] = calcfg
        self.margin_of = margin
        self.current_of = current
        self.calibration_cycles = calibration_cycles
        self.saturates = saturates
        self.bias_ok_from = bias_ok_from
        self.bias_ok_until = bias_ok_until
        self.now = 0
        self.state = STATE["idle"]
        self.flags = 0
        self.step_start = 0
        self.loop_end = None
        self.loop_calcfg = None
        self.start_trims = None
        self.cal = 0
        self.queried = []
        self.lines = {}
        self.writes = []
        self.readback_fault = None

    # sequencer and loop

    def bias_ok(self, time):
        return (self.bias_ok_from is not None and time >= self.bias_ok_from
                and (self.bias_ok_until is None or time < self.bias_ok_until))

    def halt(self, time, flag):
        self.state, self.flags, self.step_start = STATE["halt"], flag, time

    def finish_loop(self, status, trims):
        for k, trim in zip((1, 2, 3), trims):
            self.registers[address(f"TRIM{k}")] = trim
        self.cal = status
        self.loop_end = None

    def advance(self):
        while True:
            if self.state == STATE["bias"]:
                rise = None if self.bias_ok_from is None else max(self.step_start, self.bias_ok_from)
                if rise is not None and self.bias_ok(rise) and rise < self.step_start + BIAS_TIMEOUT:
                    if rise <= self.now:
                        self.state, self.step_start = STATE["driver"], rise
                        continue
                    return
                if self.step_start + BIAS_TIMEOUT <= self.now:
                    self.halt(self.step_start + BIAS_TIMEOUT, FLAG["bias"])
                return
            if self.state == STATE["driver"]:
                lost = self.bias_ok_until
                if lost is not None and lost < self.step_start + DRIVER_SETTLE and lost <= self.now:
                    self.halt(lost, FLAG["driver"])
                    return
                if self.step_start + DRIVER_SETTLE <= self.now:
                    begin = self.step_start + DRIVER_SETTLE
                    self.state, self.step_start = STATE["cal"], begin
                    self.loop_end = begin + self.calibration_cycles
                    self.loop_calcfg = self.registers[address("CALCFG")]
                    self.start_trims = tuple(self.registers[address(f"TRIM{k}")] for k in (1, 2, 3))
                    self.cal = CAL_BUSY
                    continue
                return
            if self.state == STATE["cal"]:
                limit = self.step_start + CAL_TIMEOUT
                end = self.loop_end
                if end is not None and end < limit and end <= self.now:
                    if self.saturates is None:
                        self.finish_loop(CAL_DONE, CALIBRATED_TRIMS[1:])
                        self.state, self.step_start = STATE["ready"], end
                    else:
                        sat = REGISTERS[f"MERTX_CAL_SAT_{self.saturates.upper()}"] << REGISTERS["MERTX_CAL_SAT_SHIFT"]
                        self.finish_loop(CAL_DONE | CAL_FAIL | sat, self.start_trims)
                        self.halt(end, FLAG["cal_fail"])
                    return
                if limit <= self.now:
                    self.finish_loop(CAL_DONE | CAL_FAIL, self.start_trims)
                    self.halt(limit, FLAG["cal"])
                return
            return

    @property
    def loop_busy(self):
        self.advance()
        return self.loop_end is not None

    @property
    def driver_on(self):
        self.advance()
        return self.state in (STATE["driver"], STATE["cal"], STATE["ready"])

    # bus

    def write(self, register, value):
        assert 0 <= value <= 0xFF
        self.advance()
        self.writes.append((register, value))
        if register == address("CAL"):
            assert not value & REGISTERS["MERTX_CAL_START_MASK"], "the firmware starts the loop through SEQ"
            if value & REGISTERS["MERTX_CAL_ABORT_MASK"] and self.loop_end is not None:
                self.finish_loop(CAL_DONE | CAL_FAIL, self.start_trims)
                if self.state == STATE["cal"]:
                    self.halt(self.now, FLAG["cal_fail"])
            return
        if register == address("SEQ"):
            if value & REGISTERS["MERTX_SEQ_START_MASK"] and self.state in (STATE["idle"], STATE["ready"], STATE["halt"]):
                self.state, self.flags, self.step_start = STATE["bias"], 0, self.now
            return
        if self.loop_end is not None and register in (address("TRIM1"), address("TRIM2"), address("TRIM3")):
            return
        mask = self.write_mask(register)
        self.registers[register] = (self.registers[register] & ~mask) | (value & mask)

    @staticmethod
    def write_mask(register):
        for name, value in REGISTERS.items():
            if name.endswith("_ADDR") and value == register:
                return REGISTERS[name.replace("_ADDR", "_WMASK")]
        raise AssertionError(f"no register at {register:#x}")

    def read(self, register):
        self.advance()
        if register == address("CAL"):
            return self.cal
        if register == address("SEQ"):
            return (self.state << REGISTERS["MERTX_SEQ_STATE_SHIFT"]) | (self.flags << REGISTERS["MERTX_SEQ_TIMEOUT_SHIFT"])
        value = self.registers[register]
        if self.readback_fault and self.readback_fault[0] == register:
            value ^= self.readback_fault[1]
        return value

    def wait(self, cycles):
        assert cycles > 0
        self.now += cycles

    # receiver

    def current_code(self):
        pe = self.registers[address("PE")]
        return (self.registers[address("SWING")] & 7, pe & 1, (pe >> 1) & 3, (pe >> 3) & 7)

    def sending_prbs(self):
        source = (self.registers[address("CTRL")] & REGISTERS["MERTX_CTRL_SRC_MASK"]) >> REGISTERS["MERTX_CTRL_SRC_SHIFT"]
        return source == REGISTERS["MERTX_CTRL_SRC_PRBS"]

    def margin(self):
        code = self.current_code()
        self.queried.append(code)
        if not (self.driver_on and self.sending_prbs()):
            return SHUT_EYE
        if code in self.lines:
            return self.lines[code]
        height, width = self.margin_of(*code)
        return sideband_line(height, width)

    def supply_current_ma(self, codes):
        return self.current_of(codes.swing, codes.pe_en, codes.pe_i, codes.pe_dur)

    def assert_at_reset(self):
        for name in WRITTEN:
            assert self.registers[address(name)] == reset(name), name
        assert not self.loop_busy


@pytest.fixture(scope="module")
def fw():
    return firmware.Firmware()


def cheapest_clearing(margin, current, height_mv, width_ui):
    clearing = [code for code in every_code()
                if margin(*code)[0] >= height_mv and margin(*code)[1] >= width_ui - 1e-9]
    return min(clearing, key=lambda code: current(*code))


def codes_of(training):
    codes = training.codes
    return (codes.swing, codes.pe_en, codes.pe_i, codes.pe_dur)


# sideband line

def test_sideband_line_known_answer():
    assert sideband_line(75.0, 0.55) == "MARGIN h=750 w=55 ck=5D"
    assert sideband_line(-1.2, 0.0) == "MARGIN h=-12 w=0 ck=17"


# search

def test_cheapest_clearing_code_wins(fw):
    hal = FakeHal()
    training = fw.train(hal, 75, 0.55, LIMITS)
    assert training.ok, training.status_name
    expected = cheapest_clearing(default_margin, default_current, 75, 0.55)
    assert codes_of(training) == expected
    assert (training.height_mv, training.width_ui) == pytest.approx(default_margin(*expected))
    assert training.codes.trims == CALIBRATED_TRIMS
    assert hal.current_code() == expected
    assert hal.registers[address("CTRL")] == reset("CTRL")
    assert hal.driver_on and not hal.loop_busy
    assert hal.loop_calcfg == reset("CALCFG")
    assert training.sequence >> REGISTERS["MERTX_SEQ_STATE_SHIFT"] == STATE["ready"]
    assert training.calibration == CAL_DONE


def test_search_runs_on_prbs_and_puts_the_word_source_back(fw):
    hal = FakeHal()
    ctrl = address("CTRL")
    prbs = REGISTERS["MERTX_CTRL_SRC_PRBS"] << REGISTERS["MERTX_CTRL_SRC_SHIFT"]
    training = fw.train(hal, 75, 0.55, LIMITS)
    assert training.ok
    assert [value for register, value in hal.writes if register == ctrl] == [prbs, reset("CTRL")]


def test_search_follows_supply_current(fw):
    hal = FakeHal()
    training = fw.train(hal, 400, 0.55, LIMITS)
    assert training.no_code
    currents = [default_current(*code) for code in hal.queried]
    assert currents == sorted(currents)
    assert sorted(hal.queried) == sorted(every_code())
    assert training.codes_tried == len(every_code()) == 264


def test_search_order_is_the_given_current_not_the_code(fw):
    # swing 7 without pulse clears, and so does swing 0 with the largest pulse current
    wide = (7, 0, 0, 0)
    pulsed = (0, 1, 3, 2)

    def margin(*code):
        return (80, 0.6) if code in (wide, pulsed) else (10, 0.2)

    for cheap, dear in ((wide, pulsed), (pulsed, wide)):
        def current(*code):
            return {cheap: 1.0, dear: 2.0}.get(code, 3.0 + code[0])

        hal = FakeHal(margin=margin, current=current)
        training = fw.train(hal, 75, 0.55, LIMITS)
        assert training.ok
        assert codes_of(training) == cheap
        assert hal.queried == [cheap]


def test_height_and_width_must_both_clear(fw):
    def margin(swing, pe_en, pe_i, pe_dur):
        if (swing, pe_en) == (2, 0):
            return 200, 0.54
        if (swing, pe_en) == (3, 0):
            return 74.9, 0.90
        if (swing, pe_en, pe_i, pe_dur) == (4, 0, 0, 0):
            return 75.0, 0.55
        return 10, 0.1

    training = fw.train(FakeHal(margin=margin), 75, 0.55, LIMITS)
    assert training.ok
    assert codes_of(training) == (4, 0, 0, 0)


def test_no_code_returns_the_best_margin(fw):
    def margin(swing, pe_en, pe_i, pe_dur):
        if (swing, pe_en, pe_i, pe_dur) == (5, 1, 2, 6):
            return 390.0, 0.70
        if (swing, pe_en, pe_i, pe_dur) == (6, 1, 3, 1):
            return 120.0, 0.95
        return 100.0, 0.60

    hal = FakeHal(margin=margin)
    training = fw.train(hal, 400, 0.55, LIMITS)
    assert training.no_code
    assert training.status == STATUS["MERTX_NO_CODE"]
    assert codes_of(training) == (5, 1, 2, 6)
    assert (training.height_mv, training.width_ui) == pytest.approx((390.0, 0.70))
    assert hal.current_code() == (5, 1, 2, 6)


# error paths

def error_case(fw, hal, status):
    training = fw.train(hal, 75, 0.55, LIMITS)
    assert training.status == STATUS[status], training.status_name
    hal.assert_at_reset()
    pe = reset("PE")
    assert codes_of(training) == (reset("SWING"), pe & 1, (pe >> 1) & 3, (pe >> 3) & 7)
    assert training.codes.trims == (32, 32, 32, 32)
    return training


@pytest.mark.parametrize("line", [
    "MARGIN h=750 w=55",
    "MARGIN h=750 w=55 ck=5D\n",
    "MARGIN h=750 w=55 ck=5",
    "MARGIN h=750 w= ck=5D",
    "MARGIN h=7.5 w=55 ck=5D",
    "margin h=750 w=55 ck=5D",
    "MARGIN  h=750 w=55 ck=5D",
    "MARGIN h=12345678 w=55 ck=5D",
    "",
    "MARGIN h=750 w=55 ck=5D" + " " * 60,
])
def test_garbled_sideband_line(fw, line):
    hal = FakeHal()
    hal.lines = {code: line for code in every_code()}
    error_case(fw, hal, "MERTX_ERROR_SIDEBAND")


def test_bad_checksum(fw):
    hal = FakeHal()
    good = sideband_line(80, 0.6)
    assert good.endswith("ck=55")
    hal.lines = {code: good.replace("ck=55", "ck=56") for code in every_code()}
    error_case(fw, hal, "MERTX_ERROR_SIDEBAND")


def test_lower_case_checksum_and_negative_height_are_read(fw):
    line = sideband_line(-3.0, 0.6)
    hal = FakeHal()
    hal.lines = {code: line.lower().replace("margin", "MARGIN") for code in every_code()}
    training = fw.train(hal, 400, 0.55, LIMITS)
    assert training.no_code
    assert training.height_mv == pytest.approx(-3.0)


def test_garbled_line_after_some_good_ones(fw):
    hal = FakeHal()
    order = sorted(every_code(), key=lambda code: default_current(*code))
    hal.lines = {order[5]: "MARGIN h=750 w=55 ck=XX"}
    training = error_case(fw, hal, "MERTX_ERROR_SIDEBAND")
    assert training.codes_tried == 5


def test_readback_mismatch_inside_the_mask(fw):
    hal = FakeHal()
    hal.readback_fault = (address("PE"), REGISTERS["MERTX_PE_PE_DUR_MASK"] & 0x10)
    training = error_case(fw, hal, "MERTX_ERROR_READBACK")
    assert training.register_address == address("PE")


def test_readback_difference_outside_the_mask_is_ignored(fw):
    hal = FakeHal()
    outside = 0xFF & ~REGISTERS["MERTX_PE_WMASK"]
    assert outside
    hal.readback_fault = (address("PE"), outside)
    training = fw.train(hal, 75, 0.55, LIMITS)
    assert training.ok, training.status_name


# bring-up: the driver step ends 2^8 cycles after SEQ.start with bias_ok already high

def last_poll_cycles(limits=LIMITS):
    return limits.bring_up_polls * limits.poll_cycles - DRIVER_SETTLE


def test_bring_up_never_ends(fw):
    hal = FakeHal(calibration_cycles=last_poll_cycles() + 1)
    training = error_case(fw, hal, "MERTX_ERROR_TIMEOUT")
    assert training.sequence >> REGISTERS["MERTX_SEQ_STATE_SHIFT"] == STATE["cal"]

    # the loop is stopped before the trims are restored, or it would hand back its own
    abort = [k for k, (register, value) in enumerate(hal.writes)
             if register == address("CAL") and value & REGISTERS["MERTX_CAL_ABORT_MASK"]]
    trims = [k for k, (register, _) in enumerate(hal.writes) if register == address("TRIM1")]
    assert abort and trims and abort[0] < trims[0]
    assert hal.cal == CAL_DONE | CAL_FAIL
    assert not hal.driver_on


def test_ready_at_the_last_poll(fw):
    training = fw.train(FakeHal(calibration_cycles=last_poll_cycles()), 75, 0.55, LIMITS)
    assert training.ok, training.status_name


def test_firmware_writes_the_calcfg_of_its_budget(fw):
    hal = FakeHal(calcfg=0xFF)
    training = fw.train(hal, 75, 0.55, LIMITS)
    assert training.ok, training.status_name
    assert hal.loop_calcfg == reset("CALCFG")


@pytest.mark.parametrize("trim", ["trim1", "trim2", "trim3"])
def test_calibration_fail_names_the_trim(fw, trim):
    hal = FakeHal(saturates=trim)
    training = error_case(fw, hal, "MERTX_ERROR_CALIBRATION")
    sat = REGISTERS[f"MERTX_CAL_SAT_{trim.upper()}"]
    assert training.calibration == CAL_DONE | CAL_FAIL | sat << REGISTERS["MERTX_CAL_SAT_SHIFT"]
    assert training.sequence >> REGISTERS["MERTX_SEQ_TIMEOUT_SHIFT"] == FLAG["cal_fail"]
    assert training.codes_tried == 0
    assert not hal.driver_on


def test_bias_timeout(fw):
    hal = FakeHal(bias_ok_from=None)
    limits = firmware.Limits(bring_up_polls=40, poll_cycles=1000, settle_cycles=8)
    training = fw.train(hal, 75, 0.55, limits)
    assert training.status == STATUS["MERTX_ERROR_BIAS"], training.status_name
    hal.assert_at_reset()
    assert training.sequence >> REGISTERS["MERTX_SEQ_TIMEOUT_SHIFT"] == FLAG["bias"]
    assert training.calibration == 0
    assert hal.loop_calcfg is None and not hal.driver_on


def test_bias_lost_while_the_driver_settles(fw):
    training = error_case(fw, FakeHal(bias_ok_until=100), "MERTX_ERROR_DRIVER")
    assert training.sequence >> REGISTERS["MERTX_SEQ_TIMEOUT_SHIFT"] == FLAG["driver"]


def test_calibration_timeout_in_the_sequencer(fw):
    hal = FakeHal(calibration_cycles=CAL_TIMEOUT + 1)
    limits = firmware.Limits(bring_up_polls=50, poll_cycles=100_000, settle_cycles=8)
    training = fw.train(hal, 75, 0.55, limits)
    assert training.status == STATUS["MERTX_ERROR_CAL_TIMEOUT"], training.status_name
    hal.assert_at_reset()
    assert training.sequence >> REGISTERS["MERTX_SEQ_TIMEOUT_SHIFT"] == FLAG["cal"]


def test_receiver_sees_a_shut_eye_on_the_word_source(fw):
    hal = FakeHal()
    assert hal.margin() == SHUT_EYE
    fw.train(hal, 75, 0.55, LIMITS)
    hal.registers[address("CTRL")] = reset("CTRL")
    assert hal.driver_on and hal.margin() == SHUT_EYE


def test_wrong_identity(fw):
    error_case(fw, FakeHal(identity=0x4C), "MERTX_ERROR_ID")


def test_exception_in_the_hal_is_raised(fw):
    hal = FakeHal()

    def broken():
        raise OSError("sideband port closed")

    hal.margin = broken
    with pytest.raises(firmware.FirmwareError, match="sideband port closed"):
        fw.train(hal, 75, 0.55, LIMITS)


def test_missing_library(tmp_path):
    with pytest.raises(firmware.FirmwareError, match="make fw"):
        firmware.Firmware(tmp_path / "libmertx_fw.so")


def test_header_without_constants_fails(tmp_path):
    header = tmp_path / "mertx_regs.h"
    header.write_text("/* empty */\n#define OTHER_THING 3\n")
    with pytest.raises(firmware.FirmwareError, match="no MERTX_"):
        firmware.header_constants(header)


def test_header_without_status_enum_fails(tmp_path):
    header = tmp_path / "mertx_fw.h"
    header.write_text("enum other { MERTX_OK = 0 };\n")
    with pytest.raises(firmware.FirmwareError, match="no enum mertx_status"):
        firmware.status_codes(header)
