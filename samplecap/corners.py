import os
import re
from dataclasses import dataclass

from samplecap.errors import ProjectError


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vccd: float
    vddio: float
    temp: float


CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.80, 3.30, 25.0),
    "tt_025C_1v40": Corner("tt_025C_1v40", "tt", 1.40, 3.30, 25.0),
    "ss_100C_1v40": Corner("ss_100C_1v40", "ss", 1.40, 3.30, 100.0),
    "ff_n40C_1v95": Corner("ff_n40C_1v95", "ff", 1.95, 3.30, -40.0),
}
# tt first: the ss and ff surrogates are its prediction plus a difference
PROCESSES = ("tt", "ss", "ff")
BASE_PROCESS = "tt"


def process_corners(process):
    return [corner for corner in CORNERS.values() if corner.process == process]


class CornerError(ProjectError, KeyError):
    def __str__(self):
        return str(self.args[0])


def corner(name):
    if name not in CORNERS:
        raise CornerError(f"unknown corner {name}; built corners: {', '.join(CORNERS)}")
    return CORNERS[name]


def included_files(library, section):
    """The model library and every file that its section includes, for the cache key."""
    folder = os.path.dirname(library)
    with open(library) as handle:
        text = handle.read()
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$",
                      text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise CornerError(f"section {section} not found in {library}")
    found, queue = [library], [(folder, match.group(1))]
    while queue:
        base, body = queue.pop(0)
        for name in re.findall(r"^\.include\s+\"?([^\"\s]+)\"?", body, re.MULTILINE | re.IGNORECASE):
            path = os.path.realpath(os.path.join(base, name))
            if path in found:
                continue
            if not os.path.exists(path):
                raise CornerError(f"included model file not found: {path}")
            found.append(path)
            with open(path, errors="replace") as handle:
                queue.append((os.path.dirname(path), handle.read()))
    return found
