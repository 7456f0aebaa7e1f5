"""The chan and zero benches with the sequencer built for 50 MHz and the clock at 50 MHz."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import channel_timeline
import ripple_bench

ROOT = Path.cwd()
CLOCK_HZ = 50_000_000
BASE_HZ = 10_000_000
SEQUENCER = "build/rtl/sequencer_50mhz.vvp"
JOBS = int(os.environ.get("RECORDS_JOBS", "3"))
BASE_CLOCK = "vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)"

# CI run of commit aa5e4c7 at ss_cold, extracted core
BASE_FIGURES = {"step_mv": 355.0, "residual_mv": 0.116, "drift_mv": 14.4}
FIGURES = {
    "chan": ("step_mv", "vint_margin_mv", "power_mw", "sig_start_error_ns", "hold_at_sample1", "hold_at_sample2",
             "vcm_rst_diff_uv", "null_error_na"),
    "zero": ("residual_mv", "drift_mv", "drift_sig_mv", "drift_ref_mv", "vcm_rst_diff_uv", "null_error_na"),
}


def picoseconds(seconds):
    return round(seconds * 1e12)


def phase_cycles(clock_hz):
    """Cycles of reset, window and hold, rounded up as the RTL's cycles() does from its default lengths."""
    text = (ROOT / "rtl" / "sequencer.sv").read_text()
    lengths = {name: int(value.replace("_", "")) for name, value in
               re.findall(r"parameter longint (RESET_NS|WINDOW_NS|HOLD_NS)\s*=\s*([0-9_]+)", text)}
    if len(lengths) != 3:
        raise ValueError("rtl/sequencer.sv gives no RESET_NS, WINDOW_NS or HOLD_NS")
    return {name: -(-lengths[name] * clock_hz // 1_000_000_000) for name in lengths}


def timeline(clock_hz):
    """The benches' timeline with the clock at clock_hz, in picoseconds.

    The clock's rising edges fall on whole periods, and START at tstart coincides with one. The 10 MHz timeline
    of channel.inc shows that this edge takes START, so RST1 begins two edges later. The control delays after the
    edge, the ADC sample's lead on the end of each hold and the tail after the last sample are kept from it.
    """
    base = {name: picoseconds(value) for name, value in channel_timeline.read().items()}
    period = 10**12 // clock_hz
    base_period = 10**12 // BASE_HZ
    cycles, base_cycles = phase_cycles(clock_hz), phase_cycles(BASE_HZ)

    def rst1(start, step):
        return -(-start // step) * step + 2 * step

    delay = base["tsig"] - rst1(base["tstart"], base_period) - base_cycles["RESET_NS"] * base_period
    lead = base["tsig"] + (base_cycles["WINDOW_NS"] + base_cycles["HOLD_NS"]) * base_period - base["tsample1"]
    tail = base["tstop"] - base["tsample2"]

    tsig = rst1(base["tstart"], period) + cycles["RESET_NS"] * period + delay
    to_hold_end = (cycles["WINDOW_NS"] + cycles["HOLD_NS"]) * period
    trst2 = tsig + to_hold_end + cycles["RESET_NS"] * period
    tsample2 = trst2 + to_hold_end - lead
    return {"tstart": base["tstart"], "tsig": tsig, "trst2": trst2, "tsample1": tsig + to_hold_end - lead,
            "tsample2": tsample2, "tstop": tsample2 + tail}


def deck(bench, header, netlist, instants):
    """The bench flattened, with the 50 MHz clock and timeline in place of the 10 MHz ones."""
    text = ripple_bench.flatten(f"benches/{bench}.sp")
    period_ns = 1e9 / CLOCK_HZ
    replacements = {re.escape(BASE_CLOCK): f"vclk clk_src 0 pulse(0 {{vdd}} 0 1n 1n {period_ns / 2 - 1:g}n {period_ns:g}n)",
                    **{rf"\.param {name}=[0-9.]+u": f".param {name}={value / 1e6:.4f}u" for name, value in instants.items()}}
    for pattern, line in replacements.items():
        text, count = re.subn(rf"(?m)^{pattern}$", line, text)
        if count != 1:
            raise ValueError(f"benches/{bench}.sp: {count} lines match {pattern}")
    return f"* kenit {bench} at {CLOCK_HZ / 1e6:g} MHz\n.include {header}\n.include {netlist}\n{text}\n"


def run(folder, bench, header, netlist, instants):
    """One bench in a folder of its own, returning the figures that its log prints."""
    folder = folder / bench
    folder.mkdir(exist_ok=True)
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / SEQUENCER)
    (folder / f"{bench}.sp").write_text(deck(bench, header, netlist, instants))
    done = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / f"{bench}.log").write_text(log)
    values = {name: float(value) for name, value in
              re.findall(rf"(?m)^({'|'.join(FIGURES[bench])})\s*=\s*(\S+)", log)}
    cpu = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    values["cpu_s"] = float(cpu[1]) if cpu else math.nan

    if done.returncode or re.search(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small", log) \
            or len(values) != len(FIGURES[bench]) + 1:
        raise RuntimeError(f"fast clock run {bench} failed; see {folder / (bench + '.log')}")
    return values


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout
    return f"{head or 'unknown'}{' with local changes' if dirty.strip() else ''}"


def record(folder, netlist, base, instants, chan, zero, problems):
    out = folder.parents[2]
    corner = os.environ.get("SIGNOFF_CORNER", "ss_cold")
    core = "extracted core" if "core, extracted" in Path(netlist).read_text() else "schematic core"
    ours = {"step_mv": chan["step_mv"], "residual_mv": zero["residual_mv"], "drift_mv": zero["drift_mv"]}
    lines = [
        "# Fast clock",
        "",
        "This record is generated by python/fast_clock.py and copied here by `make fast_clock`. Its figures come from "
        f"`signoff sim records/kenit_records.toml fast_clock --corner {corner} --samples 0 --out {out}` at commit "
        f"{commit()}, with the {core} and the other blocks as schematics, at the tolerances of benches/accuracy.inc. "
        f"The decks and logs are {folder}/chan and {folder}/zero.",
        "",
        f"CLK may run at up to 50 MHz. The sequencer sets its phases in time through its clock parameter, so at "
        f"{CLOCK_HZ / 1e6:g} MHz the phases keep their lengths and only the synchroniser and the control edges move "
        "with the clock. The command flattens benches/chan.sp and benches/zero.sp, "
        f"runs them with {SEQUENCER}, replaces the 10 MHz clock source by a {CLOCK_HZ / 1e6:g} MHz one "
        "(1 ns edges, through 50 ohm) and replaces the timeline. The new timeline is worked out from the phase lengths "
        "in rtl/sequencer.sv, and the chan run checks it with its own measures.",
        "",
        "| Instant | 10 MHz (us) | 50 MHz (us) |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {base[name] / 1e6:.4f} | {instants[name] / 1e6:.4f} |" for name in instants]
    lines += [
        "",
        "## Results",
        "",
        f"| Figure | 10 MHz, CI run of commit aa5e4c7 | {CLOCK_HZ / 1e6:g} MHz | Limit |",
        "|---|---|---|---|",
        f"| step_mv (chan) | {BASE_FIGURES['step_mv']:.1f} | {ours['step_mv']:.1f} | 180 to 480 |",
        f"| residual_mv (zero) | {BASE_FIGURES['residual_mv']:.3f} | {ours['residual_mv']:.3f} | at most 4 |",
        f"| drift_mv (zero) | {BASE_FIGURES['drift_mv']:.1f} | {ours['drift_mv']:.1f} | at most 200 |",
        "",
        f"The step moves by {(ours['step_mv'] / BASE_FIGURES['step_mv'] - 1) * 100:+.2f}% against the 10 MHz run.",
        "",
        "| Check and other figures | chan | zero |",
        "|---|---|---|",
        f"| integration starts after tsig (ns) | {chan['sig_start_error_ns']:.2f} | |",
        f"| HOLD at the two ADC samples (V) | {chan['hold_at_sample1']:.3f}, {chan['hold_at_sample2']:.3f} | |",
        f"| least margin on the integrating node (mV) | {chan['vint_margin_mv']:.1f} | |",
        f"| active power (mW) | {chan['power_mw']:.3f} | |",
        f"| vcm_rst between the two releases (uV) | {chan['vcm_rst_diff_uv']:.1f} | {zero['vcm_rst_diff_uv']:.1f} |",
        f"| null error, mean over HOLD1 (nA) | {chan['null_error_na']:.2f} | {zero['null_error_na']:.2f} |",
        f"| zero drift in SIG and in REF (mV) | | {zero['drift_sig_mv']:.2f}, {zero['drift_ref_mv']:.2f} |",
        f"| ngspice CPU (s) | {chan['cpu_s']:.0f} | {zero['cpu_s']:.0f} |",
        "",
    ]
    lines += [f"The timeline check failed: {problem}." for problem in problems] or ["The timeline checks hold."]
    lines.append("")
    (folder / "fast_clock.md").write_text("\n".join(lines))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    base = timeline(BASE_HZ)
    written = {name: picoseconds(value) for name, value in channel_timeline.read().items()}
    if base != written:
        raise ValueError(f"the timeline at 10 MHz, {base}, is not the one in benches/channel.inc, {written}")
    instants = timeline(CLOCK_HZ)

    with concurrent.futures.ThreadPoolExecutor(max_workers=min(JOBS, len(FIGURES))) as pool:
        futures = {bench: pool.submit(run, folder, bench, header, netlist, instants) for bench in FIGURES}
        results = {bench: future.result() for bench, future in futures.items()}
    chan, zero = results["chan"], results["zero"]

    # the sequence must sit on the new timeline
    vdd = float(os.environ["SIGNOFF_VDD"])
    problems = []
    if abs(chan["sig_start_error_ns"]) > 5:
        problems.append(f"integration starts {chan['sig_start_error_ns']:.2f} ns after tsig")
    problems += [f"HOLD is {chan[name]:.3f} V at {name.removeprefix('hold_at_')}"
                 for name in ("hold_at_sample1", "hold_at_sample2") if chan[name] < vdd / 2]
    record(folder, netlist, base, instants, chan, zero, problems)

    for name in ("step_mv", "sig_start_error_ns", "hold_at_sample1", "hold_at_sample2", "vint_margin_mv"):
        print(f"{name} = {chan[name]:.6g}")
    for name in ("residual_mv", "drift_mv"):
        print(f"{name} = {zero[name]:.6g}")
    if problems:
        print("; ".join(problems), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
