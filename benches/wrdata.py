import math


def read_rows(path):
    """Rows of floats from a wrdata file; every row must have the same width."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()!r}")
            if not all(math.isfinite(value) for value in row):
                raise ValueError(f"{path}:{number}: a value is not finite")
            if rows and len(row) != len(rows[0]):
                raise ValueError(f"{path}:{number}: {len(row)} columns, expected {len(rows[0])}")
            rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    return rows


def real_vectors(path, count):
    """The scale and `count` real vectors, written as (scale, value) pairs."""
    rows = read_rows(path)
    if len(rows[0]) != 2 * count:
        raise ValueError(f"{path}: {len(rows[0])} columns, expected {2 * count}")
    scale = [row[0] for row in rows]
    return scale, [[row[2 * index + 1] for row in rows] for index in range(count)]


def complex_vectors(path, count):
    """The scale and `count` complex vectors, written as (scale, real, imaginary) triples."""
    rows = read_rows(path)
    if len(rows[0]) != 3 * count:
        raise ValueError(f"{path}: {len(rows[0])} columns, expected {3 * count}")
    scale = [row[0] for row in rows]
    return scale, [[complex(row[3 * index + 1], row[3 * index + 2]) for row in rows] for index in range(count)]
