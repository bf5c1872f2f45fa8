"""Converter model at one corner, from the cdac's bit weights and the comparator and sampling benches."""

import os
import re
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np

from model import capacitors, measure, spice
from model.comparator import NOISE_NAMES, OFFSET_NAMES, Comparator
from model.converter import Parameters, convert
from model.sampling import TAU_NAMES, Tracking, ktc_noise

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cdac_weights.sp"
DRAWS = 3000
SEED = 1

# coherent record of a -1 dBFS sine near 100 kHz at 1 MS/s
RATE = 1e6
SAMPLES = 4096
CYCLES = 409
LEVEL_DBFS = -1.0
SINE_DRAWS = 32
PHASE = 0.3

# code-density record of the worst draw, about 720 hits a code at mid-scale
DENSITY_SAMPLES = 1 << 20
DENSITY_CYCLES = 104729

STEP_TABLE = "step32.txt"


class BenchError(Exception):
    pass


def bridge_size(netlist):
    """w and l of the one MIM between top and top_lsb in the cdac netlist."""
    sizes = []
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[1:4] == ["top", "top_lsb", "sky130_fd_pr__cap_mim_m3_1"]:
            values = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            sizes.append((values.get("w"), values.get("l")))
    if len(sizes) != 1 or None in sizes[0]:
        raise BenchError(f"expected one bridge MIM from top to top_lsb with w and l, found {sizes}")
    return sizes[0]


def write_deck(folder, header, netlist):
    title, body = DECK.read_text().split("\n", 1)
    width, length = bridge_size(Path(netlist).read_text())
    body, count = re.subn(
        r"^\.param bridge_w=\S+ bridge_l=\S+$", f".param bridge_w={width} bridge_l={length}", body, flags=re.M
    )
    if count != 1:
        raise BenchError(f"{DECK} has no bridge size line")
    path = folder / "cdac_weights.sp"
    path.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return path


def simulate(folder, deck):
    charges = folder / "cdac_weights.txt"
    charges.unlink(missing_ok=True)
    spice.run(folder, deck.stem, deck.read_text())
    return capacitors.read_charges(charges)


def simulate_weights(folder, header, netlist):
    return simulate(folder, write_deck(folder, header, netlist))


def simulate_offset(folder, header, netlist):
    """Systematic comparator offset in V at the run's corner."""
    log = spice.run(folder, "comp_offset", spice.bench_deck("comp_offset", header, netlist))
    return spice.read_figures(log, OFFSET_NAMES, "comp_offset.log")["offset_mv"] * 1e-3


def simulate_comparator(folder, header, netlist):
    noise = spice.run(folder, "comp_noise", spice.bench_deck("comp_noise", header, netlist))
    offset = spice.run(folder, "comp_offset", spice.bench_deck("comp_offset", header, netlist))
    return Comparator.from_figures(
        spice.read_figures(noise, NOISE_NAMES, "comp_noise.log"), spice.read_figures(offset, OFFSET_NAMES, "comp_offset.log")
    )


def simulate_tracking(folder, header, netlist):
    log = spice.run(folder, "sampling", spice.bench_deck("sampling", header, netlist))
    return Tracking.from_figures(spice.read_figures(log, TAU_NAMES, "sampling.log"))


def simulate_blocks(folder, header, netlist):
    """The three groups of decks one after another, so that the bench runs one ngspice at a time
    like every other signoff worker."""
    return [job(folder, header, netlist) for job in (simulate_weights, simulate_comparator, simulate_tracking)]


def figures(array):
    corner = capacitors.cap_corner(array)
    unit_mim = capacitors.mim_capacitance(capacitors.UNIT_UM, capacitors.UNIT_UM, corner)
    dnl_values, steps = capacitors.systematic(array)
    runs = {}
    for name, coefficient in (("combined", capacitors.MISMATCH_UM), ("older", capacitors.OLDER_MISMATCH_UM)):
        runs[name] = capacitors.monte_carlo(
            array,
            unit_mim,
            capacitors.unit_sigma(coefficient, corner),
            capacitors.bridge_sigma(coefficient, array, corner),
            draws=DRAWS,
            seed=SEED,
        )
    result = runs["combined"]
    return [
        f"dnl_lsb = {result.dnl_3sigma:.4f}",
        f"missing_codes = {result.missing_codes}",
        f"dnl_worst_code_lsb = {result.worst_code:.4f}",
        f"step32_lsb = {capacitors.signed_worst(steps):.4f}",
        f"step32_worst_code = {capacitors.BOUNDARY_CODES[np.abs(steps).argmax()]}",
        f"step32_drift_lsb = {capacitors.corner_drift(array, corner):.4f}",
        f"step32_3sigma_lsb = {result.step_3sigma:.4f}",
        f"systematic_dnl_lsb = {abs(dnl_values).max():.4f}",
        f"dnl_older_models_lsb = {runs['older'].dnl_3sigma:.4f}",
        f"missing_codes_older_models = {runs['older'].missing_codes}",
        f"unit_sigma_percent = {100 * capacitors.unit_sigma(capacitors.MISMATCH_UM, corner):.4f}",
        f"cpy_ff = {array.cpy * 1e15:.3f}",
        f"cxy_ff = {array.cxy * 1e15:.3f}",
        f"unit_parasitic_ff = {(array.unit - unit_mim) * 1e15:.3f}",
        f"draws = {DRAWS}",
    ], result


def step_table(array, result):
    """The 32-code steps of every boundary as text: at the run's cap corner, at the other two,
    their largest change, and mean plus three sigma of the converter's step over mismatch."""
    corner = capacitors.cap_corner(array)
    others = [other for other in capacitors.CAP_CORNERS if other != corner]
    steps = capacitors.systematic(array)[1]
    moved = [capacitors.corner_steps(array, corner, other) for other in others]
    drift = capacitors.signed_worst(np.stack([step - steps for step in moved]), axis=0)
    columns = ["code", f"step_{corner}_lsb"] + [f"step_{other}_lsb" for other in others]
    columns += ["drift_lsb", "step_3sigma_lsb"]
    lines = [f"* 32-code steps of one side, cap corner {corner}, {DRAWS} draws with seed {SEED} for the last column"]
    lines.append(" ".join(columns))
    for index, code in enumerate(capacitors.BOUNDARY_CODES):
        values = [steps[index]] + [step[index] for step in moved] + [drift[index], result.boundary_3sigma[index]]
        lines.append(f"{code} " + " ".join(f"{value:.4f}" for value in values))
    return "\n".join(lines) + "\n"


def block_parameters(array, comparator, tracking, temperature, vrefp, vrefn):
    x_total = array.x_total
    return Parameters(
        array=array,
        cap_corner=capacitors.cap_corner(array),
        attenuation=array.sampled / x_total,
        comparator=comparator,
        ktc_noise=ktc_noise(temperature, x_total),
        tracking=tracking,
        common_mode=(vrefp + vrefn) / 2,
        lsb=2 * (vrefp - vrefn) / capacitors.CODES,
    )


def sine_record(parameters, samples=SAMPLES, cycles=CYCLES):
    """Differential input and its slope at the sampling edges, a -1 dBFS sine."""
    full_scale = parameters.lsb * capacitors.CODES / 2
    amplitude = full_scale * 10 ** (LEVEL_DBFS / 20)
    angle = 2 * np.pi * cycles * np.arange(samples) / samples + PHASE
    frequency = cycles * RATE / samples
    return amplitude * np.sin(angle), 2 * np.pi * frequency * amplitude * np.cos(angle)


def worst_draw(values):
    """Index of the lowest SNDR, the first of equal ones."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite SNDR to pick a worst draw from")
    return int(values.argmin())


def dynamic_figures(parameters):
    differential, slope = sine_record(parameters)
    sndr, fits, hd3 = [], [], []
    for draw in range(1, SINE_DRAWS + 1):
        codes = convert(parameters, differential, slope, seed=(SEED, draw))
        spectrum = measure.spectrum(codes, CYCLES)
        sndr.append(spectrum.sndr_db)
        hd3.append(spectrum.hd(3))
        fits.append(measure.fit_sine(codes, CYCLES).sndr_db)
    worst = worst_draw(sndr)

    # the worst draw again with one part left out
    parts = {}
    for part in ("noise", "mismatch", "tracking", "offset_draw"):
        codes = convert(parameters, differential, slope, seed=(SEED, worst + 1), **{part: False})
        parts[part] = measure.spectrum(codes, CYCLES).sndr_db

    # noise would blur the density, so the worst draw's own DNL is read without it
    differential, slope = sine_record(parameters, DENSITY_SAMPLES, DENSITY_CYCLES)
    codes = convert(parameters, differential, slope, seed=(SEED, worst + 1), noise=False)
    fit = measure.fit_sine(codes, DENSITY_CYCLES)
    linearity = measure.code_density(codes, fit.amplitude, fit.offset)

    comparator = parameters.comparator
    gain = parameters.attenuation
    noise_input = np.hypot(comparator.noise, parameters.ktc_noise) / gain
    tracking = parameters.tracking
    lines = [
        f"sndr_db = {sndr[worst]:.3f}",
        f"sndr_mean_db = {np.mean(sndr):.3f}",
        f"sndr_fit_db = {fits[worst]:.3f}",
        f"hd3_dbc = {hd3[worst]:.2f}",
        f"enob = {measure.enob(sndr[worst]):.3f}",
        f"sndr_worst_draw = {worst + 1}",
        f"sndr_draws = {SINE_DRAWS}",
        f"sine_frequency_khz = {CYCLES * RATE / SAMPLES / 1e3:.4f}",
        f"sndr_without_noise_db = {parts['noise']:.3f}",
        f"sndr_without_mismatch_db = {parts['mismatch']:.3f}",
        f"sndr_without_tracking_db = {parts['tracking']:.3f}",
        f"sndr_without_offset_draw_db = {parts['offset_draw']:.3f}",
        f"histogram_dnl_lsb = {linearity.worst_dnl():.4f}",
        f"histogram_inl_lsb = {linearity.worst_inl():.4f}",
        f"comparator_noise_estimate_uv = {comparator.noise * 1e6:.2f}",
        f"comparator_offset_mv = {comparator.offset * 1e3:.4f}",
        f"comparator_offset_sigma_mv = {comparator.offset_sigma * 1e3:.3f}",
        f"ktc_noise_uv = {parameters.ktc_noise * 1e6:.2f}",
        f"input_noise_estimate_uv = {noise_input * 1e6:.2f}",
        f"attenuation = {gain:.4f}",
        f"cx_total_ff = {parameters.array.x_total * 1e15:.2f}",
        f"cpx_ff = {parameters.array.cpx * 1e15:.2f}",
    ]
    for level, name in zip(tracking.levels, TAU_NAMES):
        lines.append(f"{name} = {tracking.tau(level) * 1e9:.4f}")
    lines.append(f"tau_spread_ns = {tracking.spread * 1e9:.4f}")
    return lines


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        vrefp, vrefn = float(os.environ["SIGNOFF_VREFP"]), float(os.environ["SIGNOFF_VREFN"])
        charges, comparator, tracking = simulate_blocks(folder, header, netlist)
        array = capacitors.SplitArray.from_charges(charges)
        lines, result = figures(array)
        (folder / STEP_TABLE).write_text(step_table(array, result))
        lines += dynamic_figures(block_parameters(array, comparator, tracking, temperature, vrefp, vrefn))
    except KeyError as error:
        print(f"model.bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (ValueError, BenchError, spice.SimulationError, OSError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
