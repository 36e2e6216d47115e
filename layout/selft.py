"""Extracted core without npn13G2 self-heating"""
import re
import sys

MODEL = "npn13g2"
TERMINALS = 4
PARAMETER = re.compile(r"^[a-z_][a-z0-9_]*=\S+$", re.IGNORECASE)


def cards(lines):
    """Join continuation lines, so each card is one device or one statement"""
    joined = []
    for number, line in enumerate(lines, 1):
        text = line.rstrip("\n")
        if text.startswith("+") and joined:
            joined[-1][1] += " " + text[1:].strip()
        else:
            joined.append([number, text])
    return joined


def without_self_heating(number, card):
    """The card of one npn13G2 instance with selft=0, or an error for a card that is not one"""
    tokens = card.split()
    if len(tokens) < TERMINALS + 2 or tokens[0][0].lower() != "x" or tokens[TERMINALS + 1].lower() != MODEL:
        raise ValueError(f"line {number}: npn13G2 named, but not as an instance with {TERMINALS} terminals: {card}")
    parameters = tokens[TERMINALS + 2:]
    for parameter in parameters:
        if not PARAMETER.match(parameter):
            raise ValueError(f"line {number}: cannot read the parameter '{parameter}': {card}")
    kept = [parameter for parameter in parameters if parameter.split("=")[0].lower() != "selft"]
    return " ".join(tokens[:TERMINALS + 2] + kept + ["selft=0"])


def main(source, target):
    print(f"selft: reading {source}")
    with open(source) as handle:
        lines = handle.readlines()

    # Rewrite every npn13G2 card, pass the others through
    output = []
    count = 0
    for number, card in cards(lines):
        if MODEL in card.lower() and not card.lstrip().startswith("*"):
            output.append(without_self_heating(number, card))
            count += 1
        else:
            output.append(card)
    if count == 0:
        raise ValueError(f"{source} holds no npn13G2 instance")

    # Mark the copy below the title line
    output.insert(1, "* selft=0 set on every npn13G2 by layout/selft.py")
    with open(target, "w") as handle:
        handle.write("\n".join(output) + "\n")
    print(f"selft: set selft=0 on {count} npn13G2 units in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: selft.py EXTRACTED.spice OUTPUT.spice")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as error:
        sys.exit(f"selft: {error}")
