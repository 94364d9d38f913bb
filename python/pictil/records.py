"""Output buffer and ten-cycle loop tables, and the README's least swing, from a signoff run."""

import argparse
import json
import math
import pathlib
import sys
import textwrap
import tomllib

from pictil import datasheet, results, spice
from pictil.results import CORNERS, ROOT, ResultsError

GENERATOR = "python/pictil/records.py"
CONFIG = "pictil"
POINTS = (("6.25", "6g25"), ("6.4", "6g40"), ("6.55", "6g55"))


def rst_markers(section, source="a signoff run"):
    return (f".. {section}: written by {GENERATOR} from {source}", f".. end of {section}")


def readme_markers(section):
    return (f"<!-- {section}: written by {GENERATOR} from the last signoff run -->",
            f"<!-- end of {section} -->")


# RUN FOLDER

def printed(build, bench, corner):
    """Every figure that a bench printed at a corner, from its command log."""
    path = pathlib.Path(build) / CONFIG / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise ResultsError(f"{path} does not exist")
    return spice.figures(path.read_text(errors="replace")), path


def figure(found, path, name):
    if name not in found:
        raise ResultsError(f"{path} prints no {name}")
    value = found[name]
    if not math.isfinite(value):
        raise ResultsError(f"{path}: {name} is not finite")
    return value


def run_values(build, signoff):
    """Rows and benches of the configuration, the run's values, report and extracted cells."""
    folder = pathlib.Path(build) / CONFIG
    rows, benches = results.load_rows(pathlib.Path(signoff) / f"{CONFIG}.toml")
    return {"rows": rows, "benches": benches,
            "values": results.read_values(folder / "spec" / "values.csv"),
            "report": results.read_report(folder), "extracted": results.extracted_cells(folder)}


def value_of(run, bench_figure, corner):
    """The run's value of a figure at a corner, from any row that judges it there."""
    for name, row in run["rows"].items():
        if row["figure"] == bench_figure and (name, corner) in run["values"]:
            return run["values"][(name, corner)]
    raise ResultsError(f"values.csv holds no {bench_figure} at {corner}")


def netlist_words(run, bench):
    """Which netlist a bench ran, in words: the schematic, with the cells the run extracted."""
    source = results.source_of({"name": bench, "figure": f"{bench}.any"}, run["benches"],
                               run["extracted"])
    if source.startswith("schematic, "):
        return f"the schematic with the extracted {source[len('schematic, '):-len(' extracted')]}"
    return f"the {source}"


def agrees(first, second):
    return math.isclose(first, second, rel_tol=1e-4, abs_tol=1e-9)


def simple_table(header, lines):
    widths = [max(len(str(line[column])) for line in [header, *lines]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
            for line in lines]
    return "\n".join([*out, rule])


# OUTPUT BUFFER

OUTBUF_ROWS = [
    ("Swing at {ghz} GHz (Vpp)", "swing_{tag}_vpp", "{:.3f}"),
    ("Common mode at {ghz} GHz (V)", "cm_{tag}_v", "{:.3f}"),
    ("Supply at {ghz} GHz (mA)", "idd_{tag}_ma", "{:.2f}"),
    ("VCO swing a side at {ghz} GHz (V)", "vco_{tag}_v", "{:.3f}"),
    ("vcobuf output at {ghz} GHz (Vpp)", "buffer_{tag}_vpp", "{:.3f}"),
]
OUTBUF_ROW_NAMES = ("outbuf_swing", "outbuf_power", "outbuf_stress")


def outbuf_table(build, signoff, run_title):
    run = run_values(build, signoff)
    logs = {corner: printed(build, "outbuf", corner) for corner in CORNERS}

    def column(name, style="{:.3f}"):
        return [style.format(figure(*logs[corner], name)) for corner in CORNERS]

    def codes(kind):
        return [", ".join(str(round(figure(*logs[corner], f"{kind}_{tag}"))) for _, tag in POINTS)
                for corner in CORNERS]

    lines = []
    for words, name, style in OUTBUF_ROWS:
        lines += [[words.format(ghz=ghz), *column(name.format(tag=tag), style)] for ghz, tag in POINTS]
    lines[len(POINTS) * 3:len(POINTS) * 3] = [["Highest power (mW)", *column("power_max_mw", "{:.2f}")],
                                             ["Stress (V)", *column("stress_v")]]
    lines += [["Bands for 6.25, 6.4, 6.55 GHz", *codes("band")],
              ["Array codes, same order", *codes("array")],
              ["Bias cell to outbuf (uA)", *column("bias_out_ua", "{:.1f}")],
              ["Bench minutes", *column("bench_minutes", "{:.2f}")]]

    # least swing, which the run's values must agree with
    least = None
    for corner in CORNERS:
        swings = {ghz: figure(*logs[corner], f"swing_{tag}_vpp") for ghz, tag in POINTS}
        judged = value_of(run, "outbuf.swing_min_vpp", corner)
        if not agrees(min(swings.values()), judged):
            raise ResultsError(f"outbuf at {corner} prints a least swing of {min(swings.values()):g} "
                               f"but values.csv holds {judged:g}: the logs are not of this run")
        ghz = min(swings, key=swings.get)
        if least is None or judged < least[0]:
            least = (judged, corner, ghz)
    limit = run["rows"]["outbuf_swing"]["min"]
    states = {name: results.state_of(run["rows"][name], CONFIG, run["report"],
                                     results.pending_rows(pathlib.Path(signoff) / "pending"))
              for name in OUTBUF_ROW_NAMES}
    if set(states.values()) == {"met"}:
        judged = "Every outbuf row is met in that run."
    else:
        judged = "In that run " + ", ".join(f"{name} is {state}" for name, state in states.items()) + "."
    head = (f"Generated by ``{GENERATOR}`` (``make records``) from the {run_title}, the outbuf bench "
            f"at each corner, on {netlist_words(run, 'outbuf')}.")
    tail = (f"The least swing is {least[0]:.3f} Vpp, at {least[1]} and {least[2]} GHz, "
            f"{100 * (least[0] / limit - 1):.1f} % above the limit of {limit:g} Vpp. {judged}")
    return "\n\n".join([textwrap.fill(head, 100), simple_table(["Figure", *CORNERS], lines),
                        textwrap.fill(tail, 100)])


def least_swing(build, signoff, run_title):
    run = run_values(build, signoff)
    swings = {corner: value_of(run, "outbuf.swing_min_vpp", corner) for corner in CORNERS}
    corner = min(swings, key=swings.get)
    text = (f"The output buffer drives a mixer input of 200 fF on each side with at least "
            f"{swings[corner]:.3g} Vpp differential at every corner from 6.25 to 6.55 GHz, the least "
            f"at {corner}, in the {run_title} " '(note "Output buffer").')
    return textwrap.fill(text, 100)


# TEN-CYCLE LOOP

def loop_record(build, corner):
    path = pathlib.Path(build) / CONFIG / "spec" / "loop" / corner / "work" / "loop_record.json"
    if not path.is_file():
        raise ResultsError(f"{path} does not exist")
    try:
        record = json.loads(path.read_text())
        errors = [float(value) for value in record["phase_errors_s"]]
        fields = {key: float(record[key]) for key in ("band", "array", "step_s", "power_mw",
                                                      "start_error_mhz", "corrections",
                                                      "count_error", "stress_v")}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as exc:
        raise ResultsError(f"{path} is garbled: {exc}") from exc
    if not all(math.isfinite(value) for value in [*errors, *fields.values()]):
        raise ResultsError(f"{path} holds a value that is not finite")
    if len(errors) <= 10:
        raise ResultsError(f"{path} holds {len(errors)} phase errors, not more than ten")
    return fields, errors, path


def ten_cycle_table(build, signoff, run_title):
    run = run_values(build, signoff)
    lines = []
    for corner in CORNERS:
        record, errors, path = loop_record(build, corner)
        found, log = printed(build, "loop", corner)
        judged = {name: value_of(run, f"loop.{name}", corner)
                  for name in ("count_error", "correction_sign", "stress_v", "model_error_pct")}
        for name in ("count_error", "stress_v"):
            if not agrees(record[name], judged[name]):
                raise ResultsError(f"{path} gives {name} {record[name]:g} but values.csv holds "
                                   f"{judged[name]:g}: the record is not of this run")
        lines.append([corner, f"{judged['count_error']:.0f}", f"{judged['correction_sign']:.0f}",
                      f"{record['band']:.0f}, {record['array']:.0f}", f"{1e12 * record['step_s']:.1f}",
                      f"{1e12 * errors[10]:.1f}", f"{record['power_mw']:.2f}",
                      f"{judged['stress_v']:.3f}", f"{record['start_error_mhz']:.2f}",
                      f"{record['corrections']:.0f}", f"{judged['model_error_pct']:.2f}",
                      f"{figure(found, log, 'cpu_minutes'):.1f}"])
    head = (f"Generated by ``{GENERATOR}`` (``make records``) from the {run_title}, the loop bench "
            f"at each corner, on {netlist_words(run, 'loop')}. count_error, correction_sign, "
            "stress_v and model_error_pct are the run's values of its rows, the other columns come "
            "from the loop_record.json of each corner, and the CPU minutes are the bench's own "
            "cpu_minutes.")
    return f"{textwrap.fill(head, 100)}\n\n" + datasheet.list_table(
        ["Corner", "count_error", "correction_sign", "Band, array", "Step (ps)",
         "Phase error after 10 cycles (ps)", "Power (mW)", "stress_v (V)", "start_error_mhz",
         "Corrections", "model_error_pct", "CPU minutes"],
        lines, [6, 7, 8, 7, 7, 10, 7, 7, 8, 8, 8, 7])


# NOISE AT SS AND FF

NOISE_COLUMNS = [("Total (ps)", "jitter_estimate_ps", "{:.3f}"), ("Pump (ps)", "pump_ps", "{:.3f}"),
                 ("Pump by the share alone (ps)", "pump_fraction_ps", "{:.3f}"),
                 ("refbuf (ps)", "ref_ps", "{:.3f}"), ("VCO at 1 MHz (dBc/Hz)", "vco_pn_1mhz_dbc", "{:.1f}"),
                 ("Overlap (ps)", "pump_overlap_ps", "{:.1f}"), ("Bench minutes", "bench_minutes", "{:.1f}")]


def noise_corners(folders, run_title):
    """The noise bench's estimates at the corners of signoff sim runs, each folder given by --out
    and holding one corner."""
    lines, netlists = [], set()
    benches = results.load_rows(ROOT / "signoff" / f"{CONFIG}.toml")[1]
    for folder in folders:
        run = {"benches": benches, "extracted": results.extracted_cells(folder)}
        netlists.add(netlist_words(run, "noise"))
        corners = sorted(path.name for path in (pathlib.Path(folder) / "spec" / "noise").glob("*")
                         if path.is_dir())
        if len(corners) != 1:
            raise ResultsError(f"{folder} must hold one corner of the noise bench, not {corners}")
        path = pathlib.Path(folder) / "spec" / "noise" / corners[0] / "command.log"
        if not path.is_file():
            raise ResultsError(f"{path} does not exist")
        found = spice.figures(path.read_text(errors="replace"))
        lines.append([corners[0], *(style.format(figure(found, path, name))
                                    for _, name, style in NOISE_COLUMNS)])
    if len(netlists) != 1:
        raise ResultsError(f"the noise runs hold different netlists: {', '.join(sorted(netlists))}")
    head = (f"Generated by ``{GENERATOR}`` (``--noise``) from the {run_title}. These are estimates "
            f"from {netlists.pop()} and the model's loop fitted at each corner.")
    return f"{textwrap.fill(head, 100)}\n\n" + datasheet.list_table(
        ["Corner", *(words for words, _, _ in NOISE_COLUMNS)], lines, [6, 7, 7, 10, 7, 10, 8, 8])


# WRITING

def replace_block(path, begin, end, body):
    path = pathlib.Path(path)
    content = path.read_text()
    if content.count(begin) != 1 or content.count(end) != 1:
        raise ResultsError(f"{path} must hold the marker lines '{begin}' and '{end}' once each")
    head, rest = content.split(begin)
    _, tail = rest.split(end)
    path.write_text(f"{head}{begin}\n{body}\n{end}{tail}")


def blocks(build, signoff, run_title):
    """Each generated block: (file under the project's root, markers, text)."""
    return [("doc/outbuf.rst", rst_markers("outbuf results table"),
             "\n" + outbuf_table(build, signoff, run_title) + "\n"),
            ("doc/runs.rst", rst_markers("ten-cycle table"),
             "\n" + ten_cycle_table(build, signoff, run_title) + "\n"),
            ("README.md", readme_markers("least swing"), least_swing(build, signoff, run_title))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default=str(ROOT / "build/signoff"), help="signoff run folders")
    parser.add_argument("--run", help="name of the run, for example 'clean-clone CI run of commit "
                        "c3c409e' (default: the commit of the checkout that holds --build)")
    parser.add_argument("--root", default=str(ROOT), help="folder that holds README.md and doc/")
    parser.add_argument("--noise", nargs="+", metavar="FOLDER",
                        help="write only the noise note's corner table, from these signoff sim "
                        "--out folders of the noise bench, one corner each (--run required)")
    parser.add_argument("--print", action="store_true", help="print the blocks, leave the files")
    args = parser.parse_args(argv)
    if args.noise and not args.run:
        parser.error("name the noise runs with --run")
    try:
        build = pathlib.Path(args.build)
        if args.noise:
            written = [("doc/noise.rst", rst_markers("noise corners table", "noise bench runs"),
                        "\n" + noise_corners(args.noise, args.run) + "\n")]
        else:
            written = blocks(build, ROOT / "signoff", args.run or results.run_name(build))
        for name, (begin, end), body in written:
            if args.print:
                print(f"{name}\n{body}\n")
            else:
                replace_block(pathlib.Path(args.root) / name, begin, end, body)
    except (ResultsError, KeyError, tomllib.TOMLDecodeError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
