"""Sampled noise record: the reset_noise runs referred to the step on VOUT (doc/sampled_noise.md)."""

import math
import re
import sys
from pathlib import Path

import numpy as np
from spice_run import commit

BOLTZMANN = 1.380649e-23
WINDOW = 30e-6
RELEASES_APART = 34e-6  # rst_int releases at the start of SIG and of REF
BURST_AREA = 3.774e-8   # integral of exp(-alpha*tau)*sin(2*pi*f*tau) over one 3 us burst, per volt of amplitude
AMPLITUDE = 0.15
BURSTS = 10
SLOW = 1e4              # below this the held gates keep following the splitter, so the part is not frozen


def run_folder(out):
    folders = list(Path(out).glob("spec/reset_noise/*"))
    if len(folders) != 1:
        raise ValueError(f"{out} holds {len(folders)} reset_noise runs")
    return folders[0]


def figures(folder):
    text = (folder / "run.log").read_text()
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)$", text)}


def temperature(folder):
    return float(re.search(r"(?m)^\.temp\s+(\S+)", (folder / "run.sp").read_text())[1])


def spectrum(folder, name):
    data = np.loadtxt(folder / f"{name}_spectrum.txt")
    return data[:, 0], data[:, 1] ** 2


def largest(folder, name, count=4):
    """The devices with the largest integrated share of one output, in uV rms."""
    text = (folder / f"{name}_contributions.txt").read_text()
    shares = [(device, float(value) * 1e6) for device, value in
              re.findall(r"(?m)^onoise_total\.m\.(\S+?)\.msky130_fd_pr__\w+\s*=\s*(\S+)$", text)]
    return sorted(shares, key=lambda share: -share[1])[:count]


def band_uv(frequency, density, low=0.0):
    keep = frequency >= low
    return math.sqrt(np.trapezoid(density[keep], frequency[keep])) * 1e6


def difference_uv(frequency, density, apart):
    """Noise of the difference of two samples taken apart in time, with the weight 4 sin^2(pi f T) integrated
    exactly over each interval of the log grid, since it swings far faster than the grid above 30 kHz."""
    low, high = frequency[:-1], frequency[1:]
    mean = 0.5 * (density[:-1] + density[1:])
    weight = 2 * (high - low) - (np.sin(2 * np.pi * high * apart) - np.sin(2 * np.pi * low * apart)) / (np.pi * apart)
    return math.sqrt(float(np.sum(mean * weight))) * 1e6


def estimate(out):
    folder = run_folder(out)
    values = figures(folder)
    kelvin = temperature(folder) + 273.15
    cout = values["cout_pf"] * 1e-12
    vint_f, vint_s = spectrum(folder, "vint")
    pair_f, pair_s = spectrum(folder, "pair_diff")
    sink_f, sink_s = spectrum(folder, "sink")

    # square law: the pair's current holds 2*beta*g*vin*(a - b), with 2*beta = gm^2/(2 Id) of one device
    two_beta = (values["pair_gm_us"] * 1e-6) ** 2 / (2 * values["pair_id_ua"] * 1e-6)
    echo_area = BURSTS * BURST_AREA * AMPLITUDE
    pair_fast = band_uv(pair_f, pair_s, SLOW)
    sink_fast = band_uv(sink_f, sink_s, SLOW)
    return {
        "folder": folder,
        "corner": folder.name,
        "kelvin": kelvin,
        "values": values,
        "switch_ratio": values["check_switch_uv"] / (math.sqrt(BOLTZMANN * kelvin / 10e-12) * 1e6),
        "res_ratio": values["check_res_uv"] / (math.sqrt(BOLTZMANN * kelvin / 1e-12) * 1e6),
        "ktc_cout_uv": math.sqrt(BOLTZMANN * kelvin / cout) * 1e6,
        "vint_step_uv": math.sqrt(2) * values["vint_noise_uv"],
        "vint_difference_uv": difference_uv(vint_f, vint_s, RELEASES_APART),
        "pair_fast_uv": pair_fast,
        "pair_step_uv": two_beta * values["gate_gain"] * pair_fast * echo_area / cout,
        "pair_step_total_uv": two_beta * values["gate_gain"] * values["pair_diff_frozen_uv"] * echo_area / cout,
        "sink_fast_uv": sink_fast,
        "sink_drift_mv": values["sink_gm_us"] * 1e-6 * sink_fast * 1e-6 * WINDOW / cout * 1e3,
        "two_beta": two_beta,
        "largest": {name: largest(folder, name) for name in ("vint", "pair_diff", "sink")},
    }


def main(outs):
    results = [estimate(out) for out in outs]
    corners = [result["corner"] for result in results]

    def row(label, key, digits=1, scale=1.0):
        return f"| {label} | " + " | ".join(f"{result[key] * scale:.{digits}f}" for result in results) + " |"

    def value_row(label, key, digits=1):
        return f"| {label} | " + " | ".join(f"{result['values'][key]:.{digits}f}" for result in results) + " |"

    resistor_error = max(abs(result["res_ratio"] - 1) for result in results) * 100
    switch_low = min(result["switch_ratio"] for result in results)
    switch_high = max(result["switch_ratio"] for result in results)
    worst_drift = max(results, key=lambda result: result["sink_drift_mv"])
    head = "| | " + " | ".join(corners) + " |\n|---|" + "---|" * len(corners)
    totals = [math.sqrt(result["vint_difference_uv"] ** 2 + result["pair_step_uv"] ** 2) for result in results]
    runs = ", ".join(f"{result['folder'].parents[2]} ({result['corner']})" for result in results)
    lines = [
        "# Sampled noise",
        "",
        "This record is generated by python/sampled_noise.py from the reset_noise runs of `make sampled_noise`, "
        f"which are `signoff sim records/kenit_records.toml reset_noise --corner CORNER --samples 0 --schematic "
        f"--out OUT` at commit {commit()}, in {runs}. The deck is benches/reset_noise.sp, and every figure is a "
        ".noise estimate on the schematic.",
        "",
        "ngspice has no periodic noise analysis, and its devices are silent in a transient, so the noise that a "
        "switch freezes when it opens is estimated from .noise of the state just before the release. The deck holds "
        "every control at DC, as the small-signal benches do, and integrates the output noise from 1 Hz to 10 GHz at "
        "40 points per decade. Three releases matter:",
        "",
        "- rst_int opens at the start of SIG and again at the start of REF. Each time Cout keeps the reset "
        "switch's noise and the vcm_rst buffer's noise at vint, once for each window.",
        "- init_bias opens at 1.1 us into RST1 and leaves a sample on the pair gates. The null that follows takes "
        "out its common part along with every other error of the idle current, and the difference of the two pair "
        "gates stays through SIG and REF.",
        "- The null opens at 1.8 us and leaves a sample on the sink gates, which both windows share.",
        "",
        "A gate that is released keeps following the splitter outputs through its coupling capacitors, so the "
        "frozen error is the gate voltage less kc times the splitter output behind each capacitor (kc from the "
        "hold state at 30 kHz). The splitter's feedback nodes are released before the gates are, so their sample "
        "reaches neither window.",
        "",
        "## Models",
        "",
        "The deck checks the kit's noise sources first. A copy of the reset switch into an ideal 10 pF and a "
        "res_high_po_0p35 of L = 10 into an ideal 1 pF give these ratios to kT/C:",
        "",
        head,
        row("switch, .noise over kT/C (rms)", "switch_ratio", 3),
        row("poly resistor, .noise over kT/C (rms)", "res_ratio", 3),
        "",
        f"Both make noise. The poly resistor gives kT/C within {resistor_error:.1f}%. The switch gives "
        f"{switch_low:.2f} to {switch_high:.2f} of it in rms, so the kit's channel noise at zero VDS is "
        f"{(1 - switch_high ** 2) * 100:.0f} to {(1 - switch_low ** 2) * 100:.0f}% low in power, and the switches' "
        "part of each figure below is low by as much.",
        "",
        "## Results",
        "",
        head,
        value_row("Cout as vint sees it in hold (pF)", "cout_pf", 2),
        row("kT/C of that Cout (uV rms)", "ktc_cout_uv"),
        value_row("vint, rst_int closed (uV rms)", "vint_noise_uv"),
        value_row("vcm_rst alone (uV rms)", "vcm_rst_noise_uv"),
        value_row("pair gate, init_bias closed (uV rms)", "pair_gate_noise_uv"),
        value_row("pair gates, difference, init_bias closed (uV rms)", "pair_diff_noise_uv"),
        value_row("pair gates, difference of the frozen errors (uV rms)", "pair_diff_frozen_uv"),
        row(f"the same above {SLOW / 1e3:g} kHz (uV rms)", "pair_fast_uv"),
        value_row("sink gate, null closed (uV rms)", "sink_gate_noise_uv"),
        value_row("sink gate, frozen error (uV rms)", "sink_frozen_uv"),
        row(f"the same above {SLOW / 1e3:g} kHz (uV rms)", "sink_fast_uv"),
        value_row("kc of the pair gates", "kc_pair", 3),
        value_row("kc of each sink gate capacitor", "kc_sink", 3),
        value_row("gain from VIN to a pair gate at 30 kHz", "gate_gain", 3),
        value_row("gm of one pair device (uS)", "pair_gm_us", 2),
        value_row("drain current of one pair device (uA)", "pair_id_ua", 3),
        value_row("gm of the two sink devices (uS)", "sink_gm_us", 2),
        "",
        "## Referred to VOUT",
        "",
        "The follower is taken at unity gain. The step is VOUT after SIG less VOUT after REF.",
        "",
        head,
        row("Cout samples, sqrt(2) times the vint figure (uV rms)", "vint_step_uv"),
        row(f"Cout samples, difference of two samples {RELEASES_APART * 1e6:g} us apart (uV rms)", "vint_difference_uv"),
        row("pair gates, on the 150 mV step (uV rms)", "pair_step_uv"),
        row("the same with the frozen error from 1 Hz (uV rms)", "pair_step_total_uv"),
        "| sampled noise on the 150 mV step, Cout samples and pair gates together (uV rms) | "
        + " | ".join(f"{total:.1f}" for total in totals) + " |",
        row("sink gates, drift of either window (mV rms)", "sink_drift_mv", 2),
        "",
        "The two Cout samples are independent above a few kHz, so the step carries sqrt(2) times the sample. "
        "The slow part of the vcm_rst buffer's noise is nearly the same at both releases and cancels, which the "
        "second row takes into account by weighting the vint spectrum with 4 sin^2(pi f T) for the 34 us between "
        "the releases.",
        "",
        "The pair gates carry the echo, so the difference of their frozen errors (a - b) multiplies the linear term "
        "of the pair's current, 2·beta·g·vin·(a - b), where g is the gain from VIN to a gate. That term integrates "
        f"over the ten bursts of SIG (10 × {BURST_AREA:.3e} V·s per volt of amplitude) and does not arise in REF, "
        "so it stays in the step and grows with the amplitude. beta is taken from the square law, 2·beta = "
        "gm²/(2·Id) of one device, and only the part above 10 kHz is counted as frozen, because slower splitter "
        "noise is followed by the gates through the window. Their common part is removed by the null.",
        "",
        "The sink gates see the echo on both of their capacitors in antiphase, so their sample is a DC current "
        "error gm·v that drifts each window by gm·v·30 us / Cout. Both windows hold the same sample, so the "
        "subtraction removes it. What is left is what the held value loses between the windows, which for the "
        "sink gates is junction leakage alone. The transient benches are noiseless, so the drift row does not "
        f"hold this part. Three times the largest figure is {3 * worst_drift['sink_drift_mv']:.0f} mV, at "
        f"{worst_drift['corner']}, against the row's 200 mV, and it takes up the integrating node's headroom as well.",
        "",
        "The continuous noise of the splitter and of the follower at the ADC samples is not part of these figures.",
        "",
        "## Largest shares",
        "",
        "Each device's share of the integrated noise, 1 Hz to 10 GHz, as the same runs give it (uV rms):",
        "",
        "| Output | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    labels = {"vint": "vint, rst_int closed", "pair_diff": "pair gates, difference of the frozen errors",
              "sink": "sink gate, frozen error"}
    for name, label in labels.items():
        cells = ["<br>".join(f"{device} {share:.1f}" for device, share in result["largest"][name]) for result in results]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append("")
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
