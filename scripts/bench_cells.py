#!/usr/bin/env python3
"""Copies leaf cells from their xschem netlists into a deck that cannot include them.

The sign-off drops every .include of a deck in a configuration of kind analog,
so a bench of a drawn block carries the blocks around it as copies. The copies
sit between two marker lines; --write renews them and --check fails when they
differ from the netlists.
"""

import argparse
import sys

BEGIN = "* begin of cells copied from their schematics by scripts/bench_cells.py"
END = "* end of copied cells"


def subckt(text):
    """Subcircuit text of one xschem netlist, which keeps its .subckt line as a comment."""
    header = None
    body = []
    for line in text.splitlines():
        stripped = line.strip()
        if line.startswith("**.subckt "):
            if header is not None:
                raise ValueError("more than one subcircuit")
            header = line[2:].split()
        elif not stripped or stripped.startswith("*") or stripped.lower() == ".end":
            continue
        elif stripped.startswith("."):
            raise ValueError(f"control line in a leaf cell: {stripped}")
        else:
            body.append(line.rstrip())
    if header is None or len(header) < 3:
        raise ValueError("no subcircuit line")
    if not body:
        raise ValueError(f"no devices in {header[1]}")
    name = header[1]
    return "\n".join([" ".join(header), *body, f".ends {name}"])


def block(paths):
    parts = [BEGIN]
    for path in paths:
        with open(path) as netlist:
            parts.append(subckt(netlist.read()))
    parts.append(END)
    return "\n".join(parts)


def replace(deck, new_block):
    """The deck with the text between its markers replaced."""
    if deck.count(BEGIN) != 1 or deck.count(END) != 1:
        raise ValueError("the deck needs exactly one pair of copy markers")
    start = deck.index(BEGIN)
    end = deck.index(END) + len(END)
    if end < start:
        raise ValueError("copy markers out of order")
    return deck[:start] + new_block + deck[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("netlists", nargs="+")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--write", action="store_true", help="renew the copies in the deck")
    action.add_argument("--check", action="store_true", help="fail if the copies are out of date")
    args = parser.parse_args(argv)

    with open(args.deck) as file:
        deck = file.read()
    renewed = replace(deck, block(args.netlists))
    if args.write:
        if renewed != deck:
            with open(args.deck, "w") as file:
                file.write(renewed)
        return 0
    if renewed != deck:
        print(f"{args.deck}: copied cells differ from {' '.join(args.netlists)}; "
              f"run scripts/bench_cells.py {args.deck} {' '.join(args.netlists)} --write")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
