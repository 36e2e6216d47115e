#!/usr/bin/env python3
"""Datasheet curves from the sign-off runs"""

import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import tc  # noqa: E402

SIM = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else ROOT / "build" / "signoff"
CORNERS = ("tt", "slow_cold", "fast_hot")

# Extra lines for each deck, run again from its sign-off run folder with its vectors written out
WRITES = {
    "startup": "wrdata {out} v(vref) v(pd)",
    "psrr": "setplot ac1\nwrdata {out} rejection_db",
    "noise": "setplot noise1\nwrdata {out} onoise_spectrum",
}


def rerun(bench, corner, out):
    """Run a bench's deck again in its run folder with a wrdata line, and read the table."""
    runs = sorted(path for path in SIM.glob(f"bandgap*/spec/{bench}/{corner}") if path.is_dir())
    if not runs:
        sys.exit(f"plot_datasheet: no run of {bench} at {corner} under {SIM}; run signoff sim first")
    folder = runs[0]
    # the small-signal benches run seeded.sp, written by benches/seeded.py; the others run run.sp
    deck = next(((folder / name).read_text() for name in ("seeded.sp", "run.sp") if (folder / name).is_file()), None)
    if deck is None:
        sys.exit(f"plot_datasheet: {folder} holds neither seeded.sp nor run.sp")
    at = deck.rindex(".endc")
    deck = deck[:at] + WRITES[bench].format(out=Path(out).resolve()) + "\n" + deck[at:]
    (folder / "plot.sp").write_text(deck)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder.parent.parent.parent / "spice")}
    print(f"plot_datasheet: running {bench} at {corner} again for its curve", flush=True)
    result = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    if result.returncode or not Path(out).is_file():
        sys.exit(f"plot_datasheet: {bench} at {corner} wrote no curve")
    return np.loadtxt(out)


def save(figure, name):
    figure.tight_layout()
    path = ROOT / "doc" / name
    figure.savefig(path)
    plt.close(figure)
    print(f"plot_datasheet: wrote {path.relative_to(ROOT)}")


def curve_from_table(folder, mode):
    """VREF(T) of the trimmed code from the curve table that tc writes in its run folder."""
    tables = sorted(folder.glob(f"tc_points_*_comp_{mode}.txt"))
    if len(tables) != 1:
        sys.exit(f"plot_datasheet: {len(tables)} tc curve tables with the compensation {mode} in {folder}, "
                 "not one")
    table = np.loadtxt(tables[0], ndmin=2)
    if table.shape[1] != 2 or len(table) < 2:
        sys.exit(f"plot_datasheet: {tables[0]} is not a curve of temperature and VREF")
    return table[:, 0], table[:, 1]


def vref_corners():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        runs = sorted(SIM.glob(f"bandgap*/spec/tc/{corner}"))
        if not runs:
            sys.exit(f"plot_datasheet: no tc run at {corner} under {SIM}")
        for mode, style in (("on", "-"), ("off", ":")):
            temperatures, vref = curve_from_table(runs[0], mode)
            box = tc.box_ppm(temperatures, vref)
            axis.plot(temperatures, vref * 1e3, style, label=f"{corner}, Ia and Ib {mode}, {box:.1f} ppm/C")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF after trim (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    save(figure, "vref_corners.png")


def startup(folder):
    table = rerun("startup", "tt", folder / "startup.txt")
    time_us, vref, pd = table[:, 0] * 1e6, table[:, 1], table[:, 3]
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time_us, vref, label="vref")
    axis.plot(time_us, pd, label="pd", alpha=0.6)
    axis.set_xlim(0, 15)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Start-up from the enable edge, tt, 5 pF", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "startup_tt.png")


def over_frequency(folder, bench, ylabel, name, scale=1.0, log_y=False):
    """One curve a corner against frequency, from a bench's AC or noise run."""
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        table = rerun(bench, corner, folder / f"{bench}_{corner}.txt")
        axis.plot(table[:, 0], table[:, 1] * scale, label=corner)
    axis.set_xscale("log")
    if log_y:
        axis.set_yscale("log")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, name)


def box_samples():
    values = []
    for folder in sorted(SIM.glob("bandgap*/spec/tc/tt_sample_*")):
        log = (folder / "command.log").read_text()
        box = re.search(r"^box_ppm = (\S+)$", log, re.MULTILINE)
        code = re.search(r"^code = (\S+)$", log, re.MULTILINE)
        if not box or not code:
            sys.exit(f"plot_datasheet: no box_ppm or code in {folder / 'command.log'}")
        values.append((int(folder.name.rsplit("_", 1)[1]), float(box.group(1)), int(code.group(1))))
    if not values:
        sys.exit("plot_datasheet: no tc mismatch samples at tt; run signoff sim tc --samples 20 first")
    values.sort()
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.bar([sample for sample, _, _ in values], [box for _, box, _ in values])
    for sample, box, code in values:
        axis.annotate(str(code), (sample, box), ha="center", va="bottom", fontsize=6)
    axis.axhline(100, color="red", linewidth=1, label="the specification's 100 ppm/C")
    axis.set_xlabel("mismatch sample (trim code above each bar)")
    axis.set_ylabel("box after trim (ppm/C)")
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "box_samples.png")


def main():
    folder = ROOT / "build" / "plots"
    folder.mkdir(parents=True, exist_ok=True)
    vref_corners()
    startup(folder)
    over_frequency(folder, "psrr", "PSRR (dB)", "psrr.png")
    over_frequency(folder, "noise", "noise at vref (nV/rtHz)", "noise.png", scale=1e9, log_y=True)
    box_samples()


if __name__ == "__main__":
    main()
