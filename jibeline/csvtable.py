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
