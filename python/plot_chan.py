"""Plot one measurement of the channel at tt (extracted core) into doc/plots/chan_tt.png."""

import os
import re
import struct
import subprocess
from pathlib import Path

import channel_timeline
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
FOLDER = ROOT / "build" / "plots"
CELLS = ["ota", "ota_out", "bias", "vcm"]
SIGNALS = ["v(vout)", "v(xdut.vint)", "v(vin)", "v(hold)", "v(ref)"]


def deck(times):
    cells = "\n".join(f".include {ROOT}/build/xschem/{cell}.spice" for cell in CELLS)
    bench = (ROOT / "benches" / "channel.inc").read_text().replace("$ROOT", str(ROOT))
    # the channel with the sequencer's path filled in, as signoff does for its runs
    (FOLDER / "kenit.sp").write_text((ROOT / "spice" / "kenit.sp").read_text().replace("$ROOT", str(ROOT)))
    bench = bench.replace(".include spice/kenit.sp", f".include {FOLDER}/kenit.sp")
    return (f"* kenit channel waveform at tt\n.lib {PDK}/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n"
            f"{cells}\n.include {ROOT}/build/extracted/core.spice\n.include {PDK}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
            f"{bench}\n.include {ROOT}/benches/accuracy.inc\n.control\nsave {' '.join(SIGNALS)}\n"
            f"tran 2n {times['tstop'] * 1e6:.4f}u 0 2n\nwrite chan.raw\n.endc\n.end\n")


def read_raw(path):
    """The vectors of an ngspice binary raw file with real data."""
    data = path.read_bytes()
    header, _, body = data.partition(b"Binary:\n")
    text = header.decode()
    count = int(re.search(r"No\. Variables:\s*(\d+)", text)[1])
    points = int(re.search(r"No\. Points:\s*(\d+)", text)[1])
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+$", text.split("Variables:")[-1])
    if len(names) != count or len(body) < 8 * count * points:
        raise RuntimeError(f"{path} is not a complete raw file")
    values = struct.unpack(f"<{count * points}d", body[:8 * count * points])
    return {name: values[index::count] for index, name in enumerate(names)}


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / ".spiceinit").write_text(f"set num_threads=1\nset xtrtol=7\nset ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    times = channel_timeline.read()
    (FOLDER / "chan.sp").write_text(deck(times))
    done = subprocess.run(["ngspice", "-b", "chan.sp"], cwd=FOLDER, capture_output=True, text=True, timeout=3600)
    (FOLDER / "chan.log").write_text(done.stdout + done.stderr)
    if done.returncode or not (FOLDER / "chan.raw").exists() or "co-simulator" in done.stdout + done.stderr:
        raise RuntimeError(f"the channel run failed; see {FOLDER / 'chan.log'}")
    plot(read_raw(FOLDER / "chan.raw"), times)


def plot(waves, times):
    time_us = [t * 1e6 for t in waves["time"]]
    if max(waves["v(hold)"]) < 0.9:
        raise RuntimeError("HOLD never rose, so the sequencer did not run")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), height_ratios=[3, 1])
    top.plot(time_us, waves["v(vout)"], label="VOUT")
    high = [value > 0.9 for value in waves["v(hold)"]]
    top.fill_between(time_us, 0.8, 1.3, where=high, color="tab:orange", alpha=0.15, label="HOLD", step="post")
    for name, label in (("tsample1", "signal sample"), ("tsample2", "reference sample")):
        top.axvline(times[name] * 1e6, color="grey", linestyle=":", linewidth=0.8)
        top.annotate(label, (times[name] * 1e6, 1.27), fontsize=7, ha="right", rotation=90, va="top")
    top.set_ylabel("V")
    top.set_ylim(0.8, 1.3)
    top.legend(loc="upper left", fontsize=8)
    top.set_title("One measurement at tt, 150 mV bursts (extracted core, make plots)", fontsize=9)
    bottom.plot(time_us, [v * 1e3 for v in waves["v(vin)"]], linewidth=0.5)
    bottom.set_ylabel("VIN, mV")
    bottom.set_xlabel("time, us")
    figure.tight_layout()
    (ROOT / "doc" / "plots").mkdir(exist_ok=True)
    figure.savefig(ROOT / "doc" / "plots" / "chan_tt.png", dpi=110)


if __name__ == "__main__":
    main()
