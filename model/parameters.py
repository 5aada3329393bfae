import json
import math
from pathlib import Path

NODE_KEYS = ("c1", "g1", "c2", "g2")
LOOP_KEYS = ("gm1", "gm3")
OTA_KEYS = ("forward", "reverse", "g3", "noise")
TOP_KEYS = {"frequency_hz", "temperature_c", "mixer_ohm", "filter", "test", "ota1", "ota2", "ota3"}


class ParameterError(ValueError):
    pass


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{where}: {value!r} is not finite")
    return float(value)


def phasor(value, where):
    """A complex value written as [real, imaginary]."""
    if not isinstance(value, list) or len(value) != 2:
        raise ParameterError(f"{where}: {value!r} is not a [real, imaginary] pair")
    return complex(number(value[0], f"{where}[0]"), number(value[1], f"{where}[1]"))


def table(value, keys, where):
    if not isinstance(value, dict):
        raise ParameterError(f"{where}: not a table")
    missing = [key for key in keys if key not in value]
    extra = sorted(set(value) - set(keys))
    if missing or extra:
        raise ParameterError(f"{where}: missing {missing}, unknown {extra}")
    return value


def positive(value, where):
    if value <= 0:
        raise ParameterError(f"{where}: {value:g} must be positive")
    return value


def parse(data, source="parameters"):
    """Every figure the model needs, in SI units, checked for presence and sense."""
    table(data, TOP_KEYS, source)
    parameters = {
        "frequency_hz": positive(number(data["frequency_hz"], f"{source}: frequency_hz"), "frequency_hz"),
        "temperature_c": number(data["temperature_c"], f"{source}: temperature_c"),
        "mixer_ohm": positive(number(data["mixer_ohm"], f"{source}: mixer_ohm"), "mixer_ohm"),
    }
    if parameters["temperature_c"] <= -273.15:
        raise ParameterError(f"{source}: temperature_c is below absolute zero")

    for mode in ("filter", "test"):
        nodes = table(data[mode], NODE_KEYS + LOOP_KEYS, f"{source}: {mode}")
        values = {key: number(nodes[key], f"{source}: {mode}.{key}") for key in NODE_KEYS}
        for key in ("c1", "c2"):
            positive(values[key], f"{source}: {mode}.{key}")
        for key in LOOP_KEYS:
            values[key] = phasor(nodes[key], f"{source}: {mode}.{key}")
            if values[key].real <= 0:
                raise ParameterError(f"{source}: {mode}.{key} has no positive conductance")
        parameters[mode] = values

    for name in ("ota1", "ota2", "ota3"):
        ota = table(data[name], OTA_KEYS, f"{source}: {name}")
        parameters[name] = {
            "forward": phasor(ota["forward"], f"{source}: {name}.forward"),
            "reverse": phasor(ota["reverse"], f"{source}: {name}.reverse"),
            "g3": number(ota["g3"], f"{source}: {name}.g3"),
            "noise": number(ota["noise"], f"{source}: {name}.noise"),
        }
        if parameters[name]["noise"] < 0:
            raise ParameterError(f"{source}: {name}.noise is negative")
        if parameters[name]["forward"].real <= 0:
            raise ParameterError(f"{source}: {name}.forward has no positive conductance")
    return parameters


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    try:
        # Python's reader takes NaN and Infinity, which JSON has not
        data = json.loads(text, parse_constant=lambda name: float(name))
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    return parse(data, str(path))
