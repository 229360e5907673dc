"""Long records of the model over many mismatch draws: noisy ramp histograms and sine-wave tests."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import emmpipe

CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURES = {"tt": 27.0, "ss_cold": -20.0, "ff_hot": 85.0}
# 2000 samples an LSB leave each code width with a counting error of about 2%
HISTOGRAM_POINTS_PER_LSB = 2000
# 4099 samples hold 67 whole cycles, prime to the count, so the sine needs no window
SINE_COUNT = 4099
SINE_CYCLES = 67
SINE_AMPLITUDE_LSB = 15.5


def draws(folder):
    """(corner, sample, figures or the reason it has none) of every linearity run in a sign-off sim folder."""
    found = []
    for run in sorted(Path(folder, "spec", "linearity").glob("*_sample_*")):
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", run.name)
        if not match:
            continue
        log = run / "command.log"
        try:
            text = log.read_text(errors="replace")
            figures = emmpipe.parse_log(text)
            emmpipe.checked(figures)
        except OSError:
            figures = f"no {log.name}"
        except emmpipe.ModelError as error:
            reasons = [line for line in text.splitlines() if line.startswith("linearity:")]
            figures = reasons[-1] if reasons else str(error)
        found.append((match[1], int(match[2]), figures))
    return found


def noise_figures(folder):
    """Input-referred noise (V) of the sample-and-hold at each corner, from a sign-off sim of sh_noise."""
    noise = {}
    for run in Path(folder, "spec", "sh_noise").glob("*"):
        corner = next((name for name in CORNERS if run.name.startswith(name)), None)
        match = re.search(r"(?m)^noise_uv = (\S+)", (run / "command.log").read_text(errors="replace"))
        if corner and match:
            noise[corner] = float(match[1]) * 1e-6
    if missing := [corner for corner in CORNERS if corner not in noise]:
        raise emmpipe.ModelError(f"no sh_noise figure for {', '.join(missing)}")
    return noise


def record(figures, noise, rng):
    """Noise-free DNL and INL, histogram DNL and INL with noise, and the sine test's SINAD and ENOB."""
    channel = emmpipe.build(figures)
    quiet, _ = emmpipe.linearity(figures)
    lsb = channel.span / emmpipe.STEPS
    ramp = lsb * np.arange(-2, 34, 1 / HISTOGRAM_POINTS_PER_LSB)
    noisy = emmpipe.summary(emmpipe.transitions(channel, ramp, noise=noise, rng=rng))
    frequency = SINE_CYCLES * emmpipe.SAMPLE_RATE / SINE_COUNT
    code, cycles = emmpipe.sine(channel, SINE_COUNT, frequency, SINE_AMPLITUDE_LSB * lsb, noise=noise, rng=rng)
    ratio, bits = emmpipe.sinad(code, cycles)
    return {"dnl": quiet["dnl_lsb"], "inl": quiet["inl_lsb"], "noisy_dnl": noisy["dnl_lsb"],
            "noisy_inl": noisy["inl_lsb"], "sinad": ratio, "enob": bits}


def report(simulated, noise, source):
    rng = np.random.default_rng(emmpipe.SEED)
    lines = ["# Long records of the model", "",
             f"This file is written by `make records` (model/records.py) from the linearity runs in {source}. "
             "Each draw is one run of the linearity bench, whose block simulations feed the model. The noisy "
             f"histogram uses a ramp of {HISTOGRAM_POINTS_PER_LSB} samples an LSB. The sine test holds "
             f"{SINE_COUNT} samples, {SINE_CYCLES} cycles of {SINE_AMPLITUDE_LSB} LSB around mid-scale. Noise is "
             "the sample-and-hold's input-referred figure from sh_noise at 85 C at each corner, with the kT/C of "
             "each stage's 100 fF at the corner's temperature. The specification's limit for DNL and INL is 0.5 LSB.",
             "", "| Corner | Draws | Failed | Worst DNL (LSB) | Worst INL (LSB) | Worst DNL with noise | "
             "Worst INL with noise | Lowest SINAD (dB) | Lowest ENOB |",
             "|---|---|---|---|---|---|---|---|---|"]
    failures = []
    for corner in CORNERS:
        results = []
        runs = [one for one in simulated if one[0] == corner]
        for _, sample, figures in runs:
            if isinstance(figures, str):
                failures.append(f"{corner} draw {sample}: {figures}")
                continue
            one = record(figures, emmpipe.Noise(noise[corner], TEMPERATURES[corner]), rng)
            if one["dnl"] > 0.5 or one["inl"] > 0.5:
                failures.append(f"{corner} draw {sample}: DNL {one['dnl']:.3f} LSB, INL {one['inl']:.3f} LSB")
            results.append(one)
        if not results:
            lines.append(f"| {corner} | {len(runs)} | {len(runs)} | | | | | | |")
            continue
        worst = {key: max(one[key] for one in results) for key in ("dnl", "inl", "noisy_dnl", "noisy_inl")}
        lowest = {key: min(one[key] for one in results) for key in ("sinad", "enob")}
        lines.append(f"| {corner} | {len(runs)} | {len(runs) - len(results)} | {worst['dnl']:.3f} | "
                     f"{worst['inl']:.3f} | {worst['noisy_dnl']:.3f} | {worst['noisy_inl']:.3f} | "
                     f"{lowest['sinad']:.2f} | {lowest['enob']:.2f} |")
    lines += ["", "Failures:" if failures else "No draw failed and none exceeded the limit.", ""]
    lines += [f"- {failure}" for failure in failures]
    return "\n".join(lines).rstrip() + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m model.records", description=__doc__)
    parser.add_argument("linearity", help="sign-off sim folder of the linearity runs")
    parser.add_argument("noise", help="sign-off sim folder of the sh_noise runs")
    parser.add_argument("output", help="markdown file to write")
    options = parser.parse_args(arguments)
    try:
        simulated = draws(options.linearity)
        if not simulated:
            raise emmpipe.ModelError(f"{options.linearity} holds no linearity runs")
        text = report(simulated, noise_figures(options.noise), options.linearity)
    except (OSError, emmpipe.ModelError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
