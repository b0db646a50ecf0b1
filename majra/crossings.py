import re
import sys
from dataclasses import dataclass
from pathlib import Path

CONDITIONS = r"(?: [\w.=+-]+)*"
FIGURES = re.compile(rf"(?P<bench>[\w-]+) (?P<corner>[\w-]+)(?P<conditions>{CONDITIONS}): (?P<figures>.+)")
ROW = re.compile(r"row (?P<name>[\w-]+), (?P<status>[^:]+): (?P<rest>.*)")
JUDGED = re.compile(rf"(?P<value>\S+)(?: (?P<unit>\S+))? \((?P<limit>at (?:most|least) [^)]+)\) at (?P<corner>[\w-]+){CONDITIONS}")
TRAILER = re.compile(r"Not a sign-off\. .*")


class Unreadable(ValueError):
    pass


@dataclass
class Row:
    bench: str
    name: str
    corner: str
    met: bool
    value: str
    limit: str


def read_run(text):
    """The rows of one bench's log at one corner. Every line must be a figure line, a row or the trailer."""
    lines = [line.strip() for line in text.strip().splitlines()]
    header = FIGURES.fullmatch(lines[0]) if lines else None
    if not header or ROW.fullmatch(lines[0]):
        raise Unreadable("no figure line in the log")
    bench, corner = header["bench"], header["corner"]

    rows = []
    for line in lines[1:]:
        found = ROW.fullmatch(line)
        if not found:
            other = FIGURES.fullmatch(line)
            if other and (other["bench"], other["corner"]) == (bench, corner) or TRAILER.fullmatch(line):
                continue
            raise Unreadable(f"unreadable line: {line}")
        status = found["status"]
        if not status.startswith(("met", "missed")):
            rows.append(Row(bench, found["name"], corner, False, status, ""))
            continue
        judged = JUDGED.fullmatch(found["rest"])
        if not judged or judged["corner"] != corner:
            raise Unreadable(f"unreadable row: {line}")
        unit = judged["unit"] or ""
        rows.append(Row(bench, found["name"], corner, status.startswith("met"), judged["value"],
                        f"{judged['limit']} {unit}".strip()))
    if not rows:
        raise Unreadable(f"{bench} at {corner} printed no row")
    return rows


def missing_rows(rows):
    """Rows that a bench printed at some corners and not at another where it ran."""
    printed = {}
    for row in rows:
        printed.setdefault(row.bench, {}).setdefault(row.corner, set()).add(row.name)
    missing = []
    for bench, corners in printed.items():
        every = set().union(*corners.values())
        missing += [f"{name} ({bench}) at {corner}: missing from its log" for corner, names in corners.items()
                    for name in sorted(every - names)]
    return missing


def shown(row):
    try:
        text = f"{float(row.value):.3g}"
    except ValueError:
        return row.value
    return text if row.met else f"{text} (missed)"


def table(rows):
    corners = list(dict.fromkeys(row.corner for row in rows))
    names = list(dict.fromkeys((row.bench, row.name) for row in rows))
    cells = {(row.bench, row.name, row.corner): row for row in rows}
    limits = {(row.bench, row.name): row.limit for row in rows if row.limit}

    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in corners]
    for bench, name in names:
        lines += [f"   * - {name} ({bench})", f"     - {limits.get((bench, name), '')}"]
        for corner in corners:
            row = cells.get((bench, name, corner))
            lines.append(f"     - {shown(row) if row else 'not run'}")
    return "\n".join(lines)


def pending_rows(text):
    """Names of the rows that signoff/pending lists as open, under the converter's configuration."""
    return {match[1] for match in re.finditer(r"(?m)^majra:spec:(\w+)\s", text)}


def main(paths, pending=frozenset()):
    rows, failures = [], []
    for path in paths:
        try:
            rows += read_run(Path(path).read_text())
        except (OSError, Unreadable) as error:
            failures.append(f"{path}: {error}")
    # a row open in signoff/pending keeps its figure and is marked, not failed
    rows = [Row(row.bench, row.name, row.corner, row.met,
                "pending" if row.value.startswith("not measured") else f"{shown(row)}, pending", row.limit)
            if row.name in pending and not row.met else row for row in rows]
    if rows:
        print(table(rows))
    failures += [f"{row.name} ({row.bench}) at {row.corner}: {shown(row)}" for row in rows
                 if not row.met and not row.value.endswith("pending")]
    failures += missing_rows(rows)
    for failure in failures:
        print(f"not met: {failure}", file=sys.stderr)
    return 1 if failures or not rows else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], pending_rows(Path("signoff/pending").read_text())))
