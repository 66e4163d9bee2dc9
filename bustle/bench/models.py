import re
from pathlib import Path

from bustle.bench.handcheck import HandCheckError
from bustle.bench.pelgrom import PelgromError


class ModelError(HandCheckError, PelgromError):
    pass


def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.split(";")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"model file {path} is missing")
    try:
        return logical_lines(path.read_text())
    except UnicodeDecodeError as error:
        raise ModelError(f"model file {path} is not text") from error


def section(lines, name, where):
    """Lines of one .lib section of a corner file."""
    inside, found = False, []
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".lib", name]:
            inside = True
        elif words[:2] == [".endl", name]:
            if not inside:
                break
            return found
        elif inside:
            found.append(line)
    raise ModelError(f"{where} has no complete section {name}")


def subcircuit(lines, name, where):
    """Lines inside one .subckt of a model file."""
    inside, found = False, []
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return found
        elif inside:
            found.append(line)
    raise ModelError(f"{where} has no complete subcircuit {name}")


def pairs(text):
    """NAME=VALUE pairs of a line in order, repeats kept, spaces around '=' allowed, names in lower case.

    A value ends at a space; a closing parenthesis that it does not open, as at the end of a model card, is dropped.
    """
    found = []
    for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", text):
        while value.endswith(")") and value.count(")") > value.count("("):
            value = value[:-1]
        found.append((name.lower(), value))
    return found


def assignments(text):
    """NAME=VALUE pairs of a line as a dictionary, the last of a repeated name winning."""
    return dict(pairs(text))
