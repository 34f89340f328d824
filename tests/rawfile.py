"""Writes small ngspice raw files for the measurement tests."""
import numpy as np


def write_raw(path, columns, binary=False):
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    points, count = table.shape
    header = [
        "Title: synthetic",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {count}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        header.append(f"\t{index}\t{name}\t{kind}")
    if binary:
        text = "\n".join(header + ["Binary:"]) + "\n"
        path.write_bytes(text.encode() + table.astype("<f8").tobytes())
        return
    body = []
    for index, row in enumerate(table):
        body.append(f" {index}\t{row[0]:.12e}")
        body.extend(f"\t{value:.12e}" for value in row[1:])
    path.write_text("\n".join(header + ["Values:"] + body) + "\n")
