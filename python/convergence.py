"""Convergence sweep of a bench over vntol, reltol and the maximum step: chan, or zero for the zero-input benches, at
tt and ff_cold, or pd for the power-down bench, at tt and ff_hot."""

import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

from spice_run import commit

ROOT = Path(__file__).resolve().parent.parent
RUNS = Path(os.environ.get("KENIT_RUNS", ROOT / "build" / "runs"))
CORNERS = ("tt", "ff_cold")
PROCESSES = 3
SEARCH_LIMIT = 8  # combinations that may be tried after the one-knob sweep

# each knob from loosest to tightest
LADDERS = {
    "vntol": ("1e-8", "1e-9", "1e-10", "1e-11", "1e-12", "1e-13", "1e-14"),
    "reltol": ("1e-4", "1e-5", "1e-6", "1e-7", "1e-8"),
    "tmax": ("20n", "10n", "5n", "2n", "1n", "0.5n", "0.25n", "0.125n"),
}
# values looser and tighter than the present one in the one-knob sweep
SPAN = {"vntol": (1, 2), "reltol": (1, 1), "tmax": (1, 2)}

# BENCHES
# What a setting must hold against the next tighter value of each knob: a change of the step in percent for
# chan, and changes in mV of the residual (the signed step) and the drift for the zero-input benches.
BENCHES = {
    "chan": {"include": "benches/accuracy.inc", "figures": ("step_mv", "drift_mv", "vint_margin_mv"),
             "limits": {"step_mv": ("%", 0.1)}, "burst": "150 mV bursts", "record": "convergence"},
    "zero": {"include": "benches/accuracy_zero.inc", "figures": ("step_mv", "drift_mv"),
             "limits": {"step_mv": ("mV", 0.04), "drift_mv": ("mV", 2.0)}, "burst": "no echo",
             "record": "convergence_zero"},
    # The power-down bench runs 20 us with nothing switching, at a maximum step of its own. ff_hot sets its
    # every-corner row, and reltol stops at 1e-8 because the operating point fails at 1e-9.
    "pd": {"include": "benches/accuracy_pd.inc", "figures": ("pd_current_ua", "pd_drift_pct"),
           "limits": {"pd_current_ua": ("%", 0.1)}, "burst": "PD held high", "record": "convergence_pd",
           "corners": ("tt", "ff_hot"), "tmax": ("400n", "200n", "100n", "50n", "25n", "12.5n")},
}
TITLES = {"chan": "channel benches", "zero": "zero-input benches", "pd": "power-down bench"}
DRIFT_NOTE = {"chan": "The drift is the larger of the two windows' (here the signal window, which holds the step itself). ",
              "zero": "The drift is the larger of the two windows'. ",
              "pd": "pd_drift_pct is the change of the current over the averaged 5 us. "}
NAMES = {"step_mv": "the step", "drift_mv": "the drift", "pd_current_ua": "the power-down current"}
BENCH = "chan"
SPEC = BENCHES[BENCH]
FIGURES = SPEC["figures"]


def select(bench):
    """The bench that the sweep runs, with run folders of its own under RUNS."""
    global BENCH, SPEC, FIGURES, RUNS, CORNERS
    if bench not in BENCHES:
        sys.exit(f"convergence: no bench {bench}; give one of {', '.join(BENCHES)}")
    BENCH, SPEC, FIGURES, RUNS = bench, BENCHES[bench], BENCHES[bench]["figures"], RUNS / bench
    CORNERS = SPEC.get("corners", CORNERS)
    LADDERS["tmax"] = SPEC.get("tmax", LADDERS["tmax"])


FAILURE = re.compile(r"(?im)^.*(\berror\b\s*:|^\s*error\b|^\s*fatal\b|simulation\(s\) aborted"
                     r"|timestep too small|time reversal).*$")
OPTIONS_LINE = re.compile(r"(?m)^\.options method=gear .*$")

slots = threading.Semaphore(PROCESSES)


def key(setting):
    return tuple(setting[knob] for knob in LADDERS)


def label(setting, base):
    changed = [f"{knob} {setting[knob]}" for knob in LADDERS if setting[knob] != base[knob]]
    return ", ".join(changed) or "present setting"


def folder_name(corner, setting, base, amp=None):
    changed = [f"{knob}{setting[knob]}" for knob in LADDERS if setting[knob] != base[knob]]
    if amp is not None:
        changed.append(f"amp{amp}")
    return "-".join([corner, *changed]) if changed else f"{corner}-base"


def tighter(setting, knob):
    """The setting with one knob a step tighter, or None at the end of its ladder."""
    ladder = LADDERS[knob]
    position = ladder.index(setting[knob])
    if position + 1 == len(ladder):
        return None
    return {**setting, knob: ladder[position + 1]}


# RUN FOLDERS

def ngspice_count():
    """Number of ngspice processes on the machine, this sweep's own included."""
    count = 0
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                if (entry / "comm").read_text().strip() == "ngspice":
                    count += 1
            except OSError:
                pass
    return count


def read_log(text):
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", text):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    cpu = re.search(r"Total analysis time \(seconds\) = ([0-9.]+)", text)
    return {
        "figures": figures,
        "cpu": float(cpu[1]) if cpu else None,
        "errors": sorted({match.group(0).strip() for match in FAILURE.finditer(text)}),
    }


def watch(process):
    """Wait for a process, returning the most ngspice runs seen on the machine while it ran."""
    most = ngspice_count()
    while True:
        try:
            process.wait(timeout=10)
            return most
        except subprocess.TimeoutExpired:
            most = max(most, ngspice_count())


def generate(corner, bench=None):
    """signoff's own run folder of the bench at a corner, which is also the run of the present setting."""
    bench = bench or BENCH
    out = RUNS / f"signoff-{bench}-{corner}"
    with slots:
        log = open(f"{out}.log", "w")
        process = subprocess.Popen(["signoff", "sim", "signoff/kenit.toml", bench, "--corner", corner, "--samples", "0",
                                    "-j", "1", "--out", str(out)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        shared = watch(process)
        log.close()
    folder = out / "spec" / bench / corner
    if not (folder / "run.log").exists():
        raise RuntimeError(f"signoff sim of {bench} at {corner} left no run; see {out}.log")
    result = read_log((folder / "run.log").read_text())
    result.update(folder=folder, shared=shared, init=out / "spice" / ".spiceinit")
    return result


def present_setting(deck):
    options = OPTIONS_LINE.findall(deck)
    tmax = re.findall(r"(?m)^\.param tmax=(\S+)$", deck)
    if len(options) != 1 or len(tmax) != 1:
        raise RuntimeError(f"the run deck has no single .options line and .param tmax of {SPEC['include']}")
    values = dict(re.findall(r"(\w+)=(\S+)", options[0]))
    setting = {"vntol": values["vntol"], "reltol": values["reltol"], "tmax": tmax[0]}
    for knob, value in setting.items():
        if value not in LADDERS[knob]:
            raise RuntimeError(f"{knob} {value} of {SPEC['include']} is not on the sweep's ladder")
    return setting


def edit(deck, setting, amp=None):
    """The deck with only the tolerances, the maximum step and the burst amplitude changed."""
    def options(match):
        line = match.group(0)
        for knob in ("vntol", "reltol"):
            line = re.sub(rf"\b{knob}=\S+", f"{knob}={setting[knob]}", line)
        return line

    deck, found = OPTIONS_LINE.subn(options, deck)
    deck, found_tmax = re.subn(r"(?m)^\.param tmax=\S+$", f".param tmax={setting['tmax']}", deck)
    found_amp = 1
    if amp is not None:
        deck, found_amp = re.subn(r"(?m)^\.param amp=\S+$", f".param amp={amp}", deck)
    if (found, found_tmax, found_amp) != (1, 1, 1):
        raise RuntimeError("the run deck's .options, tmax or amp line is missing or repeated")
    return deck


def copy_run(base_run, folder):
    """A copy of signoff's run folder (cells, sequencer link and ngspice's start-up file), without its deck."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for entry in base_run["folder"].iterdir():
        if entry.is_symlink():
            (folder / entry.name).symlink_to(os.readlink(entry))
        elif entry.name == "cells.spice":
            shutil.copyfile(entry, folder / entry.name)
    shutil.copyfile(base_run["init"], folder / ".spiceinit")


def simulate(base_run, name, setting, amp=None):
    """One run in a copy of signoff's run folder, with only its tolerances, maximum step or amplitude changed."""
    folder = RUNS / name
    copy_run(base_run, folder)
    (folder / "run.sp").write_text(edit((base_run["folder"] / "run.sp").read_text(), setting, amp))

    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
    with slots:
        with (folder / "run.log").open("w") as log:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log,
                                       stderr=subprocess.STDOUT)
            shared = watch(process)
    result = read_log((folder / "run.log").read_text())
    if process.returncode and not result["errors"]:
        result["errors"] = [f"ngspice exit status {process.returncode}"]
    result.update(folder=folder, shared=shared)
    return result


def usable(result):
    return result is not None and not result["errors"] and all(name in result["figures"] for name in FIGURES)


# SWEEP AND JUDGEMENT

class Sweep:
    def __init__(self):
        self.runs = {}
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=8)
        self.generated = {corner: self.pool.submit(generate, corner) for corner in CORNERS}
        self.base = None
        self.candidates = []

    def start(self):
        first = self.generated[CORNERS[0]].result()
        self.base = present_setting((first["folder"] / "run.sp").read_text())
        return self.base

    def run(self, settings):
        """Run every setting not yet run, at both corners, and wait for them."""
        futures = {}
        for setting in settings:
            for corner in CORNERS:
                if (corner, key(setting)) in self.runs or (corner, key(setting)) in futures:
                    continue
                futures[corner, key(setting)] = self.pool.submit(self.one, corner, setting)
        for entry, future in futures.items():
            self.runs[entry] = future.result()

    def one(self, corner, setting):
        base_run = self.generated[corner].result()
        if key(setting) == key(self.base):
            return base_run
        return simulate(base_run, folder_name(corner, setting, self.base), setting)

    def figure(self, corner, setting, name):
        result = self.runs.get((corner, key(setting)))
        return result["figures"][name] if usable(result) else None

    def change(self, corner, setting, knob, name):
        """Change of one figure against the next tighter value of one knob, in the unit of its limit."""
        neighbour = tighter(setting, knob)
        if neighbour is None:
            return None
        value, reference = self.figure(corner, setting, name), self.figure(corner, neighbour, name)
        if value is None or reference is None:
            return None
        unit, _ = SPEC["limits"][name]
        return (value - reference) / reference * 100 if unit == "%" else value - reference

    def worst_share(self, setting, knob):
        """Largest change over the corners and judged figures when one knob is tightened, as a share of its limit,
        or None if a run failed."""
        shares = []
        for name, (_, limit) in SPEC["limits"].items():
            for corner in CORNERS:
                change = self.change(corner, setting, knob, name)
                if change is None:
                    return None
                shares.append(abs(change) / limit)
        return max(shares)

    def holds(self, setting):
        return all(self.worst_share(setting, knob) is not None and self.worst_share(setting, knob) < 1
                   for knob in LADDERS)

    def grid(self):
        """Values of each knob in the one-knob sweep."""
        values = {}
        for knob, (looser, further) in SPAN.items():
            position = LADDERS[knob].index(self.base[knob])
            values[knob] = LADDERS[knob][max(position - looser, 0):position + further + 1]
        return values

    def one_knob(self):
        self.run([{**self.base, knob: value} for knob, values in self.grid().items() for value in values])

    def choose(self):
        """From the present setting, tighten the knob that moves a judged figure most until the setting holds."""
        candidate = self.base
        for _ in range(SEARCH_LIMIT):
            neighbours = [tighter(candidate, knob) for knob in LADDERS]
            if None in neighbours:
                return None
            self.run([candidate, *neighbours])
            self.candidates.append(candidate)
            if self.holds(candidate):
                return candidate
            changes = {knob: self.worst_share(candidate, knob) for knob in LADDERS}
            if None in changes.values():
                return None
            candidate = tighter(candidate, max(changes, key=changes.get))
        return None


# RECORD

def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def cells(result):
    figures = result["figures"]
    return [number(figures.get(name), 7 if name == "step_mv" else 4) for name in FIGURES] + [
        number(result["cpu"], 3), str(max(result["shared"] - 1, 0))]


def change_cell(sweep, corner, setting, knob, result):
    texts = []
    for name, (unit, _) in SPEC["limits"].items():
        change = sweep.change(corner, setting, knob, name)
        if change is not None:
            texts.append(f"{change:+.3f}" if unit == "%" else f"{change:+.4f}")
    text = " / ".join(texts)
    if result["errors"]:
        text += " error: " + "; ".join(result["errors"])
    return text


def change_heading():
    return " / ".join(f"{name} {unit}" for name, (unit, _) in SPEC["limits"].items())


def table(sweep, corner):
    base = sweep.base
    lines = ["| knob | value | " + " | ".join(FIGURES) + " | CPU s | other ngspice runs "
             f"| change against the next tighter value ({change_heading()}) |",
             "|---|---|" + "---|" * (len(FIGURES) + 3)]
    for knob, ladder in LADDERS.items():
        for value in ladder:
            setting = {**base, knob: value}
            result = sweep.runs.get((corner, key(setting)))
            if result is None:
                continue
            marker = " (present)" if value == base[knob] else ""
            lines.append("| " + " | ".join([knob, value + marker, *cells(result),
                                             change_cell(sweep, corner, setting, knob, result)]) + " |")
    return "\n".join(lines)


def one_knob_keys(sweep):
    return {key({**sweep.base, knob: value}) for knob, ladder in LADDERS.items() for value in ladder}


def combination_table(sweep):
    extra = [entry for entry in dict.fromkeys(entry for _, entry in sweep.runs) if entry not in one_knob_keys(sweep)]
    lines = ["| setting | corner | " + " | ".join(FIGURES) + " | CPU s | other ngspice runs |",
             "|---|---|" + "---|" * (len(FIGURES) + 2)]
    for entry in extra:
        for corner in CORNERS:
            setting = dict(zip(LADDERS, entry))
            lines.append(f"| {label(setting, sweep.base)} | {corner} | " + " | ".join(cells(sweep.runs[corner, entry])) + " |")
    return "\n".join(lines) if extra else ""


def judgement_table(sweep):
    lines = ["| candidate | corner | " + " | ".join(f"{knob} one value tighter ({change_heading()})" for knob in LADDERS)
             + " |", "|---|---|" + "---|" * len(LADDERS)]
    for candidate in sweep.candidates:
        for corner in CORNERS:
            changes = [change_cell(sweep, corner, candidate, knob, {"errors": []}) for knob in LADDERS]
            lines.append(f"| {label(candidate, sweep.base)} | {corner} | " + " | ".join(changes) + " |")
    return "\n".join(lines)


def joined(words):
    return " and ".join(words) if len(words) < 3 else ", ".join(words[:-1]) + " and " + words[-1]


def describe(setting):
    return f"vntol {setting['vntol']}, reltol {setting['reltol']} and a maximum step of {setting['tmax'][:-1]} ns"


def fails(sweep, setting, knob):
    share = sweep.worst_share(setting, knob)
    return share is None or share >= 1


def criterion():
    words = []
    for name, (unit, limit) in SPEC["limits"].items():
        words.append(f"{NAMES[name]} by less than {limit:g}{'' if unit == '%' else ' '}{unit}")
    return joined(words)


INTRODUCTION = {
    "chan": "The pair and sink gates of the core are held only by capacitors and gates, so ngspice keeps their charge "
            "to reltol·|V| + vntol at every time step, and the held step of the channel depends on the simulator's "
            "tolerances. We take a transient figure of chan, ripple and the headroom and agreement runs with 150 mV "
            "bursts only at a setting that the runs below show to hold the step within 0.1% at tt and at ff_cold.",
    "zero": "With no echo the channel needs no time step short enough for the 4 MHz bursts, so the zero-input runs "
            "(the zero bench, its mismatch samples and the model bench's zero-input channel) have a setting of their "
            "own, benches/accuracy_zero.inc. What they must hold is the residual (the signed step at zero input) within "
            "0.04 mV and the drift of either window within 2 mV, at tt and at ff_cold.",
    "pd": "In power-down the channel's current is leakage, and the nodes between off devices are held only by "
          "leakage, so the figure depends on the tolerances that keep their charge. The pd bench's own setting, "
          "benches/accuracy_pd.inc, must hold the power-down current within 0.1% at tt and at ff_hot, the corner of "
          "the most leakage.",
}


def report(sweep, chosen):
    base = sweep.base
    folder = sweep.generated["tt"].result()["folder"]
    core = "extracted core" if "core, extracted" in (folder / "cells.spice").read_text() else "core's schematic"
    errors = sorted({line for result in sweep.runs.values() for line in result["errors"]})
    out = [f"# Convergence of the {TITLES[BENCH]}", "",
           INTRODUCTION[BENCH] + " A setting holds when tightening any one of vntol, reltol and the maximum step by "
           f"one value moves {criterion()}.", "", "## Result", ""]
    if chosen is None:
        out += [f"No setting that was run holds, so no transient figure of the {BENCH} bench stands on these runs yet.", ""]
    else:
        tt = sweep.runs["tt", key(chosen)]
        failing = [knob for knob in LADDERS if fails(sweep, base, knob)]
        if key(chosen) == key(base):
            note = f"This is the present setting of {SPEC['include']}."
        else:
            note = (f"The setting that {SPEC['include']} held when the sweep ran ({describe(base)}) fails on "
                    f"{joined(failing)}, so the chosen one must replace it before a transient figure of the {BENCH} "
                    "bench counts.")
        out += [f"The chosen setting is {describe(chosen)}. It is the first setting of the search below that holds. "
                f"{note}", "",
                f"One {BENCH} run at tt at this setting took {tt['cpu']:.0f} s of CPU, with at most "
                f"{max(tt['shared'] - 1, 0)} other ngspice runs on the machine.", ""]

    out += ["## One-knob sweep", "",
            f"The sweep starts from the setting of {SPEC['include']}, with its other options unchanged, and moves "
            "one knob at a time over "
            + joined([f"{knob} {values[0]} to {values[-1]}" for knob, values in sweep.grid().items()])
            + f". Rows beyond those values were run by the search. Each row is one {BENCH} run on the {core} with "
            f"{SPEC['burst']}. The run of the present setting is `signoff sim signoff/kenit.toml {BENCH} --corner C "
            "--samples 0 -j 1`, and every other run reruns a copy of its folder (run.sp, cells.spice and the "
            "sequencer link) with `ngspice -b run.sp`, in which only the .options line or .param tmax differs. "
            f"The runs were made by `make {SPEC['record']}` at commit {commit()}.", "",
            "CPU is ngspice's total analysis time of the run. The machine was shared, and CPU time grows on a full "
            "machine, so the most other ngspice runs seen on it during each run are given (this sweep's own "
            "included). " + DRIFT_NOTE.get(BENCH, "") + "The last column is the change of each judged figure against the run with the same knob one "
            "value tighter.", ""]
    for corner in CORNERS:
        out += [f"### {corner}", "", table(sweep, corner), ""]

    out += ["## Search", "",
            "The knobs do not act alone, because the charge lost on the held gates depends on both the Newton "
            "tolerance and the number of time steps. The search therefore starts at the present setting, tightens "
            "each knob by one value from it, and moves on to the setting with the knob that moved a judged figure "
            "most (as a share of its limit, at the worse corner) tightened by one value. It stops at the first "
            f"setting that holds, or after {SEARCH_LIMIT} settings.", "", judgement_table(sweep), ""]
    extra = combination_table(sweep)
    if extra:
        out += ["The search ran these settings beyond the one-knob sweep, in the same way:", "", extra, ""]

    out += messages(errors, SPEC["record"], "python/convergence.py")
    return "\n".join(out)


def messages(errors, target, script):
    """The closing section of a generated note: the ngspice errors of its runs, and its generator."""
    out = ["## ngspice messages", ""]
    if errors:
        out += ["These runs printed an ngspice error, and their figures do not count:", ""]
        out += [f"- {line}" for line in errors] + [""]
    else:
        out += ["No run printed an ngspice error, and none printed 'time reversal'.", ""]
    return out + [f"This note is generated by `make {target}` ({script}).", ""]


def main():
    select(sys.argv[1] if len(sys.argv) > 1 else "chan")
    RUNS.mkdir(parents=True, exist_ok=True)
    sweep = Sweep()
    sweep.start()
    sweep.one_knob()
    chosen = sweep.choose()
    text = report(sweep, chosen)
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build" / f"{SPEC['record']}.md").write_text(text)
    print(text)
    sweep.pool.shutdown()


if __name__ == "__main__":
    main()
