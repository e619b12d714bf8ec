# Reading a Liberty file for the tools that take figures from one

import math
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty


def text(value):
    """An attribute value without its quotes."""
    return str(getattr(value, "value", value)).strip().strip('"')


def read_liberty(path, error):
    """The library group of a Liberty file; a missing or garbled file, or one
    whose top group is not a library, raises error with the file named."""
    path = Path(path)
    if not path.is_file():
        raise error(f"Liberty {path} does not exist")
    try:
        library = parse_liberty(path.read_text())
    except (LibertyParserError, UnicodeDecodeError) as found:
        raise error(f"cannot read Liberty {path}: {str(found).splitlines()[0]}") from None
    if library.group_name != "library":
        raise error(f"{path} holds a {library.group_name} group, not a library")
    return library


def numbers(value, where, error):
    """The finite numbers of an attribute value or of a table's rows."""
    rows = value if isinstance(value, list) else [value]
    found = []
    for row in rows:
        for item in text(row).replace("\\", " ").split(","):
            try:
                found.append(float(item))
            except ValueError:
                raise error(f"{where}: {item.strip()!r} is not a number") from None
            if not math.isfinite(found[-1]):
                raise error(f"{where}: {item.strip()!r} is not a finite number")
    return found
