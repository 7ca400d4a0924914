"""The sndr bench: block simulations at one corner and sample, then the model's SNDR with their figures."""

import os
import re
import resource
import subprocess
import sys
import time
import zlib
from pathlib import Path

import numpy as np

from bowsar.waves import WaveError

from . import blocks, converter, noise as sources, trim as search
from .converter import Converter, Noise
from .loop import poles
from .quantizer import BITS

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STOPS = re.compile(r"^Error|timestep too small|simulation\(s\) aborted|doAnalyses", re.I | re.M)
WEIGHTS = [f"weight_b{bit}" for bit in range(BITS - 1, -1, -1)]
SAME_DRAW = 0.03  # largest gain ratio of the gain run to the balance run in one draw
PARAMETERS = "parameters.json"

# The loop decks make no comparator decision, so they need less than the header's reltol of 1e-4,
# which the latch's regeneration needs. chgtol stays, because the switches' small nodes move the
# coefficients (1e-14 moved b2a by 1.2%). The other decks' operating points fail their direct
# iterations and then converge by gmin stepping, so they skip them.
OPTIONS = {
    "dac_weights.sp": "noopiter",
    "sndr_gain.sp": "noopiter",
    "sndr_balance.sp": "reltol=3e-3",
    "cal_noise.sp": "noopiter",
    "sndr_frames.sp": "reltol=3e-3",
}
COMPARATOR_STEP = "10n"  # cal_noise's timing of the latch, the same t_int to 4 digits as its own 1n


# DECKS
def deck(name, folder, params=None, header=None, netlist=None, options=None):
    """A bench deck with the corner's header in place of its own models, the configuration's netlist in
    place of the cells that it defines, its other includes made absolute, and options and parameter
    overrides last, where they win over the header's.

    A command bench's netlist holds its own cell only, so the other blocks come from their schematics,
    as the configuration simulates them. header and netlist default to sign-off's.
    """
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    given = {cell.lower() for cell in re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.I | re.M)}
    lines = []
    for line in (BENCHES / name).read_text().splitlines():
        if line.startswith(".include ../char/"):
            continue
        if line.startswith(".include ../cells/") and Path(line.split()[1]).stem.lower() in given:
            continue
        if line.startswith(".include "):
            line = f".include {(BENCHES / line.split()[1]).resolve()}"
        if line.strip().lower() == ".end":
            lines += [f".include {header}", f".include {netlist}"]
            lines += [f".option {options}"] if options else []
            lines += [f".param {key}={value}" for key, value in (params or {}).items()]
        lines.append(line)
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def spiceinit(folder):
    """ngspice's start-up file for the runs: the kit's device libraries and a single thread."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise WaveError(f"{kit} is missing")
    (Path(folder) / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")


def _child_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def simulate(name, folder, names, params=None, spent=None, spice=None):
    """Run one deck and return the figures it printed. Any ngspice error stops the bench. spent, a dict,
    collects each deck's CPU seconds, and spice is (header, netlist) where they are not sign-off's."""
    began = _child_seconds()
    path = deck(name, folder, params, *(spice or (None, None)), OPTIONS.get(name))
    log = path.with_suffix(".log")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=environment, check=False)
    text = log.read_text(errors="replace")
    stop = STOPS.search(text)
    if done.returncode != 0 or stop:
        raise WaveError(f"{name} failed ({stop.group(0) if stop else 'exit ' + str(done.returncode)}), see {log}")
    if spent is not None:
        spent[Path(name).stem] = _child_seconds() - began
    return blocks.figures(log, names)


# PARAMETERS
def nearest_code(gains, target=search.TARGET_GAIN):
    return int(np.argmin(np.abs(np.asarray(gains) - target)))


def null_gain(static, swing, transfer, reference):
    """Static gain at which a compare balances, from one -delta/+delta pair with the target step.

    The target moves f by -2*transfer*reference between the two measurements, so the amplifier's own
    share of the swing is swing + 2*transfer*reference, and the swing falls to zero at
    static*(1 - swing/own).
    """
    own = swing + 2 * transfer * reference
    if not own > 0:
        raise ValueError(f"the amplifier's share of the calibration swing is {own:.3g} V, not positive")
    return static * (1 - swing / own)


def draw_rng():
    """The model's random numbers for this corner and sample."""
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    return np.random.default_rng([seed, zlib.crc32(corner.encode())])


def _blocks(folder, spent, code, rng, spice):
    celsius = float(os.environ["SIGNOFF_TEMP"])
    spiceinit(folder)

    def run(name, names, params=None):
        return simulate(name, folder, names, params, spent, spice)

    # DAC
    dac = run("dac_weights.sp", WEIGHTS + ["top_plate_beta", "top_plate_c"])
    weights = tuple(dac[name] for name in WEIGHTS)

    # TRIM
    # The gain run has loop_core alone. loop_switches loads the amplifier's outputs by up to 1% at
    # fast_hot, the same share at every code, so the table is scaled to the balance run's gain at its
    # code. A larger difference means that the two runs drew different mismatch. A given code needs
    # no table, and the balance and compare runs take place at that code.
    gains = None
    start = code
    if code is None:
        gains = run("sndr_gain.sp", [f"gain_code_{trial}" for trial in range(32)])
        gains = tuple(gains[f"gain_code_{trial}"] for trial in range(32))
        start = nearest_code(gains)
    balance = run("sndr_balance.sp", ["cal_swing", "reference_v", "static_gain", "target_transfer",
                                      "flicker_1hz", "integrator1_rms", "cs1_sampled_rms"], {"code": start})
    loading = 1.0
    if gains is not None:
        loading = balance["static_gain"] / gains[start]
        if abs(loading - 1) > SAME_DRAW:
            raise ValueError(f"the gain at code {start} is {gains[start]:.4f} V/V in the gain run and "
                             f"{balance['static_gain']:.4f} V/V in the balance run, so the two runs drew different mismatch")
        gains = tuple(loading * gain for gain in gains)
    compare = run("cal_noise.sp", ["noise_3sigma_pct", "comparator_noise_uv", "second_pair_weight", "c_fp_ff"],
                  {"code": start, "comparator_step": COMPARATOR_STEP})
    null = null_gain(balance["static_gain"], balance["cal_swing"], balance["target_transfer"], balance["reference_v"])
    table = None
    if code is None:
        table = search.Trim(gains, null, compare["noise_3sigma_pct"] / 300)
        code = int(search.search(table, rng)[0])

    # LOOP FILTER AT THE CODE
    run("sndr_frames.sp", [], {"code": code})
    loop = blocks.loop_frames(Path(folder) / "frames.dat", Path(folder) / "frames_reversed.dat")

    # MODEL
    noise = Noise(
        dac=sources.ktc(dac["top_plate_c"], celsius),
        residue=balance["cs1_sampled_rms"],
        amplifier=balance["integrator1_rms"],
        hold=sources.ktc(compare["c_fp_ff"] * 1e-15, celsius),
        flicker=balance["flicker_1hz"],
        comparator=compare["comparator_noise_uv"] * 1e-6,
    )
    built = Converter(weights=weights, beta=dac["top_plate_beta"], loop=loop, g=compare["second_pair_weight"],
                      ratios=None, noise=noise)

    found = {"trim_code": code, "trim_start_code": start, "null_gain": null, "switch_load": loading,
             "compare_noise_pct": compare["noise_3sigma_pct"] / 3, "g": built.g, "g_alpha": built.g * loop.alpha,
             "pole_max": float(np.max(np.abs(poles(loop, loop.weight(built.g)))))}
    if table is not None:
        found["trim_gain_error_pct"] = 100 * (table.gains[code] / search.TARGET_GAIN - 1)
    else:
        found["static_gain"] = balance["static_gain"]
    found.update({name: getattr(loop, name) for name in ("p1", "b1", "p2", "b2a", "b2b", "alpha")})
    found["weight_b8_error_lsb"] = weights[0] - 256
    found.update({f"noise_{name}_uv": 1e6 * getattr(noise, name) for name in ("dac", "residue", "amplifier", "hold", "comparator")})
    found["flicker_1hz_nv"] = 1e9 * noise.flicker
    return built, table, found


def converter_at(folder, spent, code=None, rng=None, spice=None):
    """(converter, figures) from the block runs in folder at the current corner and sample.

    code None runs the model's trim search, drawing its compare noise from rng. A trim code skips the
    search, and the loop filter is simulated at that code. spice is (header, netlist) where they are
    not sign-off's own.
    """
    built, _, found = _blocks(folder, spent, code, rng if rng is not None else draw_rng(), spice)
    return built, found


def measure(folder, spent):
    rng = draw_rng()
    built, table, found = _blocks(folder, spent, None, rng, None)
    found = {"sndr_db": converter.sndr_db(built, rng), **found}
    converter.save(Path(folder) / PARAMETERS, built, trim=table, code=found["trim_code"], sndr_db=found["sndr_db"],
                   corner=os.environ.get("SIGNOFF_CORNER", "tt"), seed=int(os.environ.get("SIGNOFF_SEED") or 0))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        sys.exit("sndr: SIGNOFF_DIR is not a folder")
    began = time.process_time()
    spent = {}
    try:
        found = measure(folder, spent)
    except (WaveError, ValueError, KeyError) as error:
        sys.exit(f"sndr: {error}")
    found.update({f"cpu_{name}_seconds": value for name, value in spent.items()})
    found["cpu_model_seconds"] = time.process_time() - began
    found["cpu_seconds"] = found["cpu_model_seconds"] + _child_seconds()
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
