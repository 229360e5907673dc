"""Input-referred noise of the sample-and-hold, from .noise of each phase frozen into a linear network."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ACTIVE = {"p1": {"p1", "p1e"}, "p2": {"p2", "p2e"}}
TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos"}
CAPACITORS = {"cap_cmim", "cparasitic"}
# The summing nodes on the amplifier's inputs, by name. Sign-off's extraction keeps the schematic's net names.
ISLANDS = ("xm", "xp")
# The p1 load's plate floats in p2 behind switches that are open there, which leaves the operating point without a
# solution at tt and ss_cold, so it is held at vrefl, where its level changes nothing. Both the extraction and the
# flattened schematic name it so.
PLATE = "xnetwork_bl"
# what the test circuit ties each port of sh_core to, with the clocks low and run high
TOP = {"vdda": "vdda", "vss": "0", "vinp": "vinp", "vinn": "vinn", "vrefl": "vrefl", "out": "out", "p1": "0", "p1e": "0",
       "p2": "0", "p2e": "0", "run": "vdda", "vbp": "vbp", "vcp": "vcp", "vcn": "vcn"}
# stage 1 on the S/H output, from the product's own cell, with the cells it is built of
STAGE = Path(__file__).resolve().parent.parent / "circuits" / "stage.spice"
LOAD_CELLS = ("mdac", "mdac_network", "ota_st", "comparator", "restore", "ladder", "bias")
# what the load circuit ties each port of stage 1 to, with stage 1's own names as in the pipeline
STAGE_PORTS = {"vdda": "vdda", "vddd": "vddd", "vss": "0", "in": "sh", "out": "residue", "vrefh": "vrefh",
               "vrefl": "vrefl", "llow": "l3", "lhigh": "l5", "t1": "t1", "t0": "t0", "ps": "p2", "pse": "reset",
               "pa": "amplify", "lat": "latch", "vbp": "vbp", "vcp": "vcp", "vcn": "vcn"}
# Stage 1 samples the S/H output in p2. In p1 its input switches are open and its reset switch stays closed
# instead of amplifying, which loads the output alike and gives its summing node a DC level. Its comparators
# sit latched in both, because with the latch clock low their set-reset latches settle at the metastable
# point, whose gain corrupts a small-signal analysis. These are the loop bench's states.
CLOCKS = {"p1": {"p1": "{vdd}", "p2": "0", "reset": "{vdd}", "amplify": "0", "latch": "{vddd}"},
          "p2": {"p1": "0", "p2": "{vdd}", "reset": "{vdd}", "amplify": "0", "latch": "{vddd}"}}
# The loads' amplifier, comparators and switches add noise of their own, which is stage 1's. ngspice lists each
# device's density at the output, so the devices of this instance are left out of the sums exactly, while the
# loads keep their whole small-signal network.
LOAD = "xload"
# offset storage on Cf at the end of p1, subtracted at the end of p2
HALF_PERIOD = 25e-9
# the trailing 1 makes ngspice list each source's density
SWEEP = "dec 40 1k 100g 1"
# the probe integrates the island charge on 1 fF, so its voltage is q / 1 fF
INTEGRATOR = 1e-15
PROBE_FREQUENCY = 1e6
INJECTION = 1e-9
# suffixes of the noise sources ngspice names, by kind: 1/f (PSP's main and edge flicker, resistor 1/f),
# gate tunnelling shot noise, and PSP's induced gate noise
SOURCES = {"flicker": ("flicker", "1overf"), "leak": ("igs", "igd", "igb"), "gate": ("igig",)}
# the leak current's density is read where the frozen islands integrate it
LEAK_FREQUENCY = 1e5
# The frozen islands have no DC path, and the input pair's gate current pulled them and the output far from the
# channel's levels through resistors. Noiseless inductors give the DC paths instead, which no current can pull and
# which are open across the whole sweep (6e12 Ohm at 1 kHz).
HOLD = 1e9
# In range, the p1 output is vrefl + 5 old - new, from 32 mV below vrefl to 0.16 V above it when a full-scale
# sample is followed by zero. The estimate takes it at vrefl and at that top, and in both the p2 output is at vrefl.
P1_LEVELS = {"vrefl": 0.0, "top": 0.16}
REFERENCE = 0.3
# farthest the output and islands may sit from the levels they were given
LEVEL_TOLERANCE = 3e-3


class NoiseError(Exception):
    pass


def subcircuit(text, name):
    """Ports and element lines of one .subckt, continuation lines joined and comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise NoiseError(f"the netlist has no .subckt {name}")
    ports = [word.lower() for word in match[1].split() if "=" not in word]
    lines = [line.split("$")[0].strip() for line in match[2].split("\n")]
    return ports, [line for line in lines if line and line[0] not in "*."]


def model(line):
    """The model or subcircuit of an x line, 'c' or 'r' for a plain capacitor or resistor."""
    if line[0].lower() in "cr":
        return line[0].lower()
    words = [word for word in line.split()[1:] if "=" not in word]
    if not words:
        raise NoiseError(f"can't parse the line '{line}'")
    return words[-1].lower()


def nodes(line):
    words = [word.lower() for word in line.split()[1:] if "=" not in word]
    if line[0].lower() in "cr":
        return words[:2]
    return words[:-1]


def flatten(text, name, prefix="", wiring=None):
    """Element lines of one .subckt with every subcircuit of the netlist expanded.

    Inner nets take the instance's name as a prefix, x1_n, as in the sign-off's extracted netlists, which are
    flat already and pass through unchanged.
    """
    ports, lines = subcircuit(text, name)
    wiring = wiring or {port: port for port in ports}
    defined = {found.lower() for found in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}

    def net(node):
        return wiring.get(node, f"{prefix}{node}")

    flat = []
    for line in lines:
        words = line.split()
        kind = model(line)
        terminals = nodes(line)
        renamed = [net(node) for node in terminals]
        if words[0][0].lower() == "x" and kind in defined:
            inner, _ = subcircuit(text, kind)
            if len(inner) != len(terminals):
                raise NoiseError(f"the line '{line}' doesn't fit .subckt {kind}")
            flat += flatten(text, kind, f"{prefix}{words[0].lower()}_", dict(zip(inner, renamed)))
            continue
        parameters = [word for word in words[1:] if "=" in word]
        if kind in ("c", "r"):
            values = [word for word in words[3:] if "=" not in word]
            flat.append(" ".join([f"{prefix}{words[0]}", *renamed, *values, *parameters]))
        else:
            flat.append(" ".join([f"{prefix}{words[0]}", *renamed, kind, *parameters]))
    return flat


def clock(line):
    """The clock of a switch, or None for a device that no phase gates."""
    if model(line) not in TRANSISTORS:
        return None
    gate = nodes(line)[1]
    return gate if any(gate in clocks for clocks in ACTIVE.values()) else None


def freeze(lines, phase, probes=(), far=None):
    """Element lines with the switches of one phase closed, the other switches removed.

    A clocked PMOS is kept with its gate low in the phase whose clock is low, and removed in its own.

    probes names the nodes whose switch gets a 0 V source in series. far collects, for each probed
    node, the switch's other terminal.
    """
    kept = []
    for line in lines:
        kind = model(line)
        if kind not in TRANSISTORS | CAPACITORS | {"c", "r"}:
            raise NoiseError(f"can't freeze the line '{line}'")
        gate = clock(line)
        if gate is None:
            kept.append(line)
            continue
        words = line.split()
        # a PMOS conducts while its clock is low
        if kind == "sg13_lv_pmos":
            if gate not in ACTIVE[phase]:
                words[2] = "0"
                kept.append(" ".join(words))
            continue
        if gate not in ACTIVE[phase]:
            continue
        words[2] = "vdda"
        for node in probes:
            for side, other in ((1, 3), (3, 1)):
                if words[side].lower() == node:
                    if node in far:
                        raise NoiseError(f"more than one switch conducts on {node} in {phase}")
                    far[node] = words[other].lower()
                    words[side] = f"{node}_switch"
                    kept.append(f"vcharge_{node} {node}_switch {node} 0")
        kept.append(" ".join(words))
    missing = [node for node in probes if node not in far]
    if missing:
        raise NoiseError(f"no switch conducts on {', '.join(missing)} in {phase}")
    return kept


def charge_probe(minus, plus, ratio):
    """Lines that integrate i(vcharge_minus) - ratio i(vcharge_plus) onto node charge.

    The current-controlled sources and the integrator are noiseless, so each source in the
    circuit is counted once, in the charge it moves through the switches.
    """
    return [f"fcharge_{minus} 0 charge vcharge_{minus} 1",
            f"fcharge_{plus} 0 charge vcharge_{plus} {-ratio:.9g}"]


def integrator():
    return [f"cintegrator charge 0 {INTEGRATOR:.9g}", "rintegrator charge 0 1e13 noisy=0"]


def loads(phase, stage_ports):
    """The channel's loads on the S/H output sh, frozen for one phase."""
    if any(port not in STAGE_PORTS for port in stage_ports):
        raise NoiseError(f"stage has a port the load circuit doesn't tie: {' '.join(stage_ports)}")
    clocks = [f"v{name} {name} 0 {level}" for name, level in CLOCKS[phase].items()]
    return [".subckt channel_loads sh vdda vddd vrefh vrefl",
            "* clocks frozen for the phase",
            *clocks,
            # A bias cell and ladder of their own keep the stage's noise and load off the S/H's bias lines, as in the
            # loop bench. The S/H's bias gives under 0.3% of either phase's noise power at tt, so a shared one would
            # change no figure visibly.
            "xbias vdda 0 vdda vbp vcp vcn bias",
            "xladder vrefh vrefl l2 l3 l4 l5 l6 vdda 0 ladder",
            f"xstage1 {' '.join(STAGE_PORTS[port] for port in stage_ports)} stage",
            "* column-foot wiring",
            "xwsh sh 0 cparasitic c=15f",
            # The restore's flags sit with their latches in reset in both phases, as in most of p2. Latched, their
            # regenerative pairs left the p2 deck at ss_cold without an operating point. Only the first stage's
            # gate loads sh, whatever the latch holds.
            "* flags of the restore",
            "xrestore vdda vddd 0 sh vrefh vrefl l2 l6 p1 p2 0 vdda restored vbp restore",
            ".ends channel_loads"]


def load_probe():
    """Control lines that print the susceptance of the loads behind vload, driven by the current source iqout on out."""
    return [f"alter @iqout[acmag] = {INJECTION:g}", f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
            "let load_imag = imag(i(vload) / v(out))", "print load_imag"]


def deck(header, netlist, core, phase, ratio=None, stage=STAGE, level=0.0):
    """One phase's frozen core in its test circuit, loaded as in the channel.

    level is the p1 output above vrefl, which Ch holds across it.
    """
    core_ports, lines = core
    if any(port not in TOP for port in core_ports):
        raise NoiseError(f"sh_core has a port the test circuit doesn't drive: {' '.join(core_ports)}")
    stage_ports, _ = subcircuit(Path(stage).read_text(), "stage")
    far = {}
    probed = ISLANDS if phase == "p1" else ()
    body = freeze(lines, phase, probed, far)
    if phase == "p1":
        body += charge_probe(*ISLANDS, ratio)
        # The xm island and Ch's plate on it float at DC, so Ch is held at the output's level above them.
        # The xp switch already goes to vrefl.
        body += [f"lhold out hold {HOLD:g}", f"vhold hold {far['xm']} {level:.9g}"]
    extra = integrator()
    output = "v(charge)"
    if phase == "p2":
        if PLATE not in {node for line in body for node in nodes(line)}:
            raise NoiseError(f"sh_core has no net {PLATE}")
        body.append(f"lplate {PLATE} vrefl {HOLD:g}")
        extra += [f"lholdm out xm {HOLD:g}", f"lholdp xp vrefl {HOLD:g}"]
        output = "v(out)"
    newline = "\n"
    return f"""* sample-and-hold noise in {phase}
.include "{header}"
.include "{netlist}"
.include "{stage}"
.subckt frozen_core {' '.join(core_ports)} xm xp charge
{newline.join(body)}
.ends frozen_core
{newline.join(loads(phase, stage_ports))}
vsupa vdda 0 {{vdd}}
vsupd vddd 0 {{vddd}}
ven en 0 {{vdd}}
xbias vdda 0 en vbp vcp vcn bias
vrefl vrefl 0 {REFERENCE:g}
vrefh vrefh 0 0.428
vdark dark 0 {REFERENCE:g} ac 1
vsignal signal 0 {REFERENCE:g}
* the column model is the source's, so its resistors are noiseless here
rcolp signal vinp 2k noisy=0
ccolp vinp 0 1p
rcoln dark vinn 2k noisy=0
ccoln vinn 0 1p
xsh {' '.join(TOP[port] for port in core_ports)} xm xp charge frozen_core
iqm 0 xm 0 ac 0
iqp 0 xp 0 ac 0
iqout 0 out 0 ac 0
* the source measures the current into the loads
vload out sh 0
{LOAD} sh vdda vddd vrefh vrefl channel_loads
{newline.join(extra)}
.control
set num_threads=1
set filetype=ascii
op
let level_out = v(out)
let level_xm = v(xm)
let level_xp = v(xp)
print level_out level_xm level_xp
noise {output} vdark {SWEEP}
setplot noise1
write spectra_{phase}.raw
setplot noise2
print onoise_total
alter @vdark[acmag] = 0
alter @iqm[acmag] = {INJECTION:g}
ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}
let out_xm_real = real(v(out))
let out_xm_imag = imag(v(out))
print out_xm_real out_xm_imag
alter @iqm[acmag] = 0
alter @iqp[acmag] = {INJECTION:g}
ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}
let out_xp_real = real(v(out))
let out_xp_imag = imag(v(out))
print out_xp_real out_xp_imag
alter @iqp[acmag] = 0
{newline.join(load_probe())}
.endc
.end
"""


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?mi)^\s*error\b|timestep too small|aborted|singular matrix", log):
        raise NoiseError(f"ngspice failed on {path}")
    return log


def value(log, name, positive=True):
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not match:
        raise NoiseError(f"ngspice printed no {name}")
    number = float(match[1])
    if not math.isfinite(number) or (positive and number <= 0):
        raise NoiseError(f"{name} is {number}")
    return number


def spectra(path, excluded=LOAD):
    """Frequency, and the squared output densities of all sources and of each group in SOURCES.

    ngspice lists each device's total, then its sources as the total's name and a suffix. Names can
    repeat (PSP calls its main and edge 1/f sources both flicker), so vectors are taken by position.
    The devices inside the instance excluded are left out of every sum.
    """
    try:
        text = Path(path).read_text()
        head, _, values = text.partition("Values:")
        count = int(re.search(r"No\. Variables:\s*(\d+)", head)[1])
        points = int(re.search(r"No\. Points:\s*(\d+)", head)[1])
        names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", head.partition("\nVariables:")[2])
        numbers = [float(word) for word in values.split()]
    except (OSError, TypeError, ValueError) as error:
        raise NoiseError(f"can't read {path}: {error}")
    if len(names) != count or len(numbers) != points * (count + 1) or points < 2:
        raise NoiseError(f"{path} is incomplete")
    table = np.array(numbers).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds a non-finite density")
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise NoiseError(f"{path} is no noise spectrum")
    devices = {name for name in names if name.startswith("onoise_")} - {"onoise_spectrum"}
    totals = [column for column, name in enumerate(names) if name in devices and name.rpartition("_")[0] not in devices]
    every = sum(table[:, column] ** 2 for column in totals)
    listed = table[:, names.index("onoise_spectrum")] ** 2
    if not totals or not np.allclose(every, listed, rtol=1e-6, atol=0):
        raise NoiseError(f"the devices listed in {path} don't add up to its total")

    def kept(name):
        # onoise_, a device letter and a dot come before the instance path
        return name.partition(".")[2].split(".")[0] != excluded

    total = sum((table[:, column] ** 2 for column in totals if kept(names[column])), np.zeros(points))
    result = {"frequency": table[:, 0], "total": total}
    result.update({group: np.zeros(points) for group in SOURCES})
    for column, name in enumerate(names):
        stem, _, suffix = name.rpartition("_")
        if stem not in devices or not kept(name):
            continue
        for group, suffixes in SOURCES.items():
            if suffix.lower() in suffixes:
                result[group] += table[:, column] ** 2
    return result


def integrate(frequency, density):
    return float(np.trapezoid(density, frequency))


def weighted(frequency, density, delay=HALF_PERIOD):
    """Integral of density times 4 sin^2(pi f delay), the transfer of a difference of two samples delay apart."""
    fine = np.geomspace(frequency[0], frequency[-1], 400000)
    # linear in density between log-spaced points, exact enough for a 1/f slope at 40 points a decade
    spectrum = np.interp(np.log(fine), np.log(frequency), density)
    return float(np.trapezoid(spectrum * 4 * np.sin(np.pi * fine * delay) ** 2, fine))


def root_sum_square(numbers):
    return math.sqrt(sum(number**2 for number in numbers))


def capacitances(folder, header, lines, xm="xm"):
    """Cs and Cf at this corner, from one AC run of their elements.

    Cs are the capacitors from xm to a plate with a p1 switch to vinp, Cf those to a plate with a p2 switch to out,
    the extracted wiring between the same nets included.
    """
    plates = {"cs": set(), "cf": set()}
    for line in lines:
        if model(line) not in TRANSISTORS:
            continue
        drain, gate, source = nodes(line)[:3]
        for plate, other in ((drain, source), (source, drain)):
            if gate in ACTIVE["p1"] and other == "vinp":
                plates["cs"].add(plate)
            if gate in ACTIVE["p2"] and other == "out":
                plates["cf"].add(plate)
    elements = {"cs": [], "cf": []}
    for line in lines:
        if model(line) not in CAPACITORS | {"c"} or xm not in nodes(line):
            continue
        other = [node for node in nodes(line) if node != xm]
        for name in elements:
            if other and other[0] in plates[name]:
                elements[name].append(line)
    if not elements["cs"] or not elements["cf"]:
        raise NoiseError("can't find Cs and Cf on the xm island")
    drives, probes = [], []
    for name, group in elements.items():
        for index, line in enumerate(group):
            words = line.split()
            node = f"{name}{index}"
            drives.append(f"v{node} {node} 0 0 ac 1")
            drives.append(f"{words[0]}_{node} {node} 0 {' '.join(words[3:])}")
            probes.append(f"mag(i(v{node}))")
    text = f"""* capacitors of the xm island
.include "{header}"
{chr(10).join(drives)}
.control
set num_threads=1
ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}
print {' '.join(probes)}
.endc
.end
"""
    log = simulate(folder, "capacitors", text)
    result = {}
    for name, group in elements.items():
        result[name] = sum(value(log, f"mag(i(v{name}{index}))") for index in range(len(group))) / (2 * math.pi * PROBE_FREQUENCY)
    return result["cs"], result["cf"]


def worst_case(cases):
    """The p1 level whose estimate is the largest, which gives every term."""
    if not cases:
        raise NoiseError("no p1 level was estimated")
    return max(cases, key=lambda name: cases[name]["noise_uv"])


def check_levels(log, phase, level=0.0):
    """The output's and islands' operating point, which must sit at the levels the deck gave them."""
    wanted = {"out": REFERENCE + level, "xm": REFERENCE, "xp": REFERENCE}
    found = {node: value(log, f"level_{node}") for node in wanted}
    for node, target in wanted.items():
        if abs(found[node] - target) > LEVEL_TOLERANCE:
            raise NoiseError(f"{node} sits at {found[node]:.4f} V in {phase}, not at {target:.4f} V")
    return found


def load_capacitance(log):
    """The capacitance of the loads at the probe frequency, from the current into them per volt of the output."""
    return value(log, "load_imag") / (2 * math.pi * PROBE_FREQUENCY)


def transfer(log, name):
    """Output per unit charge injected, from the AC run's current into the island."""
    response = complex(value(log, f"{name}_real", positive=False), value(log, f"{name}_imag", positive=False))
    return response * 2j * math.pi * PROBE_FREQUENCY / INJECTION


def leak_density(spectrum, cf):
    """Density of the gate current into the islands, from the p2 output it drives through Cf."""
    index = int(np.searchsorted(spectrum["frequency"], LEAK_FREQUENCY))
    if index >= len(spectrum["frequency"]):
        raise NoiseError("the p2 sweep ends below the leak frequency")
    frequency = spectrum["frequency"][index]
    return spectrum["leak"][index] * (2 * math.pi * frequency * cf) ** 2


def terms(charge, white, flicker, leak, cs, gain, delay=HALF_PERIOD):
    """Input-referred terms in uV.

    charge is the integrated square of the p1 charge difference on the probe, white and flicker those of the
    p2 output, leak the one-sided density of the gate current into the islands in A^2/Hz.
    """
    result = {
        "p1_charge_uv": math.sqrt(charge) * INTEGRATOR / cs,
        "p2_uv": math.sqrt(white) / gain,
        "flicker_uv": math.sqrt(flicker) / gain,
        # white current integrated on a frozen island for the hold time
        "leak_uv": math.sqrt(leak * delay / 2) / cs,
    }
    result = {name: number * 1e6 for name, number in result.items()}
    result["noise_uv"] = root_sum_square(result.values())
    return result


def estimate(folder, header, netlist):
    text = Path(netlist).read_text()
    core_ports, _ = subcircuit(text, "sh_core")
    for cell in LOAD_CELLS:
        subcircuit(text, cell)
    lines = flatten(text, "sh_core")
    seen = {node for line in lines for node in nodes(line)}
    missing = [island for island in ISLANDS if island not in seen]
    if missing:
        raise NoiseError(f"sh_core has no net {', '.join(missing)}")
    core = (core_ports, lines)
    # p2 first, whose charge transfers give the ratio of the p1 charge difference
    log_p2 = simulate(folder, "noise_p2", deck(header, netlist, core, "p2"))
    check_levels(log_p2, "p2")
    from_xm = transfer(log_p2, "out_xm")
    from_xp = transfer(log_p2, "out_xp")
    ratio = -(from_xp / from_xm).real
    if not 0.5 < ratio < 2:
        raise NoiseError(f"the xp island moves the output {ratio:.3g} times as much as the xm island")
    p2 = spectra(folder / "spectra_p2.raw")
    if not np.any(p2["flicker"] > 0):
        raise NoiseError("the p2 noise plot holds no 1/f source")
    cs, cf = capacitances(folder, header, lines)
    gain = cs / cf
    # The 1/f part of the charge frozen in p1 is the stored offset, which the weighted p2 term counts, so both
    # phase terms drop the sources named flicker. ngspice lists each source's density, so this split is exact, where
    # integrating from a corner frequency would leave the pair's 1/f above it in the white terms. The probe doesn't
    # see the gate tunnelling current that enters the islands, so its shot noise reads as a charge rising as 1/f^2
    # below the loop's band. It is dropped from both phases and counted for the hold time alone.
    white = integrate(p2["frequency"], p2["total"] - p2["flicker"] - p2["leak"])
    flicker = weighted(p2["frequency"], p2["flicker"])
    leak = leak_density(p2, cf)
    cases = {}
    for name, level in P1_LEVELS.items():
        log_p1 = simulate(folder, f"noise_p1_{name}", deck(header, netlist, core, "p1", ratio, level=level))
        value(log_p1, "onoise_total")
        check_levels(log_p1, "p1", level)
        p1 = spectra(folder / "spectra_p1.raw")
        charge = integrate(p1["frequency"], p1["total"] - p1["flicker"] - p1["leak"])
        result = terms(charge, white, flicker, leak, cs, gain)
        without = terms(charge - integrate(p1["frequency"], p1["gate"]), white - integrate(p2["frequency"], p2["gate"]),
                        flicker, leak, cs, gain)
        result["noise_without_induced_gate_uv"] = without["noise_uv"]
        cases[name] = (result, load_capacitance(log_p1))
    worst = worst_case({name: case[0] for name, case in cases.items()})
    result, load_p1 = cases[worst]
    facts = {
        "ratio_xm_xp": ratio,
        "charge_gain": abs(from_xm) * cf,
        "cs_ff": cs * 1e15,
        "cf_ff": cf * 1e15,
        "gain_nominal": gain,
        "flicker_unweighted_uv": math.sqrt(integrate(p2["frequency"], p2["flicker"])) / gain * 1e6,
        "load_p1_ff": load_p1 * 1e15,
        "load_p2_ff": load_capacitance(log_p2) * 1e15,
        "p1_level_v": REFERENCE + P1_LEVELS[worst],
    }
    facts.update({f"noise_p1_{name}_uv": case[0]["noise_uv"] for name, case in cases.items()})
    return result, facts


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        result, facts = estimate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (KeyError, ValueError, NoiseError, OSError) as error:
        print(f"sh_noise: {error}", file=sys.stderr)
        return 1
    for name, number in {**facts, **result}.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
