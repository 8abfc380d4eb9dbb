"""ngspice raw-file writer for test inputs."""

import numpy as np


def vector_type(name):
    if name in ("time", "frequency"):
        return name
    if name.endswith("_spectrum"):
        return "voltage-density"
    return "current" if name.lower().startswith("i(") else "voltage"


def write_raw(path, plots, ascii=False):
    with open(path, "wb") as handle:
        for plotname, vectors in plots:
            table = np.column_stack([np.asarray(vector) for vector in vectors.values()])
            is_complex = np.iscomplexobj(table)
            points, variables = table.shape
            lines = [
                "Title: * raw file test",
                "Date: Thu Jan  1 00:00:00  1970",
                f"Plotname: {plotname}",
                f"Flags: {'complex' if is_complex else 'real'}",
                f"No. Variables: {variables}",
                f"No. Points: {points}",
                "Variables:",
            ]
            lines += [f"\t{index}\t{name}\t{vector_type(name)}" for index, name in enumerate(vectors)]
            lines.append("Values:" if ascii else "Binary:")
            handle.write(("\n".join(lines) + "\n").encode())

            if not ascii:
                if is_complex:
                    table = np.stack([table.real, table.imag], axis=-1)
                handle.write(table.astype("<f8").tobytes())
                continue
            for point, row in enumerate(table):
                if is_complex:
                    fields = [f"{value.real:.16e},{value.imag:.16e}" for value in row]
                else:
                    fields = [f"{value:.16e}" for value in row]
                handle.write((f" {point}\t" + "\n\t".join(fields) + "\n\n").encode())
