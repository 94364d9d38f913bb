"""README results table from the last signoff run of each configuration."""

import argparse
import csv
import fnmatch
import hashlib
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIGS = ("pictil", "ilfd")
CORNERS = ("tt", "ss", "ff")
BEGIN = "<!-- results table: written by python/pictil/results.py from the last signoff run -->"
END = "<!-- end of results table -->"

# Benches whose figures come from the behavioural model rather than from transistors
MODEL_BENCHES = {"model", "coldstart", "logic"}
MIXED_FIGURES = {"loop.model_error_pct": "model against schematic"}
LAYOUT_BENCHES = {"flow": "routed layout, extracted"}


class ResultsError(RuntimeError):
    pass


# CONFIGURATION

def load_rows(config_path):
    """Rows of a configuration and its included limits: {name: row}, in file order."""
    config_path = pathlib.Path(config_path)
    rows, benches = {}, {}
    pending = [config_path]
    while pending:
        path = pending.pop(0)
        if not path.is_file():
            raise ResultsError(f"{path} does not exist")
        data = tomllib.loads(path.read_text())
        for row in data.get("spec", []):
            rows[row["name"]] = row
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        if "include" in data:
            pending.append(ROOT / data["include"])
    return rows, benches


def source_of(row, benches, layout_cells=()):
    figure = row["figure"]
    if figure in MIXED_FIGURES:
        return MIXED_FIGURES[figure]
    bench = figure.split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    if bench in LAYOUT_BENCHES:
        return LAYOUT_BENCHES[bench]
    if row.get("cell") in layout_cells:
        return "extracted layout"
    if bench not in benches:
        raise ResultsError(f"row {row['name']}: no bench {bench}")
    held = benches[bench].get("cell", [])
    drawn = sorted(set([held] if isinstance(held, str) else held) & set(layout_cells))
    if drawn:
        return f"schematic, {' and '.join(drawn)} extracted"
    return "schematic"


def run_of(row, benches):
    bench = benches.get(row["figure"].split(".")[0])
    if bench is None:
        raise ResultsError(f"row {row['name']}: its bench is not in the configuration")
    command = bench.get("command") or bench.get("deck", "")
    return re.sub(r"^python3 python/pictil/", "", command)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g}" if low == high else f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = ""
    if row.get("stretch"):
        text += " (stretch)"
    return text


# VALUES

def read_values(path):
    """values.csv of a signoff run: {(row, where): value}, every value finite."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} does not exist: run signoff first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise ResultsError(f"{path}: header lacks {', '.join(sorted(needed))}")
        values = {}
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError) as exc:
                raise ResultsError(f"{path}:{line}: value {record['value']!r} is not a number") from exc
            if not math.isfinite(value):
                raise ResultsError(f"{path}:{line}: value is not finite")
            values[(record["row"], record["where"])] = value
    if not values:
        raise ResultsError(f"{path} holds no values")
    return values


# RUN FOLDER

def read_report(folder):
    path = pathlib.Path(folder) / "report.json"
    if not path.is_file():
        raise ResultsError(f"{path} does not exist: run signoff first")
    try:
        report = json.loads(path.read_text())
        found = isinstance(report["checks"]["spec"]["items"], list)
    except (json.JSONDecodeError, KeyError, TypeError):
        found = False
    if not found:
        raise ResultsError(f"{path} holds no spec check")
    return report


def extracted_cells(folder):
    """Cells whose extracted netlist the run simulated, from its netlists folder."""
    netlists = pathlib.Path(folder) / "netlists"
    if not netlists.is_dir():
        raise ResultsError(f"{netlists} does not exist")
    return {path.stem for path in netlists.glob("*.spice") if not path.name.endswith(".schematic.spice")}


def git(top, *words):
    return subprocess.run(["git", "-C", str(top), *words], capture_output=True, check=True).stdout


def run_name(build, configs=CONFIGS):
    """Name of a run made in a git checkout: its commit, once every input the run hashed equals
    that commit's file."""
    build = pathlib.Path(build).resolve()
    try:
        top = git(build, "rev-parse", "--show-toplevel").decode().strip()
        commit = git(top, "rev-parse", "--short", "HEAD").decode().strip()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise ResultsError(f"{build} is not in a git checkout: name the run with --run") from exc
    for config in configs:
        for path, digest in read_report(build / config).get("inputs", {}).items():
            try:
                committed = git(top, "show", f"HEAD:{path}")
            except subprocess.CalledProcessError as exc:
                raise ResultsError(f"{path}, an input of the run, is not in commit {commit}") from exc
            if hashlib.sha256(committed).hexdigest() != digest:
                raise ResultsError(f"{path} differs from the run's input at commit {commit}: "
                                   "name the run with --run")
    return f"signoff run of commit {commit}"


# PENDING LIST

def pending_rows(path):
    """Rows of the pending list under their group comments: [(group, key, text)]."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} does not exist")
    rows, group = [], ""
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("# ") and line[2:].split("(")[0].strip().isupper():
            group = line[2:].strip()
        elif line.strip() and not line.startswith("#"):
            words = line.split(None, 1)
            if len(words) < 2 or not words[1].strip():
                raise ResultsError(f"{path}:{number}: a row needs a key and its text")
            parts = words[0].split(":")
            if ":" in words[0] and (len(parts) not in (2, 3) or not all(parts)):
                raise ResultsError(f"{path}:{number}: {words[0]} is not NAME:CHECK or "
                                   "NAME:CHECK:ITEM")
            rows.append((group, words[0], words[1].strip()))
    if not rows:
        raise ResultsError(f"{path} holds no row")
    return rows


def pending_reason(pending, config, row_name):
    """Text of the first pending row whose key covers row_name of the spec check, or None."""
    for _, key, words in pending:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(config, parts[0]):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row_name, parts[2]):
            return words
    return None


def report_item(row, config, report):
    """The run's words on a stretch row, or else its spec items by name with the row's present."""
    spec = report["checks"]["spec"]
    name = row["name"]
    if row.get("stretch"):
        for note in spec.get("notes", []):
            found = re.match(rf"stretch row {re.escape(name)}, ([^:]+):", note)
            if found:
                return f"stretch, {found.group(1)}", None
        raise ResultsError(f"the report of {config} has no note on the stretch row {name}")
    items = {item.get("name"): item for item in spec["items"]}
    if name not in items:
        raise ResultsError(f"the report of {config} has no item for row {name}")
    return None, items


def state_of(row, config, report, pending):
    """met, open with its pending reason, or miss, from the run's report and the pending list.
    A stretch row gates nothing and gives the report's own words."""
    words, items = report_item(row, config, report)
    if words:
        return words
    name = row["name"]
    if items[name].get("status") == "pass":
        return "met"
    reason = pending_reason(pending, config, name)
    return f"open, {reason}" if reason else "miss"


def worst(row, numbers):
    """The value nearest to failing its limits, or the largest distance outside them."""
    low, high = row.get("min"), row.get("max")

    def margin(value):
        sides = []
        if low is not None:
            sides.append(value - low)
        if high is not None:
            sides.append(high - value)
        return min(sides) if sides else 0.0

    return min(numbers, key=margin)


def label(row):
    """The row's description up to its first semicolon, with the unit, safe inside a table cell."""
    about = row.get("about", row["name"]).split(";")[0].strip()
    unit = f" ({row['unit']})" if row.get("unit") else ""
    return f"{about}{unit}".replace("|", "\\|")


def cell(value):
    if value is None:
        return ""
    return f"{value:.4g}"


# TABLE

def table(config_names=CONFIGS, build=ROOT / "build/signoff", signoff=ROOT / "signoff"):
    lines = ["| Figure | Limit | tt | ss | ff | Samples, worst | State | Run | Source |",
             "|---|---|---|---|---|---|---|---|---|"]
    pending = pending_rows(pathlib.Path(signoff) / "pending")
    for name in config_names:
        folder = pathlib.Path(build) / name
        rows, benches = load_rows(pathlib.Path(signoff) / f"{name}.toml")
        values = read_values(folder / "spec" / "values.csv")
        report = read_report(folder)
        extracted = extracted_cells(folder)
        for row_name, row in rows.items():
            # a row with no value still shows, with the report's state
            found = {where: value for (key, where), value in values.items() if key == row_name}
            corners = [found.get(corner) for corner in CORNERS]
            samples = [value for where, value in found.items() if where not in CORNERS]
            sampled = (f"{cell(worst(row, samples))} of {len(samples)}" if samples else "")
            state = state_of(row, name, report, pending).replace("|", "\\|")
            lines.append(f"| {label(row)} | {limit_text(row)} | "
                         + " | ".join(cell(value) for value in corners)
                         + f" | {sampled} | {state} | {run_of(row, benches)} | "
                         + f"{source_of(row, benches, extracted)} |")
    if len(lines) == 2:
        raise ResultsError("no row of any configuration has a value")
    return "\n".join(lines)


def layout_cells(config_path):
    data = tomllib.loads(pathlib.Path(config_path).read_text())
    library = data.get("library", {})
    cells = [entry["name"] for entry in data.get("cell", []) if entry.get("layout")]
    if library.get("layout"):
        cells += list(library.get("cells", []))
    return set(cells)


def block(run, text):
    return f"Figures of the {run}.\n\n{text}"


def rewrite(readme, text):
    content = pathlib.Path(readme).read_text()
    if content.count(BEGIN) != 1 or content.count(END) != 1:
        raise ResultsError(f"{readme} must hold the table's two marker lines once each")
    head, rest = content.split(BEGIN)
    _, tail = rest.split(END)
    pathlib.Path(readme).write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--build", default=str(ROOT / "build/signoff"))
    parser.add_argument("--run", help="name of the run, for example 'clean-clone CI run of commit "
                        "c3c409e' (default: the commit of the checkout that holds --build)")
    parser.add_argument("--print", action="store_true", help="print the table, leave README")
    args = parser.parse_args(argv)
    try:
        run = args.run or run_name(args.build)
        text = block(run, table(build=pathlib.Path(args.build)))
        if args.print:
            print(text)
        else:
            rewrite(args.readme, text)
    except (ResultsError, KeyError, tomllib.TOMLDecodeError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
