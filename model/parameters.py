"""Model parameters and their file."""

import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path


class ParameterError(ValueError):
    """A parameter file that is missing, garbled or out of range."""


@dataclass(frozen=True)
class Transconductor:
    current: float          # I_O, each output at zero input (A)
    gain: float             # slope of each output over MIRROR / R_DEG
    current_error: float    # (I_A - I_B) / (I_A + I_B) at zero input
    gain_error: float       # (G_A - G_B) / (G_A + G_B)


@dataclass(frozen=True)
class Parameters:
    corner: str
    temperature: float      # C
    z: float                # Z pin (V)
    x: Transconductor
    y: Transconductor
    slope_x_diodes: float   # n of the X diode pair
    slope_quad: float
    slope_y_diodes: float
    slope_lower: float
    tail: float             # I_EE (A)
    standing: float         # I_B into each quad source (A)
    fold: float             # k, fold current gain
    fold_offset: float      # output at zero drain difference (V)
    r_deg: float            # R_DEG (ohm)
    resistor_ratio: float   # R_L / R_DEG
    noise_frequency: tuple  # Hz
    noise_density: tuple    # differential output, V/sqrt(Hz)


POSITIVE = ("z", "current", "gain", "slope_x_diodes", "slope_quad", "slope_y_diodes",
            "slope_lower", "tail", "fold", "r_deg", "resistor_ratio")


def _number(table, key, where):
    if key not in table:
        raise ParameterError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: {key} is not a finite number")
    if key in POSITIVE and value <= 0:
        raise ParameterError(f"{where}: {key} must be positive")
    return float(value)


def _transconductor(table, name):
    if not isinstance(table.get(name), dict):
        raise ParameterError(f"[{name}] is missing")
    section = table[name]
    values = {field.name: _number(section, field.name, f"[{name}]") for field in fields(Transconductor)}
    if not abs(values["current_error"]) < 1 or not abs(values["gain_error"]) < 1:
        raise ParameterError(f"[{name}]: a mirror error of 100% or more")
    return Transconductor(**values)


def from_table(table):
    """Parameters from a parsed TOML table."""
    if not isinstance(table.get("corner"), str):
        raise ParameterError("corner is missing")
    scalars = {}
    for field in fields(Parameters):
        if field.name in ("corner", "x", "y", "noise_frequency", "noise_density"):
            continue
        scalars[field.name] = _number(table, field.name, "parameters")
    if scalars["temperature"] <= -273.15:
        raise ParameterError("temperature below absolute zero")

    # output noise density against frequency, rising frequencies
    frequency = table.get("noise_frequency")
    density = table.get("noise_density")
    if not isinstance(frequency, list) or not isinstance(density, list) or len(frequency) != len(density):
        raise ParameterError("noise_frequency and noise_density must be lists of one length")
    if len(frequency) < 2:
        raise ParameterError("noise needs two points or more")
    frequency = tuple(_number({"f": value}, "f", "noise_frequency") for value in frequency)
    density = tuple(_number({"d": value}, "d", "noise_density") for value in density)
    if any(b <= a for a, b in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise ParameterError("noise_frequency must rise from above zero")
    if any(value < 0 for value in density):
        raise ParameterError("noise_density must not be negative")

    return Parameters(corner=table["corner"], x=_transconductor(table, "x"), y=_transconductor(table, "y"),
                      noise_frequency=frequency, noise_density=density, **scalars)


def read(path):
    """Parameters from a TOML file."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: missing")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    try:
        return from_table(table)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def write(path, p, comments=()):
    """Write parameters as TOML that read() takes back exactly, after comment lines."""
    if any("\n" in line for line in comments):
        raise ValueError("a comment line holds a line break")
    lines = [f"# {line}".rstrip() for line in comments]
    lines.append(f'corner = "{p.corner}"')
    for field in fields(Parameters):
        value = getattr(p, field.name)
        if field.name in ("corner", "x", "y"):
            continue
        if isinstance(value, tuple):
            lines.append(f"{field.name} = [{', '.join(repr(float(v)) for v in value)}]")
        else:
            lines.append(f"{field.name} = {float(value)!r}")
    for name in ("x", "y"):
        lines += ["", f"[{name}]"]
        gm = getattr(p, name)
        lines += [f"{field.name} = {float(getattr(gm, field.name))!r}" for field in fields(Transconductor)]
    Path(path).write_text("\n".join(lines) + "\n")
