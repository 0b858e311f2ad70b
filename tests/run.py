"""APRON test runner.

Collects tests/test_*.py in file-name order; in each module, every function
named test_* in definition order. A module's STAGE (default 1) orders it:
  stage 1: the central cells and the routed block;
  stage 2: sequential cells with their Liberty arcs;
  stage 3: more cells.
A later stage runs only when every test of the earlier stages passed; tests
of a stage that does not run are counted as failed.

A test passes when it returns without raising. Anything it raises fails it,
SystemExit included (a test calling sys.exit(0) fails and the run goes on);
only KeyboardInterrupt stops the run. A run that collects no test at all
(for example a -k that matches nothing) fails.

A listed miss is a failing test case kept in, decorated with
@known_miss(row, reason, expect): `row` is its row's id on the unmet list
(U<n>), `reason` says what is not met, `expect` is a regular expression for
the named failure (the cell, pair, node or figure that the row names). It is
counted as a listed miss (MISS; it does not fail the run) only when both
hold:
  * it raised AssertionError (a judged failure) whose message matches
    `expect` (re.search);
  * the unmet list parses and its row `row` names the test function as a
    whole word (not as part of a longer name, not in another row).
Every other outcome fails it, with a line saying why: GateError (the check
cannot run), any other exception (a crash), an AssertionError whose message
does not match `expect` (another failure than the listed one), a test not
named in its row or a row that is not on the list, a mark that is not
(U<n>, reason, a regular expression), and a pass (the row is met: take it off
the unmet list and drop the mark). A failed listed miss blocks the later
stages as any failed test does.

Prints the unmet list (UNMET.md) at the end. The list is parsed strictly:
the header `| id | item | what is missing | why |`, the separator, then rows
of exactly four cells whose id is U followed by digits. A table with the
header and no rows is a valid empty list; a missing file, a missing header
or separator, or any garbled row fails the run.
The closing line is "N passed, N failed".

usage: run.py [-k SUBSTRING] [--stage N]
"""
import argparse
import importlib.util
import os
import inspect
import re
import sys
import time
import traceback
from pathlib import Path

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(TESTS))

UNMET = ROOT / "UNMET.md"

# Run as a script, this file is __main__; the tests import it as `run` (for
# known_miss). Both names must be one module, or a mark made by run.known_miss
# would not be a KnownMiss of the runner.
if __name__ == "__main__":
    sys.modules.setdefault("run", sys.modules[__name__])


class KnownMiss:
    """The mark of a listed miss: its unmet row's id, the reason, and the
    regular expression that its judged failure's message must match."""
    def __init__(self, row, reason, expect):
        self.row, self.reason, self.expect = row, reason, expect

    def problems(self):
        """What makes the mark unusable (empty when it is well formed)."""
        out = []
        if not (isinstance(self.row, str) and re.fullmatch(r"U\d+", self.row)):
            out.append(f"the mark's row {self.row!r} is not an unmet list id U<n>")
        if not (isinstance(self.reason, str) and self.reason.strip()):
            out.append("the mark gives no reason")
        if not (isinstance(self.expect, str) and self.expect.strip()):
            out.append(f"the mark's expected failure {self.expect!r} is not a regular expression")
        else:
            try:
                re.compile(self.expect)
            except re.error as e:
                out.append(f"the mark's expected failure {self.expect!r} is not a regular expression: {e}")
        return out


def known_miss(row, reason, expect):
    """Mark a test as a listed miss of unmet row `row` (U<n>), failing with
    an AssertionError whose message matches `expect` (see the module's
    description). A mark that is not well formed fails the test."""
    def deco(fn):
        fn.known_miss = KnownMiss(row, reason, expect)
        return fn
    return deco


def names_word(text, word):
    """True when `word` occurs in `text` as a whole word: not preceded or
    followed by a letter, digit or underscore."""
    return re.search(rf"(?<![A-Za-z0-9_]){re.escape(word)}(?![A-Za-z0-9_])", text) is not None


def judge_miss(fn_name, miss, exc, rows):
    """The verdict on a listed miss: (True, None) when it counts as one, else
    (False, why). fn_name: the test function's name; miss: its KnownMiss;
    exc: what it raised (None when it passed); rows: the parsed unmet list
    [(id, item, missing, why)], or None when the list cannot be read."""
    bad_mark = miss.problems()
    why = list(bad_mark)
    if rows is None:
        why.append(f"the unmet list cannot be read, so row {miss.row!r} cannot be checked")
    elif not bad_mark:
        named_in = [r[0] for r in rows if names_word(" | ".join(r[1:]), fn_name)]
        elsewhere = f" (named in {', '.join(named_in)})" if named_in else ""
        if not any(r[0] == miss.row for r in rows):
            why.append(f"row {miss.row} is not on the unmet list{elsewhere}")
        elif miss.row not in named_in:
            why.append(f"row {miss.row} of the unmet list does not name {fn_name}{elsewhere}")
    if exc is None:
        why.append(f"listed miss now passes: take row {miss.row} off the unmet list and drop the mark")
    elif isinstance(exc, AssertionError):
        if not bad_mark and not re.search(miss.expect, str(exc)):
            why.append(f"listed miss failed, but not for its listed fault: the message does not match {miss.expect!r}")
    else:
        import common
        if isinstance(exc, common.GateError):
            why.append("listed miss cannot run (GateError), so it never reached its listed failure")
        else:
            why.append(f"listed miss crashed ({type(exc).__name__}), so it never reached its listed failure")
    return (not why), ("; ".join(why) or None)


def load_modules():
    mods = []
    for p in sorted(TESTS.glob("test_*.py")):
        if p.stem in sys.modules:
            # imported already by a module loaded before it (test_41 and
            # test_49 import test_40_liberty): the same module, so that its
            # once-per-run work (the characterisation) is shared, not redone
            mods.append(sys.modules[p.stem])
            continue
        spec = importlib.util.spec_from_file_location(p.stem, p)
        m = importlib.util.module_from_spec(spec)
        sys.modules[p.stem] = m
        spec.loader.exec_module(m)
        mods.append(m)
    return mods


def collect(mods):
    out = []
    for m in mods:
        fns = [f for n, f in inspect.getmembers(m, inspect.isfunction) if n.startswith("test_") and f.__module__ == m.__name__]
        fns.sort(key=lambda f: f.__code__.co_firstlineno)
        for f in fns:
            out.append((getattr(m, "STAGE", 1), m.__name__, f))
    out.sort(key=lambda t: t[0])  # stable: keeps file and definition order
    return out


UNMET_HEADER = ["id", "item", "what is missing", "why"]


def _cells(line):
    """Cells of a Markdown table row `| a | b |` (None if not a row)."""
    l = line.strip()
    if not (l.startswith("|") and l.endswith("|")) or len(l) < 2:
        return None
    return [c.strip() for c in l[1:-1].split("|")]


def parse_unmet(text):
    """Rows [(id, item, missing, why)] of the unmet list's table. Raises
    ValueError when the table cannot be read: no header, no separator, or a
    row that is not four cells with an id U<digits>. Only the table's lines
    are read: from the header to the first line that is not a table line."""
    lines = text.splitlines()
    hdr = [i for i, l in enumerate(lines) if _cells(l) == UNMET_HEADER]
    if len(hdr) != 1:
        raise ValueError(f"{len(hdr)} table headers '| {' | '.join(UNMET_HEADER)} |' (expected one)")
    i = hdr[0] + 1
    sep = _cells(lines[i]) if i < len(lines) else None
    if sep is None or len(sep) != 4 or not all(re.fullmatch(r":?-{3,}:?", c) for c in sep):
        raise ValueError(f"line {i + 1}: no table separator after the header")
    rows, ids = [], set()
    for k in range(i + 1, len(lines)):
        l = lines[k]
        if not l.strip():
            break
        c = _cells(l)
        if c is None:
            if l.lstrip().startswith("|"):
                raise ValueError(f"line {k + 1}: garbled row {l!r}")
            break
        if len(c) != 4 or not re.fullmatch(r"U\d+", c[0]) or not all(c[1:]):
            raise ValueError(f"line {k + 1}: not a row of four cells with an id U<n>: {l!r}")
        if c[0] in ids:
            raise ValueError(f"line {k + 1}: id {c[0]} twice")
        ids.add(c[0])
        rows.append(tuple(c))
    # nothing after the table may look like another table row
    for k in range(i + 1 + len(rows), len(lines)):
        if lines[k].lstrip().startswith("|"):
            raise ValueError(f"line {k + 1}: table line outside the table {lines[k]!r}")
    return rows


def print_unmet(quiet=False):
    """(ok, text): print the unmet list; ok is False when it cannot be read
    or parsed (an empty table is a valid, empty list)."""
    say = (lambda *a: None) if quiet else print
    say("\n==== Unmet list (UNMET.md) ====")
    try:
        text = UNMET.read_text()
    except OSError as e:
        say(f"cannot read the unmet list: {e}")
        return False, ""
    try:
        rows = parse_unmet(text)
    except ValueError as e:
        say(f"the unmet list cannot be parsed: {e}")
        return False, text
    say(text.rstrip())
    say(f"==== {len(rows)} unmet rows ====")
    return True, text


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("-k", default=None)
    ap.add_argument("--stage", type=int, default=None)
    a = ap.parse_args()
    tests = collect(load_modules())
    if a.k:
        tests = [t for t in tests if a.k in f"{t[1]}::{t[2].__name__}"]
    if a.stage:
        tests = [t for t in tests if t[0] == a.stage]
    try:
        unmet_rows = parse_unmet(UNMET.read_text())
    except (OSError, ValueError):
        unmet_rows = None   # every listed miss fails; print_unmet says why
    passed = failed = 0
    if not tests:
        print("FAIL no test collected" + (f" (-k {a.k!r} matches nothing)" if a.k else ""), flush=True)
        failed += 1
    misses = []
    blocked_from = None
    t_start = time.time()
    stage_times = {}
    for stage, mod, fn in tests:
        name = f"{mod}::{fn.__name__}"
        if blocked_from is not None and stage > blocked_from:
            print(f"FAIL {name}: not run, an earlier stage failed", flush=True)
            failed += 1
            continue
        t0 = time.time()
        exc = None
        try:
            fn()
            ok, msg = True, ""
        except KeyboardInterrupt:
            raise
        except BaseException as e:  # SystemExit too: a test never ends the run
            ok, exc = False, e
            msg = f"{type(e).__name__}: {e}"
            tb = traceback.format_exc().strip().splitlines()
            msg += "\n    " + "\n    ".join(tb[-6:])
        dt = time.time() - t0
        stage_times[stage] = stage_times.get(stage, 0.0) + dt
        miss = getattr(fn, "known_miss", None)
        if miss is not None:
            if not isinstance(miss, KnownMiss):
                counts, why = False, f"the mark {miss!r} is not known_miss(row, reason, expect)"
            else:
                counts, why = judge_miss(fn.__name__, miss, exc, unmet_rows)
            if counts:
                print(f"MISS {name} ({dt:.1f} s) - listed on the unmet list, row {miss.row}: {miss.reason}\n"
                      f"    {msg}", flush=True)
                misses.append(name)
            else:
                print(f"FAIL {name} ({dt:.1f} s): {why}" + (f"\n    {msg}" if msg else ""), flush=True)
                failed += 1
                if blocked_from is None:
                    blocked_from = stage
            continue
        if ok:
            print(f"PASS {name} ({dt:.1f} s)", flush=True)
            passed += 1
        else:
            print(f"FAIL {name} ({dt:.1f} s): {msg}", flush=True)
            failed += 1
            if blocked_from is None:
                blocked_from = stage
    ok_unmet, _ = print_unmet()
    if not ok_unmet:
        failed += 1
        print("FAIL unmet list: cannot be read or parsed")
    import common
    for s, t in sorted(stage_times.items()):
        print(f"stage {s}: {t:.0f} s")
    print(f"wall time {time.time() - t_start:.0f} s on {common.cores()} cores, APRON_JOBS={os.environ.get('APRON_JOBS', '(unset)')}")
    if misses:
        print(f"{len(misses)} listed misses (on the unmet list): {', '.join(misses)}")
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
