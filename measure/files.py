# ==============================================================================
# files.py: readers for wrdata tables and name = value lists
# ==============================================================================

import numpy as np


class MeasureError(Exception):
    pass


# ==============================================================================
# wrdata tables
# ==============================================================================

class Table:
    def __init__(self, path, scale, vectors):
        self.path = path
        self.scale = scale
        self.vectors = vectors

    def _get(self, name):
        key = name.lower()
        if key not in self.vectors:
            known = ", ".join(self.vectors) or "none"
            raise MeasureError(f"{self.path}: no vector '{name}' in the header (found: {known})")
        return self.vectors[key]

    def real(self, name):
        values = self._get(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: vector '{name}' is complex, a real vector is expected")
        return values

    def complex(self, name):
        values = self._get(name)
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: vector '{name}' has one column, real and imaginary are expected")
        return values


def read_wrdata(path, scale_name):
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # header
    names = [name.lower() for name in lines[0][1]]
    if names[0] != scale_name:
        raise MeasureError(f"{path}: first column is '{names[0]}', expected '{scale_name}'")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {' '.join(fields)[:60]}") from None
    if not rows:
        raise MeasureError(f"{path}: header but no rows")
    data = np.array(rows)
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError(f"{path}:{lines[row + 1][0]}: NaN or inf in column '{names[column]}'")

    # scale
    scale = data[:, 0]
    step = np.diff(scale)
    if scale_name == "frequency" and (step <= 0).any():
        raise MeasureError(f"{path}: frequency is not strictly increasing")
    if (step < 0).any():
        raise MeasureError(f"{path}: {scale_name} decreases")

    # a name written twice in a row is the real and imaginary part of one vector
    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            values = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            values = data[:, column]
            column += 1
        if name in vectors:
            raise MeasureError(f"{path}: vector '{name}' appears more than once")
        vectors[name] = values
    return Table(path, scale, vectors)


# ==============================================================================
# name = value lists
# ==============================================================================

def read_assignments(path):
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    entries = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        name, equals, text = line.rpartition("=")
        name = name.strip().lower()
        try:
            value = float(text)
        except ValueError:
            value = None
        if not equals or not name or value is None:
            raise MeasureError(f"{path}:{number}: not a 'name = value' line: {line.strip()[:60]}")
        if not np.isfinite(value):
            raise MeasureError(f"{path}:{number}: NaN or inf for '{name}'")
        entries.append((name, value))
    if not entries:
        raise MeasureError(f"{path}: no entries")
    return entries
