# ==============================================================================
# test_crossings.py          crossings.py on tests/cases/crossings
# ==============================================================================
# Two crossings with figures written for the test; fast_temp-40 prints startup three times
# and buffer_swing twice, so its cells are the worst (25.0 ns, the largest; 780.0 mVpp, the
# least). Two runs of the coil allowance (coil-3pct_slow_cmin, coil+3pct_fast_cmax) go to
# their own table, each coverage figure against its limit. Then the same files with a value
# that is not finite or cut short, each of which must fail.
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "measure", "crossings.py")
CASES = os.path.join(ROOT, "tests", "cases", "crossings")


def run(folder):
    p = subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True, timeout=60)
    rows = {}
    for line in p.stdout.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if cells and not cells[0].startswith("---"):
            rows[cells[0]] = cells[1:]
    return p, rows


def values(tmp_path, crossing="fast_temp-40"):
    shutil.copytree(CASES, tmp_path / "c")
    return tmp_path / "c", tmp_path / "c" / crossing / "spec" / "values.csv"


def test_table_of_worsts():
    p, rows = run(CASES)
    assert p.returncode == 0, p.stderr
    head = rows["crossing"]
    fast = dict(zip(head, rows["fast_temp-40"]))
    slow = dict(zip(head, rows["slow_temp85"]))
    assert fast["startup"] == "25.0" and fast["buffer_swing"] == "780.0"
    assert fast["coverage_low"] == "2.3" and slow["loop_gain"] == "2.6"
    assert fast["netlist"] == "schematic"


@pytest.mark.parametrize("bad", ["nan", "inf", "-inf", ""])
@pytest.mark.parametrize("row", ["startup", "buffer_swing", "powerdown"])
def test_a_value_not_finite_fails(tmp_path, bad, row):
    folder, path = values(tmp_path)
    text = path.read_text()
    k = text.index(f"\n{row},") + 1
    line = text[k:text.index("\n", k)]
    parts = line.split(",")
    parts[2] = bad
    path.write_text(text.replace(line, ",".join(parts), 1))
    p, rows = run(folder)
    assert p.returncode == 1 and "fast_temp-40" not in rows, p.stdout
    assert row in p.stderr


def test_a_file_cut_mid_line_fails(tmp_path):
    folder, path = values(tmp_path)
    text = path.read_text()
    path.write_text(text[:text.index("powerdown") + 20])      # powerdown,fast temp=
    p, rows = run(folder)
    assert p.returncode == 1 and not rows
    assert "cut short" in p.stderr


def test_a_file_cut_at_a_line_fails(tmp_path):
    folder, path = values(tmp_path)
    text = path.read_text()
    path.write_text(text[:text.index("buffer_swing")])
    p, rows = run(folder)
    assert p.returncode == 1
    assert dict(zip(rows["crossing"], rows["fast_temp-40"]))["powerdown"] == "not measured"


def test_a_file_without_its_header_fails(tmp_path):
    folder, path = values(tmp_path, "slow_temp85")
    path.write_text(path.read_text().split("\n", 1)[1])
    p, rows = run(folder)
    assert p.returncode == 1 and not rows
    assert re.search(r"header", p.stderr)


# ------------------------------------------------------------------- coil allowance
def coil_rows(p):
    """The coil table's rows, by their first cell."""
    text = p.stdout[p.stdout.index("| coil allowance |"):]
    rows = {}
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if cells and not cells[0].startswith("---"):
            rows[cells[0]] = cells[1:]
    return rows


def test_coil_table_against_the_limits():
    p, _ = run(CASES)
    assert p.returncode == 0, p.stderr
    rows = coil_rows(p)
    head = rows["coil allowance"]
    assert head[:3] == ["coverage_low <= 2.35 GHz", "coverage_high >= 2.45 GHz",
                        "coverage_overlap >= 0 MHz"]
    low = dict(zip(head, rows["coil-3pct_slow_cmin"]))
    high = dict(zip(head, rows["coil+3pct_fast_cmax"]))
    assert low["coverage_low <= 2.35 GHz"] == "2.3313 (met by 18.7 MHz)"
    assert high["coverage_high >= 2.45 GHz"] == "2.4707 (met by 20.7 MHz)"
    assert high["coverage_overlap >= 0 MHz"] == "29.6 (met by 29.6 MHz)"
    main = p.stdout[:p.stdout.index("| coil allowance |")]
    assert "fast_temp-40" not in rows and "coil" not in main


def test_coil_miss_is_printed(tmp_path):
    folder, path = values(tmp_path, "coil+3pct_fast_cmax")
    path.write_text(path.read_text().replace("2.4707", "2.4400"))
    p, _ = run(folder)
    assert p.returncode == 0, p.stderr
    high = dict(zip(coil_rows(p)["coil allowance"], coil_rows(p)["coil+3pct_fast_cmax"]))
    assert high["coverage_high >= 2.45 GHz"] == "2.4400 (MISSED by 10.0 MHz)"


def test_coil_run_without_a_coverage_figure_fails(tmp_path):
    folder, path = values(tmp_path, "coil-3pct_slow_cmin")
    path.write_text("".join(l for l in path.read_text().splitlines(True)
                            if not l.startswith("coverage_overlap")))
    p, _ = run(folder)
    assert p.returncode == 1
    assert "not measured" in coil_rows(p)["coil-3pct_slow_cmin"]


def test_only_coil_runs_fail(tmp_path):
    folder = tmp_path / "c"
    os.makedirs(folder)
    shutil.copytree(os.path.join(CASES, "coil-3pct_slow_cmin"), folder / "coil-3pct_slow_cmin")
    p, _ = run(folder)
    assert p.returncode == 1
    assert "no corner crossings" in p.stderr
