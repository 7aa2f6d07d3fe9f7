"""Figures of the whole-filter benches from their waveforms"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure

FCLK = 4e6 / 3
PERIOD = 1 / FCLK
RIPPLE = FCLK / 8
VREF = 0.9


def middle(signal):
    """Half the swing of a logic signal, which follows the corner's supply."""
    return 0.5 * (signal.min() + signal.max())


def strobe_samples(data):
    """The differential output at each rising clock edge, the end of phi1."""
    instants = measure.strobes(data["time"], data["v(clk)"], middle(data["v(clk)"]))
    return instants, measure.sample(data["time"], data["vout"], instants)


def step(folder):
    """Gain, overshoot and delay of the step that the deck applies at the source."""
    data = measure.read_wrdata(folder / "step.txt", ["vout", "v(clk)", "vcm", "vin"])
    time, source = data["time"], data["vin"]
    edges = measure.crossings(time, source - middle(source), 0.0, rising=source[-1] > source[0])
    if edges.size != 1 or abs(source[-1] - source[0]) < 1e-3:
        raise measure.MeasureError(f"expected one input step, found {edges.size}")
    step_time = edges[0]
    size = measure.average(time, source, time[-1] - 20e-6, time[-1]) - measure.average(time, source, 0, step_time - 1e-6)
    instants, values = strobe_samples(data)
    figures = measure.step_response(instants, values, time, data["vout"], step_time, size)
    figures["out_cm_mv"] = 1e3 * measure.average(time, data["vcm"], step_time - 20e-6, step_time)
    return figures


def ripple(folder, start=100e-6, periods=96):
    """Attenuation at fclk/8 of the continuous output over 96 clock periods from 100 us, against the run's DC gain.

    The DC gain is the output's mean over the input's mean in the same window, so an output offset of 1 mV on the
    200 mV of a 40 mV input moves the figure by about 0.04 dB. The same figures from the strobe samples follow.
    """
    data = measure.read_wrdata(folder / "ripple.txt", ["vout", "v(clk)", "vin"])
    cycles = periods // 8
    out_mean, out_tone = measure.tone(data["time"], data["vout"], RIPPLE, start, cycles)
    in_mean, in_tone = measure.tone(data["time"], data["vin"], RIPPLE, start, cycles)
    if abs(in_mean) < 1e-3 or abs(in_tone) < 1e-3:
        raise measure.MeasureError("the input carries no DC or no ripple")

    # Take the strobe samples over the same window
    instants, values = strobe_samples(data)
    inside = (instants > start) & (instants < start + periods * PERIOD)
    if np.count_nonzero(inside) != periods:
        raise measure.MeasureError(f"expected {periods} strobes in the window, found {np.count_nonzero(inside)}")
    strobe_mean, strobe_tone = measure.sampled_tone(values[inside], cycles)
    strobe_in_mean, strobe_in_tone = measure.sampled_tone(measure.sample(data["time"], data["vin"], instants[inside]), cycles)

    figures = {}
    for name, (mean, phasor), (source_mean, source_phasor) in (
            ("", (out_mean, out_tone), (in_mean, in_tone)),
            ("_strobe", (strobe_mean, strobe_tone), (strobe_in_mean, strobe_in_tone))):
        dc_gain = mean / source_mean
        ripple_gain = abs(phasor) / abs(source_phasor)
        figures[f"atten{name}_db"] = 20 * math.log10(abs(dc_gain) / max(ripple_gain, 1e-12))
        figures[f"dc_gain{name}"] = dc_gain
    return figures


def testmode(folder):
    """Test-path and normal-path gains separated by superposition.

    The deck raises TEST on a falling clock edge with INJ low, which puts -VREF/30 of equivalent differential input
    onto the filter, and applies a normal-path step at the same instant. POR_N rises some periods later, and the
    sequencer toggles INJ 128 clock periods after that (+2 VREF/30) and again 128 periods later. Settled outputs before
    each toggle give both gains. The output at the last strobe before POR_N rises, against the two paths' step
    responses, gives the share of the injection that acts while POR_N is low.
    """
    data = measure.read_wrdata(folder / "testmode.txt", ["vout", "v(clk)", "v(test)", "v(inj)", "v(vref)", "vin", "v(strobe)",
                                                         "v(xdut.phi2)", "v(pordrive)"])
    time = data["time"]
    instants, values = strobe_samples(data)
    rises = measure.crossings(time, data["v(test)"], middle(data["v(test)"]), True)
    inj_level = middle(data["v(inj)"])
    toggles = np.sort(np.concatenate([measure.crossings(time, data["v(inj)"], inj_level, True),
                                      measure.crossings(time, data["v(inj)"], inj_level, False)]))
    if rises.size != 1:
        raise measure.MeasureError(f"TEST rose {rises.size} times; once is needed")
    if toggles.size < 2:
        raise measure.MeasureError(f"INJ toggled {toggles.size} times; two are needed")
    start, first, second = rises[0], toggles[0], toggles[1]
    releases = measure.crossings(time, data["v(pordrive)"], middle(data["v(pordrive)"]), True)
    if releases.size != 1 or not start < releases[0] < first:
        raise measure.MeasureError("POR_N must rise once, after TEST rises and before INJ first toggles")
    release = releases[0]
    window = 8
    initial = values[instants < start][-window:]
    low = values[instants < first][-window:]
    high = values[instants < second][-window:]
    if initial.size < window:
        raise measure.MeasureError("too few strobes before TEST rises")
    vref = measure.average(time, data["v(vref)"], first - 20e-6, first)
    level = vref / 30
    normal_step = measure.average(time, data["vin"], first - 20e-6, first) - measure.average(time, data["vin"], 0, start - PERIOD)
    if abs(normal_step) < 1e-3:
        raise measure.MeasureError("the normal-path step is missing")
    offset, settled_low, settled_high = initial.mean(), low.mean() - initial.mean(), high.mean() - initial.mean()

    # Separate the two paths
    test_gain = (settled_high - settled_low) / (2 * level)
    normal_gain = (settled_high + settled_low) / (2 * normal_step)
    figures = {"test_gain": test_gain, "normal_gain": normal_gain,
               "gain_match_pct": 100 * abs(test_gain - normal_gain) / abs(normal_gain)}

    # Compare normalised step responses sample by sample
    count = 64
    test_response = (values[instants > first][:count] - offset - settled_low) / (settled_high - settled_low)
    mixed = values[instants > start][:count] - offset
    if test_response.size < count or mixed.size < count:
        raise measure.MeasureError("too few strobes for the sample-by-sample comparison")
    normal_response = (mixed + level * test_gain * test_response) / (normal_step * normal_gain)
    figures["step_match_pct"] = 100 * np.max(np.abs(normal_response - test_response))

    # Share of the injection at the last strobe before POR_N rises
    held = np.count_nonzero((instants > start) & (instants < release))
    if held < 1:
        raise measure.MeasureError("no strobe falls between TEST's rise and POR_N's")
    response = test_response[held - 1]
    injected = level * test_gain * response
    if abs(injected) < 1e-4:
        raise measure.MeasureError("the injection has not moved the output by POR_N's rise")
    without = normal_step * normal_gain * response
    figures["por_injection_pct"] = 100 * (without - mixed[held - 1]) / injected

    # Time STROBE's fall against the end of phi1, and INJ against the start of phi1
    falls = measure.crossings(time, data["v(strobe)"], middle(data["v(strobe)"]), False)
    clock_falls = measure.crossings(time, data["v(clk)"], middle(data["v(clk)"]), False)
    if falls.size < 1:
        raise measure.MeasureError("STROBE never falls")
    figures["strobe_lag_ns"] = 1e9 * max(nearest(fall, instants) for fall in falls)

    # Time the nearest rise of phi2, which closes the output hold, against each STROBE fall
    phi2_rises = measure.crossings(time, data["v(xdut.phi2)"], middle(data["v(xdut.phi2)"]), True)
    if phi2_rises.size < 1:
        raise measure.MeasureError("phi2 never rises")
    figures["strobe_lead_ns"] = 1e9 * min(closest(fall, phi2_rises) for fall in falls)
    figures["inj_lag_ns"] = 1e9 * max(nearest(toggle, clock_falls) for toggle in toggles)
    return figures


def closest(event, edges):
    """Time of the edge nearest to an event, from the event; negative if that edge comes first."""
    return edges[np.argmin(np.abs(edges - event))] - event


def nearest(event, edges):
    """Delay of an event after the last edge before it; negative if it comes before every edge."""
    before = edges[edges <= event]
    return event - before[-1] if before.size else -math.inf


def supply(folder):
    data = measure.read_wrdata(folder / "supply.txt", ["i(vsupply)"])
    end = data["time"][-1]
    current = -measure.average(data["time"], data["i(vsupply)"], end - 20 * PERIOD, end)
    return {"idd_ua": current * 1e6}


def hall(folder, periods=96):
    """Full-scale gain from a field reversal, on strobe samples averaged over one ripple period, and the offset
    ripple left at fclk/8 over the last 96 clock periods against that gain."""
    data = measure.read_wrdata(folder / "hall.txt", ["vout", "v(clk)", "vhall", "vin"])
    instants, values = strobe_samples(data)
    reversal = 100e-6
    end = data["time"][-1]
    before = values[(instants > reversal - 8 * PERIOD) & (instants < reversal)]
    after = values[(instants > end - 8 * PERIOD)]
    if before.size != 8 or after.size != 8:
        raise measure.MeasureError("expected a whole ripple period of strobes before the reversal and at the end")
    field_before = measure.average(data["time"], data["vhall"], reversal - 8 * PERIOD, reversal)
    field_after = measure.average(data["time"], data["vhall"], end - 8 * PERIOD, end)
    if abs(field_after - field_before) < 1e-3:
        raise measure.MeasureError("the Hall field does not reverse")
    gain = (after.mean() - before.mean()) / (field_after - field_before)

    # Take the ripple at fclk/8 from the demodulated input and from the continuous output
    start = end - periods * PERIOD
    _, out_tone = measure.tone(data["time"], data["vout"], RIPPLE, start, periods // 8)
    _, in_tone = measure.tone(data["time"], data["vin"], RIPPLE, start, periods // 8)
    if abs(in_tone) < 1e-3:
        raise measure.MeasureError("the demodulated input carries no ripple at fclk/8")
    residue = 20 * math.log10(abs(gain) * abs(in_tone) / max(abs(out_tone), 1e-15))
    return {"gain": gain, "ripple_residue_db": residue}


STARTUP_CASES = ("vref_first", "together")
STARTUP_RAMP = (5e-6, 15e-6)
STARTUP_BANDS = {"ib1": 1.5e-3, "ib2": 1.5e-3, "outcm": 5e-3, "firstcm": 5e-3, "vout": 4e-3}
STARTUP_FINAL = 8
STARTUP_DEAD = 50e-3
UNSETTLED_US = 1e3


def settling_time(instants, values, band, start):
    """Time from start until every later sample lies within band of the final value, the mean of the last samples.

    A record whose last samples are not all within band of that mean has not settled, and reads UNSETTLED_US."""
    final = values[-STARTUP_FINAL:].mean()
    outside = np.abs(values - final) > band
    if outside[-STARTUP_FINAL:].any():
        return UNSETTLED_US, final
    late = np.nonzero(outside)[0]
    settled_at = instants[late[-1] + 1] if late.size else instants[0]
    return max(0.0, (settled_at - start) * 1e6), final


def startup_case(folder, case):
    """Settling time of one whole-filter case and the standing offsets of both integrators' output common modes.

    Every quantity is sampled at the strobes after the supply ramp and must stay within its band of its own final
    value: the OTA bias pins within 1.5 mV (2% of their current), both output common modes within 5 mV, and the
    held differential output, with the input at rest, within 4 mV (1% of full scale). A case whose common modes end
    more than 50 mV from VREF has not started and reads UNSETTLED_US."""
    names = list(STARTUP_BANDS)
    data = measure.read_wrdata(folder / f"startup_{case}.txt", ["clk"] + names)
    ramp_end = STARTUP_RAMP[1]
    instants = measure.strobes(data["time"], data["clk"], middle(data["clk"]))
    instants = instants[instants > ramp_end]
    if instants.size < 2 * STARTUP_FINAL:
        raise measure.MeasureError(f"{case}: too few strobes after the supply ramp")
    times, finals = [], {}
    for name in names:
        values = measure.sample(data["time"], data[name], instants)
        time, finals[name] = settling_time(instants, values, STARTUP_BANDS[name], ramp_end)
        times.append(time)
    offsets = [1e3 * (finals[name] - VREF) for name in ("outcm", "firstcm")]
    started = all(abs(offset) <= 1e3 * STARTUP_DEAD for offset in offsets)
    return (max(times) if started else UNSETTLED_US), offsets


def startup(folder):
    """Start-up times of the bias alone and of the whole filter in both supply sequences, the standing offsets of
    the output common modes, and the current that VREF drives into the unpowered filter."""
    times, offsets = [], []
    for case in STARTUP_CASES:
        time, case_offsets = startup_case(folder, case)
        times.append(time)
        offsets += case_offsets

    # Average the VREF current while VDD is still at 0 V, clear of the first microsecond and of the ramp
    data = measure.read_wrdata(folder / "startup_vref_first.txt", ["iref"])
    vref_current = measure.average(data["time"], data["iref"], 1e-6, STARTUP_RAMP[0] - 1e-6)

    # Keep the bias-alone figures that the deck printed, since these replace its values
    alone = deck_values(folder / "run.log", "time_us")
    if len(alone) != 2:
        raise measure.MeasureError(f"the deck printed {len(alone)} bias start-up times; two are expected")
    return {"time_us": alone + times, "cm_offset_mv": offsets, "vref_first_ua": vref_current * 1e6}


def deck_values(log, name):
    """Values that the deck printed as 'name = number'."""
    if not log.is_file():
        raise measure.MeasureError(f"{log} is missing")
    found = []
    for line in log.read_text(errors="replace").split("\n"):
        words = line.split("=")
        if len(words) == 2 and words[0].strip() == name:
            try:
                found.append(float(words[1]))
            except ValueError:
                raise measure.MeasureError(f"{log}: unparsed value in '{line.strip()}'") from None
    return found


BENCHES = {"step": step, "ripple": ripple, "testmode": testmode, "supply": supply, "hall": hall, "startup": startup}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(arguments)
    print(f"post: {options.bench} from {options.folder}", file=sys.stderr)
    try:
        figures = BENCHES[options.bench](Path(options.folder))
    except measure.MeasureError as error:
        print(f"error: {options.bench}: {error}")
        return 1
    for name, value in figures.items():
        for one in value if isinstance(value, list) else [value]:
            print(f"{name} = {one:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
