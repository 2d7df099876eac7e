# Source resistance sweep

import csv
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sibtel.model_bench import set_parameters
from sibtel.waveform import MeasurementError, read_figures, read_table

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sibtel.limits.toml"

RESISTANCES = (10e3, 20e3, 30e3, 40e3, 50e3, 100e3)

# The datasheet supports up to 10 kOhm, where the residue is also taken near the top of the range
DATASHEET_SOURCE = 10e3
SWEEP_INPUT = 0.8
HIGH_INPUT = 1.05
LEVEL_TOLERANCE = 1e-3

COLUMNS = ("rsource", "density", "residue", "psrr_80k_db", "sndr_db")
VALUE_HEADER = ("row", "where", "value")

# Each bound is the row whose limits a column is held to
# The locked rows whose limits bound each column. The SNDR column is the model bench's sndr_adc,
# whose project row holds the locked sndr row's 44 dB.
BOUND_ROWS = {"density": "density_mux", "psrr_80k_db": "mux_supply_rejection", "sndr_db": "sndr"}
TITLES = {"density": "density", "psrr_80k_db": "rejection at 80 kHz", "sndr_db": "model SNDR"}


@dataclass(frozen=True)
class Limit:
    least: float = -math.inf
    most: float = math.inf

    def holds(self, value):
        return self.least <= value <= self.most

    def edge(self, value):
        """The limit that value breaks."""
        return self.least if value < self.least else self.most

    def text(self):
        if math.isinf(self.most):
            return f"at least {self.least:g}"
        if math.isinf(self.least):
            return f"at most {self.most:g}"
        return f"{self.least:g} to {self.most:g}"


@dataclass(frozen=True)
class Bound:
    column: str
    limit: Limit
    resistance: float   # ohm, inf past the sweep's last point, 0 before its first
    span: tuple

    def text(self):
        if math.isinf(self.resistance):
            return f"above {kilo(self.span[1])} kOhm"
        if self.resistance == 0:
            return f"below {kilo(self.span[0])} kOhm"
        return f"{kilo(self.resistance)} kOhm"


def kilo(resistance):
    return f"{resistance / 1e3:.3g}"


# Read the limits and the runs

def read_limits(path=LIMITS):
    """The locked limits of the rows that bound the source resistance."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: no limits read: {error}") from None
    limits = {}
    for column, name in BOUND_ROWS.items():
        if name not in rows:
            raise MeasurementError(f"{path}: no row {name}")
        row = rows[name]
        if "min" not in row and "max" not in row:
            raise MeasurementError(f"{path}: row {name} has no min or max")
        limits[column] = Limit(float(row.get("min", -math.inf)), float(row.get("max", math.inf)))
    return limits


def read_corners(path=LIMITS):
    """The names of the locked corners."""
    try:
        corners = [corner["name"] for corner in tomllib.loads(Path(path).read_text())["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: no corners read: {error}") from None
    if not corners:
        raise MeasurementError(f"{path}: no corners")
    return corners


def undeclared(path, names):
    """The names that --at would pass to a deck that declares them with no .param line."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    return set_parameters(path.read_text().splitlines(), {name: 0 for name in names})[1]


def read_row(path, row):
    """The one value of row in a run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    with open(path, newline="") as file:
        table = csv.DictReader(file)
        if not table.fieldnames or not set(VALUE_HEADER) <= set(table.fieldnames):
            raise MeasurementError(f"{path}: header {table.fieldnames} lacks {', '.join(VALUE_HEADER)}")
        found = [line for line in table if line["row"] == row]
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} lines for row {row}, where one is due")
    return number(found[0]["value"], f"{path}: row {row} at {found[0]['where']}")


def one_run(folder):
    folder = Path(folder)
    runs = [path for path in folder.iterdir() if path.is_dir()] if folder.is_dir() else []
    if len(runs) != 1:
        raise MeasurementError(f"{folder}: {len(runs)} run folders, where one is due")
    return runs[0]


def read_figure(folder, name, log="post.log"):
    """A figure that a bench's one run folder printed into log: post.log of a post step, command.log of a command."""
    return read_figures(one_run(folder) / log, [name])[name]


def read_input(path, asked):
    """The selected channel's source in an adc record, checked against asked."""
    vin = read_table(path, ["vin"])["vin"]
    low, high = float(vin.min()), float(vin.max())
    if high - low > LEVEL_TOLERANCE:
        raise MeasurementError(f"{path}: the input moves from {low:.4f} V to {high:.4f} V, where it is DC")

    # A parameter that the deck does not declare leaves the deck's own level, with no error from ngspice.
    level = (low + high) / 2
    if abs(level - asked) > LEVEL_TOLERANCE:
        raise MeasurementError(f"{path}: the input is {level:.4f} V, where {asked:g} V was asked")
    return level


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasurementError(f"{where} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where} is {value}")
    return value


# Bounds on the source resistance

def bound(column, resistances, values, limit):
    """Largest resistance below which every point holds, interpolated on a log axis of R."""
    resistances = np.asarray(resistances, dtype=float)
    values = np.asarray(values, dtype=float)
    if resistances.ndim != 1 or len(resistances) == 0 or resistances.shape != values.shape:
        raise MeasurementError(f"{column}: {len(resistances)} resistances against {len(values)} values")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{column}: NaN or infinite value")
    if not np.all(resistances > 0) or not np.all(np.diff(resistances) > 0):
        raise MeasurementError(f"{column}: resistances must be positive and rising")
    span = (float(resistances[0]), float(resistances[-1]))

    # find the first point that breaks the limit
    failing = [index for index, value in enumerate(values) if not limit.holds(value)]
    if not failing:
        return Bound(column, limit, math.inf, span)
    index = failing[0]
    if index == 0:
        return Bound(column, limit, 0.0, span)

    # interpolate to the broken limit between the last good point and the first bad one
    edge = limit.edge(values[index])
    share = (edge - values[index - 1]) / (values[index] - values[index - 1])
    low, high = np.log(resistances[index - 1]), np.log(resistances[index])
    return Bound(column, limit, float(np.exp(low + share * (high - low))), span)


def bounds(table, limits):
    resistances = [row["rsource"] for row in checked(table)]
    return [bound(column, resistances, [row[column] for row in table], limits[column]) for column in BOUND_ROWS]


def smallest(found):
    return min(found, key=lambda item: item.resistance)


# Write the table

def checked(table):
    if not table:
        raise MeasurementError("the sweep holds no point")
    for row in table:
        missing = [column for column in COLUMNS if column not in row]
        if missing:
            raise MeasurementError(f"point {row} lacks {', '.join(missing)}")
        for column in COLUMNS:
            number(row[column], f"{column} at {row['rsource']} Ohm")
    return table


def write_csv(path, table):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(COLUMNS)
        for row in checked(table):
            writer.writerow([f"{row[column]:.6g}" for column in COLUMNS])


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    with open(path, newline="") as file:
        table = csv.DictReader(file)
        if tuple(table.fieldnames or ()) != COLUMNS:
            raise MeasurementError(f"{path}: header {table.fieldnames}, where {', '.join(COLUMNS)} is due")
        rows = [{column: number(line[column], f"{path}:{count}: {column}") for column in COLUMNS}
                for count, line in enumerate(table, 2)]
    return checked(rows)


def source_point(table, resistance=DATASHEET_SOURCE):
    found = [row for row in checked(table) if row["rsource"] == resistance]
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} points at {kilo(resistance)} kOhm, where one is due")
    return found[0]


def input_markdown(corner, residues, resistance=DATASHEET_SOURCE):
    """The residue against the input level at one source."""
    lines = [f"| Input at {kilo(resistance)} kOhm, {corner} | Residue |", "|---|---|"]
    for level, residue in sorted(residues.items()):
        lines.append(f"| {level:g} V | {number(residue, f'residue at {level:g} V'):.4f} |")
    return "\n".join(lines) + "\n"


def markdown(table, found):
    lines = [
        "| Source (kOhm) | Density for 0.8 V | Residue | Rejection at 80 kHz (dB) | Model SNDR (dB) |",
        "|---|---|---|---|---|",
    ]
    for row in checked(table):
        lines.append(f"| {kilo(row['rsource'])} | {row['density']:.4f} | {row['residue']:.4f} "
                     f"| {row['psrr_80k_db']:.2f} | {row['sndr_db']:.2f} |")
    lines += ["", "| Bound | Limit | Largest source |", "|---|---|---|"]
    for item in found:
        lines.append(f"| {TITLES[item.column]} | {item.limit.text()} | {item.text()} |")
    lines.append(f"| smallest of the three | | {smallest(found).text()} |")
    return "\n".join(lines) + "\n"
