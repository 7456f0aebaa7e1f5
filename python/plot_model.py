"""Plot the model's transfer and linearity from model and agree bench runs at tt and model record runs into doc/plots/."""

import argparse
import json
import re
import sys
from pathlib import Path

import linearity
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"
COLOURS = ["tab:green", "tab:blue", "tab:red"]


def figures(folder):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", (folder / "command.log").read_text()))


def points(folder, agree=None):
    """Corner, model points and transistor points of a run folder, amplitudes in V and steps in mV. A model bench
    folder takes its transistor point from the agree bench folder agree."""
    record = folder / "model_points.json"
    if record.exists():
        run = json.loads(record.read_text())
        return (run["corner"], run["amplitudes"], [step * 1000 for step in run["model_steps"]],
                run["transistor_amplitudes"], [step * 1000 for step in run["transistor_steps"]])

    # the model bench prints its sweep, and the agree bench its one channel run at 150 mV
    if agree is None:
        raise RuntimeError(f"{folder} is a model bench run, and no agree bench run is given for its transistor point")
    model, transistor = figures(folder), figures(agree)
    sweep = sorted((int(millivolts), float(step)) for millivolts, step in
                   ((name[11:14], value) for name, value in model.items() if re.fullmatch(r"model_step_\d{3}mv", name)))
    if len(sweep) != 16 or "transistor_step_mv" not in transistor:
        raise RuntimeError(f"{folder / 'command.log'} holds {len(sweep)} model steps of 16, or "
                           f"{agree / 'command.log'} no transistor step")
    return (folder.name, [millivolts / 1000 for millivolts, _ in sweep], [step for _, step in sweep],
            [linearity.FULL_SCALE], [float(transistor["transistor_step_mv"])])


def main(folders, agree=None):
    runs = [points(Path(folder), agree and Path(agree)) for folder in folders]
    transfer, transfer_axes = plt.subplots(figsize=(6, 3.8))
    deviation, deviation_axes = plt.subplots(figsize=(6, 3.2))
    fine = [index * linearity.FULL_SCALE / 100 for index in range(101)]

    for colour, (corner, amplitudes, steps, transistor_amplitudes, transistor_steps) in zip(COLOURS, runs):
        gain, worst = linearity.fit(amplitudes, steps)
        full_step = gain * linearity.FULL_SCALE ** 2
        millivolts = [amplitude * 1000 for amplitude in amplitudes]

        transfer_axes.plot([amplitude * 1000 for amplitude in fine], [gain * amplitude ** 2 for amplitude in fine],
                           color=colour, linewidth=0.8, label=f"{corner} fit")
        transfer_axes.plot(millivolts, steps, "o", color=colour, markersize=3.5, label=f"{corner} model")
        transfer_axes.plot([amplitude * 1000 for amplitude in transistor_amplitudes], transistor_steps, "s", markersize=8,
                           markerfacecolor="none", markeredgecolor=colour, label=f"{corner} transistors")

        deviation_axes.plot(millivolts, [(step - gain * amplitude ** 2) / full_step * 100 for amplitude, step in
                                         zip(amplitudes, steps)], "o-", color=colour, markersize=3, linewidth=0.8,
                            label=f"{corner}, worst {worst:.3f}%")

    transfer_axes.set_xlabel("burst amplitude, mV")
    transfer_axes.set_ylabel("step, mV")
    transfer_axes.set_xlim(0, 160)
    transfer_axes.set_ylim(0, None)
    transfer_axes.grid(alpha=0.3)
    transfer_axes.legend(fontsize=7, ncol=len(runs))
    transfer_axes.set_title("Model step, fit k·A² through the origin, and transistor steps (extracted core)", fontsize=8)

    deviation_axes.axhline(0, color="grey", linewidth=0.6)
    deviation_axes.set_xlabel("burst amplitude, mV")
    deviation_axes.set_ylabel("deviation, % of fitted 150 mV step")
    deviation_axes.set_xlim(0, 160)
    deviation_axes.grid(alpha=0.3)
    deviation_axes.legend(fontsize=7)
    deviation_axes.set_title("Model step minus its fit through the origin against A²", fontsize=8)

    PLOTS.mkdir(exist_ok=True)
    for figure, name in ((transfer, "model_transfer.png"), (deviation, "model_linearity.png")):
        figure.tight_layout()
        figure.savefig(PLOTS / name, dpi=100)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="a model bench run folder at tt, then model record run folders")
    parser.add_argument("--agree", help="agree bench run folder at tt, for the transistor point of the model bench run")
    arguments = parser.parse_args()
    sys.exit(main(arguments.folders, arguments.agree))
