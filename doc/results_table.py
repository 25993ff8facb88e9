"""The README's table of results, from one whole sign-off run.

    python3 doc/results_table.py RUN_FOLDER COMMIT DATE > table.md

RUN_FOLDER is what `signoff run signoff/ensign_drive.toml` leaves in
build/signoff/ensign_drive/spec: values.csv (one figure per row and corner or sample) and
table.md (the tool's own verdict on each row). This script judges nothing: each row's
limit and status are copied from table.md, and the figures at each corner are laid out
from values.csv. A row that fails in a case its bench does not run has that case named
after the status (CAVEATS). Its last column says which netlist of ed_core the row's bench
simulates, read from the configuration and the bench's deck. A row in one file and not the
other, a garbled number or a missing file is an error.
"""

import csv
import math
import pathlib
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CONFIGS = ("signoff/ensign_drive.limits.toml", "signoff/ensign_drive.toml")

# cases outside a row's bench that fail the row, named after the tool's status
CAVEATS = {
    "enable_overshoot": "in the benched cases, failing on a re-enable at INP 1.5 V or below",
}


class TableError(Exception):
    """An input that can't be read as this table needs."""


def configs(root):
    """The parsed configuration files, locked limits first."""
    parsed = []
    for name in CONFIGS:
        path = pathlib.Path(root) / name
        if not path.is_file():
            raise TableError(f"{path} does not exist")
        parsed.append(tomllib.loads(path.read_text()))
    return parsed


def rows_of_config(root):
    """[(name, about)] of every [[spec]] row, in the order of the configuration files."""
    return [(spec["name"], spec.get("about", spec["name"])) for data in configs(root) for spec in data.get("spec", [])]


def check_rows_named(label, named, rows):
    """A per-row table of this script or the datasheet's (CAVEATS, CONDITIONS) names only rows of
    the configuration; a stray name is an error."""
    if stray := set(named) - {name for name, _ in rows}:
        raise TableError(f"{label} names rows the configuration does not: {sorted(stray)}")


def core_netlist(root, bench, drawn):
    """Which netlist of ed_core a bench simulates: 'extracted core' where it instantiates ed_core
    (or the top level) and the core is drawn, 'schematic parts' where it instantiates ed_input or
    ed_output itself (block benches that read their devices by name), else 'no core'."""
    if "command" in bench:
        cells = bench.get("cell", [])
        names = {cells} if isinstance(cells, str) else set(cells)
    else:
        path = pathlib.Path(root) / bench["deck"]
        if not path.is_file():
            raise TableError(f"bench {bench['name']}: {path} does not exist")
        names = {line.split()[-1].lower() for line in path.read_text().splitlines()
                 if line[:1] in "xX" and len(line.split()) > 1}
    if names & {"ed_input", "ed_output"}:
        return "schematic parts"
    if names & {"ed_core", "ensign_drive"}:
        return "extracted core" if drawn else "schematic"
    return "no core"


def netlists_of_rows(root):
    """{row: the netlist of ed_core that its bench simulates}; 'no bench' where none exists yet."""
    benches, specs, drawn = {}, [], False
    for data in configs(root):
        benches.update({bench["name"]: bench for bench in data.get("bench", [])})
        specs += data.get("spec", [])
        drawn |= any(cell.get("name") == "ed_core" and cell.get("layout") for cell in data.get("cell", []))
    found = {}
    for spec in specs:
        bench = benches.get(spec["figure"].split(".")[0])
        found[spec["name"]] = core_netlist(root, bench, drawn) if bench else "no bench"
    return found


def values(text):
    """{row: {where: (value, unit)}} from values.csv; every value a finite number."""
    table = {}
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise TableError("values.csv has no header row,where,value,unit")
    for line in reader:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise TableError(f"values.csv: {line['row']} at {line['where']}: {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"values.csv: {line['row']} at {line['where']}: {value} is not finite")
        table.setdefault(line["row"], {})[line["where"]] = (value, line["unit"])
    return table


def table_rows(text):
    """The cells of each row of the tool's table.md (its '|' inside cells unescaped)."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("| ") or line.startswith("| Row ") or line.startswith("|---"):
            continue
        cells = [cell.strip().replace("\x00", "|") for cell in line.replace("\\|", "\x00").strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"table.md: a row of {len(cells)} cells, not 8: {line[:60]!r}")
        rows.append(cells)
    if not rows:
        raise TableError("table.md holds no rows")
    return rows


def verdicts(text):
    """{first cell: (limit, status)} of the tool's table.md."""
    return {cells[0]: (cells[1], cells[7]) for cells in table_rows(text)}


def at_corner(where, corner):
    """Whether a values.csv place ('tt', 'tt sample 3', 'tt, sigma of 30 samples') is that corner."""
    return where == corner or where.startswith((corner + " ", corner + ","))


def cell(figures_at, corner):
    """A row's figure at one corner: the value, its statistic, a span of samples, or a dash."""
    at = [(where, value) for where, (value, _) in figures_at.items() if at_corner(where, corner)]
    if not at:
        return "-"
    if len(at) > 1:
        numbers = [value for _, value in at]
        return f"{min(numbers):.4g} .. {max(numbers):.4g} ({len(numbers)} samples)"
    where, value = at[0]
    label = where[len(corner):].strip(" ,")
    return f"{value:.4g} ({label})" if label else f"{value:.4g}"


def table(rows, figures, judged, netlists=None):
    """The Markdown table: row, limit, unit, one column a corner, status, and where netlists is
    given, the netlist of ed_core that the row's bench simulates."""
    head = "| row | limit | unit | " + " | ".join(CORNERS) + " | status |" + (" ed_core |" if netlists else "")
    lines = [head, "|" + "---|" * (len(CORNERS) + 4 + bool(netlists))]
    for name, about in rows:
        key = about if about in judged else name
        if key not in judged:
            raise TableError(f"row {name} is not in the tool's table.md")
        limit, status = judged[key]
        status = ", ".join(words for words in (status, CAVEATS.get(name)) if words)
        at = figures.get(name, {})
        unit = next(iter(at.values()))[1] if at else ""
        lines.append(f"| {name} | {limit} | {unit} | " + " | ".join(cell(at, corner) for corner in CORNERS)
                     + f" | {status} |" + (f" {netlists[name]} |" if netlists else ""))
    if extra := set(figures) - {name for name, _ in rows}:
        raise TableError(f"values.csv has rows the configuration does not: {sorted(extra)}")
    return "\n".join(lines)


def main(folder, commit, date):
    folder = pathlib.Path(folder)
    try:
        rows = rows_of_config(".")
        check_rows_named("CAVEATS", CAVEATS, rows)
        figures = values((folder / "values.csv").read_text())
        judged = verdicts((folder / "table.md").read_text())
        text = table(rows, figures, judged, netlists_of_rows("."))
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    print(f"<!-- generated by doc/results_table.py from the sign-off run of commit {commit}, {date} -->")
    print(text)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
