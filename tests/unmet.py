"""UNMET.md read as data: its rows by key, and the rules that tie the tests to it.

Every table row of UNMET.md starts with a key in backquotes (`kind-name`); a key is one line's
and unique. A test case that fails stays in as a listed miss: it is marked
`@pytest.mark.xfail(strict=True, reason=miss("<name>"))`, and `miss` refuses a name whose
`miss-<name>` row is absent, so a miss cannot outlive its row. xfail_problems() reads the test
sources for the rest (test_01 runs it): every xfail strict and naming a row through miss(),
no skip of any kind, and every miss row named by some test.
"""
import ast
import re
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
UNMET = REPO / "UNMET.md"
KEY_RE = re.compile(r"^\|\s*`([a-z0-9][a-z0-9_.+-]*)`\s*\|")
TITLE = "# What is not met"
KINDS = ("fig", "cell", "drive", "method", "phase2", "copy", "miss", "gap")


class UnmetError(Exception):
    """UNMET.md cannot be read as rows: a numbered message naming file, line and key."""


def rows(path: Path = UNMET) -> dict:
    """{key: (line number, the row's text)} of every keyed table row. UnmetError on a table
    row (other than a header or rule) without a key, a key of an unknown kind, or a key twice."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError as err:
        raise UnmetError(f"U-01: {path}: no such file") from err
    out = {}
    for n, line in enumerate(lines, 1):
        if not line.startswith("|"):
            continue
        m = KEY_RE.match(line)
        if not m:
            cells = [c.strip() for c in line.strip("|").split("|")]
            if all(re.fullmatch(r":?-+:?", c) for c in cells) or cells[0] == "key":
                continue            # a table's rule or header line
            raise UnmetError(f"U-02: {path}:{n}: a row without a `key` in its first column")
        key = m.group(1)
        if key.split("-", 1)[0] not in KINDS or "-" not in key:
            raise UnmetError(f"U-03: {path}:{n}: key {key}: its kind is not one of {', '.join(KINDS)}")
        if key in out:
            raise UnmetError(f"U-04: {path}:{n}: key {key} is also the row of line {out[key][0]}")
        out[key] = (n, line)
    if not lines or lines[0] != TITLE:
        raise UnmetError(f"U-05: {path}:1: the first line is not {TITLE!r}")
    return out


def miss(name: str, path: Path = UNMET) -> str:
    """The xfail reason of a listed miss: 'UNMET miss-<name>: ...'. UnmetError (at collection:
    the session fails) when UNMET.md has no such row."""
    key = f"miss-{name}"
    table = rows(path)
    if key not in table:
        raise UnmetError(f"U-06: {path}: no row {key} for the xfail that names it")
    return f"UNMET {key}: a listed miss (UNMET.md)"


def _is_xfail(func) -> bool:
    return isinstance(func, ast.Attribute) and func.attr == "xfail"


def xfail_problems(sources: dict, table: dict) -> list:
    """Problems of the test sources {file name: text} against the rows `table`: an xfail not
    strict or not naming a row through miss("<name>") (a literal name), an xfail or skip
    called inside a test, any skip mark, and a miss row no test names."""
    problems, named = [], set()
    for name, text in sorted(sources.items()):
        tree = ast.parse(text, filename=name)
        for node in ast.walk(tree):
            if not isinstance(node, ast.Call):
                continue
            func = node.func
            where = f"{name}:{node.lineno}"
            if isinstance(func, ast.Attribute) and func.attr in ("skip", "skipif", "importorskip"):
                problems.append(f"{where}: {func.attr}: nothing may be skipped")
                continue
            if not _is_xfail(func):
                continue
            base = func.value
            if isinstance(base, ast.Name) and base.id == "pytest":
                problems.append(f"{where}: pytest.xfail() inside a test cannot be strict")
                continue
            kw = {k.arg: k.value for k in node.keywords}
            strict = kw.get("strict")
            if not (isinstance(strict, ast.Constant) and strict.value is True):
                problems.append(f"{where}: xfail without strict=True")
            reason = kw.get("reason")
            ok = (isinstance(reason, ast.Call) and isinstance(reason.func, ast.Name) and reason.func.id == "miss"
                  and len(reason.args) == 1 and isinstance(reason.args[0], ast.Constant)
                  and isinstance(reason.args[0].value, str))
            if not ok:
                problems.append(f"{where}: xfail whose reason is not miss(\"<name>\")")
                continue
            key = f"miss-{reason.args[0].value}"
            if key not in table:
                problems.append(f"{where}: xfail names {key}, which UNMET.md does not hold")
            named.add(key)
    for key, (line, _) in sorted(table.items()):
        if key.startswith("miss-") and key not in named:
            problems.append(f"UNMET.md:{line}: row {key} is named by no strict xfail")
    return problems
