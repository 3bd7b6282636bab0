"""The table reader that the post scripts share, for files written by ngspice's wrdata."""

import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """The table's columns, and the line number of each row."""
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing from {path.parent}")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name} is empty")

    number, header = lines[0]
    if tuple(header) != columns:
        raise MeasureError(f"{path.name} line {number} has the columns '{' '.join(header)}', "
                           f"expected '{' '.join(columns)}'")
    if len(lines) == 1:
        raise MeasureError(f"{path.name} has a header and no rows")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(columns):
            raise MeasureError(f"{path.name} line {number} has {len(fields)} values, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name} line {number} does not parse: '{' '.join(fields)}'") from None
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path.name} line {number} holds nan or inf: '{' '.join(fields)}'")
        rows.append(values)
    return np.array(rows).T, [number for number, _ in lines[1:]]


def conditions(flags, environ=None):
    """Labels of the conditions that a run holds, from the end flags that its row sets.

    flags maps a deck parameter (iref_ends) to the labels of the conditions it adds. Sign-off
    passes a parameter that a row sets as SIGNOFF_<NAME>, and leaves out one that no row sets.
    With no flag set the run holds the bench's own condition alone, labelled ""."""
    environ = os.environ if environ is None else environ
    labels = []
    for parameter, added in flags.items():
        key = f"SIGNOFF_{parameter.upper()}"
        text = environ.get(key, "0")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{key} is '{text}', not 0 or 1") from None
        if value not in (0, 1):
            raise MeasureError(f"{key} is '{text}', not 0 or 1")
        if value:
            labels += added
    return labels or [""]


def table_name(name, label):
    """A table of the condition labelled label: gain_sweep.txt becomes gain_sweep_iref18.txt."""
    if not label:
        return name
    stem, dot, extension = name.rpartition(".")
    return f"{stem}_{label}{dot}{extension}"


def figure_name(name, label):
    """A figure of the condition labelled label, before its unit: gain_max_db becomes gain_max_iref18_db."""
    if not label:
        return name
    stem, _, unit = name.rpartition("_")
    return f"{stem}_{label}_{unit}"


def by_condition(flags, compute, environ=None):
    """The figures that compute(label) returns for each condition of the run, named for their condition."""
    values = {}
    for label in conditions(flags, environ):
        for name, value in compute(label).items():
            values[figure_name(name, label)] = value
    return values


def report(script, compute, decimals=3):
    """Prints the figures that compute() returns as "name = value", or the script's one-line refusal.

    Returns the script's exit status: 0, or 1 when compute() refuses its records."""
    try:
        values = compute()
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.{decimals}f}")
    return 0

