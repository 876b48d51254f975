import filecmp
import subprocess
import sys
from pathlib import Path

import pytest

from layout import own_rules
from tests.cases.rules import make_cases

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "rules"
SCRIPT = ROOT / "layout" / "own_rules.py"


def fired(path, capsys):
    passed = own_rules.check(str(path))
    lines = capsys.readouterr().out.splitlines()
    assert str(path) in lines[0]
    rules = sorted(line.split(":")[0].strip() for line in lines[1:])
    assert passed == (not rules)
    return rules


def cases(prefix):
    return [name for name in make_cases.CASES if name.startswith(prefix)]


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True, cwd=ROOT)


def test_cases_match_generator(tmp_path):
    """The committed GDS cases are byte for byte what make_cases.py writes today."""
    make_cases.write(tmp_path)
    fresh = sorted(path.name for path in tmp_path.glob("*.gds"))
    assert fresh == sorted(path.name for path in CASES.glob("*.gds"))
    _, differ, errors = filecmp.cmpfiles(tmp_path, CASES, fresh, shallow=False)
    assert not differ and not errors


@pytest.mark.parametrize("name", cases("lu_"))
def test_latchup(name, capsys):
    """LU.b fires exactly where N+ Activ outside NWell lies over 20 um from a P+ tie."""
    assert fired(CASES / f"{name}.gds", capsys) == make_cases.CASES[name][1]


@pytest.mark.parametrize("name", cases("m1_") + cases("m2_") + cases("m3_") + cases("m4_") + cases("m5_"))
def test_wide_metal(name, capsys):
    """M1.e to M5.e and M1.f to M5.f fire beside wide lines over runs above the limit, and only there."""
    assert fired(CASES / f"{name}.gds", capsys) == make_cases.CASES[name][1]


@pytest.mark.parametrize("name", cases("tm2_"))
def test_topmetal2(name, capsys):
    """TM2.bR fires for space under 5 um beside a TopMetal2 line wider than 5 um over a run above 50 um."""
    assert fired(CASES / f"{name}.gds", capsys) == make_cases.CASES[name][1]


@pytest.mark.parametrize("name", make_cases.UNREADABLE + ["missing"])
def test_unreadable_fails(name):
    """A missing, garbled, truncated or top-cell-less file fails with its name in the message."""
    path = CASES / f"{name}.gds"
    assert path.exists() == (name != "missing")
    result = run(path)
    assert result.returncode == 1
    assert f"{path}: cannot be checked" in result.stdout


def test_exit_codes():
    """The script exits 0 on clean cells and 1 when any file in the list has a violation."""
    assert run(CASES / "m1_keep_0p23.gds", CASES / "lu_keep_19p9.gds").returncode == 0
    assert run(CASES / "m1_keep_0p23.gds", CASES / "tm2_break_4p9.gds").returncode == 1
    assert run(CASES / "lu_break_20p1.gds", CASES / "m1_keep_0p23.gds").returncode == 1


def test_no_arguments():
    """Called without a layout, the script prints its usage and fails."""
    result = run()
    assert result.returncode != 0
    assert "usage" in result.stderr
