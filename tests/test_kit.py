import os
import pathlib
import subprocess

import pytest

from pictil import flow_bench, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
MESSAGE = "PDK_ROOT .*ihp-sg13g2"


def test_a_missing_or_wrong_kit_fails_where_a_deck_needs_it(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimError, match=MESSAGE):
        spice.corner_header("tt")
    with pytest.raises(spice.SimError, match=MESSAGE):
        spice.STDCELLS
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimError, match="nokit.*ihp-sg13g2"):
        spice.prepare(tmp_path / "run")


def test_a_missing_or_wrong_kit_fails_before_the_flow(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "Makefile").write_text("")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(flow_bench.FlowError, match=MESSAGE):
        flow_bench.run(tmp_path / "work")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(flow_bench.FlowError, match="nokit.*ihp-sg13g2"):
        flow_bench.run(tmp_path / "work")
    assert not (tmp_path / "work").exists()


def test_logic_synthesis_needs_the_kit_and_its_lint_does_not():
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}

    def dry(target):
        return subprocess.run(["make", "-n", "-B", "-C", str(ROOT / "rtl"), target], env=env,
                              capture_output=True, text=True)

    synth = dry("synth")
    assert synth.returncode != 0
    assert "PDK_ROOT must name the folder that holds ihp-sg13g2" in synth.stderr
    lint = dry("lint")
    assert lint.returncode == 0 and "verilator --lint-only" in lint.stdout
