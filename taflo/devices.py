# ----------------------------------------------------------------------------
# devices.py  MOSFET count of each block in a netlist
# ----------------------------------------------------------------------------
"""Count the MOSFETs of each block in the netlist that a bench simulated.

    python3 -m taflo.devices NETLIST BLOCK [BLOCK ...]

Instances of other subcircuits of the netlist are counted through, so a
block's count holds the devices of its flops and gates. Each count is
printed as 'mosfets_BLOCK = N', and their sum as 'mosfets_total'.
"""

import re
import sys

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist does not hold what the count needs."""


def subcircuits(text):
    """Instance lines of each subcircuit, by lower-case name, with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    blocks, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise NetlistError(f"misplaced .subckt line: {line.strip()}")
            name = words[1].lower()
            blocks[name] = []
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(".ends outside a subcircuit")
            name = None
        elif name is not None and keyword.startswith("x"):
            blocks[name].append(words)
    if name is not None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return blocks


def instance_model(words):
    """Subcircuit or device model of an instance line: the last word before its parameters."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise NetlistError(f"instance with no model: {' '.join(words)}")
    return names[-1].lower()


def count(blocks, name, seen=()):
    """MOSFETs in one subcircuit, through the subcircuits it instantiates."""
    if name not in blocks:
        raise NetlistError(f"no subcircuit {name}")
    if name in seen:
        raise NetlistError(f"subcircuit {name} instantiates itself")
    total = 0
    for words in blocks[name]:
        model = instance_model(words)
        if MOSFET.match(model):
            total += 1
        elif model in blocks:
            total += count(blocks, model, seen + (name,))
    return total


def counts(text, names):
    """MOSFET count of each named block."""
    blocks = subcircuits(text)
    return {name: count(blocks, name.lower()) for name in names}


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m taflo.devices NETLIST BLOCK [BLOCK ...]", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as netlist:
            found = counts(netlist.read(), argv[2:])
    except (OSError, NetlistError) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"mosfets_{name} = {value}")
    print(f"mosfets_total = {sum(found.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
