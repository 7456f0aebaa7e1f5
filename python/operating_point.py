"""The channel benches from a Newton operating point against the transient fallback that their own settings need."""

import concurrent.futures
import os
import re
import subprocess
import sys

import convergence
from spice_run import commit

CORNERS = ("tt", "ff_cold")
BENCHES = {"chan": "step_mv", "zero": "step_mv"}
STEP_LIMIT_PCT = 0.1
RESIDUAL_LIMIT_MV = 0.04
FALLBACK = "Transient op started"
STEPPING = re.compile(r"(Dynamic gmin stepping|True gmin stepping|source stepping) completed")


def ngspice(folder, arguments):
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
    with convergence.slots:
        with (folder / "run.log").open("w") as log:
            process = subprocess.run(["ngspice", "-b", *arguments], cwd=folder, env=environment, stdout=log,
                                     stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if process.returncode or convergence.read_log(text)["errors"]:
        raise RuntimeError(f"ngspice failed in {folder}")
    return text


def node_voltages(raw):
    """Every node voltage of an ascii rawfile of one operating point."""
    header, _, data = raw.partition("Values:\n")
    names = re.findall(r"(?m)^\s*\d+\s+(\S+)\s+(\S+)", header.split("Variables:\n")[1])
    values = data.split()[1:]
    if len(values) != len(names):
        raise RuntimeError(f"the operating point holds {len(values)} values for {len(names)} variables")
    return {name[2:-1] if name.startswith("v(") else name: float(value)
            for (name, kind), value in zip(names, values) if kind == "voltage"}


def direct(reference, name):
    """The bench started from an operating point that Newton reached at ngspice's default tolerances.

    The transient then runs at the bench's own tolerances from that point (uic with every node set), so only the
    start differs from the reference run."""
    deck = (reference["folder"] / "run.sp").read_text()
    options = convergence.OPTIONS_LINE.findall(deck)
    tran = re.findall(r"(?m)^\.tran .*$", deck)
    if len(options) != 1 or len(tran) != 1:
        raise RuntimeError(f"{reference['folder']} has no single .options line and .tran line")

    folder = convergence.RUNS / f"{name}-op"
    convergence.copy_run(reference, folder)
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("set filetype=ascii\n")
    point = convergence.OPTIONS_LINE.sub(".options method=gear gmin=1e-15", deck)
    point = re.sub(r"(?m)^\.(tran|meas|save) .*$", "", point).replace("\n.end\n", "\n.op\n.end\n")
    (folder / "run.sp").write_text(point)
    log = ngspice(folder, ["-r", "op.raw", "run.sp"])
    if FALLBACK in log:
        raise RuntimeError(f"the operating point in {folder} needed the transient fallback too")
    stepping = STEPPING.search(log)

    folder_ic = convergence.RUNS / f"{name}-uic"
    convergence.copy_run(reference, folder_ic)
    start = "\n".join(f".ic v({node})={value:.12g}" for node, value in node_voltages((folder / "op.raw").read_text()).items())
    (folder_ic / "run.sp").write_text(deck.replace(tran[0], f"{start}\n{tran[0]} uic"))
    result = convergence.read_log(ngspice(folder_ic, ["run.sp"]))
    result["route"] = stepping[1].lower() if stepping else "Newton alone"
    return result


def main():
    convergence.RUNS = convergence.RUNS / "operating_point"
    convergence.RUNS.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=8) as pool:
        references = {(bench, corner): pool.submit(convergence.generate, corner, bench) for bench in BENCHES for corner in CORNERS}
        starts = {entry: pool.submit(lambda entry: direct(references[entry].result(), "-".join(entry)), entry)
                  for entry in references}
        runs = {entry: (references[entry].result(), starts[entry].result()) for entry in references}

    lines = ["# Operating point of the channel benches", "",
             "At their own tolerances (benches/accuracy.inc and benches/accuracy_zero.inc) chan and zero reach their "
             "operating point only by ngspice's transient fallback, after gmin and source stepping fail. We rerun "
             "each from an operating point that ngspice reaches without the fallback at its default tolerances "
             "(gmin stays 1e-15), with every node voltage given by .ic and uic on the .tran line, so the transient "
             "itself is the same. If the fallback left a node unsettled that IDLE does not set again before START, "
             "the two runs part. A start holds when the step of chan moves by less than "
             f"{STEP_LIMIT_PCT}% and the residual of zero by less than {RESIDUAL_LIMIT_MV} mV, the limit of the "
             "zero-input benches' convergence sweep.", "",
             "| bench | corner | fallback in the bench's run | route of the direct point | step, fallback, mV | step, direct, mV "
             "| change | drift, fallback, mV | drift, direct, mV | holds |", "|---|---|---|---|---|---|---|---|---|---|"]
    verdicts = []
    for (bench, corner), (reference, started) in runs.items():
        before, after = reference["figures"][BENCHES[bench]], started["figures"][BENCHES[bench]]
        if bench == "chan":
            change = (after - before) / before * 100
            holds, text = abs(change) < STEP_LIMIT_PCT, f"{change:+.4f}%"
        else:
            change = after - before
            holds, text = abs(change) < RESIDUAL_LIMIT_MV, f"{change * 1000:+.2f} uV"
        verdicts.append(holds)
        fallback = FALLBACK in (reference["folder"] / "run.log").read_text()
        lines.append(f"| {bench} | {corner} | {'yes' if fallback else 'no'} | {started['route']} | "
                     f"{before:.6g} | {after:.6g} | {text} | {reference['figures']['drift_mv']:.5g} | "
                     f"{started['figures']['drift_mv']:.5g} | {'yes' if holds else 'no'} |")
    lines += ["", ("Every start holds, so IDLE sets every node that the fallback leaves before START, and the benches "
                   "keep the fallback." if all(verdicts) else
                   "A start does not hold, so the fallback leaves a node that IDLE does not set before START."), "",
              f"The runs were made by `make operating_point` at commit {commit()}, with `signoff sim signoff/kenit.toml "
              "BENCH --corner C --samples 0 -j 1` for the fallback and copies of its run folder for the direct start.", "",
              "This note is generated by `make operating_point` (python/operating_point.py).", ""]
    text = "\n".join(lines)
    (convergence.ROOT / "build").mkdir(exist_ok=True)
    (convergence.ROOT / "build" / "operating_point.md").write_text(text)
    print(text)
    return 0 if all(verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
