"""Merge the parallel fingers of an extracted cell: python3 -m measure.fingers IN OUT."""

import sys
from pathlib import Path

from .data import DataError, spice_number
from .loopgain import join_lines

JUNCTIONS = ("ad", "as", "pd", "ps")


class FingerError(ValueError):
    """An extracted netlist that can't be read."""


def value(text):
    """A SPICE number with its scale suffix."""
    try:
        return spice_number(text)
    except DataError as error:
        raise FingerError(str(error)) from None


def transistor(words):
    """(drain, gate, source, body, model, parameters) of a MOS line, or None for another line."""
    if len(words) < 6 or words[0][:1].upper() != "X" or "fet" not in words[5].lower():
        return None
    parameters = {}
    for word in words[6:]:
        name, sign, text = word.partition("=")
        if not sign:
            raise FingerError(f"{words[0]}: parameter {word} has no value")
        parameters[name.lower()] = value(text)
    for name in ("w", "l", *JUNCTIONS):
        if name not in parameters:
            raise FingerError(f"{words[0]}: no {name}")
    if "m" in parameters or "mult" in parameters:
        raise FingerError(f"{words[0]}: already multiplied")
    return words[1], words[2], words[3], words[4], words[5], parameters


def merge(text):
    """The netlist text with parallel fingers merged, and the counts of devices before and after.

    Magic extracts every finger as its own device (the core's 30 come out as 320), and the whole
    multiplier's sweeps spend most of their time evaluating them. Fingers with the same model, W, L
    and nets, drain and source in either order, become one device with m and mult equal to their
    count: m multiplies the device, and mult scales the kit's mismatch as for the fingers apart.
    The merged device carries the mean junction areas and perimeters of its fingers.
    """
    lines = join_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise FingerError("no subcircuit")

    groups, order, kept = {}, [], []
    for line in lines:
        words = line.split()
        device = transistor(words)
        if device is None:
            kept.append(line)
            continue
        drain, gate, source, body, model, parameters = device

        # one key for both orientations of a finger; the junctions follow their terminal
        if drain > source:
            drain, source = source, drain
            parameters = dict(parameters, ad=parameters["as"], pd=parameters["ps"],
                              **{"as": parameters["ad"], "ps": parameters["pd"]})
        key = (model, drain, gate, source, body, parameters["w"], parameters["l"])
        if key not in groups:
            groups[key] = []
            order.append((key, len(kept)))
            kept.append(None)
        groups[key].append(parameters)

    out = []
    slots = dict((index, key) for key, index in order)
    for index, line in enumerate(kept):
        if line is not None:
            out.append(line)
            continue
        key = slots[index]
        model, drain, gate, source, body, width, length = key
        fingers = groups[key]
        count = len(fingers)
        junctions = " ".join(f"{name}={sum(f[name] for f in fingers) / count:.6g}" for name in JUNCTIONS)
        out.append(f"XF{index} {drain} {gate} {source} {body} {model} w={width:.6g} l={length:.6g} "
                   f"{junctions} mult={count} m={count}")
    before = sum(len(fingers) for fingers in groups.values())
    return "\n".join(out) + "\n", before, len(groups)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m measure.fingers IN OUT", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        text, before, after = merge(source.read_text())
    except (OSError, FingerError) as error:
        print(f"fingers: {source}: {error}", file=sys.stderr)
        return 1
    header = f"* {source.name} with parallel fingers merged by measure.fingers\n"
    target.write_text(header + text)
    print(f"fingers: {source} {before} transistors -> {target} {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
