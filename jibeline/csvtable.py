"""Commented CSV tables"""
import os


def write(path, generator, header, lines):
    """Write a table with the command that wrote it as its first line."""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"# written by {generator}\n")
        handle.write(",".join(header) + "\n")
        for line in lines:
            handle.write(line + "\n")
    print(f"  wrote {path}", flush=True)


def read(path, what, error):
    """The header and data lines of a table, without its comments."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line and not line.startswith("#")]
    except FileNotFoundError:
        raise error(f"{path}: the {what} is missing") from None
    if not lines:
        raise error(f"{path}: the {what} is empty")
    return lines[0].split(","), lines[1:]


def rows(path, what, error, required, text=()):
    """Each data line as a dict, numbers as floats, blanks and the text columns as read."""
    names, lines = read(path, what, error)
    missing = [name for name in required if name not in names]
    if missing:
        raise error(f"{path}: the header lacks {', '.join(sorted(missing))}")
    found = []
    for number, line in enumerate(lines, start=2):
        cells = line.split(",")
        if len(cells) != len(names):
            raise error(f"{path}: line {number} has {len(cells)} fields where the header has {len(names)}")
        row = dict(zip(names, cells))
        for name in names:
            if name in text or row[name] == "":
                continue
            try:
                row[name] = float(row[name])
            except ValueError:
                raise error(f"{path}: line {number}: {name} = '{row[name]}' is not a number") from None
        found.append(row)
    return names, found
