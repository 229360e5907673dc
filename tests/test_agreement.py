import numpy as np
import pytest

from measure import agreement, blocks, transitions
from measure.channel import MeasureError
from model import emmpipe


def fake_runs(monkeypatch, measured, span=0.128, block_error=None):
    def staircase(folder, header, netlist):
        return list(measured), span, [1.0] * transitions.SEGMENTS

    def block_figures(folder, header, netlist):
        if block_error:
            raise MeasureError(block_error)
        return emmpipe.ideal(span * 1e3)

    monkeypatch.setattr(transitions, "measure", staircase)
    monkeypatch.setattr(blocks, "measure", block_figures)


def test_ideal_model_against_levels_a_tenth_of_an_lsb_late(monkeypatch, tmp_path):
    lsb = 0.128 / 128
    measured = (np.arange(1, 32) + 0.1) * lsb
    fake_runs(monkeypatch, measured)
    modelled, transistors, span, _ = agreement.measure(tmp_path, "header", "netlist")
    gaps = (modelled - transistors) / (span / 128)
    assert np.max(np.abs(gaps)) == pytest.approx(0.1, abs=2e-3)


def test_failed_block_simulation_fails_the_bench(monkeypatch, tmp_path):
    fake_runs(monkeypatch, np.arange(1, 32) * 1e-3, block_error="ngspice failed")
    with pytest.raises(MeasureError, match="block simulations: ngspice failed"):
        agreement.measure(tmp_path, "header", "netlist")
