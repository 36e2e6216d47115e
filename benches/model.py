#!/usr/bin/env python3
"""Python model of VREF(T) against the whole macro"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))

import bgr_model as model  # noqa: E402
import tc  # noqa: E402
from tc import MeasurementError  # noqa: E402

CODE = 0b100000
CORE_FIXTURE = HERE / "model_core.sp"
INJECT_FIXTURE = HERE / "model_inject.sp"
EXTRACT_FIXTURE = HERE / "model_extract.sp"
PARAMETERS = "model_blocks.json"

# Every 10 K from -40 C to 120 C, then 125 C and the trim temperature
TEMPERATURES = np.union1d(np.arange(-40.0, 121.0, 10.0), [tc.TRIM_TEMP, tc.SWEEP_STOP])

NOISE_SWEEP = "dec 10 10 100k"
NOISE_AGREEMENT = 0.01

NODESET = (".nodeset v(vg)={vdd-1.1} v(vref)=1.2 v(x)=0.75 v(y)=0.75 v(q2)=0.7 "
           "v(vcp)={vdd-1.6}")
SOLVER = ".options reltol=1e-5 vntol=1e-8 abstol=1e-12"

# Core bench values, each the name printed in the log and its ngspice expression
CORE_VALUES = {
    "core_vref": "v(vref)",
    "core_vbe": "v(vbe)",
    "core_x": "v(x)",
    "core_y": "v(y)",
    "core_q2": "v(q2)",
    "core_r2a": "v(r2a)",
    "core_r2b": "v(r2b)",
    "core_vg": "v(vg)",
    "core_vcp": "v(vcp)",
    "core_i_out": "i(vladder)",
    "core_divider_current": "i(vunit_divider)",
    "core_ladder_current": "i(vunit_ladder)",
}
UNIT_V = 0.02
CELL_VALUES = {"cell_on": "i(vmeter_on)", "cell_off": "i(vmeter_off)"}
POINT = re.compile(r"^point\s+(\S+)\s*$")
VALUE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = tc.NUMBER

REQUIRED = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def parse_values(text, temperatures, names, source="the log"):
    """Named values of each solved point of a run, keyed by temperature.

    Each point prints a 'point T' line, then once solved a 'name = value' line for each name.
    A point that printed none of them is left out. One that printed some, a name twice or a
    value that is not a finite number is garbled and fails.
    """
    seen, solved, current = [], {}, None
    names = set(names)
    for line in text.splitlines():
        line = line.strip()
        point, value = POINT.match(line), VALUE.match(line)
        if point:
            if not NUMBER.fullmatch(point.group(1)):
                raise MeasurementError(f"{source} holds a garbled point line: {line}")
            current = float(point.group(1))
            if current in solved:
                raise MeasurementError(f"{source} visits {current:g} C twice")
            seen.append(current)
            solved[current] = {}
        elif value and value.group(1) in names:
            name, number = value.groups()
            if current is None or name in solved[current]:
                raise MeasurementError(f"{source} holds a value outside a point: {line}")
            if not NUMBER.fullmatch(number) or not math.isfinite(float(number)):
                raise MeasurementError(f"{source} holds a value that is not a finite number: {line}")
            solved[current][name] = float(number)
    if not seen:
        return {}
    if len(seen) != len(temperatures) or not np.allclose(seen, temperatures, rtol=0, atol=1e-6):
        raise MeasurementError(f"{source} did not visit the expected temperatures")
    result = {}
    for temperature, point in zip(temperatures, seen):
        if solved[point] and set(solved[point]) != names:
            missing = ", ".join(sorted(names - set(solved[point])))
            raise MeasurementError(f"{source} lacks {missing} at {point:g} C")
        if solved[point]:
            result[temperature] = solved[point]
    return result


def read_spectrum(path):
    """Frequency and density columns that ngspice's wrdata wrote."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read the spectrum {path}: {error}") from error
    if table.shape[1] != 2 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} is not a spectrum of two finite columns")
    return table[:, 0], table[:, 1]


def read_raw(path):
    """Vectors of an ASCII raw file of real values, by name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    head, marker, body = text.partition("\nValues:\n")
    lines = head.splitlines()
    counts = {line.split(":")[0]: line.split(":", 1)[1].strip() for line in lines if ":" in line}
    try:
        variables, points = int(counts["No. Variables"]), int(counts["No. Points"])
        start = lines.index("Variables:") + 1
        names = [line.split("\t")[2] for line in lines[start:start + variables]]
        table = np.array(body.split(), dtype=float).reshape(points, variables + 1)[:, 1:]
    except (KeyError, ValueError, IndexError) as error:
        raise MeasurementError(f"{path} is not an ASCII raw file of real values: {error}") from error
    if not marker or len(names) != variables or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} is garbled")
    return dict(zip(names, table.T))


# Noise groups of the core bench
# The core bench's noise run asks ngspice for every device's contribution (its points per summary
# set to 1), and the groups add them in quadrature.
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
NEIGHBOURS = {"xtrim": "trim ladder", "xstartup": "start-up cell", "xtestmux": "test multiplexer",
              "xinject": "injector, steered off", "xextract": "extractor, steered off"}
STEERED_OFF = {"injector, steered off", "extractor, steered off"}
CHAIN_ENDS = {frozenset({"y", "q2"}): "R1", frozenset({"vref", "r2a"}): "R2, fixed part",
              frozenset({"r2b", "vbe"}): "Ra", frozenset({"vbe", "vss"}): "Rb",
              frozenset({"vgo", "rl"}): "op-amp load RL", frozenset({"cz", "o1"}): "Miller zero Rz"}
COLLECTORS = {"x": "Q1", "q2": "Q2", "r2b": "Q3"}


def core_roles(netlist):
    """Role of each device of bgr_core, keyed by instance name, from the nets it joins."""
    lines, inside, ports = [], False, set()
    for line in Path(netlist).read_text().splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1).lower() == "bgr_core":
            inside, ports = True, set(match.group(2).lower().split())
        elif inside and line.lower().startswith(".ends"):
            break
        elif inside and line[:1].lower() == "x":
            lines.append(line.lower().split())
    if not lines:
        raise MeasurementError(f"{netlist} holds no bgr_core")

    devices = {}
    for fields in lines:
        nets = [field for field in fields[1:] if "=" not in field]
        devices[fields[0]] = (nets[-1], nets[:-1])

    # Join rppd units into chains through inner nets that two rppd ends share and nothing else
    ends, others = {}, set()
    for name, (kind, nets) in devices.items():
        if kind == "rppd":
            for net in nets[:2]:
                ends.setdefault(net, []).append(name)
        else:
            others.update(nets)
    parent = {name: name for name, (kind, _) in devices.items() if kind == "rppd"}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for net, members in ends.items():
        if net not in ports and net not in others and len(members) == 2:
            parent[root(members[0])] = root(members[1])
    chains = {}
    for name in parent:
        chains.setdefault(root(name), []).append(name)

    roles = {}
    for members in chains.values():
        nets = [net for member in members for net in devices[member][1][:2]]
        outer = frozenset(net for net in nets if nets.count(net) == 1) or frozenset(nets)
        role = CHAIN_ENDS.get(outer, "dummy rppd units" if outer <= {"vss"} else "other rppd units")
        roles |= {member: role for member in members}

    for name, (kind, nets) in devices.items():
        if kind == "rppd":
            continue
        if kind == "npn13g2":
            roles[name] = COLLECTORS.get(nets[0], "dummy npn13G2 units")
        elif kind.startswith("sg13_hv_"):
            drain, gate, source = nets[:3]
            ends_of = {drain, source}
            if gate in ("x", "y"):
                roles[name] = "op-amp input pair"
            elif gate in ("pd", "pd_b"):
                roles[name] = "power-down switches"
            elif gate == "nb" and ends_of & {"fa", "fb"}:
                roles[name] = "op-amp folding sinks"
            elif gate == "da":
                roles[name] = "op-amp PMOS load"
            elif gate == "ncas" and ends_of & {"da", "o1"}:
                roles[name] = "op-amp fold cascodes"
            elif gate == "o1":
                roles[name] = "op-amp second stage"
            elif gate == "vg" and ends_of & {"m1", "m2"}:
                roles[name] = "mirror legs MP1 and MP2"
            elif gate == "vg" and "m3" in ends_of:
                roles[name] = "output leg MP3"
            elif gate == "vcp" and ends_of & {"m1", "m2", "m3"}:
                roles[name] = "leg cascodes"
            else:
                roles[name] = "op-amp bias legs"
        else:
            roles[name] = "other core devices"
    return roles


def device_totals(names):
    """Noise vectors of whole devices, leaving out each device's own sources."""
    known = set(names)
    totals = []
    for name in names:
        if not any(name[index] in "_ " and name[:index] in known for index in range(len(name))):
            totals.append(name)
    return totals


def group_noise(vectors, roles):
    """Output noise densities of the core bench summed in quadrature by group."""
    prefix = "onoise_"
    names = [name[len(prefix):] for name in vectors if name.startswith(prefix) and name != "onoise_spectrum"]
    groups = {}
    for name in device_totals(names):
        path = name.split(".")[1:]
        if len(path) >= 2 and path[0] == "xcore":
            group = roles.get(path[1], "core wiring and shunts")
        elif path and path[0] in NEIGHBOURS:
            group = NEIGHBOURS[path[0]]
        else:
            group = "bench sources"
        groups[group] = groups.get(group, 0) + vectors[prefix + name] ** 2
    if not groups:
        raise MeasurementError("the noise run holds no device's contribution")
    return {group: np.sqrt(power) for group, power in groups.items()}


class Blocks:
    """Block benches of one corner or sample, run in SIGNOFF_DIR."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        for path in (header, netlist, CORE_FIXTURE, INJECT_FIXTURE, EXTRACT_FIXTURE):
            if not Path(path).is_file():
                raise MeasurementError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("\n".join(tc.spiceinit_lines()) + "\n")

    def run(self, name, lines, allow_errors=False):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        environment = os.environ | {"SPICE_USERINIT_DIR": str(self.folder)}
        with open(log, "w") as stream, open(log.with_suffix(".err"), "w") as notes:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=environment,
                                  stdin=subprocess.DEVNULL, stdout=stream, stderr=notes)
        text = log.read_text(errors="replace")
        remarks = log.with_suffix(".err").read_text(errors="replace")
        failed = re.search(r"^\s*Error", text + "\n" + remarks, re.MULTILINE | re.IGNORECASE)
        if not allow_errors and (done.returncode or failed):
            raise MeasurementError(f"ngspice stopped on {deck}, see {log}")
        return text

    def deck_head(self, title, fixture, extra=()):
        return [title, f'.include "{self.header}"', f'.include "{self.netlist}"', f'.include "{fixture}"',
                *extra, SOLVER]

    # Core among its neighbours
    def core(self, temperatures):
        values = {}
        for attempt, (mode, guess, options) in enumerate(tc.POINT_ATTEMPTS, start=1):
            missing = [t for t in temperatures if t not in values]
            if not missing:
                break
            if attempt > 1:
                progress(f"retrying {len(missing)} operating points of the core bench with a power-up transient")
            values |= self.core_points(f"core_{attempt}", missing, mode, guess, options)
        missing = [t for t in temperatures if t not in values]
        if missing:
            raise MeasurementError(f"no operating point of the core bench at {', '.join(f'{t:g}' for t in missing)} C, "
                                   f"see {self.folder}")
        return values

    def core_points(self, name, temperatures, mode, guess, options):
        lines = self.deck_head("model core bench, code 100000, Ia and Ib steered off, single points", CORE_FIXTURE,
                               [f".param start_level={int(mode == 'op')} unit_v={UNIT_V:g}"])
        # the retry's options after the solver's line, which would otherwise override them
        lines += [f".options {options}" if options else "", NODESET if guess else "", ".control"]
        names = " ".join(CORE_VALUES)
        for temperature in temperatures:
            lines += ["reset", tc.OPTRAN if mode == "op" else "", f"option temp={temperature:g}",
                      f'echo "point {temperature:g}"']
            # Take no off-state solution, as tc does
            if mode == "op":
                lines += ["op", *(f"let {key} = {expression}" for key, expression in CORE_VALUES.items()),
                          f"if core_vref gt {tc.RUNNING_V:g}", f"print {names}", "end"]
            else:
                lines += ["tran 20n 40u 0 50n uic", "let end_s = time[length(time) - 1]",
                          *(f"meas tran {key} avg {expression} from=30u to=40u" for key, expression in CORE_VALUES.items()),
                          "meas tran vref_pp pp v(vref) from=30u to=40u",
                          "if end_s ge 39.9e-6", f"if vref_pp lt {tc.SETTLED_V:g}",
                          f"if core_vref gt {tc.RUNNING_V:g}", f"print {names}", "end", "end", "end"]
            lines += ["destroy all"]
        lines += [".endc", ".end"]
        text = self.run(name, lines, allow_errors=True)
        return parse_values(text, temperatures, CORE_VALUES, self.folder / f"{name}.log")

    # The noise run leaves out the ramped transient fallback (tc.OPTRAN). At tt it found the
    # same operating point as ngspice's default fallback, but 195 uVrms against 163 uVrms, and an
    # AC transimpedance from q2 to vref of 26 kOhm against 47 kOhm from two operating points.
    def core_noise(self, temperature):
        raw = self.folder / "core_noise.raw"
        raw.unlink(missing_ok=True)
        lines = self.deck_head("model core bench noise, code 100000, Ia and Ib steered off", CORE_FIXTURE,
                               [f".param unit_v={UNIT_V:g}", NODESET])
        lines += [".control", "set filetype=ascii", f"option temp={temperature:g}",
                  f'echo "point {temperature:g}"', "op", "let core_vref = v(vref)", "print core_vref", "destroy all",
                  f"noise v(vref) vvdd {NOISE_SWEEP} 1", "setplot noise1", f"write {raw.name}", "setplot noise2",
                  "let noise_total = onoise_total", "print noise_total", ".endc", ".end"]
        text = self.run("core_noise", lines)
        point = parse_values(text, [temperature], ["core_vref"], "the core noise log")
        if not point or point[temperature]["core_vref"] < tc.RUNNING_V:
            raise MeasurementError("the core noise run found no running core")
        total = re.search(r"^noise_total\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not total:
            raise MeasurementError("the core noise run printed no total")
        return read_raw(raw), float(total.group(1))

    # Injector and extractor on the core's bias
    def cell(self, name, fixture, pin, core, temperatures, noise_temperature):
        lines = self.deck_head(f"model {name} bench, held at the core bench's nodes", fixture)
        lines += [".control"]
        for temperature in temperatures:
            point = core[temperature]
            lines += [f"option temp={temperature:g}", f"alter vvg dc = {point['core_vg']:.10g}",
                      f"alter vvcp dc = {point['core_vcp']:.10g}", f"alter v{pin} dc = {point['core_' + pin]:.10g}",
                      f'echo "point {temperature:g}"', "op",
                      *(f"let {key} = {expression}" for key, expression in CELL_VALUES.items()),
                      f"print {' '.join(CELL_VALUES)}", "destroy all"]
        spectrum = self.folder / f"{name}_noise.txt"
        spectrum.unlink(missing_ok=True)
        point = core[noise_temperature]
        lines += [f"option temp={noise_temperature:g}", f"alter vvg dc = {point['core_vg']:.10g}",
                  f"alter vvcp dc = {point['core_vcp']:.10g}", f"alter v{pin} dc = {point['core_' + pin]:.10g}",
                  f"noise v(current_on) vvdd {NOISE_SWEEP}", "setplot noise1", f"wrdata {spectrum.name} onoise_spectrum",
                  ".endc", ".end"]
        text = self.run(name, lines)
        values = parse_values(text, temperatures, CELL_VALUES, self.folder / f"{name}.log")
        if len(values) != len(temperatures):
            raise MeasurementError(f"the {name} bench missed operating points, see {self.folder}")
        current = np.array([values[t]["cell_on"] - values[t]["cell_off"] for t in temperatures])
        return current, read_spectrum(spectrum)


def core_of(temperatures, curves):
    """The model's core from the core bench's curves, keyed as CORE_VALUES without their prefix."""
    try:
        values = {name: np.asarray(curves[name], float) for name in
                  ("vref", "vbe", "x", "y", "q2", "r2a", "r2b", "i_out", "divider_current", "ladder_current")}
    except KeyError as error:
        raise MeasurementError(f"the core bench gave no {error.args[0]}") from error
    divider, ladder = values.pop("divider_current"), values.pop("ladder_current")
    if np.any(divider <= 0) or np.any(ladder <= 0):
        raise MeasurementError("a kit resistor unit of the core bench carries no current")
    return model.Core(temperature=temperatures, code=CODE, divider_unit=UNIT_V / divider, ladder_unit=UNIT_V / ladder,
                      **values)


def blocks_of(record):
    """Core, Ia and Ib of a record that the bench wrote."""
    return core_of(record["temperature"], record["core"]), np.asarray(record["ia"], float), np.asarray(record["ib"], float)


def measure(folder, header, netlist, temperature, compare=True):
    blocks = Blocks(folder, header, netlist)
    temperatures = [float(t) for t in np.union1d(TEMPERATURES, [temperature])]

    # Simulate the core among its neighbours
    progress(f"core bench, {len(temperatures)} operating points from {temperatures[0]:g} C to {temperatures[-1]:g} C")
    points = blocks.core(temperatures)
    curves = {key[len("core_"):]: [points[t][key] for t in temperatures] for key in CORE_VALUES}
    core = core_of(temperatures, curves)

    # Simulate the injector and the extractor on the core's nodes
    progress("injector and extractor benches on the core's bias")
    ia, ia_noise = blocks.cell("inject", INJECT_FIXTURE, "x", points, temperatures, temperature)
    ib, ib_noise = blocks.cell("extract", EXTRACT_FIXTURE, "q2", points, temperatures, temperature)

    # Run the model
    solution = model.solve(core, ia, ib)
    code, vref_trim = model.trim(core, ia, ib, tc.TRIM_TARGET_V)
    trimmed = model.solve(core, ia, ib, code=code)
    index = core.at(tc.TRIM_TEMP)
    figures = {
        "model_box_ppm": tc.box_ppm(temperatures, trimmed.vref),
        "model_code": code,
        "model_zeros": tc.count_zeros(trimmed.vref),
        "model_box_100000_ppm": tc.box_ppm(temperatures, solution.vref),
    }

    # Compare with the whole macro's operating points at code 100000
    if compare:
        progress(f"whole macro, {len(temperatures)} operating points at code {CODE:06b}")
        bench = tc.Bench(folder, header, netlist, tc.DEFAULT_TOP)
        _, macro = bench.points("macro", CODE, False, temperatures)
        error, worst = model.largest_error(solution.vref, macro)
        figures = {"err_mv": error * 1e3, "err_at_c": temperatures[worst], **figures,
                   "macro_box_100000_ppm": tc.box_ppm(temperatures, macro)}
        residual = (solution.vref - macro) * 1e3
        progress("model - macro (mV): " + " ".join(f"{t:g}:{r:+.3f}" for t, r in zip(temperatures, residual)))
    else:
        macro = None

    # Estimate the output noise from the block benches
    progress(f"core noise at {temperature:g} C")
    vectors, ngspice_total = blocks.core_noise(temperature)
    frequency = vectors["frequency"]
    groups = group_noise(vectors, core_roles(netlist))
    core_total = model.integrate(frequency, np.sqrt(sum(density ** 2 for density in groups.values())))
    if abs(core_total / ngspice_total - 1) > NOISE_AGREEMENT:
        raise MeasurementError(f"the core's noise groups add up to {core_total:.4g} V against ngspice's {ngspice_total:.4g} V")
    contributions = {group: density for group, density in groups.items() if group not in STEERED_OFF}
    into_x, out_of_q2 = model.sensitivity(core, ia, ib, temperature)
    for label, (cell_frequency, density), gain in (("injector, Ia", ia_noise, into_x), ("extractor, Ib", ib_noise, out_of_q2)):
        if len(cell_frequency) != len(frequency) or not np.allclose(cell_frequency, frequency, rtol=1e-6):
            raise MeasurementError(f"the {label} spectrum has other frequencies than the core's")
        contributions[label] = abs(gain) * density
    total, shares = model.output_noise(frequency, contributions)
    figures["model_vn_uvrms"] = total * 1e6

    # Report the main parameters at 27 C
    figures |= {
        "vos_mv": core.offset[index] * 1e3,
        "ptat_ua": core.i_out[index] * 1e6,
        "vbe3_v": core.vbe[index],
        "multiplier": core.multiplier[index],
        "gain": core.gain[index],
        "nf": core.emission[index],
        "ia_125_na": ia[core.at(tc.SWEEP_STOP)] * 1e9,
        "ib_m40_na": ib[core.at(tc.SWEEP_START)] * 1e9,
    }
    progress(f"noise at {temperature:g} C, 10 Hz to 100 kHz: " + ", ".join(f"{name} {rms * 1e6:.1f}" for name, rms in shares[:6])
             + " uVrms")

    record = {
        "temperature": temperatures, "code": CODE, "trim_code": code, "vref_trim": vref_trim,
        "core": curves,
        "ia": ia.tolist(), "ib": ib.tolist(), "model_vref": solution.vref.tolist(),
        "model_terms": {name: values.tolist() for name, values in solution.terms.items()},
        "macro_vref": None if macro is None else macro.tolist(),
        "noise": {"temperature": temperature, "frequency": frequency.tolist(), "total_uvrms": total * 1e6,
                  "core_ngspice_uvrms": ngspice_total * 1e6,
                  "shares_uvrms": [[name, rms * 1e6] for name, rms in shares],
                  "sensitivity_v_per_a": [into_x, out_of_q2]},
        "figures": figures,
    }
    (Path(folder) / PARAMETERS).write_text(json.dumps(record, indent=1) + "\n")
    return figures


def checked(figures):
    if not all(math.isfinite(value) for value in figures.values()):
        raise MeasurementError(f"a figure is not finite: {figures}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model of VREF(T) from block benches, against the whole macro.")
    parser.parse_args(argv)
    missing = [name for name in REQUIRED if not os.environ.get(name)]
    if missing:
        progress(f"{', '.join(missing)} not set; this bench runs under signoff, which sets them")
        return 2

    # A mismatch sample's block benches draw other devices than its macro, so the two are not compared
    try:
        sample = os.environ.get("SIGNOFF_SEED") or "none"
        progress(f"corner {os.environ['SIGNOFF_CORNER']}, mismatch sample {sample}")
        start = os.times()
        figures = checked(measure(os.environ["SIGNOFF_DIR"], Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                                  Path(os.environ["SIGNOFF_NETLIST"]).resolve(), float(os.environ["SIGNOFF_TEMP"]),
                                  compare=sample == "none"))
        spent = os.times()
        progress(f"{spent.children_user + spent.children_system - start.children_user - start.children_system:.0f} s "
                 "of ngspice CPU time")
    except (MeasurementError, model.ModelError, OSError, ValueError) as error:
        progress(f"failed: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.10g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
