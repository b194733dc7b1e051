"""Readers for the tables and value files that the benches write."""

import math
import os

import numpy as np


class MeasurementError(Exception):
    pass


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {text!r} is not finite")
    return value


def read_values(path, keys, parse=parse_number):
    """A file of 'key = value' lines, each key once, every one of keys present."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("#"):
                continue
            key, equals, value = line.partition("=")
            if not equals:
                raise MeasurementError(f"{path}:{number}: expected 'key = value', got {line.strip()!r}")
            key = key.strip()
            if key in values:
                raise MeasurementError(f"{path}:{number}: {key} is repeated")
            values[key] = parse(value.strip(), f"{path}:{number}")
    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return values


def read_table(path, columns):
    """A wrdata table with a header line; returns the named columns as arrays."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")

    # Lines starting with '#' carry notes, such as that of a generated case
    with open(path) as handle:
        lines = [(number, line) for number, line in enumerate(handle.read().splitlines(), 1)
                 if line.strip() and not line.startswith("#")]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    names = lines[0][1].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(f"{path}: missing column {', '.join(missing)}")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        rows.append([parse_number(field, f"{path}:{number}") for field in fields])
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")

    data = np.array(rows)
    table = {name: data[:, names.index(name)] for name in columns}
    if "time" in table and np.any(np.diff(table["time"]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return table


def run_folder(argument=None):
    return argument or os.environ.get("SIGNOFF_DIR", ".")
