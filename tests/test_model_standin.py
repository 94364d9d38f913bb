import pathlib
import subprocess

from pictil.spice import figures

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_deck(deck):
    proc = subprocess.run(["ngspice", "-b", deck], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    return figures(proc.stdout)


def test_phase_domain_loop():
    found = run_deck("model/phase_ac.sp")
    assert abs(found["bandwidth_mhz"] - 4.0) < 0.05
    assert abs(found["phase_margin_deg"] - 61.7) < 0.3


def test_standin_loop_settles_from_phase_step():
    (ROOT / "build/model").mkdir(parents=True, exist_ok=True)
    subprocess.run(["openvaf", "model/vco.va", "-o", "build/model/vco.osdi"], cwd=ROOT,
                   check=True, capture_output=True)
    found = run_deck("model/standin_loop.sp")
    assert found["settle_count_error"] == 0
    assert abs(found["phase_error_peak_ps"] - 200) < 2

    # The sampled linear loop undershoots to -28 ps and leaves a 10 ps tail over the last 20 cycles
    assert -32 < found["phase_error_min_ps"] < -24
    assert found["settle_residual_ps"] < 12
