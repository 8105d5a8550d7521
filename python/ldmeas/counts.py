import re

from . import MeasureError

LINE = re.compile(r"^(\w+) = (\S+)$")


def read_counts(text, names):
    """Reads each named count from the lines "name = N" that a simulation printed.

    Each name must appear exactly once, as a whole number of zero or more.
    """
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{name} printed twice")
        if not value.isdigit():
            raise MeasureError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the output")
    return found
