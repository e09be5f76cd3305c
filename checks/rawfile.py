import numpy as np


class Refused(Exception):
    pass


def read_raw(path):
    """Vectors of an ngspice raw file (binary or ascii, real), by name."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise Refused(f"{path}: cannot read: {error.strerror}")
    names = []
    points = None
    count = None
    offset = 0
    body = None
    while offset < len(data):
        end = data.find(b"\n", offset)
        if end < 0:
            break
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        key, _, value = line.partition(":")
        if key == "Flags" and "real" not in value:
            raise Refused(f"{path}: only real data can be read, not '{value.strip()}'")
        elif key in ("No. Variables", "No. Points"):
            try:
                number = int(value)
            except ValueError:
                raise Refused(f"{path}: {key}: not a whole number: '{value.strip()}'")
            if key == "No. Variables":
                count = number
            else:
                points = number
        elif key == "Variables":
            for _ in range(count or 0):
                end = data.find(b"\n", offset)
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 2:
                    raise Refused(f"{path}: a variable line is garbled")
                names.append(fields[1].lower())
        elif key in ("Binary", "Values"):
            body = key
            break
    if body is None or not names or not points or len(names) != count:
        raise Refused(f"{path}: no raw header with variables and points")
    if body == "Binary":
        need = points * count * 8
        if len(data) - offset < need:
            raise Refused(f"{path}: {len(data) - offset} bytes of data, {need} expected")
        table = np.frombuffer(data, dtype="<f8", count=points * count, offset=offset).reshape(points, count)
    else:
        words = data[offset:].decode("latin-1").split()
        # each point starts with its index
        if len(words) < points * (count + 1):
            raise Refused(f"{path}: {len(words)} words of data, {points * (count + 1)} expected")
        try:
            table = np.array(words[: points * (count + 1)], dtype=float).reshape(points, count + 1)[:, 1:]
        except ValueError:
            raise Refused(f"{path}: a value of the data is not a number")
    if not np.all(np.isfinite(table)):
        raise Refused(f"{path}: the data holds values that are not finite")
    return {name: table[:, k] for k, name in enumerate(names)}
