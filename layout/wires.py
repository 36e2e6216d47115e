"""Wiring in series with the core resistors"""
import re
import sys

import numpy

from selft import cards

# Metal's temperature coefficient, the kit's Rparasitic card
WIRE_TC1 = 3.53e-3

# rppd body and head at 27 C, the kit's nominal card
SHEET_OHMS = 260.0
WIDTH_GAIN_UM = 0.006
HEAD_OHM_UM = 35.0

# Contact share of a head that the card leaves to the extraction (rqrc, taken off rz with postsim=1)
CONTACT_OHM_UM = 4.5

# Magic's rating of a head's contacts: 15 Ohm a cut (contact pc in the kit's extraction rules), and the
# kit's rppd generator puts three cuts in a 1 um head
CUT_OHMS = 15.0
CUTS_PER_HEAD = {1.0: 3}

# Chains as (name, unit l and w in um, first net, last net, count)
CHAINS = [
    ("R1", (7.2, 1.0), "y", "q2", 6),
    ("R2", (7.2, 1.0), "vref", "r2a", 44),
    ("Ra", (50.0, 1.0), "r2b", "vbe", 7),
    ("Rb", (50.0, 1.0), "vbe", "vss", 43),
]

WIRE = re.compile(r"^Rw\S*$")
SIZE = re.compile(r"^(l|w)=([0-9.eE+-]+)(u?)$", re.IGNORECASE)


def unit_ohms(length, width):
    return SHEET_OHMS * length / (width + WIDTH_GAIN_UM) + 2 * HEAD_OHM_UM / width


def net_of(node):
    """Net of an extracted node: Magic names a wire node NET__LABELxtN or NET__a_XxtN"""
    return node.split("__")[0]


def micrometres(token):
    match = SIZE.match(token)
    value = float(match.group(2))
    return value if match.group(3) else value * 1e6


class Extraction:
    """Wire resistors and device terminals of a resistance extraction"""

    def __init__(self, path):
        self.wires = []
        self.resistors = []
        self.mos = []
        self.npn = []
        with open(path) as handle:
            lines = handle.readlines()
        for number, card in cards(lines):
            tokens = card.split()
            if not tokens or tokens[0].startswith("*") or tokens[0].startswith("."):
                continue
            name = tokens[0]
            if WIRE.match(name):
                if len(tokens) != 4:
                    raise ValueError(f"line {number}: a wire resistor needs two nodes and a value: {card}")
                self.wires.append((tokens[1], tokens[2], float(tokens[3])))
            elif name[0] in "Xx" and len(tokens) > 4 and tokens[4] == "rppd":
                sizes = {SIZE.match(token).group(1).lower(): micrometres(token) for token in tokens[5:]
                         if SIZE.match(token)}
                if set(sizes) != {"l", "w"}:
                    raise ValueError(f"line {number}: an rppd without l and w: {card}")
                self.resistors.append((tokens[1], tokens[2], sizes["l"], sizes["w"]))
            elif name[0] in "Xx" and len(tokens) > 5 and tokens[5].startswith("sg13_hv_"):
                self.mos.append((tokens[5][8:9], tokens[1], tokens[2], tokens[3]))
            elif name[0] in "Xx" and len(tokens) > 5 and tokens[5].lower() == "npn13g2":
                self.npn.append(tuple(tokens[1:4]))
        if not self.wires:
            raise ValueError(f"{path} holds no wire resistor (Rw...): not a resistance extraction")
        if not self.resistors:
            raise ValueError(f"{path} holds no rppd unit")

        # Group the wire nodes into nets
        self.parent = {}
        for a, b, _ in self.wires:
            self.parent[self.root(a)] = self.root(b)

    def root(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def nodes_of(self, net):
        """Every node of a port net (its bare name and its wire nodes)"""
        roots = {self.root(node) for node in list(self.parent) + [net] if net_of(node) == net}
        return {node for node in list(self.parent) + [net] if self.root(node) in roots}

    def transfer(self, entry, exit, sense):
        """Mean voltage of the sense nodes over that of the exit nodes, per ampere from entry to exit.
        Several entry or exit nodes share the current equally."""
        nodes = set(entry) | set(exit) | set(sense)
        roots = {self.root(node) for node in nodes}
        if len(roots) != 1:
            raise ValueError(f"the nodes {sorted(nodes)[:4]} are not joined by wires")
        members = sorted(node for node in self.parent if self.root(node) in roots) or sorted(nodes)
        index = {node: position for position, node in enumerate(members)}
        size = len(members)
        conductance = numpy.zeros((size, size))
        for a, b, ohms in self.wires:
            if a in index and b in index and a != b:
                g = 1.0 / max(ohms, 1e-6)
                i, j = index[a], index[b]
                conductance[i, i] += g
                conductance[j, j] += g
                conductance[i, j] -= g
                conductance[j, i] -= g
        current = numpy.zeros(size)
        for node in entry:
            current[index[node]] += 1.0 / len(entry)
        for node in exit:
            current[index[node]] -= 1.0 / len(exit)

        # Ground the first member, the net is connected so the rest is regular
        voltage = numpy.zeros(size)
        voltage[1:] = numpy.linalg.solve(conductance[1:, 1:], current[1:]) if size > 1 else []
        mean = lambda group: sum(voltage[index[node]] for node in group) / len(group)
        return mean(sense) - mean(exit)

    def chain(self, first, last, length, width, count, taken=()):
        """Units of one resistor chain from net first to net last, each as (entry node, exit node),
        leaving out the units of chains already taken"""
        units = [(a, b) for a, b, l, w in self.resistors
                 if abs(l - length) < 1e-3 and abs(w - width) < 1e-3 and self.root(a) != self.root(b)
                 and (a, b) not in taken and (b, a) not in taken]
        start = self.nodes_of(first)
        end = self.nodes_of(last)
        order = []
        used = set()
        here = start
        while True:
            step = [(a, b) if a in here else (b, a) for a, b in units
                    if (a in here or b in here) and (a, b) not in used]
            if len(step) != 1:
                raise ValueError(f"chain from {first}: {len(step)} units continue after {len(order)}, expected one")
            order.append(step[0])
            used.update({step[0], step[0][::-1]})
            if step[0][1] in end:
                break
            here = {node for node in self.parent if self.root(node) == self.root(step[0][1])} | {step[0][1]}
            if len(order) > count:
                break
        if len(order) != count:
            raise ValueError(f"chain from {first} to {last} has {len(order)} units, the schematic {count}")
        return order


def terminals(devices, net_nodes, position):
    return [device[position] for device in devices if device[position] in net_nodes]


def report(extraction, chains=CHAINS):
    """Series wiring of each chain in Ohm: its joins, its ends as the circuit uses them, and the
    contacts of its heads, which belong to the resistor, as the kit's card leaves them to the
    extraction and as Magic rates them"""
    rows = {}
    taken = set()
    for name, (length, width), first, last, count in chains:
        order = extraction.chain(first, last, length, width, count, taken)
        taken.update(order)
        joins = sum(extraction.transfer([order[k][1]], [order[k + 1][0]], [order[k][1]])
                    for k in range(count - 1))
        rows[name] = (count * unit_ohms(length, width), joins, order[0][0], order[-1][1],
                      2 * count * CONTACT_OHM_UM / width, 2 * count * CUT_OHMS / CUTS_PER_HEAD[width])

    nodes = extraction.nodes_of
    transfer = extraction.transfer
    pmos = [device[1:] for device in extraction.mos if device[0] == "p"]
    drains = lambda net: [d for d, g, s in pmos if d in nodes(net) and g in nodes("vcp")]
    gates = lambda net: [g for d, g, s in pmos if g in nodes(net)]
    npn = lambda net, terminal: terminals(extraction.npn, nodes(net), terminal)

    # R1: y from MC2 to R1, sensed at the pair's gates, and the foot to Q2, less the same on x
    def r1_ends(head, foot):
        return (transfer(drains("y"), [head], gates("y")) + transfer([foot], npn("q2", 0), [foot])
                - transfer(drains("x"), npn("x", 0), gates("x")))

    # R2: vref from MC3, sensed at the port, the foot to the r2a port, and r2b's port to Q3
    def r2_ends(head, foot):
        return (transfer(drains("vref"), [head], ["vref"]) + transfer([foot], ["r2a"], [foot])
                + transfer(["r2b"], npn("r2b", 0), ["r2b"]))

    # Ra and Rb meet where Q3's base taps off, and the tap carries only base current, so the join from
    # Ra's foot to Rb's head is split at the tap
    def ra_ends(head, foot):
        rb_head = rows["Rb"][2]
        return (transfer([head], npn("r2b", 0), [head]) + transfer([foot], [rb_head], [foot])
                - transfer([foot], [rb_head], npn("vbe", 1)))

    def rb_ends(head, foot):
        ra_foot = rows["Ra"][3]
        return transfer([ra_foot], [head], npn("vbe", 1)) + transfer([foot], npn("vss", 2), [foot])

    ends = {"R1": r1_ends, "R2": r2_ends, "Ra": ra_ends, "Rb": rb_ends}
    return [(name, nominal, joins, ends[name](head, foot), contacts, extracted)
            for name, (nominal, joins, head, foot, contacts, extracted) in rows.items()]


def with_temperature_coefficient(source, target):
    """Copy of the extraction with the metal's coefficient on every wire resistor"""
    count = 0
    output = []
    with open(source) as handle:
        for line in handle:
            tokens = line.split()
            if tokens and WIRE.match(tokens[0]):
                line = f"{line.rstrip()} tc1={WIRE_TC1}\n"
                count += 1
            output.append(line)
    with open(target, "w") as handle:
        handle.writelines(output)
    return count


def main(source, target):
    print(f"wires: reading {source}")
    extraction = Extraction(source)
    print("wires: Ohm at 27 C; metal is the joins and ends less the heads' contacts as Magic rates them,")
    print("wires: excess is that rating less the contact share that the kit's card leaves to the extraction")
    print(f"{'chain':6} {'nominal':>10} {'joins':>9} {'ends':>9} {'contacts':>9} {'metal':>9} {'share':>8}"
          f" {'excess':>9} {'share':>8}")
    for name, nominal, joins, ends, contacts, extracted in report(extraction):
        metal = joins + ends - extracted
        excess = extracted - contacts
        print(f"{name:6} {nominal:10.0f} {joins:9.2f} {ends:9.2f} {extracted:9.2f} {metal:9.2f} "
              f"{100 * metal / nominal:7.3f}% {excess:9.2f} {100 * excess / nominal:7.3f}%")
    count = with_temperature_coefficient(source, target)
    print(f"wires: tc1={WIRE_TC1} on {count} wire resistors in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: wires.py RC_EXTRACTED.spice OUTPUT.spice")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError, numpy.linalg.LinAlgError) as error:
        sys.exit(f"wires: {error}")
