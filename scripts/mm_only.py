#!/usr/bin/env python3
"""Mismatch of one block only"""

import argparse
import re
import sys

DEVICES = {"sg13_hv_nmos": "mos", "sg13_hv_pmos": "mos", "npn13g2": "npn", "rppd": "rppd", "cap_cmim": "cap"}
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


def model_of(line):
    """Last field of an instance line that is not a parameter."""
    return [field for field in line.split() if "=" not in field][-1].lower()


def silence(lines, keeps, source):
    """Lines with mm_ok=0 on every kit device that keeps(block, instance, kind) leaves off.

    Returns the lines, the names (block:instance) of the devices that keep their mismatch, and
    the count switched off. A line this cannot follow stops the script.
    """
    defined = {SUBCKT.match(line).group(1).lower() for line in lines if SUBCKT.match(line)}
    if any(line.startswith("+") for line in lines):
        sys.exit(f"mm_only: {source} has continuation lines, which this script does not follow")
    block, kept, switched, written = None, [], 0, []
    for line in lines:
        if SUBCKT.match(line):
            block = SUBCKT.match(line).group(1).lower()
        elif ENDS.match(line):
            block = None
        elif line[:1].lower() == "x":
            model = model_of(line)
            if model not in DEVICES:
                if model not in defined:
                    sys.exit(f"mm_only: unknown device {model} in {line}")
            elif re.search(r"\bmm_ok\s*=", line, re.IGNORECASE):
                sys.exit(f"mm_only: mm_ok already set in {line}")
            elif keeps(block, line.split()[0], DEVICES[model]):
                kept.append(f"{block}:{line.split()[0]}")
            else:
                line += " mm_ok=0"
                switched += 1
        written.append(line)
    return written, kept, switched


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy a netlist with mm_ok=0 on every device outside one block.")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("block", help="subcircuit whose devices keep their mismatch, or 'none'")
    parser.add_argument("--kinds", default="mos,npn,rppd,cap",
                        help="device kinds that keep their mismatch inside the block (default: all)")
    args = parser.parse_args(argv)
    kinds = set(args.kinds.split(","))
    if not kinds <= set(DEVICES.values()):
        sys.exit(f"mm_only: unknown kind in {args.kinds}")

    lines = open(args.netlist).read().splitlines()
    defined = {SUBCKT.match(line).group(1).lower() for line in lines if SUBCKT.match(line)}
    if args.block != "none" and args.block.lower() not in defined:
        sys.exit(f"mm_only: {args.netlist} defines no subcircuit {args.block}")

    # Switch off every device outside the block and every other kind inside it
    written, kept, switched = silence(lines, lambda block, _, kind: block == args.block.lower() and kind in kinds,
                                      args.netlist)

    with open(args.output, "w") as stream:
        stream.write("\n".join(written) + "\n")
    print(f"mm_only: {len(kept)} devices of {args.block} ({args.kinds}) keep their mismatch, "
          f"{switched} set to mm_ok=0, in {args.output}", file=sys.stderr)
    if args.block != "none" and not kept:
        sys.exit("mm_only: no device keeps its mismatch")


if __name__ == "__main__":
    main()
