"""The training firmware (fw/mertx_fw.c) driven through ctypes."""

import ctypes
import re
from dataclasses import dataclass
from pathlib import Path

from mertx import lane, sideband

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = ROOT / "build" / "fw" / "libmertx_fw.so"
FIRMWARE_HEADER = ROOT / "fw" / "mertx_fw.h"
REGISTER_HEADER = ROOT / "fw" / "mertx_regs.h"

TARGET_HEIGHT_MV = 75
TARGET_WIDTH_UI = 0.55


class FirmwareError(RuntimeError):
    pass


def header_constants(path=REGISTER_HEADER):
    """Every #define of the register header, as the firmware was compiled against it."""
    pattern = re.compile(r"^#define\s+(MERTX_\w+)\s+(0x[0-9A-Fa-f]+|\d+)u?\s*$")
    constants = {}
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line)
        if match:
            constants[match.group(1)] = int(match.group(2), 0)
    if not constants:
        raise FirmwareError(f"{path} defines no MERTX_ constants")
    return constants


def enum_values(name, required, path=FIRMWARE_HEADER):
    text = Path(path).read_text()
    body = re.search(rf"enum\s+{name}\s*\{{(.*?)\}}", text, re.S)
    if body is None:
        raise FirmwareError(f"{path} has no enum {name}")
    values = {key: int(value) for key, value in re.findall(r"(MERTX_\w+)\s*=\s*(\d+)", body.group(1))}
    missing = [key for key in required if key not in values]
    if missing:
        raise FirmwareError(f"{path}: enum {name} lacks {' or '.join(missing)}")
    return values


def status_codes(path=FIRMWARE_HEADER):
    return enum_values("mertx_status", ("MERTX_OK", "MERTX_NO_CODE"), path)


def answer_codes(path=FIRMWARE_HEADER):
    return enum_values("mertx_answer", ("MERTX_ANSWER_LINE", "MERTX_ANSWER_NONE"), path)


REGISTERS = header_constants()
STATUS = status_codes()
ANSWER_CODES = answer_codes()


class Code(ctypes.Structure):
    _fields_ = [("swing", ctypes.c_int), ("pe_en", ctypes.c_int), ("pe_i", ctypes.c_int), ("pe_dur", ctypes.c_int)]


WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int)
READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.POINTER(ctypes.c_int))
REQUEST = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int)
ANSWER = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p, ctypes.c_int)
WAIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int)
SUPPLY = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.POINTER(Code), ctypes.POINTER(ctypes.c_double))


class Hal(ctypes.Structure):
    _fields_ = [
        ("context", ctypes.c_void_p),
        ("write", WRITE),
        ("read", READ),
        ("margin_request", REQUEST),
        ("margin_answer", ANSWER),
        ("wait", WAIT),
        ("supply_current", SUPPLY),
        ("target_height_mv", ctypes.c_int),
        ("target_width", ctypes.c_int),
        ("bring_up_polls", ctypes.c_int),
        ("poll_cycles", ctypes.c_int),
        ("settle_cycles", ctypes.c_int),
        ("answer_cycles", ctypes.c_int),
    ]


class Result(ctypes.Structure):
    _fields_ = [
        ("status", ctypes.c_int),
        ("code", Code),
        ("trims", ctypes.c_int * 4),
        ("height", ctypes.c_int),
        ("width", ctypes.c_int),
        ("codes_tried", ctypes.c_int),
        ("requests", ctypes.c_int),
        ("repeats", ctypes.c_int),
        ("calibration", ctypes.c_int),
        ("sequence", ctypes.c_int),
        ("register_address", ctypes.c_int),
    ]


# At the CALCFG that the firmware writes (the reset one) the longest calibration, every search
# crossing the whole trim range, is about 1.3e6 cycles after the 2^14 of the bias step and the
# 2^8 of the driver step, so 2000 polls of 1000 cycles cover it and end before the sequencer's
# own 2^22-cycle time-out.
# settle_cycles covers the common-mode loop's settling within 20 mV after a code change, at most
# 3.8 us in the codestep bench (ss, long trace, swing 7 to 0); the code_settle row holds that bench to
# these 8192 ns. The answer wait is twice the receiver's window.
@dataclass
class Limits:
    bring_up_polls: int = 2000
    poll_cycles: int = 1000
    settle_cycles: int = 2048
    answer_cycles: int = 2 * sideband.WINDOW_CYCLES


@dataclass
class Training:
    status: int
    status_name: str
    codes: lane.Codes
    height_mv: float
    width_ui: float
    codes_tried: int
    requests: int
    repeats: int
    calibration: int
    sequence: int
    register_address: int

    @property
    def ok(self):
        return self.status == STATUS["MERTX_OK"]

    @property
    def no_code(self):
        return self.status == STATUS["MERTX_NO_CODE"]


class Firmware:
    def __init__(self, path=LIBRARY):
        path = Path(path)
        if not path.is_file():
            raise FirmwareError(f"{path} is missing; build it with make fw")
        self.library = ctypes.CDLL(str(path))
        self.library.mertx_train.argtypes = (ctypes.POINTER(Hal), ctypes.POINTER(Result))
        self.library.mertx_train.restype = ctypes.c_int
        self.library.mertx_status_name.argtypes = (ctypes.c_int,)
        self.library.mertx_status_name.restype = ctypes.c_char_p

    def status_name(self, status):
        return self.library.mertx_status_name(status).decode()

    def train(self, hal, target_height_mv=TARGET_HEIGHT_MV, target_width_ui=TARGET_WIDTH_UI, limits=None):
        """Run mertx_train on a Python HAL with write, read, margin_request, margin_answer, wait and
        supply_current_ma. margin_answer(cycles) returns the line received within that many cycles,
        or None."""
        limits = limits or Limits()
        failures = []

        # An exception cannot cross the C frames, so it is kept, reported to the firmware as a failed
        # call and raised again once mertx_train has returned. Later calls still go through, so that
        # the firmware can turn the lane off after a failure of the sideband alone.
        def guarded(function):
            def call(*arguments):
                try:
                    function(*arguments)
                except BaseException as error:
                    failures.append(error)
                    return 1
                return 0
            return call

        def write(_context, address, value):
            hal.write(address, value)

        def read(_context, address, value):
            value[0] = int(hal.read(address))

        def margin_request(_context, number):
            hal.margin_request(number)

        answered = []

        def margin_answer(_context, cycles, line, size):
            text = hal.margin_answer(cycles)
            answered.append(text is not None)
            if text is not None:
                text = text.encode("ascii", errors="replace")
                ctypes.memmove(line, text + b"\0", min(len(text) + 1, size))

        def wait(_context, cycles):
            hal.wait(cycles)

        def supply_current(_context, code, milliamps):
            entry = code[0]
            codes = lane.Codes(swing=entry.swing, pe_en=entry.pe_en, pe_i=entry.pe_i, pe_dur=entry.pe_dur)
            milliamps[0] = float(hal.supply_current_ma(codes))

        def answer(context, cycles, line, size):
            if guarded(margin_answer)(context, cycles, line, size) != 0:
                return -1
            return ANSWER_CODES["MERTX_ANSWER_LINE" if answered[-1] else "MERTX_ANSWER_NONE"]

        callbacks = Hal(
            None, WRITE(guarded(write)), READ(guarded(read)), REQUEST(guarded(margin_request)),
            ANSWER(answer), WAIT(guarded(wait)), SUPPLY(guarded(supply_current)),
            int(target_height_mv), round(target_width_ui * 100),
            limits.bring_up_polls, limits.poll_cycles, limits.settle_cycles, limits.answer_cycles,
        )
        result = Result()
        status = self.library.mertx_train(ctypes.byref(callbacks), ctypes.byref(result))
        if failures:
            raise FirmwareError(f"HAL call raised {failures[0]!r}") from failures[0]

        return Training(
            status=status,
            status_name=self.status_name(status),
            codes=lane.Codes(
                swing=result.code.swing, pe_en=result.code.pe_en, pe_i=result.code.pe_i,
                pe_dur=result.code.pe_dur, trims=tuple(result.trims),
            ),
            height_mv=result.height / 10,
            width_ui=result.width / 100,
            codes_tried=result.codes_tried,
            requests=result.requests,
            repeats=result.repeats,
            calibration=result.calibration,
            sequence=result.sequence,
            register_address=result.register_address,
        )
