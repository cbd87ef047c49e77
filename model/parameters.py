import json
import math
from pathlib import Path

NUMBER = "number"
TEXT = "text"

# One parameter file a corner. ("array", key) is a list of numbers as long as the list named key
# in the same group (any length for None, or a fixed count), and ("table", rows, columns) is a
# list of such lists.
LAYOUT = {
    "corner": TEXT,
    "supply": {"vdd": NUMBER, "vddh": NUMBER, "vmid": NUMBER, "temperature": NUMBER},
    "iref": NUMBER,
    "electrode": {"resistance": NUMBER, "capacitance": NUMBER},
    "timing": {"clock": NUMBER, "wake_cycles": NUMBER, "copy_cycles": NUMBER, "hold_cycles": NUMBER,
               "duration_cycles": NUMBER, "gap_cycles": NUMBER, "rate": NUMBER},
    "divider": {"zero_ratio": NUMBER, "bit_ratio": ("array", 8),
                "measured_codes": ("array", None), "measured_ratio": ("array", "measured_codes")},
    "master": {"codes": ("array", None), "divider_current": ("array", "codes"),
               "electrode_voltage": ("array", None), "drain_voltage": ("table", "codes", "electrode_voltage"),
               "gain": ("table", "codes", "electrode_voltage")},
    "copy": {"codes": ("array", None), "sink_voltage": ("array", "codes"), "source_voltage": ("array", "codes"),
             "step": ("array", "codes"), "sink_conductance": ("array", "codes"), "gate_step": ("array", "codes"),
             "cathodic_start": ("array", "codes"), "cathodic_end": ("array", "codes"),
             "anodic_start": ("array", "codes"), "anodic_end": ("array", "codes")},
    "hold": {"codes": ("array", None), "transconductance": ("array", "codes"),
             "capacitance": ("array", "codes"), "leakage": ("array", "codes")},
    "noise": {"codes": ("array", None), "frequency": ("array", None),
              "cathodic": ("table", "codes", "frequency"), "anodic": ("table", "codes", "frequency"),
              "gate_variance": ("array", "codes")},
    "recovery": {"voltage": ("array", None), "current": ("array", "voltage")},
}


class ParameterError(Exception):
    pass


def read_parameters(path):
    """The parameters of one corner, checked field by field against LAYOUT."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read the parameter file ({error.strerror})") from None
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    check(parameters, LAYOUT, str(path))
    return parameters


def write_parameters(path, parameters):
    check(parameters, LAYOUT, str(path))
    Path(path).write_text(json.dumps(parameters, indent=1) + "\n")


def check(value, layout, path, prefix=""):
    if not isinstance(value, dict):
        raise ParameterError(f"{path}: {prefix.rstrip('.') or 'the file'} is not a group of fields")
    for name, kind in layout.items():
        field = f"{path}: {prefix}{name}"
        if name not in value:
            raise ParameterError(f"{field} is missing")
        item = value[name]
        if isinstance(kind, dict):
            check(item, kind, path, f"{prefix}{name}.")
        elif kind == TEXT:
            if not isinstance(item, str) or not item:
                raise ParameterError(f"{field} is not a name")
        elif kind == NUMBER:
            finite_number(item, field)
        elif kind[0] == "array":
            array(item, field, length(value, kind[1], field))
        else:
            rows = array_of_rows(item, field, length(value, kind[1], field))
            columns = length(value, kind[2], field)
            for index, row in enumerate(rows):
                array(row, f"{field}[{index}]", columns)


def length(group, key, field):
    if key is None or isinstance(key, int):
        return key
    if key not in group or not isinstance(group[key], list):
        raise ParameterError(f"{field}: its length field {key} is missing")
    return len(group[key])


def finite_number(item, field):
    if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
        raise ParameterError(f"{field} is not a finite number: {item!r}")


def array(item, field, expected):
    if not isinstance(item, list) or not item:
        raise ParameterError(f"{field} is not a list of numbers")
    if expected is not None and len(item) != expected:
        raise ParameterError(f"{field} has {len(item)} values, expected {expected}")
    for index, number in enumerate(item):
        finite_number(number, f"{field}[{index}]")
    return item


def array_of_rows(item, field, expected):
    if not isinstance(item, list) or not item or not all(isinstance(row, list) for row in item):
        raise ParameterError(f"{field} is not a table of numbers")
    if expected is not None and len(item) != expected:
        raise ParameterError(f"{field} has {len(item)} rows, expected {expected}")
    return item
