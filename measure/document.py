"""Sections of the project's Markdown documents, rewritten in place."""

import os
import re
from pathlib import Path


def section_span(lines, heading):
    """(start, end) of the one section headed heading, or None; more than one is a ValueError."""
    starts = [index for index, line in enumerate(lines) if line.rstrip() == heading]
    if len(starts) > 1:
        raise ValueError(f"the document holds {len(starts)} sections '{heading}'")
    if not starts:
        return None
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"##? ", lines[index])), len(lines))
    return start, end


def spliced(lines, start, end, new):
    """The document text with lines[start:end] replaced by new, a blank line before what follows."""
    after = lines[end:]
    return "\n".join(lines[:start] + new + [""] * bool(after) + after) + "\n"


def write(path, text):
    """Write beside the target and rename, so an interrupted run leaves the old file whole."""
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)
