"""The far-end receiver's margin service on the slow sideband."""

import bisect
from dataclasses import dataclass

from mertx import lane
from mertx.link import sideband_line

# clk250 cycles, 4.1 us or 8192 bits
WINDOW_CYCLES = 1024
SHUT_EYE = (0.0, 0.0)


class SidebandError(ValueError):
    pass


@dataclass(frozen=True)
class LaneState:
    codes: lane.Codes
    driving: bool
    prbs: bool

    @property
    def open(self):
        return self.driving and self.prbs


@dataclass(frozen=True)
class Measurement:
    number: int
    start: int
    codes: lane.Codes
    height_mv: float
    width_ui: float
    line: str


class Receiver:
    """Answers a request numbered n at cycle t when the window [t, t + window_cycles) closes.

    The eye is that of the codes in force at t, as margin(codes) gives it (mV, UI), or a shut eye
    when the driver was off or the source was not PRBS at any time in the window. The user records
    every change of the lane's state as it happens, in order of cycle."""

    def __init__(self, margin, window_cycles=WINDOW_CYCLES):
        if window_cycles < 1:
            raise SidebandError(f"a window of {window_cycles} cycles")
        self.margin = margin
        self.window_cycles = window_cycles
        self.history = []
        self.cycles = []
        self.pending = None
        self.measured = []

    def record(self, cycle, state):
        if isinstance(cycle, bool) or not isinstance(cycle, int) or cycle < 0:
            raise SidebandError(f"history cycle {cycle!r} is not a whole clk250 cycle")
        if not isinstance(state, LaneState) or not isinstance(state.codes, lane.Codes):
            raise SidebandError(f"history entry {state!r} is not a lane state")
        try:
            state.codes.check()
        except (TypeError, ValueError) as error:
            raise SidebandError(f"history entry at cycle {cycle}: {error}") from error
        if self.cycles and cycle < self.cycles[-1]:
            raise SidebandError(f"history runs back from cycle {self.cycles[-1]} to {cycle}")
        self.history.append((cycle, state))
        self.cycles.append(cycle)

    def state_at(self, cycle):
        index = bisect.bisect_right(self.cycles, cycle)
        if index == 0:
            raise SidebandError(f"no lane state recorded at or before cycle {cycle}")
        return self.history[index - 1][1]

    def window_states(self, start):
        """The state in force when the window opens and every state entered inside it."""
        first = bisect.bisect_right(self.cycles, start)
        last = bisect.bisect_left(self.cycles, start + self.window_cycles)
        return [self.state_at(start)] + [state for _, state in self.history[first:last]]

    def request(self, number, cycle):
        """A new request abandons a measurement still running."""
        if isinstance(number, bool) or not isinstance(number, int) or number < 0:
            raise SidebandError(f"request number {number!r}")
        self.state_at(cycle)
        self.pending = (number, cycle)

    def due(self):
        return None if self.pending is None else self.pending[1] + self.window_cycles

    def answer(self, cycle):
        """The answer line once the window has closed at the given cycle, else None."""
        if self.pending is None or cycle < self.due():
            return None
        number, start = self.pending
        states = self.window_states(start)
        codes = states[0].codes
        if all(state.open for state in states):
            height_mv, width_ui = (float(value) for value in tuple(self.margin(codes))[:2])
        else:
            height_mv, width_ui = SHUT_EYE
        line = sideband_line(number, height_mv, width_ui)
        self.measured.append(Measurement(number, start, codes, height_mv, width_ui, line))
        self.pending = None
        return line
