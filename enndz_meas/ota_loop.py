"""python3 -m enndz_meas.ota_loop DECK COPY INSTANCE NODE: writes COPY, the deck DECK without its .control section and
with the output drains of the OTA instance INSTANCE on the node NODE.

The cell is read from the netlist that the deck includes, schematic or extracted, so a fault planted in it reaches the
copy too."""

import os
import re
import sys

CELL = "enndz_ota"
OPEN_CELL = "enndz_ota_open"
DRAINS_PORT = "DRAINS"
OUTPUT_PORT = 4


class CopyError(Exception):
    pass


def logical_lines(text):
    """Netlist lines with their continuations joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def open_cell(netlist):
    """The OTA's subcircuit, renamed, with every transistor drain on its output moved onto a port of its own."""
    lines = logical_lines(netlist)
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{CELL}\s", line)]
    if len(starts) != 1:
        raise CopyError(f"{len(starts)} definitions of {CELL} in the included netlist")
    end = next((index for index in range(starts[0], len(lines)) if re.match(r"(?i)\.ends\b", lines[index])), None)
    if end is None:
        raise CopyError(f"{CELL} has no .ends")
    words = lines[starts[0]].split()[2:]
    count = next((index for index, word in enumerate(words) if "=" in word or word.lower() == "params:"), len(words))
    ports, parameters = words[:count], words[count:]
    output = ports[OUTPUT_PORT].lower()
    body, moved = [], 0
    for line in lines[starts[0] + 1:end]:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if words and words[0][0].lower() in "xmn" and len(nodes) >= 5 and re.search(r"(?i)[np]mos", nodes[-1]) \
                and nodes[0].lower() == output:
            words[1] = DRAINS_PORT
            moved += 1
        body.append(" ".join(words))
    if moved == 0:
        raise CopyError(f"no transistor of {CELL} has its drain on {ports[OUTPUT_PORT]}")
    return [" ".join([".subckt", OPEN_CELL, *ports, DRAINS_PORT, *parameters]), *body, f".ends {OPEN_CELL}"]


def copy_deck(deck, folder, instance, node):
    lines = logical_lines(deck)
    included = [match[1] for line in lines if (match := re.match(r"(?i)\.include\s+['\"]?([^'\"\s]+)", line))]
    cells = [os.path.join(folder, name) for name in included if os.path.basename(name) == "cells.spice"]
    if not cells:
        raise CopyError("the deck includes no cells.spice")
    with open(cells[0]) as file:
        cell = open_cell(file.read())
    copied, control, found = [], False, 0
    for line in lines:
        first = line.split()[0].lower() if line.split() else ""
        control = first == ".control" or control and first != ".endc"
        if control or first in (".endc", ".end"):
            continue
        if first == instance.lower():
            words = line.split()
            if words[-1].lower() != CELL:
                raise CopyError(f"{instance} is not an instance of {CELL}")
            line = " ".join([*words[:-1], node, OPEN_CELL])
            found += 1
        copied.append(line)
    if found != 1:
        raise CopyError(f"{found} instances named {instance} in the deck")
    return "\n".join([*copied, *cell, ".end"]) + "\n"


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    deck, copy, instance, node = argv
    if os.path.exists(copy):
        os.remove(copy)
    try:
        with open(deck) as file:
            text = copy_deck(file.read(), os.path.dirname(os.path.abspath(deck)), instance, node)
    except (OSError, CopyError) as error:
        print(f"Error: enndz_meas.ota_loop: {error}", file=sys.stderr)
        return 1
    with open(copy, "w") as file:
        file.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
