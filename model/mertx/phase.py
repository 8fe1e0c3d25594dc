"""Phase spacing of the four buffered phases and the comparator that reads it through the RC."""

import math
from dataclasses import asdict, dataclass
from numbers import Integral, Real

CYCLE_PS = 2000.0
CLOCK_PERIOD_S = 4e-9
PHASES = 4
CODES = 64
REFERENCE_CODE = 32


class PhaseModelError(ValueError):
    pass


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise PhaseModelError(f"{what} must be a finite number, not {value!r}")
    return float(value)


def _bits(values, count, what):
    if isinstance(values, str):
        values = [int(c) if c in "01" else c for c in values.replace(" ", "")]
    try:
        bits = tuple(values)
    except TypeError:
        raise PhaseModelError(f"{what} must be {count} bits, not {values!r}") from None
    if len(bits) != count or any(isinstance(b, bool) or not isinstance(b, Integral) or b not in (0, 1) for b in bits):
        raise PhaseModelError(f"{what} must be {count} bits of 0 or 1, b0 first, not {values!r}")
    return tuple(int(b) for b in bits)


def parse_pattern(pattern):
    """A pattern such as "1100" or (1, 1, 0, 0), b0 first."""
    return _bits(pattern, PHASES, "pattern")


def complement(pattern):
    return tuple(1 - b for b in parse_pattern(pattern))


def trim_codes(trims):
    try:
        codes = tuple(trims)
    except TypeError:
        raise PhaseModelError(f"trims must be four codes, not {trims!r}") from None
    if len(codes) != PHASES or any(
            isinstance(c, bool) or not isinstance(c, Integral) or not 0 <= c < CODES for c in codes):
        raise PhaseModelError(f"trims must be four codes in 0..{CODES - 1}, not {trims!r}")
    return tuple(int(c) for c in codes)


@dataclass
class PhaseModel:
    edges_ps: tuple
    trim_delay_ps: tuple
    offset_v: float = 0.0
    ripple_v: float = 0.0
    vdd: float = 1.8
    tau_s: float = 200e-9
    deadband_v: float = 0.0

    def __post_init__(self):
        edges = tuple(self.edges_ps) if not isinstance(self.edges_ps, (str, bytes)) else ()
        if len(edges) != PHASES:
            raise PhaseModelError(f"edges_ps must hold four edges, not {self.edges_ps!r}")
        self.edges_ps = tuple(_number(edge, "an edge") for edge in edges)

        tables = tuple(self.trim_delay_ps) if not isinstance(self.trim_delay_ps, (str, bytes)) else ()
        if len(tables) != PHASES:
            raise PhaseModelError("trim_delay_ps must hold one table for each of the four buffers")
        checked = []
        for phase, table in enumerate(tables):
            delays = tuple(_number(delay, f"trim delay of ph{phase}") for delay in table)
            if len(delays) != CODES:
                raise PhaseModelError(f"trim_delay_ps of ph{phase} has {len(delays)} codes, not {CODES}")
            if abs(delays[REFERENCE_CODE]) > 1e-6:
                raise PhaseModelError(f"trim_delay_ps of ph{phase} must be 0 at code {REFERENCE_CODE}")
            checked.append(delays)
        self.trim_delay_ps = tuple(checked)

        for name in ("offset_v", "ripple_v", "vdd", "tau_s", "deadband_v"):
            setattr(self, name, _number(getattr(self, name), name))
        if self.vdd <= 0 or self.tau_s <= 0:
            raise PhaseModelError("vdd and tau_s must be positive")
        if self.ripple_v < 0 or self.deadband_v < 0:
            raise PhaseModelError("ripple_v and deadband_v must not be negative")

        # the phases must stay in order at the reference codes
        self.ui_ps((REFERENCE_CODE,) * PHASES)

    @classmethod
    def linear(cls, step_ps=2.2, skew_ps=(0, 0, 0, 0), **kw):
        step = _number(step_ps, "step_ps")
        skews = tuple(skew_ps)
        if len(skews) != PHASES:
            raise PhaseModelError(f"skew_ps must hold four skews, not {skew_ps!r}")
        edges = tuple(phase * CYCLE_PS / PHASES + _number(skew, "a skew") for phase, skew in enumerate(skews))
        table = tuple((code - REFERENCE_CODE) * step for code in range(CODES))
        return cls(edges_ps=edges, trim_delay_ps=(table,) * PHASES, **kw)

    @classmethod
    def from_dict(cls, values):
        if not isinstance(values, dict):
            raise PhaseModelError(f"a phase model is a mapping, not {type(values).__name__}")
        unknown = set(values) - set(cls.__dataclass_fields__)
        if unknown:
            raise PhaseModelError(f"unknown phase model keys: {', '.join(sorted(unknown))}")
        return cls(**values)

    def to_dict(self):
        values = asdict(self)
        values["edges_ps"] = list(self.edges_ps)
        values["trim_delay_ps"] = [list(table) for table in self.trim_delay_ps]
        return values

    def edge_times_ps(self, trims):
        codes = trim_codes(trims)
        return tuple(self.edges_ps[k] + self.trim_delay_ps[k][codes[k]] for k in range(PHASES))

    def ui_ps(self, trims):
        edges = self.edge_times_ps(trims)
        following = edges[1:] + (edges[0] + CYCLE_PS,)
        intervals = tuple(later - earlier for earlier, later in zip(edges, following))
        if min(intervals) <= 0:
            raise PhaseModelError(f"phases out of order at trims {tuple(trims)}: UIs {intervals}")
        return intervals

    def contrast_ps(self, pattern_bits, trims):
        bits = parse_pattern(pattern_bits)
        return sum((2 * b - 1) * ui for b, ui in zip(bits, self.ui_ps(trims)))

    def byte_average_v(self, byte_bits, trims):
        # bit j leaves in lane j mod 4 and lasts UI(j mod 4); eight UIs make one clk250 cycle
        bits = _bits(byte_bits, 2 * PHASES, "byte")
        intervals = self.ui_ps(trims)
        weighted = sum((2 * b - 1) * intervals[j % PHASES] for j, b in enumerate(bits))
        return self.vdd * weighted / (2 * CYCLE_PS)


class Comparator:
    def __init__(self, model):
        if not isinstance(model, PhaseModel):
            raise PhaseModelError("Comparator needs a PhaseModel")
        self.model = model
        self.decay = math.exp(-CLOCK_PERIOD_S / model.tau_s)
        self.first = 0.0
        self.second = 0.0
        self.strobes = 0
        self.last = 0

    def cycle(self, byte_bits, trims):
        self.hold(byte_bits, trims, 1)

    def hold(self, byte_bits, trims, cycles):
        """The same byte and trims for a number of cycles."""
        if isinstance(cycles, bool) or not isinstance(cycles, Integral) or cycles < 0:
            raise PhaseModelError(f"cycles must be a whole number >= 0, not {cycles!r}")
        if cycles == 0:
            return
        drive = self.model.byte_average_v(byte_bits, trims)

        # two equal sections: e1 = a^n e1, e2 = a^n e2 + n (1 - a) a^(n-1) e1
        first_error = self.first - drive
        second_error = self.second - drive
        power = self.decay ** cycles
        carried = cycles * (1 - self.decay) * self.decay ** (cycles - 1) * first_error
        self.second = drive + power * second_error + carried
        self.first = drive + power * first_error

    def level_v(self):
        ripple = self.model.ripple_v if self.strobes % 2 == 0 else -self.model.ripple_v
        return self.second + self.model.offset_v + ripple

    def decide(self):
        level = self.level_v()
        self.strobes += 1

        # inside the band the latch keeps its previous state
        if abs(level) > self.model.deadband_v:
            self.last = int(level > 0)
        return self.last
