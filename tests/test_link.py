import json
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.stats import norm

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from mertx import link  # noqa: E402
from mertx.lane import Codes  # noqa: E402

Q = norm.isf(1e-12)
TERMINATION = 100.0
CURRENT = 4e-3
EDGE = 20e-12
REFERENCE = {"swing": 3, "pe_i": 1, "pe_dur": 3}


class LosslessLine:
    """Matched 50 ohm a side, a pure delay."""

    section = SimpleNamespace(z0=50.0)

    def __init__(self, delay=1e-9):
        self.delay = delay

    def s_matrix(self, frequency):
        f = np.atleast_1d(np.asarray(frequency, dtype=float))
        s = np.zeros((f.size, 2, 2), dtype=complex)
        s[:, 0, 1] = s[:, 1, 0] = np.exp(-2j * np.pi * f * self.delay)
        return s


def ramp(level, start=link.LEAD, edge=EDGE, size=2200):
    time = np.arange(size) * link.TIME_STEP
    return level * np.clip((time - start) / edge, 0.0, 1.0)


def ideal_driver(pulse_scale=0.0, **changes):
    """A Norton step of CURRENT into the 100 ohm termination and the 100 ohm bench load."""
    pad = CURRENT * TERMINATION * link.LOAD_OHM / (TERMINATION + link.LOAD_OHM)
    frequency = np.geomspace(1e6, 1e11, 101)
    total = TERMINATION * link.LOAD_OHM / (TERMINATION + link.LOAD_OHM)
    levels = [pad * (1 + 0.1 * (s - 3)) for s in range(8)]
    pulses = [pulse_scale * (ramp(pad, edge=EDGE) - ramp(pad, start=link.LEAD + (d + 1) * 50e-12))
              for d in range(8)]
    fields = dict(
        vdd=1.8, corner="tt", reference=dict(REFERENCE), frequency=frequency.tolist(),
        impedance=[[total, 0.0] for _ in frequency], swing_levels=levels,
        static_ma={supply: [[0.0] * 4 for _ in range(8)] for supply in link.SUPPLIES},
        main=(2 * ramp(pad)).tolist(), pulses=[p.tolist() for p in pulses],
        pulse_areas=[0.5, 1.0, 1.5, 2.0],
        charges_pc={supply: {"off": 0.0, "duration": [0.0] * 8, "current": [0.0] * 4}
                    for supply in link.SWITCHING_SUPPLIES},
    )
    fields.update(changes)
    return link.DriverModel(**fields)


def test_norton_step_through_a_lossless_line():
    driver = ideal_driver()
    model = link.LinkModel(driver, LosslessLine(1e-9), load_farad=0.0)
    step = model.far_step(Codes(pe_en=0))
    level = CURRENT * 50.0
    assert driver.norton_ma(3) == pytest.approx(1e3 * CURRENT, rel=1e-6)
    assert step[-1] == pytest.approx(2 * level, rel=1e-3)
    arrival = np.argmax(step > level) * link.TIME_STEP
    assert arrival == pytest.approx(link.LEAD + EDGE / 2 + 1e-9, abs=3e-12)
    assert abs(step[:int(0.9e-9 / link.TIME_STEP)]).max() < 1e-3 * level


def test_open_eye_of_the_ideal_link():
    model = link.LinkModel(ideal_driver(), LosslessLine(), load_farad=0.0)
    margin = model.margin(Codes(pe_en=0))
    # the roll-off above 30 GHz rings on the ideal edge by a few tenths of a mV
    assert margin.height_mv == pytest.approx(2e3 * CURRENT * 50.0 - 2 * Q, abs=0.3)
    assert margin.width_ui == pytest.approx(1 - 2 * Q * 1e-12 / link.UI, abs=0.005)
    assert (margin.ber, margin.noise_mv, margin.jitter_ps) == (1e-12, 1.0, 1.0)
    height, width = model.prbs7_eye(Codes(pe_en=0))
    assert height == pytest.approx(2e3 * CURRENT * 50.0, rel=1e-3)
    assert width == pytest.approx(1.0, abs=0.01)


def test_far_load_above_the_line_reflects_once():
    # a matched source absorbs the reflection, so the far end jumps to the DC divider at once
    model = link.LinkModel(ideal_driver(), LosslessLine(), load_ohm=200.0, load_farad=0.0)
    step = model.far_step(Codes(pe_en=0))
    level = CURRENT * 100.0 * 200.0 / 300.0
    arrival = link.LEAD + EDGE + 1e-9
    settled = step[int((arrival + 50e-12) / link.TIME_STEP):int((arrival + 2e-9) / link.TIME_STEP)]
    assert np.allclose(settled, 2 * level, rtol=2e-3)


def test_far_end_capacitance_slows_the_edge():
    fast = link.LinkModel(ideal_driver(), LosslessLine(), load_farad=0.0).far_step(Codes(pe_en=0))
    slow = link.LinkModel(ideal_driver(), LosslessLine()).far_step(Codes(pe_en=0))
    half = CURRENT * 50.0
    assert np.argmax(slow > half) > np.argmax(fast > half) + 3
    assert slow[-1] == pytest.approx(fast[-1], rel=1e-3)


def test_swing_scales_the_main_step():
    model = link.LinkModel(ideal_driver(), LosslessLine(), load_farad=0.0)
    low = model.far_step(Codes(swing=1, pe_en=0))[-1]
    high = model.far_step(Codes(swing=5, pe_en=0))[-1]
    assert high / low == pytest.approx(1.2 / 0.8, rel=1e-6)


def test_pulse_follows_pe_i_in_both_orders():
    model = link.LinkModel(ideal_driver(pulse_scale=1.0), LosslessLine(), load_farad=0.0)
    main = model.far_step(Codes(pe_en=0))
    weak = model.far_step(Codes(pe_i=0)) - main
    strong = model.far_step(Codes(pe_i=3)) - main
    assert strong.max() / weak.max() == pytest.approx(4.0, rel=1e-3)
    assert model.far_step(Codes(pe_i=2, pe_dur=7)).sum() > model.far_step(Codes(pe_i=2, pe_dur=0)).sum()


def test_a_swapped_pulse_sign_de_emphasises():
    boosted = link.LinkModel(ideal_driver(pulse_scale=0.5), LosslessLine(), load_farad=0.0)
    swapped = link.LinkModel(ideal_driver(pulse_scale=-0.5), LosslessLine(), load_farad=0.0)
    main = boosted.far_step(Codes(pe_en=0)).max()
    assert boosted.far_step(Codes()).max() > main > swapped.far_step(Codes()).max()


def test_supply_current_and_energy():
    charges = {supply: {"off": 0.0, "duration": [0.0] * 8, "current": [0.0] * 4}
               for supply in link.SWITCHING_SUPPLIES}
    charges["pre"] = {"off": 0.5, "duration": [0.5] * 8, "current": [0.5] * 4}
    charges["drv"] = {"off": 0.0, "duration": [0.25 * (d + 1) for d in range(8)], "current": [0.5, 1.0, 3.0, 2.0]}
    static = {supply: [[0.0] * 4 for _ in range(8)] for supply in link.SUPPLIES}
    static["drv"] = [[2.0 + 0.5 * s + 0.1 * i for i in range(4)] for s in range(8)]
    driver = ideal_driver(charges_pc=charges, static_ma=static)
    model = link.LinkModel(driver, LosslessLine())

    # half a transition a bit at 2 Gb/s is 1e9 a second, 1 pC per transition is 1 mA
    off = Codes(swing=2, pe_en=0, pe_i=0)
    assert model.supply_current_ma(off) == pytest.approx(3.0 + 0.5, rel=1e-9)
    assert model.energy_pj_per_bit(off) == pytest.approx(1.8 * 3.5 * 0.5, rel=1e-9)
    on = Codes(swing=2, pe_en=1, pe_i=0, pe_dur=3)
    assert model.supply_current_ma(on) == pytest.approx(3.0 + 0.5 + 1.0 * 0.5, rel=1e-9)
    assert model.supply_current_ma(Codes(pe_i=2, pe_dur=3)) > model.supply_current_ma(Codes(pe_i=3, pe_dur=3))
    assert model.supply_current_ma(Codes(pe_i=3, pe_dur=7)) == pytest.approx(
        3.5 + 0.3 + 0.5 + 2.0 * 2.0, rel=1e-9)


def test_sideband_line_and_checksum():
    line = link.sideband_line(7, 116.96, 0.7249)
    assert line == "MARGIN n=7 h=1170 w=72 ck=8B"
    body = line.split(" ck=")[0]
    assert int(line[-2:], 16) == sum(body.encode("ascii")) % 256
    assert link.sideband_line(0, 0.0, 0.0) == "MARGIN n=0 h=0 w=0 ck=B2"
    assert link.sideband_line(1234567, -0.04, 0.0) == "MARGIN n=1234567 h=0 w=0 ck=EE"


def test_sideband_line_rejects_a_bad_number():
    for number in (-1, 2.0, True, "3"):
        with pytest.raises(ValueError):
            link.sideband_line(number, 10.0, 0.5)


def test_sideband_of_a_model_carries_its_margin():
    model = link.LinkModel(ideal_driver(), LosslessLine(), load_farad=0.0)
    margin = model.margin(Codes(pe_en=0))
    line = model.sideband(Codes(pe_en=0), 12)
    assert line.startswith(f"MARGIN n=12 h={round(margin.height_mv * 10)} w={round(margin.width_ui * 100)} ck=")


def test_save_and_load_round_trip(tmp_path):
    driver = ideal_driver(pulse_scale=0.5)
    driver.save(tmp_path / "driver.json")
    again = link.DriverModel.load(tmp_path / "driver.json")
    assert again == driver


def test_missing_model_fails(tmp_path):
    with pytest.raises(link.LinkError):
        link.DriverModel.load(tmp_path / "absent.json")


@pytest.mark.parametrize("spoil", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace('"mertx-driver-model"', '"something-else"'),
    lambda text: json.dumps({k: v for k, v in json.loads(text).items() if k != "pulses"}),
    lambda text: json.dumps({**json.loads(text), "swing_levels": [0.1] * 7}),
    lambda text: json.dumps({**json.loads(text), "main": [float("nan")] * 2200}),
    lambda text: json.dumps({**json.loads(text), "version": 99}),
    lambda text: json.dumps({**json.loads(text), "extra": 1}),
])
def test_garbled_model_fails(tmp_path, spoil):
    path = tmp_path / "driver.json"
    ideal_driver().save(path)
    path.write_text(spoil(path.read_text()))
    with pytest.raises(link.LinkError):
        link.DriverModel.load(path)


def test_inverted_main_step_fails():
    with pytest.raises(link.LinkError):
        ideal_driver(main=(-2 * ramp(0.2)).tolist())


def test_codes_out_of_range_fail():
    model = link.LinkModel(ideal_driver(), LosslessLine())
    with pytest.raises(ValueError):
        model.margin(Codes(swing=8))


OP_LINE = "op {s} {i} -0.186 0.0037 0.0002 1.8E-09 0.0001 1.5E-07 9.7E-07"


def op_log(skip=None):
    lines = [OP_LINE.format(s=s, i=1) for s in range(8)] + [OP_LINE.format(s=3, i=i) for i in (0, 2, 3)]
    return "\n".join(line for line in lines if line != skip)


def test_operating_points_are_read():
    points = link.operating_points(op_log(), REFERENCE)
    vd, currents = points[(5, 1)]
    assert vd == pytest.approx(-0.186)
    assert currents["drv"] == pytest.approx(3.7) and currents["bias"] == pytest.approx(1.8e-6)
    grid = link.static_grid(points, REFERENCE, "drv")
    assert len(grid) == 8 and len(grid[0]) == 4


def test_missing_operating_point_fails():
    with pytest.raises(link.LinkError):
        link.operating_points(op_log(skip=OP_LINE.format(s=3, i=2)), REFERENCE)


def test_garbled_operating_point_fails():
    with pytest.raises(link.LinkError):
        link.operating_points(op_log() + "\nop 1 1 -0.1 nope 1 1 1 1 1", REFERENCE)


def test_static_grid_adds_the_two_tails():
    points = {(s, 1): (0.1, {"drv": 1.0 + s}) for s in range(8)}
    points.update({(3, i): (0.1, {"drv": 4.0 + 0.5 * (i - 1)}) for i in range(4)})
    grid = link.static_grid(points, REFERENCE, "drv")
    assert grid[6][3] == pytest.approx(7.0 + 1.0)
    assert grid[0][0] == pytest.approx(1.0 - 0.5)


def test_transition_and_charge_of_a_known_run():
    time = np.arange(0.0, link.STOP, link.TIME_STEP)
    up = np.clip((time - link.RISE_AT) / 50e-12, 0, 1)
    down = np.clip((time - link.FALL_AT) / 50e-12, 0, 1)
    vd = -0.2 + 0.4 * up - 0.4 * down
    step = link.transition(vd)
    assert step[-1] == pytest.approx(0.4) and step[0] == 0.0
    assert link.transition(-vd, -1.0)[-1] == pytest.approx(0.4)

    # a 1 mA, 100 ps current pulse at each edge is 0.1 pC
    current = 2e-3 + 1e-3 * (((time >= link.RISE_AT) & (time < link.RISE_AT + 100e-12))
                             | ((time >= link.FALL_AT) & (time < link.FALL_AT + 100e-12)))
    assert link.charge_per_transition(current) == pytest.approx(0.1, rel=0.02)


def test_a_transient_sits_on_the_record_from_its_start():
    # 1 V/ns from 0.1 V on the run's own time base
    run = np.arange(0.0, link.STOP - link.TRAN_START + 5e-12, 5e-12)
    data = {"time": run, "vd": 0.1 + 1e9 * run}
    vd = link.uniform(data, "ramp")["vd"]
    assert vd.size == int(round(link.STOP / link.TIME_STEP))
    assert vd[0] == pytest.approx(0.1) and vd[int(round(0.5e-9 / link.TIME_STEP))] == pytest.approx(0.1)
    assert vd[int(round(link.RISE_AT / link.TIME_STEP))] == pytest.approx(0.15)
    assert vd[-1] == pytest.approx(0.1 + 1e9 * (link.STOP - link.TIME_STEP - link.TRAN_START))


def test_a_transient_that_stops_early_fails():
    run = np.arange(0.0, link.STOP - link.TRAN_START - 100e-12, 5e-12)
    with pytest.raises(link.LinkError):
        link.uniform({"time": run, "vd": np.zeros(run.size)}, "short")


def test_transients_start_before_the_edge_and_give_the_pe_i_operating_points():
    deck = link.characterisation_deck("header.spice", "cells.spice", 1.8, REFERENCE)
    words = re.search(r"vdin din 0 pwl\((.*)\)", deck).group(1).split()
    edges = [float(word.rstrip("n")) * 1e-9 for word in words[2::2]]
    assert edges[0] == pytest.approx(link.RISE_AT - link.TRAN_START)
    assert edges[2] == pytest.approx(link.FALL_AT - link.TRAN_START)
    stops = {float(stop) * 1e-9 for stop in re.findall(r"^ *tran 1p (\S+)n", deck, re.M)}
    assert len(stops) == 1 and stops.pop() + link.TRAN_START >= link.FALL_AT - link.LEAD + link.WINDOW

    control = deck.split(".control")[1]
    assert sum(line.strip() == "op" for line in control.splitlines()) == 1
    currents = control.split("every pulse current")[1]
    assert currents.index("tran 1p") < currents.index("let vd = vd[0]") < currents.index('echo "op $&swing $&pe_i')


def test_characterisation_deck_holds_the_blocks_and_every_code():
    deck = link.characterisation_deck("header.spice", "cells.spice", 1.8, REFERENCE)
    assert deck.splitlines()[0].startswith("mertx link model")
    for line in (".include header.spice", ".include cells.spice", "rload padp padn 100", "ac dec 20 1e+06 1e+11"):
        assert line in deck
    for block in ("tx_predrv", "tx_pulsegen", "tx_driver", "tx_cmfb", "tx_bias", "tx_pad"):
        assert f" {block}\n" in deck
    for pin in link.CODE_PINS:
        assert f"alter v{pin} dc" in deck
    assert "wrdata duration$&pe_dur" in deck and "wrdata current$&pe_i" in deck and "wrdata off" in deck
    assert ".lib" not in deck and ".temp" not in deck


def test_check_deck_follows_the_bits():
    deck = link.check_deck("h.spice", "n.spice", 1.8, Codes(), "trace_long.spice", "long", "check.dat")
    assert "xtrace padp padn farp farn trace_long" in deck
    assert "vs0 s0 0 1.8" in deck and "vs2 s2 0 0" in deck and "vpe_en pe_en 0 1.8" in deck
    inverted = link.check_deck("h.spice", "n.spice", 1.8, Codes(), "trace_long.spice", "long", "c.dat", -1.0)
    assert inverted != deck


def test_sequence_eye_of_the_ideal_link_matches_the_periodic_one():
    model = link.LinkModel(ideal_driver(), LosslessLine(), load_farad=0.0)
    bits = link.check_bits()
    height, width = model.sequence_eye(Codes(pe_en=0), bits, link.CHECK_LEAD_BITS)
    assert height == pytest.approx(model.prbs7_eye(Codes(pe_en=0))[0], rel=1e-3)
    assert width == pytest.approx(1.0, abs=0.01)


def test_bit_waveform_starts_from_the_static_level():
    model = link.LinkModel(ideal_driver(), LosslessLine(), load_farad=0.0)
    level = CURRENT * 50.0
    time, wave = model.bit_waveform(Codes(pe_en=0), [1, 1, 0], 1e-9, 8000)
    assert wave[0] == pytest.approx(-level, rel=1e-3)
    assert wave[int(2.5e-9 / link.TIME_STEP)] == pytest.approx(level, rel=2e-3)
    assert wave[-1] == pytest.approx(-level, rel=2e-3)
    _, high = model.bit_waveform(Codes(pe_en=0), [1, 1, 0], 1e-9, 8000, before=1)
    assert high[0] == pytest.approx(level, rel=1e-3)


def test_pad_diode_resistance_is_dropped_before_every_analysis():
    deck = link.characterisation_deck("header.spice", "cells.spice", 1.8, REFERENCE).splitlines()
    altered = [n for n, line in enumerate(deck) if line.startswith("altermod x")]
    analyses = [n for n, line in enumerate(deck) if line.strip().split(" ")[0] in ("op", "ac", "tran")]
    assert len(altered) == 4 and max(altered) < min(analyses)
    check = link.check_deck("h.spice", "n.spice", 1.8, Codes(), "trace_long.spice", "long", "c.dat").splitlines()
    assert sum(line.startswith("altermod x") for line in check) == 4
    assert check.index("save v(farp) v(farn)") < check.index("run")


def test_characterisation_saves_every_vector_it_reads():
    deck = link.characterisation_deck("header.spice", "cells.spice", 1.8, REFERENCE)
    control = deck.split(".control")[1]
    saved = set(next(line for line in control.splitlines() if line.startswith("save ")).split()[1:])
    lets = "\n".join(line for line in control.splitlines() if "let " in line)
    read = set(re.findall(r"\b[vi]\(\w+\)", lets))
    assert read and read <= saved
