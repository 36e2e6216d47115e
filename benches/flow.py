#!/usr/bin/env python3
"""Test register through the kit's stock OpenROAD flow"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_LIB = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
DESIGN = "bgr_testreg"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
DERATE = 0.05

# Worst slack of one corner on the routed design, delays derated by 5% against the check
STA_SCRIPT = """
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
puts "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
"""


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = folder / "work"
    work.mkdir(parents=True, exist_ok=True)

    # Synthesis to routed layout
    print(f"flow: running the stock flow on {DESIGN} in {work}", flush=True)
    make = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"PROJECT_ROOT={ROOT}", f"WORK_HOME={work}", "finish"]
    with open(folder / "flow.log", "w") as log:
        result = subprocess.run(make, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        sys.exit(f"flow: the flow stopped, see {folder / 'flow.log'}")
    results = work / "results" / "ihp-sg13g2" / DESIGN / "base"
    reports = work / "reports" / "ihp-sg13g2" / DESIGN / "base"

    # Routing violations from the detailed router's report, which it writes even when empty
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        sys.exit(f"flow: no detailed-route report {drc_report}")
    violations = len(re.findall(r"^\s*violation type:", drc_report.read_text(), re.MULTILINE))
    print(f"drc_violations = {violations}")

    # Setup and hold at each corner, one corner loaded at a time
    worst = None
    for corner, lib in CORNERS.items():
        script = folder / f"sta_{corner}.tcl"
        script.write_text(STA_SCRIPT.format(lib=PLATFORM_LIB / lib, odb=results / "6_final.odb",
                                            sdc=results / "6_final.sdc", spef=results / "6_final.spef",
                                            early=1 - DERATE, late=1 + DERATE))
        print(f"flow: timing at the {corner} corner", flush=True)
        run = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True)
        (folder / f"sta_{corner}.log").write_text(run.stdout + run.stderr)
        slacks = dict(re.findall(r"^(setup_slack_ns|hold_slack_ns) (-?[0-9.eE+-]+)$", run.stdout, re.MULTILINE))
        if run.returncode or len(slacks) != 2:
            sys.exit(f"flow: timing at {corner} gave no slack, see {folder / f'sta_{corner}.log'}")
        for check, value in slacks.items():
            print(f"{corner}_{check} = {float(value):.4f}")
            worst = float(value) if worst is None else min(worst, float(value))
    print(f"worst_slack_ns = {worst:.4f}")


if __name__ == "__main__":
    main()
