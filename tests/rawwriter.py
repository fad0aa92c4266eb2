# ============================================================================
# rawwriter.py : synthetic ngspice raw files for the tests
# ============================================================================

import numpy as np


def write(path, vectors, binary=True):
    """vectors: {name: array}, with 'time' first."""
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    header = [
        "Title: synthetic",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(data)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(names)]
    with open(path, "wb") as stream:
        if binary:
            stream.write(("\n".join(header) + "\nBinary:\n").encode())
            stream.write(data.astype("<f8").tobytes())
        else:
            stream.write(("\n".join(header) + "\nValues:\n").encode())
            for index, row in enumerate(data):
                stream.write(f" {index}\t{row[0]:.12e}\n".encode())
                for value in row[1:]:
                    stream.write(f"\t{value:.12e}\n".encode())
