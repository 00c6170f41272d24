"""Table of the crossings runs, from the folders that `signoff sim` leaves.

Run as `python3 -m cairn_shaper.crossings CONFIG BUILD OUTPUT`, after one
`signoff sim CONFIG BENCH --corner ... --samples 0` for each bench of CONFIG.
"""

import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
COMMAND = "make crossings"


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    corners: list
    minimum: float = None
    maximum: float = None
    unit: str = ""
    reason: str = ""

    def limit(self):
        if self.minimum is not None and self.minimum == self.maximum:
            return f"exactly {self.minimum:g}"
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}"
        return f"at most {self.maximum:g}"

    def holds(self, value):
        if self.minimum is not None and value < self.minimum:
            return False
        return self.maximum is None or value <= self.maximum


@dataclass
class Run:
    bench: str
    corner: str
    folder: Path
    figures: dict = field(default_factory=dict)
    failure: str = ""


def load_config(path):
    """The configuration with its included files, lists added up."""
    path = Path(path)
    config = tomllib.loads(path.read_text())
    include = config.pop("include", None)
    if include:
        root = _project_root(path)
        for name in [include] if isinstance(include, str) else include:
            for key, value in load_config(root / name).items():
                if isinstance(value, list):
                    config[key] = config.get(key, []) + value
                else:
                    config.setdefault(key, value)
    return config


def _project_root(config_path):
    for folder in config_path.resolve().parents:
        if (folder / "Makefile").is_file() or (folder / ".git").exists():
            return folder
    return config_path.resolve().parent


def rows_of(config):
    corners = [corner["name"] for corner in config.get("corner", [])]
    rows = []
    for spec in config.get("spec", []):
        if spec.get("stretch") or spec.get("samples"):
            continue
        bench, figure = spec["figure"].split(".", 1)
        rows.append(Row(spec["name"], bench, figure, spec.get("corners", corners),
                        spec.get("min"), spec.get("max"), spec.get("unit", ""), spec.get("reason", "")))
    return rows


def read_figures(path):
    figures = {}
    if path.is_file():
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def _first_error(run_log):
    if not run_log.is_file():
        return "no ngspice log"
    for line in run_log.read_text(errors="replace").splitlines():
        if "error" in line.lower():
            return line.strip()
    return ""


def read_run(build, config_name, bench, corner):
    folder = Path(build) / f"{config_name}.sim.{bench}" / "spec" / bench / corner
    run = Run(bench, corner, folder)
    if not folder.is_dir():
        run.failure = "no run folder"
        return run
    run.figures = read_figures(folder / "run.log")
    run.figures.update(read_figures(folder / "post.log"))
    error = _first_error(folder / "run.log")
    if error:
        run.failure = error
    elif not run.figures:
        run.failure = "printed no figure"
    return run


def read_values(build, config_name, bench):
    """Each row's value at each corner, as signoff recorded it, and the netlists it names."""
    path = Path(build) / f"{config_name}.sim.{bench}" / "spec" / "values.csv"
    values, netlists = {}, set()
    if path.is_file():
        with path.open(newline="") as handle:
            for entry in csv.DictReader(handle):
                try:
                    values[(entry["row"], entry["where"])] = float(entry["value"])
                except (KeyError, TypeError, ValueError):
                    continue
                netlists.add(entry.get("netlist") or "unnamed")
    return values, netlists


def _number(value):
    if value == 0 or not math.isfinite(value) or abs(value) < 1e-3:
        return f"{value:.3g}"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 6)}f}"


def _with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def _bench_order(config, rows):
    named = [bench["name"] for bench in config.get("bench", [])]
    return [name for name in named if any(row.bench == name for row in rows)]


def collect(config, config_name, build):
    """A verdict for every bench at every corner of the configuration.

    Where no row of a bench holds at a corner, a run found there is recorded
    and a missing one is called not run, each with the row's reason.
    """
    rows = rows_of(config)
    corners = [corner["name"] for corner in config.get("corner", [])]
    runs, verdicts, netlists = {}, [], set()
    for bench in _bench_order(config, rows):
        values, seen = read_values(build, config_name, bench)
        netlists |= seen
        own = [row for row in rows if row.bench == bench]
        for corner in corners:
            run = read_run(build, config_name, bench, corner)
            holding = [row for row in own if corner in row.corners]
            if not holding:
                row = own[0]
                reason = "; ".join(sorted({row.reason for row in own if row.reason})) or "no row holds here"
                if run.folder.is_dir():
                    runs[(bench, corner)] = run
                    value = run.figures.get(row.figure)
                    verdicts.append((row, corner, value, f"recorded, no row ({reason})"))
                else:
                    verdicts.append((row, corner, None, f"not run ({reason})"))
                continue
            runs[(bench, corner)] = run
            for row in holding:
                value = values.get((row.name, corner))
                if value is None and (run.failure or not run.figures):
                    verdicts.append((row, corner, None, f"failed to run ({run.failure})"))
                elif value is None:
                    verdicts.append((row, corner, None, f"failed, no value ({row.figure} not recorded by signoff)"))
                else:
                    verdicts.append((row, corner, value, "met" if row.holds(value) else "missed"))
    return verdicts, runs, netlists


def _netlist_words(netlists, drawn=()):
    # signoff calls a run schematic while any block in it is, so a drawn cell is named apart
    if netlists == {"schematic"} and drawn:
        return f"the extracted layout of {', '.join(drawn)} with the schematic netlists of the other blocks"
    if netlists == {"schematic"}:
        return "the schematic netlists with estimated wire loads"
    if not netlists:
        return "no recorded netlist"
    return "the " + ", ".join(sorted(netlists)) + " netlists"


def _corner_words(corner):
    passives = corner.get("res", "typical")
    if corner.get("cap", "typical") != passives:
        passives = f"R {passives}, C {corner.get('cap', 'typical')}"
    return f"| {corner['name']} | {corner.get('process', 'tt')} | {corner['temp']} C | {corner['vdd']} V | {passives} |"


def _drawn(config):
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


def render(config, config_path, verdicts, runs, netlists):
    count = {word: sum(1 for verdict in verdicts if verdict[3].startswith(word))
             for word in ("met", "missed", "failed", "recorded", "not run")}
    lines = [
        f"Generated by `{COMMAND}` from {config_path}: every figure is from {_netlist_words(netlists, _drawn(config))}, one run at each crossing. "
        "A bench that instantiates the parts of a drawn cell itself, as csa_loop does with csa and pznet, simulates those parts as schematic.",
        "",
        "# Crossings",
        "",
        "Each block's shortest bench runs once at each crossing of the specification's ranges beyond the"
        f" tt, ss and ff corners, and every row is judged against its limit in {config_path}.",
        "",
        "| crossing | process | temperature | supply | R and C |",
        "|---|---|---|---|---|",
    ]
    lines += [_corner_words(corner) for corner in config.get("corner", [])]
    lines += [
        "",
        f"{len(verdicts)} cases: {count['met']} met, {count['missed']} missed, {count['failed']} failed to run,"
        f" {count['recorded']} recorded where no row holds, {count['not run']} not run.",
        "",
        "## Rows",
        "",
        "| bench | crossing | figure | value | limit | verdict |",
        "|---|---|---|---|---|---|",
    ]
    for row, corner, value, verdict in verdicts:
        shown = "" if value is None else _with_unit(_number(value), row.unit)
        lines.append(f"| {row.bench} | {corner} | {row.figure} | {shown} | {_with_unit(row.limit(), row.unit)} | {verdict} |")

    lines += ["", "## Every figure", "", "Every figure that the runs printed, the rows' own included, for reading the operating points."]
    benches = []
    for bench, _ in runs:
        if bench not in benches:
            benches.append(bench)
    for bench in benches:
        corners = [corner for name, corner in runs if name == bench]
        names = []
        for corner in corners:
            names += [name for name in runs[(bench, corner)].figures if name not in names]
        lines += ["", f"### {bench}", "", "| figure | " + " | ".join(corners) + " |",
                  "|---|" + "---|" * len(corners)]
        if not names:
            lines.append("| (none printed) | " + " | ".join("failed to run" for _ in corners) + " |")
        for name in names:
            cells = []
            for corner in corners:
                run = runs[(bench, corner)]
                if name in run.figures:
                    cells.append(_number(run.figures[name]))
                else:
                    cells.append("not printed" if run.figures else "failed to run")
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m cairn_shaper.crossings CONFIG BUILD OUTPUT", file=sys.stderr)
        return 2
    config_path, build, output = argv
    config = load_config(config_path)
    verdicts, runs, netlists = collect(config, Path(config_path).stem, build)
    if not verdicts:
        print(f"{config_path}: no rows to judge", file=sys.stderr)
        return 1
    Path(output).write_text(render(config, config_path, verdicts, runs, netlists))

    for row, corner, value, verdict in verdicts:
        if verdict in ("missed",) or verdict.startswith("failed"):
            shown = "" if value is None else " " + _with_unit(_number(value), row.unit)
            print(f"crossings: {row.bench} at {corner}: {row.figure}{shown} {verdict}")
    failed = sum(1 for verdict in verdicts if verdict[3].startswith("failed"))
    print(f"crossings: {len(verdicts)} cases written to {output}, {failed} failed to run")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
