import argparse
import json
import math
import re
import sys
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from parsec import ParseError, regex
from pyibisami.ami.parser import parse_ami_file_contents
from pyibisami.ibis import parser as ibis_parser

from ibis.generate import AMI_NAME, COLUMNS, INPUT_MODEL, LIBRARY_NAME, ORDER, PLATFORM

AMI_FOLDER = Path(__file__).resolve().parents[1] / "ami"

SKIPPED = "(Skipped.)"
TEXT_KEYWORDS = {"source", "notes", "disclaimer", "copyright", "date"}
AGREEMENT_PCT = 10.0


# PARSING
# pyibisami 10.1.0 skips [Diff Pin] and [Series Pin Mapping] in a [Component] and [R Series] in a
# [Model], keeping only the keyword's name. For a second parse its keyword tables are widened by these
# three, read with its own typ/min/max grammar or as whole table rows, and put back afterwards.

table_row = ibis_parser.lexeme(regex(r"[^\[\s|][^\n\r]*"))
DROPPED = {
    "component": {"diff_pin": ibis_parser.many1(table_row), "series_pin_mapping": ibis_parser.many1(table_row)},
    "model": {"r_series": ibis_parser.typminmax},
}


@contextmanager
def dropped_keywords():
    tables = {"component": ibis_parser.Component_keywords, "model": ibis_parser.Model_keywords}
    saved = {name: dict(table) for name, table in tables.items()}
    try:
        for name, table in tables.items():
            table.update(DROPPED[name])
        yield
    finally:
        for name, table in tables.items():
            table.clear()
            table.update(saved[name])


def parse(text, widened):
    if widened:
        with dropped_keywords():
            message, data = ibis_parser.parse_ibis_file(text)
    else:
        message, data = ibis_parser.parse_ibis_file(text)
    if message != "Success!" or not data:
        raise ValueError(f"pyibisami cannot read the file: {message}")

    # pyibisami drops a keyword it finds out of place, such as an [Algorithmic Model] without its end,
    # with no more than a warning, so every warning fails the file.
    if data["warnings"]:
        raise ValueError(f"pyibisami warns: {' '.join(data['warnings'])}")
    return data


def rows(lines, header):
    """Table rows without their header line and comments, split into fields."""
    if lines is None:
        return []
    fields = [line.split("|", 1)[0].split() for line in lines]
    fields = [row for row in fields if row]
    if not fields or [word.lower() for word in fields[0][:len(header)]] != header:
        raise ValueError(f"a table lacks its header line {' '.join(header)}")
    return fields[1:]


def value(numbers, column):
    """One column of a parsed typ/min/max list, whose NA columns the parser has filled with typ."""
    if numbers is None:
        raise ValueError("a typ/min/max value is missing")
    numbers = list(numbers)
    return numbers[0] if len(numbers) == 1 else numbers[ORDER.index(column)]


@dataclass
class IbisFile:
    component: str
    pins: dict                    # pin -> (signal, model, {R_pin, L_pin, C_pin})
    package: dict                 # r_pkg, l_pkg, c_pkg -> typ/min/max
    diff_pins: list               # (pin, inverting pin, vdiff)
    series_pins: list             # (pin, pin, model)
    models: dict
    dropped: list = field(default_factory=list)


def pin_table(component):
    pins = {}
    for key, (model, rlc) in component.pins.items():
        pin, signal = re.fullmatch(r"(.+?)\((.+)\)", key).groups()
        pins[pin] = (signal, model, rlc)
    return pins


def skipped(data, name):
    """Keywords that a parse kept by name only, at the top level, in the component and in each model."""
    return ([key for key, parsed in data.items() if parsed == SKIPPED]
            + [f"{name}.{key}" for key, parsed in data["components"][name]._subDict.items() if parsed == SKIPPED]
            + [f"{model}.{key}" for model, parsed_model in data["models"].items()
               for key, parsed in parsed_model._subDict.items() if parsed == SKIPPED])


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no IBIS file: {path}")
    text = path.read_text()
    plain = parse(text, widened=False)
    data = parse(text, widened=True)

    if len(data["components"]) != 1:
        raise ValueError(f"{path}: {len(data['components'])} components, one expected")
    (name, component), = data["components"].items()
    plain_component = plain["components"][name]
    dropped = sorted(skipped(plain, name))

    # Whatever the widened parse still skips was not read, and so cannot be judged.
    unread = sorted(key for key in skipped(data, name) if key not in TEXT_KEYWORDS)
    if unread:
        raise ValueError(f"{path}: keywords not read: {' '.join(unread)}")

    pins = pin_table(component)
    if pins != pin_table(plain_component):
        raise ValueError(f"{path}: the widened parse reads other pins than pyibisami's own")

    diff_pins = []
    for row in rows(component._subDict.get("diff_pin"), ["inv_pin", "vdiff"]):
        if len(row) < 3:
            raise ValueError(f"{path}: short [Diff Pin] row {' '.join(row)}")
        try:
            vdiff = ibis_parser.number.parse_strict(row[2])
        except ParseError:
            raise ValueError(f"{path}: unreadable vdiff {row[2]}") from None
        diff_pins.append((row[0], row[1], vdiff))

    series_pins = []
    for row in rows(component._subDict.get("series_pin_mapping"), ["pin_2", "model_name"]):
        if len(row) < 3:
            raise ValueError(f"{path}: short [Series Pin Mapping] row {' '.join(row)}")
        series_pins.append((row[0], row[1], row[2]))

    return IbisFile(name, pins, dict(component._subDict["package"]), diff_pins, series_pins,
                    dict(data["models"]), dropped)


# IMPEDANCE

def clamp_conductance(model, voltage, column):
    """Small-signal conductance of both clamps at a pin voltage, from the parsed tables."""
    iv_data = model.iv_data
    if iv_data is None:
        return 0.0
    supply = value(model.vrange, column)
    conductance = 0.0
    for keyword, table_voltage in (("gnd_clamp", voltage - iv_data.reference("gnd_clamp")),
                                   ("power_clamp", supply - voltage)):
        if keyword in iv_data.curves:
            conductance += 1 / iv_data.curves[keyword].impedance(table_voltage, column)
    return conductance


def operating_point(model):
    settings = model._subDict
    if "vinl" not in settings or "vinh" not in settings:
        raise ValueError(f"model {model._name} has no Vinl and Vinh")
    return (settings["vinl"] + settings["vinh"]) / 2


def pin_admittance(ibis, pin, frequency, column):
    if pin not in ibis.pins:
        raise ValueError(f"no pin {pin}")
    _, model_name, _ = ibis.pins[pin]
    model = ibis.models.get(model_name)
    if model is None:
        raise ValueError(f"pin {pin} names model {model_name}, which the file lacks")
    capacitance = value(model.ccomp, column)
    omega = 2 * math.pi * frequency
    return 1j * omega * capacitance + clamp_conductance(model, operating_point(model), column)


def package_impedance(ibis, pin, frequency, column):
    _, _, rlc = ibis.pins[pin]
    omega = 2 * math.pi * frequency
    resistance = rlc.get("R_pin", value(ibis.package["r_pkg"], column))
    inductance = rlc.get("L_pin", value(ibis.package["l_pkg"], column))
    capacitance = rlc.get("C_pin", value(ibis.package["c_pkg"], column))
    return resistance + 1j * omega * inductance, 1j * omega * capacitance


def series_admittance(ibis, pair, column):
    total = 0.0
    for first, second, model_name in ibis.series_pins:
        if {first, second} != set(pair):
            continue
        model = ibis.models.get(model_name)
        if model is None or model.mtype.lower() != "series":
            raise ValueError(f"series pins {first} and {second} name {model_name}, which is no Series model")
        resistance = model._subDict.get("r_series")
        if resistance is None or resistance == SKIPPED:
            raise ValueError(f"Series model {model_name} has no readable [R Series]")
        total += 1 / value(resistance, column)
    return total


def differential_impedance(ibis, frequency, column):
    """Pad-to-pad impedance as the transistor bench measures it: +-0.5 V on the pins, half the
    difference of the pin currents."""
    if len(ibis.diff_pins) != 1:
        raise ValueError(f"{len(ibis.diff_pins)} differential pairs, one expected")
    pin, inverting, _ = ibis.diff_pins[0]
    pair = (pin, inverting)

    series = series_admittance(ibis, pair, column)
    die = np.array([[pin_admittance(ibis, pin, frequency, column) + series, -series],
                    [-series, pin_admittance(ibis, inverting, frequency, column) + series]])
    package = [package_impedance(ibis, name, frequency, column) for name in pair]
    ports = np.linalg.inv(np.linalg.inv(die) + np.diag([resistance for resistance, _ in package]))
    ports = ports + np.diag([shunt for _, shunt in package])
    drive = np.array([0.5, -0.5])
    currents = ports @ drive
    return 1 / ((currents[0] - currents[1]) / 2)


# ALGORITHMIC MODEL

def executable(ibis):
    """The one Executable line of the receiver model, as pyibis-ami parsed it."""
    carriers = sorted(name for name, model in ibis.models.items() if model.is_ami)
    if carriers != [INPUT_MODEL]:
        raise ValueError(f"[Algorithmic Model] in {' '.join(carriers) or 'no model'}, {INPUT_MODEL} expected")

    lines = ibis.models[INPUT_MODEL].ami_executables
    if len(lines) != 1:
        raise ValueError(f"{INPUT_MODEL}: {len(lines)} Executable lines, one expected")

    line = lines[0]
    system, _, bits = PLATFORM.split("_")
    if line.direction is not None or (line.os, line.bits) != (system.lower(), bits):
        raise ValueError(f"{INPUT_MODEL}: Executable for {line.os} {line.bits}-bit, {PLATFORM} expected")
    if (line.dll, line.ami) != (LIBRARY_NAME, AMI_NAME):
        raise ValueError(f"{INPUT_MODEL}: Executable names {line.dll} and {line.ami}, "
                         f"{LIBRARY_NAME} and {AMI_NAME} expected")
    return line


def ami_parameters(path):
    """Reserved and model-specific parameters of an .ami file through pyibis-ami's parser."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no AMI parameter file: {path}")
    try:
        errors, warnings, _, _, reserved, specific = parse_ami_file_contents(path.read_text())
    except (RuntimeError, ParseError) as error:
        raise ValueError(f"{path}: pyibisami cannot read it ({error})") from None
    if errors or warnings:
        raise ValueError(f"{path}: {' '.join(errors + warnings)}")

    # An Rx model without GetWave would leave the simulator no clock times to slice at.
    if reserved.get("GetWave_Exists") is None or reserved["GetWave_Exists"].pvalue is not True:
        raise ValueError(f"{path}: GetWave_Exists is not True")
    return reserved, specific


# AGAINST THE TRANSISTORS

def transistor_impedance(runs, column):
    path = Path(runs) / COLUMNS[column] / "corner.json"
    if not path.is_file():
        raise FileNotFoundError(f"no transistor run for {COLUMNS[column]}: {path}")
    result = json.loads(path.read_text())
    if "zdiff" not in result or "check_hz" not in result:
        raise ValueError(f"{path}: no differential impedance")
    return complex(*result["zdiff"]), result["check_hz"]


def error_pct(model, transistor):
    return 100 * abs(model - transistor) / abs(transistor)


def comparison(ibis, runs):
    lines = []
    for column in ORDER:
        transistor, frequency = transistor_impedance(runs, column)
        model = differential_impedance(ibis, frequency, column)
        lines.append((column, COLUMNS[column], frequency, model, transistor, error_pct(model, transistor)))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibis.reader")
    parser.add_argument("ibis_file")
    parser.add_argument("--runs", required=True, help="folder that holds CORNER/corner.json")
    parser.add_argument("--ami-folder", default=AMI_FOLDER, help="folder that holds the .ami file named")
    args = parser.parse_args(argv)
    try:
        ibis = read(args.ibis_file)
        line = executable(ibis)
        ami_parameters(Path(args.ami_folder) / line.ami)
        lines = comparison(ibis, args.runs)
    except (OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"ibis.reader: {error}", file=sys.stderr)
        return 1
    print(f"dropped_by_pyibisami = {' '.join(ibis.dropped)}")
    print(f"executable = {line.os} {line.bits} {line.dll} {line.ami}")
    worst = 0.0
    for column, corner, frequency, model, transistor, error in lines:
        print(f"{corner} ({column}) at {frequency / 1e9:g} GHz: model {abs(model):.2f} ohm "
              f"{math.degrees(np.angle(model)):.2f} deg, transistors {abs(transistor):.2f} ohm "
              f"{math.degrees(np.angle(transistor)):.2f} deg, error {error:.2f}%")
        worst = max(worst, error)
    print(f"zdiff_error_pct = {worst:.3f}")
    return 0 if worst <= AGREEMENT_PCT else 1


if __name__ == "__main__":
    sys.exit(main())
