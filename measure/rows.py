import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = Path("signoff/rx.toml")
FIGURE = re.compile(r"^([A-Za-z0-9_]+) = ([-+0-9.eE]+)$")


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float = None
    high: float = None
    stretch: bool = False
    corners: list = None
    at: dict = field(default_factory=dict)
    unit: str = ""
    about: str = ""

    def judge(self, value):
        if self.low is not None and value < self.low:
            return "missed"
        if self.high is not None and value > self.high:
            return "missed"
        return "met"

    def limit(self):
        parts = []
        if self.low is not None:
            parts.append(f">= {self.low:g}")
        if self.high is not None:
            parts.append(f"<= {self.high:g}")
        return " and ".join(parts)


# ROWS
# The [[spec]] rows of the configuration and of every file it includes, in the order written.

def load_rows(root="."):
    rows = []
    seen = set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        if not path.is_file():
            raise FileNotFoundError(f"configuration not found: {path}")
        data = tomllib.loads(path.read_text())
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            read(Path(root) / name)
        for spec in data.get("spec", []):
            bench, dot, figure = spec["figure"].partition(".")
            if not dot:
                raise ValueError(f"{path}: row {spec['name']} has no bench in its figure {spec['figure']}")
            rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"),
                            bool(spec.get("stretch", False)), spec.get("corners"), spec.get("at", {}),
                            spec.get("unit", ""), spec.get("about", "")))

    read(Path(root) / CONFIG)
    return rows


# BENCH OUTPUT

def read_figures(path):
    """Every 'name = number' line of a bench's printout."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def bench_log(folder):
    """The printout in a run folder: command.log for a command bench, and for a deck post.log, where its
    post script prints the figures, or else run.log."""
    for name in ("command.log", "post.log", "run.log"):
        if (Path(folder) / name).is_file():
            return Path(folder) / name
    return None


def read_pending(path):
    """Keys of the pending list, one row a line, key first."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"pending list not found: {path}")
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys
