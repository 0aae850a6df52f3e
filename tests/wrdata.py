from pathlib import Path

import numpy as np


def write_wrdata(path, columns):
    """Write (name, values) pairs as wrdata does, complex values as two columns."""
    names = []
    data = []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    header = " " + "".join(f"{name:<18}" for name in names)
    rows = [" " + "".join(f"{value: .10e} " for value in row) for row in np.column_stack(data)]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join([header] + rows) + "\n")
