"""On-resistance and off-state leakage of every signal-path switch, at the level it works at."""

import os
import re
import subprocess
import sys
from pathlib import Path

CELLS = ("sh_network", "mdac_network", "ladder")
SUPPLIES = {"vss", "vdda", "vddd", "0"}
# highest level each node reaches in operation; any other node is a residue node at the top of the window
LEVELS = {"vinp": 0.333, "vinn": 0.333, "bs": 0.333, "bd": 0.333, "vrefl": 0.30, "xm": 0.30, "xp": 0.30, "sum": 0.30,
          "bottom": 0.30, "dark": 0.30, "bh": 0.30, "bfd": 0.30, "bl": 0.30, "vrefh": 0.428, "ra": 0.428, "rb": 0.428}
TOP = 0.468
PROBE = 5e-3  # drain-source voltage for the on-resistance
OFF_BIAS = 0.2  # drain-source voltage across an open switch


class SwitchError(Exception):
    pass


def switches(text):
    """(cell, name, drain, source, w, l) of each nmos with neither side on a supply."""
    text = re.sub(r"\n\+", " ", text)
    found = []
    for cell in CELLS:
        match = re.search(rf"(?ims)^\.subckt\s+{cell}\s[^\n]*\n(.*?)^\.ends", text)
        if not match:
            raise SwitchError(f"the netlist has no .subckt {cell}")
        for line in match[1].split("\n"):
            words = line.split()
            if len(words) < 6 or words[5].lower() != "sg13_lv_nmos":
                continue
            drain, source = words[1].lower(), words[3].lower()
            if {drain, source} & SUPPLIES:
                continue
            sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            found.append((cell, words[0].lower(), drain, source, sizes.get("w"), sizes.get("l")))
    if not found:
        raise SwitchError("no switch was found")
    return found


def level(drain, source):
    return max(LEVELS.get(drain, TOP), LEVELS.get(source, TOP))


def deck(header, found, vdd):
    lines = [f'.include "{header}"', f"vgate on 0 {vdd}"]
    for number, (_, _, drain, source, width, length) in enumerate(found):
        volts = level(drain, source)
        lines += [f"vsource{number} s{number} 0 {volts}", f"vdrain{number} d{number} 0 {volts + PROBE}",
                  f"xon{number} d{number} on s{number} 0 sg13_lv_nmos w={width} l={length}",
                  f"vleaky{number} k{number} 0 {volts + OFF_BIAS}",
                  f"xoff{number} k{number} 0 s{number} 0 sg13_lv_nmos w={width} l={length}"]
    lines += [".control", "op"]
    lines += [f"print i(vdrain{number}) i(vleaky{number})" for number in range(len(found))]
    return "\n".join(["* switches", *lines, ".endc", ".end", ""])


def measure(folder, header, netlist, vdd):
    found = switches(Path(netlist).read_text())
    path = Path(folder) / "switches.sp"
    path.write_text(deck(header, found, vdd))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / "switches.log").write_text(log)
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b", log):
        raise SwitchError(f"ngspice failed on {path}")
    figures = []
    for number, (cell, name, drain, source, _, _) in enumerate(found):
        currents = []
        for source_name in (f"vdrain{number}", f"vleaky{number}"):
            match = re.search(rf"(?m)^i\({source_name}\)\s*=\s*(\S+)", log)
            if not match:
                raise SwitchError(f"ngspice printed no current for {source_name}")
            currents.append(abs(float(match[1])))
        if currents[0] <= 0:
            raise SwitchError(f"{cell} {name} conducts nothing")
        figures.append((f"{cell}_{name}", level(drain, source), PROBE / currents[0] / 1e3, currents[1] * 1e12))
    return figures


def main():
    try:
        figures = measure(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError, OSError, SwitchError) as error:
        print(f"switches: {error}", file=sys.stderr)
        return 1
    for name, volts, kohm, picoamps in figures:
        print(f"ron_{name}_kohm = {kohm:.4g}")
        print(f"leak_{name}_pa = {picoamps:.4g}")
        print(f"level_{name}_v = {volts:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
