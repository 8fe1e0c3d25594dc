"""Statistical eye of a pulse response with Gaussian receiver noise and random jitter."""

from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

BER = 1e-12
NOISE_RMS = 1e-3
JITTER_RMS = 1e-12

PHASE_STEP = 10e-12
FINE_STEP = 1e-12
COARSE_MARGIN = 50e-12
JITTER_SPAN = 8.0
NOISE_SPAN = 12.0
GRID_PER_SIGMA = 3
SMALLEST_CURSOR = 1e-7
SMALL_CURSOR = 0.3
BISECTIONS = 32

LOG_FLOOR = -700.0


class EyeError(ValueError):
    pass


@dataclass(frozen=True)
class StatEye:
    height: float
    width_ui: float
    best_phase: float
    phases: np.ndarray
    upper: np.ndarray
    ber: float
    noise_rms: float
    jitter_rms: float


def step_of_pulse(pulse, ui_samples):
    """Rising transition s(t) = 2 sum_{n>=0} h(t - nT), the step that the pulse h comes from."""
    blocks = -(-pulse.size // ui_samples)
    padded = np.zeros(blocks * ui_samples)
    padded[:pulse.size] = pulse
    return 2.0 * np.cumsum(padded.reshape(blocks, ui_samples), axis=0).ravel()[:pulse.size]


def crossing_time(pulse, dt, ui):
    """First time the transition s(t) reaches half its final value: the eye's left crossing."""
    ui_samples = int(round(ui / dt))
    step = step_of_pulse(pulse, ui_samples)
    final = step[-1]
    if not np.isfinite(final) or final <= 0:
        raise EyeError("the pulse response settles to no positive level")
    index = int(np.argmax(step >= 0.5 * final))
    return index * dt


def sample(pulse, dt, times):
    """h(t) by linear interpolation, zero outside the record."""
    return np.interp(times / dt, np.arange(pulse.size), pulse, left=0.0, right=0.0)


def cursor_matrix(pulse, dt, ui, phases):
    """Main cursor h(phi) and the other cursors h(phi + kT) at each phase, k != 0."""
    record = pulse.size * dt
    first = int(np.floor(-phases.max() / ui)) - 1
    last = int(np.ceil((record - phases.min()) / ui)) + 1
    offsets = np.array([k for k in range(first, last + 1) if k != 0])
    main = sample(pulse, dt, phases)
    others = sample(pulse, dt, phases[:, None] + offsets[None, :] * ui)
    keep = np.abs(others).max(axis=0) > SMALLEST_CURSOR
    return main, others[:, keep]


def interference_cdf(cursors, noise_rms):
    """Log of P(D < x) on a uniform grid, D = sum_k b_k h_k + n with b_k = +-1 and n ~ N(0, sigma^2).

    With Phi(w) = prod_k cos(w h_k) exp(-sigma^2 w^2 / 2), and D held inside a period L, the
    distribution is F(x) = (x + L/2) / L + (2 / L) sum_m Phi(w_m) sin(w_m x) / w_m, so each cursor
    is taken at its exact value and the tail needs no sum of densities.
    Returns (log cdf per phase, first grid point, grid step)."""
    spread = np.abs(cursors).sum(axis=1).max() + NOISE_SPAN * noise_rms
    spacing = noise_rms / GRID_PER_SIGMA
    size = _smooth_size(max(64, int(np.ceil(2.0 * spread / spacing)) + 2))
    period = size * spacing
    omega = 2.0 * np.pi * np.fft.rfftfreq(size, spacing)

    # frequencies where the noise alone has cut the transform below 1e-20 carry nothing
    useful = (omega > 0) & (omega * noise_rms < np.sqrt(2.0 * 46.1))
    w = omega[useful]

    # small cursors by the series log cos x = -x^2/2 - x^4/12 - x^6/45, which is exact to
    # 1e-3 of the exponent where it matters and saves a cosine per cursor and frequency
    small = np.abs(cursors).max(axis=0) < SMALL_CURSOR * noise_rms
    moments = [np.sum(cursors[:, small] ** power, axis=1)[:, None] for power in (2, 4, 6)]
    exponent = -0.5 * (w * noise_rms) ** 2 - moments[0] * w**2 / 2 - moments[1] * w**4 / 12 - moments[2] * w**6 / 45
    transform = np.exp(exponent)
    for column in cursors[:, ~small].T:
        transform *= _harmonics(column * omega[1], w.size)
    series = np.zeros((cursors.shape[0], omega.size), dtype=complex)
    series[:, useful] = -1j * transform / w

    position = np.fft.fftshift((np.arange(size) + size // 2) % size - size // 2) * spacing
    ramp = (position + 0.5 * period) / period
    cdf = ramp + np.fft.fftshift(np.fft.irfft(series, size, axis=1), axes=1) / spacing
    tiny = np.finfo(float).tiny
    log_cdf = np.log(np.clip(cdf, tiny, 1.0))
    return log_cdf, position[0], spacing


def _smooth_size(least):
    """The smallest even number at or above `least` with no prime factor above 5, for the FFT."""
    size = least + least % 2
    while True:
        rest = size
        for prime in (2, 3, 5):
            while rest % prime == 0:
                rest //= prime
        if rest == 1:
            return size
        size += 2


def _harmonics(angle, count):
    """cos(m x) for m = 1..count at each angle x, from cos and sin tables of m = r + q B."""
    block = int(np.ceil(np.sqrt(count + 1)))
    steps = np.arange(block)
    fine = np.outer(angle, steps)
    coarse = np.outer(angle, steps * block)
    product = (np.cos(coarse)[:, :, None] * np.cos(fine)[:, None, :]
               - np.sin(coarse)[:, :, None] * np.sin(fine)[:, None, :])
    return product.reshape(angle.size, -1)[:, 1:count + 1]


def _log_cdf_at(log_cdf, first, spacing, rows, x):
    """log P(D_row < x), linear between grid points and clamped outside them."""
    position = (x - first) / spacing
    last = log_cdf.shape[1] - 1
    below = position < 0
    above = position > last
    position = np.clip(position, 0, last)
    index = np.minimum(position.astype(int), last - 1)
    fraction = position - index
    value = (1 - fraction) * log_cdf[rows, index] + fraction * log_cdf[rows, index + 1]
    value = np.where(below, LOG_FLOOR, value)
    return np.where(above, 0.0, value)


def jitter_weights(jitter_rms, fine_step):
    """Offsets (in fine steps) and probabilities of a Gaussian sampling jitter."""
    if jitter_rms == 0:
        return np.array([0]), np.array([1.0])
    reach = int(np.ceil(JITTER_SPAN * jitter_rms / fine_step))
    offsets = np.arange(-reach, reach + 1)
    edges = (offsets[:, None] + np.array([-0.5, 0.5])[None, :]) * fine_step / jitter_rms
    weights = ndtr(edges[:, 1]) - ndtr(edges[:, 0])
    return offsets, weights / weights.sum()


class _Phases:
    """Main cursor and interference distribution at a set of sampling times of bit 0."""

    def __init__(self, pulse, dt, ui, times, noise_rms):
        self.times = np.asarray(times, dtype=float)
        self.main, cursors = cursor_matrix(pulse, dt, ui, self.times)
        self.log_cdf, self.first, self.spacing = interference_cdf(cursors, noise_rms)

    def log_error(self, rows, threshold):
        """log P(h(phi) + D(phi) < threshold) for bit 0 sent as +1."""
        return _log_cdf_at(self.log_cdf, self.first, self.spacing, rows, threshold - self.main[rows])

    def contour(self, ber):
        """u(phi) with P(h(phi) + D(phi) < u) = ber, no jitter."""
        return self.main + _quantiles(self.log_cdf, self.first, self.spacing, np.log(ber))


def stat_eye(pulse, dt, ui, ber=BER, noise_rms=NOISE_RMS, jitter_rms=JITTER_RMS, phase_step=PHASE_STEP):
    """Inner opening and width of the eye of pulse response h at bit error ratio `ber`.

    A sample of bit 0 at phase phi is v = b_0 h(phi) + D(phi), D the other bits' interference and the
    noise. The upper contour u(phi) solves E_delta[P(h(phi + delta) + D(phi + delta) < u)] = ber over
    the jitter delta. Data are symmetric, so the lower contour is -u and the opening is 2u. The width
    is the run of phases around the best one at which the 0 V threshold meets the ratio."""
    pulse = np.asarray(pulse, dtype=float)
    _check(pulse, dt, ui, ber, noise_rms, jitter_rms, phase_step)
    ui_steps = int(round(ui / phase_step))
    if abs(ui_steps * phase_step - ui) > 1e-6 * ui:
        raise EyeError(f"ui {ui:g} s is not a whole number of {phase_step:g} s phase steps")
    offsets, weights = jitter_weights(jitter_rms, FINE_STEP)
    reach = int(offsets.max())

    # a pulse that settles at or below zero sends every bit inverted
    if pulse.sum() <= 0:
        return StatEye(0.0, 0.0, float("nan"), np.array([]), np.array([]), ber, noise_rms, jitter_rms)
    start = crossing_time(pulse, dt, ui)

    # coarse contour over the UI and a little beyond it, without jitter
    extra = int(np.ceil(COARSE_MARGIN / phase_step))
    coarse_index = np.arange(-extra, ui_steps + extra + 1)
    coarse = _Phases(pulse, dt, ui, start + coarse_index * phase_step, noise_rms)
    plain = coarse.contour(ber)
    top = int(np.argmax(plain))
    left, right = top, top
    while left > 0 and plain[left - 1] > 0:
        left -= 1
    while right < plain.size - 1 and plain[right + 1] > 0:
        right += 1

    # an eye shut at every coarse phase is taken as shut, even if it opens for a few ps between them
    if plain[top] <= 0:
        return StatEye(0.0, 0.0, float(coarse.times[top]), coarse.times, plain, ber, noise_rms, jitter_rms)

    # fine phases around the top and around both edges, with room for the jitter
    per_coarse = int(round(phase_step / FINE_STEP))
    centres = [top * per_coarse, left * per_coarse, right * per_coarse]
    span = per_coarse + reach
    wanted = np.unique(np.concatenate([np.arange(c - span, c + span + 1) for c in centres]))
    fine = _Phases(pulse, dt, ui, start + (wanted - extra * per_coarse) * FINE_STEP, noise_rms)

    def error_ratio(positions, threshold):
        """P(v < threshold | b_0 = +1) with jitter at fine positions."""
        rows = np.searchsorted(wanted, positions[None, :] + offsets[:, None])
        return (weights[:, None] * np.exp(fine.log_error(rows, threshold))).sum(axis=0)

    # height by bisection near the top
    near = np.arange(centres[0] - per_coarse, centres[0] + per_coarse + 1)
    limit = np.abs(coarse.main).max() + abs(coarse.first) + abs(fine.first)
    low = np.full(near.size, -limit)
    high = np.full(near.size, limit)
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        inside = error_ratio(near, middle) <= ber
        low = np.where(inside, middle, low)
        high = np.where(inside, high, middle)
    best = int(near[np.argmax(low)])
    height = max(0.0, 2.0 * float(low.max()))

    # width between the first open fine phases at either edge
    width = 0.0
    if height > 0:
        edges = []
        for centre, step in ((centres[1], 1), (centres[2], -1)):
            positions = np.arange(centre - per_coarse, centre + per_coarse + 1)[::step]
            opened = error_ratio(positions, 0.0) <= ber
            edges.append(positions[int(np.argmax(opened))] if opened.any() else centre + step * per_coarse)
        width = min(1.0, (edges[1] - edges[0] + 1) * FINE_STEP / ui)
    return StatEye(
        height=height,
        width_ui=float(width),
        best_phase=float(start + (best - extra * per_coarse) * FINE_STEP),
        phases=coarse.times,
        upper=plain,
        ber=ber,
        noise_rms=noise_rms,
        jitter_rms=jitter_rms,
    )


def _quantiles(log_cdf, first, spacing, level):
    """The x at which each row of the log cdf first reaches `level`, linear between grid points."""
    index = np.clip((log_cdf < level).sum(axis=1), 1, log_cdf.shape[1] - 1)
    rows = np.arange(log_cdf.shape[0])
    below = log_cdf[rows, index - 1]
    above = log_cdf[rows, index]
    fraction = np.clip((level - below) / np.maximum(above - below, 1e-300), 0.0, 1.0)
    return first + (index - 1 + fraction) * spacing


def _check(pulse, dt, ui, ber, noise_rms, jitter_rms, phase_step):
    if pulse.ndim != 1 or pulse.size < 2:
        raise EyeError("the pulse response must be a 1-D array of at least 2 samples")
    if not np.all(np.isfinite(pulse)):
        raise EyeError("the pulse response holds NaN or infinity")
    for name, value in (("dt", dt), ("ui", ui), ("noise_rms", noise_rms), ("phase_step", phase_step)):
        if not np.isfinite(value) or value <= 0:
            raise EyeError(f"{name} must be positive and finite, not {value!r}")
    if not np.isfinite(jitter_rms) or jitter_rms < 0:
        raise EyeError(f"jitter_rms must be zero or positive, not {jitter_rms!r}")
    if not 0 < ber < 0.5:
        raise EyeError(f"ber must lie between 0 and 0.5, not {ber!r}")
    if abs(ui / dt - round(ui / dt)) > 1e-6 * ui / dt:
        raise EyeError(f"ui {ui:g} s is not a whole number of {dt:g} s samples")
