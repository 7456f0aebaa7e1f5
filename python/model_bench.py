"""Model bench: the model's parameters from block runs at one corner, the channel's zero-input step on
transistors, and the model's step over 16 amplitudes with that step added, fitted for the linearity."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import linearity
from channel_run import flatten, run as run_channel
from spice_run import RUNS_AT_ONCE, ngspice

ROOT = Path.cwd()
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"

# SQUARER TABLE AND K
# The table is taken on the differential and common-mode axes of the Cc inputs, vd = (vpos - vneg)/2 and
# vc = (vpos + vneg)/2, with vd ramped up and back down at each vc, so that the mirror's lag cancels.
DIFFERENTIAL = [round(-0.2 + 0.025 * index, 4) for index in range(17)]
COMMON = [-0.02, 0.0, 0.02]
RAMP = 3e-6           # one way, -0.2 to +0.2 V
MOVE = 0.5e-6         # to and from the start of a ramp
SETTLE = 0.3e-6
CURVATURE_SPAN = 0.1
SINE_AMPLITUDE = 0.05  # small, so the fourth-order term stays below 0.1% of K
FREQUENCY = 4e6

# RESIDUAL CURRENT against the node voltage, in steps about vcm_rst
OFFSETS = [round(-0.3 + 0.05 * index, 3) for index in range(19)]
LEVEL = 0.3e-6
CHARGE_TIME = 0.2e-6
COUT_SPAN = (0.0, 0.45)  # offsets over which a full-scale step moves the node

# K AGAINST THE NODE VOLTAGE, and one full-scale sine for the squarer's quartic term, each a block of a
# settled node, an idle average, twelve cycles, the mirror's tail and another idle average. The tail of a
# full-scale sine is within 0.1 nA of idle 0.5 us after its end.
NODE_OFFSETS = [-0.1, 0.0, 0.15, 0.3, 0.45]
FULL_SCALE_AMPLITUDE = 0.15
CYCLES = 12
BLOCK_SETTLE = 0.5e-6
IDLE = 0.3e-6
TAIL = 0.6e-6
BLOCK = BLOCK_SETTLE + 2 * IDLE + TAIL + CYCLES / FREQUENCY

# TIMELINE of the core run, from the end of RST1 (t0 + 2 us in benches/model_core.inc)
T0 = 3e-6
T_INTG = T0 + 2e-6
T_SINE = T_INTG + 1e-6
T_TABLE = T_INTG + 5e-6
T_LEVELS = T_TABLE + len(COMMON) * (2 * MOVE + SETTLE + 2 * RAMP) + 1e-6
T_BLOCKS = T_LEVELS + len(OFFSETS) * LEVEL
T_STOP = T_BLOCKS + (len(NODE_OFFSETS) + 1) * BLOCK + 50e-9

AMPLITUDES = [0.01 * index for index in range(16)]

# Full scale at each WIN code after the sweep, (code, window in ns, amplitude in V); 106 mV at 60 us takes
# in the energy of 150 mV in 30 us
WINDOW_RUNS = [("00", 30_000, 0.150), ("01", 15_000, 0.150), ("10", 7_500, 0.150), ("11", 60_000, 0.150),
               ("11", 60_000, 0.106)]
# The steps of WINDOW_RUNS are printed at tt, the datasheet's corner, because the linearity fault reruns this bench at
# every corner one after another
WINDOW_CORNERS = ("tt",)
MODEL_SOURCES = ["rtl/sequencer.sv", "model/kenit_model.sv", "tb/model_sweep_tb.sv"]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def ramp_times(start):
    """Start of the up ramp, and the up and down instants of each table point, for a ramp block at start."""
    up = start + MOVE + SETTLE
    times = {}
    for vd in DIFFERENTIAL:
        fraction = (vd - DIFFERENTIAL[0]) / (DIFFERENTIAL[-1] - DIFFERENTIAL[0])
        times[vd] = (up + fraction * RAMP, up + RAMP + (1 - fraction) * RAMP)
    return up, times


def sine_blocks():
    """(name, node offset, sine amplitude, start) of each block after the levels: K at each node offset, then the
    full-scale sine at vcm_rst."""
    blocks = [(f"knode_{index}", offset, SINE_AMPLITUDE) for index, offset in enumerate(NODE_OFFSETS)]
    blocks.append(("full", 0.0, FULL_SCALE_AMPLITUDE))
    return [(name, offset, amplitude, T_BLOCKS + index * BLOCK) for index, (name, offset, amplitude) in enumerate(blocks)]


def sine_term(start, amplitude):
    end = start + CYCLES / FREQUENCY
    return f"((time >= {start:.6e} && time < {end:.6e}) ? {amplitude:g}*sin(2*pi*{FREQUENCY:g}*(time - {start:.6e})) : 0)"


def core_stimulus():
    """Input and node-offset sources and the measures of the core run."""
    differential, common, measures = [(0, 0), (T_TABLE, 0)], [(0, 0), (T_TABLE, 0)], []
    for row, vc in enumerate(COMMON):
        start = T_TABLE + row * (2 * MOVE + SETTLE + 2 * RAMP)
        up, times = ramp_times(start)
        low, high = DIFFERENTIAL[0], DIFFERENTIAL[-1]
        differential += [(start + MOVE, low), (up, low), (up + RAMP, high), (up + 2 * RAMP, low), (up + 2 * RAMP + MOVE, 0)]
        common += [(start + MOVE, vc), (up + 2 * RAMP, vc), (up + 2 * RAMP + MOVE, 0)]
        for column, vd in enumerate(DIFFERENTIAL):
            for way, instant in zip(("up", "down"), times[vd]):
                measures.append(f".meas tran table_{row}_{column}_{way} find i(vmeter) at={instant:.6e}")

    offset = [(0, 0), (T_LEVELS, 0)]
    for index, value in enumerate(OFFSETS):
        start = T_LEVELS + index * LEVEL
        offset += [(start + 10e-9, value), (start + LEVEL, value)]
        measures.append(f".meas tran level_{index} avg i(vmeter) from={start + CHARGE_TIME:.6e} to={start + LEVEL:.6e}")
        measures.append(f".meas tran node_{index} avg v(vint) from={start + CHARGE_TIME:.6e} to={start + LEVEL:.6e}")
        measures.append(f".meas tran charge_{index} integ i(vmeter) from={start:.6e} to={start + CHARGE_TIME:.6e}")

    sines = [sine_term(T_SINE, SINE_AMPLITUDE)]
    for name, value, amplitude, start in sine_blocks():
        offset += [(start + 10e-9, value), (start + BLOCK, value)]
        sine_start = start + BLOCK_SETTLE + IDLE
        sine_end = sine_start + CYCLES / FREQUENCY
        sines.append(sine_term(sine_start, amplitude))
        measures += [
            f".meas tran {name}_node avg v(vint) from={start + BLOCK_SETTLE:.6e} to={start + BLOCK:.6e}",
            f".meas tran {name}_before avg i(vmeter) from={start + BLOCK_SETTLE:.6e} to={sine_start:.6e}",
            f".meas tran {name}_sine avg i(vmeter) from={sine_start + 4 / FREQUENCY:.6e} to={sine_end:.6e}",
            f".meas tran {name}_after avg i(vmeter) from={sine_end + TAIL:.6e} to={start + BLOCK:.6e}",
        ]

    sine_end = T_SINE + CYCLES / FREQUENCY
    lines = [
        f"vcommon common 0 {pwl(common)}",
        f"vdifferential differential 0 {pwl(differential)}",
        "bsine sine 0 v = " + " + ".join(sines),
        f"voffset vint_force vint_ref {pwl(offset)}",
        ".save i(vmeter) v(vint) v(vcm_rst)",
        f".tran 2n {T_STOP:.6e} 0 {{tmax}}",
        f".meas tran vcm_release find v(vcm_rst) at={T_INTG:.6e}",
        f".meas tran idle_before avg i(vmeter) from={T_INTG + 0.5e-6:.6e} to={T_SINE:.6e}",
        # the last eight of the twelve cycles
        f".meas tran sine_mean avg i(vmeter) from={T_SINE + 4 / FREQUENCY:.6e} to={sine_end:.6e}",
        f".meas tran idle_after avg i(vmeter) from={sine_end + 0.5e-6:.6e} to={T_TABLE:.6e}",
        *measures,
    ]
    return "\n".join(lines)


def block_run(folder, name, body):
    """Run one deck in its own folder and return the figures that it printed."""
    folder = folder / name
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    log = ngspice(folder, name, f"* kenit model block run {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    return {name.lower(): float(value) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})", log)}, folder


def need(values, name, run):
    if name not in values:
        raise RuntimeError(f"block run {run} printed no {name}")
    return values[name]


def core_run(folder, accuracy=None, name="core"):
    accuracy = accuracy or flatten("benches/accuracy.inc")
    body = f"{flatten('benches/model_core.inc')}\n{accuracy}\n{core_stimulus()}"
    values, _ = block_run(folder, name, body)

    # current into the node, from the core, is minus the holding source's
    idle = -(need(values, "idle_before", name) + need(values, "idle_after", name)) / 2
    k = (-need(values, "sine_mean", name) - idle) / (SINE_AMPLITUDE ** 2 / 2)
    table = [[-(need(values, f"table_{row}_{column}_up", name) + need(values, f"table_{row}_{column}_down", name)) / 2
              for column in range(len(DIFFERENTIAL))] for row in range(len(COMMON))]

    residual, capacitances = [], []
    previous = 0.0
    for index, offset in enumerate(OFFSETS):
        current = need(values, f"level_{index}", name)
        charge = need(values, f"charge_{index}", name) - current * CHARGE_TIME
        residual.append((need(values, f"node_{index}", name), -current))
        if COUT_SPAN[0] < offset <= COUT_SPAN[1]:
            capacitances.append(charge / (offset - previous))
        previous = offset

    # mean signal current of each sine block, from the current into the node less its idle average
    signal, nodes = {}, {}
    for block, _, amplitude, _ in sine_blocks():
        idle_block = -(need(values, f"{block}_before", name) + need(values, f"{block}_after", name)) / 2
        signal[block] = -need(values, f"{block}_sine", name) - idle_block
        nodes[block] = need(values, f"{block}_node", name)
    reference = signal[f"knode_{NODE_OFFSETS.index(0.0)}"]
    k_node = [(nodes[f"knode_{index}"], signal[f"knode_{index}"] / reference) for index in range(len(NODE_OFFSETS))]
    row = table[COMMON.index(0.0)]
    return {"k": k, "idle": idle, "table": table, "residual": residual, "k_node": k_node,
            "quartic": quartic(k, curvature(row), row, FULL_SCALE_AMPLITUDE, signal["full"]),
            "cout": sum(capacitances) / len(capacitances), "vcm": need(values, "vcm_release", name)}


def splitter_run(folder):
    body = (f"{flatten('benches/loads.inc')}\n{flatten('benches/splitter_loaded.inc')}\n.control\n"
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\nlet gain_pos = abs(v(vpos))\nlet gain_neg = abs(v(vneg))\n"
            "print gain_pos gain_neg\n.endc\n")
    values, _ = block_run(folder, "splitter", body)
    return {"gain_pos": need(values, "gain_pos", "splitter"), "gain_neg": need(values, "gain_neg", "splitter")}


def follower_run(folder):
    top = float(os.environ["SIGNOFF_VDD"]) - 0.2
    body = (f"{flatten('benches/model_follower.inc')}\n.control\ndc vint 0.2 {top:.3f} 0.02\n"
            "wrdata follower.txt v(vout)\n.endc\n")
    _, run_folder = block_run(folder, "follower", body)
    pairs = []
    for line in (run_folder / "follower.txt").read_text().split("\n"):
        words = line.split()
        if words:
            pairs.append((float(words[0]), float(words[1])))
    if len(pairs) < 10:
        raise RuntimeError(f"the follower sweep gave {len(pairs)} points")
    return {"follower": pairs}


def curvature(table_row):
    """Curvature at the origin of the vc = 0 row, from a least-squares quartic through the points within CURVATURE_SPAN.

    The table compresses towards its ends, which would pull a fit over the whole row."""
    points = [(vd, value) for vd, value in zip(DIFFERENTIAL, table_row) if abs(vd) <= CURVATURE_SPAN + 1e-9]
    rows = [[vd ** power for power in range(5)] for vd, _ in points]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(5)]
              + [sum(row[i] * value for row, (_, value) in zip(rows, points))] for i in range(5)]
    for pivot in range(5):
        for other in range(5):
            if other != pivot:
                ratio = normal[other][pivot] / normal[pivot][pivot]
                normal[other] = [a - ratio * b for a, b in zip(normal[other], normal[pivot])]
    return normal[2][5] / normal[2][2]


def squarer_row(row, vd):
    """The vc = 0 row at vd as the model reads it: Catmull-Rom along the uniform DIFFERENTIAL axis, extended
    past either end by its last chord."""
    step = DIFFERENTIAL[1] - DIFFERENTIAL[0]
    cell = min(max(int((vd - DIFFERENTIAL[0]) // step), 0), len(DIFFERENTIAL) - 2)
    t = min(max((vd - DIFFERENTIAL[cell]) / step, 0.0), 1.0)
    p1, p2 = row[cell], row[cell + 1]
    p0 = row[cell - 1] if cell > 0 else 2 * p1 - p2
    p3 = row[cell + 2] if cell + 2 < len(row) else 2 * p2 - p1
    m1, m2 = (p2 - p0) / 2, (p3 - p1) / 2
    return ((2 * t**3 - 3 * t**2 + 1) * p1 + (t**3 - 2 * t**2 + t) * m1
            + (-2 * t**3 + 3 * t**2) * p2 + (t**3 - t**2) * m2)


def quartic(k, k_table, row, amplitude, measured, points=720):
    """The coefficient q (A/V^4) that, added as q*vd^4 to the row scaled to K, makes the model's mean current over
    a sine of the given amplitude equal the measured one. The mean of vd^4 over a sine is 3*A^4/8."""
    for name, value in (("k", k), ("k_table", k_table), ("amplitude", amplitude), ("measured", measured)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} is {value!r}, not a finite number")
    if k <= 0 or k_table <= 0 or amplitude <= 0:
        raise ValueError("k, k_table and the amplitude must be positive")
    if len(row) != len(DIFFERENTIAL):
        raise ValueError(f"the row has {len(row)} points, not {len(DIFFERENTIAL)}")
    origin = row[DIFFERENTIAL.index(0.0)]
    mean = sum(squarer_row(row, amplitude * math.sin(2 * math.pi * (index + 0.5) / points)) - origin
               for index in range(points)) / points
    return (measured - k / k_table * mean) / (3 * amplitude**4 / 8)


def write_parameters(path, corner, parameters):
    table = parameters["table"]
    lines = [f"corner {corner}",
             f"gain_pos {parameters['gain_pos']:.9e}",
             f"gain_neg {parameters['gain_neg']:.9e}",
             f"k {parameters['k']:.9e}",
             f"k_table {curvature(table[COMMON.index(0.0)]):.9e}",
             f"quartic {parameters['quartic']:.9e}",
             f"cout {parameters['cout']:.9e}",
             f"vcm {parameters['vcm']:.9e}",
             f"squarer {len(DIFFERENTIAL)} " + " ".join(f"{vd:g}" for vd in DIFFERENTIAL) + f" {len(COMMON)} "
             + " ".join(f"{vc:g}" for vc in COMMON)]
    lines += [" ".join(f"{current:.9e}" for current in row) for row in table]
    lines.append(f"residual {len(parameters['residual'])}")
    lines += [f"{voltage:.9e} {current:.9e}" for voltage, current in sorted(parameters["residual"])]
    lines.append(f"follower {len(parameters['follower'])}")
    lines += [f"{vint:.9e} {vout:.9e}" for vint, vout in parameters["follower"]]
    lines.append(f"k_node {len(parameters['k_node'])}")
    lines += [f"{vint:.9e} {ratio:.9e}" for vint, ratio in sorted(parameters["k_node"])]
    path.write_text("\n".join(lines) + "\n")


def residual_at(residual, voltage):
    """Ires and its slope at one node voltage, from the two table points around it."""
    points = sorted(residual)
    for (low, low_current), (high, high_current) in zip(points, points[1:]):
        if low <= voltage <= high:
            slope = (high_current - low_current) / (high - low)
            return low_current + slope * (voltage - low), slope
    raise RuntimeError(f"the residual table does not reach {voltage:.3f} V")


def window_steps(log):
    """The step of each of WINDOW_RUNS in volts, read from the sweep's 'window' lines in their order; a missing,
    extra, garbled or reordered line fails."""
    lines = [line.strip() for line in log.splitlines() if line.lstrip().startswith("window ")]
    if len(lines) != len(WINDOW_RUNS):
        raise ValueError(f"the sweep printed {len(lines)} window lines, not {len(WINDOW_RUNS)}")
    steps = []
    for line, (code, window, amplitude) in zip(lines, WINDOW_RUNS):
        match = re.fullmatch(rf"window code=([01]{{2}}) ns=({NUMBER}) amp=({NUMBER}) step=({NUMBER})", line)
        if not match:
            raise ValueError(f"unreadable window line: {line!r}")
        if match[1] != code or abs(float(match[2]) - window) > 0.05 or abs(float(match[3]) - amplitude) > 1e-9:
            raise ValueError(f"expected WIN {code}, {window} ns and {amplitude} V, read {line!r}")
        steps.append(float(match[4]))
    return steps


def window_figure(window, amplitude):
    """Figure name of the step at a window in ns: model_step_w30_mv at full scale, model_step_w7p5_mv, and the
    amplitude added when it is not 150 mV (model_step_w60_a106_mv)."""
    microseconds = f"{window / 1000:g}".replace(".", "p")
    millivolts = round(amplitude * 1000)
    return f"model_step_w{microseconds}_mv" if millivolts == 150 else f"model_step_w{microseconds}_a{millivolts}_mv"


def short_step(log):
    """The step of the short run (two 150 mV bursts in the 7.5 us window) in volts; a missing, repeated or garbled
    line fails."""
    lines = [line.strip() for line in log.splitlines() if line.lstrip().startswith("short ")]
    if len(lines) != 1:
        raise ValueError(f"the sweep printed {len(lines)} short lines, not 1")
    match = re.fullmatch(rf"short code=10 ns=7500\.0 echo=6000\.0 amp=({NUMBER}) step=({NUMBER})", lines[0])
    if not match or abs(float(match[1]) - 0.15) > 1e-9:
        raise ValueError(f"unreadable short line: {lines[0]!r}")
    return float(match[2])


def model_steps(folder, parameters, first=0, windows=False, short=False):
    """The model's step at each amplitude from AMPLITUDES[first] on, in volts, from the sweep testbench in Icarus.
    With windows, also the steps of WINDOW_RUNS, and with short the step of two bursts in the 7.5 us window, each
    returned after the steps in that order."""
    expected = AMPLITUDES[first:]
    binary = folder / "model_sweep.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *MODEL_SOURCES], capture_output=True, text=True)
    if compiled.returncode:
        raise RuntimeError(f"the model did not compile:\n{compiled.stdout}{compiled.stderr}")
    plusargs = [f"+kenit_params={parameters}", f"+kenit_first={first}"] + (["+kenit_windows"] if windows else []) \
        + (["+kenit_short"] if short else [])
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / "model_sweep.log").write_text(log)
    found = re.findall(rf"(?m)^step amp=({NUMBER}) sig=({NUMBER}) ref=({NUMBER}) step=({NUMBER})\s*$", log)
    if done.returncode or re.search(r"(?im)fatal|error", log) or len(found) != len(expected):
        raise RuntimeError(f"the model sweep failed or printed {len(found)} of {len(expected)} steps; see {folder / 'model_sweep.log'}")
    amplitudes = [float(amplitude) for amplitude, *_ in found]
    if any(abs(amplitude - value) > 1e-9 for amplitude, value in zip(amplitudes, expected)):
        raise RuntimeError(f"the model sweep ran the amplitudes {amplitudes}")
    steps = [float(step) for *_, step in found]
    if not (windows or short):
        return steps
    try:
        return (steps, *([window_steps(log)] if windows else []), *([short_step(log)] if short else []))
    except ValueError as error:
        raise RuntimeError(f"{error}; see {folder / 'model_sweep.log'}") from error


def linearity_with_zero_step(amplitudes, steps, zero_step):
    """linearity_pct of the model's steps with the channel's zero-input step added to each.

    Both windows of the model reset to one vcm, so its own zero-input step is exactly 0, while the fit through the
    origin counts the channel's as nonlinearity."""
    if isinstance(zero_step, bool) or not isinstance(zero_step, (int, float)) or not math.isfinite(zero_step):
        raise ValueError(f"the zero-input step is {zero_step!r}, not a finite number")
    _, worst = linearity.fit(amplitudes, [step + zero_step for step in steps])
    return worst


def block_parameters(pool, folder):
    """The model's parameters from the core, splitter and follower runs, submitted to pool."""
    runs = [pool.submit(block, folder) for block in (core_run, splitter_run, follower_run)]
    return {key: value for future in runs for key, value in future.result().items()}


def print_parameters(parameters):
    print(f"k_ua_per_v2 = {parameters['k'] * 1e6:.6g}")
    # the quartic term's share of the mean signal current of a full-scale sine at the Cc plates
    share = parameters["quartic"] * 3 * FULL_SCALE_AMPLITUDE**4 / 8 / (parameters["k"] * FULL_SCALE_AMPLITUDE**2 / 2)
    print(f"quartic_pct = {share * 100:.6g}")
    # K's ratio at each node offset from vcm_rst, m for minus and p for plus
    for vint, ratio in sorted(parameters["k_node"]):
        offset = round((vint - parameters["vcm"]) * 1000)
        print(f"k_node_{'m' if offset < 0 else 'p'}{abs(offset):03d}mv = {ratio:.6g}")
    ires, slope = residual_at(parameters["residual"], parameters["vcm"])
    print(f"ires_vcm_na = {ires * 1e9:.6g}")
    print(f"ires_slope_na_per_v = {slope * 1e9:.6g}")
    print(f"cout_pf = {parameters['cout'] * 1e12:.6g}")
    print(f"gain_pos = {parameters['gain_pos']:.6g}")
    print(f"gain_neg = {parameters['gain_neg']:.6g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        zero = pool.submit(run_channel, folder, "zero", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], 0, 0,
                           ".param amp=0\n", "benches/accuracy_zero.inc")
        parameters = block_parameters(pool, folder)
        zero_step = zero.result()

    path = folder / "model_params.txt"
    write_parameters(path, corner, parameters)
    windows = corner in WINDOW_CORNERS
    if windows:
        steps, full_scale = model_steps(folder, path, windows=True)
    else:
        steps = model_steps(folder, path)

    linearity_pct = linearity_with_zero_step(AMPLITUDES, steps, zero_step)

    for amplitude, step in zip(AMPLITUDES, steps):
        print(f"model_step_{round(amplitude * 1000):03d}mv = {step * 1000:.6g}")
    print(f"zero_step_mv = {zero_step * 1000:.6g}")
    if windows:
        for (_, window, amplitude), step in zip(WINDOW_RUNS, full_scale):
            print(f"{window_figure(window, amplitude)} = {step * 1000:.6g}")
    print_parameters(parameters)
    print(f"linearity_pct = {linearity_pct:.6g}")


if __name__ == "__main__":
    sys.exit(main())
