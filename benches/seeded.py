"""Small-signal bench from a settled operating point"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from tc import OPTRAN, MeasurementError, open_bases, spiceinit_lines, write_seed

ROOT = Path(__file__).resolve().parents[1]
REQUIRED = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
INCLUDE = re.compile(r"^\.include\s+(?![/\"'])(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
# Newton, then source stepping, which both end on a converged solution; the transient fallback
# runs for 2 ns only, and a run that reaches it gives no figure
OPTRAN_SETTLED = "optran 1 0 1 1n 2n 0"
TRANSIENT_NOTE = re.compile(r"Transient op", re.IGNORECASE)
FIGURE = re.compile(r"^[a-z_][a-z0-9_]*\s*=\s*[-+0-9.]", re.IGNORECASE)


def progress(text):
    print(f"seeded: {text}", file=sys.stderr, flush=True)


def split_deck(text):
    """The circuit part of a deck (title line off) and its control block"""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
        end = next(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    except StopIteration:
        raise MeasurementError("the deck has no .control ... .endc block") from None
    if end < start:
        raise MeasurementError("the deck's .endc comes before its .control")
    circuit = INCLUDE.sub(lambda match: f'.include "{ROOT / match.group(1)}"', "\n".join(lines[1:start]))
    return circuit, lines[start + 1:end]


def run(folder, name, lines):
    """One ngspice run in folder: its standard output, and its notes (standard error)"""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, errors="replace")
    (folder / f"{name}.log").write_text(done.stdout)
    (folder / f"{name}.err").write_text(done.stderr)
    return done.stdout, done.stderr


def figures(deck_path, folder, header, netlist):
    """Output of the deck, run from every net of a first solution without the transient fallback"""
    circuit, control = split_deck(deck_path.read_text())
    if any(line.strip().lower().startswith("optran") for line in control):
        raise MeasurementError(f"{deck_path} sets its own optran, which this runner sets")
    head = [f"{deck_path.stem} seeded", f'.include "{header}"', f'.include "{netlist}"', circuit]

    # Find a first solution, by ngspice's fallbacks where Newton fails
    progress("first operating point")
    raw = folder / "first.raw"
    raw.unlink(missing_ok=True)
    run(folder, "first", head + [".control", "set num_threads=1", OPTRAN, "op", "set filetype=ascii",
                                 f"write {raw.name} all", ".endc", ".end"])
    if not raw.is_file():
        raise MeasurementError(f"no first operating point, see {folder}/first.log")
    seed = folder / "first.nodeset"
    # Hold every net: from the named nets away from 0 V alone, as tc seeds its points, Newton failed
    # at 125 C where it converged from all of them
    write_seed(raw, seed, open_bases(Path(netlist).read_text(errors="replace")), every_net=True)

    # Run the deck from that solution without the transient fallback. Newton converges from it
    # at tt; at fast_hot it does not, and source stepping settles the point instead.
    progress("deck from the first solution")
    output, notes = run(folder, "seeded", head + [f'.include "{seed}"', ".control", OPTRAN_SETTLED, *control,
                                                  ".endc", ".end"])
    if TRANSIENT_NOTE.search(notes) or TRANSIENT_NOTE.search(output):
        raise MeasurementError(f"an operating point needed the transient fallback, see {folder}/seeded.err")
    if not any(FIGURE.match(line.strip()) for line in output.splitlines()):
        raise MeasurementError(f"the deck printed no figure, see {folder}/seeded.log")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    args = parser.parse_args(argv)
    try:
        missing = [name for name in REQUIRED if not os.environ.get(name)]
        if missing:
            raise MeasurementError(f"{', '.join(missing)} not set: run under signoff")
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("\n".join(spiceinit_lines()) + "\n")
        print(figures(args.deck.resolve(), folder, Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                      Path(os.environ["SIGNOFF_NETLIST"]).resolve()))
    except (OSError, MeasurementError) as error:
        print(f"seeded: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
