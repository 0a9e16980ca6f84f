"""Wire-load study and corner crossings: figures of `signoff sim` runs against the rows' limits.

Each run is one `signoff sim` of one bench at one corner or crossing, in a folder of its own (make wireload,
make crossings). It leaves spec/values.csv (row, where, value, unit, netlist) and, beside it, cpu.txt with the
user and system CPU seconds of signoff and its children. The nominal figures are read from the spec/values.csv
that `signoff run` leaves beside its report.json: the report holds only the worst figure of each row, and the
study needs every corner's.

The margin of a figure is its distance inside the nearest limit, positive when the row is met. The move is the
change of that margin from wfac = 1 to wfac = 2, in percent of the margin at wfac = 1 (negative: less margin).
"""

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
HEADER = ["row", "where", "value", "unit", "netlist"]


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    corners: tuple = CORNERS
    stretch: bool = False
    about: str = ""

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def limit_text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f"at least {self.low:g}" if self.low is not None else f"at most {self.high:g}"


# CONFIGURATION
def load_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in the order they are read."""
    config = Path(config)
    if not config.is_file():
        raise StudyError(f"{config} is missing")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{config} can't be read: {error}") from error
    rows = []
    includes = data.get("include", [])
    # as in signoff, an include is relative to the project's root, where the study runs
    for include in [includes] if isinstance(includes, str) else includes:
        rows += load_rows(include)
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec or ("min" not in spec and "max" not in spec):
            raise StudyError(f"a row of {config} has no name, figure or limit: {spec}")
        rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                        tuple(spec.get("corners", CORNERS)), bool(spec.get("stretch", False)),
                        spec.get("about", "")))
    return rows


# RUN RESULTS
def read_values(path):
    """{(row, corner): value} from a spec/values.csv. A row with an empty value has None. A missing file, a
    wrong header or a value that is not a number is an error."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise StudyError(f"{path} has the header {header}, not {HEADER}")
        values = {}
        for number, line in enumerate(reader, start=2):
            if len(line) != len(HEADER) or not line[0] or not line[1]:
                raise StudyError(f"{path} line {number} is not a row of {len(HEADER)} fields: {line}")
            corner = line[1].split()[0]
            if line[2] == "":
                values[(line[0], corner)] = None
                continue
            try:
                value = float(line[2])
            except ValueError as error:
                raise StudyError(f"{path} line {number}: {line[2]!r} is not a number") from error
            if math.isnan(value):
                raise StudyError(f"{path} line {number}: the value is not a number")
            values[(line[0], corner)] = value
    return values


def read_cpu(folder):
    """User and system CPU seconds from a run's cpu.txt, or an error."""
    path = Path(folder) / "cpu.txt"
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    fields = path.read_text().split()
    try:
        user, system = (float(field) for field in fields[-2:])
    except ValueError as error:
        raise StudyError(f"{path} does not end in two CPU times: {fields}") from error
    return user + system


# MARGINS
def margin(value, row):
    """Distance of value inside the nearest limit of row, negative outside."""
    if value is None:
        return None
    sides = []
    if row.low is not None:
        sides.append(value - row.low)
    if row.high is not None:
        sides.append(row.high - value)
    return min(sides)


def move_pct(before, after):
    """Change of margin in percent of the margin before; None where the margin before is zero or unknown."""
    if before is None or after is None or before == 0:
        return None
    return (after - before) / abs(before) * 100


def worst_move(moves):
    """(key, move) of the largest loss of margin among {key: move in percent}, ignoring None."""
    known = [(key, move) for key, move in moves.items() if move is not None]
    if not known:
        raise StudyError("no margin move to compare")
    return min(known, key=lambda item: item[1])


def number(value, digits=4):
    return "no figure" if value is None else f"{value:.{digits}g}"


def percent(value):
    return "-" if value is None else f"{value:+.1f} %"


def load_causes(path):
    """Hand-written causes of failing rows, {row or row:corner: text}; none when no file is given."""
    if path is None:
        return {}
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    data = tomllib.loads(path.read_text())
    return {str(key): str(value) for key, value in data.get("causes", {}).items()}


def cause_of(causes, row, where):
    """The cause written for ROW:WHERE, else ROW, else BENCH:WHERE (a run that gave no figures at all)."""
    for key in (f"{row.name}:{where}", row.name, f"{row.bench}:{where}"):
        if key in causes:
            return causes[key]
    return "not analysed yet"


# WIRE-LOAD REPORT
def wireload_table(rows, nominal, doubled):
    """One entry a row and corner: figures, margins and move. nominal and doubled are {(row, corner): value}."""
    table = []
    for row in rows:
        for corner in row.corners:
            if (row.name, corner) not in doubled and (row.name, corner) not in nominal:
                continue
            before, after = nominal.get((row.name, corner)), doubled.get((row.name, corner))
            m1, m2 = margin(before, row), margin(after, row)
            table.append({"row": row, "corner": corner, "nominal": before, "doubled": after, "margin1": m1,
                          "margin2": m2, "move": move_pct(m1, m2), "fails": m2 is None or m2 < 0,
                          "failed_before": m1 is None or m1 < 0})
    return table


def wireload_report(rows, nominal, doubled, cpu, causes, nominal_source, runs_source):
    table = wireload_table(rows, nominal, doubled)
    failing = [entry for entry in table if entry["fails"]]
    lines = ["# Wire loads doubled", "",
             "Generated by `make wireload` (hubrotor/study.py) from the schematic: every transistor bench that a "
             "row reads, at tt, ss and ff, with every wire load doubled (`signoff sim signoff/hubrotor.toml BENCH "
             "--corner C --at wfac=2`, one output folder a bench and corner), against the nominal figures "
             f"of `signoff run`. Nominal figures: {nominal_source}. Doubled figures: {runs_source}.", "",
             "The margin is the distance inside the nearest limit (negative: the row is missed). The move is the "
             "change of margin in percent of the margin at wfac = 1; a dash where that margin is zero or unknown.",
             ""]
    lines += ["## Rows that fail at wfac = 2", ""]
    if not failing:
        lines += ["None.", ""]
    for entry in failing:
        row = entry["row"]
        state = "also unmet at wfac = 1" if entry["failed_before"] else "met at wfac = 1"
        lines.append(f"- `{row.name}` at {entry['corner']}: {number(entry['doubled'])} {row.unit} against "
                     f"{row.limit_text()} ({state}). Cause: {cause_of(causes, row, entry['corner'])}")
    moves = {(entry["row"].name, entry["corner"]): entry["move"] for entry in table if not entry["row"].stretch}
    try:
        (name, corner), move = worst_move(moves)
        lines += ["", f"Worst margin move: `{name}` at {corner}, {move:+.1f} % of its margin.", ""]
    except StudyError:
        lines += ["", "No margin move could be computed.", ""]
    lines += ["## Every row", "",
              "| row | corner | limit | wfac 1 | margin | wfac 2 | margin | move |",
              "|---|---|---|---|---|---|---|---|"]
    for entry in table:
        row = entry["row"]
        name = f"{row.name} (stretch)" if row.stretch else row.name
        lines.append(f"| {name} | {entry['corner']} | {row.limit_text()} {row.unit} | {number(entry['nominal'])} | "
                     f"{number(entry['margin1'], 3)} | {number(entry['doubled'])} | {number(entry['margin2'], 3)} | "
                     f"{percent(entry['move'])} |")
    lines += ["", "## CPU of the doubled runs", "", "| bench | corner | CPU s |", "|---|---|---|"]
    for (bench, corner), seconds in sorted(cpu.items()):
        lines.append(f"| {bench} | {corner} | {seconds:.0f} |")
    lines.append(f"\nTotal: {sum(cpu.values()) / 60:.0f} CPU minutes.")
    return "\n".join(lines) + "\n", table


# CROSSINGS REPORT
CROSSING_TEXT = {
    "slow_cold": "ss, 0.665 V, -20 °C",
    "slow_cold_high": "ss, 0.735 V, -20 °C",
    "fast_hot_low": "ff, 0.665 V, 100 °C",
    "ss_passives_low": "ss transistors (0.665 V, 100 °C) with cfac = rfac = 0.8",
    "ff_passives_high": "ff transistors (0.735 V, -20 °C) with cfac = rfac = 1.2",
}


def crossing_table(rows, values_by_run):
    """One entry a row of each run's bench: {(bench, crossing): {(row, corner): value}}."""
    table = []
    for (bench, crossing), values in values_by_run.items():
        for row in rows:
            if row.bench != bench:
                continue
            found = [value for (name, _), value in values.items() if name == row.name]
            if len(found) > 1:
                raise StudyError(f"{row.name} has {len(found)} figures in the {bench} run at {crossing}")
            value = found[0] if found else None
            m = margin(value, row)
            table.append({"row": row, "bench": bench, "crossing": crossing, "value": value, "margin": m,
                          "fails": m is None or m < 0})
    return table


def crossings_report(rows, values_by_run, cpu, commands, causes, runs_source):
    table = crossing_table(rows, values_by_run)
    failing = [entry for entry in table if entry["fails"]]
    lines = ["# Corner crossings", "",
             "Generated by `make crossings` (hubrotor/study.py) from the schematic: each block's shortest bench "
             "(dco for the oscillator, mux for phase_mux and div16, and the bbpd, moncount and outbuf benches) "
             f"once at each crossing, against every row that the bench's figures meet. Runs: {runs_source}.", ""]
    lines += ["| crossing | condition |", "|---|---|"]
    lines += [f"| {name} | {text} |" for name, text in CROSSING_TEXT.items()]
    lines += ["", "## Rows missed at a crossing", ""]
    if not failing:
        lines += ["None.", ""]
    for entry in failing:
        row = entry["row"]
        lines.append(f"- `{row.name}` at {entry['crossing']}: {number(entry['value'])} {row.unit} against "
                     f"{row.limit_text()}. Cause: {cause_of(causes, row, entry['crossing'])}")
    lines += ["", "## Every figure", "", "| crossing | row | limit | figure | margin | status |",
              "|---|---|---|---|---|---|"]
    for entry in table:
        row = entry["row"]
        status = "stretch" if row.stretch else ("missed" if entry["fails"] else "met")
        lines.append(f"| {entry['crossing']} | {row.name} | {row.limit_text()} {row.unit} | {number(entry['value'])} | "
                     f"{number(entry['margin'], 3)} | {status} |")
    lines += ["", "## Runs", "", "| bench | crossing | command | CPU s |", "|---|---|---|---|"]
    for key in values_by_run:
        lines.append(f"| {key[0]} | {key[1]} | `{commands[key]}` | {cpu[key]:.0f} |")
    lines.append(f"\nTotal: {sum(cpu.values()) / 60:.0f} CPU minutes.")
    return "\n".join(lines) + "\n", table


# MAKE TARGETS
WIRELOAD_BENCHES = ("loop", "loop_spread", "model", "dco", "mux", "mismatch", "bbpd", "moncount", "outbuf")
CROSSING_BENCHES = ("dco", "mux", "bbpd", "moncount", "outbuf")
CROSSING_ARGS = {
    "slow_cold": "--corner ss --at temp=-20",
    "slow_cold_high": "--corner ss --at temp=-20 --at vdd=0.735",
    "fast_hot_low": "--corner ff --at temp=100 --at vdd=0.665",
    "ss_passives_low": "--corner ss --at cfac=0.8 --at rfac=0.8",
    "ff_passives_high": "--corner ff --at cfac=1.2 --at rfac=1.2",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("study", choices=["wireload", "crossings"])
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True, help="folder of the run folders BENCH-CORNER or BENCH-CROSSING")
    parser.add_argument("--nominal", help="folder of signoff run's output (its spec/values.csv)")
    parser.add_argument("--causes", help="TOML with a [causes] table of hand-written causes")
    parser.add_argument("--nominal-label", help="the nominal run, as the report names it (default: its folder)")
    parser.add_argument("--runs-label", help="the study's runs, as the report names them (default: their folder)")
    parser.add_argument("--out", required=True)
    parser.add_argument("--allow-missing", action="store_true",
                        help="write the report with runs that left no values.csv named as missing, and still exit 1")
    options = parser.parse_args(argv)
    missing = []

    def run_values(folder):
        """Values and CPU of one run; with --allow-missing, a run without values.csv is named and gives none."""
        if options.allow_missing and not (folder / "spec" / "values.csv").is_file():
            missing.append(folder.name)
            return {}, 0.0
        return read_values(folder / "spec" / "values.csv"), read_cpu(folder)

    try:
        rows = load_rows(options.config)
        causes = load_causes(options.causes)
        runs = Path(options.runs)
        if options.study == "wireload":
            if not options.nominal:
                raise StudyError("the wire-load report needs --nominal")
            nominal = read_values(Path(options.nominal) / "spec" / "values.csv")
            doubled, cpu = {}, {}
            for bench in WIRELOAD_BENCHES:
                for corner in CORNERS:
                    found, cpu[(bench, corner)] = run_values(runs / f"{bench}-{corner}")
                    doubled.update({key: value for key, value in found.items() if key[1] == corner})
            benches = set(WIRELOAD_BENCHES)
            text, _ = wireload_report([row for row in rows if row.bench in benches], nominal, doubled, cpu,
                                      causes, options.nominal_label or options.nominal,
                                      options.runs_label or options.runs)
        else:
            values_by_run, cpu, commands = {}, {}, {}
            for crossing, args in CROSSING_ARGS.items():
                for bench in CROSSING_BENCHES:
                    values_by_run[(bench, crossing)], cpu[(bench, crossing)] = run_values(runs / f"{bench}-{crossing}")
                    commands[(bench, crossing)] = f"signoff sim signoff/hubrotor.toml {bench} {args}"
            text, _ = crossings_report(rows, values_by_run, cpu, commands, causes, options.runs_label or options.runs)
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    if missing:
        text += ("\n## Runs missing\n\nThese runs left no figures, so their rows read 'no figure' above and the report "
                 "is incomplete: " + ", ".join(sorted(missing)) + ".\n")
    Path(options.out).write_text(text)
    print(f"wrote {options.out}")
    if missing:
        print(f"study: {len(missing)} runs missing: {', '.join(sorted(missing))}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
