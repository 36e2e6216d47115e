#!/usr/bin/env python3
"""Trimmed box coefficient with one block's mismatch at a time"""

import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/bandgap.toml"
REFERENCE = ROOT / "build/f3_reference"
SIGNOFF_RUN = REFERENCE / "spec/tc"
WORK = ROOT / "build/f3"
DEVICE_CHECK = ROOT / "tests/cases/mm_ok_devices.sp"
JOBS = 6

# name, block that keeps its mismatch, device kinds of that block that keep it
EVERY_KIND = "mos,npn,rppd,cap"
GROUPS = [("core", "bgr_core", EVERY_KIND),
          ("inject", "bgr_inject", EVERY_KIND),
          ("extract", "bgr_extract", EVERY_KIND)]
CORE_SPLIT = [("core_npn_rppd", "bgr_core", "npn,rppd"),
              ("core_mos", "bgr_core", "mos")]
FIGURE = re.compile(r"^(box_ppm|code)\s*=\s*(\S+)\s*$", re.MULTILINE)
KINDS = {"q": "npn13G2", "n": "sg13_hv_nmos", "p": "sg13_hv_pmos", "r": "rppd", "c": "cap_cmim"}
CURRENT = re.compile(r"^([qnprc]_o\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def progress(text):
    print(f"f3: {text}", file=sys.stderr, flush=True)


def figures_of(text):
    found = dict(FIGURE.findall(text))
    if set(found) != {"box_ppm", "code"}:
        return None
    return float(found["box_ppm"]), int(found["code"])


def reference(samples):
    """Samples 1 to N as sign-off runs them, which also leaves each sample's header and netlist."""
    progress(f"signoff sim tc at tt, {samples} samples, every block with its mismatch")
    log = WORK / "signoff.log"
    with open(log, "w") as stream:
        status = subprocess.run(["signoff", "sim", CONFIG, "tc", "--corner", "tt", "--samples", str(samples),
                                 "-j", str(JOBS), "--out", str(REFERENCE)], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if status.returncode:
        sys.exit(f"f3: signoff sim failed, see {log}")

    results = {}
    for sample in range(1, samples + 1):
        folder, copy = SIGNOFF_RUN / f"tt_sample_{sample}", WORK / f"sample_{sample}"
        copy.mkdir(parents=True, exist_ok=True)
        for name in ("header.spice", "cells.spice", ".spiceinit"):
            shutil.copy(folder / name, copy / name)
        if f"seed={sample} " not in (copy / "header.spice").read_text():
            sys.exit(f"f3: the header of sample {sample} does not hold seed={sample}")
        results[sample] = figures_of((folder / "command.log").read_text())
    return results


def check_devices():
    """Each device kind with mm_ok=0 must draw the same in two samples, and differ without it."""
    currents = []
    for sample in (1, 2):
        folder = WORK / f"sample_{sample}"
        deck = folder / "mm_ok_devices.sp"
        deck.write_text(f'mm_ok check, sample {sample}\n.include "{folder / "header.spice"}"\n'
                        f'.include "{DEVICE_CHECK}"\n.end\n')
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                             env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
        if run.returncode:
            sys.exit(f"f3: the device check failed in {folder}: {run.stderr.strip()[-300:]}")
        currents.append(dict(CURRENT.findall(run.stdout)))
    if len(currents[0]) != 2 * len(KINDS) or currents[0].keys() != currents[1].keys():
        sys.exit("f3: the device check printed no current for every device")

    lines = []
    for kind, device in KINDS.items():
        on = [float(run[f"{kind}_on"]) for run in currents]
        off = [float(run[f"{kind}_off"]) for run in currents]
        if off[0] != off[1] or on[0] == on[1]:
            sys.exit(f"f3: mm_ok=0 does not remove the mismatch of {device}: on {on}, off {off}")
        lines.append(f"{device} on {on[0]:.6e} {on[1]:.6e}, off {off[0]:.6e} {off[1]:.6e}")
    return lines


def run_tc(job):
    group, block, kinds, sample = job
    folder = WORK / group / f"sample_{sample}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    subprocess.run([sys.executable, ROOT / "scripts/mm_only.py", WORK / f"sample_{sample}/cells.spice", netlist,
                    block, "--kinds", kinds], check=True, stderr=subprocess.DEVNULL)
    environment = os.environ | {"SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": str(sample), "SIGNOFF_DIR": str(folder),
                                "SIGNOFF_HEADER": str(WORK / f"sample_{sample}/header.spice"),
                                "SIGNOFF_NETLIST": str(netlist)}
    with open(folder / "tc.log", "w") as log:
        run = subprocess.run([sys.executable, ROOT / "benches/tc.py"], cwd=ROOT, env=environment,
                             stdout=subprocess.PIPE, stderr=log, text=True)
    result = figures_of(run.stdout) if run.returncode == 0 else None
    progress(f"{group} sample {sample}: " + (f"{result[0]:.2f} ppm/C, code {result[1]}" if result else
                                               f"failed, see {folder / 'tc.log'}"))
    return (group, sample), result


def run_groups(groups, samples):
    jobs = [(group, block, kinds, sample) for group, block, kinds in groups for sample in samples]
    progress(f"{len(jobs)} tc runs on {JOBS} workers: {', '.join(group for group, _, _ in groups)}")
    with ThreadPoolExecutor(JOBS) as pool:
        return dict(pool.map(run_tc, jobs))


def summary(values):
    boxes = [value[0] for value in values if value]
    if len(boxes) < len(values) or len(boxes) < 2:
        return None
    return statistics.mean(boxes), statistics.stdev(boxes), max(boxes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sigma of the trimmed box coefficient with one block's mismatch on.")
    parser.add_argument("samples", type=int)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    samples = range(1, args.samples + 1)
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    # Run the reference and check mm_ok
    table = {"all": reference(args.samples)}
    device_lines = check_devices()
    none = run_groups([("none", "none", EVERY_KIND)], [1, 2])
    if None in none.values() or none["none", 1] != none["none", 2]:
        sys.exit(f"f3: two samples with mm_ok=0 on every device differ or failed: {none}")

    # Run one block at a time, then split the core if it leads
    results = run_groups(GROUPS, samples)
    columns = ["all"] + [group for group, _, _ in GROUPS]
    for group in columns[1:]:
        table[group] = {sample: results[group, sample] for sample in samples}
    sigmas = {group: (summary(table[group].values()) or (0, 0, 0))[1] for group in columns[1:]}
    if max(sigmas, key=sigmas.get) == "core":
        results = run_groups(CORE_SPLIT, samples)
        for group, _, _ in CORE_SPLIT:
            columns.append(group)
            table[group] = {sample: results[group, sample] for sample in samples}

    # Write the table
    lines = [f"# written by make f3 (scripts/f3_attribution.py): benches/tc.py at tt on mismatch samples 1 to "
             f"{args.samples} (the headers of signoff sim tc --samples {args.samples}), mm_ok=0 on every device "
             f"outside the group (scripts/mm_only.py), bgr_core extracted, the other leaves schematic",
             "# device check (tests/cases/mm_ok_devices.sp), current in A of samples 1 and 2 with and without mm_ok=0 "
             "(1 MHz for cap_cmim):",
             *(f"#   {line}" for line in device_lines),
             f"# mm_ok=0 on every device, samples 1 and 2: {none['none', 1][0]:.4f} ppm/C code {none['none', 1][1]}, "
             f"{none['none', 2][0]:.4f} ppm/C code {none['none', 2][1]}",
             "# box_ppm in ppm/C (code) per sample, sigma over the samples with n - 1",
             "sample   " + "".join(f"{group:>16}" for group in columns)]
    for sample in samples:
        cells = [table[group][sample] for group in columns]
        lines.append(f"{sample:<9}" + "".join(f"{value[0]:>11.2f} ({value[1]:2d})" if value else f"{'failed':>16}"
                                             for value in cells))
    stats = [summary(table[group].values()) for group in columns]
    for index, name in enumerate(("mean", "sigma", "worst")):
        lines.append(f"{name:<9}" + "".join(f"{value[index]:>16.2f}" if value else f"{'n/a':>16}" for value in stats))
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if None in stats:
        sys.exit("f3: some runs failed, the table lists them")


if __name__ == "__main__":
    main()
