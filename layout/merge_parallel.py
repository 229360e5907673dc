"""Merges the parallel fingers of a flat Magic extraction into one device each, for simulation.

Magic writes each finger of a drawn transistor as a device of its own. Fingers with the same model, sizes,
gate and bulk, and the same two other nodes in either order, are one device with m set to their number.
Each node keeps the junction area and perimeter that its fingers gave it, and every wiring capacitance
stays as extracted. The kit's mismatch scales the threshold and mobility spread of a device with m, as
for a multi-finger device in a schematic, so such a device takes one draw in place of one a finger.
"""

import sys
from pathlib import Path

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def number(text):
    text = text.lower()
    try:
        if text[-1] in SCALE:
            return float(text[:-1]) * SCALE[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise MergeError(f"{text!r} is not a number") from None


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor(words):
    """(name, drain, gate, source, bulk, model, parameters) of a transistor line, or None for any other line."""
    if len(words) < 6 or words[0][0] not in "Xx" or words[5] not in TRANSISTORS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"{words[0]} has a parameter without a value: {word}")
        name, value = word.split("=", 1)
        parameters[name.lower()] = value
    return words[0], words[1], words[2], words[3], words[4], words[5], parameters


def merged(fingers):
    """One device line for fingers that share their nodes, sizes and model."""
    name, drain, gate, source, bulk, model, parameters = fingers[0]
    count = sum(int(number(finger[6].get("m", "1"))) for finger in fingers)
    totals = dict.fromkeys(JUNCTIONS, 0.0)
    for _, finger_drain, _, _, _, _, values in fingers:
        multiple = number(values.get("m", "1"))
        # a finger drawn the other way round gives its drain junction to the device's source
        swapped = finger_drain != drain
        for key in JUNCTIONS:
            if key in values:
                side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if swapped else key
                totals[side] += multiple * number(values[key])
    kept = {key: value for key, value in parameters.items() if key != "m"}
    for key in JUNCTIONS:
        if key in parameters:
            kept[key] = f"{totals[key] / count:.6g}"
    kept["m"] = str(count)
    return " ".join([name, drain, gate, source, bulk, model] + [f"{key}={value}" for key, value in kept.items()])


def merge(text):
    """The netlist with the parallel fingers of each subcircuit merged, and how many lines went."""
    out, groups, order, inside, gone = [], {}, [], False, 0
    for line in joined_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if inside:
                raise MergeError(f"subcircuit {words[1]} starts inside another")
            inside, groups, order = True, {}, []
            out.append(line)
            continue
        if head == ".ends":
            if not inside:
                raise MergeError(".ends without .subckt")
            out.extend(merged(groups[key]) for key in order)
            inside = False
            out.append(line)
            continue
        found = transistor(words) if inside else None
        if found is None:
            out.append(line)
            continue
        _, drain, gate, source, bulk, model, parameters = found
        sizes = tuple(sorted((key, value) for key, value in parameters.items() if key not in JUNCTIONS + ("m",)))
        key = (model, gate, bulk, frozenset((drain, source)), sizes)
        if key in groups:
            groups[key].append(found)
            gone += 1
        else:
            groups[key] = [found]
            order.append(key)
    if inside:
        raise MergeError("the last subcircuit has no .ends")
    return "\n".join(out) + "\n", gone


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_parallel.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    try:
        text, gone = merge(source.read_text())
    except (MergeError, OSError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    # the first line says what wrote the file
    target.write_text(f"* {source.name} with its parallel fingers merged by layout/merge_parallel.py\n" + text)
    print(f"{target}: {gone} fingers merged into their neighbours")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
