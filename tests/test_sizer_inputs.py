# ==============================================================================
# test_sizer_inputs.py       Sizer's bad inputs refused
# ==============================================================================
# One line on stderr naming the input, exit 2, nothing written (main() and as a process);
# ip/vco_coil.spice keeps its bytes.
import hashlib
import subprocess
import sys
from pathlib import Path

import pytest

from sizer.cli import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizer"
REAL_NETLIST = ROOT / "ip" / "vco_coil.spice"

# case file -> the input the one-line error must name
BAD = {
    "bad_negative_width.toml": "search.width_min_um",
    "bad_missing_frequency.toml": "target.frequency_ghz",
    "bad_unreachable_inductance.toml": "target.inductance_nh",
    "bad_zero_turns.toml": "search.turns_min",
    "bad_nonnumeric_turns.toml": "search.turns_max",
    "bad_fractional_turns.toml": "search.turns_min",
    "bad_spacing_below_kit.toml": "search.spacing_um",
    "bad_width_below_kit.toml": "search.width_min_um",
    "bad_d_in_too_large.toml": "search.d_in_min_um",
    "bad_zero_tolerance.toml": "target.tolerance",
    "bad_unknown_key.toml": "search.widht_max_um",
    "bad_grid_off_kit.toml": "search.grid_um",
    "bad_sides.toml": "search.sides",
    "bad_kit_name.toml": "technology.kit",
    "bad_negative_coil_width.toml": "coil.width_um",
    "bad_coil_too_large.toml": "coil.d_in_um",
}


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest() if path.exists() else None


def run_sizer(args):
    return subprocess.run([sys.executable, "-m", "sizer", *args], cwd=ROOT, capture_output=True, text=True)


def case_args(case, out):
    args = ["--case", str(CASES / case), "--out", str(out)]
    if case.startswith("bad_negative_coil") or case.startswith("bad_coil"):
        args.append("--analyse")
    return args


def check_refused(code, stderr, name, out, existing, tmp_path, real_before):
    lines = stderr.strip().splitlines()
    assert code == 2, stderr
    assert len(lines) == 1, stderr
    assert lines[0].startswith(f"sizer: {name}: "), lines[0]
    if existing:
        assert out.read_text() == "* known bytes\n"
    else:
        assert not out.exists()
    assert list(tmp_path.iterdir()) == ([out] if existing else [])   # no temporary file left
    assert digest(REAL_NETLIST) == real_before


@pytest.mark.parametrize("case,name", sorted(BAD.items()))
@pytest.mark.parametrize("existing", [False, True])
def test_bad_input_is_refused(case, name, existing, tmp_path, capsys):
    assert REAL_NETLIST.exists(), "ip/vco_coil.spice is missing: run make coil"
    real_before = digest(REAL_NETLIST)
    out = tmp_path / "vco_coil.spice"
    if existing:
        out.write_text("* known bytes\n")
    code = main(case_args(case, out))
    check_refused(code, capsys.readouterr().err, name, out, existing, tmp_path, real_before)


@pytest.mark.parametrize("case", ["bad_negative_width.toml", "bad_missing_frequency.toml",
                                  "bad_unreachable_inductance.toml"])
def test_bad_input_exit_status_of_the_command(case, tmp_path):
    assert REAL_NETLIST.exists(), "ip/vco_coil.spice is missing: run make coil"
    real_before = digest(REAL_NETLIST)
    out = tmp_path / "vco_coil.spice"
    proc = run_sizer(case_args(case, out))
    check_refused(proc.returncode, proc.stderr, BAD[case], out, False, tmp_path, real_before)


def test_missing_case_file_and_bad_flag_are_refused(tmp_path):
    for args, name in ((["--case", str(tmp_path / "none.toml")], "--case"),
                       (["--case", str(CASES / "coarse_grid.toml"), "--bogus"], "command line"),
                       (["--case", str(CASES / "coarse_grid.toml"), "--out", str(tmp_path / "no" / "x.spice")], "--out")):
        proc = run_sizer(args)
        assert proc.returncode == 2
        lines = proc.stderr.strip().splitlines()
        assert len(lines) == 1 and lines[0].startswith(f"sizer: {name}: "), proc.stderr
