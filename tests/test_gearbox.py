import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "mertx_gearbox.sv"
BENCH = ROOT / "tests" / "cases" / "gearbox_tb.sv"
SCRIPT = ROOT / "scripts" / "gearbox_spice.py"

PORTS = (
    [f"w{index}" for index in range(16)]
    + ["clk250", "rst_n", "wsync"]
    + [f"b{index}" for index in range(8)]
    + ["vdd", "vss"]
)
MOS_MODEL = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_")

# transistor check stimulus
VDD = 1.8
PERIOD = 4e-9
FIRST_RISE = 2e-9
CLOCK_EDGE = 62.5e-12
DATA_EDGE = 125e-12
LAUNCH = 1e-9
RELEASE_RISE = 0
WORDS = [0x1234, 0xE11E, 0x00FF]
LAST_RISE = 2 * len(WORDS) + 1
SAMPLE_LEAD = 100e-12

# tx_mux84 input gates on each b
LOAD = 5e-15

# b settles within the delay at which words are launched
SETTLE = 1e-9

# the kit's tt section cut to the devices of the standard cells, because loading its RF and
# legacy discrete devices as well took as long as the transient itself
KIT_SWITCHES = (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
                ("mismatch_factor", 1))
KIT_MODELS = (
    "libs.tech/combined/continuous/parameters_fet_tt.spice",
    "libs.tech/combined/continuous/parameters_res_nom.spice",
    "libs.tech/combined/continuous/models_global.spice",
    "libs.tech/combined/continuous/models_fet.spice",
    "libs.tech/combined/continuous/models_resistors.spice",
    "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice",
    "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice",
)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root)


def kit_subckts(path):
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subckts = {}
    name = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            subckts[name] = {"pins": words[2:], "body": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            subckts[name]["body"].append(words)
    return subckts


def model_of(words):
    return [word for word in words if "=" not in word][-1]


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    tool("yosys")
    out = tmp_path_factory.mktemp("gearbox") / "tx_gearbox.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    print(result.stdout.strip())
    return out


# rtl order and reset release

def run_bench(tmp_path, release_rise):
    log = subprocess.run(
        [tool("vvp"), "-n", str(tmp_path / "gearbox_tb.vvp"), f"+release_rise={release_rise}"],
        capture_output=True, text=True, timeout=120,
    )
    assert log.returncode == 0, log.stdout + log.stderr
    summary = re.search(r"^checks (\d+) failures (\d+)$", log.stdout, re.M)
    assert summary, log.stdout
    bytes_at = {int(rise): value for rise, value in re.findall(r"^rise (\d+) byte (\S+)$", log.stdout, re.M)}
    return int(summary.group(1)), int(summary.group(2)), bytes_at, log.stdout


def test_rtl_bench(tmp_path):
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(tmp_path / "gearbox_tb.vvp"), str(RTL), str(BENCH)],
        capture_output=True, text=True, timeout=120,
    )
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    runs = [run_bench(tmp_path, release_rise) for release_rise in (2, 3)]
    for checks, failures, _, stdout in runs:
        assert checks >= 30, stdout
        assert failures == 0, stdout

    # the later release loads its first whole word at rise 7, seen at rise 8
    early, late = runs[0][2], runs[1][2]
    common = [rise for rise in early if rise >= 8 and rise in late]
    assert len(common) >= 24
    assert all(early[rise] == late[rise] for rise in common)


# netlist structure

def test_netlist_structure(netlist):
    kit = kit_subckts(pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    text = netlist.read_text()
    subckts = kit_subckts(netlist)

    header = [line for line in text.splitlines() if line.lower().startswith(".subckt tx_gearbox ")]
    assert header == [".subckt tx_gearbox " + " ".join(PORTS)]

    top = subckts["tx_gearbox"]
    nets = set()
    instances = [words for words in top["body"] if words[0][0] in "xX"]
    assert instances
    for words in instances:
        model = words[-1]
        assert model in kit, model
        assert len(words) - 2 == len(kit[model]["pins"]), words
        assert subckts[model]["pins"] == kit[model]["pins"], model
        nets.update(words[1:-1])

    caps = {words[0] for words in top["body"] if words[0][0] in "cC"}
    for net in nets - {"vdd", "vss"}:
        assert f"cw_{net}" in caps, net

    mos = [words for name, cell in subckts.items() if name != "tx_gearbox"
           for words in cell["body"] if MOS_MODEL.match(model_of(words))]
    assert mos
    for words in mos:
        keys = {word.split("=", 1)[0].lower() for word in words if "=" in word}
        assert {"ad", "as", "pd", "ps"} <= keys, " ".join(words)


# transistor-level bytes

def rise_time(index):
    return FIRST_RISE + index * PERIOD


def launch_time(index):
    return rise_time(index) + CLOCK_EDGE / 2 + LAUNCH


def pwl(edges):
    level = edges[0][1]
    points = [(0.0, level)]
    for centre, value in edges[1:]:
        if value == level:
            continue
        points += [(centre - DATA_EDGE / 2, level), (centre + DATA_EDGE / 2, value)]
        level = value
    return "PWL(" + " ".join(f"{time:.5g} {volts * VDD:g}" for time, volts in points) + ")"


def expected_bytes():
    held = 0
    loaded = {}
    for rise in range(LAST_RISE):
        wsync = rise % 2 == 1
        if rise < RELEASE_RISE + 3:
            held, loaded[rise] = 0, 0
        elif wsync:
            word = WORDS[(rise - 1) // 2]
            held, loaded[rise] = word >> 8, word & 0xFF
        else:
            loaded[rise] = held
    return loaded


def write_deck(path, netlist):
    kit = pdk_root() / "sky130A"
    lines = ["* tx_gearbox transistor check"]
    lines += [f".param {name}={value}" for name, value in KIT_SWITCHES]
    lines += [f".include {kit / model}" for model in KIT_MODELS]
    lines += [
        f".include {netlist}",
        "",
        f"vvdd vdd 0 {VDD}",
        "vvss vss 0 0",
        f"vclk clk_source 0 PULSE(0 {VDD} {FIRST_RISE:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
        f"{PERIOD / 2 - CLOCK_EDGE:g} {PERIOD:g})",
        "rclk clk_source clk250 100",
    ]

    # words, wsync and reset as data launched after each rise
    drives = {"rst_n": [(0.0, 0), (launch_time(RELEASE_RISE), 1)], "wsync": [(0.0, 0)]}
    for bit in range(16):
        drives[f"w{bit}"] = [(0.0, 0)]
    for index, word in enumerate(WORDS):
        start = launch_time(2 * index)
        drives["wsync"] += [(start, 1), (launch_time(2 * index + 1), 0)]
        for bit in range(16):
            drives[f"w{bit}"].append((start, (word >> bit) & 1))
    for net, edges in drives.items():
        lines += [f"v{net} {net}_source 0 {pwl(edges)}", f"r{net} {net}_source {net} 200"]

    ports = " ".join([f"w{bit}" for bit in range(16)] + ["clk250", "rst_n", "wsync"]
                     + [f"b{bit}" for bit in range(8)] + ["vdd", "vss"])
    lines.append(f"xgearbox {ports} tx_gearbox")
    lines += [f"cload{bit} b{bit} vss {LOAD:g}" for bit in range(8)]

    stop = rise_time(LAST_RISE) + CLOCK_EDGE
    vectors = " ".join(["v(clk250)"] + [f"v(b{bit})" for bit in range(8)])
    lines += [
        ".control",
        "set wr_singlescale",
        "option klu",
        "option trtol=1",
        f"tran 50p {stop:g}",
        f"wrdata {path.parent / 'waves.txt'} {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def crossings(times, volts, rising):
    level = VDD / 2
    found = []
    for index in range(1, len(times)):
        low, high = volts[index - 1], volts[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            fraction = (level - low) / (high - low)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def value_at(times, volts, when):
    index = next(index for index, time in enumerate(times) if time >= when)
    fraction = (when - times[index - 1]) / (times[index] - times[index - 1])
    return volts[index - 1] + fraction * (volts[index] - volts[index - 1])


def test_transistor_bytes(netlist, tmp_path):
    ngspice = tool("ngspice")
    deck = tmp_path / "gearbox_check.sp"
    write_deck(deck, netlist)

    # model checks skipped to save load time on the large kit library
    (tmp_path / ".spiceinit").write_text("set ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    waves = tmp_path / "waves.txt"
    assert result.returncode == 0 and waves.exists(), result.stdout[-3000:] + result.stderr[-3000:]

    rows = [[float(value) for value in line.split()]
            for line in waves.read_text().splitlines()[1:] if line.strip()]
    times = [row[0] for row in rows]
    clock = [row[1] for row in rows]
    outputs = [[row[2 + bit] for row in rows] for bit in range(8)]
    clock_rises = crossings(times, clock, rising=True)
    assert len(clock_rises) == LAST_RISE + 1

    # bytes just before each rise
    failures = []
    expected = expected_bytes()
    for rise in range(1, LAST_RISE + 1):
        when = clock_rises[rise] - SAMPLE_LEAD
        for bit in range(8):
            volts = value_at(times, outputs[bit], when)
            want = (expected[rise - 1] >> bit) & 1
            if not (volts > 0.8 * VDD if want else volts < 0.2 * VDD):
                failures.append(f"rise {rise} b{bit} {volts:.3f} V, expected {want}")
    assert not failures, "\n".join(failures)

    # clock to output at the gearbox pins
    delays = {True: [], False: []}
    for bit in range(8):
        for rising in (True, False):
            for edge in crossings(times, outputs[bit], rising):
                clock_edge = max(rise for rise in clock_rises if rise < edge)
                delays[rising].append(edge - clock_edge)
    assert delays[True] and delays[False]
    print(f"clk250 to b at tt: rise {min(delays[True]) * 1e12:.0f} to {max(delays[True]) * 1e12:.0f} ps, "
          f"fall {min(delays[False]) * 1e12:.0f} to {max(delays[False]) * 1e12:.0f} ps")
    assert max(delays[True] + delays[False]) < SETTLE
