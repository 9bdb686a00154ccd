"""Writes small ngspice raw files for the tests."""

import numpy as np


def header(names, count, flags="real", ending="Binary:"):
    lines = ["Title: * synthetic case", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    return "\n".join(lines + [ending]) + "\n"


def write_binary(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype="<f8") for name in names])
    with open(path, "wb") as stream:
        stream.write(header(names, len(data)).encode())
        stream.write(data.tobytes())


def write_ascii(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [header(names, len(data), ending="Values:").rstrip("\n")]
    for index, row in enumerate(data):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
