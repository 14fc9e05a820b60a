"""ngspice ASCII raw files for the tests, the first vector as the plot's scale."""

import numpy as np


def write_plot(path, vectors, plotname):
    names = list(vectors)
    points = len(vectors[names[0]])
    complex_data = any(np.iscomplexobj(values) for values in vectors.values())

    def number(value):
        value = complex(value)
        return f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value.real:.15e}"

    lines = ["Title: written by the test", "Date: Wed Dec 23 00:00:00  2026", f"Plotname: {plotname}",
             f"Flags: {'complex' if complex_data else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{number(vectors[names[0]][point])}")
        lines += [f"\t{number(vectors[name][point])}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n\n")
