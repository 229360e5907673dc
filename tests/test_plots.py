import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
from model import emmpipe  # noqa: E402


def log(figures, **printed):
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines += [f"{name} = {value:.4f}" for name, value in printed.items()]
    return "\n".join(lines) + "\n"


def test_ideal_draw_is_flat_and_agrees():
    dnl, inl, found, printed = plots.nonlinearity(log(emmpipe.ideal(), dnl_lsb=0, inl_lsb=0))
    assert dnl.shape == (emmpipe.LAST_CODE - 1,)
    assert inl.shape == (emmpipe.LAST_CODE,)
    assert np.max(np.abs(dnl)) < 1e-3
    assert np.max(np.abs(inl)) < 1e-3
    assert plots.disagreement(found, printed) == []


def test_draw_from_printed_figures_agrees_with_its_own_worst():
    figures = emmpipe.ideal()
    figures.update(trip_flash_1_mv=0.3, stage3_gain=2.04, ladder_4=0.503)
    result, _ = emmpipe.linearity(figures)
    dnl, inl, found, printed = plots.nonlinearity(log(figures, dnl_lsb=result["dnl_lsb"], inl_lsb=result["inl_lsb"]))
    assert found["dnl_lsb"] == pytest.approx(np.max(np.abs(dnl)))
    assert found["inl_lsb"] == pytest.approx(np.max(np.abs(inl)))
    assert plots.disagreement(found, printed) == []


def test_printed_figure_far_from_the_model_disagrees():
    _, _, found, printed = plots.nonlinearity(log(emmpipe.ideal(), dnl_lsb=0.01, inl_lsb=0))
    assert plots.disagreement(found, printed) == ["dnl_lsb"]


def test_log_without_printed_inl_is_refused():
    with pytest.raises(emmpipe.ModelError, match="inl_lsb"):
        plots.nonlinearity(log(emmpipe.ideal(), dnl_lsb=0))


def test_corner_without_draws_is_refused(tmp_path):
    (tmp_path / "linearity" / "tt_sample_1").mkdir(parents=True)
    (tmp_path / "linearity" / "tt_sample_1" / "command.log").write_text(log(emmpipe.ideal(), dnl_lsb=0, inl_lsb=0))
    with pytest.raises(plots.PlotError, match="no mismatch draw at ss_cold"):
        plots.linearity(tmp_path, (tmp_path / "dnl.png", tmp_path / "inl.png"))


def test_draw_without_log_is_refused(tmp_path):
    for corner in plots.CORNERS:
        (tmp_path / "linearity" / f"{corner}_sample_1").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="command.log does not exist"):
        plots.linearity(tmp_path, (tmp_path / "dnl.png", tmp_path / "inl.png"))


def test_missing_run_folder_exits_non_zero(tmp_path, capsys):
    assert plots.main([str(tmp_path / "absent")]) == 1
    assert "is not a folder" in capsys.readouterr().err
