"""Converter waveforms built from known codes, for the measurement tests."""

import numpy as np

PERIOD = 1 / 1.3e6
HIGH = 1.2


def frames(codes, inputs, start=2e-6, calibrated=1e-6, step=5e-9, states=None):
    """A table with one conversion per code: track released in cycle 0, DOUT valid in cycle 12.

    states, a tuple (r, u1, u2, f) of one value per conversion, adds the loop's lines and nodes: r on the
    top plates from cycle 9, u1 and u2 on the amplifier outputs in cycles 10 and 11, f on FP and FN
    from the hold's release in cycle 11 to the next one.
    """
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
    if states is not None:
        columns.update(_loop(states, inside, index, frame, phase))
    return columns


def _loop(states, inside, index, frame, phase):
    r, u1, u2, f = (np.asarray(value, float) for value in states)
    columns = {"sel1": np.where(inside & (phase >= 10) & (phase < 11), HIGH, 0.0),
               "hold_con": np.where(inside & (phase >= 11) & (phase < 11.5), HIGH, 0.0)}
    residue = np.where(inside & (phase >= 9), r[index], 0.0)
    output = np.where(inside & (phase >= 10) & (phase < 11), u1[index], np.where(inside & (phase >= 11), u2[index], 0.0))
    held = np.where(phase >= 11.5, index, index - 1)
    level = np.where((held >= 0) & (frame >= 0), f[np.clip(held, 0, len(f) - 1)], 0.0)
    columns["topp"], columns["topn"] = 0.5 - residue / 2, 0.5 + residue / 2
    columns["outp"], columns["outn"] = 0.5 - output / 2, 0.5 + output / 2
    columns["fp"], columns["fn"] = 0.5 + level / 2, 0.5 - level / 2
    return columns


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.9e")
    return path
