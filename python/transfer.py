"""Transfer of the transistor-level channel: the chan step against the burst amplitude at tt and ff_cold."""

import concurrent.futures
import re

import convergence
import linearity

AMPLITUDES = ("0", "0.05", "0.075", "0.1", "0.125", "0.15")
PRESENT_AMPLITUDE = "0.15"
convergence.RUNS = convergence.RUNS / "transfer"


def chosen_setting():
    """The setting chosen by the last convergence sweep, from its generated note."""
    text = (convergence.ROOT / "doc" / "convergence.md").read_text()
    found = re.search(r"The chosen setting is vntol (\S+), reltol (\S+) and a maximum step of (\S+?) ?ns\.", text)
    if not found:
        raise SystemExit("doc/convergence.md names no chosen setting; run make convergence first")
    return {"vntol": found[1], "reltol": found[2], "tmax": found[3] + "n"}


def run_point(generated, corner, setting, present, amp):
    base_run = generated[corner].result()
    if amp == PRESENT_AMPLITUDE and convergence.key(setting) == convergence.key(present):
        return base_run
    return convergence.simulate(base_run, convergence.folder_name(corner, setting, present, amp), setting, amp)


def fitted(results):
    amplitudes = [float(amp) for amp in AMPLITUDES]
    steps = [results[amp]["figures"]["step_mv"] for amp in AMPLITUDES]
    return (*linearity.fit(amplitudes, steps), amplitudes, steps)


def report(results, setting, present):
    same = convergence.key(setting) == convergence.key(present)
    errors = sorted({line for corner in results for result in results[corner].values() for line in result["errors"]})
    out = ["# Transfer of the channel", "",
           "The squarer should make the held step proportional to the square of the burst amplitude. We run chan on "
           "the schematic at six amplitudes from 0 to 150 mV at tt and at ff_cold, fit step = k·A² through the "
           "origin by least squares, and take the linearity as the worst |step − k·A²| over the points, in % of the "
           "fitted full-scale step k·(150 mV)², as a magnitude (python/linearity.py).", "",
           "## Runs", "",
           f"The runs use {convergence.describe(setting)}, the setting chosen by the convergence sweep "
           "(see the note on convergence of the channel benches). "
           + ("It is the setting of benches/accuracy.inc. " if same else
              f"benches/accuracy.inc held {convergence.describe(present)} when these runs were made, so the copies "
              "change the .options line and .param tmax as well. ")
           + "`signoff sim signoff/kenit.toml chan --corner C --samples 0 -j 1` makes the run folder"
           + (", and its own run is the 150 mV point. Every other point " if same else ". Every point ")
           + "reruns a copy of that folder with `ngspice -b run.sp`, with .param amp of the channel timeline changed, "
           "because chan.sp does not name {amp} itself. The copies are named by the corner, the changed knobs and "
           "the amplitude.", "",
           "The convergence sweep was run with 150 mV bursts only. The smaller amplitudes are taken at the same "
           "setting without a sweep of their own.", ""]

    summary = ["| corner | k, mV/V² | fitted step at 150 mV, mV | worst deviation, % FS |", "|---|---|---|---|"]
    for corner, points in results.items():
        if any(not convergence.usable(result) for result in points.values()):
            out += [f"### {corner}", "", "A run of this corner gave no figures, so no fit is made.", ""]
            continue
        gain, worst, amplitudes, steps = fitted(points)
        lines = ["| A, mV | step_mv | k·A², mV | deviation, mV | deviation, % FS | CPU s |", "|---|---|---|---|---|---|"]
        for amp, amplitude, step in zip(AMPLITUDES, amplitudes, steps):
            model = gain * amplitude**2
            deviation = step - model
            lines.append(f"| {amplitude * 1000:g} | {step:.6g} | {model:.6g} | {deviation:+.3f} | "
                         f"{deviation / (gain * linearity.FULL_SCALE**2) * 100:+.3f} | {points[amp]['cpu']:.3g} |")
        out += [f"### {corner}", "", "\n".join(lines), ""]
        summary.append(f"| {corner} | {gain:.6g} | {gain * linearity.FULL_SCALE**2:.6g} | {worst:.3f} |")

    out += ["## Fit", "", "\n".join(summary), "",
            "The figures come from the schematic, not from an extracted layout or the model. The specification's "
            "linearity row is a figure of the model, so these runs do not judge it.", ""]
    out += convergence.messages(errors, "transfer", "python/transfer.py")
    return "\n".join(out)


def main():
    convergence.RUNS.mkdir(parents=True, exist_ok=True)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=8)
    generated = {corner: pool.submit(convergence.generate, corner) for corner in convergence.CORNERS}
    present = convergence.present_setting((generated["tt"].result()["folder"] / "run.sp").read_text())
    setting = chosen_setting()

    futures = {(corner, amp): pool.submit(run_point, generated, corner, setting, present, amp)
               for corner in convergence.CORNERS for amp in AMPLITUDES}
    results = {corner: {amp: futures[corner, amp].result() for amp in AMPLITUDES} for corner in convergence.CORNERS}
    pool.shutdown()

    text = report(results, setting, present)
    (convergence.ROOT / "build").mkdir(exist_ok=True)
    (convergence.ROOT / "build" / "transfer.md").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
