import math
from pathlib import Path


def _number(path, name, text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}: {name} reads {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}: {name} is {text}")
    return value


def read_raw(path, complex_values=False):
    """An ascii ngspice raw file: vector name to list of values, real or, with
    complex_values, complex; a file of the other kind fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    head = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        head[key.strip()] = value.strip()
    if "Variables:" not in lines or "Values:" not in lines:
        raise ValueError(f"{path}: no Variables or Values section")
    is_complex = "complex" in head.get("Flags", "")
    if is_complex != complex_values:
        raise ValueError(f"{path}: {'complex' if is_complex else 'real'} vectors, not "
                         f"{'complex' if complex_values else 'real'} ones")
    try:
        count, points = int(head["No. Variables"]), int(head["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no readable vector and point counts") from None
    start = lines.index("Variables:") + 1
    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) < 3 or fields[1].strip() != str(len(names)):
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(fields[2])
    tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
    columns = [[] for _ in names]
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise ValueError(f"{path}: point {point} is numbered {row[0]}")
        for column, name, text in zip(columns, names, row[1:]):
            if not complex_values:
                column.append(_number(path, name, text))
                continue
            parts = text.split(",")
            if len(parts) != 2:
                raise ValueError(f"{path}: {name} reads {text!r}, not a complex pair")
            column.append(complex(_number(path, name, parts[0]), _number(path, name, parts[1])))

    # A plot without a scale, such as an operating point, is written with its
    # first vector again as the scale; a name twice with other values fails.
    values = {}
    for name, column in zip(names, columns):
        if name in values and values[name] != column:
            raise ValueError(f"{path}: {name} is written twice with other values")
        values.setdefault(name, column)
    return values
