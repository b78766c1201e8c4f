"""Wire-load report"""

import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
BASE_FF = 0.15
DOUBLE_FF = 0.3
DOUBLE_PARAM = "cwire=3e-16"
QUARTER = 0.25
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    quantity: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    corners: tuple
    stretch: bool


@dataclass
class Figure:
    value: float | None = None
    problem: str = ""
    label: str = "failed"


@dataclass
class Run:
    bench: str
    corner: str
    folder: Path
    figures: dict
    problem: str = ""
    date: str = ""
    cpu_seconds: float | None = None
    commit: str = ""


@dataclass
class Line:
    row: Row
    corner: str
    base: Figure
    double: Figure
    note: str = ""
    cause: str = ""
    run_problem: str = ""

    @property
    def base_margin(self):
        return None if self.base.value is None else margin(self.row, self.base.value)

    @property
    def double_margin(self):
        return None if self.double.value is None else margin(self.row, self.double.value)

    @property
    def change(self):
        if self.base_margin is None or self.double_margin is None:
            return None
        return self.double_margin - self.base_margin

    @property
    def moved(self):
        return self.change is not None and moved(self.base_margin, self.change)


def margin(row, value):
    """Distance to the nearer limit, positive where the row is met."""
    sides = []
    if row.minimum is not None:
        sides.append(value - row.minimum)
    if row.maximum is not None:
        sides.append(row.maximum - value)
    if not sides:
        raise ValueError(f"row {row.name} has neither min nor max")
    return min(sides)


def moved(base_margin, change):
    """True where the change exceeds a quarter of the 0.15 fF margin."""
    bound = QUARTER * abs(base_margin)

    # allow for rounding, so that a change of exactly a quarter has not moved
    return abs(change) - bound > 1e-9 * max(bound, 1e-12)


def number(text, where):
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise ValueError(f"{where}: figure {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{where}: figure {text!r} is not finite")
    return value


# configuration

def load_config(path):
    path = Path(path)
    config = tomllib.loads(path.read_text())
    root = path.resolve().parent.parent
    merged = {"corner": [], "spec": [], "bench": []}
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = tomllib.loads((root / name).read_text())
        for key in merged:
            merged[key] += included.get(key, [])
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def rows_of(config):
    corners = tuple(corner["name"] for corner in config["corner"]) or CORNERS
    rows = []
    for entry in config["spec"]:
        bench, _, quantity = entry["figure"].partition(".")
        rows.append(Row(entry["name"], bench, quantity, entry.get("min"), entry.get("max"),
                        entry.get("unit", ""), entry.get("about", ""),
                        tuple(entry.get("corners", corners)), bool(entry.get("stretch", False))))
    return rows


def benches_of(config):
    return {entry["name"]: entry for entry in config["bench"]}


def wire_runs(config):
    """Bench and corner of every run at 0.3 fF."""
    benches = benches_of(config)
    used = dict.fromkeys(row.bench for row in rows_of(config))
    names = [name for name in benches if name in used and "no_corners" not in benches[name]]

    # start the longest benches first to shorten the whole run
    names.sort(key=lambda name: -benches[name].get("minutes", 10))
    return [(name, corner) for name in names for corner in CORNERS]


# figures of a run

def read_values(path):
    """Figures of a values.csv, keyed by (row, where). A garbled line is kept as a problem."""
    figures = {}
    with open(path, newline="") as stream:
        table = csv.reader(stream)
        header = next(table, None)
        if header is None or header[:4] != ["row", "where", "value", "unit"]:
            raise ValueError(f"{path}: first line is not row,where,value,unit")
        for count, fields in enumerate(table, start=2):
            if not fields:
                continue
            where = f"{path}:{count}"
            if len(fields) < 4:
                raise ValueError(f"{where}: line {','.join(fields)!r} has too few fields")
            key = (fields[0], fields[1])
            try:
                figures[key] = Figure(number(fields[2], where))
            except ValueError as error:
                figures[key] = Figure(problem=str(error), label="garbled")
    return figures


def folder_date(paths):
    stamps = sorted(datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
                    for path in paths)
    if not stamps:
        return ""
    first, last = (stamp.strftime("%Y-%m-%d %H:%M UTC") for stamp in (stamps[0], stamps[-1]))
    return first if first == last else f"{first} to {last}"


def cpu_seconds(log):
    """The last ngspice CPU time that a bench printed, as a figure or in its summary line."""
    found = None
    pattern = re.compile(r"ngspice_cpu_s\s*=\s*(\S+)\s*$|ngspice CPU:?\s+(\S+)\s*s\b")
    if log.exists():
        for line in log.read_text(errors="replace").splitlines():
            match = pattern.search(line)
            if match and NUMBER.fullmatch(text := match.group(1) or match.group(2)):
                found = float(text)
    return found


def reason_line(texts, row_names):
    """The line of a log that best says why a run gave no figure."""
    lines = [line.strip() for text in texts for line in text.splitlines() if line.strip()]
    for name in row_names:
        for line in lines:
            if line.startswith(f"row {name}, not measured"):
                return line
    for pattern in (r"Timestep too small|aborted", r"Error|error|Traceback|failed|FAIL"):
        hits = [line for line in lines if re.search(pattern, line)]
        if hits:
            return hits[-1]
    return lines[-1] if lines else "the run left no log"


def read_wire_run(runs, bench, corner, rows):
    """One run at 0.3 fF: its figures, or why it has none."""
    folder = runs / f"{bench}_{corner}"
    run = Run(bench, corner, folder, {})
    names = [row.name for row in rows if row.bench == bench and corner in row.corners]
    if not folder.is_dir():
        run.problem = f"not run: {folder} is missing"
        return run

    # read the logs
    texts = [path.read_text(errors="replace") for path in
             (runs / f"{bench}_{corner}.stdout", runs / f"{bench}_{corner}.stderr") if path.exists()]
    points = sorted((folder / "spec" / bench).glob(f"{corner}_*"))
    logs = [point / "command.log" for point in points if (point / "command.log").exists()]
    texts += [log.read_text(errors="replace") for log in logs]
    run.date = folder_date(logs)
    if logs:
        run.cpu_seconds = cpu_seconds(logs[0])

    # check that the wire load was doubled
    headers = [point / "header.spice" for point in points if (point / "header.spice").exists()]
    if not headers:
        run.problem = f"no run of {bench} at {corner} in {folder}: " + reason_line(texts, names)
        return run
    if not any(re.search(r"^\.param\s+cwire\s*=\s*3e-16\s*$", header.read_text(), re.M) for header in headers):
        run.problem = f"{headers[0]} does not set .param {DOUBLE_PARAM}"
        return run

    # take its figures
    values = folder / "spec" / "values.csv"
    if not values.exists():
        run.problem = f"{values} is missing: " + reason_line(texts, names)
        return run
    try:
        printed = read_values(values)
    except ValueError as error:
        run.problem = str(error)
        return run
    figures = {}
    for (name, where), figure in printed.items():
        words = where.replace(",", " ").split()
        if DOUBLE_PARAM not in words[1:] and not figure.problem:
            figure = Figure(problem=f"{values}: {name} was measured at {where!r}, not at {DOUBLE_PARAM}")
        figures[(name, words[0] if words else "")] = figure
    status = runs / f"{bench}_{corner}.status"
    code = status.read_text().strip() if status.exists() else ""
    if code not in ("0", "1"):
        reason = f"exit status {code}" if code else f"{status} is missing"
        run.problem = f"signoff sim ended abnormally ({reason}): " + reason_line(texts, names)
    for name in names:
        figure = figures.get((name, corner))
        if figure is None:
            figure = Figure(problem="no figure: " + reason_line(texts, [name]), label="no figure")
        elif run.problem and not figure.problem:
            figure = Figure(problem=run.problem)
        run.figures[name] = figure
    return run


def read_signoff_run(folder, rows):
    """Figures of the sign-off run at 0.15 fF."""
    values = folder / "spec" / "values.csv"
    if not values.exists():
        raise FileNotFoundError(f"{values} is missing: is {folder} the folder of a signoff run?")
    figures = read_values(values)
    path = folder / "report.json"
    report = json.loads(path.read_text()) if path.exists() else {}
    items = {item["name"]: item.get("text", "") for item in report.get("checks", {}).get("spec", {}).get("items", [])}
    for row in rows:
        for corner in row.corners:
            if (row.name, corner) not in figures:
                figures[(row.name, corner)] = Figure(problem="no figure: " + items.get(row.name, f"not in {values}"),
                                                     label="no figure")
    return figures, report


def signoff_date(folder):
    return folder_date(sorted(folder.glob("spec/*/*/command.log")))


def signoff_commit(folder, report):
    """Commit of the checkout that holds the run, where its circuits match the run's inputs."""
    inputs = report.get("inputs", {})
    try:
        top = subprocess.run(["git", "-C", str(folder), "rev-parse", "--show-toplevel", "HEAD"],
                             capture_output=True, text=True, check=True).stdout.split()
    except (OSError, subprocess.CalledProcessError):
        return ""
    if not inputs or len(top) != 2:
        return ""
    if differing(Path(top[0]), top[1], inputs):
        return ""
    return top[1][:7]


def differing(checkout, commit, inputs):
    """Files whose hash at a commit differs from a sign-off run's inputs."""
    changed = []
    for name, digest in sorted(inputs.items()):
        shown = subprocess.run(["git", "-C", str(checkout), "show", f"{commit}:{name}"], capture_output=True)
        if shown.returncode or hashlib.sha256(shown.stdout).hexdigest() != digest:
            changed.append(name)
    return changed


def wire_source(runs, name=None):
    """Commit and state of the tree a 0.3 fF run was made from.

    A run's own BENCH_CORNER.source, written as it starts, comes first, then the target's
    source.txt.
    """
    for path in ([runs / f"{name}.source"] if name else []) + [runs / "source.txt"]:
        if path.exists():
            words = path.read_text().split()
            return (words[0] if words else ""), "dirty" in words
    return "", False


# causes

def read_causes(path, rows):
    if not path.exists():
        return {}
    causes = tomllib.loads(path.read_text())
    names = {row.name for row in rows}
    table = {}
    for name, entries in causes.items():
        if name not in names or not isinstance(entries, dict):
            raise ValueError(f"{path}: [{name}] is not a row of the specification")
        for corner, text in entries.items():
            if corner not in CORNERS or not isinstance(text, str) or not text.strip():
                raise ValueError(f"{path}: {name}.{corner} must be a corner with a sentence")
            table[(name, corner)] = text.strip()
    return table


# report

def lines_of(rows, benches, base, wire, causes):
    lines = []
    for row in rows:
        for corner in row.corners:
            line = Line(row, corner, Figure(), Figure())
            bench = benches.get(row.bench)
            if bench is None:
                line.note = "not built"
            elif "no_corners" in bench:
                line.base = base.get((row.name, corner), Figure(problem="no figure", label="no figure"))
                line.double = line.base
                line.note = "same at both loads"
            else:
                line.base = base.get((row.name, corner), Figure(problem="no figure", label="no figure"))
                run = wire.get((row.bench, corner)) or Run(row.bench, corner, Path(), {}, "not run at this corner")
                label = "not run" if run.problem.startswith("not run") else "failed"
                line.double = run.figures.get(row.name, Figure(problem=run.problem or "no figure", label=label))
                line.run_problem = run.problem
            if line.moved:
                line.cause = causes.get((row.name, corner), "")
            lines.append(line)
    return lines


def show(value, digits=4):
    if value is None:
        return ""
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def limit_text(row):
    parts = []
    if row.minimum is not None:
        parts.append(f"at least {show(row.minimum)}")
    if row.maximum is not None:
        parts.append(f"at most {show(row.maximum)}")
    return " and ".join(parts) + (f" {row.unit}" if row.unit else "")


def figure_text(figure):
    return figure.label if figure.problem else show(figure.value)


def relative_text(line):
    if line.change is None or line.base_margin is None or line.base_margin <= 0:
        return ""
    return f"{100 * line.change / line.base_margin:+.0f} %"


def note_text(line):
    words = ["stretch"] * line.row.stretch + [line.note] * bool(line.note)
    if line.note == "not built":
        return "; ".join(words)
    if line.base.problem:
        words.append(f"{BASE_FF} fF: " + line.base.problem)
    if line.double.problem and line.double.problem == line.run_problem:
        words.append(f"no run at {DOUBLE_FF} fF" if line.double.label == "not run" else f"the {DOUBLE_FF} fF run failed")
    elif line.double.problem and line.double is not line.base:
        words.append(f"{DOUBLE_FF} fF: " + line.double.problem)
    if line.moved:
        words.append("moved, see the causes" if line.cause else "moved, cause not written")
    return "; ".join(words)


def table(header, body):
    """A simple reStructuredText table, whose last column may run past its rule."""
    rows = [[str(cell) for cell in cells] for cells in [header, *body]]
    widths = [max(len(cells[index]) for cells in rows) for index in range(len(header))]
    widths[-1] = max(len(rows[0][-1]), min(widths[-1], 24))
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip() for cells in rows[1:]]
    return text + [rule, ""]


def paragraph(*sentences, prefix=""):
    return textwrap.wrap(" ".join(sentences), 100, initial_indent=prefix, subsequent_indent=prefix) + [""]


def render(lines, runs, source):
    logic = [line for line in lines if line.note == "same at both loads"]
    moved_lines = [line for line in lines if line.moved]
    # Name each run by its commit and time, never by the folder of the machine that made it
    signoff = (f"commit {source['signoff_commit'] or 'unknown'}, "
               f"run {source['signoff_date'] or 'at an unknown date'}")
    word = "commits" if "," in source["wire_commit"] else "commit"
    wire = (f"{word} {source['wire_commit'] or 'unknown'}, "
            f"run {source['wire_date'] or 'at an unknown date'}")

    # provenance and the design
    text = paragraph(f"This file is generated by {source['command']} from the sign-off run of {signoff}",
                     f"and the runs at {DOUBLE_FF} fF of {wire}. Do not edit it. Write causes in",
                     "doc/wire_load_causes.toml and run the generator again.", prefix=".. ")
    text += ["Wire load", "=========", ""]
    text += paragraph(
        f"Nothing analog is drawn yet, so the wire load of a layout is stood in for by a capacitor of {BASE_FF} fF",
        "(``cwire``) on every local net at every sign-off corner. This report compares each row of the",
        f"specification at that load with the same row at {DOUBLE_FF} fF, so you can see which margins depend on",
        "the wiring before the layout is drawn.")
    text += paragraph(
        "The margin is the distance from the figure to the limit in the row's unit, positive where the limit",
        "is met. For a row with a minimum and a maximum, the nearer limit counts. The change is the margin at",
        f"{DOUBLE_FF} fF less the margin at {BASE_FF} fF, and the relative change divides it by the {BASE_FF} fF",
        "margin where that margin is positive. A row whose margin moves by more than a quarter of its",
        f"{BASE_FF} fF margin has its cause written below the table.")

    # margins
    text += ["Margins", "-------", ""]
    header = ["Row", "Corner", "Limit", f"{BASE_FF} fF", "Margin", f"{DOUBLE_FF} fF", "Margin", "Change",
              "Relative", "Note"]
    body = [[line.row.name, line.corner, limit_text(line.row), figure_text(line.base), show(line.base_margin),
             figure_text(line.double), show(line.double_margin),
             "" if line.change is None else show(line.change, 3), relative_text(line), note_text(line)]
            for line in lines]
    text += table(header, body)
    if logic:
        names = ", ".join(sorted({f"``{line.row.name}``" for line in logic}))
        text += paragraph(
            f"The logic rows ({names}) come from the logic bench, which runs the RTL in Icarus around the loop",
            "model. The model's blocks are read from ``tests/cases/blocks_tt.json``, which was measured at",
            f"{BASE_FF} fF, and no transistor deck is simulated, so ``cwire`` never reaches these rows. Their",
            "figures are the sign-off run's at both loads.")

    # causes
    text += ["Causes", "------", ""]
    for line in moved_lines:
        text += paragraph(f"``{line.row.name}`` at {line.corner}:", line.cause or "cause not written.")
    unjudged = sum(line.change is None and line.note != "not built" for line in lines)
    if not moved_lines or unjudged:
        text += paragraph(f"No other margin moved by more than a quarter of its {BASE_FF} fF value." if moved_lines
                          else f"No margin moved by more than a quarter of its {BASE_FF} fF value.",
                          f"{unjudged} rows at a corner lack a figure at one load and are not judged." * bool(unjudged))

    # runs
    text += ["Runs", "----", ""]
    text += paragraph(f"The {BASE_FF} fF figures are from the sign-off run ({signoff}). Each run at {DOUBLE_FF} fF",
                      f"is one bench at one corner, made by ``make wireload`` ({wire}). The benches without",
                      "corners are not run again. The sign-off run's commit is that of the checkout that holds it,",
                      "and it is given only where that commit's circuits equal the ones the run read.")
    for problem in source["problems"]:
        text += paragraph(f"Note that {problem}.")
    body = [[run.bench, run.corner, f"``{run.folder}``", run.commit or "unknown", run.date or "",
             show(run.cpu_seconds, 5), run.problem or "ran"] for run in runs]
    text += table(["Bench", "Corner", "Folder", "Commit", "Date", "ngspice CPU (s)", "Status"], body)
    return "\n".join(text).rstrip() + "\n"


def problems_of(lines, runs, source):
    found = [f"{run.bench} at {run.corner}: {run.problem}" for run in runs if run.problem]
    for line in lines:
        for label, figure in ((BASE_FF, line.base), (DOUBLE_FF, line.double)):
            if figure.problem and not (figure is line.double and line.double is line.base):
                if not any(figure.problem in problem for problem in found):
                    found.append(f"{line.row.name} at {line.corner}, {label} fF: {figure.problem}")
        if line.moved and not line.cause:
            found.append(f"{line.row.name} at {line.corner}: margin moved by {show(line.change, 3)} against "
                         f"{show(line.base_margin)} at {BASE_FF} fF, and doc/wire_load_causes.toml has no cause")
    found += source.get("problems", [])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hyarin.wireload")
    parser.add_argument("--config", default="signoff/hyarin.toml")
    parser.add_argument("--signoff-run", default="build/signoff/hyarin", help="folder of a signoff run at 0.15 fF")
    parser.add_argument("--runs", default="build/wireload", help="folder of the runs at 0.3 fF")
    parser.add_argument("--causes", default="doc/wire_load_causes.toml")
    parser.add_argument("--output", default="doc/wire_load.rst")
    parser.add_argument("--list-runs", action="store_true", help="print BENCH_CORNER of every run at 0.3 fF")
    args = parser.parse_args(argv)

    config = load_config(args.config)
    if args.list_runs:
        print(" ".join(f"{bench}_{corner}" for bench, corner in wire_runs(config)))
        return 0

    # read the specification and both loads
    rows = rows_of(config)
    benches = benches_of(config)
    signoff, runs_folder = Path(args.signoff_run), Path(args.runs)
    print(f"reading the sign-off run in {signoff}", flush=True)
    base, report = read_signoff_run(signoff, rows)
    causes = read_causes(Path(args.causes), rows)
    runs = []
    for bench, corner in wire_runs(config):
        print(f"reading {bench} at {corner}", flush=True)
        runs.append(read_wire_run(runs_folder, bench, corner, rows))
    wire = {(run.bench, run.corner): run for run in runs}

    # compare the sources of both loads
    commits = {}
    for run in runs:
        commit, dirty = wire_source(runs_folder, f"{run.bench}_{run.corner}")
        run.commit = commit[:7] + " with local changes" * dirty if commit else ""
        commits.setdefault(commit, []).append(run)
    source = {
        "command": "python3 -m hyarin.wireload (make wireload-report)",
        "signoff": str(signoff), "signoff_commit": signoff_commit(signoff, report),
        "signoff_date": signoff_date(signoff), "runs": str(runs_folder),
        "wire_commit": ", ".join(sorted({run.commit for run in runs if run.commit})),
        "wire_date": folder_date([path for run in runs for path in run.folder.glob("spec/*/*/command.log")]),
        "problems": [],
    }
    for commit, made in commits.items():
        if not commit:
            names = ", ".join(f"{run.bench} at {run.corner}" for run in made)
            source["problems"].append(f"{runs_folder / 'source.txt'} is missing and no run's own source names "
                                      f"its commit ({names}), so the two loads may not be of the same circuits")
        elif report.get("inputs"):
            changed = differing(ROOT, commit, report["inputs"])
            if changed:
                source["problems"].append(f"the sign-off run's circuits differ from commit {commit[:7]} in "
                                          + ", ".join(changed) + ", so the two loads are not of the same circuits")

    # write the report, then stop on what is missing
    lines = lines_of(rows, benches, base, wire, causes)
    Path(args.output).write_text(render(lines, runs, source))
    print(f"wrote {args.output}", flush=True)
    problems = problems_of(lines, runs, source)
    for problem in problems:
        print(f"wireload: {problem}", file=sys.stderr)
    if problems:
        print(f"wireload: {len(problems)} problems, see {args.output}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
