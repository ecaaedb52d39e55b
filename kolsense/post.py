"""Figures of the converter benches, read from the waveforms that each deck writes.

Run as `python3 -m kolsense.post BENCH` with SIGNOFF_DIR set to the run folder.
"""

import os
import sys

import numpy as np

from kolsense import measure

VOUT_TARGET = 3.3
CYCLES = 10
# cycles averaged at each end of the run that starts at the edge of the band
EDGE_CYCLES = 5
# the testbench's output capacitor
C_OUT = 4.7e-6


def clock_edges(data):
    """Rising edges of the testbench clock, at half its high level."""
    return measure.rising_edges(data["time"], data["clk"], data["clk"].max() / 2)


def clock_cycles(data, count=CYCLES):
    return measure.last_cycles(clock_edges(data), count)


def steady(folder):
    data = measure.read_wrdata(os.path.join(folder, "steady.dat"), ["clk", "vo", "il", "vi", "ii", "io"])
    time = data["time"]
    cycles = clock_cycles(data)
    return {
        "vout_err_pct": measure.deviation_pct(time, data["vo"], cycles, VOUT_TARGET),
        "vout_drift_mv": 1e3 * abs(measure.drift(time, data["vo"], cycles)),
        "vout_mean_v": measure.cycle_means(time, data["vo"], cycles).mean(),
        "ipk_jitter_pct": measure.peak_jitter_pct(time, data["il"], cycles),
        "il_peak_a": measure.cycle_peaks(time, data["il"], cycles).max(),
        "efficiency_pct": measure.efficiency_pct(time, data["vi"], data["ii"], data["vo"], data["io"], cycles,
                                                 C_OUT),
    }


def steady_edge(folder):
    """From the upper edge of the band: how far VOUT's cycle mean comes back, first cycles to last."""
    data = measure.read_wrdata(os.path.join(folder, "steady.dat"), ["clk", "vo", "il", "vc"])
    time = data["time"]
    edges = clock_edges(data)
    cycles = list(zip(edges[:-1], edges[1:]))
    if len(cycles) < 2 * EDGE_CYCLES:
        raise measure.MeasureError(f"only {len(cycles)} whole cycles, {2 * EDGE_CYCLES} needed")
    first = measure.cycle_means(time, data["vo"], cycles[:EDGE_CYCLES]).mean()
    last = measure.cycle_means(time, data["vo"], cycles[-EDGE_CYCLES:]).mean()
    return {
        "vout_return_mv": 1e3 * (first - last),
        "vout_end_pct": 100 * (last - VOUT_TARGET) / VOUT_TARGET,
        "il_peak_a": measure.cycle_peaks(time, data["il"], cycles[-EDGE_CYCLES:]).max(),
        "vc_end_v": measure.cycle_means(time, data["vc"], cycles[-EDGE_CYCLES:]).mean(),
    }


def startup(folder):
    data = measure.read_wrdata(os.path.join(folder, "startup.dat"), ["clk", "en", "vo", "vddc", "il", "gn"])
    time = data["time"]
    enable = measure.rising_edges(time, data["en"], data["en"].max() / 2)
    if len(enable) != 1:
        raise measure.MeasureError(f"{len(enable)} EN edges, one expected")
    t_enable = enable[0]
    settle = measure.settle_time(time, data["vo"], t_enable, VOUT_TARGET, 3, hold=20e-6)

    # not settled: the whole run after EN, which fails the row
    figures = {"settled": 0 if settle is None else 1}
    figures["settle_us"] = 1e6 * (time[-1] - t_enable if settle is None else settle)

    after = time >= t_enable
    figures["vout_peak_v"] = data["vo"][after].max()
    figures["vddc_min_v"] = data["vddc"][after].min()
    figures["il_peak_a"] = data["il"][after].max()

    # the low-side driver runs from VDDC, so its gate is high above half of VDDC
    edges = clock_edges(data)
    edges = edges[edges >= t_enable]
    if len(edges) < 2:
        raise measure.MeasureError("no whole clock cycle after EN")
    gate = data["gn"] - data["vddc"] / 2
    figures["duty_max"] = measure.cycle_duties(time, gate, 0.0, list(zip(edges[:-1], edges[1:]))).max()
    figures["vout_end_drift_mv"] = 1e3 * abs(measure.drift(time, data["vo"], clock_cycles(data)))
    return figures


def load_step(folder):
    """Ring ratio of the first (large) and the last (small) rising load step."""
    data = measure.read_wrdata(os.path.join(folder, "load_step.dat"), ["clk", "vo", "io"])
    time = data["time"]
    edges = clock_edges(data)

    # load steps: 1 mA in 0.1 us or faster, after the start-up ramp of the load
    events = [event for event in measure.step_events(time, data["io"], 1e4) if event[0] > 1e-6]
    rising = [index for index, event in enumerate(events) if event[3] > event[2]]
    if len(rising) < 2:
        raise measure.MeasureError(f"{len(rising)} rising load steps, two expected")

    ratios = []
    for index in (rising[0], rising[-1]):
        start = events[index][1]
        end = events[index + 1][0] if index + 1 < len(events) else time[-1]
        inside = edges[(edges >= start) & (edges <= end)]
        cycles = list(zip(inside[:-1], inside[1:]))
        if len(cycles) < 2 * CYCLES:
            raise measure.MeasureError(f"only {len(cycles)} cycles after the step at {start:.3g} s")
        ratios.append(measure.ring_ratio(time, data["vo"], start, cycles, cycles[-CYCLES:]))
    return {"ring_ratio": ratios}


# trim codes of the bias-current runs (offset/gain): mid codes, and one code below both, where nine
# of the eleven trim bits are high instead of two
BIAS_CODES = ("32_16", "31_15")


def bias_current(folder):
    """Controller bias at each trim code of the run, and the larger of them."""
    figures = {}
    for codes in BIAS_CODES:
        data = measure.read_wrdata(os.path.join(folder, f"bias_current_{codes}.dat"), ["clk", "gn", "iddc", "isns"])
        cycles = clock_cycles(data, 5)
        bias, off_time = measure.bias_current(data["time"], data["iddc"], data["isns"], data["gn"], cycles)
        figures[f"supply_{codes}_ua"] = 1e6 * bias
        figures[f"isns_off_{codes}_ua"] = 1e6 * off_time
    figures["supply_ua"] = max(figures[f"supply_{codes}_ua"] for codes in BIAS_CODES)
    return figures


BENCHES = {"steady": steady, "steady_edge": steady_edge, "startup": startup, "load_step": load_step, "bias_current": bias_current}


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            if not np.isfinite(item):
                raise measure.MeasureError(f"{name} is not finite")
            lines.append(f"{name} = {item:.6g}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m kolsense.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        print(format_figures(BENCHES[argv[1]](folder)))
    except measure.MeasureError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
