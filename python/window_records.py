"""Window length record from the runs of make window_records (doc/window_records.md)."""

import re
import sys
from pathlib import Path

import sampled_noise
from spice_run import commit

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_cold", "ss_hot")
NOISE_CORNERS = ("ff_cold", "ff_hot")
LONG_WINDOW = 60e-6
DRIFT_LIMIT = 200   # mV, the specification's drift row
MARGIN_LIMIT = 50   # mV, saturation margin on the integrating node
RESIDUAL_LIMIT = 4  # mV
RIPPLE_LIMIT = 3    # %
WAKE_LIMIT = 0.5    # %
AGREE_LIMIT = 3     # %
MISSING = "failed"


def figures(out, run, bench, corner):
    """What one run printed, and the kind of each netlist that it simulated; empty when the run left no log."""
    folder = out / run / "spec" / bench / corner
    # a deck's ngspice output is run.log, a command's output command.log
    logs = [log for log in (folder / "run.log", folder / "command.log") if log.is_file()]
    if not logs:
        return {}, {}
    values = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", logs[0].read_text()):
        try:
            values[name] = float(value)
        except ValueError:
            pass
    kinds = {}
    for path in (out / run / "netlists").glob("*.spice"):
        first = path.read_text().split("\n", 1)[0]
        kinds[path.name.split(".")[0]] = "extracted" if "extracted" in first else "schematic"
    return values, kinds


def cell(values, name, digits=2):
    return f"{values[name]:.{digits}f}" if name in values else MISSING


def verdict(passed):
    return "pass" if passed else "FAIL"


def weak_bias_note(noise):
    """A warning for a corner where the deck's sink carries far less than at the other."""
    if len(noise) < 2:
        return []
    strong = max(noise, key=lambda corner: noise[corner]["sink_gm_us"])
    weak = [corner for corner in noise if noise[corner]["sink_gm_us"] < noise[strong]["sink_gm_us"] / 10]
    return [f"At {corner} the reset_noise deck holds the sink gates at {noise[corner]['sink_gate_op']:.3f} V, where the "
            f"sink's gm is under a tenth of its figure at {strong}. The channel's null sets the sink to carry the "
            f"mirror's current, so the deck's DC state of the sink gates at {corner} must be checked before its "
            "sampled drift, and the sums that use it, are trusted." for corner in weak] + ([""] if weak else [])


def main(out):
    out = Path(out)
    misses, core_kinds = [], set()

    def read(run, bench, corner, names):
        values, kinds = figures(out, run, bench, corner)
        if "core" in kinds:
            core_kinds.add(kinds["core"])
        lost = [name for name in names if name not in values]
        if lost:
            misses.append(f"{run} ({bench} at {corner}) gave no {', '.join(lost)}; its log is {run}.log")
        return values

    # LONG WINDOW
    zero = {corner: read(f"window_zero_{corner}", "window_zero", corner, ("residual_mv", "drift_mv")) for corner in CORNERS}
    headroom = {corner: read(f"window_headroom_{corner}", "window_headroom", corner, ("vint_margin_mv", "rise_mv"))
                for corner in CORNERS}
    noise = {}
    for corner in NOISE_CORNERS:
        try:
            estimate = sampled_noise.estimate(out / f"window_noise_{corner}")
        except (OSError, ValueError, KeyError, IndexError):
            misses.append(f"window_noise_{corner} (reset_noise at {corner}) could not be read; its log is window_noise_{corner}.log")
            continue
        scale = LONG_WINDOW / sampled_noise.WINDOW
        noise[corner] = {"sigma_mv": estimate["sink_drift_mv"] * scale, "sink_gm_us": estimate["values"]["sink_gm_us"],
                         "sink_gate_op": estimate["values"].get("sink_gate_op", float("nan"))}

    drifts = [values["drift_mv"] for values in zero.values() if "drift_mv" in values]
    worst_drift = max(drifts) if len(drifts) == len(CORNERS) else None
    rows, judged = [], []
    for corner in CORNERS:
        margin = headroom[corner].get("vint_margin_mv")
        sampled = noise.get(corner)
        three_sigma = 3 * sampled["sigma_mv"] if sampled else None
        total = three_sigma + worst_drift if sampled and worst_drift is not None else None
        left = margin - three_sigma if sampled and margin is not None else None
        if total is not None:
            judged.append((corner, total, total <= DRIFT_LIMIT))
        if left is not None:
            judged.append((corner, left, left >= MARGIN_LIMIT))
        rows.append(f"| {corner} | {cell(zero[corner], 'residual_mv', 3)} | {cell(zero[corner], 'drift_mv', 1)} "
                    f"| {cell(headroom[corner], 'rise_mv', 1)} | {cell(headroom[corner], 'vint_margin_mv', 1)} "
                    f"| {f'{three_sigma:.1f}' if sampled else 'not run'} "
                    f"| {f'{total:.1f} ({verdict(total <= DRIFT_LIMIT)})' if total is not None else ''} "
                    f"| {f'{left:.1f} ({verdict(left >= MARGIN_LIMIT)})' if left is not None else ''} |")
    residuals = [values["residual_mv"] for values in zero.values() if "residual_mv" in values]
    margins = {corner: values["vint_margin_mv"] for corner, values in headroom.items() if "vint_margin_mv" in values}

    # SHORT WINDOWS AND THE CORNERS THAT CI LEAVES OUT
    ripple = {label: read(f"window_ripple_{name}", f"window_ripple_{name}", "tt", ("ripple_pct", "step_clean_mv"))
              for label, name in (("15", "15"), ("7.5", "7p5"))}
    wake = {corner: read(f"window_wake_{corner}", "wake", corner, ("wake_step_pct", "wake_us"))
            for corner in ("ff_cold", "ss_hot")}
    agree = {corner: read(f"window_agree_{corner}", "agree_short", corner, ("agree_short_pct",))
             for corner in ("ss_cold", "ff_hot")}

    core = " and ".join(sorted(core_kinds)) or "unknown"
    lines = [
        "# Window length records",
        "",
        "This record is generated by python/window_records.py and copied here by `make window_records`. Its figures "
        "come from `signoff sim records/kenit_records.toml BENCH --corner CORNER --samples 0` at commit "
        f"{commit()}, one run folder a run under the make's RECORDS_OUT, named as in the tables below. The transient "
        f"runs simulate the core as its {core} netlist and the other blocks as schematics. The reset_noise runs are "
        ".noise estimates on the schematic, as in the sampled noise record.",
        "",
        "WIN[1:0] sets both windows to 30 us (00), 15 us (01), 7.5 us (10) or 60 us (11). The benches' timeline is "
        "drawn for 30 us, so every run here moves the RST2 release and the HOLD1 sample by the change of one window, "
        "and the HOLD2 sample and the end of the run by twice that.",
        "",
        "## The 60 us window",
        "",
        "The zero-input runs (window_zero) are the zero bench with WIN 11. The node margin (window_headroom) is the "
        "headroom bench with WIN 11 and twenty 106 mV bursts in SIG, which takes in the energy of ten 150 mV bursts "
        "and is the full scale of this window. Its rise is the signal window's own result at the HOLD1 sample.",
        "",
        "The transient benches are noiseless, so the sink gates' sampled noise is added from the .noise estimate of "
        "the sampled noise record. Its drift grows with the window, so its rms figure at 30 us is doubled. We judge "
        "two sums at the corners that have the estimate. The first is three sigma of the sampled drift plus the "
        f"worst simulated drift of the five corners, within the specification's {DRIFT_LIMIT} mV. The second is the "
        f"node margin less three sigma of the sampled drift, at least {MARGIN_LIMIT} mV.",
        "",
        "| Corner | Residual (mV) | Drift (mV) | Rise at 106 mV (mV) | Node margin (mV) | 3 sigma sampled drift (mV) "
        "| Sampled plus worst drift (mV) | Margin less sampled drift (mV) |",
        "|---|---|---|---|---|---|---|---|",
        *rows,
        "",
    ]
    if residuals:
        lines.append(f"The largest residual is {max(residuals):.3f} mV against the specification's {RESIDUAL_LIMIT} mV, "
                     f"and the worst simulated drift is {max(drifts):.1f} mV.")
    if margins:
        low = min(margins, key=margins.get)
        lines.append(f"The least node margin without noise is {margins[low]:.1f} mV at {low}.")
    failed = [(corner, figure) for corner, figure, passed in judged if not passed]
    if judged:
        lines += ["", "The 60 us window " + ("fails its budget with the present sink at "
                  + ", ".join(sorted({corner for corner, _ in failed})) + "." if failed
                  else "holds both sums at the corners judged.")]
    lines += [
        "",
        "The sampled drift comes from these figures of the reset_noise runs:",
        "",
        "| Corner | Sink gate in the null (V) | gm of the two sink devices (uS) | Sampled drift at 60 us (mV rms) |",
        "|---|---|---|---|",
        *(f"| {corner} | {noise[corner]['sink_gate_op']:.3f} | {noise[corner]['sink_gm_us']:.2f} "
          f"| {noise[corner]['sigma_mv']:.2f} |" for corner in NOISE_CORNERS if corner in noise),
        "",
        *weak_bias_note(noise),
        "## Ripple in the 15 and 7.5 us windows",
        "",
        "Neither short window holds a whole number of 3.3 MHz ripple periods, so the ripple row, which runs the 30 us "
        "window, does not cover them. These runs take the ripple bench's method at tt: one clean channel and four "
        "rippled ones, with a 30 mV pp edge 10 ns before the RST1 release, the RST2 release and each ADC sample, and "
        "the largest change of the 150 mV step as a magnitude. The 15 us window takes five whole bursts and the "
        "7.5 us window two, as the agree bench runs it.",
        "",
        "| Window (us) | Clean step (mV) | RST1 (%) | RST2 (%) | Sample 1 (%) | Sample 2 (%) | Ripple (%) |",
        "|---|---|---|---|---|---|---|",
        *(f"| {label} | {cell(values, 'step_clean_mv')} | {cell(values, 'ripple_rst1_pct', 3)} "
          f"| {cell(values, 'ripple_rst2_pct', 3)} | {cell(values, 'ripple_sample1_pct', 3)} "
          f"| {cell(values, 'ripple_sample2_pct', 3)} | {cell(values, 'ripple_pct', 3)} |" for label, values in ripple.items()),
        "",
        f"The specification holds the ripple error to {RIPPLE_LIMIT}% and aims at 1%.",
        "",
        "## Wake and the short-window agreement at the other corners",
        "",
        "CI runs the wake row at tt, ss_cold and ff_hot, and the short-window agreement at tt, ff_cold and ss_hot. "
        "The wake bench runs here unchanged. The agreement runs only the short half of the agree bench: the block "
        "runs, the model, and the transistor channel with two 150 mV bursts in the 7.5 us window.",
        "",
        "| Corner | First step (mV) | Second step (mV) | First against second (%) | Wake (us) | Result |",
        "|---|---|---|---|---|---|",
        *(f"| {corner} | {cell(values, 'step1_mv')} | {cell(values, 'step2_mv')} | {cell(values, 'wake_step_pct', 3)} "
          f"| {cell(values, 'wake_us')} | {verdict(values['wake_step_pct'] <= WAKE_LIMIT) if 'wake_step_pct' in values else MISSING} |"
          for corner, values in wake.items()),
        "",
        f"The wake row's limit is {WAKE_LIMIT}%.",
        "",
        "| Corner | Model (mV) | Transistors (mV) | Agreement (%) | Result |",
        "|---|---|---|---|---|",
        *(f"| {corner} | {cell(values, 'model_short_mv')} | {cell(values, 'transistor_short_mv')} "
          f"| {cell(values, 'agree_short_pct', 3)} "
          f"| {verdict(values['agree_short_pct'] <= AGREE_LIMIT) if 'agree_short_pct' in values else MISSING} |"
          for corner, values in agree.items()),
        "",
        f"The agreement row's limit is {AGREE_LIMIT}%. The model's figure comes from the SystemVerilog model with "
        "parameters from block runs at the same corner.",
        "",
        "## Runs that failed",
        "",
    ]
    lines += [f"- {miss}" for miss in misses] if misses else ["None."]
    lines.append("")
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
