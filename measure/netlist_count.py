"""FinFET count of a hierarchical SPICE netlist."""

import re
import sys
from dataclasses import dataclass, field


@dataclass
class Subcircuit:
    name: str
    finfets: int = 0
    fins: int = 0
    instances: list = field(default_factory=list)


def logical_lines(text):
    """Join '+' continuations, drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def parse(texts):
    subcircuits = {}
    for text in texts:
        current = None
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise ValueError(f"nested .subckt {words[1]} inside {current.name}")
                current = Subcircuit(words[1].lower())
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(".ends with no .subckt")
                subcircuits[current.name] = current
                current = None
            elif current is None:
                continue
            elif keyword.startswith("n"):
                match = re.search(r"\bnfin\s*=\s*\{?\s*(\d+)", line, re.IGNORECASE)
                if not match:
                    raise ValueError(f"FinFET without nfin: {line}")
                current.finfets += 1
                current.fins += int(match.group(1))
            elif keyword.startswith("x"):
                cell = next(word for word in reversed(words) if "=" not in word)
                current.instances.append(cell.lower())
        if current is not None:
            raise ValueError(f".subckt {current.name} has no .ends")
    return subcircuits


def count(subcircuits, top):
    """FinFET instances and fins below one subcircuit, through every level."""
    name = top.lower()
    if name not in subcircuits:
        raise ValueError(f"subcircuit {top} is not defined")
    cell = subcircuits[name]
    finfets, fins = cell.finfets, cell.fins
    for child in cell.instances:
        child_finfets, child_fins = count(subcircuits, child)
        finfets += child_finfets
        fins += child_fins
    return finfets, fins


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: netlist_count FILE... TOP")
    *paths, top = argv
    texts = []
    for path in paths:
        with open(path) as handle:
            texts.append(handle.read())
    finfets, fins = count(parse(texts), top)
    if finfets == 0:
        raise SystemExit(f"{top} holds no FinFET")
    print(f"finfets = {finfets}")
    print(f"fins = {fins}")


if __name__ == "__main__":
    main(sys.argv[1:])
