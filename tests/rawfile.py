# =============================================================================
# rawfile.py   writes ngspice raw files for the measurement tests
# =============================================================================
import numpy as np


def write_raw(path, columns, plotname="Transient Analysis", binary=True):
    """Write columns ({name: vector}, scale first) as an ngspice raw file."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name]) for name in names])
    is_complex = np.iscomplexobj(data)
    header = [
        "Title: measurement test",
        "Date: none",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {data.shape[0]}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "frequency" if name == "frequency" else "voltage"
        header.append(f"\t{index}\t{name}\t{kind}")
    with open(path, "wb") as stream:
        if binary:
            header.append("Binary:")
            stream.write(("\n".join(header) + "\n").encode())
            if is_complex:
                pairs = np.empty(data.shape + (2,))
                pairs[..., 0] = data.real
                pairs[..., 1] = data.imag
                stream.write(pairs.astype("<f8").tobytes())
            else:
                stream.write(data.astype("<f8").tobytes())
        else:
            header.append("Values:")
            lines = []
            for row, values in enumerate(data):
                for column, value in enumerate(values):
                    text = (f"{value.real:.15e},{value.imag:.15e}" if is_complex
                            else f"{value:.15e}")
                    lines.append(f" {row}\t{text}" if column == 0 else f"\t{text}")
                lines.append("")
            stream.write(("\n".join(header + lines) + "\n").encode())


def sine(t, amplitude, frequency=10e6, offset=0.0, phase=0.3):
    return offset + amplitude * np.sin(2 * np.pi * frequency * t + phase)


def settled(t, target, tau=0.4e-6):
    """First-order settling toward a stepped target."""
    out = np.zeros_like(t)
    for k in range(1, t.size):
        out[k] = out[k - 1] + (target[k] - out[k - 1]) * (1 - np.exp(-(t[k] - t[k - 1]) / tau))
    return out


def staircase(t, ends, values):
    """values[k] held from the end of step k - 1 until ends[k]."""
    out = np.zeros_like(t)
    start = 0.0
    for end, value in zip(ends, values):
        out[(t >= start) & (t <= end)] = value
        start = end
    return out
