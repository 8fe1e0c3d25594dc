import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from mertx import phasebench  # noqa: E402
from mertx.measure import MeasureError  # noqa: E402
from mertx.prbs import prbs7  # noqa: E402
from mertx.phasebench import UI, decode, edge_after, lane_delays, ripple, trim_table  # noqa: E402

EDGE = 60e-12
START = 2e-9
SENT = prbs7(200)
COUNT = 127


def nrz(bits, lane_shift_ps=(0, 0, 0, 0), flips=(), swing=0.4, first=START - 4 * UI, rise_shift_ps=0.0):
    """Differential NRZ where the edge into bit i moves by the shift of lane i mod 4."""
    bits = np.array(bits, dtype=float)
    for index in flips:
        bits[index] = 1 - bits[index]
    levels = swing * (2 * bits - 1)
    t = [first - UI]
    v = [levels[0]]
    for i in range(1, len(bits)):
        if levels[i] == levels[i - 1]:
            continue
        shift = lane_shift_ps[i % 4] + (rise_shift_ps if levels[i] > levels[i - 1] else 0.0)
        begin = first + i * UI + shift * 1e-12 - EDGE / 2
        t += [begin, begin + EDGE]
        v += [levels[i - 1], levels[i]]
    t.append(first + len(bits) * UI)
    v.append(levels[-1])
    t = np.array(t)
    v = np.array(v)
    grid = np.unique(np.concatenate((t, np.linspace(t[0], t[-1], 20 * len(bits)))))
    return grid, np.interp(grid, t, v)


def test_clean_stream_has_no_error_and_exact_intervals():
    t, v = nrz(SENT)
    result = decode(t, v, SENT, START, COUNT)
    assert result.errors == 0
    assert result.lag == 4
    assert result.ui_error == pytest.approx(0.0, abs=1e-14)
    assert result.intervals.size > 30


def test_one_late_lane_gives_its_skew():
    t, v = nrz(SENT, lane_shift_ps=(0, 12, 0, 0))
    result = decode(t, v, SENT, START, COUNT)
    assert result.ui_error * 1e12 == pytest.approx(12.0, abs=0.01)
    lane0 = result.intervals[result.interval_lanes == 0]
    lane1 = result.intervals[result.interval_lanes == 1]
    # a late edge into lane 1 lengthens lane 0 and shortens lane 1
    assert np.allclose(lane0 * 1e12, 512.0, atol=0.01)
    assert np.allclose(lane1 * 1e12, 488.0, atol=0.01)


def test_early_lane_moves_the_other_way():
    t, v = nrz(SENT, lane_shift_ps=(0, 0, -30, 0))
    result = decode(t, v, SENT, START, COUNT)
    assert np.allclose(result.intervals[result.interval_lanes == 1] * 1e12, 470.0, atol=0.01)
    assert np.allclose(result.intervals[result.interval_lanes == 2] * 1e12, 530.0, atol=0.01)
    assert np.allclose(result.intervals[result.interval_lanes == 3] * 1e12, 500.0, atol=0.01)


@pytest.mark.parametrize("shifts", [(0, 8, 0, -20), (0, -20, 0, 8)])
def test_worst_interval_in_either_order(shifts):
    t, v = nrz(SENT, lane_shift_ps=shifts)
    result = decode(t, v, SENT, START, COUNT)
    assert result.ui_error * 1e12 == pytest.approx(20.0, abs=0.01)
    assert sorted(set(np.round(result.intervals * 1e12, 3))) == [480.0, 492.0, 508.0, 520.0]


def test_rise_fall_offset_is_seen_as_unit_interval_error():
    t, v = nrz(SENT, rise_shift_ps=6.0)
    result = decode(t, v, SENT, START, COUNT)
    assert result.ui_error * 1e12 == pytest.approx(6.0, abs=0.01)
    assert result.errors == 0


def test_flipped_bits_are_counted():
    # flipped bits inside the window: stream bits 20, 21 and 90
    t, v = nrz(SENT, flips=(20, 21, 90))
    result = decode(t, v, SENT, START, COUNT)
    assert result.errors == 3


def test_swapped_dp_and_dn_is_never_a_match():
    t, v = nrz(SENT)
    result = decode(t, -v, SENT, START, COUNT)
    assert result.errors > COUNT // 3


def test_spacing_and_duty_distortion_are_told_apart():
    t, v = nrz(SENT, lane_shift_ps=(0, 12, 0, 0), rise_shift_ps=6.0)
    result = decode(t, v, SENT, START, COUNT)
    assert result.spacing_error * 1e12 == pytest.approx(12.0, abs=0.01)
    assert result.duty_distortion * 1e12 == pytest.approx(6.0, abs=0.01)
    assert result.ui_error * 1e12 == pytest.approx(18.0, abs=0.01)


def test_falling_edges_late_give_negative_distortion():
    t, v = nrz(SENT, lane_shift_ps=(0, 0, 0, -9), rise_shift_ps=-4.0)
    result = decode(t, v, SENT, START, COUNT)
    assert result.duty_distortion * 1e12 == pytest.approx(-4.0, abs=0.01)
    assert result.spacing_error * 1e12 == pytest.approx(9.0, abs=0.01)


def test_lane_delays_from_phase_rises():
    t, v = nrz(SENT, lane_shift_ps=(0, 0, 7, 0), rise_shift_ps=10.0)
    result = decode(t, v, SENT, START, COUNT)
    first = START - 4 * UI
    rises = [first + k * UI - 150e-12 + np.arange(-2, 40) * 4 * UI for k in range(4)]
    delays = lane_delays(result, rises)
    # rises and falls count alike, whatever their numbers in the window
    assert delays * 1e12 == pytest.approx([155, 155, 162, 155], abs=0.01)


@pytest.mark.parametrize("broken", ["empty", "flat", "nan", "short", "backwards"])
def test_garbled_or_missing_waveform_fails(broken):
    t, v = nrz(SENT)
    if broken == "empty":
        t, v = t[:1], v[:1]
    elif broken == "flat":
        v = np.full_like(v, 0.4)
    elif broken == "nan":
        v = v.copy()
        v[len(v) // 2] = np.nan
    elif broken == "short":
        keep = t < START + 30 * UI
        t, v = t[keep], v[keep]
    elif broken == "backwards":
        t = t.copy()
        t[10], t[11] = t[11], t[10]
    with pytest.raises(MeasureError):
        decode(t, v, SENT, START, COUNT)


def test_bad_sent_bits_fail():
    t, v = nrz(SENT)
    with pytest.raises(MeasureError):
        decode(t, v, SENT[:100], START, COUNT)
    with pytest.raises(MeasureError):
        decode(t, v, SENT, START, 8)
    with pytest.raises(MeasureError):
        decode(t, v, SENT * 2, START, COUNT)


def test_glitch_inside_a_bit_fails():
    t, v = nrz(SENT)
    middle = START - 4 * UI + 40.5 * UI
    level = np.interp(middle, t, v)
    glitch = np.array([middle - 10e-12, middle - 5e-12, middle + 5e-12, middle + 10e-12])
    t, order = np.unique(np.concatenate((t, glitch)), return_index=True)
    v = np.concatenate((v, [level, -level, -level, level]))[order]
    with pytest.raises(MeasureError):
        decode(t, v, SENT, START, COUNT)


def delays_of(weights, bend=0.0, base=100.0):
    codes = phasebench.BASIS_CODES + phasebench.CHECK_CODES
    loads = {code: sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in codes}
    return {code: base + load + bend * load ** 2 for code, load in loads.items()}


# the fit stops on a relative step of 1e-8, which its arithmetic reaches differently from host to host,
# so its delays are held to 0.1 fs
FIT_PS = 1e-4


def test_trim_table_keeps_bank_weights():
    weights = [2.0, 4.1, 8.3, 15.9, 32.4, 63.0]
    table, misfit = trim_table(delays_of(weights))
    assert table[32] == 0
    assert table[31] == pytest.approx(sum(weights[:5]) - weights[5], abs=FIT_PS)
    assert table[63] == pytest.approx(sum(weights) - weights[5], abs=FIT_PS)
    assert all(abs(error) < FIT_PS for error in misfit.values())
    low, high = phasebench.step_range(table)
    # the 31 to 32 carry is the smallest step here
    assert low == pytest.approx(weights[5] - sum(weights[:5]), abs=FIT_PS)
    assert high == pytest.approx(weights[2] - sum(weights[:2]), abs=FIT_PS)


def test_trim_table_follows_the_bend():
    weights = [2.0, 4.0, 8.0, 16.0, 32.0, 64.0]
    table, misfit = trim_table(delays_of(weights, bend=-2e-3))
    assert table[63] - table[62] == pytest.approx(2.0 - 2e-3 * (126 ** 2 - 124 ** 2), abs=1e-4)
    assert all(abs(error) < 1e-4 for error in misfit.values())


def test_held_out_codes_show_a_bad_carry():
    delays = delays_of([2.0, 4.0, 8.0, 16.0, 32.0, 64.0])
    delays[31] += 1.5
    _, misfit = trim_table(delays)
    assert misfit[31] == pytest.approx(1.5, abs=1e-4)


def test_trim_table_needs_every_bit():
    delays = {code: float(code) for code in (0, 1, 2, 4, 8, 32, 63)}
    with pytest.raises(MeasureError):
        trim_table(delays)


def test_ripple_is_peak_to_peak_without_drift():
    t = np.linspace(0, 8e-9, 4001)
    v = 0.9 + 2e-3 * (t / 8e-9) + 1e-3 * (t / 8e-9) ** 2 + 30e-6 * np.sin(2 * np.pi * t / 2e-9)
    assert ripple(t, v, 0, 8e-9, 2e-9) == pytest.approx(60e-6, rel=0.02)


def test_ripple_of_a_pattern_waveform():
    t = np.linspace(0, 4e-9, 2001)
    square = np.where((t % 2e-9) < 1e-9, 25e-6, -25e-6)
    assert ripple(t, 0.9 + 1e-3 * t / 4e-9 + square, 0, 4e-9, 2e-9) == pytest.approx(50e-6, rel=0.05)


def test_ripple_needs_points():
    t = np.linspace(0, 1e-9, 10)
    with pytest.raises(MeasureError):
        ripple(t, t, 0, 1e-9, 0.25e-9)
    with pytest.raises(MeasureError):
        ripple(t, t, 0, 1e-9, 0.6e-9)


def test_edge_after_picks_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert edge_after(t, v, 0.5, 0.0, rising=True) == pytest.approx(0.5)
    assert edge_after(t, v, 0.5, 0.0, rising=False) == pytest.approx(1.5)
    assert edge_after(t, v, 0.5, 1.0, rising=True) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        edge_after(t, v, 0.5, 3.6, rising=True)


def test_session_error_lines():
    assert phasebench.error_lines("ngspice 3 -> tran 1p 2n\nNo. of Data Rows : 9\n") == []
    assert phasebench.error_lines("ngspice 4 -> wrdata run_error.dat v(dp)\n") == []
    assert phasebench.error_lines("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert phasebench.error_lines("foo: no such command available in ngspice\n")
    assert phasebench.error_lines("Error: unknown subckt: xphd dp dn tx_phdet\n")


def test_deck_leaves_models_and_temperature_to_signoff():
    text = phasebench.deck("header.spice", "cells.spice", 1.8, phasebench.Timing())
    lowered = text.lower()
    assert ".lib" not in lowered and ".temp" not in lowered
    assert "vsup vdd 0 {vdd}" in text
    assert "tx_phdet" in text and "tx_gearbox" not in text
    assert text.count("tx_clkbuf") == 5


def test_clock_pulse_crosses_half_swing_at_its_rise():
    pulse = phasebench.clock_pulse(1e-9, 2e-9)
    low, high, delay, rise = pulse[:4]
    assert delay + rise / 2 == pytest.approx(1e-9)
    assert pulse[5] + rise == pytest.approx(1e-9)


def test_bytes_follow_the_stream():
    bits = prbs7(40)
    first, events = phasebench.byte_events(bits, [1e-9, 3e-9, 5e-9, 7e-9])
    assert first == list(bits[:8])
    assert [level for _, level in events[3]] == [int(bits[8 * n + 3]) for n in range(1, 5)]
    with pytest.raises(ValueError):
        phasebench.byte_events(bits, [1e-9] * 5)


def test_a_lane_with_no_interval_fails():
    bits = phasebench.pattern_bits("1100", 200)
    t, v = nrz(bits)
    result = decode(t, v, bits, START, COUNT)
    assert result.errors == 0
    with pytest.raises(MeasureError):
        result.ui_error
    with pytest.raises(ValueError):
        phasebench.pattern_bits("110", 8)


def step(t, at, rising, swing=1.8, edge=40e-12):
    return swing * np.clip((t - at) / edge + 0.5, 0, 1) if rising else swing * np.clip((at - t) / edge + 0.5, 0, 1)


def slack_data(q_changes):
    """A clk250 edge at 10 ns, p0 rising at 10.6 ns, p3, p0 and p1 falling at 11.1, 11.6 and 12.1 ns,
    and the previous p1 fall at 9.5 ns."""
    t = np.linspace(8e-9, 13e-9, 50001)
    data = {
        "time": t,
        "v(p0)": step(t, 10.6e-9, True) - step(t, 11.6e-9, True),
        "v(p1)": step(t, 9.5e-9, False) + step(t, 11.1e-9, True) - step(t, 12.1e-9, True),
        "v(p2)": step(t, 10.6e-9, False) + step(t, 11.6e-9, True),
        "v(p3)": step(t, 10.1e-9, True) - step(t, 11.1e-9, True),
    }
    for k in range(4):
        at = q_changes.get(k)
        data[f"v(q{k})"] = np.zeros_like(t) if at is None else step(t, at, True)
    return data


def test_slacks_around_a_clk250_edge():
    first, last, setup, hold = phasebench.slacks(slack_data({0: 10.2e-9, 3: 10.25e-9}), 0.9, [10e-9])
    assert first == pytest.approx(0.2e-9, abs=1e-13)
    assert last == pytest.approx(0.25e-9, abs=1e-13)
    # q0 against the p0 rise, q3 against the p1 fall
    assert setup == pytest.approx(0.4e-9, abs=1e-13)
    assert hold == pytest.approx(0.7e-9, abs=1e-13)


def test_setup_is_read_against_each_lane_close():
    # a late q1 is judged against the p3 fall, a late q2 against the p0 fall
    _, _, setup, _ = phasebench.slacks(slack_data({0: 10.2e-9, 1: 10.9e-9}), 0.9, [10e-9])
    assert setup == pytest.approx(0.2e-9, abs=1e-13)
    _, _, setup, _ = phasebench.slacks(slack_data({0: 10.2e-9, 2: 10.9e-9}), 0.9, [10e-9])
    assert setup == pytest.approx(0.4e-9, abs=1e-13)
    # q0 after the p0 rise gives a negative setup, whichever lane changes first
    _, _, setup, _ = phasebench.slacks(slack_data({0: 10.7e-9, 3: 10.3e-9}), 0.9, [10e-9])
    assert setup == pytest.approx(-0.1e-9, abs=1e-13)
    _, _, setup, _ = phasebench.slacks(slack_data({3: 10.3e-9, 0: 10.7e-9}), 0.9, [10e-9])
    assert setup == pytest.approx(-0.1e-9, abs=1e-13)


def test_slacks_without_a_change_fail():
    with pytest.raises(MeasureError):
        phasebench.slacks(slack_data({}), 0.9, [10e-9])


class IdleBench:
    """Stands in for the transistor runs of characterise: buffers that pass a pin skew through with a
    small pull from ph0, and counts of the idle runs."""

    def __init__(self):
        self.skew = (0.0,) * 4
        self.idle_runs = []

    def set(self, **changes):
        self.skew = tuple(changes.get("skew", self.skew))

    def trim_sweep(self):
        return [delays_of([2.0, 4.0, 8.0, 16.0, 32.0, 64.0]) for _ in range(4)], {}

    def comparator_threshold(self):
        return 1e-3

    def filter_ripple(self, pattern):
        return 20e-6

    def lane_delays(self):
        return np.full(4, 300e-12), np.array([150e-12, 160e-12, 150e-12, 140e-12]), None

    def idle_rises(self):
        self.idle_runs.append(self.skew)
        skew = np.array(self.skew) * 1e-12
        return 300e-12 + skew + 0.01 * skew[0]


def test_skew_cases_read_against_one_unskewed_run():
    bench = IdleBench()
    cases = [(-30.0, 0.0, 0.0, 0.0), (0.0, 0.0, 30.0, 0.0)]
    found = phasebench.characterise(bench, cases)
    assert bench.idle_runs == [(0.0,) * 4] + cases
    early = found.lanes[cases[0]] - np.arange(4) * UI * 1e12
    assert early == pytest.approx([300 - 30.3, 300 - 0.3 + 10, 300 - 0.3, 300 - 0.3 - 10], abs=1e-6)
    late = found.lanes[cases[1]] - np.arange(4) * UI * 1e12
    assert late == pytest.approx([300, 310, 330, 290], abs=1e-6)


def test_no_skew_needs_no_idle_run():
    bench = IdleBench()
    found = phasebench.characterise(bench, [(0, 0, 0, 0)])
    assert bench.idle_runs == []
    assert found.lanes[(0, 0, 0, 0)] - np.arange(4) * UI * 1e12 == pytest.approx([300, 310, 300, 290], abs=1e-6)
    assert found.threshold_v == 1e-3


class ComparatorBench(phasebench.PhaseBench):
    """A comparator that goes to 1 above a set input difference, or below it when swapped."""

    def __init__(self, threshold, swapped=False):
        self.vdd = 1.8
        self.half = 0.9
        self.threshold = threshold
        self.swapped = swapped
        self.difference = None
        self.runs = 0

    def set(self, **changes):
        pass

    def start_filter(self, mp, mn, fp, fn):
        assert mp - mn == pytest.approx(fp - fn)
        self.difference = fp - fn

    def tran(self, stop, vectors, tmax=20e-12):
        self.runs += 1
        high = (self.difference > self.threshold) != self.swapped
        return {"time": np.array([0.0, stop]), "v(cmp_out)": np.array([0.0, 1.8 if high else 0.0])}


@pytest.mark.parametrize("threshold", [3.3e-3, -7.1e-3, 19.9e-3])
def test_comparator_threshold_by_bisection(threshold):
    bench = ComparatorBench(threshold)
    found = bench.comparator_threshold()
    resolution = 2 * phasebench.OFFSET_SPAN / 2 ** phasebench.OFFSET_STEPS
    assert abs(found - threshold) <= resolution / 2
    assert resolution < 0.1e-3
    assert bench.runs == phasebench.OFFSET_STEPS


@pytest.mark.parametrize("threshold, swapped", [(25e-3, False), (-25e-3, False), (3.3e-3, True)])
def test_comparator_that_never_turns_fails(threshold, swapped):
    with pytest.raises(phasebench.BenchError):
        ComparatorBench(threshold, swapped).comparator_threshold()


class RippleBench(phasebench.PhaseBench):
    """Filter voltages with a start-up kick that dies before window_start, then a square ripple on a drift."""

    def __init__(self):
        self.vdd = 1.8
        self.half = 0.9
        self.timing = phasebench.Timing()
        self.stops = []

    def set(self, **changes):
        pass

    def start_filter(self, mp, mn, fp, fn):
        pass

    def tran(self, stop, vectors, tmax=20e-12):
        self.stops.append(stop)
        t = np.linspace(0, stop, 4001)
        square = np.where((t % phasebench.CYCLE) < phasebench.CYCLE / 2, 20e-6, -20e-6)
        kick = np.where(t < 3.5e-9, 5e-3 * np.exp(-t / 0.5e-9), 0.0)
        return {"time": t, "v(xphd.fp)": 0.9 + 1e-3 * t / stop + square + kick, "v(xphd.fn)": np.full_like(t, 0.9)}


def test_ripple_window_starts_after_the_kick():
    bench = RippleBench()
    assert bench.filter_ripple("1100") == pytest.approx(40e-6, rel=0.05)
    assert bench.stops[0] - bench.timing.window_start >= 2 * phasebench.CYCLE


class CaseBench(IdleBench):
    """Runs of run_cases without transistors: every serial run is clean and remembers its trims."""

    def __init__(self):
        super().__init__()
        self.vdd = 1.8
        self.half = 0.9
        self.timing = phasebench.Timing()
        self.work = Path("unused")
        self.trims = (32,) * 4
        self.serial_trims = []

    def set(self, **changes):
        super().set(**changes)
        self.trims = tuple(changes.get("trims", self.trims))

    def serial(self, bits, count, extra_vectors=()):
        self.serial_trims.append(self.trims)
        t = np.linspace(0, 80e-9, 801)
        result = phasebench.SerialResult(0, count, 0, 0.0, np.arange(4), np.zeros(4), np.ones(4),
                                         np.full(4, UI), np.arange(4))
        return result, {"time": t, "v(c250)": np.where(t % 8e-9 < 4e-9, 1.8, 0.0)}


def calibration_stub(kept=None):
    from mertx.logicsim import CalResult

    requests = []

    def calibrate_all(models, settle, count, workdir):
        requests.append(models)
        made = [CalResult((32, 30 + n, 31, 33), True, False, 0, 1000 + n) for n in range(len(models))]
        return made if kept is None else made[:kept]

    return requests, calibrate_all


def test_cases_calibrate_in_one_logic_run(monkeypatch):
    monkeypatch.setattr(phasebench, "slacks", lambda data, half, edges: (0.0, 0.0, 0.0, 0.0))
    bench = CaseBench()
    requests, calibrate_all = calibration_stub()
    found, extremes, timing, results = phasebench.run_cases(bench, calibrate_all)
    assert len(requests) == 1 and len(requests[0]) == len(phasebench.CASES)
    assert [case.trims for case in results] == [(32, 30 + n, 31, 33) for n in range(len(phasebench.CASES))]
    assert bench.serial_trims[1:] == [case.trims for case in results]
    assert [case.cycles for case in results] == [1000, 1001, 1002]


def test_a_missing_calibration_fails(monkeypatch):
    monkeypatch.setattr(phasebench, "slacks", lambda data, half, edges: (0.0, 0.0, 0.0, 0.0))
    _, calibrate_all = calibration_stub(kept=2)
    with pytest.raises(phasebench.BenchError):
        phasebench.run_cases(CaseBench(), calibrate_all)
