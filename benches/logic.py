#!/usr/bin/env python3
"""Test register bench in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "bgr_testreg.sv", ROOT / "benches" / "logic" / "bgr_testreg_tb.sv"]
FIGURES = ("failures", "x_after_reset")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "bgr_testreg_tb.vvp"

    # Compile, then run the self-checking bench
    print("logic: compiling the register and its bench with Icarus", flush=True)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)], check=True)
    print("logic: running the bench", flush=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    sys.stdout.write(run.stdout)

    # A bench that stopped early prints no figure, and that is a failure, not a zero
    for figure in FIGURES:
        if not re.search(rf"^{figure} = \d+$", run.stdout, re.MULTILINE):
            sys.exit(f"logic: the bench printed no {figure}")


if __name__ == "__main__":
    main()
