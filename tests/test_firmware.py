import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS.parent / "model"))
sys.path.insert(0, str(TESTS / "training"))

from mertx import firmware, lane, sideband  # noqa: E402
from mertx.firmware import REGISTERS, STATUS  # noqa: E402
from mertx.link import sideband_line  # noqa: E402
from spoiled_sideband import EVERY, Faults, SpoiledSideband  # noqa: E402

WRITTEN = ("CTRL", "SWING", "PE", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "CALCFG")
CALIBRATED_TRIMS = (32, 41, 27, 36)
LIMITS = firmware.Limits(bring_up_polls=20, poll_cycles=100)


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


ORDER = sorted(every_code(), key=lambda code: default_current(*code))
BIAS_TIMEOUT = 1 << 14
DRIVER_SETTLE = 1 << 8
CAL_TIMEOUT = 1 << 22
STATE = {name: REGISTERS[f"MERTX_SEQ_STATE_{name.upper()}"]
         for name in ("idle", "bias", "driver", "cal", "ready", "halt")}
FLAG = {name: REGISTERS[f"MERTX_SEQ_FLAG_{name.upper()}"]
        for name in ("none", "bias_timeout", "cal_timeout", "cal_fail", "bias_lost", "cal_aborted")}
CAL_DONE = REGISTERS["MERTX_CAL_DONE_MASK"]
CAL_FAIL = REGISTERS["MERTX_CAL_FAIL_MASK"]
CAL_BUSY = REGISTERS["MERTX_CAL_BUSY_MASK"]
SEQ_STOP = REGISTERS["MERTX_SEQ_STOP_MASK"]
CAL_ABORT = REGISTERS["MERTX_CAL_ABORT_MASK"]
PRBS = REGISTERS["MERTX_CTRL_SRC_PRBS"] << REGISTERS["MERTX_CTRL_SRC_SHIFT"]


def as_tuple(codes):
    return (codes.swing, codes.pe_en, codes.pe_i, codes.pe_dur)


class FakeHal:
    """Registers, sequencer, loop and receiver as mertx_logic and the far end behave.

    Time moves only in wait() and margin_answer(). bias_ok must rise within 2^14 cycles of
    SEQ.start, the driver step lasts 2^8 cycles, and the loop then runs for calibration_cycles and
    either converges or saturates the named trim. bias_ok is watched in the driver, calibration and
    ready steps, SEQ.stop turns the lane off from any state, and CAL.abort in the calibration step
    halts with its own flag. Every change of the lane goes into the receiver's history."""

    def __init__(self, margin=default_margin, current=default_current, calibration_cycles=450,
                 saturates=None, bias_ok_from=0, bias_ok_until=None, identity=None, calcfg=None,
                 faults=Faults(), rewrite=None, abort_at=None, bias_lost_at_request=None,
                 stop_at_request=None, bias_lost_at_word=False):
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
        self.abort_at = abort_at
        self.bias_lost_at_request = bias_lost_at_request
        self.stop_at_request = stop_at_request
        self.bias_lost_at_word = bias_lost_at_word
        self.rewrite = rewrite
        self.now = 0
        self.state = STATE["idle"]
        self.flags = FLAG["none"]
        self.step_start = 0
        self.loop_end = None
        self.loop_calcfg = None
        self.start_trims = None
        self.cal = 0
        self.writes = []
        self.reads = []
        self.readback_fault = None
        self.read_fault = None
        self.receiver = sideband.Receiver(lambda codes: self.margin_of(*as_tuple(codes)))
        self.sideband = SpoiledSideband(self.receiver, faults)
        self.answer_waits = []
        self.code_changes = []
        self.record()

    # sequencer and loop

    def bias_ok(self, time):
        return (self.bias_ok_from is not None and time >= self.bias_ok_from
                and (self.bias_ok_until is None or time < self.bias_ok_until))

    def enter(self, time, state, flag=None):
        self.state, self.step_start = state, time
        if flag is not None:
            self.flags = flag
        self.record(time)

    def finish_loop(self, status, trims):
        for k, trim in zip((1, 2, 3), trims):
            self.registers[address(f"TRIM{k}")] = trim
        self.cal = status
        self.loop_end = None

    def abort_loop(self):
        if self.loop_end is not None:
            self.finish_loop(CAL_DONE | CAL_FAIL, self.start_trims)

    def bias_lost_since(self, start):
        """The cycle at which bias_ok falls at or after start, if it has fallen by now."""
        lost = self.bias_ok_until
        if lost is None:
            return None
        lost = max(lost, start)
        return lost if lost <= self.now else None

    def advance(self):
        while True:
            if self.state == STATE["bias"]:
                rise = None if self.bias_ok_from is None else max(self.step_start, self.bias_ok_from)
                if rise is not None and self.bias_ok(rise) and rise < self.step_start + BIAS_TIMEOUT:
                    if rise <= self.now:
                        self.enter(rise, STATE["driver"])
                        continue
                    return
                if self.step_start + BIAS_TIMEOUT <= self.now:
                    self.enter(self.step_start + BIAS_TIMEOUT, STATE["halt"], FLAG["bias_timeout"])
                return
            if self.state == STATE["driver"]:
                lost = self.bias_lost_since(self.step_start)
                if lost is not None and lost < self.step_start + DRIVER_SETTLE:
                    self.enter(lost, STATE["halt"], FLAG["bias_lost"])
                    return
                if self.step_start + DRIVER_SETTLE <= self.now:
                    begin = self.step_start + DRIVER_SETTLE
                    self.loop_end = begin + self.calibration_cycles
                    self.loop_calcfg = self.registers[address("CALCFG")]
                    self.start_trims = tuple(self.registers[address(f"TRIM{k}")] for k in (1, 2, 3))
                    self.cal = CAL_BUSY
                    self.enter(begin, STATE["cal"])
                    continue
                return
            if self.state == STATE["cal"]:
                events = [(self.step_start + CAL_TIMEOUT, "timeout")]
                if self.loop_end is not None:
                    events.append((self.loop_end, "end"))
                lost = self.bias_lost_since(self.step_start)
                if lost is not None:
                    events.append((lost, "lost"))
                if self.abort_at is not None:
                    events.append((max(self.abort_at, self.step_start), "abort"))
                time, event = min(events)
                if time > self.now:
                    return
                if event == "lost":
                    self.abort_loop()
                    self.enter(time, STATE["halt"], FLAG["bias_lost"])
                elif event == "abort":
                    self.abort_loop()
                    self.enter(time, STATE["halt"], FLAG["cal_aborted"])
                elif event == "timeout":
                    self.abort_loop()
                    self.enter(time, STATE["halt"], FLAG["cal_timeout"])
                elif self.saturates is None:
                    self.finish_loop(CAL_DONE, CALIBRATED_TRIMS[1:])
                    self.enter(time, STATE["ready"])
                else:
                    sat = REGISTERS[f"MERTX_CAL_SAT_{self.saturates.upper()}"] << REGISTERS["MERTX_CAL_SAT_SHIFT"]
                    self.finish_loop(CAL_DONE | CAL_FAIL | sat, self.start_trims)
                    self.enter(time, STATE["halt"], FLAG["cal_fail"])
                return
            if self.state == STATE["ready"]:
                lost = self.bias_lost_since(self.step_start)
                if lost is not None:
                    self.enter(lost, STATE["halt"], FLAG["bias_lost"])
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

    @property
    def bias_on(self):
        self.advance()
        return self.state in (STATE["bias"], STATE["driver"], STATE["cal"], STATE["ready"])

    def pins(self):
        """drv_en, bias_en, pe_en and b0..b7 at the logic's pins; b is None while data flows."""
        driving = self.driver_on
        return {"drv_en": int(driving), "bias_en": int(self.bias_on),
                "pe_en": int(driving and self.registers[address("PE")] & 1), "b": None if driving else 0}

    def lose_bias(self):
        self.bias_ok_until = self.now
        self.advance()

    # bus

    def write(self, register, value):
        assert 0 <= value <= 0xFF
        self.advance()
        self.writes.append((register, value))
        if register == address("CAL"):
            assert not value & REGISTERS["MERTX_CAL_START_MASK"], "the firmware starts the loop through SEQ"
            if value & CAL_ABORT and self.loop_end is not None:
                self.abort_loop()
                if self.state == STATE["cal"]:
                    self.enter(self.now, STATE["halt"], FLAG["cal_aborted"])
            return
        if register == address("SEQ"):
            if value & SEQ_STOP:
                self.abort_loop()
                self.enter(self.now, STATE["idle"])
            elif value & REGISTERS["MERTX_SEQ_START_MASK"] and self.state in (STATE["idle"], STATE["ready"], STATE["halt"]):
                self.abort_loop()
                self.enter(self.now, STATE["bias"], FLAG["none"])
            return
        if self.loop_end is not None and register in (address("TRIM1"), address("TRIM2"), address("TRIM3")):
            return
        mask = self.write_mask(register)
        before = self.current_code()
        self.registers[register] = (self.registers[register] & ~mask) | (value & mask)
        if self.current_code() != before:
            self.code_changes.append(self.now)
        self.record()
        if register == address("CTRL") and value == reset("CTRL") and self.bias_lost_at_word:
            self.lose_bias()

    @staticmethod
    def write_mask(register):
        for name, value in REGISTERS.items():
            if name.endswith("_ADDR") and value == register:
                return REGISTERS[name.replace("_ADDR", "_WMASK")]
        raise AssertionError(f"no register at {register:#x}")

    def read(self, register):
        self.advance()
        self.reads.append(register)
        if self.read_fault == register:
            raise OSError(f"no answer from {register:#04x}")
        if register == address("CAL"):
            return self.cal
        if register == address("SEQ"):
            return (self.state << REGISTERS["MERTX_SEQ_STATE_SHIFT"]) | (self.flags << REGISTERS["MERTX_SEQ_FLAG_SHIFT"])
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

    def record(self, time=None):
        swing, pe_en, pe_i, pe_dur = self.current_code()
        codes = lane.Codes(swing, pe_en, pe_i, pe_dur,
                           tuple(self.registers[address(f"TRIM{k}")] for k in range(4)))
        driving = self.state in (STATE["driver"], STATE["cal"], STATE["ready"])
        self.receiver.record(self.now if time is None else time,
                             sideband.LaneState(codes, driving, self.sending_prbs()))

    def margin_request(self, number):
        self.advance()
        count = len(self.sideband.exchanges) + 1
        if count == self.bias_lost_at_request:
            self.lose_bias()
        if count == self.stop_at_request:
            self.enter(self.now, STATE["idle"])
        self.sideband.request(number, self.now)

    def margin_answer(self, cycles):
        assert cycles > 0
        self.answer_waits.append(cycles)
        due = self.sideband.due()
        if due is None or due > self.now + cycles:
            self.wait(cycles)
            self.advance()
            return None
        self.now = max(self.now, due)
        self.advance()
        line = self.sideband.answer(self.now)
        if self.rewrite is not None:
            line = self.rewrite(line, self.sideband.exchanges[-1])
        return line

    def supply_current_ma(self, codes):
        return self.current_of(codes.swing, codes.pe_en, codes.pe_i, codes.pe_dur)

    @property
    def queried(self):
        return [as_tuple(exchange["codes"]) for exchange in self.sideband.exchanges]

    @property
    def measured(self):
        return [as_tuple(measurement.codes) for measurement in self.sideband.delivered()]

    def assert_at_reset(self):
        for name in WRITTEN:
            assert self.registers[address(name)] == reset(name), name
        assert not self.loop_busy

    def assert_off(self):
        """The lane is off and stays off: sequencer idle, enables low, codes at reset."""
        self.assert_at_reset()
        assert self.state == STATE["idle"]
        assert self.pins() == {"drv_en": 0, "bias_en": 0, "pe_en": 0, "b": 0}
        self.wait(BIAS_TIMEOUT + DRIVER_SETTLE + self.calibration_cycles + 1)
        assert self.state == STATE["idle"] and not self.driver_on


@pytest.fixture(scope="module")
def fw():
    return firmware.Firmware()


def cheapest_clearing(margin, current, height_mv, width_ui):
    clearing = [code for code in every_code()
                if margin(*code)[0] >= height_mv and margin(*code)[1] >= width_ui - 1e-9]
    return min(clearing, key=lambda code: current(*code))


def codes_of(training):
    return as_tuple(training.codes)


def flag_of(training):
    return (training.sequence & REGISTERS["MERTX_SEQ_FLAG_MASK"]) >> REGISTERS["MERTX_SEQ_FLAG_SHIFT"]


def state_of(training):
    return (training.sequence & REGISTERS["MERTX_SEQ_STATE_MASK"]) >> REGISTERS["MERTX_SEQ_STATE_SHIFT"]


EXPECTED = cheapest_clearing(default_margin, default_current, 75, 0.55)


# sideband line

def test_sideband_line_known_answer():
    assert sideband_line(1, 75.0, 0.55) == "MARGIN n=1 h=750 w=55 ck=59"
    assert sideband_line(0, -1.2, 0.0) == "MARGIN n=0 h=-12 w=0 ck=12"


# search

def test_cheapest_clearing_code_wins(fw):
    hal = FakeHal()
    training = fw.train(hal, 75, 0.55, LIMITS)
    assert training.ok, training.status_name
    assert codes_of(training) == EXPECTED
    assert (training.height_mv, training.width_ui) == pytest.approx(default_margin(*EXPECTED))
    assert training.codes.trims == CALIBRATED_TRIMS
    assert hal.current_code() == EXPECTED
    assert hal.registers[address("CTRL")] == reset("CTRL")
    assert hal.driver_on and not hal.loop_busy
    assert hal.loop_calcfg == reset("CALCFG")
    assert state_of(training) == STATE["ready"]
    assert training.calibration == CAL_DONE
    assert training.codes_tried == ORDER.index(EXPECTED) + 1
    assert (training.requests, training.repeats) == (training.codes_tried, 0)


def test_request_waits_for_the_settle_time_and_numbers_run_on(fw):
    hal = FakeHal()
    training = fw.train(hal, 75, 0.55, LIMITS)
    assert training.ok
    exchanges = hal.sideband.exchanges
    assert [exchange["number"] for exchange in exchanges] == list(range(1, len(exchanges) + 1))
    for exchange in exchanges:
        last_change = max(time for time in hal.code_changes if time <= exchange["cycle"])
        assert exchange["cycle"] - last_change >= firmware.Limits().settle_cycles
    assert set(hal.answer_waits) == {2 * sideband.WINDOW_CYCLES}
    assert hal.measured == ORDER[:len(exchanges)]


def test_search_runs_on_prbs_and_puts_the_word_source_back(fw):
    hal = FakeHal()
    ctrl = address("CTRL")
    training = fw.train(hal, 75, 0.55, LIMITS)
    assert training.ok
    assert [value for register, value in hal.writes if register == ctrl] == [PRBS, reset("CTRL")]


def test_search_follows_supply_current(fw):
    hal = FakeHal()
    training = fw.train(hal, 400, 0.55, LIMITS)
    assert training.no_code
    currents = [default_current(*code) for code in hal.measured]
    assert currents == sorted(currents)
    assert sorted(hal.measured) == sorted(every_code())
    assert training.codes_tried == training.requests == len(every_code()) == 264
    assert state_of(training) == STATE["ready"]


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
    assert hal.driver_on


# answers that go wrong

def error_case(fw, hal, status, limits=LIMITS):
    training = fw.train(hal, 75, 0.55, limits)
    assert training.status == STATUS[status], training.status_name
    hal.assert_off()
    pe = reset("PE")
    assert codes_of(training) == (reset("SWING"), pe & 1, (pe >> 1) & 3, (pe >> 3) & 7)
    assert training.codes.trims == (32, 32, 32, 32)

    # the lane is stopped before anything else is restored
    stop = hal.writes.index((address("SEQ"), SEQ_STOP))
    assert hal.writes[stop + 1] == (address("CAL"), CAL_ABORT)
    restored = [register for register, _ in hal.writes[stop + 2:]]
    assert set(restored) == {address(name) for name in WRITTEN}
    return training


def test_stale_answer_is_rejected(fw):
    # the code after the cheapest clearing one fails, so a stale line taken for it would keep a
    # code whose true margin is short
    after = ORDER[ORDER.index(EXPECTED) + 1]

    def margin(*code):
        return (50.0, 0.48) if code == after else default_margin(*code)

    hal = FakeHal(margin=margin, faults=Faults(stale=True))
    training = fw.train(hal, 75, 0.55, LIMITS)
    assert training.ok, training.status_name
    assert codes_of(training) == EXPECTED
    assert (training.height_mv, training.width_ui) == pytest.approx(default_margin(*EXPECTED))
    fates = [exchange["fate"] for exchange in hal.sideband.exchanges]
    assert fates == ["good"] + ["stale", "good"] * (training.codes_tried - 1)
    assert training.repeats == training.codes_tried - 1
    assert training.requests == 2 * training.codes_tried - 1


def test_two_garbled_lines_then_a_good_one_train(fw):
    hal = FakeHal(faults=Faults(garbled=(4, 5)))
    training = fw.train(hal, 75, 0.55, LIMITS)
    assert training.ok, training.status_name
    assert codes_of(training) == EXPECTED
    assert training.repeats == 2
    assert training.requests == training.codes_tried + 2
    assert hal.queried[3:6] == [ORDER[3]] * 3


def test_three_garbled_lines_stop_training(fw):
    hal = FakeHal(faults=Faults(garbled=(4, 5, 6)))
    training = error_case(fw, hal, "MERTX_ERROR_SIDEBAND")
    assert training.codes_tried == 3
    assert (training.requests, training.repeats) == (6, 2)
    assert state_of(training) == STATE["ready"]


def test_lost_answer_is_asked_for_again(fw):
    hal = FakeHal(faults=Faults(lost=(2,)))
    training = fw.train(hal, 75, 0.55, LIMITS)
    assert training.ok, training.status_name
    assert codes_of(training) == EXPECTED
    assert (training.requests, training.repeats) == (training.codes_tried + 1, 1)
    # the lost answer was waited for in full, never less
    second, third = hal.sideband.exchanges[1:3]
    assert third["cycle"] - second["cycle"] >= LIMITS.answer_cycles


def test_every_answer_lost_stops_training(fw):
    hal = FakeHal(faults=Faults(lost=EVERY))
    training = error_case(fw, hal, "MERTX_ERROR_NO_ANSWER")
    assert (training.codes_tried, training.requests, training.repeats) == (0, 3, 2)


def test_a_line_among_lost_answers_is_a_sideband_error(fw):
    hal = FakeHal(faults=Faults(lost=(1, 3), garbled=(2,)))
    training = error_case(fw, hal, "MERTX_ERROR_SIDEBAND")
    assert training.requests == 3


def test_answer_to_another_request_is_rejected(fw):
    # a valid line that carries the number of the request before
    def earlier(line, exchange):
        number = exchange["number"]
        if exchange["count"] != 3 or line is None:
            return line
        height, width = default_margin(*ORDER[1])
        return sideband_line(number - 1, height, width)

    hal = FakeHal(rewrite=earlier)
    training = fw.train(hal, 75, 0.55, LIMITS)
    assert training.ok, training.status_name
    assert codes_of(training) == EXPECTED
    assert training.repeats == 1


@pytest.mark.parametrize("line", [
    "MARGIN n=1 h=750 w=55",
    "MARGIN n=1 h=750 w=55 ck=59\n",
    "MARGIN n=1 h=750 w=55 ck=5",
    "MARGIN n=1 h=750 w= ck=59",
    "MARGIN n=1 h=7.5 w=55 ck=59",
    "margin n=1 h=750 w=55 ck=59",
    "MARGIN  n=1 h=750 w=55 ck=59",
    "MARGIN n=1 h=12345678 w=55 ck=59",
    "MARGIN n=-1 h=750 w=55 ck=59",
    "MARGIN n= h=750 w=55 ck=59",
    "MARGIN h=750 w=55 ck=5D",
    "",
    "MARGIN n=1 h=750 w=55 ck=59" + " " * 60,
])
def test_garbled_sideband_line(fw, line):
    hal = FakeHal(rewrite=lambda _line, _exchange: line)
    training = error_case(fw, hal, "MERTX_ERROR_SIDEBAND")
    assert training.requests == 3


def test_bad_checksum(fw):
    def spoil(line, _exchange):
        return line[:-2] + f"{(int(line[-2:], 16) + 1) % 256:02X}"

    error_case(fw, FakeHal(rewrite=spoil), "MERTX_ERROR_SIDEBAND")


def test_lower_case_checksum_and_negative_height_are_read(fw):
    def negative(_line, exchange):
        return sideband_line(exchange["number"], -3.0, 0.6).lower().replace("margin", "MARGIN")

    training = fw.train(FakeHal(rewrite=negative), 400, 0.55, LIMITS)
    assert training.no_code
    assert training.height_mv == pytest.approx(-3.0)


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


# halts after bring-up

def test_bias_lost_during_the_search_is_a_halt(fw):
    hal = FakeHal(bias_lost_at_request=5)
    training = error_case(fw, hal, "MERTX_ERROR_BIAS_LOST")
    assert flag_of(training) == FLAG["bias_lost"]
    assert state_of(training) == STATE["halt"]
    assert training.codes_tried == 4 and training.requests == 5
    # the receiver saw the lane go dark in the fifth window
    assert hal.receiver.measured[-1].height_mv == 0.0


def test_bias_lost_after_the_search_overrides_a_found_code(fw):
    hal = FakeHal(bias_lost_at_word=True)
    training = error_case(fw, hal, "MERTX_ERROR_BIAS_LOST")
    assert training.codes_tried == ORDER.index(EXPECTED) + 1
    assert flag_of(training) == FLAG["bias_lost"]


def test_bias_lost_after_the_search_overrides_no_code(fw):
    hal = FakeHal(bias_lost_at_word=True)
    training = fw.train(hal, 400, 0.55, LIMITS)
    assert training.status == STATUS["MERTX_ERROR_BIAS_LOST"], training.status_name
    assert training.codes_tried == 264
    hal.assert_off()


def test_sequencer_stopped_by_another_master_is_an_error(fw):
    training = error_case(fw, FakeHal(stop_at_request=3), "MERTX_ERROR_HALT")
    assert state_of(training) == STATE["idle"]


# bring-up: the driver step ends 2^8 cycles after SEQ.start with bias_ok already high

def last_poll_cycles(limits=LIMITS):
    return limits.bring_up_polls * limits.poll_cycles - DRIVER_SETTLE


def test_bring_up_never_ends(fw):
    hal = FakeHal(calibration_cycles=last_poll_cycles() + 1)
    training = error_case(fw, hal, "MERTX_ERROR_TIMEOUT")
    assert state_of(training) == STATE["cal"]

    # the loop is stopped before the trims are restored, or it would hand back its own
    abort = [k for k, (register, value) in enumerate(hal.writes)
             if register == address("CAL") and value & CAL_ABORT]
    trims = [k for k, (register, _) in enumerate(hal.writes) if register == address("TRIM1")]
    assert abort and trims and abort[0] < trims[0]
    assert hal.cal == CAL_DONE | CAL_FAIL
    assert hal.flags == FLAG["none"]


def test_bring_up_given_up_in_the_bias_step_stays_off(fw):
    # bias_ok rises just after the firmware gives up; the stopped sequencer must not run on
    hal = FakeHal(bias_ok_from=last_poll_cycles() + DRIVER_SETTLE + 50)
    training = error_case(fw, hal, "MERTX_ERROR_TIMEOUT")
    assert state_of(training) == STATE["bias"]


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
    assert flag_of(training) == FLAG["cal_fail"]
    assert training.codes_tried == 0


def test_calibration_aborted_by_another_master(fw):
    hal = FakeHal(abort_at=DRIVER_SETTLE + 100)
    training = error_case(fw, hal, "MERTX_ERROR_CAL_ABORTED")
    assert flag_of(training) == FLAG["cal_aborted"]
    assert training.calibration == CAL_DONE | CAL_FAIL


def test_bias_timeout(fw):
    hal = FakeHal(bias_ok_from=None)
    limits = firmware.Limits(bring_up_polls=40, poll_cycles=1000)
    training = error_case(fw, hal, "MERTX_ERROR_BIAS", limits)
    assert flag_of(training) == FLAG["bias_timeout"]
    assert training.calibration == 0
    assert hal.loop_calcfg is None


@pytest.mark.parametrize("lost", [100, DRIVER_SETTLE + 200])
def test_bias_lost_in_the_driver_and_calibration_steps(fw, lost):
    training = error_case(fw, FakeHal(bias_ok_until=lost), "MERTX_ERROR_BIAS_LOST")
    assert flag_of(training) == FLAG["bias_lost"]
    assert training.codes_tried == 0


def test_calibration_timeout_in_the_sequencer(fw):
    hal = FakeHal(calibration_cycles=CAL_TIMEOUT + 1)
    limits = firmware.Limits(bring_up_polls=50, poll_cycles=100_000)
    training = error_case(fw, hal, "MERTX_ERROR_CAL_TIMEOUT", limits)
    assert flag_of(training) == FLAG["cal_timeout"]


# the fake itself, as the logic behaves

def test_fake_receiver_sees_a_shut_eye_on_the_word_source(fw):
    hal = FakeHal()
    training = fw.train(hal, 75, 0.55, LIMITS)
    assert training.ok and hal.driver_on and not hal.sending_prbs()
    hal.margin_request(1000)
    line = hal.margin_answer(2 * sideband.WINDOW_CYCLES)
    assert line == sideband_line(1000, 0.0, 0.0)


def test_fake_pins_follow_the_driver():
    hal = FakeHal()
    assert hal.pins() == {"drv_en": 0, "bias_en": 0, "pe_en": 0, "b": 0}
    hal.write(address("SEQ"), REGISTERS["MERTX_SEQ_START_MASK"])
    hal.wait(10)
    assert hal.pins() == {"drv_en": 1, "bias_en": 1, "pe_en": 1, "b": None}
    hal.lose_bias()
    assert hal.state == STATE["halt"] and hal.flags == FLAG["bias_lost"]
    assert hal.pins() == {"drv_en": 0, "bias_en": 0, "pe_en": 0, "b": 0}


# identity and the HAL

def test_wrong_identity_writes_nothing(fw):
    hal = FakeHal(identity=0x4C)
    training = fw.train(hal, 75, 0.55, LIMITS)
    assert training.status == STATUS["MERTX_ERROR_ID"], training.status_name
    assert hal.writes == [] and hal.reads == [address("ID")]


def test_failed_first_read_writes_nothing(fw):
    hal = FakeHal()
    hal.read_fault = address("ID")
    with pytest.raises(firmware.FirmwareError, match="no answer"):
        fw.train(hal, 75, 0.55, LIMITS)
    assert hal.writes == []


def test_exception_in_the_hal_is_raised(fw):
    hal = FakeHal()

    def broken(_number):
        raise OSError("sideband port closed")

    hal.margin_request = broken
    with pytest.raises(firmware.FirmwareError, match="sideband port closed"):
        fw.train(hal, 75, 0.55, LIMITS)
    hal.assert_off()


def test_status_names_cover_every_status(fw):
    names = {fw.status_name(value) for value in STATUS.values()}
    assert len(names) == len(STATUS) and "unknown status" not in names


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


def test_header_without_answer_codes_fails(tmp_path):
    header = tmp_path / "mertx_fw.h"
    header.write_text("enum mertx_answer { MERTX_ANSWER_LINE = 0 };\n")
    with pytest.raises(firmware.FirmwareError, match="MERTX_ANSWER_NONE"):
        firmware.answer_codes(header)
