"""Plots of the model: bathtub of the statistical eye and the firmware's search."""

import numpy as np

from mertx import stateye

FLOOR = -16.0


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def bathtub(pulse, dt, ui, noise_rms=stateye.NOISE_RMS, phase_step=2e-12):
    """log10 of the bit error ratio at a 0 V threshold over one UI of sampling phase, no jitter.

    A sample of bit 0 at phase phi is h(phi) + D(phi); with symmetric data the error ratio is
    P(h(phi) + D(phi) < 0) for a sent one."""
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 2 or not np.all(np.isfinite(pulse)):
        raise ValueError("pulse must be a finite 1-D response")
    if pulse.sum() <= 0:
        raise ValueError("pulse settles at or below zero")
    start = stateye.crossing_time(pulse, dt, ui)
    steps = int(round(ui / phase_step))
    phases = np.arange(-steps // 4, steps + steps // 4 + 1) * phase_step
    rows = np.arange(phases.size)
    model = stateye._Phases(pulse, dt, ui, start + phases, noise_rms)
    log_error = model.log_error(rows, 0.0)

    # below about 1e-16 the distribution's tail is rounding noise
    return phases / ui, np.maximum(log_error / np.log(10.0), FLOOR)


def plot_bathtub(phase_ui, log10_ber, path, title, ber=stateye.BER):
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(phase_ui, log10_ber, color="tab:blue")
    axes.axhline(np.log10(ber), color="tab:red", linestyle="--", linewidth=0.8, label=f"BER {ber:g}")
    axes.set_ylim(FLOOR - 0.5, 0.2)
    axes.set_xlabel("sampling phase from the pulse's crossing (UI)")
    axes.set_ylabel("log10 bit error ratio (floor 1e-16)")
    axes.set_title(title)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return path


def plot_search(answers, target_mv, target_ui, path, title):
    """Margin the sideband reported for each code, in the order the firmware tried them."""
    if not answers:
        raise ValueError("no sideband answers to plot")
    heights = np.array([answer[1] for answer in answers])
    widths = np.array([answer[2] for answer in answers])
    order = np.arange(1, heights.size + 1)
    plt = _pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(order, heights, marker="o", markersize=3, linewidth=0.8)
    top.axhline(target_mv, color="tab:red", linestyle="--", linewidth=0.8, label="target")
    top.set_ylabel("eye height (mV)")
    top.set_title(title)
    top.legend(loc="upper left", fontsize=8)
    bottom.plot(order, widths, marker="o", markersize=3, linewidth=0.8, color="tab:green")
    bottom.axhline(target_ui, color="tab:red", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("eye width (UI)")
    bottom.set_xlabel("code tried, cheapest first")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return path
