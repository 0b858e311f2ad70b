"""The test runner's own checks: the unmet list printer, known misses, a
run that collects nothing, and tests that end with SystemExit."""
import sys

import common
import run
from helpers import ROOT, sh, test_dir

STAGE = 1

HEADER = "| id | item | what is missing | why |\n|---|---|---|---|\n"


def _unmet(d, name, text):
    old = run.UNMET
    try:
        if text is not None:
            (d / name).write_text(text)
        run.UNMET = d / name
        return run.print_unmet(quiet=True)[0]
    finally:
        run.UNMET = old


def test_unmet_printer_fails_on_missing_or_unparsable_list():
    d = test_dir("runner", "unmet")
    assert not _unmet(d, "none.md", None), "a missing unmet list passed"
    assert not _unmet(d, "garbled.md", "no table here\n"), "an unmet list without a table passed"
    # whatever the text says, a list that does not parse fails
    assert not _unmet(d, "says.md", "# Unmet list\n\nno rows\n"), "'no rows' without a table passed"
    assert _unmet(d, "good.md", HEADER + "| U1 | x | y | z |\n| U02 | a | b | c |\n")


def test_unmet_printer_parses_strictly():
    """Header, separator, then rows of exactly four cells with an id U<n>;
    an empty table is a valid empty list."""
    d = test_dir("runner", "strict")
    assert _unmet(d, "empty.md", "# Unmet list\n\n" + HEADER + "\nNothing is unmet.\n"), "an empty table failed"
    bad = {
        "three_cells": HEADER + "| U1 | x | y |\n",
        "five_cells": HEADER + "| U1 | x | y | z | w |\n",
        "bad_id": HEADER + "| X1 | x | y | z |\n",
        "no_id": HEADER + "| | x | y | z |\n",
        "empty_cell": HEADER + "| U1 | x | | z |\n",
        "no_separator": "| id | item | what is missing | why |\n| U1 | x | y | z |\n",
        "other_header": "| id | item | what | why |\n|---|---|---|---|\n| U1 | x | y | z |\n",
        "not_a_row": HEADER + "| U1 | x | y | z |\nU2 | x | y | z |\n| U3 | x | y | z |\n",
        "garbled_row": HEADER + "| U1 | x | y | z |\n| U2 x y z\n",
        "twice": HEADER + "| U1 | x | y | z |\n| U1 | a | b | c |\n",
        "two_tables": HEADER + "| U1 | x | y | z |\n\n" + HEADER,
    }
    for name, text in bad.items():
        assert not _unmet(d, f"{name}.md", text), f"{name} passed"
    rows = run.parse_unmet(HEADER + "| U1 | x | y | z |\n")
    assert rows == [("U1", "x", "y", "z")], rows


def test_real_unmet_list_is_readable():
    ok, text = run.print_unmet(quiet=True)
    assert ok and "\n| U" in text
    rows = run.parse_unmet(text)
    assert len(rows) == text.count("\n| U"), len(rows)


def _run_on(d, *args):
    """tests/run.py on the test files in d (its TESTS folder moved there)."""
    drv = d / "drive.py"
    drv.write_text("import sys\nfrom pathlib import Path\n"
                   f"sys.path.insert(0, {str(ROOT / 'tests')!r})\n"
                   "import run\n"
                   f"run.TESTS = Path({str(d)!r})\n"
                   f"sys.argv = ['run.py'] + {list(args)!r}\n"
                   "sys.exit(run.main())\n")
    return sh([common.python_exe(), str(drv)], cwd=d, check=False)


def test_run_with_no_test_collected_fails():
    d = test_dir("runner", "none")
    p = _run_on(d)
    assert p.returncode == 1 and "FAIL no test collected" in p.stdout, (p.returncode, p.stdout[-800:])
    assert p.stdout.rstrip().endswith("0 passed, 1 failed"), p.stdout[-300:]
    # and a -k that matches nothing in the real suite
    p = sh([common.python_exe(), str(ROOT / "tests" / "run.py"), "-k", "no_such_test_anywhere"], cwd=ROOT, check=False)
    assert p.returncode == 1 and "matches nothing" in p.stdout, (p.returncode, p.stdout[-800:])


def test_sys_exit_in_a_test_fails_and_the_run_goes_on():
    d = test_dir("runner", "exit")
    (d / "test_x.py").write_text(
        "import sys\n\n"
        "def test_a_exits_0():\n    sys.exit(0)\n\n"
        "def test_b_raises_base_exception():\n    raise GeneratorExit('stop')\n\n"
        "def test_c_passes():\n    pass\n\n"
        "def test_d_exits_1():\n    raise SystemExit(1)\n")
    p = _run_on(d)
    out = p.stdout
    assert p.returncode == 1, (p.returncode, out[-800:])
    for name in ("test_a_exits_0", "test_b_raises_base_exception", "test_d_exits_1"):
        assert f"FAIL test_x::{name}" in out, (name, out[-1500:])
    assert "PASS test_x::test_c_passes" in out, out[-1500:]
    assert out.rstrip().endswith("1 passed, 3 failed"), out[-300:]
