"""Datasheet tables from a signoff run: the specification rows, power by block and the open items."""

import argparse
import csv
import pathlib
import re
import subprocess
import sys
import textwrap
import tomllib

from pictil import results, spice
from pictil.results import (CONFIGS, CORNERS, ROOT, ResultsError, extracted_cells,
                            pending_rows, read_report, run_name)

DATASHEET = ROOT / "doc/datasheet.rst"
GENERATOR = "python/pictil/datasheet.py"


class DatasheetError(ResultsError):
    pass


def markers(section):
    source = "the pending list" if section == "open items" else "a signoff run"
    return (f".. {section} table: written by {GENERATOR} from {source}",
            f".. end of {section} table")


# RUN FOLDER

def netlist_kinds(path):
    """The netlist column of values.csv: {(row, where): kind}."""
    with pathlib.Path(path).open(newline="") as handle:
        return {(record["row"], record["where"]): record.get("netlist") or ""
                for record in csv.DictReader(handle)}


# SPECIFICATION TABLE

def status_of(row, report):
    """What the run's report says of a row."""
    try:
        words, items = results.report_item(row, "the run", report)
    except ResultsError as exc:
        raise DatasheetError(str(exc)) from exc
    if words:
        return words
    name = row["name"]
    status = items[name]["status"]
    if status == "pass":
        return "met"
    if status == "fail":
        if items.get(f"{name}/schematic", {}).get("status") == "pass":
            return "met on the schematic, no layout in the run"
        return "not met, pending" if items[name].get("pending") else "not met"
    return status


def locked_rows(config_path):
    """Names of the rows that the configuration's included limits hold."""
    include = tomllib.loads(pathlib.Path(config_path).read_text()).get("include")
    return set(results.load_rows(ROOT / include)[0]) if include else set()


def text(words):
    """Words safe in a table cell, where * and ` would start inline markup."""
    return re.sub(r"([*`])", r"\\\1", words)


def expected_places(row):
    return row.get("corners", list(CORNERS))


def spec_entries(config, build, signoff):
    """One entry a row of the configuration, each holding every value that the row needs."""
    folder = pathlib.Path(build) / config
    if not folder.is_dir():
        raise DatasheetError(f"{folder} does not exist: run signoff first")
    config_path = pathlib.Path(signoff) / f"{config}.toml"
    rows, benches = results.load_rows(config_path)
    locked = locked_rows(config_path)
    values = results.read_values(folder / "spec" / "values.csv")
    kinds = netlist_kinds(folder / "spec" / "values.csv")
    report = read_report(folder)
    layout = extracted_cells(folder) & results.layout_cells(config_path)
    entries = []
    for name, row in rows.items():
        found = {where: value for (key, where), value in values.items() if key == name}
        if not found:
            raise DatasheetError(f"row {name} of {config} has no value in {folder}")
        samples = {where: value for where, value in found.items() if where not in CORNERS}
        if row.get("samples"):
            if len(samples) != row["samples"]:
                raise DatasheetError(f"row {name} of {config} has {len(samples)} samples, "
                                     f"not {row['samples']}")
            corners = {"tt": "in samples"}
        else:
            missing = [corner for corner in expected_places(row) if corner not in found]
            if missing:
                raise DatasheetError(f"row {name} of {config} has no value at {', '.join(missing)}")
            corners = {corner: found[corner] for corner in CORNERS if corner in found}
        source = results.source_of(row, benches, layout)
        drawn = {kinds.get((name, where)) for where in found} == {"layout"}
        if drawn != (source == "extracted layout"):
            raise DatasheetError(f"row {name} of {config}: the run's netlist column disagrees "
                                 f"with {source}")
        worst = results.cell(results.worst(row, list(samples.values()))) if samples else ""
        entries.append({
            "locked": name in locked, "label": text(results.label(row)),
            "limit": results.limit_text(row), "corners": corners,
            "samples": f"{worst} of {len(samples)}" if samples else "",
            "run": results.run_of(row, benches), "source": source, "status": status_of(row, report)})
    return entries


def list_table(header, lines, widths, title=""):
    out = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1",
           f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" if cell != "" else "     -" for cell in line[1:]]
    return "\n".join(out)


def checks(report, config):
    """The run's checks of a configuration, with the reason of each that had nothing to judge."""
    lines = []
    for name, check in report.get("checks", {}).items():
        items = check.get("items", [])
        passed = sum(item.get("status") == "pass" for item in items)
        notes = check.get("notes") or [""]
        reason = notes[0] if check.get("status") == "n/a" else ""
        lines.append([name, check.get("status", "missing"),
                      f"{passed} of {len(items)}" if items else "no items", text(reason)])
    return list_table(["Check", "Status", "Items passed", "Reason"], lines, [14, 10, 12, 64],
                      f"Checks, configuration {config}")


def figure_cell(value):
    return value if isinstance(value, str) else results.cell(value)


def specification(build, signoff, run, configs=CONFIGS):
    tables = []
    for config in configs:
        entries = spec_entries(config, build, signoff)
        tables.append(checks(read_report(pathlib.Path(build) / config), config))
        for locked, kind in ((True, "Specification rows"), (False, "Project rows")):
            lines = [[entry["label"], entry["limit"],
                      *(figure_cell(entry["corners"].get(corner, "not run")) for corner in CORNERS),
                      entry["samples"], entry["run"], entry["source"], entry["status"]]
                     for entry in entries if entry["locked"] == locked]
            if lines:
                tables.append(list_table(
                    ["Figure", "Limit", *CORNERS, "Samples, worst", "Run", "Source", "Status"],
                    lines, [34, 9, 6, 6, 6, 7, 10, 11, 11], f"{kind}, configuration {config}"))
    verdicts = " and ".join(f"{read_report(pathlib.Path(build) / config)['verdict']} on {config}"
                            for config in configs)
    head = (f"Generated by ``{GENERATOR}`` (``make datasheet``) from the {run}, whose folders "
            f"{' and '.join(f'build/signoff/{config}' for config in configs)} hold values.csv and "
            f"report.json. signoff ended {verdicts}. Mismatch rows give the sample nearest the "
            "limit and the number of samples, at tt.")
    return "\n\n".join([textwrap.fill(head, 100), *tables])


# POWER BY BLOCK

def printed(path, name):
    """A figure that a bench printed as 'name = number' in a log."""
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    figures = spice.figures(path.read_text(errors="replace"))
    if name not in figures:
        raise DatasheetError(f"{path} prints no {name}")
    return figures[name]


def latest_log(work, tag):
    """The last log of a bench step in a work folder, by its run number."""
    logs = [(int(found.group(1)), path) for path in pathlib.Path(work).glob(f"{tag}_*.log")
            if (found := re.fullmatch(rf"{re.escape(tag)}_(\d+)\.log", path.name))]
    if not logs:
        raise DatasheetError(f"no {tag} log in {work}")
    return max(logs)[1]


# block, bench folder, step log (or the bench's own output), figure and its conditions
POWER_SOURCES = [
    ("vco with its coil", "loop", "vco_swing", "idd_ma",
     "loop bench, vco deck on the lock band at the loop's preset vctrl"),
    ("ilfd_core with its transformer", "loop", "ilfd_point", "core_idd_ma",
     "loop bench, ilfd deck at the loop's array code"),
    ("div2", "loop", "div2_fit", "idd_ma", "loop bench, div2 deck"),
    ("outbuf with its pre-driver", "outbuf", None, "idd_6g40_ma",
     "outbuf bench, 6.4 GHz into 200 fF a side"),
]
UNPRINTED = "refbuf, pfd, cp, vcobuf, prescaler and bias"


def power(build, config="pictil"):
    spec = pathlib.Path(build) / config / "spec"
    report = read_report(pathlib.Path(build) / config)

    def folder(bench, corner):
        path = spec / bench / corner
        if not path.is_dir():
            raise DatasheetError(f"{path} does not exist")
        return path

    lines, measured = [], {corner: 0.0 for corner in CORNERS}
    for block, bench, tag, name, about in POWER_SOURCES:
        cells = []
        for corner in CORNERS:
            where = folder(bench, corner)
            log = latest_log(where / "work", tag) if tag else where / "command.log"
            milliwatts = printed(log, name) * spice.CORNERS[corner]["vdd"]
            if not 0 < milliwatts < 100:
                raise DatasheetError(f"{log}: {name} gives {milliwatts:g} mW")
            measured[corner] += milliwatts
            cells.append(f"{milliwatts:.3g}")
        lines.append([block, *cells, about])
    totals = {corner: printed(folder("loop", corner) / "command.log", "power_mw") for corner in CORNERS}
    lines.append([f"{UNPRINTED}, by difference", *(f"{totals[corner] - measured[corner]:.3g}"
                                                   for corner in CORNERS),
                  "loop total less the rows above, taken at the operating points of their own "
                  "decks, no bench prints these blocks' supply"])
    lines.append(["Analog blocks together", *(f"{totals[corner]:.3g}" for corner in CORNERS),
                  "loop bench, whole transistor loop, power_mw"])
    logic = printed(folder("flow", "tt") / "command.log", "power_mw")
    lines.append(["pictil_ctrl, routed", f"{logic:.3g}", "not run", "not run",
                  "flow bench, typical Liberty at 100 MHz, from a cold start's activity"])
    total = report.get("figures", {}).get("total_power_mw")
    if not isinstance(total, (int, float)):
        raise DatasheetError("the report has no total_power_mw")
    lines.append(["IP", f"{total:.3g}", "not run", "not run", "goal total_power_mw of the run"])
    head = (f"Generated by ``{GENERATOR}`` from the same run. Each block's power is its supply "
            "current as the named bench printed it, times vdd at the corner (mW).")
    return f"{textwrap.fill(head, 100)}\n\n" + list_table(["Block", *CORNERS, "Printed by"], lines, [26, 7, 7, 7, 53])


# OPEN ITEMS

ACRONYMS = {"ILFD", "VCO", "CI", "PFD"}


def heading(group):
    """A group comment of the pending list in sentence case, its bracketed remark left out."""
    words = " ".join(word if word in ACRONYMS else word.lower() for word in group.split("(")[0].split())
    return words[:1].upper() + words[1:]


def pending_commit(signoff):
    """Where the pending list stands in git: 'last changed in commit X', 'edited after commit X'
    while it differs from X, or '' outside a checkout."""
    folder = pathlib.Path(signoff).resolve()
    try:
        commit = results.git(folder, "log", "-1", "--format=%h", "--", "pending").decode().strip()
        edited = results.git(folder, "status", "--porcelain", "--", "pending").decode().strip()
    except (OSError, subprocess.CalledProcessError):
        return ""
    if not commit:
        return ""
    return f"edited after commit {commit}" if edited else f"last changed in commit {commit}"


def open_items(signoff):
    lines = []
    for group, key, words in pending_rows(pathlib.Path(signoff) / "pending"):
        lines.append([f"``{key}``", heading(group), text(words.strip())])
    state = pending_commit(signoff)
    head = (f"Generated by ``{GENERATOR}`` from the pending list of signoff as it stood when the "
            f"table was written{f' ({state})' if state else ''}, one row an item, with its best "
            "figure where it has one.")
    return f"{textwrap.fill(head, 100)}\n\n" + list_table(["Item", "Group", "State"], lines, [22, 18, 60])


# DATASHEET

def rewrite(path, texts):
    content = pathlib.Path(path).read_text()
    for section, body in texts.items():
        begin, end = markers(section)
        if content.count(begin) != 1 or content.count(end) != 1:
            raise DatasheetError(f"{path} must hold the {section} table's two marker lines once each")
        head, rest = content.split(begin)
        _, tail = rest.split(end)
        content = f"{head}{begin}\n\n{body}\n\n{end}{tail}"
    pathlib.Path(path).write_text(content)


def tables(build, signoff, run):
    return {"specification": specification(build, signoff, run), "power": power(build),
            "open items": open_items(signoff)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default=str(ROOT / "build/signoff"), help="signoff run folders")
    parser.add_argument("--run", help="name of the run, for example 'clean-clone CI run of commit "
                        "c3c409e' (default: the commit of the checkout that holds --build)")
    parser.add_argument("--datasheet", default=str(DATASHEET))
    parser.add_argument("--open-items", action="store_true",
                        help="write only the open items, from signoff/pending, with no run")
    parser.add_argument("--print", action="store_true", help="print the tables, leave the datasheet")
    args = parser.parse_args(argv)
    try:
        if args.open_items:
            texts = {"open items": open_items(ROOT / "signoff")}
        else:
            texts = tables(pathlib.Path(args.build), ROOT / "signoff",
                           args.run or run_name(args.build))
        if args.print:
            print("\n\n".join(texts.values()))
        else:
            rewrite(args.datasheet, texts)
    except (DatasheetError, ResultsError, KeyError, tomllib.TOMLDecodeError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
