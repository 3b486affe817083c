"""Known waveforms and files for the tests, written as ngspice writes them."""

from pathlib import Path

import numpy as np

from apptia import prbs


def write_wrdata(path, scale_name, scale, vectors):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names, columns = [scale_name], [scale]
    for name, values in vectors.items():
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")


def eye_waveform(bits=None):
    """PRBS7 at +-50 mV, delayed 1.2 bits, with 30 ps linear edges."""
    bits = bits or prbs.prbs7(prbs.PATTERN_BITS + prbs.EXTRA_BITS)
    times, values = [0.0], [0.05 if bits[0] else -0.05]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            centre = (k + 1.2) * prbs.BIT_TIME
            times += [centre - 15e-12, centre + 15e-12]
            values += [values[-1], 0.05 if bits[k] else -0.05]
    times.append(len(bits) * prbs.BIT_TIME)
    values.append(values[-1])
    return np.array(times), np.array(values)


def pwl(text):
    """Times and currents of the PWL source in an include's text."""
    body = text[text.index("PWL(") + 4:text.rindex(")")]
    tokens = body.replace("+", " ").split()
    scale = {"p": 1e-12, "m": 1e-3}
    values = [float(token[:-1]) * scale[token[-1]] if token[-1] in scale else float(token)
              for token in tokens]
    return np.array(values[0::2]), np.array(values[1::2])
