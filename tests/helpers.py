"""Shared helpers of APRON's tests: the main build, patched copies of the
crate for the damage list, and small file utilities."""
import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import common  # noqa: E402
RUN = ROOT / "run"
DAMAGE = ROOT / "tests" / "damage"
CASES = ROOT / "tests" / "cases"

_main_built = False
_patched = {}


def sh(cmd, cwd=None, env=None, check=True, stdin=None):
    """Run a command with common.run's hang guard for its tool (cargo, patch,
    ...; a run that reaches it raises GateError and its process group is
    killed). check: a non-zero exit fails the test."""
    e = dict(os.environ)
    e.update(env or {})
    e["PDK"] = "ihp-sg13g2"
    p = common.run([str(c) for c in cmd], cwd=cwd, env=e, stdin=stdin)
    if check and p.returncode != 0:
        raise AssertionError(f"{' '.join(map(str, cmd))} exited {p.returncode}:\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}")
    return p


def main_build():
    """Build the crate and every view into build/ once per test run."""
    global _main_built
    if not _main_built:
        sh(["cargo", "build", "--release", "--locked"], cwd=ROOT)
        sh([str(ROOT / "target/release/apron"), "build", "--out", str(ROOT / "build")], cwd=ROOT)
        _main_built = True
    return ROOT / "build"


def test_dir(*parts):
    d = RUN.joinpath("tests", *parts)
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def extracted_benches(group, cells):
    """Magic-extracted netlists of tb_<cell> for `cells` (flow/pex.py) in a
    fresh folder run/tests/<group>/pex/tb_<cell>/, after the main build.
    Returns the folder."""
    import pex
    main_build()
    d = test_dir(group, "pex")
    for cell in cells:
        pex.extract(f"tb_{cell}", outdir=d / f"tb_{cell}")
    return d


_resim = {}


def resim_measured():
    """The re-simulation gate's benches (flow/resim/resim.py measure(): the
    point benches and the grid benches, every point of every delay and
    transition table) for every cell it re-simulates at every
    characterised corner, on netlists extracted once for them
    (run/tests/resim/pex); run once per test run and shared by every test
    that judges Liberty files against them. The benches read no Liberty
    file, so every copy a test judges uses the same measurements."""
    if "m" not in _resim:
        for sub in ("resim", "char"):
            if str(ROOT / "flow" / sub) not in sys.path:
                sys.path.insert(0, str(ROOT / "flow" / sub))
        import resim
        _resim["pex"] = extracted_benches("resim", resim.bench_cells())
        _resim["m"] = resim.measure(pex_dir=_resim["pex"], rundir=test_dir("resim", "run"))
    return _resim["m"]


def resim_pex():
    """The folder of the netlists resim_measured() simulated."""
    resim_measured()
    return _resim["pex"]


def liberty_copies(*parts):
    """A fresh folder run/tests/<parts> holding a copy of each characterised
    corner's committed Liberty file."""
    import ngspice as ng
    d = test_dir(*parts)
    for c in ng.corners(characterised=True):
        shutil.copy(ROOT / c.liberty, d / Path(c.liberty).name)
    return d


def liberty_file(d, corner_name):
    """The copy in folder d of corner corner_name's Liberty file."""
    import ngspice as ng
    return d / Path(ng.corner(corner_name).liberty).name


def table_rows(text, span):
    """The rows of numbers of a Liberty values(...) text at span (start, end)."""
    import re
    return [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', text[span[0]:span[1]])]


def put_table_rows(text, span, rows):
    """text with the values(...) at span replaced by rows."""
    body = "values ( \\\n" + ", \\\n".join('            "' + ", ".join(repr(x) for x in r) + '"' for r in rows) \
        + " \\\n          );"
    return text[:span[0]] + body + text[span[1]:]


def patched_build(patch):
    """Copy the crate, apply tests/damage/<patch>.patch, build it and write
    its views. Returns the copy's build folder (gds/, lef/)."""
    if patch in _patched:
        return _patched[patch]
    pfile = DAMAGE / f"{patch}.patch"
    assert pfile.is_file(), f"missing damage patch {pfile}"
    first = pfile.read_text().splitlines()[0]
    assert "DELIBERATE TEST" in first, f"{pfile} does not say in its first line that it is a deliberate test change"
    base = RUN / "damage" / patch
    if base.exists():
        shutil.rmtree(base)
    src = base / "src"
    src.mkdir(parents=True)
    for f in ("Cargo.toml", "Cargo.lock"):
        shutil.copy(ROOT / f, src / f)
    shutil.copytree(ROOT / "crates", src / "crates")
    with open(pfile) as f:
        p = sh(["patch", "-p1", "--no-backup-if-mismatch"], cwd=src, stdin=f, check=False)
    assert p.returncode == 0, f"patch {patch} does not apply: {p.stdout} {p.stderr}"
    target = RUN / "damage" / "target"
    sh(["cargo", "build", "--release", "--locked"], cwd=src, env={"CARGO_TARGET_DIR": str(target)})
    out = base / "build"
    sh([str(target / "release" / "apron"), "build", "--out", str(out)], cwd=src)
    _patched[patch] = out
    return out


# What a GateError says when a tool (a program, the kit, the kit's Python) is
# missing or cannot start (flow/common.py require_tool, run, env_path,
# pdk_root): a test of any other input must not take it as its outcome.
TOOL_MISSING = re.compile(r"is not on PATH|cannot start |environment variable \w+ is not set"
                          r"|not found under \$PDK_ROOT")


def expect_gate_error(fn, *a, missing_tool=None, **k):
    """Call fn; it must raise common.GateError ("cannot run": a missing,
    empty or garbled input, a missing tool). Returns the message.

    A message saying that a tool is missing or cannot start (TOOL_MISSING)
    is refused unless the test is about that missing tool: missing_tool names
    it (a word of the message, e.g. "ngspice"), and then the message must
    say a tool is missing and name it."""
    from common import GateError
    try:
        r = fn(*a, **k)
    except GateError as e:
        msg = str(e)
        if missing_tool is None:
            if TOOL_MISSING.search(msg):
                raise AssertionError(f"{fn.__name__} could not run for a missing tool, not for the input under "
                                     f"test: {msg}")
        elif not (TOOL_MISSING.search(msg) and missing_tool in msg):
            raise AssertionError(f"{fn.__name__} did not fail for the missing {missing_tool}: {msg}")
        return msg
    raise AssertionError(f"{fn.__name__} did not fail as 'cannot run' on a broken input; it returned {str(r)[:500]}")


def expect_judged_fail(fn, *a, names=(), **k):
    """Call fn; it must return a judged FAIL (False, detail), not raise
    GateError, and every string in `names` (the cell, vector, pin, device,
    node or rule the fault is in) must appear in the detail. Returns it."""
    from common import GateError
    try:
        r = fn(*a, **k)
    except GateError as e:
        raise AssertionError(f"{fn.__name__} could not run (GateError), a judged FAIL was expected: {e}")
    assert isinstance(r, tuple) and len(r) == 2, f"{fn.__name__} returned {r!r}, not (ok, detail)"
    ok, detail = r
    assert ok is False, f"{fn.__name__} passed a damaged input: {detail}"
    missing = [n for n in names if n not in detail]
    assert not missing, f"the FAIL does not name {missing}: {detail}"
    return detail


class env_var:
    """Context manager: set (or remove, with None) an environment variable."""
    def __init__(self, name, value):
        self.name, self.value = name, value

    def __enter__(self):
        self.old = os.environ.get(self.name)
        if self.value is None:
            os.environ.pop(self.name, None)
        else:
            os.environ[self.name] = self.value

    def __exit__(self, *a):
        if self.old is None:
            os.environ.pop(self.name, None)
        else:
            os.environ[self.name] = self.old


def path_without(*tools):
    """A PATH on which none of `tools` is found and every other program on
    PATH still is: each folder holding one of them is replaced by a folder
    (under run/tests/path_without/) of links to all its other entries, so
    that a test "without ngspice" does not also lose the tools that share
    ngspice's folder."""
    base = RUN / "tests" / "path_without" / "_".join(sorted(tools))
    if base.exists():
        shutil.rmtree(base)
    keep = []
    for k, d in enumerate(os.environ.get("PATH", "").split(os.pathsep)):
        if not any((Path(d) / t).exists() for t in tools):
            keep.append(d)
            continue
        shadow = base / str(k)
        shadow.mkdir(parents=True)
        for e in Path(d).iterdir():
            if e.name not in tools:
                (shadow / e.name).symlink_to(e)
        keep.append(str(shadow))
    return os.pathsep.join(keep)


# The cases that issues name live beside the project in ../shared/cases/<name>
# (read only); tests/fixtures/<name> holds a committed copy of each. A test
# reads the outside folder when it is there (test_06_nothing compares it with
# the copy, byte for byte) and the committed copy otherwise.
SHARED_CASES = ROOT.parent / "shared" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"


def case_dir(name):
    """The folder of case `name` (c-NN-...): ../shared/cases/<name> if it
    exists, else the committed copy tests/fixtures/<name>; neither fails."""
    for d in (SHARED_CASES / name, FIXTURES / name):
        if d.is_dir():
            return d
    raise AssertionError(f"case {name} is neither in {SHARED_CASES} nor in {FIXTURES}")


class no_liberty_reads:
    """Context manager: inside it every open or read of a *.lib file and
    every call of the Liberty reader (flow/char/liberty.py parse) fails with
    an AssertionError naming `what` (a bench that must read no Liberty
    file); everything is restored on exit."""
    def __init__(self, what):
        self.what = what

    def __enter__(self):
        import builtins
        import pathlib
        if str(ROOT / "flow" / "char") not in sys.path:
            sys.path.insert(0, str(ROOT / "flow" / "char"))
        import liberty
        self.lb = liberty
        self.real = (builtins.open, pathlib.Path.read_text, pathlib.Path.open, liberty.parse)
        real, what = self.real, self.what

        def refuse(name):
            if str(name).endswith(".lib"):
                raise AssertionError(f"{what} read a Liberty file: {name}")

        def op(f, *a, **k):
            refuse(f)
            return real[0](f, *a, **k)

        def rt(p, *a, **k):
            refuse(p)
            return real[1](p, *a, **k)

        def po(p, *a, **k):
            refuse(p)
            return real[2](p, *a, **k)

        def parse(*a, **k):
            raise AssertionError(f"{what} called the Liberty reader")

        builtins.open, pathlib.Path.read_text, pathlib.Path.open, liberty.parse = op, rt, po, parse
        return self

    def __exit__(self, *a):
        import builtins
        import pathlib
        builtins.open, pathlib.Path.read_text, pathlib.Path.open, self.lb.parse = self.real
