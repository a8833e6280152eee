# Waveform tables of the post scripts

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(NUMBER)


def read_table(path, columns, error):
    """Columns of an ngspice wrdata table with names on top, time rising, every value parsed.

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

    # check the time axis
    times = waveforms["time"]
    if len(times) < 2:
        raise error(f"{path} holds {len(times)} data rows, at least two are needed")
    for position in range(1, len(times)):
        if times[position] <= times[position - 1]:
            raise error(f"{path}: time does not rise after {times[position - 1]:g} s "
                        f"(data row {position + 1})")
    return waveforms
