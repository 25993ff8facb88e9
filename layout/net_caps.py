# ENSIGN-DRIVE extracted net capacitance
import pathlib
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CapError(Exception):
    pass


def farads(text, where):
    """A SPICE value (1.5e-15, 1.5f, 1.5fF) in farads."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)[fF]?", text)
    if not match:
        raise CapError(f"{where}: {text!r} is not a capacitance")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def net_caps(text, source="netlist"):
    """Total capacitance on each net: C_net = sum of every capacitor with a terminal on it."""
    total = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise CapError(f"{source}:{number}: a capacitor needs two nets and a value: {line!r}")
        value = farads(words[3], f"{source}:{number}")
        for net in {words[1], words[2]}:
            total[net] = total.get(net, 0.0) + value
    if not total:
        raise CapError(f"{source}: no capacitor found")
    return total


def main(argv):
    if len(argv) < 3:
        raise CapError("usage: net_caps.py EXTRACTED.spice NET ...")
    path = pathlib.Path(argv[1])
    if not path.is_file():
        raise CapError(f"{path} does not exist")
    total = net_caps(path.read_text(), str(path))
    for net in argv[2:]:
        if net not in total:
            raise CapError(f"{path}: no capacitance on net {net}")
        print(f"{net} = {total[net] * 1e15:.1f} fF")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except CapError as error:
        sys.exit(f"net_caps: {error}")
