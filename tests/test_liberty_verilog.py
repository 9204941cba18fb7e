"""Verilog model: specify delays come from the Liberty; Icarus runs it."""
import shutil
from pathlib import Path

import pytest

from riglet.signoff import verilog

CASES = Path(__file__).parent / "cases" / "liberty_prelayout"
TT = CASES / "riglet_dicelat_1__tt_025C_1v80.lib"
CELL = "riglet_dicelat_1"


def test_specify_from_liberty(tmp_path):
    v = verilog.write_model(tmp_path / "m.v", CELL, liberty=TT)
    assert verilog.check_model_delays(v, TT, CELL) == []
    d = verilog.delays_from_liberty(TT, CELL)
    assert verilog.model_delays(v.read_text()) == pytest.approx({k: round(x, 4) for k, x in d.items()})
    # a hand-edited delay is caught
    v.write_text(v.read_text().replace(f"{d['D->Q:rise']:.4f}", f"{d['D->Q:rise'] / 2:.4f}", 1))
    assert verilog.check_model_delays(v, TT, CELL)


def test_model_with_specify_runs(tmp_path):
    vec = [(0, 1), (1, 1), (1, 0), (0, 0), (0, 1)]
    assert verilog.run_vectors(vec, 4.0, 3.75, tmp_path, CELL, liberty=TT) == [["0"], ["1"], ["1"], ["1"], ["0"]]
