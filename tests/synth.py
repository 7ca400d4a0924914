"""Converter waveforms built from known codes, for the measurement tests."""

import numpy as np

PERIOD = 1 / 1.3e6
HIGH = 1.2


def frames(codes, inputs, start=2e-6, calibrated=1e-6, step=5e-9):
    """A table with one conversion per code: track released in cycle 0, DOUT valid in cycle 12."""
    length = start + (len(codes) + 1) * 13 * PERIOD
    time = np.arange(0, length, step)
    cycle = (time - start) / PERIOD
    frame, phase = np.floor_divide(cycle, 13), np.mod(cycle, 13)
    inside = (frame >= 0) & (frame < len(codes))
    index = np.clip(frame, 0, len(codes) - 1).astype(int)
    columns = {"time": time}
    columns["cal_done"] = np.where(time > calibrated, HIGH, 0.0)
    columns["dac_trk"] = np.where(inside & (phase < 0.5), HIGH, 0.0)
    columns["dout_valid"] = np.where(inside & (phase >= 12), HIGH, 0.0)
    volts = np.asarray(inputs, float)[index]
    columns["inp"] = 0.5 + volts / 2
    columns["inn"] = 0.5 - volts / 2
    word = np.asarray(codes)[index] & 0x1FF
    for bit in range(9):
        columns[f"dout{bit}"] = np.where(inside & (phase >= 12) & ((word >> bit) & 1 == 1), HIGH, 0.0)
    return columns


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.9e")
    return path
