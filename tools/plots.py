import argparse
import os
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bowsar import cal, codes  # noqa: E402
from bowsar.waves import WaveError, read  # noqa: E402
from model import converter, spectrum  # noqa: E402
from model.loop import BAND, RATE, ntf  # noqa: E402
from model.quantizer import LSB, VREF  # noqa: E402
from model.sndr import PARAMETERS  # noqa: E402

LIMITS = ROOT / "signoff" / "bowsar.limits.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
SNDR_RUNS = ("tt", "tt_sample_1")  # the nominal run, or the first draw where sign-off runs draws only
LEVELS_DB = np.arange(-60.0, 0.5, 1.0)
SEED = 1
FIGURE_SIZE = (5.0, 3.1)  # inches
DPI = 100
LAYOUT_PIXELS = 520
PARTS = ("model", "cal", "layout")


# NUMBERS
def ntf_db(loop, weight, frequencies):
    return 20 * np.log10(np.abs(ntf(loop, weight, frequencies)))


def inband_ntf_db(loop, weight, points=400):
    return float(np.max(ntf_db(loop, weight, np.linspace(0, BAND, points))))


def spectrum_dbfs(values):
    """Power of each bin against a full-scale sine, for a coherent record with no window."""
    power = spectrum.power_spectrum(values)
    full_scale = (VREF * len(values) / 2) ** 2
    return np.fft.rfftfreq(len(values), 1 / RATE), 10 * np.log10(np.maximum(power, 1e-30) / full_scale)


def output_record(built, rng):
    frequency = spectrum.coherent(converter.CYCLES, converter.RECORD)
    inputs = converter.sine(converter.RECORD + converter.WARM_UP, frequency)
    return converter.run(built, inputs, rng)[converter.WARM_UP:] * LSB, frequency


def level_sweep(built, levels=LEVELS_DB):
    """SNDR at each input level, every level with the same seed. None where the loop leaves its swing."""
    found = []
    for level in levels:
        try:
            found.append(converter.sndr_db(built, np.random.default_rng(SEED), level_db=level))
        except ValueError:
            found.append(None)
    return found


def logic_high(run_name, limits=LIMITS):
    """The sequencer's supply at the corner of a run folder such as tt or tt_sample_3."""
    corner = run_name.split("_sample_")[0]
    for entry in tomllib.loads(Path(limits).read_text())["corner"]:
        if entry["name"] == corner:
            return float(entry["params"]["vddd"])
    raise ValueError(f"{run_name} names no corner of {limits}")


def search_track(waves, high):
    """Trim code in each clock cycle from reset release to CAL_DONE, and the cycles of the +delta compares.

    Cycle k is read half a period after the k-th rising edge after the release, so a code that a
    compare's edge loads shows in the cycle that edge starts.
    """
    cycles, done = cal.done_cycles(waves, high)
    release = codes.crossings(waves.time, waves["rst_n"], high / 2, rising=True)[0]
    edges = codes.crossings(waves.time, waves["clk"], high / 2, rising=True)
    edges = edges[edges > release][:cycles]
    period = np.median(np.diff(edges))
    trim = codes.word(waves, "trim", 5, edges + period / 2, high)
    compares = [decision for sign, _, decision in cal.measurements(waves, high, done) if sign > 0]
    if not compares:
        raise WaveError("the search made no +delta compare")
    compare_cycles = [int(np.argmin(np.abs(edges - decision))) + 1 for decision in compares]
    return np.arange(1, cycles + 1), trim, compare_cycles


# PLOTS
def _figure():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI, layout="constrained")
    axes.grid(True, which="both", linewidth=0.3, alpha=0.5)
    return figure, axes


def _save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def plot_spectrum(built, path):
    values, frequency = output_record(built, np.random.default_rng(SEED))
    sndr = spectrum.sndr_db(values, frequency)
    frequencies, level = spectrum_dbfs(values)
    figure, axes = _figure()
    axes.semilogx(frequencies[1:], level[1:], linewidth=0.4, color="tab:blue")
    axes.axvline(BAND, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set(xlabel="Frequency (Hz)", ylabel="dBFS", ylim=(-160, 5), xlim=(frequencies[1], RATE / 2),
             title=f"-3 dBFS at {frequency:.1f} Hz, SNDR {sndr:.1f} dB in 2 kHz")
    _save(figure, path)
    return sndr


def plot_level_sweep(built, path):
    found = level_sweep(built)
    shown = [(level, value) for level, value in zip(LEVELS_DB, found) if value is not None]
    figure, axes = _figure()
    axes.plot(*zip(*shown), marker=".", markersize=3, linewidth=0.8)
    axes.set(xlabel="Input level (dBFS)", ylabel="SNDR (dB)", title="SNDR in 2 kHz against input level")
    _save(figure, path)
    return found


def plot_ntf(built, path):
    weight = built.loop.weight(built.g)
    frequencies = np.geomspace(10, RATE / 2, 400)
    inband = inband_ntf_db(built.loop, weight)
    figure, axes = _figure()
    axes.semilogx(frequencies, ntf_db(built.loop, weight, frequencies), linewidth=1)
    axes.axvline(BAND, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set(xlabel="Frequency (Hz)", ylabel="|NTF| (dB)", title=f"NTF of the loop, in band at most {inband:.1f} dB")
    _save(figure, path)
    return inband


def plot_search(folder, path):
    """Trim code against clock cycle for every cal run folder under folder."""
    runs = sorted(run for run in folder.iterdir() if run.is_dir())
    if not runs:
        raise WaveError(f"{folder} holds no cal run")
    figure, axes = _figure()
    for run in runs:
        cycles, trim, compares = search_track(read(run / "cal.dat"), logic_high(run.name))
        nominal = run.name in CORNERS
        style = {"linewidth": 1.2} if nominal else {"linewidth": 0.6, "color": "0.6"}
        label = f"{run.name}, code {trim[-1]}" if nominal else None
        line, = axes.step(cycles, trim, where="post", label=label, zorder=3 if nominal else 2, **style)
        axes.plot(compares, trim[np.array(compares) - 1], ".", color=line.get_color(), markersize=4, zorder=4)
    axes.set(xlabel="Clock cycles from reset release", ylabel="Trim code", ylim=(-1, 38), yticks=[0, 8, 16, 24, 31],
             title="Trim search, mismatch draws in grey")
    axes.legend(fontsize=7, loc="upper left")
    _save(figure, path)
    return len(runs)


def render_layout(gds, path, pixels=LAYOUT_PIXELS):
    if not Path(gds).is_file():
        raise WaveError(f"{gds} is missing; make layout draws it")
    import klayout.lay

    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), "sg13g2")
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), pixels, pixels)


# COMMAND
def sndr_run(folder):
    for name in SNDR_RUNS:
        run = folder / "sndr" / name
        if (run / PARAMETERS).is_file():
            return run
    raise WaveError(f"no sndr run at tt with a {PARAMETERS} under {folder / 'sndr'}")


def make(folder, out, gds, parts=PARTS):
    folder, out = Path(folder), Path(out)
    if not folder.is_dir():
        raise WaveError(f"{folder} is not a sign-off folder")
    out.mkdir(parents=True, exist_ok=True)
    if "model" in parts:
        run = sndr_run(folder)
        built = converter.load(run / PARAMETERS)
        sndr = plot_spectrum(built, out / "spectrum.png")
        plot_level_sweep(built, out / "sndr_level.png")
        inband = plot_ntf(built, out / "ntf.png")
        print(f"spectrum.png, sndr_level.png, ntf.png from {run}: SNDR {sndr:.1f} dB, in-band NTF {inband:.1f} dB")
    if "cal" in parts:
        count = plot_search(folder / "cal", out / "trim_search.png")
        print(f"trim_search.png from {count} cal runs in {folder / 'cal'}")
    if "layout" in parts:
        render_layout(gds, out / "loop_core.png")
        print(f"loop_core.png from {gds}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off folder")
    parser.add_argument("folder", nargs="?", default="build/signoff/bowsar/spec")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--gds", default="build/layout/loop_core.gds")
    parser.add_argument("--only", default=",".join(PARTS), help="some of " + ", ".join(PARTS))
    options = parser.parse_args(arguments)
    parts = options.only.split(",")
    if not set(parts) <= set(PARTS):
        parser.error(f"--only takes some of {', '.join(PARTS)}")
    try:
        make(options.folder, options.out, options.gds, parts)
    except (WaveError, ValueError, KeyError, OSError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
