"""Netlists with mismatch on one device group"""
import argparse
import pathlib
import re
import sys

from mm_only import silence


# Match groups against CELL:INSTANCE, the instance without its leading X, as mm_only names them
OP_AMP_REST = r"MPT|MCT|MNC[AB]|MPS|MRL|Cc(_\d+)?|RL_\d+|Rz_\d+|MPNB|MNB|MPNC|MNNC|MNV|MPV"
OP_AMP = rf"MP[AB]_\d+|MPL[AB]|MNS[AB]|{OP_AMP_REST}"
GROUPS = {
    "all": r".*",
    "pair": r"bgr_core:MP[AB]_\d+",
    "sinks": r"bgr_core:MNS[AB]",
    "loads": r"bgr_core:MPL[AB]",
    "cascodes": r"bgr_core:MNC[AB]",
    "opamp_rest": rf"bgr_core:({OP_AMP_REST})",
    "core_outside_opamp": rf"bgr_core:(?!({OP_AMP})$).*",
    "other_leaves": r"(?!bgr_core:).*",
}


def write_group(source, target, pattern):
    """copy every netlist, mm_ok=0 on each kit instance outside the group"""
    target.mkdir(parents=True, exist_ok=True)
    kept, silenced = [], 0
    for netlist in sorted(source.glob("*.spice")):
        lines, kept_here, switched = silence(
            netlist.read_text().splitlines(),
            lambda block, instance, _: re.fullmatch(pattern, f"{block}:{instance[1:]}") is not None, netlist)
        (target / netlist.name).write_text("\n".join(lines) + "\n")
        kept += kept_here
        silenced += switched
    return kept, silenced


def write_config(root, group_folder, config):
    """copy of the configuration on the group's schematics, without the drawn core"""
    text = (root / "signoff/bandgap.toml").read_text()
    text = re.sub(r'schematic = "build/netlist/\{cell\}\.spice"',
                  f'schematic = "{group_folder.relative_to(root)}/netlist/{{cell}}.spice"', text)
    text = re.sub(r'\n(#[^\n]*\n)*\[\[cell\]\]\nname = "bgr_core"\n(\w+ = [^\n]*\n)*', "\n", text)
    if "[[cell]]" in text or "build/netlist/" in text:
        sys.exit("mismatch_groups: the configuration no longer has the expected library or cell entries")
    config.write_text(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("groups", nargs="+", choices=sorted(GROUPS))
    parser.add_argument("--root", default=".")
    args = parser.parse_args()
    root = pathlib.Path(args.root).resolve()

    for group in args.groups:
        folder = root / "build/mismatch" / group
        kept, silenced = write_group(root / "build/netlist", folder / "netlist", GROUPS[group])
        if not kept:
            sys.exit(f"mismatch_groups: group {group} matches no instance")
        write_config(root, folder, root / "build/mismatch" / f"{group}.toml")
        print(f"{group}: mismatch on {len(kept)} instances, off on {silenced}")


if __name__ == "__main__":
    main()
