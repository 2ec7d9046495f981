from pathlib import Path

import numpy as np

MIN_ROWS = 10


class MeasureError(Exception):
    pass


class Record:
    def __init__(self, path, names, table):
        self.path = Path(path)
        self.names = names
        self.table = table

    def __contains__(self, name):
        return self._column(name) is not None

    def __getitem__(self, name):
        column = self._column(name)
        if column is None:
            raise MeasureError(
                f"{self.path}: vector '{name}' missing (has {' '.join(self.names)})")
        return self.table[:, column]

    @property
    def time(self):
        return self.table[:, 0]

    def require(self, *names):
        missing = [name for name in names if name not in self]
        if missing:
            raise MeasureError(
                f"{self.path}: vector(s) {' '.join(missing)} missing "
                f"(has {' '.join(self.names)})")

    def _column(self, name):
        # node voltages can be written either as dp or as v(dp)
        for candidate in (name.lower(), f"v({name.lower()})"):
            if candidate in self.names:
                return self.names.index(candidate)
        return None


def read_wrdata(path, min_rows=MIN_ROWS):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")

    with path.open() as handle:
        lines = handle.read().splitlines()

    # header
    if not lines or not lines[0].split():
        raise MeasureError(f"{path}: empty file or blank header line")
    names = [name.lower() for name in lines[0].split()]
    if names[0] != "time":
        raise MeasureError(f"{path}: first vector is '{names[0]}', expected 'time'")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasureError(
            f"{path}: duplicate vector(s) {' '.join(duplicates)} "
            "(wrdata needs 'set wr_singlescale')")

    # rows
    rows = [(number, line) for number, line in enumerate(lines[1:], start=2) if line.strip()]
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    try:
        table = np.loadtxt([line for _, line in rows], dtype=float, comments=None, ndmin=2)
    except ValueError:
        table = None
    if table is None or table.shape[1] != len(names):
        for number, line in rows:
            fields = line.split()
            try:
                [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line '{line.strip()}'")
            if len(fields) != len(names):
                raise MeasureError(
                    f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        raise MeasureError(f"{path}: unreadable table")

    bad = np.flatnonzero(~np.isfinite(table).all(axis=1))
    if bad.size:
        raise MeasureError(f"{path}:{rows[bad[0]][0]}: value not finite")
    backward = np.flatnonzero(np.diff(table[:, 0]) <= 0)
    if backward.size:
        raise MeasureError(f"{path}:{rows[backward[0] + 1][0]}: time not increasing")

    return Record(path, names, table)
