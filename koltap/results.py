"""Results table of one whole signoff run, written from its report."""

import argparse
import csv
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python -m koltap.results"
AIM_CPU_MINUTES = 240  # 30 minutes on 8 cores
FIGURE_BENCHES = ["lane", "model", "delay_loop", "fir"]  # benches whose every printed figure is tabled, at their rows' corners
# The NumPy model's own estimates. Bench model's other figures come from its transistor block runs.
MODEL_FIGURES = {"model.read_eye_width_ui", "model.sampling_margin_ui", "model.adapt_word_clocks",
                 "model.eye_estimate_mvppd"}
CONFIGURED_SOURCES = {"logic": "RTL in Icarus, on the model", "channel": "channel model in ngspice"}


# CONFIGURATION

def load_config(path, root):
    """Corners and [[spec]] rows of a configuration, included files first."""
    path = Path(root) / path
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RuntimeError(f"cannot read the configuration {path}: {error}") from error
    corners, rows = [], []
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        more_corners, more_rows = load_config(included, root)
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in data.get("corner", [])]
    rows += data.get("spec", [])
    return corners, rows


def included_rows(path, root):
    """Names of the rows that the configuration's included files hold, the specification's own."""
    data = tomllib.loads((Path(root) / path).read_text())
    included = [data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])
    names = []
    for name in included:
        _, rows = load_config(name, root)
        names += [row["name"] for row in rows]
    return names


def limit(row):
    words = []
    if "min" in row and "max" in row:
        words.append(f"{row['min']:g} to {row['max']:g}")
    elif "min" in row:
        words.append(f"at least {row['min']:g}")
    elif "max" in row:
        words.append(f"at most {row['max']:g}")
    if "statistic" in row:
        words.insert(0, f"{row['statistic']},")
    return " ".join(words)


# REPORT

def read_report(path):
    """The report of a whole run, refused when it is garbled or a check was left out."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RuntimeError(f"cannot read the report {path}: {error}") from error
    try:
        items, notes = report["checks"]["spec"]["items"], report["checks"]["spec"]["notes"]
        verdict, not_run = report["verdict"], report["not_run"]
    except (KeyError, TypeError) as error:
        raise RuntimeError(f"{path} has no spec check with items and notes, or no verdict") from error
    if not_run:
        raise RuntimeError(f"{path} is from a partial run that left out {', '.join(not_run)}")
    if not isinstance(items, list) or any(not {"name", "status"} <= set(item) for item in items):
        raise RuntimeError(f"{path}: a spec item lacks its name or status")
    return report


def read_values(path):
    """Figures per row and place from the run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no figures file {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise RuntimeError(f"{path}: unexpected columns {reader.fieldnames}")
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError) as error:
                raise RuntimeError(f"{path}:{line}: no number in {record['value']!r}") from error
            if not record["row"] or not record["where"]:
                raise RuntimeError(f"{path}:{line}: a figure needs its row and place")
            values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    return values


def check_inputs(inputs, root):
    """Every file that the run read must still hold what it held then."""
    changed = []
    for name, digest in inputs.items():
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise RuntimeError(f"the run read other versions of {', '.join(sorted(changed))}")


# TABLE

def status(row, items, notes):
    if row.get("stretch"):
        prefix = f"stretch row {row['name']}, "
        for note in notes:
            if note.startswith(prefix):
                return "stretch, " + note[len(prefix):].split(" on ")[0].split(":")[0]
        raise RuntimeError(f"the report has no note on the stretch row {row['name']}")
    if row["name"] not in items:
        raise RuntimeError(f"the report has no item for the row {row['name']}")
    item = items[row["name"]]
    if item["status"] == "pass":
        return "met"
    return "pending" if item.get("pending") else "missed"


def figures(records, corners):
    """One cell per corner: the value, the range over its mismatch samples, or the bounds of a statistic
    over them."""
    cells = []
    for corner in corners:
        plain = [value for where, value, _ in records if where == corner]
        sampled = [value for where, value, _ in records if where.startswith(corner + " sample ")]
        stated = [(where[len(corner) + 2:], value) for where, value, _ in records if where.startswith(corner + ", ")]
        if plain:
            cells.append(f"{plain[0]:.4g}")
        elif sampled:
            cells.append(f"{min(sampled):.4g} to {max(sampled):.4g} ({len(sampled)} samples)")
        elif stated:
            values = [value for _, value in stated]
            cells.append(f"{min(values):.4g} to {max(values):.4g} ({stated[0][0]})")
        else:
            cells.append("")
    return cells


def drawn_benches(path, root):
    """Benches whose netlist holds a drawn cell: a command bench that lists one, or a deck that places one.
    signoff calls such a netlist the schematic while any of its other cells is one."""
    data = tomllib.loads((Path(root) / path).read_text())
    drawn = {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    benches = set()
    for bench in data.get("bench", []):
        if "cell" in bench:
            placed = set(bench["cell"])
        elif "deck" in bench:
            deck = Path(root) / bench["deck"]
            if not deck.is_file():
                raise RuntimeError(f"no deck {deck} for bench {bench['name']}")
            placed = {line.split()[-1] for line in deck.read_text().splitlines()
                      if line.split() and line.split()[0][0].lower() == "x"}
        else:
            placed = set()
        if placed & drawn:
            benches.add(bench["name"])
    return benches


def source(row, records, drawn=frozenset()):
    if row["figure"] in MODEL_FIGURES:
        return "model"
    bench = row["figure"].split(".")[0]
    netlists = {netlist for _, _, netlist in records if netlist}
    # Benches with no cell of the bit report their netlist as configured
    if netlists == {"configured"} and bench in CONFIGURED_SOURCES:
        return CONFIGURED_SOURCES[bench]
    if netlists == {"schematic"} and bench in drawn:
        return "schematic, delay sections extracted"
    return ", ".join(sorted(netlists))


def render(report, values, corners, rows, commit, drawn=frozenset()):
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    notes = report["checks"]["spec"]["notes"]
    seconds = sum(check.get("seconds", 0) for check in report["checks"].values())
    lines = ["Results", "=======", "",
             f"This table is generated by ``{COMMAND}`` from the report of one whole ``signoff run`` of "
             f"{report['name']} at commit {commit}, with the verdict {report['verdict']}. "
             f"Its checks took {seconds / 60:.0f} minutes by their own clocks. It is not edited by hand.", "",
             "Each figure is the value at that corner, or the range over the mismatch samples. "
             "An empty cell is a corner where the row is not held or where its bench gave no value.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    header = ["Row", "Limit", "Unit", *corners, "Status", "Netlist"]
    table = [header]
    for row in rows:
        records = values.get(row["name"], [])
        table.append([row["name"], limit(row), row.get("unit", ""), *figures(records, corners),
                      status(row, items, notes), source(row, records, drawn)])
    for cells in table:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines) + "\n"


# README SUMMARY

README_START = "<!-- results: written by python -m koltap.results from the run it names, not edited by hand -->"
README_END = "<!-- end of results -->"


def summary(report, values, corners, rows, names, commit, drawn=frozenset()):
    """The specification's rows by corner as a Markdown table, for the README."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    notes = report["checks"]["spec"]["notes"]
    lines = [f"Figures of the whole `signoff run` of {report['name']} at commit {commit} (verdict {report['verdict']}), "
             "one column a corner, with the range over the mismatch samples where a row has them. "
             "The source column says whether a figure comes from the model, the schematic or the extracted layout.", "",
             "| Row | Limit | " + " | ".join(corners) + " | Status | Source |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    chosen = [row for row in rows if row["name"] in names]
    if not chosen:
        raise RuntimeError("no row of the specification to summarise")
    for row in chosen:
        records = values.get(row["name"], [])
        unit = f" {row['unit']}" if row.get("unit") else ""
        cells = [row["name"], limit(row) + unit, *figures(records, corners), status(row, items, notes),
                 source(row, records, drawn) or "none"]
        lines.append("| " + " | ".join(cell or " " for cell in cells) + " |")
    return "\n".join(lines) + "\n"


def place_summary(text, table):
    """README text with the part between the two markers replaced by the table."""
    if text.count(README_START) != 1 or text.count(README_END) != 1:
        raise RuntimeError("the README needs each results marker exactly once")
    head, rest = text.split(README_START)
    _, tail = rest.split(README_END)
    return f"{head}{README_START}\n{table}{README_END}{tail}"


# RUN TIMES

CPU = re.compile(r"^cpu_s = (.*)$", re.M)


def run_times(folder):
    """CPU seconds a bench printed for each corner or sample, else the wall seconds its folder spans."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RuntimeError(f"no run folder {folder}")
    runs = []
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        for place in sorted(path for path in bench.iterdir() if path.is_dir()):
            files = [path for path in place.rglob("*") if path.is_file()]
            if not files:
                raise RuntimeError(f"{place} holds no file of its run")
            printed = CPU.findall((place / "command.log").read_text()) if (place / "command.log").is_file() else []
            try:
                cpu = float(printed[-1]) if printed else None
            except ValueError as error:
                raise RuntimeError(f"{place / 'command.log'}: no number in cpu_s = {printed[-1]!r}") from error
            stamps = [path.stat().st_mtime for path in files]
            runs.append((bench.name, place.name, cpu, max(stamps) - min(stamps)))
    if not runs:
        raise RuntimeError(f"{folder} holds no bench run")
    return runs


def times_table(runs, corners):
    """Seconds per bench and corner; mismatch samples are summed with their count."""
    lines = ["Run times", "---------", "",
             "CPU seconds where the bench prints its own (``cpu_s``), otherwise the wall seconds between the "
             "first and last file of the run, marked w. Mismatch samples are summed.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Bench"]
    lines += [f"     - {corner}" for corner in corners]
    for bench in sorted({name for name, *_ in runs}):
        lines.append(f"   * - {bench}")
        for corner in corners:
            chosen = [(cpu, wall) for name, place, cpu, wall in runs
                      if name == bench and (place == corner or place.startswith(corner + "_sample_"))]
            samples = sum(1 for name, place, *_ in runs if name == bench and place.startswith(corner + "_sample_"))
            if not chosen:
                lines.append("     -")
                continue
            total = sum(wall if cpu is None else cpu for cpu, wall in chosen)
            mark = "w" if any(cpu is None for cpu, _ in chosen) else ""
            lines.append(f"     - {total:.0f}{mark}" + (f" ({len(chosen)} runs)" if samples else ""))
    whole = sum(wall if cpu is None else cpu for _, _, cpu, wall in runs)
    lines += ["", f"The whole run costs {whole / 60:.0f} CPU minutes summed over every bench, corner and sample "
              f"(wall time where a bench prints no CPU time), against the {AIM_CPU_MINUTES} minutes of the "
              "specification's 30-minute aim on 8 cores."]
    return "\n".join(lines) + "\n"


# BUDGETS
# The budgets are CPU minutes of the machine that ran the whole run on commit ae3be04. CPU seconds differ
# between machines of this kind, so a run is scaled by the ratio of the CPU seconds that the benches left
# alone since then cost there (results table of that run, section Run times) to what they cost in the run.
# Cells that printed no CPU time there are left out. Benches delay_loop and fir left the set when the
# spacing bench took the channel and the clock section lost a cell.
REFERENCE_COMMIT = "ae3be04"
REFERENCE_CPU = {("delay_loop_stopped", "ss_hot"): 252, ("delay_loop_stopped", "ff_cold"): 283,
                 ("section", "tt"): 35, ("section", "ss_hot"): 25, ("section", "ss_cold"): 141, ("section", "ff_cold"): 159}
REFERENCE_BENCHES = " and ".join(sorted({bench for bench, _ in REFERENCE_CPU}))
BLOCK_RUNS = ("lock_cpu_s", "blocks_cpu_s", "aperture_cpu_s", "trim_cpu_s")
BUDGETS = [  # name, what, CPU minutes of the reference machine
    ("lane_corner", "bench lane, its dearest corner", 45),
    ("model_corner", "bench model, its dearest corner", 15),
    ("block_runs", "lock, block, aperture and trim runs of bench lane or model, the dearest corner", 15),
    ("other_benches", "every bench but lane and model, together", 180),
    ("loop_sample", "a mismatch sample of bench delay_loop, the dearest", 3),
    ("whole_run", "every bench, corner and sample", 420),
]


def machine_ratio(runs, reference=REFERENCE_CPU):
    """Reference CPU seconds over this run's, summed over the reference cells; each must have printed its CPU time."""
    found = {(bench, place): cpu for bench, place, cpu, _ in runs}
    missing = [f"{bench} at {place}" for bench, place in reference if found.get((bench, place)) is None]
    if missing:
        raise RuntimeError(f"no CPU time in this run for {', '.join(missing)}, so no machine ratio")
    here = sum(found[key] for key in reference)
    if here <= 0:
        raise RuntimeError("the reference benches cost no CPU time in this run")
    return sum(reference.values()) / here


def budget_seconds(runs, block_seconds):
    """Seconds of this run against each budget: the dearest corner or sample, or a sum."""
    def cost(cpu, wall):
        return wall if cpu is None else cpu

    def dearest(bench, samples=False):
        chosen = [cost(cpu, wall) for name, place, cpu, wall in runs
                  if name == bench and ("_sample_" in place) == samples]
        if not chosen:
            raise RuntimeError(f"no run of bench {bench}{' sample' if samples else ''} to hold against its budget")
        return max(chosen)

    if not block_seconds:
        raise RuntimeError("no block runs' CPU time printed by bench lane or model")
    return {"lane_corner": dearest("lane"), "model_corner": dearest("model"), "block_runs": max(block_seconds),
            "other_benches": sum(cost(cpu, wall) for name, _, cpu, wall in runs if name not in ("lane", "model")),
            "loop_sample": dearest("delay_loop", samples=True),
            "whole_run": sum(cost(cpu, wall) for _, _, cpu, wall in runs)}


def block_seconds(folder, corners):
    """CPU seconds of the lock, block, aperture and trim runs that benches lane and model printed, a corner each."""
    found = []
    for bench in ("lane", "model"):
        for corner, figures in printed_figures(folder, bench, corners).items():
            missing = [name for name in BLOCK_RUNS if name not in figures]
            if missing:
                raise RuntimeError(f"bench {bench} at {corner} printed no {', '.join(missing)}")
            found.append(sum(figures[name] for name in BLOCK_RUNS))
    return found


def budgets(seconds, ratio):
    """Rows of name, what, budget, minutes here, minutes scaled to the reference machine and status."""
    rows = []
    for name, what, minutes in BUDGETS:
        here = seconds[name] / 60
        scaled = here * ratio
        rows.append((name, what, minutes, here, scaled, "met" if scaled <= minutes else "missed"))
    return rows


def budget_table(rows, ratio):
    lines = ["CPU budgets", "-----------", "",
             f"Budgets in CPU minutes of the machine that made the whole run on commit {REFERENCE_COMMIT}. This run's "
             f"minutes are scaled by {ratio:.2f}, the ratio of what the benches {REFERENCE_BENCHES} cost there to "
             "what they cost here. Wall time stands in where a bench prints no CPU time.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Budget", "     - What", "     - Limit", "     - This run", "     - Scaled", "     - Status"]
    for name, what, minutes, here, scaled, state in rows:
        lines += [f"   * - {name}", f"     - {what}", f"     - {minutes:g}", f"     - {here:.1f}", f"     - {scaled:.1f}",
                  f"     - {state}"]
    return "\n".join(lines) + "\n"


def budget_summary(rows, ratio):
    lines = [f"CPU budgets, in CPU minutes of the machine of the run on commit {REFERENCE_COMMIT}; this run's minutes "
             f"are scaled by {ratio:.2f}, the ratio of what benches {REFERENCE_BENCHES} cost there to what they "
             "cost here.", "",
             "| Budget | Limit | This run | Scaled | Status |", "|---|---|---|---|---|"]
    lines += [f"| {what} | {minutes:g} | {here:.1f} | {scaled:.1f} | {state} |" for _, what, minutes, here, scaled, state in rows]
    return "\n".join(lines) + "\n"


# BENCH FIGURES

PRINTED = re.compile(r"^([A-Za-z_]\w*) = (.*)$", re.M)


def printed_figures(folder, bench, corners):
    """Every figure that a command bench printed at each corner, from its log in the run."""
    figures = {}
    for corner in corners:
        log = Path(folder) / bench / corner / "command.log"
        if not log.is_file():
            raise RuntimeError(f"no log of bench {bench} at {corner}: {log}")
        found = {}
        for name, text in PRINTED.findall(log.read_text()):
            try:
                found[name] = float(text)
            except ValueError as error:
                raise RuntimeError(f"{log}: no number in {name} = {text!r}") from error
        if not found:
            raise RuntimeError(f"{log} holds no printed figure")
        figures[corner] = found
    return figures


def bench_corners(bench, rows, corners):
    """The corners, in their order, at which some row on the bench's figures is held."""
    held = [row.get("corners", corners) for row in rows if row["figure"].split(".")[0] == bench]
    if not held:
        raise RuntimeError(f"no row holds a figure of bench {bench}")
    return [corner for corner in corners if any(corner in names for names in held)]


def figures_table(bench, figures, corners):
    """One line a figure, in the order the bench printed them, one column a corner."""
    names = list(dict.fromkeys(name for corner in corners for name in figures[corner]))
    lines = [f"Figures of bench {bench}", "-" * len(f"Figures of bench {bench}"), "",
             f"Every figure that bench ``{bench}`` printed in the same run, one column a corner. "
             "An empty cell is a figure not printed at that corner.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in corners]
    for name in names:
        lines.append(f"   * - {name}")
        lines += [f"     - {figures[corner][name]:.5g}" if name in figures[corner] else "     -" for corner in corners]
    return "\n".join(lines) + "\n"


# DRAWN SECTION

DRAWN_CHECKS = ["drc", "lvs", "pex", "faults"]
DRAWN_FIGURES = ["delay_section.area_um2", "delay_section.wiring_fF"]


def drawn_table(report, values, corners, rows, commit):
    """The drawn section's checks, layout figures and rows, from the whole run of its own configuration."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    notes = report["checks"]["spec"]["notes"]
    lines = ["Drawn delay section", "-------------------", "",
             f"From the report of one whole ``signoff run`` of {report['name']} at commit {commit}, with the "
             f"verdict {report['verdict']}. Its figures are from the extracted layout.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Check", "     - Status", "     - Result"]
    for name in DRAWN_CHECKS:
        check = report["checks"].get(name)
        if not check or not check.get("items"):
            raise RuntimeError(f"the report of {report['name']} has no {name} check with items")
        text = "; ".join(f"{item['name']}: {item.get('text', '')}" for item in check["items"])
        lines += [f"   * - {name}", f"     - {check['status']}", f"     - {text}".rstrip()]
    measured = {}
    for check in report["checks"].values():
        measured.update(check.get("figures", {}))
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Value"]
    for name in DRAWN_FIGURES:
        if name not in measured:
            raise RuntimeError(f"the report of {report['name']} has no figure {name}")
        lines += [f"   * - {name}", f"     - {measured[name]['value']:.4g}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              *[f"   {'*' if i == 0 else ' '} - {cell}" for i, cell in
                enumerate(["Row", "Limit", "Unit", *corners, "Status"])]]
    for row in rows:
        cells = [row["name"], limit(row), row.get("unit", ""), *figures(values.get(row["name"], []), corners),
                 status(row, items, notes)]
        lines += [f"   * - {cells[0]}", *[f"     - {cell}".rstrip() for cell in cells[1:]]]
    return "\n".join(lines) + "\n"


def git_commit(root, inputs):
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)

    head = git("rev-parse", "--short=12", "HEAD")
    if head.returncode:
        raise RuntimeError(f"{root} is not a git work tree: {head.stderr.strip()}")
    tracked = [name for name in inputs if not git("ls-files", "--error-unmatch", name).returncode]
    if tracked and git("diff", "--quiet", "HEAD", "--", *tracked).returncode:
        raise RuntimeError("files that the run read differ from the commit")
    return head.stdout.strip()


def main(arguments):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--report", default="build/signoff/koltap/report.json")
    parser.add_argument("--config", default="signoff/koltap.toml")
    parser.add_argument("--out", default="doc/results.rst")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--drawn-report", default="build/signoff/delay_section/report.json")
    parser.add_argument("--drawn-config", default="signoff/delay_section.toml")
    options = parser.parse_args(arguments)

    report_path = ROOT / options.report
    report = read_report(report_path)
    values = read_values(report_path.parent / "spec" / "values.csv")
    check_inputs(report.get("inputs", {}), ROOT)
    corners, rows = load_config(options.config, ROOT)
    commit = git_commit(ROOT, report.get("inputs", {}))
    drawn = drawn_benches(options.config, ROOT)
    text = render(report, values, corners, rows, commit, drawn)
    runs = run_times(report_path.parent / "spec")
    text += "\n" + times_table(runs, corners)
    ratio = machine_ratio(runs)
    budget_rows = budgets(budget_seconds(runs, block_seconds(report_path.parent / "spec", corners)), ratio)
    text += "\n" + budget_table(budget_rows, ratio)
    for bench in FIGURE_BENCHES:
        held = bench_corners(bench, rows, corners)
        text += "\n" + figures_table(bench, printed_figures(report_path.parent / "spec", bench, held), held)
    drawn_path = ROOT / options.drawn_report
    drawn_run = read_report(drawn_path)
    check_inputs(drawn_run.get("inputs", {}), ROOT)
    drawn_corners, drawn_rows = load_config(options.drawn_config, ROOT)
    text += "\n" + drawn_table(drawn_run, read_values(drawn_path.parent / "spec" / "values.csv"), drawn_corners,
                               drawn_rows, git_commit(ROOT, drawn_run.get("inputs", {})))
    (ROOT / options.out).write_text(text)
    readme = ROOT / options.readme
    table = summary(report, values, corners, rows, included_rows(options.config, ROOT), commit, drawn)
    table += "\n" + budget_summary(budget_rows, ratio)
    readme.write_text(place_summary(readme.read_text(), table))


if __name__ == "__main__":
    main(sys.argv[1:])
