"""Results tables of the README and datasheet"""

import argparse
import csv
import dataclasses
import fnmatch
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
HEADER = ["row", "where", "value", "unit", "netlist"]
STATISTICS = ("mean", "sigma", "sigma/mean", "3sigma")
SIZES = ("area_um2", "width_um", "height_um")
SOURCES = {"schematic": "schematic", "layout": "extracted layout", "configured": "configured netlist"}
TITLES = {"chibiq": "The filter", "integ1": "The drawn int1 slice"}
BLOCKS = {"README.md": "results", "doc/datasheet.md": "performance"}

WHERE = re.compile(
    r"(?P<corner>[^\s,=]+)"
    r"(?P<changes>(?: [\w.]+=[^\s,]+)*)"
    r"(?: sample (?P<seed>\d+))?"
    r"(?:, (?P<statistic>\S+) of (?P<count>\d+) samples)?")


class TableError(ValueError):
    """Inputs that cannot give a results table."""


@dataclasses.dataclass
class Row:
    name: str
    figure: str = ""
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: list = ()
    at: dict = dataclasses.field(default_factory=dict)
    samples: int = 0
    statistic: str = "worst"
    own: bool = True

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def signed(self):
        return any(bar is not None and bar < 0 for bar in (self.minimum, self.maximum))

    def margin(self, value):
        bars = [value - self.minimum] if self.minimum is not None else []
        bars += [self.maximum - value] if self.maximum is not None else []
        return min(bars, default=0.0)


@dataclasses.dataclass
class Value:
    number: float
    corner: str
    where: str
    source: str


@dataclasses.dataclass
class Configuration:
    name: str
    corners: list
    rows: list
    benches: set
    typical: str = ""
    extracted: dict = dataclasses.field(default_factory=dict)

    def is_size(self, row):
        return row.figure.rpartition(".")[2].lower() in SIZES and row.bench not in self.benches

    def corners_of(self, row):
        """Corners at which signoff runs the row: its own, else the typical one for mismatch, else all."""
        if self.is_size(row):
            return self.corners[:1]
        if row.corners:
            return row.corners
        return [self.typical] if row.samples else self.corners


@dataclasses.dataclass
class Results:
    configuration: Configuration
    values: dict
    run: str
    pending: dict


# Configuration

def _read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not TOML ({error})") from None


def _row(entry, own, path):
    if not isinstance(entry.get("name"), str) or not entry["name"]:
        raise TableError(f"{path}: a [[spec]] row has no name")
    at = {str(key).lower(): value if isinstance(value, list) else [value] for key, value in entry.get("at", {}).items()}
    return Row(name=entry["name"], figure=entry.get("figure", ""), minimum=entry.get("min"), maximum=entry.get("max"),
               unit=entry.get("unit", ""), about=entry.get("about", ""), stretch=bool(entry.get("stretch", False)),
               corners=list(entry.get("corners", [])), at=at, samples=int(entry.get("samples", 0)),
               statistic=entry.get("statistic", "worst"), own=own)


def load_configuration(path, root=ROOT):
    """Rows, corners and benches of a sign-off configuration and the files it includes."""
    path = Path(path)
    main = _read_toml(path)
    included = main.get("include", [])
    parts = [(root / name, _read_toml(root / name), False) for name in ([included] if isinstance(included, str) else included)]
    parts.append((path, main, True))

    corners, rows, benches, typical, bench_entries, extracted_cells = [], [], set(), [], [], []
    for part, data, own in parts:
        for corner in data.get("corner", []):
            corners.append(corner["name"])
            if all(corner.get(key, "typ") == "typ" for key in ("res", "cap", "hbt")) and corner.get("process") == "tt":
                typical.append(corner["name"])
        rows += [_row(entry, own, part) for entry in data.get("spec", [])]
        benches |= {bench["name"] for bench in data.get("bench", [])}
        bench_entries += data.get("bench", [])
        extracted_cells += [cell["name"] for cell in data.get("cell", []) if cell.get("extracted")]

    names = [row.name for row in rows]
    if duplicated := sorted({name for name in names if names.count(name) > 1}):
        raise TableError(f"{path}: rows named twice: {', '.join(duplicated)}")
    if not corners:
        raise TableError(f"{path}: no [[corner]] entry")
    if unknown := sorted({corner for row in rows for corner in row.corners if corner not in corners}):
        raise TableError(f"{path}: rows name corners that are not defined: {', '.join(unknown)}")

    # mismatch rows without corners of their own run at the first typical corner, else the first
    return Configuration(path.name.removesuffix(".toml"), corners, rows, benches, (typical or corners)[0],
                         extracted_by_bench(bench_entries, extracted_cells, root))


def extracted_by_bench(entries, cells, root=ROOT):
    """{bench: extracted cells it simulates}, from a command bench's cell list or a deck's includes."""
    found = {}
    for entry in entries if cells else []:
        listed = entry.get("cell", [])
        listed = [listed] if isinstance(listed, str) else listed
        if "deck" in entry:
            try:
                text = (root / entry["deck"]).read_text()
            except OSError as error:
                raise TableError(f"{root / entry['deck']}: cannot read ({error.strerror})") from None
            listed = [cell for cell in cells if re.search(rf"^\.include\s+\S*/ip/{cell}\.spice\s*$", text, re.M | re.I)]
        if used := [cell for cell in cells if cell in listed]:
            found[entry["name"]] = used
    return found


def configuration_paths(root=ROOT):
    paths = sorted(path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not paths:
        raise TableError(f"{root / 'signoff'}: no sign-off configuration")
    return paths


# Pending list

def read_pending(path):
    """{key: reason} of the pending list; blank lines and # comments carry nothing."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: cannot read the pending list ({error.strerror})") from None
    pending = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, _, reason = text.partition(" ")
        if not re.fullmatch(r"[\w*.+/-]+(:[\w*.+/-]+)*", key):
            raise TableError(f"{path}:{number}: '{key}' is not a pending key")
        pending[key] = reason.strip()
    return pending


def pending_reason(pending, configuration, row):
    """Reason of the first pending key that covers this row, or None."""
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(configuration, parts[0]):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2].split("/")[0]):
            return reason
    return None


# Values

def _number(text, place):
    try:
        number = float(text)
    except ValueError:
        raise TableError(f"{place}: value '{text}' is not a number") from None
    if not math.isfinite(number):
        raise TableError(f"{place}: value '{text}' is not finite")
    return number


def _same(text, allowed):
    for value in allowed:
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            try:
                if math.isclose(float(text), value, rel_tol=1e-9, abs_tol=1e-12):
                    return True
            except ValueError:
                continue
        elif str(value) == text:
            return True
    return False


def _check_where(where, row, configuration, place):
    # a layout size has one figure, which the first corner column shows
    if configuration.is_size(row):
        if where != f"the bounding box of {row.bench}":
            raise TableError(f"{place}: where '{where}' of a size row is not the bounding box of {row.bench}")
        return configuration.corners[0]

    found = WHERE.fullmatch(where)
    if not found:
        raise TableError(f"{place}: where '{where}' is not a corner with its conditions")
    corner = found["corner"]
    if corner not in configuration.corners:
        raise TableError(f"{place}: corner '{corner}' is not one of {', '.join(configuration.corners)}")
    if corner not in configuration.corners_of(row):
        raise TableError(f"{place}: row {row.name} is not run at {corner}")

    # check the held point against the row's conditions
    changes = dict(change.split("=", 1) for change in found["changes"].split())
    if sorted(changes) != sorted(row.at):
        raise TableError(f"{place}: conditions {sorted(changes)} differ from the row's {sorted(row.at)}")
    for name, text in changes.items():
        if not _same(text, row.at[name]):
            raise TableError(f"{place}: {name}={text} is not one of the row's values {row.at[name]}")

    # check the sample or statistic against the row's mismatch run
    if found["statistic"]:
        if found["statistic"] not in STATISTICS or found["statistic"] != row.statistic or int(found["count"]) != row.samples:
            raise TableError(f"{place}: '{found['statistic']} of {found['count']} samples' does not match the row's "
                             f"{row.statistic} of {row.samples} samples")
    elif found["seed"]:
        if not row.samples or row.statistic != "worst":
            raise TableError(f"{place}: a mismatch sample, where the row has no samples of its own")
    elif row.samples:
        raise TableError(f"{place}: row {row.name} takes {row.samples} mismatch samples, and where names none")
    return corner


def read_values(path, configuration):
    """{row name: [Value]} from a spec/values.csv that signoff wrote for this configuration."""
    rows = {row.name: row for row in configuration.rows}
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise TableError(f"{path}: cannot read the values ({error.strerror})") from None
    except csv.Error as error:
        raise TableError(f"{path}: not CSV ({error})") from None
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: the first line must be {','.join(HEADER)}, found {','.join(lines[0]) if lines else 'nothing'}")

    values = {}
    for number, fields in enumerate(lines[1:], 2):
        place = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise TableError(f"{place}: {len(fields)} fields, expected {len(HEADER)}")
        name, where, text, unit, netlist = fields
        row = rows.get(name)
        if row is None:
            raise TableError(f"{place}: row '{name}' is not in {configuration.name}")
        if unit != row.unit:
            raise TableError(f"{place}: unit '{unit}', the row's is '{row.unit}'")
        if netlist not in SOURCES:
            raise TableError(f"{place}: netlist '{netlist}' is not one of {', '.join(SOURCES)}")
        corner = _check_where(where, row, configuration, place)
        source = "model" if row.figure.startswith("model.") else SOURCES[netlist]
        values.setdefault(name, []).append(Value(_number(text, place), corner, where, source))
    return values


def read_run(results, name):
    """The run label of one configuration: NAME.RUN where present, else RUN."""
    for path in (results / f"{name}.RUN", results / "RUN"):
        if path.exists():
            lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
            if len(lines) != 1:
                raise TableError(f"{path}: the run label must be one line, found {len(lines)}")
            return lines[0].rstrip(".")
    raise TableError(f"{results / 'RUN'} is missing: it names the run that wrote the values, in one line")


def load_results(root=ROOT, results=None):
    """Results of every configuration in signoff/, from the committed copies in doc/results."""
    results = Path(results) if results else root / "doc" / "results"
    if not results.is_dir():
        raise TableError(f"{results} is missing: copy spec/values.csv of each configuration from a whole sign-off run "
                         f"there as NAME.values.csv, with a one-line RUN file naming the run")
    pending = read_pending(root / "signoff" / "pending")
    loaded = []
    for path in configuration_paths(root):
        configuration = load_configuration(path, root)
        csv_path = results / f"{configuration.name}.values.csv"
        if not csv_path.exists():
            raise TableError(f"{csv_path} is missing: copy spec/values.csv of signoff run {path.relative_to(root)} there")
        loaded.append(Results(configuration, read_values(csv_path, configuration), read_run(results, configuration.name), pending))
    return loaded


# Figures

def number_text(number, signed=False):
    text = np.format_float_positional(number + 0.0, precision=5, unique=False, fractional=False, trim="-")
    return "+" + text if signed and number > 0 else text


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}{unit}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}{unit}"
    if row.maximum is not None:
        return f"at most {row.maximum:g}{unit}"
    return "none"


def worst(row, values):
    """The value with the least margin, whatever the order of the values."""
    return min(values, key=lambda value: (row.margin(value.number), value.where, value.number))


def span_text(row, values):
    """One figure, or the least and greatest of several."""
    numbers = [value.number for value in values]
    least, greatest = min(numbers), max(numbers)
    if least == greatest:
        return number_text(least, row.signed)
    return f"{number_text(least, row.signed)} to {number_text(greatest, row.signed)}"


def where_text(where):
    if where.startswith("the bounding box of "):
        return where.removeprefix("the ")
    found = WHERE.fullmatch(where)
    changes = dict(change.split("=", 1) for change in found["changes"].split())
    words = [found["corner"]]
    if "vdd" in changes:
        words.append(f"{changes.pop('vdd')} V")
    if "temp" in changes:
        words.append(f"{changes.pop('temp')} C")
    words += [f"{name}={value}" for name, value in changes.items()]
    if found["seed"]:
        words.append(f"sample {found['seed']}")
    if found["statistic"]:
        words.append(f"{found['statistic'].replace('3sigma', '3 sigma')} of {found['count']} samples")
    return ", ".join(words)


def status(results, row):
    values = results.values.get(row.name, [])
    if values:
        word = "met" if all(row.margin(value.number) >= 0 for value in values) else "missed"
    elif row.bench in results.configuration.benches:
        word = "not measured"
    else:
        word = "not built"
    if row.stretch and values:
        word += ", stretch"
    if pending_reason(results.pending, results.configuration.name, row.name) is not None:
        return f"open, {word}"
    return word


def source_text(values, row=None, configuration=None):
    """The netlists of a row's values; a schematic run with an extracted cell in it says so."""
    cells = configuration.extracted.get(row.bench, []) if configuration and row else []
    sources = [f"{source}, {' and '.join(cells)} extracted" if cells and source == "schematic" else source
               for source in dict.fromkeys(value.source for value in values)]
    return " and ".join(sources)


# Tables

def _table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |" for line in lines]
    return "\n".join(text)


def corner_table(results):
    """One line a row, with its figures at each corner."""
    configuration = results.configuration
    lines = []
    for row in sorted(configuration.rows, key=lambda row: row.own):
        values = results.values.get(row.name, [])
        cells = []
        for corner in configuration.corners:
            here = [value for value in values if value.corner == corner]
            runs_here = corner in configuration.corners_of(row)
            cells.append(span_text(row, here) if here else "not measured" if values and runs_here else "")
        name = f"{row.name} (own)" if row.own and any(not other.own for other in configuration.rows) else row.name
        lines.append([name, limit_text(row), *cells, source_text(values, row, configuration), status(results, row)])
    return _table(["Row", "Limit", *configuration.corners, "Source", "Status"], lines)


def worst_table(results, rows):
    """One line a row, with its worst figure, where it was found and the range."""
    lines = []
    for row in rows:
        values = results.values.get(row.name, [])
        if values:
            found = worst(row, values)
            figure = number_text(found.number, row.signed) + (f" {row.unit}" if row.unit else "")
            spread = span_text(row, values) if len({value.number for value in values}) > 1 else ""
            cells = [figure, where_text(found.where), spread]
        else:
            cells = ["", "", ""]
        lines.append([row.name, row.about or row.name, limit_text(row), *cells,
                      source_text(values, row, results.configuration), status(results, row)])
    return _table(["Row", "Parameter", "Limit", "Worst", "At", "Range", "Source", "Status"], lines)


def title(results):
    return TITLES.get(results.configuration.name, f"Configuration {results.configuration.name}")


def paragraph(text):
    return textwrap.fill(text, width=105, break_on_hyphens=False, break_long_words=False)


def readme_block(loaded):
    parts = []
    for results in loaded:
        parts.append(paragraph(f"{title(results)} (`signoff/{results.configuration.name}.toml`), from {results.run}:"))
        parts.append(corner_table(results))
    parts.append(paragraph(
        "Each corner column gives the figure, or the least and greatest where the row holds several points or "
        "samples there. Source names the netlist, which is the schematic, the extracted layout or the behavioural "
        "model. A row marked open stands in `signoff/pending`, and one with no figure is not measured or not built."))
    return "\n\n".join(parts)


def datasheet_block(loaded):
    parts = []
    for results in loaded:
        rows = results.configuration.rows
        groups = [("rows of the specification", [row for row in rows if not row.own]),
                  ("the project's own rows", [row for row in rows if row.own])]
        for words, chosen in groups:
            if not chosen:
                continue
            heading = f"{title(results)}, {words}" if any(not row.own for row in rows) else title(results)
            parts.append(f"### {heading}")
            parts.append(paragraph(f"From {results.run}, configuration `signoff/{results.configuration.name}.toml`."))
            parts.append(worst_table(results, chosen))
    parts.append(paragraph(
        "Worst is the figure nearest its limit or furthest past it, and At gives its corner, supply, temperature "
        "or mismatch statistic. Range spans every corner, point and sample of the row."))
    return "\n\n".join(parts)


# Documents

def replace_block(text, name, body, path="text"):
    """Text with the lines between the block's markers replaced by body."""
    start = re.compile(rf"^<!-- {re.escape(name)}: generated by doc/tables\.py[^\n]*-->$", re.M)
    end = re.compile(rf"^<!-- end {re.escape(name)} -->$", re.M)
    starts, ends = list(start.finditer(text)), list(end.finditer(text))
    if len(starts) != 1 or len(ends) != 1 or ends[0].start() < starts[0].end():
        raise TableError(f"{path}: needs exactly one '<!-- {name}: generated by doc/tables.py ... -->' line "
                         f"followed by one '<!-- end {name} -->' line")
    return text[:starts[0].end()] + "\n" + body.strip("\n") + "\n" + text[ends[0].start():]


def documents(root, loaded):
    blocks = {"results": readme_block(loaded), "performance": datasheet_block(loaded)}
    written = {}
    for name, block in BLOCKS.items():
        path = root / name
        try:
            text = path.read_text()
        except OSError as error:
            raise TableError(f"{path}: cannot read ({error.strerror})") from None
        written[path] = (text, replace_block(text, block, blocks[block], path))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the results tables of README.md and doc/datasheet.md.")
    parser.add_argument("--check", action="store_true", help="write nothing; fail where a document differs")
    parser.add_argument("--root", default=str(ROOT), help="project root")
    parser.add_argument("--results", help="folder of NAME.values.csv and RUN (default: ROOT/doc/results)")
    args = parser.parse_args(argv)
    root = Path(args.root)

    # read the figures and write or compare the documents
    try:
        loaded = load_results(root, args.results)
        for results in loaded:
            print(f"tables: {results.configuration.name}: {sum(map(len, results.values.values()))} values, "
                  f"{len(results.values)} of {len(results.configuration.rows)} rows measured, from {results.run}")
        written = documents(root, loaded)
    except TableError as error:
        print(f"tables: error: {error}", file=sys.stderr)
        return 2

    differ = [path for path, (old, new) in written.items() if old != new]
    if args.check:
        for path in differ:
            print(f"tables: {path} differs from its results; run make tables", file=sys.stderr)
        print(f"tables: {len(written) - len(differ)} of {len(written)} documents up to date")
        return 1 if differ else 0
    for path in differ:
        path.write_text(written[path][1])
        print(f"tables: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
