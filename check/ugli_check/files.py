# Input files of the checker

import tomllib
from pathlib import Path

from .errors import InputError


def read_toml(path, what, error=InputError):
    """The parsed file; a missing file or one that does not parse raises error naming what it is."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {path} is missing")
    try:
        return tomllib.loads(path.read_text(errors="replace"))
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{what} {path} does not parse as TOML: {problem}") from None
