# ==============================================================================
# test_ci_cost.py            Each bench's share of a signoff run
# ==============================================================================
# benches/measure/ci_cost.py on run folders made here with known start and end times.
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "measure", "ci_cost.py")


def run_folder(top, rel, seconds):
    d = top / rel
    d.mkdir(parents=True)
    (d / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (d / "run.log").write_text("done\n")
    os.utime(d / "run.log.cmd", (1000.0, 1000.0))
    os.utime(d / "run.log", (1000.0 + seconds, 1000.0 + seconds))


def test_shares(tmp_path):
    run_folder(tmp_path, "rufwakevco/spec/startup/tt", 300)
    run_folder(tmp_path, "rufwakevco/spec/startup/slow", 100)
    run_folder(tmp_path, "rufwakevco/faults/bank_b2_on_b1/model/tt", 100)
    r = subprocess.run([sys.executable, SCRIPT, str(tmp_path), "600"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "| rufwakevco: startup | 2 | 400 | 80.0% | 8.0 |" in r.stdout
    assert "| rufwakevco: fault bank_b2_on_b1 | 1 | 100 | 20.0% | 2.0 |" in r.stdout
    assert "| all runs | 3 | 500 | 100% | 10.0 |" in r.stdout


def test_no_runs_fails(tmp_path):
    r = subprocess.run([sys.executable, SCRIPT, str(tmp_path), "600"], capture_output=True, text=True)
    assert r.returncode == 1
