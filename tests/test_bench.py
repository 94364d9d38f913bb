import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from pictil import runner, spice
from pictil.spice import SimError

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "python/pictil/bench.py"


def run_bench(mode, env_extra, tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(env_extra)
    env["SIGNOFF_DIR"] = str(tmp_path)
    return subprocess.run([sys.executable, str(BENCH), mode], env=env, capture_output=True,
                          text=True, timeout=120)


def test_missing_header_fails_with_no_figure(tmp_path):
    proc = run_bench("vco", {"SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}, tmp_path)
    assert proc.returncode != 0
    assert "SIGNOFF_HEADER" in proc.stderr
    assert " = " not in proc.stdout


def test_missing_netlist_file_fails_with_no_figure(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(spice.corner_header("tt"))
    proc = run_bench("loop", {"SIGNOFF_HEADER": str(header),
                              "SIGNOFF_NETLIST": str(tmp_path / "nothing.spice"),
                              "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}, tmp_path)
    assert proc.returncode != 0
    assert "does not exist" in proc.stderr
    assert " = " not in proc.stdout


def test_failed_simulation_raises(tmp_path):
    run_dir = spice.prepare(tmp_path / "run", corner="tt")
    (run_dir / "bad.sp").write_text("* bad deck\nx1 a b nosuchcell\n.tran 1n 10n\n.end\n")
    with pytest.raises(SimError):
        spice.run(run_dir, "bad.sp", timeout=60)


def test_missing_param_line_raises(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.param band = 3\n.end\n")
    spice.write_deck(tmp_path, deck, {"band": 5}, "out.sp")
    assert ".param band = 5" in (tmp_path / "out.sp").read_text()
    with pytest.raises(SimError):
        spice.write_deck(tmp_path, deck, {"vctrl": 0.6}, "out.sp")


def test_figures_parse_and_reject_garbage():
    text = "freq_ghz = 6.4012\nnoise line\namp_v = 5.1e-01\nbad = 1.2.3x\n"
    found = spice.figures(text)
    assert found == {"freq_ghz": 6.4012, "amp_v": 0.51}


def test_repeated_breakpoint_rows_keep_the_last(tmp_path):
    rows = [(k * 1e-12, 0.1 * k) for k in range(12)]
    rows.insert(6, (5e-12, 9.0))
    (tmp_path / "wave.txt").write_text("\n".join(f"{t:.12e} {v}" for t, v in rows))
    data = runner.read_wave(tmp_path / "wave.txt")
    assert data.shape == (12, 2)
    assert np.all(np.diff(data[:, 0]) > 0)
    assert data[5, 1] == 9.0


def test_time_that_falls_back_fails(tmp_path):
    rows = [(k * 1e-12, 0.0) for k in range(12)]
    rows[6] = (2e-12, 0.0)
    (tmp_path / "wave.txt").write_text("\n".join(f"{t:.12e} {v}" for t, v in rows))
    with pytest.raises(SimError):
        runner.read_wave(tmp_path / "wave.txt")
