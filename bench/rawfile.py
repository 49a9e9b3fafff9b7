"""Reader for ngspice binary raw files (real transient and DC data)."""
import numpy as np


class RawError(RuntimeError):
    pass


def read(path):
    """Vectors of the last plot in a binary raw file, by lower-case name."""
    with open(path, "rb") as handle:
        blob = handle.read()
    plots = {}
    position = 0
    while position < len(blob):
        marker = blob.find(b"Binary:\n", position)
        if marker < 0:
            break
        header = blob[position:marker].decode("latin-1").splitlines()
        fields = {}
        names = []
        in_variables = False
        for line in header:
            if in_variables:
                parts = line.split()
                if len(parts) >= 3 and parts[0].isdigit():
                    names.append(parts[1].lower())
                    continue
                in_variables = False
            if line.startswith("Variables:"):
                in_variables = True
                continue
            if ":" in line:
                key, value = line.split(":", 1)
                fields[key.strip().lower()] = value.strip()
        try:
            count = int(fields["no. variables"])
            points = int(fields["no. points"])
        except (KeyError, ValueError) as error:
            raise RawError(f"{path}: header without variable or point count") from error
        if "complex" in fields.get("flags", ""):
            raise RawError(f"{path}: complex data is not read here")
        if len(names) != count:
            raise RawError(f"{path}: {len(names)} names for {count} variables")
        start = marker + len(b"Binary:\n")
        size = count * points * 8
        if start + size > len(blob):
            raise RawError(f"{path}: data cut short")
        data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=start)
        data = data.reshape(points, count)
        plots = {name: data[:, index].copy() for index, name in enumerate(names)}
        position = start + size
    if not plots:
        raise RawError(f"{path}: no binary plot")
    return plots
