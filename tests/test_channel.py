import dataclasses
import math
import pathlib
import re
import shutil
import struct
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from mertx import channel  # noqa: E402

NAMES = ("long", "short")
TARGET_TOLERANCE_DB = 0.2
AC_TOLERANCE_DB = 0.3
# a fresh fit moved the ladder's values by up to 5.5e-5 between two hosts' OpenBLAS kernels
GENERATED_TOLERANCE = 1e-3
WRITTEN_DIGITS = 6


def run_ngspice(deck, directory):
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    path = directory / "deck.cir"
    path.write_text(deck)
    result = subprocess.run([executable, "-b", path.name], cwd=directory, capture_output=True, text=True,
                            timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log
    return log


def trace_file(name):
    return ROOT / "benches" / "channel" / f"trace_{name}.spice"


def include_trace(name, directory):
    source = trace_file(name)
    shutil.copy(source, directory / source.name)
    return f".include {source.name}"


def committed_ladder(name):
    return channel.read_ladder(trace_file(name))


def rounding_bound(ladder, frequency, digits=WRITTEN_DIGITS):
    """Largest |S21| change that rounding every element to the written digits can make, summed worst case."""
    base = ladder.s21(frequency)

    def nudged(value):
        return value + 0.5 * 10 ** (math.floor(math.log10(abs(value))) - digits + 1)

    bound = np.zeros(base.size)
    for field in ("series_r", "series_l"):
        moved = dataclasses.replace(ladder, **{field: nudged(getattr(ladder, field))})
        bound += np.abs(moved.s21(frequency) - base)
    for field in ("skin", "dielectric"):
        pairs = getattr(ladder, field)
        for index, pair in enumerate(pairs):
            for part in range(2):
                changed = [list(item) for item in pairs]
                changed[index][part] = nudged(pair[part])
                moved = dataclasses.replace(ladder, **{field: tuple(tuple(item) for item in changed)})
                bound += np.abs(moved.s21(frequency) - base)
    return bound


NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z%]*)$")


def numbers_differ(generated, committed, tolerance=GENERATED_TOLERANCE):
    """Places where two texts differ in a word, or in a number by more than the tolerance or one unit of
    its last printed digit, whichever is larger."""
    split = re.compile(r"(\s+|[=,()/])")
    words, expected = split.split(generated), split.split(committed)
    if len(words) != len(expected):
        return [f"{len(words)} words against {len(expected)}"]
    found = []
    for word, other in zip(words, expected):
        number, reference = NUMBER.match(word), NUMBER.match(other)
        if not (number and reference):
            if word != other:
                found.append(f"{word!r} against {other!r}")
            continue
        if number.group(2) != reference.group(2):
            found.append(f"{word!r} against {other!r}")
            continue
        value, target = float(number.group(1)), float(reference.group(1))
        mantissa = reference.group(1).lower().split("e")[0]
        decimals = len(mantissa.split(".")[1]) if "." in mantissa else 0
        exponent = int(reference.group(1).lower().split("e")[1]) if "e" in reference.group(1).lower() else 0
        last_digit = 10.0 ** (exponent - decimals)
        if abs(value - target) > max(tolerance * abs(target), last_digit):
            found.append(f"{word!r} against {other!r}")
    return found


def half_height_edges(time, wave):
    level = wave.max() / 2.0
    top = int(np.argmax(wave))
    rise = int(np.argmax(wave[:top + 1] > level))
    fall = top + int(np.argmax(wave[top:] < level))

    def cross(index):
        t0, t1, w0, w1 = time[index - 1], time[index], wave[index - 1], wave[index]
        return t0 + (level - w0) / (w1 - w0) * (t1 - t0)

    return cross(rise), cross(fall)


# exact line

@pytest.mark.parametrize("name", NAMES)
def test_exact_loss_at_nyquist(name):
    tr = channel.trace(name)
    loss = float(tr.loss_db()[0])
    assert abs(loss - channel.TARGET_LOSS_DB[name]) <= TARGET_TOLERANCE_DB

    network = tr.network([channel.NYQUIST])
    assert network.z0[0, 0] == pytest.approx(50.0)
    assert -20 * math.log10(abs(network.s[0, 1, 0])) == pytest.approx(loss, abs=1e-9)


@pytest.mark.parametrize("name", NAMES)
def test_exact_line_agrees_with_scikit_rf(name):
    import skrf
    from skrf.media import DistributedCircuit

    tr = channel.trace(name)
    f = np.geomspace(1e6, 2e10, 50)
    r, l, g, c = tr.rlgc(f)
    media = DistributedCircuit(skrf.Frequency.from_f(f, unit="Hz"), z0_port=50, C=c, L=l, R=r, G=g)
    line = media.line(tr.length, unit="m")
    np.testing.assert_allclose(tr.s_matrix(f), line.s, atol=1e-9)


def test_lossless_line_is_a_pure_delay():
    section = channel.CrossSection(tan_delta=0.0, resistivity=0.0)
    tr = channel.Trace("lossless", 0.3, section)
    f = np.array([0.0, 1e8, 1e9, 3e9])
    expected = np.exp(-2j * np.pi * f * 0.3 * 2.0 / channel.LIGHT_SPEED)
    np.testing.assert_allclose(tr.s21(f), expected, atol=1e-12)
    np.testing.assert_allclose(tr.s_matrix(f)[:, 0, 0], 0.0, atol=1e-12)


def test_dc_limit_is_the_copper_resistance():
    tr = channel.trace("long")
    dc = 2.0 / (2.0 + tr.rdc_total / 50.0)
    assert tr.s21([0.0])[0] == pytest.approx(dc, abs=1e-12)
    assert tr.s21([1.0])[0] == pytest.approx(dc, abs=1e-4)
    assert tr.rdc_total == pytest.approx(channel.FR4.rdc * tr.length)


def test_cross_section_numbers():
    cs = channel.FR4
    assert cs.inductance == pytest.approx(333.6e-9, rel=1e-3)
    assert cs.capacitance == pytest.approx(133.4e-12, rel=1e-3)
    assert math.sqrt(cs.inductance / cs.capacitance) == pytest.approx(50.0)
    assert cs.rdc == pytest.approx(1.724e-8 / (0.15e-3 * 35e-6))
    assert cs.conductance(1e9) == pytest.approx(2 * math.pi * 1e9 * cs.capacitance * 0.02)


def test_debye_dielectric_known_answers():
    cs = channel.FR4
    assert (cs.debye_low, cs.debye_high) == (1e3, 1e12)
    assert cs.permittivity(1e9)[0] == pytest.approx(4.0 - 0.08j, abs=1e-12)

    # Djordjevic-Sarkar terms from their own closed form
    spread = math.log(1e12 / 1e3)
    delta = 0.08 * spread / (math.atan(1e9 / 1e3) - math.atan(1e9 / 1e12))
    infinite = 4.0 - delta * math.log(abs(1e12 + 1e9j) / abs(1e3 + 1e9j)) / spread
    assert cs.debye == pytest.approx((infinite, delta), rel=1e-12)
    assert infinite == pytest.approx(3.648, abs=1e-3) and delta == pytest.approx(1.056, abs=1e-3)
    assert cs.permittivity(0.0)[0] == pytest.approx(infinite + delta)

    # er falls and tan delta stays near 0.02 over the band
    f = np.geomspace(1e6, 1e10, 9)
    er = cs.permittivity(f)
    assert np.all(np.diff(er.real) < 0)
    np.testing.assert_allclose(-er.imag / er.real, 0.02, rtol=0.1)


def test_skin_reactance_equals_skin_resistance():
    cs = channel.FR4
    f = np.array([1e6, 1e8, 1e9, 1e10])
    z = cs.series_impedance(f)
    skin = cs.rs * np.sqrt(f)
    np.testing.assert_allclose(z.real, cs.rdc + skin, rtol=1e-12)
    np.testing.assert_allclose(z.imag, 2 * np.pi * f * cs.inductance + skin, rtol=1e-12)
    assert cs.series_impedance(0.0)[0] == pytest.approx(cs.rdc)


@pytest.mark.parametrize("name", NAMES)
def test_exact_pulse_is_causal(name):
    tr = channel.trace(name)
    time, wave = channel.pulse_response(tr.s21)
    peak = wave.max()

    # nothing may arrive before the front at er(infinity), only the record's wrapped tail
    front = tr.length * math.sqrt(channel.FR4.debye[0]) / channel.LIGHT_SPEED
    assert np.max(np.abs(wave[time < channel.PULSE_START + front])) < 1e-3 * peak
    assert channel.early_share(time, wave, tr.delay) < 0.05


def test_long_trace_loses_more_than_short():
    long_trace, short_trace = channel.trace("long"), channel.trace("short")
    assert long_trace.length > 4 * short_trace.length
    assert long_trace.delay == pytest.approx(long_trace.length * 2.0 / channel.LIGHT_SPEED)


def test_exact_input_impedance_limits():
    tr = channel.trace("long")
    cs = tr.section
    f = np.array([1e9, 5e9])
    z = tr.input_impedance(np.append(0.0, f))
    assert z[0].real == pytest.approx(50.0 + tr.rdc_total, rel=1e-9)

    # the far end is 28 dB or more away, so the near end sees the line's own impedance
    zc = np.sqrt(cs.series_impedance(f) / cs.shunt_admittance(f))
    np.testing.assert_allclose(z[1:], zc, rtol=0.005)
    np.testing.assert_allclose(np.abs(z[1:]), 50.0, rtol=0.015)


def test_near_end_step_known_answers():
    start = channel.PULSE_START
    time, wave = channel.near_end_step(lambda f: np.full(f.shape, 100.0))
    assert np.interp(start - 0.2e-9, time, wave) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(start + 1e-9, time, wave) == pytest.approx(1e-3 * 100.0 / 3.0, rel=1e-6)

    # an inductor shorts the termination with time constant L/50
    time, wave = channel.near_end_step(lambda f: 2j * np.pi * f * 50e-9)
    expected = 50e-3 * math.exp(-(1e-9 - 10e-12) / 1e-9)
    assert np.interp(start + 1e-9, time, wave) == pytest.approx(expected, rel=0.01)


def test_pulse_response_area_matches_dc_gain():
    tr = channel.trace("short")
    time, wave = channel.pulse_response(tr.s21)
    area = float(np.sum(wave) * channel.PULSE_STEP)
    assert area == pytest.approx(float(tr.s21([0.0]).real[0]) / 2.0 * channel.UNIT_INTERVAL, rel=1e-3)


def test_pulse_error_known_answers():
    time = np.arange(20000) * 1e-12
    reference = channel.trapezoid(time)

    # a trapezoid of 450 ps flat and two 50 ps edges holds 483.3 ps of v^2 in the 5 ns window
    rms = math.sqrt((450e-12 + 2 * 50e-12 / 3) / 5e-9)
    assert channel.pulse_error(time, 1.1 * reference, reference, 0.0) == pytest.approx(0.1 * rms, rel=1e-3)
    assert channel.pulse_error(time, reference, 1.1 * reference, 0.0) == pytest.approx(0.1 * rms / 1.1, rel=1e-3)
    assert channel.pulse_error(time, np.zeros_like(time), reference, 0.0) == pytest.approx(rms, rel=1e-3)
    shifted = channel.trapezoid(time, start=channel.PULSE_START + 2 * channel.UNIT_INTERVAL)
    assert channel.pulse_error(time, shifted, reference, 0.0) == pytest.approx(math.sqrt(2) * rms, rel=1e-3)

    # only the window counts
    stray = reference.copy()
    stray[time > channel.PULSE_START + 4.5e-9] += 1.0
    assert channel.pulse_error(time, stray, reference, 0.0) == pytest.approx(0.0, abs=1e-12)


def test_early_share_known_answers():
    time = np.arange(5000) * 1e-12
    wave = channel.trapezoid(time)
    assert channel.early_share(time, wave, 0.0) == pytest.approx(0.0, abs=1e-12)
    assert channel.early_share(time, wave, 275e-12) == pytest.approx(0.5, abs=2e-3)
    assert channel.early_share(time, wave, 25e-12) == pytest.approx(25**2 / (2 * 50) / 500, rel=0.02)
    assert channel.early_share(time, wave, 2e-9) == pytest.approx(1.0)


@pytest.mark.parametrize("case", ["short wave", "nan", "falling time", "late window", "negative delay",
                                  "text delay", "no peak"])
def test_pulse_error_bad_input_raises(case):
    time = np.arange(8000) * 1e-12
    reference = channel.trapezoid(time)
    wave, delay = reference.copy(), 0.0
    if case == "short wave":
        wave = wave[:-1]
    elif case == "nan":
        wave[100] = float("nan")
    elif case == "falling time":
        time = time[::-1]
    elif case == "late window":
        delay = 5e-9
    elif case == "negative delay":
        delay = -1e-9
    elif case == "text delay":
        delay = "0"
    elif case == "no peak":
        reference = -reference
    with pytest.raises(ValueError):
        channel.pulse_error(time, wave, reference, delay)


def test_early_share_without_area_raises():
    time = np.arange(1000) * 1e-12
    with pytest.raises(ValueError):
        channel.early_share(time, np.zeros_like(time), 0.0)


# ladder in ngspice

@pytest.mark.parametrize("name", NAMES)
def test_ladder_pulse_matches_exact(name, tmp_path):
    tr = channel.trace(name)
    ladder = committed_ladder(name)
    stop = channel.PULSE_START + tr.delay + 5e-9
    deck = f"""pulse through trace_{name}
{include_trace(name, tmp_path)}
vp srcp 0 pulse(0 1 1n 50p 50p 450p 1u)
vn srcn 0 pulse(0 -1 1n 50p 50p 450p 1u)
rsp srcp inp 50
rsn srcn inn 50
xt inp inn outp outn trace_{name}
rlp outp 0 50
rln outn 0 50
.tran 1p {stop * 1e9:.3f}n 0 1p
.control
run
wrdata pulse.txt v(outp) v(outn)
.endc
.end
"""
    run_ngspice(deck, tmp_path)
    data = np.loadtxt(tmp_path / "pulse.txt")
    assert data[-1, 0] == pytest.approx(stop, rel=1e-3)

    time, exact = channel.pulse_response(tr.s21)
    _, fitted = channel.pulse_response(ladder.s21)
    keep = time <= data[-1, 0]
    time, exact, fitted = time[keep], exact[keep], fitted[keep]
    positive = np.interp(time, data[:, 0], data[:, 1])
    negative = np.interp(time, data[:, 0], data[:, 3])
    np.testing.assert_allclose(negative, -positive, atol=1e-9)

    # against the ladder's own S21 the netlist must be exact
    assert positive.max() == pytest.approx(fitted.max(), rel=0.005)
    assert channel.pulse_error(time, positive, fitted, tr.delay) < 0.005

    # and against the exact line within the stated tolerance
    rise, fall = half_height_edges(time, positive)
    exact_rise, exact_fall = half_height_edges(time, exact)
    assert positive.max() == pytest.approx(exact.max(), rel=0.01)
    assert abs((rise + fall) / 2 - (exact_rise + exact_fall) / 2) < 5e-12
    assert abs((fall - rise) - (exact_fall - exact_rise)) < 10e-12
    assert channel.pulse_error(time, positive, exact, tr.delay) < channel.MAX_PULSE_ERROR


@pytest.mark.parametrize("name", NAMES)
def test_ladder_ac_matches_exact(name, tmp_path):
    tr = channel.trace(name)
    deck = f"""ac through trace_{name}
{include_trace(name, tmp_path)}
vp srcp 0 dc 0 ac 1
vn srcn 0 dc 0 ac 1 180
rsp srcp inp 50
rsn srcn inn 50
xt inp inn outp outn trace_{name}
rlp outp 0 50
rln outn 0 50
.control
ac lin 1 1g 1g
wrdata nyquist.txt v(outp) v(outn)
ac dec 10 1e7 1e10
wrdata sweep.txt v(outp) v(outn)
.endc
.end
"""
    run_ngspice(deck, tmp_path)

    nyquist = np.atleast_2d(np.loadtxt(tmp_path / "nyquist.txt"))
    assert nyquist[0, 0] == pytest.approx(1e9)
    positive = 2 * complex(nyquist[0, 1], nyquist[0, 2])
    negative = -2 * complex(nyquist[0, 4], nyquist[0, 5])
    assert negative == pytest.approx(positive, abs=1e-9)
    assert abs(20 * math.log10(abs(positive)) + float(tr.loss_db()[0])) < AC_TOLERANCE_DB

    # the netlist holds every value to six digits, so it agrees with them no closer than that allows
    sweep = np.loadtxt(tmp_path / "sweep.txt")
    f = sweep[:, 0]
    spice = 2 * (sweep[:, 1] + 1j * sweep[:, 2])
    ladder = committed_ladder(name)
    assert np.all(np.abs(spice - ladder.s21(f)) <= rounding_bound(ladder, f))
    error = 20 * np.log10(np.abs(spice)) - 20 * np.log10(np.abs(tr.s21(f)))
    assert np.max(np.abs(error[f <= 5e9])) < channel.MAX_FIT_ERROR_DB


@pytest.mark.parametrize("name", NAMES)
def test_ladder_input_impedance_matches_exact(name, tmp_path):
    tr = channel.trace(name)
    deck = f"""input impedance of trace_{name}
{include_trace(name, tmp_path)}
iin 0 a dc 0 ac 1
xt a 0 b 0 trace_{name}
rl b 0 50
.control
ac dec 20 1e7 5e9
wrdata zin.txt v(a)
.endc
.end
"""
    run_ngspice(deck, tmp_path)
    data = np.loadtxt(tmp_path / "zin.txt")
    f = data[:, 0]
    spice = data[:, 1] + 1j * data[:, 2]
    assert f[0] == pytest.approx(1e7) and f[-1] == pytest.approx(5e9)

    np.testing.assert_allclose(spice, committed_ladder(name).input_impedance(f), rtol=1e-3)
    departure = np.abs(spice) / np.abs(tr.input_impedance(f)) - 1.0
    assert np.max(np.abs(departure)) < channel.MAX_IMPEDANCE_ERROR


@pytest.mark.parametrize("name", NAMES)
def test_ladder_near_end_step_matches_exact(name, tmp_path):
    tr = channel.trace(name)
    start = channel.PULSE_START
    deck = f"""near-end step into trace_{name}
{include_trace(name, tmp_path)}
iin 0 a pulse(0 1m {start * 1e9:g}n 20p 20p 100n 200n)
rt a 0 50
xt a 0 b 0 trace_{name}
rl b 0 50
.tran 1p {(start + 5.5e-9) * 1e9:g}n 0 1p
.control
run
wrdata step.txt v(a)
.endc
.end
"""
    run_ngspice(deck, tmp_path)
    data = np.loadtxt(tmp_path / "step.txt")
    time, exact = channel.near_end_step(tr.input_impedance)
    _, fitted = channel.near_end_step(committed_ladder(name).input_impedance)

    for delay in (300e-12, 5e-9):
        at = start + delay
        spice = float(np.interp(at, data[:, 0], data[:, 1]))
        assert spice == pytest.approx(float(np.interp(at, time, fitted)), rel=0.005)
        assert spice == pytest.approx(float(np.interp(at, time, exact)), rel=0.01)


# generated files

def test_committed_files_match_generator(tmp_path):
    # run in this process, so the ladders fitted by the tests above are not fitted again
    plot = tmp_path / "channel_loss.png"
    assert channel.main(["--out", str(tmp_path), "--plot", str(plot)]) == 0
    for name in NAMES:
        generated = (tmp_path / f"trace_{name}.spice").read_text()
        committed = trace_file(name).read_text()
        differences = numbers_differ(generated, committed)
        assert not differences, f"benches/channel/trace_{name}.spice is stale, run make channel: {differences[:3]}"
        assert generated.startswith(f"* trace_{name}: generated by model/mertx/channel.py (make channel)")
        assert f".subckt trace_{name} inp inn outp outn" in generated

    # the tolerance passes a host's fit, and catches a value doubled or of the wrong sign
    committed = trace_file("long").read_text()
    assert numbers_differ(committed.replace("62.1656", "62.165"), committed) == []
    assert numbers_differ(committed.replace("62.1656", "124.331"), committed)
    assert numbers_differ(committed.replace("62.1656", "-62.1656"), committed)
    assert numbers_differ(committed.replace("14.6317n", "14.6318n"), committed) == []
    assert numbers_differ(committed.replace("14.6317n", "14.6317p"), committed)
    assert numbers_differ(committed.replace("rd0_1 in", "rd0_1 out"), committed)

    header = plot.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (600, 400)


@pytest.mark.parametrize("name", NAMES)
def test_read_ladder_gives_back_the_file(name, tmp_path):
    ladder = committed_ladder(name)
    assert ladder.name == f"trace_{name}" and ladder.sections >= 2
    text = trace_file(name).read_text()
    side = text[text.index(f".subckt trace_{name}_side"):]
    assert "\n".join(ladder.spice_side()) + "\n" == side
    assert float(ladder.loss_db()[0]) == pytest.approx(channel.TARGET_LOSS_DB[name], abs=TARGET_TOLERANCE_DB)


@pytest.mark.parametrize("case", ["missing", "no line", "garbled", "one section changed", "empty"])
def test_read_ladder_bad_file_raises(case, tmp_path):
    text = trace_file("short").read_text()
    path = tmp_path / "trace.spice"
    if case == "missing":
        path = tmp_path / "none.spice"
    elif case == "no line":
        path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("t1")))
    elif case == "garbled":
        path.write_text(text.replace("rs2 j1", "rs2 j1 x1"))
    elif case == "one section changed":
        line = next(line for line in text.splitlines() if line.startswith("rk2_1"))
        path.write_text(text.replace(line, line.rsplit(" ", 1)[0] + " 1e3"))
    elif case == "empty":
        path.write_text("")
    with pytest.raises((ValueError, OSError)):
        channel.read_ladder(path)


# bad input

@pytest.mark.parametrize("name", ["medium", "", "LONG", None])
def test_unknown_trace_raises(name):
    with pytest.raises(ValueError):
        channel.trace(name)


@pytest.mark.parametrize("length", [0.0, -0.5, float("nan"), float("inf"), "2", None, True])
def test_bad_length_raises(length):
    with pytest.raises(ValueError):
        channel.Trace("custom", length)


@pytest.mark.parametrize("loss", [0.0, -3.0, float("nan"), 1e6])
def test_bad_loss_raises(loss):
    with pytest.raises(ValueError):
        channel.solve_length(loss)


@pytest.mark.parametrize("frequency", [[-1e9], [float("nan")], []])
def test_bad_frequency_raises(frequency):
    with pytest.raises(ValueError):
        channel.trace("short").s21(frequency)


def test_bad_trace_name_raises():
    with pytest.raises(ValueError):
        channel.Trace("two words", 0.1)


def test_command_without_output_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "mertx" / "channel.py")],
                            capture_output=True, cwd=tmp_path, timeout=60)
    assert result.returncode != 0
