"""Binary raw files in ngspice's layout, for synthetic cases."""

import numpy as np


def write_raw(path, vectors, plotname="Transient Analysis", complex_values=False):
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    points = len(columns[0])
    kind = "complex" if complex_values else "real"
    lines = ["Title: synthetic", "Date: none", f"Plotname: {plotname}", f"Flags: {kind}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}")
    lines.append("Binary:")
    table = np.column_stack(columns)
    if complex_values:
        table = np.column_stack([table.real, table.imag]).reshape(points, 2, len(names)).transpose(0, 2, 1)
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode())
        handle.write(np.ascontiguousarray(table, dtype="<f8").tobytes())
