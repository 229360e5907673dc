"""Largest gap between the model's code transition levels and the transistors' on a 0.25 mV staircase."""

import os
import sys
import threading
from pathlib import Path

import numpy as np

from model import emmpipe

from . import blocks, transitions
from .channel import MeasureError


def block_figures(folder, header, netlist, found):
    """Runs the block simulations in their own folder and keeps their figures or their failure."""
    try:
        found["figures"] = blocks.measure(folder, header, netlist)
    except (MeasureError, OSError) as error:
        found["error"] = error


def measure(folder, header, netlist):
    """Model and transistor transition levels (V), the transistors' span (V), and the block figures."""
    place = Path(folder) / "blocks"
    place.mkdir(exist_ok=True)
    found = {}
    # the block simulations run beside the staircase's segments
    side = threading.Thread(target=block_figures, args=(place, header, netlist, found))
    side.start()
    try:
        measured, span, _ = transitions.measure(folder, header, netlist)
    finally:
        side.join()
    if "error" in found:
        raise MeasureError(f"block simulations: {found['error']}")
    _, modelled = emmpipe.linearity(found["figures"])
    return np.array(modelled), np.array(measured), span, found["figures"]


def main():
    try:
        folder = Path(transitions.environment("SIGNOFF_DIR"))
        header = transitions.environment("SIGNOFF_HEADER")
        netlist = transitions.environment("SIGNOFF_NETLIST")
        modelled, measured, span, figures = measure(folder, header, netlist)
    except (MeasureError, emmpipe.ModelError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for k, (model, transistor) in enumerate(zip(modelled, measured), start=1):
        print(f"transition_{k}_mv = {1e3 * transistor:.4f}")
        print(f"model_transition_{k}_mv = {1e3 * model:.4f}")
    # the transistors' LSB, taken at the pins
    gaps = (modelled - measured) / (span / emmpipe.STEPS)
    worst = int(np.argmax(np.abs(gaps)))
    print(f"worst_transition = {worst + 1}")
    print(f"transition_error_lsb = {abs(gaps[worst]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
