#!/usr/bin/env python3
"""Model records: trimmed box coefficient over mismatch draws, and output noise"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import bgr_model  # noqa: E402
import model as bench  # noqa: E402
import tc  # noqa: E402

CONFIG = "signoff/bandgap.toml"
WORK = ROOT / "build/model_records"
JOBS = 2
TC_SAMPLES = 20
DRAW_SEED = 1

# Sigma of x - y over the 100 samples of the offset_sigma row on the extracted core (CI run)
OFFSET_SIGMA_V = 0.48e-3

FIGURE = re.compile(r"^(box_ppm|code)\s*=\s*(\S+)\s*$", re.MULTILINE)
NOISE = re.compile(r"^vn_uvrms\s*=\s*(\S+)\s*$", re.MULTILINE)

# Mismatch modes of the model: name, the block it belongs to, and what it stands for
MODES = [
    ("offset", "core", "op-amp offset x - y, constant over temperature"),
    ("delta_vbe", "core", "delta VBE, constant part (mirror legs MP1 and MP2)"),
    ("delta_vbe_ptat", "core", "delta VBE, PTAT part at 27 C (npn13G2 area of Q1 and Q2)"),
    ("vbe_ptat", "core", "VBE3 at its current, PTAT part at 27 C (npn13G2 area of Q3)"),
    ("multiplier", "core", "1 + Ra/Rb, relative"),
    ("gain", "core", "R2/R1 and the output leg's mirror ratio, relative"),
    ("ia", "inject", "Ia, relative"),
    ("ib", "extract", "Ib, relative"),
]


class RecordError(Exception):
    pass


def progress(text):
    print(f"model_records: {text}", file=sys.stderr, flush=True)


def signoff_sim(*arguments, log):
    progress("signoff sim " + " ".join(arguments))
    with open(log, "w") as stream:
        done = subprocess.run(["signoff", "sim", CONFIG, *arguments], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode:
        raise RecordError(f"signoff sim {' '.join(arguments)} failed, see {log}")


def read_record(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error


def tc_samples(folder, samples):
    """Trimmed box coefficient and code of each tc sample, and the folder that holds its header."""
    results = {}
    for sample in range(1, samples + 1):
        run = folder / f"tt_sample_{sample}"
        found = dict(FIGURE.findall((run / "command.log").read_text())) if (run / "command.log").is_file() else {}
        if set(found) != {"box_ppm", "code"}:
            raise RecordError(f"tc sample {sample} gave no box_ppm and code, see {run}")
        results[sample] = (float(found["box_ppm"]), int(found["code"]), run)
    return results


def run_block_sample(job):
    """The model bench on one sample's header, which skips the macro and keeps its block record."""
    sample, header, netlist = job
    folder = WORK / "blocks" / f"sample_{sample}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    environment = os.environ | {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": str(sample),
                                "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                                "SIGNOFF_NETLIST": str(netlist)}
    with open(folder / "bench.log", "w") as log:
        done = subprocess.run([sys.executable, str(ROOT / "benches/model.py")], cwd=ROOT, env=environment,
                              stdout=log, stderr=subprocess.STDOUT)
    progress(f"block sample {sample}: " + ("done" if done.returncode == 0 else f"failed, see {folder / 'bench.log'}"))
    return sample, read_record(folder / bench.PARAMETERS) if done.returncode == 0 else None


def fit_constant_ptat(temperature, shift):
    """Least-squares constant and PTAT part (its value at 27 C) of a shift over temperature."""
    absolute = (np.asarray(temperature, float) + bgr_model.KELVIN) / (bgr_model.REFERENCE_TEMP + bgr_model.KELVIN)
    design = np.column_stack([np.ones_like(absolute), absolute])
    (constant, ptat), *_ = np.linalg.lstsq(design, np.asarray(shift, float), rcond=None)
    return float(constant), float(ptat)


def sample_shifts(nominal, sample):
    """Shifts of one block sample against the nominal blocks, one value for each mode."""
    core, ia, ib = nominal
    other, other_ia, other_ib = sample
    if not np.allclose(core.temperature, other.temperature):
        raise RecordError("a block sample has other temperatures than the nominal run")
    thermal = bgr_model.thermal_voltage(core.temperature)
    delta = fit_constant_ptat(core.temperature, other.delta_vbe - core.delta_vbe)

    # Take VBE3 net of the change of its current, which the model solves for itself
    vbe = other.vbe - core.vbe - core.emission * thermal * np.log(other.i_q3 / core.i_q3)
    hot, cold = core.at(tc.SWEEP_STOP), core.at(tc.SWEEP_START)
    return {
        "offset": float(np.mean(other.offset - core.offset)),
        "delta_vbe": delta[0],
        "delta_vbe_ptat": delta[1],
        "vbe_ptat": -fit_constant_ptat(core.temperature, vbe)[1],
        "multiplier": float(np.mean(other.multiplier / core.multiplier - 1)),
        "gain": float(np.mean(other.gain / core.gain - 1)),
        "ia": float(other_ia[hot] / ia[hot] - 1),
        "ib": float(other_ib[cold] / ib[cold] - 1),
    }


def sigmas_of(shifts):
    """Sigma of each mode over the samples, with n - 1."""
    if len(shifts) < 2:
        raise RecordError("a sigma needs two samples or more")
    return {name: float(np.std([shift[name] for shift in shifts], ddof=1)) for name, _, _ in MODES}


def trimmed_box(blocks, shifts):
    core, ia, ib = blocks
    code, _ = bgr_model.trim(core, ia, ib, tc.TRIM_TARGET_V, shifts=shifts)
    curve = bgr_model.solve(core, ia, ib, code=code, shifts=shifts)
    return tc.box_ppm(core.temperature, curve.vref), code


def draw(blocks, sigmas, count, seed, modes=None):
    """Trimmed box coefficient and code of each of count draws, modes outside `modes` held at zero."""
    generator = np.random.default_rng(seed)
    results = []
    for _ in range(count):
        values = {name: generator.normal(0, sigmas[name]) for name, _, _ in MODES}
        if modes is not None:
            values = {name: value if name in modes else 0.0 for name, value in values.items()}
        results.append(trimmed_box(blocks, bgr_model.Shifts(**values)))
    return np.array([box for box, _ in results]), np.array([code for _, code in results])


def summary(boxes, codes):
    boxes = np.asarray(boxes, float)
    return (f"mean {boxes.mean():6.2f}  sigma {boxes.std(ddof=1):6.2f}  95% {np.percentile(boxes, 95):6.2f}  "
            f"worst {boxes.max():6.2f}  codes {int(np.min(codes))} to {int(np.max(codes))}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model records at tt: mismatch draws and output noise.")
    parser.add_argument("block_samples", type=int, help="mismatch samples of the block benches for the sigmas")
    parser.add_argument("draws", type=int, help="mismatch draws of the model")
    parser.add_argument("output", type=Path)
    parser.add_argument("--reuse", action="store_true",
                        help="take the tc samples and the noise bench from the last run in build/model_records")
    args = parser.parse_args(argv)
    if args.block_samples > TC_SAMPLES:
        sys.exit(f"model_records: at most {TC_SAMPLES} block samples, one for each tc sample's header")
    WORK.mkdir(parents=True, exist_ok=True)

    try:
        # Run the nominal model, the transistor samples and the macro's noise bench
        signoff_sim("model", "--corner", "tt", "--out", str(WORK / "nominal"), log=WORK / "nominal.log")
        record = read_record(WORK / "nominal/spec/model/tt" / bench.PARAMETERS)
        nominal = bench.blocks_of(record)
        if not args.reuse:
            signoff_sim("tc", "--corner", "tt", "--samples", str(TC_SAMPLES), "-j", str(JOBS), "--out", str(WORK / "tc"),
                        log=WORK / "tc.log")
            signoff_sim("noise", "--corner", "tt", "--out", str(WORK / "noise"), log=WORK / "noise.log")
        transistors = tc_samples(WORK / "tc/spec/tc", TC_SAMPLES)
        macro_noise = NOISE.search((WORK / "noise/spec/noise/tt/run.log").read_text())
        if not macro_noise:
            raise RecordError("the noise bench printed no vn_uvrms")

        # Run the block benches on the headers of the first tc samples
        jobs = [(sample, transistors[sample][2] / "header.spice", transistors[sample][2] / "cells.spice")
                for sample in range(1, args.block_samples + 1)]
        progress(f"{len(jobs)} block samples on {JOBS} workers")
        with ThreadPoolExecutor(JOBS) as pool:
            samples = dict(pool.map(run_block_sample, jobs))
        failed = [sample for sample, value in samples.items() if value is None]
        if failed:
            raise RecordError(f"block samples {failed} failed")
        shifts = [sample_shifts(nominal, bench.blocks_of(samples[sample])) for sample in sorted(samples)]
        sigmas = sigmas_of(shifts)
        measured_offset = sigmas["offset"]
        sigmas["offset"] = OFFSET_SIGMA_V

        # Draw the model's mismatch, all modes and each block alone
        progress(f"{args.draws} draws of the model")
        boxes, codes = draw(nominal, sigmas, args.draws, DRAW_SEED)
        blocks = {}
        for block in ("core", "inject", "extract"):
            blocks[block] = draw(nominal, sigmas, args.draws, DRAW_SEED, {name for name, owner, _ in MODES if owner == block})
        blocks["offset"] = draw(nominal, sigmas, args.draws, DRAW_SEED, {"offset"})
        direct = [(samples[sample]["figures"]["model_box_ppm"], samples[sample]["figures"]["model_code"])
                  for sample in sorted(samples)]
    except (RecordError, bench.MeasurementError, bgr_model.ModelError, OSError) as error:
        sys.exit(f"model_records: {error}")

    # Write the record
    transistor_boxes = [transistors[sample][0] for sample in sorted(transistors)]
    transistor_codes = [transistors[sample][1] for sample in sorted(transistors)]
    noise = record["noise"]
    lines = [
        f"# written by make model-records (scripts/model_records.py) at tt: bgr_core extracted, other leaves schematic,",
        f"# model from block benches at code {bench.CODE:06b}; tc samples 1 to {TC_SAMPLES} from signoff sim tc --samples {TC_SAMPLES}",
        *(["# (tc samples and noise bench from the previous run of this script, --reuse)"] if args.reuse else []),
        "",
        "Trimmed box coefficient over mismatch draws of the model",
        "",
        f"Each draw shifts the model's blocks by independent normal values, trims to {tc.TRIM_TARGET_V:.6f} V at 27 C",
        "over the 64 codes and takes the box coefficient from -40 C to 125 C. The offset sigma is the",
        f"project's CI figure over 100 samples on the extracted core. The others are sigmas over",
        f"{len(shifts)} mismatch samples of the block benches (the headers of tc samples 1 to {len(shifts)}). The core",
        "bench expands bgr_core first, as the macro does, and with the same seed its trim codes come out",
        "within one of tc's, so its core seems to draw the macro's devices. The injector and extractor",
        "copies draw others, so no sample's curve is compared with its macro.",
        "",
        f"{'mode':<16}{'sigma':>12}  source, meaning",
    ]
    for name, owner, meaning in MODES:
        value = sigmas[name]
        text = f"{value * 1e3:9.4f} mV" if name in ("offset", "delta_vbe", "delta_vbe_ptat", "vbe_ptat") else f"{value * 100:10.4f} %"
        source = (f"offset_sigma row, 100 samples (block samples: {measured_offset * 1e3:.3f} mV)" if name == "offset"
                  else f"{len(shifts)} block samples")
        lines.append(f"{name:<16}{text:>12}  {owner}, {source}, {meaning}")
    lines += [
        "",
        f"{'population':<34}result (ppm/C)",
        f"{f'model, {args.draws} draws':<34}{summary(boxes, codes)}",
        *(f"{f'model, {label} modes only':<34}{summary(*values)}" for label, values in blocks.items()),
        f"{f'model on the {len(shifts)} block samples':<34}{summary(*zip(*direct))}",
        f"{f'transistors, tc samples 1 to {TC_SAMPLES}':<34}{summary(transistor_boxes, transistor_codes)}",
        f"{'':<34}(tc's sample curves run -40 C to 120 C every 10 K)",
        f"draws of the model above 100 ppm/C: {int(np.sum(boxes > 100))} of {args.draws}, "
        f"at an end code (0 or 63): {int(np.sum((codes == 0) | (codes == 63)))} of {args.draws}",
        "",
        "sample   tc box (code)   model on block sample (code)",
        *(f"{sample:<9}{transistors[sample][0]:7.2f} ({transistors[sample][1]:2d})" +
          (f"{direct[sample - 1][0]:14.2f} ({direct[sample - 1][1]:2d})" if sample <= len(direct) else "")
          for sample in sorted(transistors)),
        "",
        f"Output noise at tt, {noise['temperature']:g} C, 10 Hz to 100 kHz, estimated from .noise",
        "",
        "The core bench's .noise gives each device's density at vref (Ia and Ib steered off). The model",
        "drops the two steered-off cells and adds the running injector's and extractor's current noise from",
        "their own .noise runs, times the model's dVREF/dIa and dVREF/dIb "
        f"({noise['sensitivity_v_per_a'][0] / 1e3:.1f} and {noise['sensitivity_v_per_a'][1] / 1e3:.1f} kOhm).",
        "",
        f"{'contributor':<28}{'uVrms':>8}",
        *(f"{name:<28}{value:8.1f}" for name, value in noise["shares_uvrms"] if value >= 0.5),
        f"{'model total':<28}{noise['total_uvrms']:8.1f}",
        f"{'core bench alone (ngspice)':<28}{noise['core_ngspice_uvrms']:8.1f}",
        f"{'macro noise bench':<28}{float(macro_noise.group(1)):8.1f}",
    ]
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
