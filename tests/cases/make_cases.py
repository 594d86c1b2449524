# ----------------------------------------------------------------------------
# make_cases.py    writes the raw-file test inputs in this folder
# ----------------------------------------------------------------------------
"""Generator of the raw-file test inputs. The tests call write() into a
temporary folder, so no waveform file is kept in the project. By hand:

    python3 tests/cases/make_cases.py FOLDER
"""

import sys
from pathlib import Path

import numpy as np

NAMES = ["time", "v(sas)", "v(code0)"]


def header(title, points, binary):
    lines = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(NAMES)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(NAMES)]
    lines.append("Binary:" if binary else "Values:")
    return "\n".join(lines) + "\n"


def table(points):
    time = np.arange(points) * 1e-10
    return np.column_stack([time, np.sin(time * 1e9), (np.arange(points) % 2) * 1.2])


def write(folder):
    folder = Path(folder)
    data = table(8)

    # a whole binary file, and the same cut short
    whole = header("binary case", 8, True).encode() + data.astype("<f8").tobytes()
    (folder / "binary.raw").write_bytes(whole)
    (folder / "truncated.raw").write_bytes(whole[:-20])

    # ascii file
    text = header("ascii case", 8, False)
    for k, row in enumerate(data):
        text += f" {k}\t{row[0]:.12e}\n" + "".join(f"\t{value:.12e}\n" for value in row[1:])
    (folder / "ascii.raw").write_text(text)

    # no content at all
    (folder / "empty.raw").write_bytes(b"")


if __name__ == "__main__":
    write(sys.argv[1])
