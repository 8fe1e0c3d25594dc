import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from mertx import firmware  # noqa: E402
from mertx.link import sideband_line  # noqa: E402
from mertx.firmware import REGISTERS, STATUS  # noqa: E402

WRITTEN = ("CTRL", "SWING", "PE", "TRIM0", "TRIM1", "TRIM2", "TRIM3")
CALIBRATED_TRIMS = (32, 41, 27, 36)
LIMITS = firmware.Limits(calibration_polls=20, poll_cycles=100, settle_cycles=8)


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


class FakeHal:
    """Register file, calibration and receiver with a known answer for every code."""

    def __init__(self, margin=default_margin, current=default_current, calibration_cycles=450,
                 calibration_fails=False, identity=None):
        self.registers = {value: REGISTERS[name.replace("_ADDR", "_RESET")]
                          for name, value in REGISTERS.items() if name.endswith("_ADDR")}
        if identity is not None:
            self.registers[address("ID")] = identity
        self.margin_of = margin
        self.current_of = current
        self.calibration_cycles = calibration_cycles
        self.calibration_fails = calibration_fails
        self.now = 0
        self.calibration_end = None
        self.queried = []
        self.lines = {}
        self.readback_fault = None

    def write(self, register, value):
        assert 0 <= value <= 0xFF
        mask = self.write_mask(register)
        self.registers[register] = (self.registers[register] & ~mask) | (value & mask)
        if register == address("CAL") and value & REGISTERS["MERTX_CAL_START_MASK"]:
            self.calibration_end = self.now + self.calibration_cycles

    @staticmethod
    def write_mask(register):
        for name, value in REGISTERS.items():
            if name.endswith("_ADDR") and value == register:
                return REGISTERS[name.replace("_ADDR", "_WMASK")]
        raise AssertionError(f"no register at {register:#x}")

    def read(self, register):
        if register == address("CAL"):
            return self.calibration_status()
        value = self.registers[register]
        if self.readback_fault and self.readback_fault[0] == register:
            value ^= self.readback_fault[1]
        return value

    def calibration_status(self):
        if self.calibration_end is None:
            return 0
        if self.now < self.calibration_end:
            return REGISTERS["MERTX_CAL_BUSY_MASK"]
        for k, trim in enumerate(CALIBRATED_TRIMS):
            self.registers[address(f"TRIM{k}")] = trim
        if self.calibration_fails:
            return REGISTERS["MERTX_CAL_DONE_MASK"] | REGISTERS["MERTX_CAL_FAIL_MASK"] | (2 << 4)
        return REGISTERS["MERTX_CAL_DONE_MASK"]

    def wait(self, cycles):
        assert cycles > 0
        self.now += cycles

    def current_code(self):
        pe = self.registers[address("PE")]
        return (self.registers[address("SWING")] & 7, pe & 1, (pe >> 1) & 3, (pe >> 3) & 7)

    def margin(self):
        code = self.current_code()
        self.queried.append(code)
        if code in self.lines:
            return self.lines[code]
        height, width = self.margin_of(*code)
        return sideband_line(height, width)

    def supply_current_ma(self, codes):
        return self.current_of(codes.swing, codes.pe_en, codes.pe_i, codes.pe_dur)

    def assert_at_reset(self):
        for name in WRITTEN:
            assert self.registers[address(name)] == reset(name), name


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
    assert hal.registers[address("CTRL")] == (REGISTERS["MERTX_CTRL_DRV_EN_MASK"]
                                              | REGISTERS["MERTX_CTRL_SRC_PRBS"] << REGISTERS["MERTX_CTRL_SRC_SHIFT"])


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


def test_calibration_never_done(fw):
    # done arrives one poll after the last one the firmware makes
    cycles = LIMITS.calibration_polls * LIMITS.poll_cycles + 1
    error_case(fw, FakeHal(calibration_cycles=cycles), "MERTX_ERROR_TIMEOUT")


def test_calibration_done_at_the_last_poll(fw):
    cycles = LIMITS.calibration_polls * LIMITS.poll_cycles
    training = fw.train(FakeHal(calibration_cycles=cycles), 75, 0.55, LIMITS)
    assert training.ok, training.status_name


def test_calibration_fail(fw):
    training = error_case(fw, FakeHal(calibration_fails=True), "MERTX_ERROR_CALIBRATION")
    assert training.calibration & REGISTERS["MERTX_CAL_FAIL_MASK"]
    assert training.codes_tried == 0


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
