"""Wiring capacitance of the joint of sh_core, from the extracted core less its two extracted cells."""

import re
import sys
from pathlib import Path

EXTRACTED = Path("build/extracted")
# each net of the joint and its name in the amplifier and in the network
JOINT = {"xm": ("inn", "xm"), "xp": ("inp", "xp"), "out": ("out", "out")}


class JointError(Exception):
    pass


def wiring(path, cell):
    """Total capacitance of each net over the plain capacitors of one extracted subcircuit, in farads."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise JointError(f"can't read {path}: {error}")
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
    if not match:
        raise JointError(f"{path} has no .subckt {cell}")
    totals = {}
    for line in match[0].splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise JointError(f"can't parse the line '{line}' of {path}")
        try:
            value = float(words[3])
        except ValueError:
            raise JointError(f"can't parse the line '{line}' of {path}")
        for net in words[1:3]:
            totals[net.lower()] = totals.get(net.lower(), 0.0) + value
    if not totals:
        raise JointError(f"{path} holds no wiring capacitance")
    return totals


def joint(folder=EXTRACTED):
    core = wiring(folder / "sh_core.spice", "sh_core")
    amplifier = wiring(folder / "ota_sh.spice", "ota_sh")
    network = wiring(folder / "sh_network.spice", "sh_network")
    result = {}
    for net, (inside_amplifier, inside_network) in JOINT.items():
        if net not in core:
            raise JointError(f"the extracted core has no wiring on {net}")
        result[net] = core[net] - amplifier.get(inside_amplifier, 0.0) - network.get(inside_network, 0.0)
    return result


def main():
    try:
        result = joint(Path(sys.argv[1]) if len(sys.argv) > 1 else EXTRACTED)
    except JointError as error:
        print(f"joint: {error}", file=sys.stderr)
        return 1
    for net, value in result.items():
        print(f"joint_{net}_ff = {value * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
