"""Noise bench: input-referred noise from .noise and kT/C through the z-domain model"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import decks, mismatch, model
from .mismatch import BenchError

ROOT = Path(__file__).resolve().parent.parent
OTA_NOISE = ROOT / "benches" / "noise_ota.sp"
AA_NOISE = ROOT / "benches" / "noise_aa.sp"

BOLTZMANN = 1.380649e-23
BAND = 15e3
HALF = model.FCLK / 2

# Flicker noise is integrated from four decades below the band edge, in one-decade pieces
BAND_EDGES = (1.5, 15.0, 150.0, 1.5e3, 15e3)

# Sampling events a period: both plates switched, or only the summing-node side (K3 and the INT2 injection)
INT1_SAMPLED = ("k1", "k4", "inj1")
INT2_SAMPLED = ("k5", "k6")
INT2_FLOATING = ("k3", "inj2")

OTA_CASES = ("a", "b", "c")
OTA_FIGURES = ["cm_a_mv", "cm_b_mv", "cm_c_mv"] + [
    f"{name}_{case}" for case in OTA_CASES
    for name in ["total_uv", "total_last_hz", "above_uv", "above_last_hz", "density_hz", "density_nv"]
    + [f"band{index}_{kind}" for index in range(1, 5) for kind in ("uv", "last_hz")]]

# Poly resistors must make 4kTR within this ratio of amplitudes
POLY_TOLERANCE = 0.1

ESTIMATE_NOTE = ("input_uvrms is an estimate, because ngspice has no periodic noise analysis and its devices are "
                 "silent in transient. It is built from .noise of each block and kT/C of each branch, referred to "
                 "the input through the z-domain model.")

TOTAL_LINE = re.compile(r"^\s*onoise_total(?:_(\S+))?\s*=\s*(\S+)\s*$")


# Physics

def ktc_rms(capacitance, kelvin):
    """rms voltage of kT/C, in V, for a capacitance in F."""
    if capacitance <= 0 or kelvin <= 0:
        raise BenchError(f"kT/C needs a positive capacitance and temperature, not {capacitance} F at {kelvin} K")
    return math.sqrt(BOLTZMANN * kelvin / capacitance)


def in_band_fraction():
    """Share of a white sampled sequence's power that falls below the band edge."""
    return BAND / HALF


# Transfers

def referral(numerator, coefficients, frequencies):
    """|G/H| at the frequencies, for a source whose transfer to the output is numerator/D(z).

    The signal's transfer is N(z)/D(z) from model.polynomials, so a source's transfer over the signal's is
    numerator/N(z).
    """
    signal, _ = model.polynomials(coefficients)
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) / model.FCLK)
    return np.abs(np.polyval(numerator, z) / np.polyval(signal, z))


def int1_numerator(coefficients):
    """A charge over C_A added to INT1 in phi2 reaches the output through K5 z / D(z)."""
    return np.array([coefficients.k5, 0.0])


def int2_numerator(coefficients):
    """A charge over C_B added to INT2 in phi1 reaches the output through z (z - 1) / D(z)."""
    return np.array([1.0, -1.0, 0.0])


def floating_numerator(coefficients):
    """K3 and the INT2 injection give INT2 the difference of two samples of one switch, so (z - 1)^2 / D(z)."""
    return np.array([1.0, -2.0, 1.0])


def output_numerator(coefficients):
    """Noise held at the output refers to the input through 1/H = D(z)/N(z)."""
    _, denominator = model.polynomials(coefficients)
    return denominator


def ota1_numerator(coefficients):
    """OTA1's summing-node noise at the end of phi2.

    It leaves (K1 + K4 + inj1) v on C_A, and K5 samples the same v on top of INT1's output.
    """
    c = coefficients
    return c.k5 * np.array([c.k1 + c.k4 + c.inj1 + 1.0, -1.0])


def ota2_numerator(coefficients):
    """OTA2's summing-node noise at the end of phi1.

    It leaves (K5 + K3 + inj2) v on C_B, and K4 samples the same v on top of INT2's output.
    """
    c = coefficients
    load = c.k5 + c.k3 + c.inj2
    return np.array([load, -load - c.k4 * c.k5, 0.0])


def white_weight(numerator, coefficients, points=4001):
    """Integral of |G/H|^2 from 0 to the band edge, in Hz."""
    frequencies = np.linspace(0.0, BAND, points)
    values = referral(numerator, coefficients, frequencies) ** 2
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(frequencies)))


def decade_weights(numerator, coefficients, points=201):
    """Mean of |G/H|^2 over each band piece, on a log grid, as suits flicker noise."""
    weights = []
    for low, high in zip(BAND_EDGES[:-1], BAND_EDGES[1:]):
        frequencies = np.geomspace(low, high, points)
        weights.append(float(np.mean(referral(numerator, coefficients, frequencies) ** 2)))
    return weights


# Parts

def sampled_power(variance, numerator, coefficients):
    """In-band input power, V^2, of a white sampled sequence of the given variance."""
    return variance * in_band_fraction() * white_weight(numerator, coefficients) / BAND


def ktc_parts(capacitances, kelvin):
    """In-band input power of every branch's kT/C, both sides and both phases, in V^2.

    Each side's charge C v acts on the differential output through the sum of both sides' integrating
    capacitors, as in model.Coefficients.
    """
    coefficients = model.Coefficients.from_capacitances(capacitances)
    femto = 1e-15

    def side(part, letter):
        return model.read_capacitance(capacitances, model.figure_name(part, letter)) * femto

    int1 = (side("ca", "p") + side("ca", "n"))
    int2 = (side("cb", "p") + side("cb", "n"))
    parts = {}

    # Branches switched on both plates
    for group, total, numerator in ((INT1_SAMPLED, int1, int1_numerator(coefficients)),
                                    (INT2_SAMPLED, int2, int2_numerator(coefficients))):
        for part in group:
            variance = sum(2 * (2 * side(part, letter) / total) ** 2 * ktc_rms(side(part, letter), kelvin) ** 2
                           for letter in "pn")
            parts[part] = sampled_power(variance, numerator, coefficients)

    # K3 and the INT2 injection share one floating node a side
    variance = 0.0
    for letter in "pn":
        node = sum(side(part, letter) for part in INT2_FLOATING)
        variance += (2 * node / int2) ** 2 * ktc_rms(node, kelvin) ** 2
    parts["k3"] = sampled_power(variance, floating_numerator(coefficients), coefficients)
    return parts


def spectrum_power(figures, case, numerator, coefficients):
    """In-band input power of one .noise case: its power above fclk/2 folds flat into the band, and its power in
    the band stays where it is."""
    for name, expected in (("total_last_hz", 0.66667e9), ("above_last_hz", 0.66667e9)):
        if not math.isclose(figures[f"{name}_{case}"], expected, rel_tol=1e-4):
            raise BenchError(f"case {case}: {name} is {figures[f'{name}_{case}']:g} Hz, not {expected:g}")
    for index, edge in enumerate(BAND_EDGES[1:], 1):
        if not math.isclose(figures[f"band{index}_last_hz_{case}"], edge, rel_tol=1e-4):
            raise BenchError(f"case {case}: band{index} ends at {figures[f'band{index}_last_hz_{case}']:g} Hz, "
                             f"not {edge:g}")
    micro = 1e-6
    folded = sampled_power((figures[f"above_uv_{case}"] * micro) ** 2, numerator, coefficients)
    cumulative = [0.0] + [(figures[f"band{index}_uv_{case}"] * micro) ** 2 for index in range(1, 5)]
    pieces = np.diff(cumulative)
    if np.any(pieces < 0):
        raise BenchError(f"case {case}: the band integrals fall with frequency")
    direct = float(np.dot(pieces, decade_weights(numerator, coefficients)))
    return folded, direct


def ota_parts(figures, coefficients):
    """In-band input power of OTA1 (case a), OTA2 integrating (case b) and the held output (case c)."""
    for name in ("cm_a_mv", "cm_b_mv", "cm_c_mv"):
        if abs(figures[name]) > mismatch.CM_LIMIT_MV:
            raise BenchError(f"{name} is {figures[name]:.1f} mV, beyond {mismatch.CM_LIMIT_MV} mV of VREF")
    cases = {"a": ota1_numerator(coefficients), "b": ota2_numerator(coefficients), "c": output_numerator(coefficients)}
    return {case: spectrum_power(figures, case, numerator, coefficients) for case, numerator in cases.items()}


def noise_bandwidth(figures, case):
    """Noise bandwidth in Hz of a case's loop, against its density near 2 MHz."""
    density = figures[f"density_nv_{case}"] * 1e-9
    if density <= 0:
        raise BenchError(f"case {case}: density is {density}")
    return (figures[f"total_uv_{case}"] * 1e-6) ** 2 / density ** 2


# Anti-aliasing filter

def noise_totals(text, section):
    """Every 'onoise_total_DEVICE = number' printed between 'noise totals SECTION' and the next end marker, in V."""
    lines = text.splitlines()
    marker = f"noise totals {section}"
    starts = [index for index, line in enumerate(lines) if line.strip() == marker]
    if len(starts) != 1:
        raise BenchError(f"the log has {len(starts)} '{marker}' sections")
    totals = {}
    for line in lines[starts[0] + 1:]:
        if line.strip() == "noise totals end":
            break
        match = TOTAL_LINE.match(line)
        if not match:
            continue
        name = match.group(1) or "total"
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"unparsed noise total of {name}: '{match.group(2)}'") from None
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"noise total of {name} is {value}")
        totals[name] = value
    else:
        raise BenchError(f"the '{marker}' section has no end")
    if "total" not in totals:
        raise BenchError(f"the '{marker}' section has no onoise_total")
    return totals


def device_power(totals, pattern):
    """Sum of squares of the totals of the whole devices that match a pattern, less their parts."""
    chosen = [name for name in totals if re.fullmatch(pattern, name)]
    if not chosen:
        raise BenchError(f"no device matches {pattern}")
    return sum(totals[name] ** 2 for name in chosen), chosen


POLY = r"r\.xaa\.xr[pn]\.r(body|head)"
SOURCE = r"rs[pn]"


def poly_ratios(band, resistance, kelvin):
    """Each poly resistor's in-band noise over sqrt(4kTR) of its measured value."""
    ratios = {}
    expected = math.sqrt(4 * BOLTZMANN * kelvin * resistance * (BAND_EDGES[-1] - BAND_EDGES[0]))
    for letter in "pn":
        power, _ = device_power(band, rf"r\.xaa\.xr{letter}\.r(body|head)")
        ratios[letter] = math.sqrt(power) / expected
    return ratios


def resistor_parts(text, resistance, kelvin):
    """In-band input power, V^2, of the poly resistors and of the 500 ohm source, and the poly check."""
    above = noise_totals(text, "above")
    band = noise_totals(text, "band")
    ratios = poly_ratios(band, resistance, kelvin)
    for letter, ratio in ratios.items():
        if not abs(ratio - 1) <= POLY_TOLERANCE:
            raise BenchError(f"the res_high_po on side {letter} makes {ratio:.3f} of 4kTR in the band")
    powers = {}
    for name, pattern in (("resistor", POLY), ("source", SOURCE)):
        above_power, _ = device_power(above, pattern)
        band_power, _ = device_power(band, pattern)
        powers[name] = above_power / HALF * BAND + band_power
    return powers, ratios


# Runs

def check_solver(log, name):
    """The log must show the sparse solver, because KLU gives wrong noise."""
    if "Using SPARSE" not in log or re.search(r"Using KLU", log):
        raise BenchError(f"{name} did not run on the sparse solver")


def simulate(deck, header, netlist, folder, names):
    """Run one deck on the sign-off models and cells, and return the figures asked for and the log."""
    log = decks.run(deck, header, netlist, folder, "noise")
    return decks.printed_values(log, names), log


def corner_kelvin():
    text = mismatch.environment("SIGNOFF_TEMP")
    try:
        return float(text) + 273.15
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {text!r}") from None


def figures(capacitances, ota, aa_log, resistance, kelvin):
    """Every printed figure, in uV rms unless named otherwise."""
    coefficients = model.Coefficients.from_capacitances(capacitances)
    ktc = ktc_parts(capacitances, kelvin)
    ota_powers = ota_parts(ota, coefficients)
    resistors, ratios = resistor_parts(aa_log, resistance, kelvin)

    ota_power = sum(ota_powers["a"]) + sum(ota_powers["b"])
    hold_power = sum(ota_powers["c"])
    ktc_power = sum(ktc.values())
    total = ktc_power + ota_power + hold_power + resistors["resistor"]

    def uv(power):
        return 1e6 * math.sqrt(power)

    results = {"input_uvrms": uv(total), "ktc_uvrms": uv(ktc_power), "ota_uvrms": uv(ota_power),
               "hold_uvrms": uv(hold_power), "resistor_uvrms": uv(resistors["resistor"]),
               "source_uvrms": uv(resistors["source"])}
    results.update({f"ktc_{part}_uvrms": uv(power) for part, power in ktc.items()})
    for name, case in (("ota1", "a"), ("ota2", "b")):
        folded, direct = ota_powers[case]
        results[f"{name}_uvrms"] = uv(folded + direct)
        results[f"{name}_folded_uvrms"] = uv(folded)
        results[f"{name}_band_uvrms"] = uv(direct)
        results[f"{name}_density_nv"] = ota[f"density_nv_{case}"]
        results[f"{name}_bandwidth_mhz"] = noise_bandwidth(ota, case) / 1e6
    results.update({f"poly_ratio_{letter}": ratio for letter, ratio in ratios.items()})
    results["r_side_ohm"] = resistance
    for name, value in results.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
    return results


def main():
    try:
        header = mismatch.environment("SIGNOFF_HEADER")
        netlist = mismatch.environment("SIGNOFF_NETLIST")
        folder = mismatch.environment("SIGNOFF_DIR")
        kelvin = corner_kelvin()
        print(f"noise: {os.environ.get('SIGNOFF_CORNER', 'no corner')} at {kelvin:.2f} K", file=sys.stderr)

        capacitances, _ = simulate(mismatch.CHARGES, header, netlist, folder, mismatch.CAPACITANCES)
        ota, ota_log = simulate(OTA_NOISE, header, netlist, folder, OTA_FIGURES)
        check_solver(ota_log, OTA_NOISE.name)
        aa, aa_log = simulate(AA_NOISE, header, netlist, folder, ["r_side_ohm", "above_last_hz", "band_last_hz"])
        check_solver(aa_log, AA_NOISE.name)
        for name, expected in (("above_last_hz", 0.66667e9), ("band_last_hz", BAND)):
            if not math.isclose(aa[name], expected, rel_tol=1e-4):
                raise BenchError(f"{AA_NOISE.name}: {name} is {aa[name]:g} Hz, not {expected:g}")
        results = figures(capacitances, ota, aa_log, aa["r_side_ohm"], kelvin)
    except (BenchError, model.ModelError) as error:
        print(f"error: noise: {error}")
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(ESTIMATE_NOTE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
