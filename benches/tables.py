"""ngspice wrdata tables"""

import os
import re

import numpy as np

NUMBER = re.compile(r"^[-+0-9.]")


class MeasureError(Exception):
    pass


def read_table(path, columns=None, header=False, min_rows=2):
    # read numeric rows of a wrdata file, with or without a first line of vector names
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    names, rows = None, []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            words = line.split()
            if not words:
                continue
            if header and names is None:
                if NUMBER.match(words[0]):
                    raise MeasureError(f"{path}: no header of vector names")
                names = words
                columns = len(names)
                continue
            if not header and not NUMBER.match(words[0]):
                continue
            if len(words) != columns:
                raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {columns}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} points, expected at least {min_rows}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return data, names


def read_named(path, min_rows):
    # table with a header, as a dictionary of columns by vector name
    data, names = read_table(path, header=True, min_rows=min_rows)
    return {name: data[:, column] for column, name in enumerate(names)}, names
