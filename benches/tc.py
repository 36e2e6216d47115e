#!/usr/bin/env python3
"""Temperature coefficient after a 27 C trim"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# Typical corner's VREF at 27 C with code 100000 on the extracted core (signoff sim tc at tt), the value a production
# tester trims to
TRIM_TARGET_V = 1.196496

BITS = 6
TRIM_TEMP = 27.0
SWEEP_START = -40.0
SWEEP_STOP = 125.0
SWEEP_STEP = 5.0
OFF_STEP = 10.0

# Every point of a curve is its own operating point in its own ngspice run. DC temperature sweeps
# of the macro ran into false solutions (up to 5 mV, and in some mismatch samples volts, off
# VREF) that single operating points did not share.
# A run starts Newton from the solution of a neighbouring point (its named nets as a .nodeset):
# the trim codes from code 100000's point at 27 C, and each point of a curve from the one 5 K or
# 10 K nearer 27 C. Newton then converges in 20 to 55 iterations, where a run from the few nodes
# of NODESET takes source stepping (about 1000 iterations) or the transient fallback (about
# 7000). The first point of a corner or sample, the first point with Ia and Ib off, and a point
# where Newton alone fails start from NODESET, near the running core, as in the macro benches. Where
# Newton and source stepping fail, ngspice's own transient fallback (optran) ramps the sources up
# over 5 us and runs to 20 us in 20 ns steps. With its default of 100 ns steps over 10 us and no
# ramp it failed at slow_cold after minutes a point (the tc curves at slow_cold took 28 minutes of
# the CI run of commit 96b9555); with the ramp, a trial at slow_cold solved those points in about 8
# s each. A point still without a value is retried from a power-up transient at that temperature,
# read once VREF has settled. Gmin stepping is left out: in that run it found 30 of the 50 points it
# was tried on, and its attempt at slow_cold took 5 minutes for 4 points and found none.
NODESET = (".nodeset v(xdut.vg)={vdd-1.1} v(vref)=1.2 v(xdut.xmacro.x)=0.75 v(xdut.xmacro.y)=0.75 "
           "v(xdut.xmacro.q2)=0.7 v(xdut.xmacro.vcp)={vdd-1.6}")
OPTRAN = "optran 1 0 1 20n 20u 5u"
# Newton alone: no source stepping, and a transient fallback of 2 ns, which ngspice reports as
# finished whatever it reached. A run whose notes name a fallback gives no value.
OPTRAN_NEWTON = "optran 1 0 0 1n 2n 0"
FALLBACK_NOTE = re.compile(r"source stepping|gmin stepping|Transient op", re.IGNORECASE)
POINT_ATTEMPTS = (("op", True, ""),
                  ("tran", False, "method=gear reltol=1e-6 vntol=1e-9 abstol=1e-13"))
SEED_NODE = re.compile(r"^v\(([^()#]+)\)$")
# A seed holds the named nets away from 0 V: ngspice's .nodeset costs each iteration time in
# proportion to the nodes it holds (the whole solution took 48 ms an iteration, these about
# 80 nets 7 ms), and a net at 0 V starts there anyway. Nets that the extraction or xschem
# named, the pieces of a wire and the taps of a resistor chain, follow their neighbours.
SEED_MIN_V = 0.01
HALVED_FROM = 5.0
AUTO_NET = re.compile(r"^(net_?\d|well_)")
SETTLED_V = 10e-6
RUNNING_V = 0.5
POINT = re.compile(r"^point\s+(\S+)\s*$")
VALUE = re.compile(r"^vref_point\s*=\s*(\S+)\s*$")

# Steps of VREF smaller than this between two points of a curve keep the previous slope sign,
# so solver noise on a flat stretch is not counted as zeros of dVREF/dT.
NOISE_STEP_V = 0.2e-6

HERE = Path(__file__).resolve().parent
FIXTURE = HERE / "tc_fixture.sp"
DEFAULT_TOP = HERE.parent / "cells" / "bgr_top.spice"

REQUIRED = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class MeasurementError(Exception):
    pass


def progress(text):
    print(f"tc: {text}", file=sys.stderr, flush=True)


def grid(step):
    """Temperatures from SWEEP_START to SWEEP_STOP in steps, with both ends and the trim temperature."""
    count = int(np.floor((SWEEP_STOP - SWEEP_START) / step + 1e-9)) + 1
    return np.union1d(SWEEP_START + step * np.arange(count), [SWEEP_STOP, TRIM_TEMP])


def sweep_temperatures():
    return grid(SWEEP_STEP)


def parse_points(text, temperatures, source="the log"):
    """VREF of each solved point of a run, keyed by temperature.

    Each point prints a 'point T' line and, once its operating point is found, a 'vref_point = V'
    line. A point without a value is left out, and a run that printed no point solved none.
    """
    seen, solved, current = [], {}, None
    for line in text.splitlines():
        line = line.strip()
        point, value = POINT.match(line), VALUE.match(line)
        if point:
            if not NUMBER.fullmatch(point.group(1)):
                raise MeasurementError(f"{source} holds a garbled point line: {line}")
            current = float(point.group(1))
            seen.append(current)
        elif value:
            if current is None or current in solved:
                raise MeasurementError(f"{source} holds a value outside a point: {line}")
            if not NUMBER.fullmatch(value.group(1)) or not math.isfinite(float(value.group(1))):
                raise MeasurementError(f"{source} holds a value that is not a finite number: {line}")
            solved[current] = float(value.group(1))
    if not seen:
        return {}
    if len(seen) != len(temperatures) or not np.allclose(seen, temperatures, rtol=0, atol=1e-6):
        raise MeasurementError(f"{source} did not visit the expected temperatures")
    return {t: solved[s] for t, s in zip(temperatures, seen) if s in solved}


def box_ppm(temperatures, vref, reference=TRIM_TEMP):
    """Box coefficient in ppm/C, normalised to VREF at the reference temperature."""
    temperatures, vref = np.asarray(temperatures, float), np.asarray(vref, float)
    if len(vref) < 2 or len(vref) != len(temperatures) or np.any(np.diff(temperatures) <= 0):
        raise MeasurementError("a box coefficient needs a curve of rising temperatures")
    if not temperatures[0] <= reference <= temperatures[-1]:
        raise MeasurementError(f"{reference} C lies outside the curve")

    at_reference = np.interp(reference, temperatures, vref)
    span = temperatures[-1] - temperatures[0]
    return (vref.max() - vref.min()) / at_reference / span * 1e6


def count_zeros(vref, noise=NOISE_STEP_V):
    """Sign changes of the finite-difference slope, ignoring steps below the noise floor."""
    changes, previous = 0, 0
    for step in np.diff(np.asarray(vref, float)):
        if abs(step) < noise:
            continue
        sign = 1 if step > 0 else -1
        if previous and sign != previous:
            changes += 1
        previous = sign
    return changes


def pick_closest(target, candidates):
    """The (code, vref) pair nearest the target. The first one wins a tie."""
    return min(candidates, key=lambda pair: abs(pair[1] - target))


def search_code(vref_of_code, target, bits=BITS):
    """Successive approximation of a code whose VREF falls as the code rises, then the closer neighbour."""
    known = {}

    def measure(code):
        if code not in known:
            known[code] = vref_of_code(code)
        return known[code]

    # Set each bit from the top while VREF stays above the target
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if measure(trial) > target:
            code = trial

    # Compare with the code on the other side of the target
    neighbour = code + 1 if measure(code) > target else code - 1
    candidates = [(code, measure(code))]
    if 0 <= neighbour < 1 << bits:
        candidates.append((neighbour, measure(neighbour)))
    return pick_closest(target, candidates)


def spiceinit_lines():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MeasurementError("PDK_ROOT is not set")
    models = sorted(Path(kit, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise MeasurementError(f"no compiled models under {kit}/ihp-sg13g2/libs.tech/ngspice/osdi")
    return ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {model}" for model in models)]


def chain(temperatures, seed, solve):
    """Single points outward from the trim temperature in both directions, each from the solution
    of the point before it; solve(temperature, seed, settle) gives (value or None, solution,
    whether Newton alone converged). Once Newton alone has failed, the rest of the branch starts
    afresh and is not settled: in mismatch sample 1 at tt it failed from 70 C to 125 C, even from
    each point's own solution, and a failed attempt took 2 s to 30 s. (A seed extrapolated from
    the last two solutions of a branch was tried at tt: Newton failed from it at 100 C, where it
    converged from the solution at 95 C.) Returns the values and the solutions by temperature."""
    start = min(temperatures, key=lambda t: abs(t - TRIM_TEMP))
    upward = sorted(t for t in temperatures if t >= start)
    downward = sorted((t for t in temperatures if t < start), reverse=True)
    values, solved = {}, {}
    for branch in (upward, downward):
        guess, settle = solved.get(start, seed), True
        for temperature in branch:
            value, solution, newton = solve(temperature, guess, settle)
            if value is None:
                continue
            values[temperature] = value
            if solution is not None:
                guess = solution if newton else None
                settle = settle and newton
                solved[temperature] = solution
    return values, solved


def halved(newton, temperature, seed):
    """newton(label, temperature, seed) at temperature, and where it fails from a seed at least
    HALVED_FROM away, once more through the temperature halfway. In the model's core bench at
    fast_hot (given this chain in commit a9bba7e and then taken back), Newton failed from the
    neighbour 10 K away at most points but converged from the point's own solution."""
    value, solution = newton("", temperature, seed)
    if value is not None or abs(temperature - seed[0]) < HALVED_FROM:
        return value, solution
    middle = (temperature + seed[0]) / 2
    _, between = newton(f"_via_{middle:g}C".replace("-", "m"), middle, seed)
    if between is None:
        return None, None
    return newton("", temperature, between)


def write_seed(raw, target, open_nets, every_net=False):
    """A .nodeset file of the named nets away from 0 V in an ASCII operating-point file, or of
    every net with every_net. The dummies' open bases (open_nets) are left out: held by a
    .nodeset, an open base brings back the dummy's failure in Newton that opening it removed."""
    lines = raw.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = [lines[lines.index("Variables:") + 1 + index].split("\t")[2] for index in range(count)]
        start = lines.index("Values:") + 1
        values = [float(line.split("\t")[-1]) for line in lines[start:start + count]]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasurementError(f"{raw} is not an operating point ngspice wrote: {error}") from error
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{raw} holds {len(values)} finite values for {count} variables")
    nodes = [(match.group(1), value) for match, value in
             ((SEED_NODE.match(name), value) for name, value in zip(names, values))
             if match and match.group(1).rsplit(".", 1)[-1] not in open_nets]
    named = [f".nodeset v({node})={value:.12g}" for node, value in nodes
             if every_net or abs(value) >= SEED_MIN_V and not AUTO_NET.match(node.rsplit(".", 1)[-1])]
    if not named:
        raise MeasurementError(f"{raw} holds no node voltage")
    target.write_text("\n".join(named) + "\n")


def open_bases(netlist):
    """Nets of a netlist that only an npn13G2 base and capacitors touch, in any subcircuit."""
    statements, bases, touched = [], set(), {}
    for line in netlist.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    subcircuit = ""
    for statement in statements:
        words = statement.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            subcircuit = words[1]
        elif head == ".ends":
            subcircuit = ""
        elif not head.startswith(".") and head[0] != "c":
            nets = [word for word in words[1:] if "=" not in word]
            for net in nets:
                touched[(subcircuit, net)] = touched.get((subcircuit, net), 0) + 1
            if head[0] == "x" and len(nets) >= 5 and nets[4].lower() == "npn13g2":
                bases.add((subcircuit, nets[1]))
    return {net for subcircuit, net in bases if touched[(subcircuit, net)] == 1}


# Every run of a sample is its own ngspice process on the same header, netlist, top level and
# fixture, and only the .param line after the fixture differs. The mismatch draw is made from
# .option seed while the netlist is expanded, so every trim and curve run sees the same devices.
class Bench:
    """Decks of one corner or sample, run in SIGNOFF_DIR."""

    def __init__(self, folder, header, netlist, top, keep=False):
        self.folder, self.header, self.netlist, self.top, self.keep = Path(folder), header, netlist, top, keep
        for path in (header, netlist, top, FIXTURE):
            if not Path(path).is_file():
                raise MeasurementError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("\n".join(spiceinit_lines()) + "\n")
        # solution files by (code, comp_off, temperature), and the trim search's first one
        self.solutions, self.trim_seed = {}, None
        self.open_bases = open_bases(Path(netlist).read_text(errors="replace"))

    def points(self, name, code, comp_off, temperatures, seed=None):
        """VREF from a separate operating point at each temperature, retried where one fails.

        The points are solved outward from the trim temperature, each from the solution of the
        point before it (the first from seed, a (temperature, .nodeset file) solution, or from the
        few nodes of NODESET without one). Points left without a value go through the attempts of POINT_ATTEMPTS.
        """
        temperatures = [float(value) for value in temperatures]
        # the chain's runs take the place of the first attempt, each with its own guess
        values = self.chained_points(name, code, comp_off, temperatures, seed)
        for attempt, (mode, guess, options) in enumerate(POINT_ATTEMPTS[1:], start=2):
            missing = [t for t in temperatures if t not in values]
            if not missing:
                break
            how = "a power-up transient" if mode == "tran" else options or "no guess"
            progress(f"retrying {len(missing)} operating points of {name} with {how}")
            values |= self.solve_points(f"{name}_{attempt}", code, comp_off, missing, mode, guess, options)
        missing = [t for t in temperatures if t not in values]
        if missing:
            raise MeasurementError(f"no operating point of {name} at {', '.join(f'{t:g}' for t in missing)} C "
                                   f"in {len(POINT_ATTEMPTS)} attempts, see {self.folder}")
        table = np.array([[t, values[t]] for t in temperatures])
        # the curve stays in the run folder for the datasheet's plots
        np.savetxt(self.folder / f"{name}.txt", table, fmt="%.10g", header="temperature vref")
        return table[:, 0], table[:, 1]

    def chained_points(self, name, code, comp_off, temperatures, seed):
        """Seeded single points, outward from the trim temperature (see chain)."""
        def solve(temperature, guess, settle):
            label = f"{name}_{temperature:g}C".replace("-", "m")
            return self.solve_point(label, code, comp_off, temperature, guess, settle)

        values, solved = chain(temperatures, seed, solve)
        self.solutions |= {(code, bool(comp_off), temperature): solution for temperature, solution in solved.items()}
        return values

    def solve_point(self, name, code, comp_off, temperature, seed, settle=True):
        """One operating point, from seed's solution where given: its VREF (or None), its solution,
        and whether Newton alone converged where it was tried.

        A solution is (temperature, .nodeset file of its named nets). From a seed, Newton starts
        from those nets and must converge without ngspice's fallbacks. Where it does not, or without
        a seed, the point starts from NODESET with the fallbacks, and Newton alone then starts
        again from that point's own solution (unless settle is false).
        """
        if seed is not None:
            value, solution = halved(lambda label, at, guess: self.newton_from(f"{name}{label}", code, comp_off,
                                                                              at, guess), temperature, seed)
            if value is not None:
                return value, solution, True
        fresh = self.folder / f"{name}_fresh.nodeset"
        values = self.solve_points(f"{name}_fresh", code, comp_off, [temperature], "op", True, "", save=fresh)
        if temperature not in values:
            return None, None, False
        first = self.seed_of(temperature, fresh)
        if first is None or not settle:
            return values[temperature], first, False
        # A point from ngspice's transient fallback left VREF up to 10 uV off its operating point
        # (k1 of the start-up cell and atest had not settled), and one from source stepping up to
        # 12 uV off the line of its seeded neighbours (the model bench's macro curve at fast_hot,
        # 27 C), with its nets near 0 V where source stepping had left them. Newton from the
        # point's own named nets settles it, and the curve goes on from there.
        value, settled = self.newton_from(f"{name}_settled", code, comp_off, temperature, first)
        if value is not None:
            return value, settled, True
        return values[temperature], first, False

    def newton_from(self, name, code, comp_off, temperature, seed):
        """Newton alone from seed's named nets: VREF and the solution, or None where it fails."""
        solution = self.folder / f"{name}.nodeset"
        values = self.solve_points(name, code, comp_off, [temperature], "op", False, "",
                                   seed=seed[1], save=solution, newton_only=True)
        seed = self.seed_of(temperature, solution)
        if temperature in values and seed is not None:
            return values[temperature], seed
        return None, None

    @staticmethod
    def seed_of(temperature, solution):
        """(temperature, solution's .nodeset file), or None if it was not written."""
        return (temperature, solution) if solution.is_file() else None

    def solve_points(self, name, code, comp_off, temperatures, mode, guess, options, seed=None, save=None,
                     newton_only=False):
        bits = " ".join(f"bit_{bit}={code >> bit & 1}" for bit in range(BITS))
        lines = [
            f"tc {name}, code {code:0{BITS}b}, comp {'off' if comp_off else 'on'}, single points",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{self.top}"',
            f'.include "{FIXTURE}"',
            f".param {bits} comp_off={int(comp_off)} start_level={int(mode == 'op')}",
            ".options reltol=1e-5 vntol=1e-8 abstol=1e-12",
            # on a line of its own: of two values on one .options line, ngspice keeps the first
            f".options {options}" if options else "",
            NODESET if guess else "",
            f'.include "{seed}"' if seed is not None else "",
            ".control",
        ]
        # Reset before each point, because an operating point started from the last one failed
        # where a fresh one converged
        for temperature in temperatures:
            optran = (OPTRAN_NEWTON if newton_only else OPTRAN) if mode == "op" else ""
            lines += ["reset", optran, f"option temp={temperature:g}",
                      f'echo "point {temperature:g}"']
            # A solution with VREF below RUNNING_V is the core's off state, which the macro
            # does not reach from power-up, so it is not taken and the point is retried
            if mode == "op":
                keep = ["set filetype=ascii", f'write {save.with_suffix(".raw").name} all'] if save else []
                # the solution is written before any vector of the deck's own joins the plot
                lines += ["op", *keep, "let vref_point = v(vref)", f"if vref_point gt {RUNNING_V:g}",
                          "print vref_point", "end"]
            else:
                # vdd ramps up in 0.5 us and the kicker starts the core. The value is taken only
                # from a run that reached 40 us and in which VREF moved by less than SETTLED_V
                # over the last 10 us.
                lines += ["tran 20n 40u 0 50n uic", "let end_s = time[length(time) - 1]",
                          "meas tran vref_point avg v(vref) from=30u to=40u",
                          "meas tran vref_pp pp v(vref) from=30u to=40u",
                          "if end_s ge 39.9e-6", f"if vref_pp lt {SETTLED_V:g}", f"if vref_point gt {RUNNING_V:g}",
                          "print vref_point", "end", "end", "end"]
            lines += ["destroy all"]
        lines += [".endc", ".end"]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"

        # A point whose operating point fails prints no value and is retried, so the errors
        # of this log are not fatal on their own. ngspice's notes go to stderr and can split a
        # line of stdout, so they are kept in a log of their own.
        environment = os.environ | {"SPICE_USERINIT_DIR": str(self.folder)}
        with open(log, "w") as stream, open(log.with_suffix(".err"), "w") as notes:
            subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=environment,
                           stdin=subprocess.DEVNULL, stdout=stream, stderr=notes)
        values = parse_points(log.read_text(errors="replace"), temperatures, log)
        if newton_only and FALLBACK_NOTE.search(log.with_suffix(".err").read_text(errors="replace")):
            values = {}
        if save is not None:
            raw = save.with_suffix(".raw")
            save.unlink(missing_ok=True)
            if values and raw.is_file():
                write_seed(raw, save, self.open_bases)
            raw.unlink(missing_ok=True)
        if not self.keep:
            deck.unlink()
            for path in (log, log.with_suffix(".err")):
                path.unlink(missing_ok=True)
        return values

    def trim_vref(self, code):
        # every code after the first starts from the first code's solution at the trim temperature
        _, vref = self.points(f"tc_trim_{code:02d}", code, False, [TRIM_TEMP], seed=self.trim_seed)
        if self.trim_seed is None:
            self.trim_seed = self.solutions.get((code, False, TRIM_TEMP))
        progress(f"code {code} ({code:0{BITS}b}) gives VREF {vref[0]:.6f} V at {TRIM_TEMP:g} C")
        return vref[0]

    def curve(self, code, comp_off, temperatures):
        mode = "off" if comp_off else "on"
        # the curve starts from the trim search's solution of this code; with Ia and Ib steered
        # off, Newton did not converge from it, so that curve starts afresh
        seed = None if comp_off else self.solutions.get((code, False, TRIM_TEMP))
        temperatures, vref = self.points(f"tc_points_{code:02d}_comp_{mode}", code, comp_off, temperatures, seed)
        progress(f"solved code {code} with comp {mode} at {len(temperatures)} points: "
                 f"VREF {vref.min():.6f} V to {vref.max():.6f} V")
        return temperatures, vref


def measure_figures(bench, forced_code=None, uncompensated=True):
    """Trim, solve the curves with the compensation on and off, and return the figures in print order."""
    if forced_code is None:
        progress(f"searching the trim code toward {TRIM_TARGET_V:.4f} V")
        code, vref_trim = search_code(bench.trim_vref, TRIM_TARGET_V)
    else:
        code, vref_trim = forced_code, bench.trim_vref(forced_code)
    progress(f"trimmed to code {code} ({code:0{BITS}b})")

    # A mismatch sample takes the curve every 10 K, which halves the time of the 20-sample row
    temperatures, vref_on = bench.curve(code, False, sweep_temperatures() if uncompensated else grid(OFF_STEP))
    figures = {
        "code": code,
        "vref_trim_v": vref_trim,
        "box_ppm": box_ppm(temperatures, vref_on),
        "zeros": count_zeros(vref_on),
    }

    # The uncompensated figure is reported only, and not for mismatch samples. Where an operating
    # point with Ia and Ib steered off cannot be found it is left unprinted, and its row reads
    # not measured.
    if not uncompensated:
        return checked(figures)
    try:
        off_t, vref_off = bench.curve(code, True, grid(OFF_STEP))
    except MeasurementError as error:
        progress(f"box_off_ppm not measured: {error}")
    else:
        figures["box_off_ppm"] = box_ppm(off_t, vref_off)
    return checked(figures)


def checked(figures):
    if not all(math.isfinite(value) for value in figures.values()):
        raise MeasurementError(f"a figure is not finite: {figures}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Box coefficient of VREF after a single 27 C trim, for one corner or sample.")
    parser.add_argument("--code", type=int, help="force this trim code instead of searching")
    parser.add_argument("--keep", action="store_true", help="leave the decks and data files in SIGNOFF_DIR")
    parser.add_argument("--top", type=Path, default=DEFAULT_TOP, help="SPICE file that defines bgr_analog")
    args = parser.parse_args(argv)

    missing = [name for name in REQUIRED if not os.environ.get(name)]
    if missing:
        progress(f"{', '.join(missing)} not set; this bench runs under signoff, which sets them")
        return 2

    # Check every figure before printing any of them
    try:
        sample = os.environ.get("SIGNOFF_SEED") or "none"
        progress(f"corner {os.environ['SIGNOFF_CORNER']}, mismatch sample {sample}")
        bench = Bench(os.environ["SIGNOFF_DIR"], Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                      Path(os.environ["SIGNOFF_NETLIST"]).resolve(), args.top.resolve(), args.keep)
        figures = measure_figures(bench, args.code, uncompensated=sample == "none")
    except (MeasurementError, OSError) as error:
        progress(f"failed: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.10g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
