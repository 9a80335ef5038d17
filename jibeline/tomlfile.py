"""TOML files of the project"""
import tomllib


def read(path, error, missing):
    """The table of a TOML file, raising error with the words missing when
    the file is not there and with the parser's message when it is garbled."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error(f"{path}: {missing}") from None
    except tomllib.TOMLDecodeError as garbled:
        raise error(f"{path}: {garbled}") from None
