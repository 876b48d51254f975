import filecmp
import subprocess
import sys
from pathlib import Path

import pytest

from layout import own_rules
from tests.cases.rules import make_cases

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "own_rules.py"


@pytest.fixture(scope="session")
def cases_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    make_cases.write(folder)
    return folder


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


def test_generator_is_repeatable(cases_dir, tmp_path):
    """make_cases.py writes one file for each case, and the same bytes on every run."""
    make_cases.write(tmp_path)
    names = sorted(path.name for path in cases_dir.glob("*.gds"))
    assert names == sorted(f"{name}.gds" for name in list(make_cases.CASES) + make_cases.UNREADABLE)
    assert len(names) == 47
    _, differ, errors = filecmp.cmpfiles(tmp_path, cases_dir, names, shallow=False)
    assert not differ and not errors


@pytest.mark.parametrize("name", cases("lu_"))
def test_latchup(name, cases_dir, capsys):
    """LU.b fires exactly where N+ Activ outside NWell lies over 20 um from a P+ tie."""
    assert fired(cases_dir / f"{name}.gds", capsys) == make_cases.CASES[name][1]


@pytest.mark.parametrize("name", cases("m1_") + cases("m2_") + cases("m3_") + cases("m4_") + cases("m5_"))
def test_wide_metal(name, cases_dir, capsys):
    """M1.e to M5.e and M1.f to M5.f fire beside wide lines over runs above the limit, and only there."""
    assert fired(cases_dir / f"{name}.gds", capsys) == make_cases.CASES[name][1]


@pytest.mark.parametrize("name", cases("tm2_"))
def test_topmetal2(name, cases_dir, capsys):
    """TM2.bR fires for space under 5 um beside a TopMetal2 line wider than 5 um over a run above 50 um."""
    assert fired(cases_dir / f"{name}.gds", capsys) == make_cases.CASES[name][1]


@pytest.mark.parametrize("name", make_cases.UNREADABLE + ["missing"])
def test_unreadable_fails(name, cases_dir):
    """A missing, garbled, truncated or top-cell-less file fails with its name in the message."""
    path = cases_dir / f"{name}.gds"
    assert path.exists() == (name != "missing")
    result = run(path)
    assert result.returncode == 1
    assert f"{path}: cannot be checked" in result.stdout


def test_exit_codes(cases_dir):
    """The script exits 0 on clean cells and 1 when any file in the list has a violation."""
    assert run(cases_dir / "m1_keep_0p23.gds", cases_dir / "lu_keep_19p9.gds").returncode == 0
    assert run(cases_dir / "m1_keep_0p23.gds", cases_dir / "tm2_break_4p9.gds").returncode == 1
    assert run(cases_dir / "lu_break_20p1.gds", cases_dir / "m1_keep_0p23.gds").returncode == 1


def test_no_arguments():
    """Called without a layout, the script prints its usage and fails."""
    result = run()
    assert result.returncode != 0
    assert "usage" in result.stderr
