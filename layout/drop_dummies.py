"""Copies signoff's extraction of a cell without its shorted dummy MOSFETs, for faster simulation.

A dummy has drain, gate and source on one rail, so it carries no current; its junction and wiring
capacitance to that rail stay in the netlist as extracted.
"""

import re
import sys


def shorted(card):
    words = card.split()
    return (words[0].upper().startswith("X") and len(words) > 5 and re.search(r"__[np]fet_", words[5])
            and words[1] == words[2] == words[3] == words[4])


def main(source, target):
    cards = open(source).read().splitlines()
    if not any(card.lower().startswith(".subckt") for card in cards):
        sys.exit(f"{source} holds no subcircuit")
    kept = [card for card in cards if not shorted(card)]
    with open(target, "w") as out:
        out.write(f"* {source} less {len(cards) - len(kept)} shorted dummies, written by layout/drop_dummies.py\n")
        out.write("\n".join(kept) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: drop_dummies.py EXTRACTED.spice OUT.spice")
    main(*sys.argv[1:])
