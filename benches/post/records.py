# Waveform tables of the post scripts

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(NUMBER)


def read_table(path, columns, error, axis="time"):
    """Columns of an ngspice wrdata table with names on top, the axis rising, every value parsed.

    Every fault raises error, the calling script's own exception, with the file and line.
    """
    # read the transient data
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror or failure}")
    rows = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not rows:
        raise error(f"{path} is empty")

    # map the header to columns
    header = rows[0][1]
    for name in columns:
        if header.count(name) != 1:
            problem = "no" if name not in header else "more than one"
            raise error(f"{path} has {problem} {name} column (header {' '.join(header)!r})")
    index = {name: header.index(name) for name in columns}

    # parse the rows in full
    waveforms = {name: [] for name in columns}
    for number, words in rows[1:]:
        if len(words) != len(header):
            raise error(f"{path} line {number}: {len(words)} values for {len(header)} columns")
        for word in words:
            if not VALUE.fullmatch(word):
                raise error(f"{path} line {number}: cannot read {word!r} as a number")
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path} line {number}: a value is not finite")
        for name in columns:
            waveforms[name].append(values[index[name]])

    # check the axis
    points = waveforms[axis]
    if len(points) < 2:
        raise error(f"{path} holds {len(points)} data rows, at least two are needed")
    for position in range(1, len(points)):
        if points[position] <= points[position - 1]:
            unit = "s" if axis == "time" else "Hz"
            raise error(f"{path}: {axis} does not rise after {points[position - 1]:g} {unit} "
                        f"(data row {position + 1})")
    return waveforms


# Figure lines of run.log: a strict form for the figures that the deck prints itself, and a
# form with free spacing for the timing lines
LEADING_NAME = re.compile(r"\s*(\w+)")
STRICT = re.compile(rf"(\w+) = ({NUMBER})")
LOOSE = re.compile(rf"\s*(\w+)\s*=\s*({NUMBER})\s*")


def read_logged(path, names, error, form=LOOSE):
    """The value of each named line of a log, each exactly once and finite.

    A line whose first word is one of the names must parse in full, so a garbled value fails
    and is never skipped as an unrelated line.
    """
    try:
        text = path.read_text(errors="replace")
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror or failure}")
    logged = {}
    for number, line in enumerate(text.splitlines(), start=1):
        leading = LEADING_NAME.match(line)
        if not leading or leading[1] not in names:
            continue
        name = leading[1]
        found = form.fullmatch(line.rstrip() if form is STRICT else line)
        if not found:
            raise error(f"{path} line {number}: cannot read {name} from {line.strip()!r}")
        if name in logged:
            raise error(f"{path} line {number}: {name} is printed more than once")
        logged[name] = float(found[2])
        if not math.isfinite(logged[name]):
            raise error(f"{path} line {number}: {name} = {found[2]} is not finite")
    for name in names:
        if name not in logged:
            raise error(f"{path} has no {name} line")
    return logged


def reject_constant(word):
    raise ValueError(f"{word} is not a number")


# The flag that takes a block's schematic view, for a cell that is drawn as a schematic only
SCHEMATIC_FLAG = "--schematic"


def read_predictions(arguments, corner, block, script, error, views=False):
    """The predictions of one corner from the block of predictions.json given as argument.
    Where views are allowed, a --schematic after the file takes the block's schematic view."""
    import json
    from pathlib import Path

    # find the predictions file, the view and the corner
    usage = f"usage: {script} PREDICTIONS_JSON" + (f" [{SCHEMATIC_FLAG}]" if views else "")
    if views and len(arguments) == 2 and arguments[1] == SCHEMATIC_FLAG:
        block = f"{block}_schematic"
        arguments = arguments[:1]
    if len(arguments) != 1:
        raise error(usage)
    if not corner:
        raise error("SIGNOFF_CORNER is not set")
    path = Path(arguments[0])

    # load the predictions
    try:
        predictions = json.loads(path.read_text(), parse_constant=reject_constant)
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror or failure}")
    except ValueError as failure:
        raise error(f"{path} is not valid JSON: {failure}")

    # take the entry for this corner
    table = predictions.get(block) if isinstance(predictions, dict) else None
    if not isinstance(table, dict):
        raise error(f"{path} has no {block} table")
    entry = table.get(corner)
    if not isinstance(entry, dict):
        raise error(f"{path} has no {block} prediction for corner {corner}")
    return path, entry
