"""Input-referred noise of the sample-and-hold, estimated from .noise and kT/C.

ngspice has no periodic noise analysis, so each phase is frozen into a linear
network: the switches that conduct in the phase stay as transistors with their
gates at vdda, the others are removed, and a noiseless 1 Gohm resistor from
the output to xm sets the DC point of the capacitive loop.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
ACTIVE = {"p1": {"p1", "p1e"}, "p2": {"p2", "p2e"}}
# stage 1 (50 fF of Cs and 50 fF of Cf through its switches) plus comparators and wiring
STAGE_LOAD = "150f"


class NoiseError(Exception):
    pass


def subcircuit(text, name):
    """The element lines of one .subckt, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise NoiseError(f"the netlist has no .subckt {name}")
    ports = [word for word in match[1].split() if "=" not in word]
    lines = [line.strip() for line in match[2].split("\n")]
    return ports, [line for line in lines if line and line[0] not in "*."]


def frozen(lines, phase):
    """The lines of sh_core with the switches of one phase closed and all others open."""
    kept = []
    for line in lines:
        words = line.split()
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            gate = words[2].lower()
            if gate in ACTIVE[phase]:
                words[2] = "vdda"
                kept.append(" ".join(words))
            continue
        if model == "ota_sh":
            # the output reaches the network through the probe source, which measures the feedback factor
            words[5] = "amplified"
            line = " ".join(words)
        kept.append(line)
    return kept


def deck(header, netlist, ports, lines, phase):
    body = "\n".join(lines)
    probe = "v(out)" if phase == "p2" else "v(xm)"
    return f"""* sample-and-hold noise in {phase}
.include "{header}"
.include "{netlist}"
.subckt frozen {' '.join(ports)} xm xp amplified
{body}
.ends frozen
vsupa vdda 0 {{vdd}}
ven en 0 {{vdd}}
xbias vdda 0 en vbp vcp vcn bias
vrefl vrefl 0 0.3
vdark dark 0 0.3 ac 1
vsignal signal 0 0.3
rcolp signal vinp 2k noisy=0
ccolp vinp 0 1p
rcoln dark vinn 2k noisy=0
ccoln vinn 0 1p
xsh vdda 0 vinp vinn vrefl out 0 0 0 0 vdda vbp vcp vcn xm xp amplified frozen
vprobe amplified out 0 ac 0
rdcm out xm 1e9 noisy=0
rdcp xp vrefl 1e9 noisy=0
cload out vrefl {STAGE_LOAD}
.control
noise {probe} vdark dec 20 10k 100g
setplot noise2
print onoise_total
alter @vdark[acmag] = 0
alter @vprobe[acmag] = 1
ac lin 1 1meg 1meg
print mag(v(xm)/v(out))
.endc
.end
"""


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|aborted", log):
        raise NoiseError(f"ngspice failed on {path}")
    return log


def value(log, name):
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not match:
        raise NoiseError(f"ngspice printed no {name}")
    number = float(match[1])
    if not math.isfinite(number) or number <= 0:
        raise NoiseError(f"{name} is {number}")
    return number


def capacitance(folder, header, element):
    """Value of one capacitor element at this corner, from a small AC run."""
    text = f"""* one capacitor
.include "{header}"
vdrive top 0 0 ac 1
{element.split()[0]} top 0 {' '.join(element.split()[3:])}
.control
ac lin 1 1meg 1meg
print mag(i(vdrive))
.endc
.end
"""
    log = simulate(folder, "capacitor", text)
    return value(log, "mag(i(vdrive))") / (2 * math.pi * 1e6)


def island(folder, header, lines, node):
    """Sum of the capacitors on a node, by element, excluding those through the xm switch."""
    total = 0.0
    for line in lines:
        words = line.split()
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        if model in ("cap_cmim", "cparasitic") and node in (words[1].lower(), words[2].lower()):
            total += capacitance(folder, header, line)
    return total


def estimate(folder, header, netlist, temperature):
    text = Path(netlist).read_text()
    ports, lines = subcircuit(text, "sh_core")
    logs = {phase: simulate(folder, f"noise_{phase}", deck(header, netlist, ports, frozen(lines, phase), phase)) for phase in ("p1", "p2")}
    beta = value(logs["p2"], "mag(v(xm)/v(out))")
    feedback = sum(capacitance(folder, header, line) for line in lines if line.split()[0].lower().startswith("xcf") and "xm" in line.split()[1:3])
    gain = sum(capacitance(folder, header, line) for line in lines if line.split()[0].lower().startswith("xcs")) / feedback
    drawn_xm = island(folder, header, lines, "xm")
    drawn_xp = island(folder, header, lines, "xp")
    amplifier_input = feedback / beta - drawn_xm
    kt = BOLTZMANN * (temperature + 273.15)
    terms = {
        "kt_xm_uv": math.sqrt(kt / (drawn_xm + amplifier_input)) / beta / gain,
        "kt_xp_uv": math.sqrt(kt / (drawn_xp + amplifier_input)) / beta / gain,
        "ota_p1_uv": value(logs["p1"], "onoise_total") / beta / gain,
        "ota_p2_uv": value(logs["p2"], "onoise_total") / gain,
    }
    terms = {name: number * 1e6 for name, number in terms.items()}
    terms["noise_uv"] = math.sqrt(sum(number**2 for number in terms.values()))
    return terms, {"beta": beta, "gain_nominal": gain, "cxm_ff": (drawn_xm + amplifier_input) * 1e15,
                   "cxp_ff": (drawn_xp + amplifier_input) * 1e15}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        terms, facts = estimate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError, NoiseError, OSError) as error:
        print(f"sh_noise: {error}", file=sys.stderr)
        return 1
    for name, number in {**facts, **terms}.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
