"""Shared fixtures: the cells are built once per test session into a temp folder."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """{cell: build_cell() output} for riglet's cells (kit rules)."""
    from riglet import cells
    from riglet.build import build_cell
    root = tmp_path_factory.mktemp("build")
    return {c: build_cell(c, "kit", root) for c in cells.CELLS}
