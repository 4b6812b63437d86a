"""fe_xpt's generator refuses a pull-down too wide for Q's gate wire."""

import pytest

from feral.cells import xpt


def test_widest_pull_down_builds(monkeypatch):
    monkeypatch.setattr(xpt, "XPT_PULLDOWN_WIDTH", 0.52)
    assert xpt.build().width == pytest.approx(3.84)


def test_pull_down_one_grid_step_wider_fails(monkeypatch):
    monkeypatch.setattr(xpt, "XPT_PULLDOWN_WIDTH", 0.525)
    with pytest.raises(ValueError, match="no room for Q's gate wire above a 0.525 um stack"):
        xpt.build()
