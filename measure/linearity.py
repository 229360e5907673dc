"""DNL and INL of the model, fed from the block figures of this run's corner and mismatch draw."""

import os
import sys

from model import emmpipe

from . import blocks
from .channel import MeasureError


def main():
    try:
        found = blocks.measure(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
        result, _ = emmpipe.linearity(found)
        levels = emmpipe.flag_levels(found)
    except KeyError as error:
        print(f"linearity: {error} is not set", file=sys.stderr)
        return 1
    except (MeasureError, emmpipe.ModelError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {result['dnl_lsb']:.4f}")
    print(f"inl_lsb = {result['inl_lsb']:.4f}")
    for name, value in levels.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
