"""Figures printed by an ngspice batch run, read strictly."""

import math
import re
from pathlib import Path

_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
_FAILURE = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
    r"\bfailed!|no such vector|Unable to open|interrupted due to error",
    re.MULTILINE,
)


class LogError(RuntimeError):
    """The log does not hold what the run was meant to print."""


def read_text(text, names):
    """{name: value} for each wanted name, taking the last line 'name = number'."""
    if not text.strip():
        raise LogError("the ngspice log is empty")
    failure = _FAILURE.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0]
        raise LogError(f"ngspice reported a failure: {line.strip()[:160]}")

    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = match[2]

    values = {}
    for name in names:
        if name not in found:
            raise LogError(f"the log has no value for {name}")
        try:
            value = float(found[name].rstrip(","))
        except ValueError:
            raise LogError(f"{name} = {found[name]!r} is not a number") from None
        if not math.isfinite(value):
            raise LogError(f"{name} is {value}")
        values[name] = value
    return values


def read_file(path, names):
    path = Path(path)
    if not path.is_file():
        raise LogError(f"no ngspice log at {path}")
    return read_text(path.read_text(errors="replace"), [name.lower() for name in names])
