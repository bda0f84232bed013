import math
import re
from pathlib import Path

REFERENCES = Path(__file__).resolve().parent.parent / "spice" / "references.param"
REFERENCE_NAMES = ("vrefp_level", "vrefn_level", "vcm_level", "vcmx_level")

_PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)


def number(text, what, error):
    """text as a finite float, or error raised with what in its message."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise error(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise error(f"{what} is not finite: {text!r}")
    return value


def references(error, path=REFERENCES):
    """Reference levels in V by parameter name, from the .param lines that the decks include."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no reference file {path}")
    found = {}
    for count, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = _PARAM_LINE.match(text)
        if not match:
            raise error(f"{path.name}:{count} is not one .param NAME = VALUE: {text!r}")
        name = match[1].lower()
        if name not in REFERENCE_NAMES:
            raise error(f"{path.name}:{count} sets an unknown reference {name}")
        if name in found:
            raise error(f"{path.name} sets {name} twice")
        found[name] = number(match[2], f"{path.name}:{count} {name}", error)
    missing = [name for name in REFERENCE_NAMES if name not in found]
    if missing:
        raise error(f"{path.name} sets no {', '.join(missing)}")
    return found
