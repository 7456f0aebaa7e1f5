"""Error budget of the 150 mV step, the linearity and the zero-input residual (doc/error_budget.md)."""

import argparse
import concurrent.futures
import csv
import math
import re
import statistics
import sys
from pathlib import Path

import linearity
from model_bench import AMPLITUDES, model_steps
from spice_run import commit

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "ff_cold", "ss_hot"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"

# BURST of benches/channel.inc
AMPLITUDE = 0.15
ALPHA = 1e6
FREQUENCY = 4e6
BURST = 3e-6
BURSTS = 10

SCALARS = ["gain_pos", "gain_neg", "k", "k_table", "quartic", "cout", "vcm"]
LINES = ["residual", "follower", "k_node"]


class ParameterError(Exception):
    pass


# PARAMETER FILE
def read_parameters(path):
    tokens = Path(path).read_text().split()
    position = 0

    def take(what):
        nonlocal position
        if position >= len(tokens):
            raise ParameterError(f"{path}: the file ends before {what}")
        position += 1
        return tokens[position - 1]

    def number(what):
        token = take(what)
        try:
            value = float(token)
        except ValueError:
            raise ParameterError(f"{path}: '{token}' is not a number ({what})") from None
        if not math.isfinite(value):
            raise ParameterError(f"{path}: '{token}' is not finite ({what})")
        return value

    def count(what):
        token = take(what)
        if not token.isdigit() or int(token) < 2:
            raise ParameterError(f"{path}: '{token}' is not a table size ({what})")
        return int(token)

    parameters = {}
    while position < len(tokens):
        key = take("a key")
        if key in parameters:
            raise ParameterError(f"{path}: {key} given twice")
        if key == "corner":
            parameters[key] = take("the corner name")
        elif key in SCALARS:
            parameters[key] = number(key)
        elif key == "squarer":
            vd = [number("a squarer vd point") for _ in range(count("the squarer's vd axis"))]
            vc = [number("a squarer vc point") for _ in range(count("the squarer's vc axis"))]
            table = [[number("a squarer current") for _ in vd] for _ in vc]
            parameters[key] = {"vd": vd, "vc": vc, "table": table}
        elif key in LINES:
            parameters[key] = [(number(f"a {key} point"), number(f"a {key} point")) for _ in range(count(key))]
        else:
            raise ParameterError(f"{path}: unknown key '{key}'")

    missing = [key for key in ["corner", *SCALARS, "squarer", *LINES] if key not in parameters]
    if missing:
        raise ParameterError(f"{path}: {', '.join(missing)} missing")
    if 0.0 not in parameters["squarer"]["vd"] or 0.0 not in parameters["squarer"]["vc"]:
        raise ParameterError(f"{path}: the squarer table has no origin")
    return parameters


def write_parameters(path, parameters):
    squarer = parameters["squarer"]
    lines = [f"corner {parameters['corner']}"]
    lines += [f"{key} {parameters[key]:.9e}" for key in SCALARS]
    lines.append(f"squarer {len(squarer['vd'])} " + " ".join(f"{vd:g}" for vd in squarer["vd"])
                 + f" {len(squarer['vc'])} " + " ".join(f"{vc:g}" for vc in squarer["vc"]))
    lines += [" ".join(f"{current:.9e}" for current in row) for row in squarer["table"]]
    for key in LINES:
        lines.append(f"{key} {len(parameters[key])}")
        lines += [f"{x:.9e} {y:.9e}" for x, y in parameters[key]]
    Path(path).write_text("\n".join(lines) + "\n")


# VARIANTS
def interpolate(points, x):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    (x0, y0), (x1, y1) = points[-2:]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def residual_line(parameters):
    """Ires at vcm and its slope there, from the points on either side of vcm."""
    points, vcm = parameters["residual"], parameters["vcm"]
    below = max(index for index, (voltage, _) in enumerate(points) if voltage <= vcm)
    low, high = points[max(below - 1, 0)], points[min(below + 2, len(points) - 1)]
    return interpolate(points, vcm), (high[1] - low[1]) / (high[0] - low[0])


def without_residual(parameters):
    return {**parameters, "residual": [(voltage, 0.0) for voltage, _ in parameters["residual"]]}


def linear_residual(parameters):
    current, slope = residual_line(parameters)
    vcm = parameters["vcm"]
    return {**parameters, "residual": [(voltage, current + slope * (voltage - vcm)) for voltage, _ in parameters["residual"]]}


def square_law(parameters):
    """Each row becomes its own value at vd = 0 plus k_table*vd^2, so the common-mode part is kept, and the quartic
    term is dropped."""
    squarer = parameters["squarer"]
    centre = squarer["vd"].index(0.0)
    table = [[row[centre] + parameters["k_table"] * vd * vd for vd in squarer["vd"]] for row in squarer["table"]]
    return {**parameters, "squarer": {**squarer, "table": table}, "quartic": 0.0}


def flat_k_node(parameters):
    return {**parameters, "k_node": [(voltage, 1.0) for voltage, _ in parameters["k_node"]]}


def mean_gains(parameters):
    mean = (parameters["gain_pos"] + parameters["gain_neg"]) / 2
    return {**parameters, "gain_pos": mean, "gain_neg": mean}


def unity_follower(parameters):
    return {**parameters, "follower": [(0.0, 0.0), (2.0, 2.0)]}


REMOVALS = {"residual": without_residual, "squarer": square_law, "splitter": mean_gains, "follower": unity_follower,
            "k_node": flat_k_node}


def ideal(parameters, keep=None):
    """Every effect taken out but the one named in keep."""
    for name, change in REMOVALS.items():
        if name != keep:
            parameters = change(parameters)
    return parameters


# Runs: each effect taken out of the baseline, every effect out, and each effect alone
VARIANTS = {
    "baseline": ("parameter file as written by the bench", lambda parameters: parameters),
    "no_residual": ("Ires(V) set to zero", without_residual),
    "linear_residual": ("Ires(V) replaced by its value and slope at vcm_rst", linear_residual),
    "square_law": ("squarer rows replaced by their vd = 0 values plus k_table·vd², with no quartic term", square_law),
    "mean_gains": ("both splitter gains at their mean", mean_gains),
    "unity_follower": ("follower at unity gain", unity_follower),
    "flat_k_node": ("K's ratio against the node voltage set to 1", flat_k_node),
    "ideal": ("all of the above at once", ideal),
    "only_residual_slope": ("ideal with Ires(V) as its value and slope at vcm_rst",
                            lambda parameters: linear_residual(ideal(parameters, "residual"))),
    "only_residual": ("ideal with Ires(V) as written", lambda parameters: ideal(parameters, "residual")),
    "only_squarer": ("ideal with the squarer table as written", lambda parameters: ideal(parameters, "squarer")),
    "only_splitter": ("ideal with the splitter gains as written", lambda parameters: ideal(parameters, "splitter")),
    "only_follower": ("ideal with the follower as written", lambda parameters: ideal(parameters, "follower")),
    "only_k_node": ("ideal with K's ratio against the node voltage as written",
                    lambda parameters: ideal(parameters, "k_node")),
}

# EFFECTS: the run that the baseline is compared with for the step, and the run that holds the effect alone
EFFECTS = {
    "residual_slope": ("linear_residual", "no_residual", "only_residual_slope"),
    "residual_bend": ("baseline", "linear_residual", "only_residual"),
    "squarer": ("baseline", "square_law", "only_squarer"),
    "splitter": ("baseline", "mean_gains", "only_splitter"),
    "follower": ("baseline", "unity_follower", "only_follower"),
    "k_node": ("baseline", "flat_k_node", "only_k_node"),
}


# IDEAL STEP
def burst_integral(amplitude=AMPLITUDE):
    """Integral of vin^2 over the ten bursts, in closed form."""
    omega = 2 * math.pi * FREQUENCY
    decay = 2 * ALPHA
    plain = (1 - math.exp(-decay * BURST)) / decay
    rotating = complex(-decay, 2 * omega)
    swing = ((complex(math.exp(-decay * BURST)) * complex(math.cos(2 * omega * BURST), math.sin(2 * omega * BURST)) - 1)
             / rotating).real
    return BURSTS * amplitude * amplitude * (plain - swing) / 2


def ideal_step(parameters, amplitude=AMPLITUDE):
    gain = (parameters["gain_pos"] + parameters["gain_neg"]) / 2
    return parameters["k"] * gain * gain * burst_integral(amplitude) / parameters["cout"]


def signed_linearity(steps):
    """The worst deviation from the fit through the origin in % FS, with its sign, and the amplitude where it is."""
    gain, _ = linearity.fit(AMPLITUDES, steps)
    deviations = [(step - gain * amplitude * amplitude, amplitude) for amplitude, step in zip(AMPLITUDES, steps)]
    worst, amplitude = max(deviations, key=lambda deviation: abs(deviation[0]))
    return worst / (gain * linearity.FULL_SCALE ** 2) * 100, amplitude


def budget_shares(steps, target):
    """Each effect's share of the step, the ideal run against the closed form, and what the effects add together
    beyond the sum of their shares, all in volts."""
    shares = {name: steps[run] - steps[without] for name, (run, without, _) in EFFECTS.items()}
    remainder = steps["ideal"] - target
    together = steps["baseline"] - steps["ideal"] - sum(shares.values())
    return shares, remainder, together


def run_variants(folder, parameters, jobs):
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, (_, change) in VARIANTS.items():
        (folder / name).mkdir(exist_ok=True)
        paths[name] = folder / name / "model_params.txt"
        write_parameters(paths[name], change(parameters))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(model_steps, (folder / name).resolve(), path.resolve()) for name, path in paths.items()}
        return {name: future.result() for name, future in futures.items()}


# RECORDED FIGURES
def log_figures(path):
    return {name: float(value) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", Path(path).read_text())}


def need(figures, name, where):
    if name not in figures:
        raise ParameterError(f"{where} gives no {name}")
    return figures[name]


def model_run_figures(parameter_path):
    """The agree bench's own printout beside its parameter file, if it is there."""
    log = Path(parameter_path).parent / "command.log"
    return log_figures(log) if log.exists() else {}


def ci_figures(spec):
    spec = Path(spec)
    rows = {}
    with open(spec / "values.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            rows.setdefault(row["row"], {})[row["where"]] = float(row["value"])
    for name in ("step", "residual", "residual_mc", "ripple"):
        if name not in rows:
            raise ParameterError(f"{spec}/values.csv has no {name} row")

    zero = {}
    for corner in CORNERS:
        where = spec / "zero" / corner / "run.log"
        figures = log_figures(where)
        zero[corner] = {name: need(figures, name, where) for name in
                        ("residual_mv", "vout_sig_start", "vout_ref_start", "drift_sig_mv", "drift_ref_mv", "vcm_rst_diff_uv")}

    samples = []
    for log in sorted((spec / "headroom").glob("ff_cold_sample_*/run.log")):
        samples.append(need(log_figures(log), "rise_mv", log))
    if not samples:
        raise ParameterError(f"{spec}/headroom holds no mismatch sample at ff_cold")
    return {"rows": rows, "zero": zero, "mismatch_rises": samples}


def document_row(path, label):
    """The figures of one row of a generated record, by the row's label."""
    for line in Path(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells and cells[0] == label:
            return [float(cell) for cell in cells[1:]]
    raise ParameterError(f"{path} has no row '{label}'")


def ripple_sweep_worst(path):
    found = re.search(r"The largest change is ([\d.]+)% at phase (\d+)", Path(path).read_text())
    if not found:
        raise ParameterError(f"{path} gives no largest change")
    return float(found[1]), found[2]


def record_run(path):
    """The command, commit and run folder that a generated record names in its first paragraph."""
    text = Path(path).read_text()
    command = re.search(r"`(signoff sim [^`]+)`", text)
    revision = re.search(r"at commit (\w+)(?:, in (/[^ ]+ \(\w+\)(?:, /[^ ]+ \(\w+\))*)\.)?", text)
    if not (command and revision):
        raise ParameterError(f"{path} names no signoff command and commit")
    folders = f", in {revision[2]}" if revision[2] else ""
    return f"`{command[1]}` at commit {revision[1]}{folders}"


# DOCUMENT
LABELS = {
    "residual_slope": "residual bias current Ires(V), its slope at vcm_rst",
    "residual_bend": "residual bias current Ires(V), its bend away from that slope",
    "squarer": "squarer table against a square law of the same curvature",
    "splitter": "splitter gains against their mean",
    "follower": "follower against unity gain",
    "k_node": "K against the node voltage",
}


# Linearity rows: the run that holds one effect alone
ALONE = {
    "only_residual_slope": "residual bias current Ires(V), its slope at vcm_rst alone",
    "only_residual": "residual bias current Ires(V) as written, alone",
    "only_squarer": "squarer table as written, alone",
    "only_splitter": "splitter gains as written, alone",
    "only_follower": "follower as written, alone",
    "only_k_node": "K against the node voltage as written, alone",
}


def percent(part, whole):
    return part / whole * 100


def linearity_text(sweep):
    worst, amplitude = signed_linearity(sweep)
    if abs(worst) < 5e-5:
        return "below 0.0001% FS"
    return f"{worst:+.4f}% FS at {amplitude * 1000:.0f} mV"


def residual_split(zero):
    """Reset-level difference, vcm_rst difference and drift difference of each zero run, in mV."""
    split = {}
    for corner, figures in zero.items():
        start = (figures["vout_sig_start"] - figures["vout_ref_start"]) * 1000
        split[corner] = {"residual": figures["residual_mv"], "start": start, "vcm": figures["vcm_rst_diff_uv"] / 1000,
                         "drift": figures["drift_sig_mv"] - figures["drift_ref_mv"]}
    return split


def write_document(path, context, sweeps, target, ci, records):
    steps = {name: sweep[-1] for name, sweep in sweeps.items()}
    shares, remainder, together = budget_shares(steps, target)
    baseline = steps["baseline"]
    total = baseline - target
    model = "model, model runs"
    extracted = "extracted core, CI run"
    split = residual_split(ci["zero"])
    corner_steps = ci["rows"]["step"]
    typical = corner_steps["tt"]
    low = min(CORNERS, key=corner_steps.get)
    high = max(CORNERS, key=corner_steps.get)
    ripple = ci["rows"]["ripple"]
    ripple_worst, ripple_phase = records["ripple_sweep"]
    sampled_tt, sampled_ff_cold = records["sampled"]
    residual_mc = ci["rows"]["residual_mc"]
    current, slope = context["residual_line"]

    lines = [
        "# Error budget",
        "",
        f"This record is generated by python/error_budget.py, run as `{context['command']}` at commit "
        f"{context['commit']}.",
        "",
        "The channel's ideal step is K·g²·∫vin² dt / Cout, where g is the mean of the two splitter gains and "
        f"∫vin² dt is {burst_integral() * 1e9:.3f}e-9 V²s for the ten 150 mV bursts of the channel benches. K, g, Cout "
        f"and the model's tables come from the block runs of one agree bench at {context['corner']}, which simulates "
        f"the extracted core and the other blocks as schematics. With them the ideal step is {target * 1000:.2f} mV. The "
        f"model gives {baseline * 1000:.2f} mV and a linearity of {signed_linearity(sweeps['baseline'])[0]:+.4f}% of "
        f"full scale, and the transistor channel run of the same bench gives {context['transistor_step']}.",
        "",
        "## Runs",
        "",
        "| Run | Command and run folder |",
        "|---|---|",
        f"| agree bench | {context['model_source']} |",
        f"| model runs | `{context['command']}` on a copy of that bench's parameter file, in {context['out']} |",
        f"| CI run | {context['ci_source']} |",
        f"| sampled-noise record | {context['sampled_source']} |",
        f"| ripple phase sweep record | {context['ripple_source']} |",
        "",
        "## Model runs",
        "",
        "We run the model again over its 16 amplitudes in Icarus (tb/model_sweep_tb.sv) with its parameter file "
        "changed, either with one effect taken out of the baseline or with every effect out but one. An effect's share "
        "of the step is the baseline less the run without it. Linearity is a worst deviation, so its shares do not add, "
        "and each effect's linearity is given alone, from the run that holds only that effect.",
        "",
        "The square law keeps each row of the squarer table at its vd = 0 value, because the common-mode part of the "
        "table belongs to the splitter's gain difference. The ideal run takes every effect out and must give the closed "
        "form, so whatever it leaves is the model's own integration (forward Euler on a 0.5 ns step).",
        "",
        "| Run | Parameter file | Step at 150 mV (mV) | Linearity, worst deviation |",
        "|---|---|---|---|",
    ]
    for name, (description, _) in VARIANTS.items():
        lines.append(f"| {name} | {description} | {steps[name] * 1000:.3f} | {linearity_text(sweeps[name])} |")

    lines += [
        "",
        f"Ires is {current * 1e9:.2f} nA at vcm_rst, with a slope of {slope * 1e9:.2f} nA/V. Its value there is the same "
        "in both windows and cancels in the step. The slope drains a part of the integrated charge that grows with the "
        "node voltage, so it scales the step by the same factor at every amplitude and leaves the linearity alone.",
        "",
        "## Residual",
        "",
        "The model resets Cout to one vcm_rst and holds one Ires(V) for both windows, so its residual is exactly zero. "
        "The zero runs of the channel measure VOUT 50 ns before each window and the drift through each window, and "
        "the residual is the difference of the two reset levels plus the difference of the two drifts. vcm_rst at the "
        "two releases is part of the reset-level difference.",
        "",
        "| Corner | Residual (mV) | Reset levels, SIG less REF (mV) | vcm_rst at the releases, first less second (mV) | Drift, SIG less REF (mV) |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        figures = split[corner]
        lines.append(f"| {corner} | {figures['residual']:.3f} | {figures['start']:+.3f} | {figures['vcm']:+.3f} | "
                     f"{figures['drift']:+.3f} |")
    lines += [
        "",
        "These figures come from the zero runs of the CI run on the extracted core. The residual is a magnitude, and "
        "the two parts have their signs.",
        "",
        "## Budget",
        "",
        f"Model figures are at {context['corner']} and come from the runs above. Extracted figures simulate the drawn "
        "core from its extraction and the other blocks from their schematics.",
        "",
        *BUDGET_HEAD,
        f"| step at 150 mV, against the ideal {target * 1000:.2f} mV | all sources in the model | {total * 1000:+.2f} mV "
        f"({percent(total, target):+.2f}%) | {model} |",
    ]
    for name in EFFECTS:
        lines.append(f"| | {LABELS[name]} | {shares[name] * 1000:+.3f} mV ({percent(shares[name], target):+.3f}%) | {model} |")
    lines += [
        f"| | the effects together, beyond the sum of their shares | {together * 1000:+.3f} mV | {model} |",
        f"| | integration of the model | {remainder * 1000:+.1e} mV | {model} |",
        f"| | model against the transistor channel | {context['agreement']} | model and extracted core, agree bench |",
        f"| linearity, 0 to 150 mV | all sources in the model | {linearity_text(sweeps['baseline'])} | {model} |",
    ]
    for name, label in ALONE.items():
        lines.append(f"| | {label} | {linearity_text(sweeps[name])} | {model} |")
    tt = split["tt"]
    worst_start = max(CORNERS, key=lambda corner: abs(split[corner]["start"]))
    worst_drift = max(CORNERS, key=lambda corner: abs(split[corner]["drift"]))
    worst_residual = max(CORNERS, key=lambda corner: split[corner]["residual"])
    lines += [
        f"| zero-input residual | all sources | {tt['residual']:.3f} mV at tt, at most {split[worst_residual]['residual']:.3f} "
        f"mV ({worst_residual}), at most {max(residual_mc.values()):.3f} mV in {len(residual_mc)} mismatch samples at tt "
        f"and ff_cold | {extracted}, zero |",
        f"| | reset levels, signal window less reference window | {tt['start']:+.3f} mV at tt, {split[worst_start]['start']:+.3f} mV at "
        f"{worst_start} | {extracted}, zero |",
        f"| | of which vcm_rst at the two releases | {tt['vcm']:+.3f} mV at tt, {split[worst_start]['vcm']:+.3f} mV at "
        f"{worst_start} | {extracted}, zero |",
        f"| | drift, signal window less reference window | {tt['drift']:+.3f} mV at tt, {split[worst_drift]['drift']:+.3f} mV at "
        f"{worst_drift} | {extracted}, zero |",
        f"| sampled noise on the 150 mV step | reset samples alone (Cout and the pair gates' frozen difference), "
        f"the current noise integrated in the windows is not estimated | {sampled_tt:.1f} uV rms "
        f"({percent(sampled_tt * 1e-3, typical):.3f}%) at tt, {sampled_ff_cold:.1f} uV rms at ff_cold | schematic, .noise "
        "estimate, sampled-noise record |",
        f"| VDD ripple, 30 mV pp at 3.3 MHz | edges 10 ns before each release and sample | {ripple['tt']:.2f}% at tt, at "
        f"most {max(ripple.values()):.2f}% ({max(ripple, key=ripple.get)}) | {extracted}, ripple |",
        f"| | twelve phases over one period at ff_cold | at most {ripple_worst:.3f}% (phase {ripple_phase}) | extracted "
        "core, ripple phase sweep record |",
        f"| step over the corners | process, supply, temperature and passives | {corner_steps[low]:.1f} mV ({low}) to "
        f"{corner_steps[high]:.1f} mV ({high}), {percent(corner_steps[low] - typical, typical):+.1f}% to "
        f"{percent(corner_steps[high] - typical, typical):+.1f}% of tt | {extracted}, chan |",
    ]
    mismatch = ci["mismatch_rises"]
    mean = statistics.mean(mismatch)
    sigma = statistics.stdev(mismatch) if len(mismatch) > 1 else 0.0
    lines.append(f"| signal-window rise under mismatch (the step less the idle reference window's result) | "
                 f"{len(mismatch)} fixed-seed samples at ff_cold | {min(mismatch):.1f} to {max(mismatch):.1f} mV, sigma "
                 f"{sigma:.2f} mV ({percent(sigma, mean):.2f}% of the mean {mean:.1f} mV) | {extracted}, headroom samples of "
                 "headroom_mc |")
    table = lines[lines.index(BUDGET_HEAD[0]):]
    largest = max(EFFECTS, key=lambda name: abs(shares[name]))
    bends = sorted(ALONE, key=lambda name: -abs(signed_linearity(sweeps[name])[0]))[:2]
    first, second = (signed_linearity(sweeps[name])[0] for name in bends)
    lines += [
        "",
        f"The largest share of the step error is the {LABELS[largest]}, {shares[largest] * 1000:+.2f} mV of "
        f"{total * 1000:+.2f} mV."
        + (" It scales the step and does not bend the transfer." if largest == "residual_slope" else "")
        + " The largest linearity figures alone "
        f"are those of the {ALONE[bends[0]].replace(', alone', '').replace(' alone', '')} ({first:+.4f}% FS) and the "
        f"{ALONE[bends[1]].replace(', alone', '').replace(' alone', '')} ({second:+.4f}% FS)"
        + (", which bend the transfer in opposite directions and partly cancel in the baseline." if first * second < 0 else "."),
    ]
    lines += [
        "",
        "## Not split",
        "",
        "- The reset-level difference beyond vcm_rst and the drift difference are not split further. Only SIG follows "
        "the null and its break-before-make gaps (design review, A1), but the zero runs measure only the sum of what "
        "differs between the windows, and the model holds none of it.",
        "- The noise that the null samples on the sink gates drifts both windows alike and is held for both, so it "
        "reaches the step only through the leakage of the held value, which no run gives.",
        "- The continuous noise of the splitter and of the follower at the ADC samples is in no record.",
        "- The model has no supply, so the ripple comes from the channel runs alone.",
        "- The spread over the corners and under mismatch moves K, Cout and the gains together. The model's split holds "
        f"at {context['corner']} only, because the agree bench has been run here at no other corner.",
        "",
    ]
    Path(path).write_text("\n".join(lines))
    return table


BUDGET_HEAD = ["| Error | Source | Figure | Comes from |", "|---|---|---|---|"]
BEGIN = "<!-- generated by python/error_budget.py begin -->"
END = "<!-- generated by python/error_budget.py end -->"


def write_datasheet(path, table, context):
    """The budget table into the datasheet, between its markers."""
    text = Path(path).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(END) < text.index(BEGIN):
        raise RuntimeError(f"{path}: expected one pair of error-budget markers")
    block = [BEGIN, "", *table, "", f"Generated by python/error_budget.py (`{context['command']}`, commit {context['commit']}); "
             "the runs behind each figure are named in doc/error_budget.md.", ""]
    Path(path).write_text(text[:text.index(BEGIN)] + "\n".join(block) + text[text.index(END):])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="model_params.txt of an agree bench run")
    parser.add_argument("--model-run", required=True, help="the command, commit and run folder that wrote the file")
    parser.add_argument("--ci", required=True, help="spec folder of a whole signoff run of signoff/kenit.toml")
    parser.add_argument("--ci-run", required=True, help="the run that made that folder")
    parser.add_argument("--out", default="build/error_budget", help="run folder of the model runs")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--document", default="doc/error_budget.md")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--command", default="make error_budget")
    arguments = parser.parse_args()

    parameters = read_parameters(arguments.parameters)
    printed = model_run_figures(arguments.parameters)
    ci = ci_figures(arguments.ci)
    records = {
        "sampled": document_row(ROOT / "doc/sampled_noise.md",
                                "sampled noise on the 150 mV step, Cout samples and pair gates together (uV rms)"),
        "ripple_sweep": ripple_sweep_worst(ROOT / "doc/ripple_sweep.md"),
    }

    out = Path(arguments.out)
    sweeps = run_variants(out, parameters, arguments.jobs)
    target = ideal_step(parameters)
    steps = {name: sweep[-1] for name, sweep in sweeps.items()}
    shares, remainder, together = budget_shares(steps, target)

    print(f"ideal_step_mv = {target * 1000:.6g}")
    for name, sweep in sweeps.items():
        worst, amplitude = signed_linearity(sweep)
        print(f"{name}: step_mv = {sweep[-1] * 1000:.6g}, linearity_pct = {worst:+.6g} at {amplitude * 1000:.0f} mV")
    for name, share in shares.items():
        print(f"{name}_share_mv = {share * 1000:+.6g}")
    print(f"together_mv = {together * 1000:+.6g}")
    print(f"integration_mv = {remainder * 1000:+.6g}")

    transistor = printed.get("transistor_step_mv")
    context = {
        "command": arguments.command,
        "commit": commit(),
        "out": out,
        "corner": parameters["corner"],
        "model_source": arguments.model_run,
        "ci_source": arguments.ci_run,
        "residual_line": residual_line(parameters),
        "transistor_step": f"{transistor:.2f} mV" if transistor is not None else "no figure beside the parameter file",
        "agreement": (f"{percent(steps['baseline'] * 1000 - transistor, transistor):+.3f}%" if transistor is not None
                      else "not given"),
        "sampled_source": record_run(ROOT / "doc/sampled_noise.md"),
        "ripple_source": record_run(ROOT / "doc/ripple_sweep.md"),
    }
    table = write_document(arguments.document, context, sweeps, target, ci, records)
    write_datasheet(arguments.datasheet, table, context)


if __name__ == "__main__":
    sys.exit(main())
