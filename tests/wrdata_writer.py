"""Test helper: writes a record in ngspice's wrdata layout (set wr_singlescale, set wr_vecnames): one scale
column, then each vector's column, a complex vector as its real and imaginary columns under its name twice."""
import numpy as np


def write_wrdata(path, scale, vectors):
    names, columns = [scale[0]], [scale[1]]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.12e")
