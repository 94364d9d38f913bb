import pytest

from pictil import ilfd_core_bench as core
from pictil.measure import MeasureError


def test_cover_margin_takes_the_nearer_end():
    assert core.cover_margin(6.20, 6.65) == pytest.approx(50.0)
    assert core.cover_margin(6.10, 6.60) == pytest.approx(50.0)
    assert core.cover_margin(6.24, 6.65) == pytest.approx(10.0)
    assert core.cover_margin(6.10, 6.56) == pytest.approx(10.0)


def test_cover_margin_is_negative_for_a_short_span():
    assert core.cover_margin(6.30, 6.65) == pytest.approx(-50.0)
    assert core.cover_margin(6.10, 6.50) == pytest.approx(-50.0)


class Folder:
    def __init__(self, path):
        self.dir = path


def test_complete_cells_adds_only_the_missing_cells(tmp_path):
    cells = ".SUBCKT ilfd_core a b\n.ends\n.subckt VCOBUF a b\n.ends\n"
    (tmp_path / "cells.spice").write_text(cells)
    core.complete_cells(Folder(tmp_path))
    text = (tmp_path / "cells.spice").read_text().lower()
    assert text.count(".subckt vcobuf") == 1
    assert text.count(".subckt ilfd_core") == 1
    for cell in ("vco", "outbuf", "prescaler", "bias"):
        assert f".subckt {cell} " in text


class Buffer:
    """Stand-in for a bench whose buffer runs give a known Thevenin source."""

    def __init__(self, volts, ohms, tmp_path, flat=False):
        self.volts, self.ohms, self.dir, self.flat, self.rtest = volts, ohms, tmp_path, flat, 0

    def figures(self, deck, params, need, tag):
        self.rtest = float(params["rtest"])
        return {"probe_ohm": core.PROBE_OHM * 1.1, "level_v": 0.9}

    def wave(self, name):
        import numpy as np
        t = np.arange(0, core.BUFFER_NS * 1e-9, 2e-12)
        amp = self.volts
        if self.rtest and not self.flat:
            amp = self.volts * self.rtest / (self.rtest + self.ohms)
        return np.column_stack([t, amp * np.sin(2 * np.pi * 6.4e9 * t)])


def test_buffer_output_resistance_of_a_known_source(tmp_path):
    amp, ohms, level, scale = core.buffer_output(Buffer(0.6, 500.0, tmp_path), 0.36)
    assert amp == pytest.approx(0.6, rel=1e-3)
    assert ohms == pytest.approx(500.0, rel=1e-2)
    assert level == 0.9
    assert scale == pytest.approx(1.1)


def test_a_buffer_that_does_not_drop_under_load_fails(tmp_path):
    with pytest.raises(MeasureError):
        core.buffer_output(Buffer(0.6, 500.0, tmp_path, flat=True), 0.36)
