import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from mertx import sideband  # noqa: E402
from mertx.lane import Codes  # noqa: E402
from mertx.link import sideband_line  # noqa: E402
from mertx.sideband import LaneState, Receiver, SidebandError  # noqa: E402

WINDOW = sideband.WINDOW_CYCLES
OLD = Codes(swing=2, pe_en=0, pe_i=0, pe_dur=0)
NEW = Codes(swing=5, pe_en=1, pe_i=2, pe_dur=4)


def margin(codes):
    # distinct, exactly representable eyes
    return 10.0 * codes.swing + codes.pe_i, 0.5 + 0.01 * codes.pe_dur


def state(codes, driving=True, prbs=True):
    return LaneState(codes, driving, prbs)


def receiver_with(*entries):
    receiver = Receiver(margin)
    for cycle, entry in entries:
        receiver.record(cycle, entry)
    return receiver


def test_window_is_4_us():
    assert WINDOW == 1024
    assert WINDOW * 4e-9 == pytest.approx(4.1e-6, rel=0.01)


def test_answer_carries_number_and_eye_of_the_codes_held():
    receiver = receiver_with((0, state(OLD)))
    receiver.request(7, 100)
    assert receiver.due() == 100 + WINDOW
    assert receiver.answer(100 + WINDOW) == sideband_line(7, 20.0, 0.5) == "MARGIN n=7 h=200 w=50 ck=50"
    assert receiver.measured[-1].codes == OLD


def test_answer_not_yet_due():
    receiver = receiver_with((0, state(OLD)))
    receiver.request(3, 500)
    assert receiver.answer(500 + WINDOW - 1) is None
    assert receiver.due() == 500 + WINDOW
    assert receiver.answer(500 + WINDOW) == sideband_line(3, 20.0, 0.5)
    assert receiver.answer(500 + 2 * WINDOW) is None, "one answer a request"


def test_change_inside_the_window_is_answered_with_the_old_eye():
    receiver = receiver_with((0, state(OLD)), (100 + WINDOW // 2, state(NEW)))
    receiver.request(1, 100)
    assert receiver.answer(100 + WINDOW) == sideband_line(1, *margin(OLD))


def test_change_just_before_the_window_is_measured():
    for change in (99, 100):
        receiver = receiver_with((0, state(OLD)), (change, state(NEW)))
        receiver.request(1, 100)
        assert receiver.answer(100 + WINDOW) == sideband_line(1, 52.0, 0.54)


def test_change_when_the_window_closes_is_outside_it():
    receiver = receiver_with((0, state(NEW)), (100 + WINDOW, state(OLD, driving=False)))
    receiver.request(1, 100)
    assert receiver.answer(100 + WINDOW) == sideband_line(1, *margin(NEW))


@pytest.mark.parametrize("dark", [
    state(NEW, driving=False),
    state(NEW, prbs=False),
])
def test_driver_off_or_other_source_inside_the_window_shuts_the_eye(dark):
    receiver = receiver_with((0, state(NEW)), (100 + WINDOW - 1, dark))
    receiver.request(1, 100)
    assert receiver.answer(100 + WINDOW) == sideband_line(1, 0.0, 0.0)

    # back on before the window closes is still a shut eye
    receiver = receiver_with((0, state(NEW)), (300, dark), (310, state(NEW)))
    receiver.request(2, 100)
    assert receiver.answer(100 + WINDOW) == sideband_line(2, 0.0, 0.0)


def test_driver_off_when_the_window_opens():
    receiver = receiver_with((0, state(NEW, driving=False)), (50, state(NEW)))
    receiver.request(4, 10)
    assert receiver.answer(10 + WINDOW) == sideband_line(4, 0.0, 0.0)


def test_new_request_abandons_the_old_one():
    receiver = receiver_with((0, state(OLD)), (200, state(NEW)))
    receiver.request(1, 100)
    receiver.request(2, 300)
    assert receiver.answer(100 + WINDOW) is None
    assert receiver.answer(300 + WINDOW) == sideband_line(2, *margin(NEW))
    assert [measurement.number for measurement in receiver.measured] == [2]


@pytest.mark.parametrize("entries", [
    [(10, state(OLD)), (9, state(NEW))],
    [(0, (OLD, True, True))],
    [(0.5, state(OLD))],
    [(-1, state(OLD))],
    [(0, state(Codes(swing=9)))],
    [(0, LaneState(None, True, True))],
])
def test_garbled_history_fails(entries):
    receiver = Receiver(margin)
    with pytest.raises(SidebandError):
        for cycle, entry in entries:
            receiver.record(cycle, entry)


def test_request_before_any_history_fails():
    receiver = receiver_with((100, state(OLD)))
    with pytest.raises(SidebandError, match="no lane state"):
        receiver.request(1, 50)
    with pytest.raises(SidebandError):
        receiver.request(-1, 200)


def test_sideband_line_needs_a_whole_number():
    with pytest.raises(ValueError):
        sideband_line(1.5, 10.0, 0.5)
    with pytest.raises(ValueError):
        sideband_line(-2, 10.0, 0.5)
