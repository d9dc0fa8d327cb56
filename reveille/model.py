"""Bit-line split at sense-enable and read-failure probability for each trim code at one corner."""

import argparse
import bisect
import json
import math
import sys

import numpy as np

from reveille.waveform import MeasureError

CODES = 8
BOLTZMANN = 1.380649e-23
# integration step of the bit-line and replica equations, well under the smallest trim step of 4 ps
TIME_STEP = 0.5e-12
# no read path here takes 20 ns, so a bit line that has not tripped by then is a wrong parameter
TIME_LIMIT = 20e-9
SIGMAS_SHIPPED = 6.0
# grid step of the cell's normal draw in the failure integral
DRAW_STEP = 0.25


class ModelError(MeasureError):
    pass


def positive(name, value):
    number = finite(name, value)
    if number <= 0:
        raise ModelError(f"{name} is {number!r}, and it must be above 0")
    return number


def finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is {value!r}, which is not a number") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is {number!r}, which is not finite")
    return number


def table(name, points, values, vdd, value_check=positive):
    """A table against bit-line voltage that covers 0 V to VDD in rising steps."""
    try:
        volts = [finite(f"{name} voltage", v) for v in points]
        amounts = [value_check(f"{name} at {v!r} V", x) for v, x in zip(points, values)]
    except TypeError:
        raise ModelError(f"{name} is not a pair of lists") from None
    if len(volts) < 2 or len(volts) != len(amounts):
        raise ModelError(f"{name} needs two or more points and one value for each")
    if any(b <= a for a, b in zip(volts, volts[1:])):
        raise ModelError(f"{name} voltages must rise")
    if volts[0] > 0.05 * vdd or volts[-1] < 0.95 * vdd:
        raise ModelError(f"{name} covers {volts[0]:.3g} V to {volts[-1]:.3g} V, not 0 V to VDD")
    return volts, amounts


def current_table(current, vdd):
    """Cell read current on a grid of bit-line voltage by word-line voltage, one row a word-line level."""
    try:
        word_line, rows = current["word_line_volts"], current["amps"]
        if not isinstance(rows, list) or len(rows) != len(word_line):
            raise ModelError("cell_current needs one row of currents for each word-line level")
        columns = [table(f"cell_current at word line {w!r} V", current["bit_line_volts"], row, vdd, non_negative)
                   for w, row in zip(word_line, rows)]
        levels, _ = table("cell_current word line", word_line, [1.0] * len(word_line), vdd)
    except (KeyError, TypeError):
        raise ModelError("cell_current is not a table of bit_line_volts, word_line_volts and amps") from None
    return columns[0][0], levels, [amounts for _, amounts in columns]


def non_negative(name, value):
    number = finite(name, value)
    if number < 0:
        raise ModelError(f"{name} is {number!r}, and it must not be below 0")
    return number


class Corner:
    """The model's parameters at one corner, as the datasheet names them."""

    def __init__(self, parameters):
        if not isinstance(parameters, dict):
            raise ModelError("the parameters are not a table of names")
        try:
            self.vdd = positive("vdd", parameters["vdd"])
            self.temperature = finite("temperature", parameters["temperature"])
            self.cell_voltage, self.word_line_voltage, self.cell_current = current_table(
                parameters["cell_current"], self.vdd)
            self.word_line_rise = positive("word_line_rise", parameters["word_line_rise"])
            self.cell_current_sigma = non_negative("cell_current_sigma", parameters["cell_current_sigma"])
            conductance = parameters["mux_conductance"]
            self.mux_voltage, self.mux_conductance = table(
                "mux_conductance", conductance["volts"], conductance["siemens"], self.vdd)
            self.bit_line_capacitance = positive("bit_line_capacitance", parameters["bit_line_capacitance"])
            self.data_line_capacitance = positive("data_line_capacitance", parameters["data_line_capacitance"])
            self.replica_cells = int(positive("replica_cells", parameters["replica_cells"]))
            self.trip_delay = positive("trip_delay", parameters["trip_delay"])
            delays = parameters["sae_delay"]
            if not isinstance(delays, list) or len(delays) != CODES:
                raise ModelError(f"sae_delay needs one delay for each of the {CODES} codes")
            self.sae_delay = [positive(f"sae_delay of code {c}", d) for c, d in enumerate(delays)]
            self.latch_offset_mean = finite("latch_offset_mean", parameters["latch_offset_mean"])
            self.latch_offset_sigma = positive("latch_offset_sigma", parameters["latch_offset_sigma"])
            self.latch_noise_rms = positive("latch_noise_rms", parameters["latch_noise_rms"])
        except KeyError as missing:
            raise ModelError(f"parameter {missing.args[0]} is missing") from None
        if self.cell_current[-1][-1] <= 0:
            raise ModelError("cell_current is 0 with both lines at VDD, so no bit line would move")
        if self.cell_current_sigma >= 0.5:
            raise ModelError(f"cell_current_sigma {self.cell_current_sigma:.3g} is not a relative spread")
        if self.latch_offset_sigma > 0.5 * self.vdd or self.latch_noise_rms > 0.5 * self.vdd:
            raise ModelError("latch offset or noise is a sizeable part of VDD, which is no latch input")


def interpolate(points, values, x):
    if x <= points[0]:
        return values[0]
    if x >= points[-1]:
        return values[-1]
    i = bisect.bisect_right(points, x)
    share = (x - points[i - 1]) / (points[i] - points[i - 1])
    return values[i - 1] + share * (values[i] - values[i - 1])


def cell_current(corner, bit_line, word_line, scale=1.0):
    """Read current into the cell at these line voltages, zero with the bit line at or below 0 V."""
    if bit_line <= 0:
        return 0.0
    levels = corner.word_line_voltage
    i = min(max(bisect.bisect_right(levels, word_line), 1), len(levels) - 1)
    low = interpolate(corner.cell_voltage, corner.cell_current[i - 1], bit_line)
    high = interpolate(corner.cell_voltage, corner.cell_current[i], bit_line)
    share = min(max((word_line - levels[i - 1]) / (levels[i] - levels[i - 1]), 0.0), 1.0)
    return scale * (low + share * (high - low))


def word_line(corner, time):
    """The word line as a linear ramp from 0 V to VDD that passes VDD/2 at time 0."""
    return min(max(corner.vdd / 2 + corner.vdd * time / corner.word_line_rise, 0.0), corner.vdd)


def mux_conductance(corner, volts):
    return interpolate(corner.mux_voltage, corner.mux_conductance, volts)


def column_step(corner, time, bit_line, data_line, cells, scale):
    """Rates of the bit line, discharged by its cells, and of the data line behind the mux leg."""
    through_mux = mux_conductance(corner, bit_line) * (bit_line - data_line)
    read = cells * cell_current(corner, bit_line, word_line(corner, time), scale)
    return -(read + through_mux) / corner.bit_line_capacitance, through_mux / corner.data_line_capacitance


def discharge(corner, times, cells=1, scale=1.0, until=None):
    """Bit line and data line from the start of the word line's rise, by second-order Runge-Kutta.

    Times count from the word line's pass through VDD/2. Returns (bit line, data line) at each of
    the rising times, or with until set, the time at which the bit line first falls to that level."""
    time, bit_line, data_line = -corner.word_line_rise / 2, corner.vdd, corner.vdd
    states = []
    for stop in times:
        while time < stop:
            step = min(TIME_STEP, stop - time)
            k1 = column_step(corner, time, bit_line, data_line, cells, scale)
            k2 = column_step(corner, time + step, bit_line + step * k1[0], data_line + step * k1[1], cells, scale)
            next_bit_line = max(bit_line + step * (k1[0] + k2[0]) / 2, 0.0)
            next_data_line = data_line + step * (k1[1] + k2[1]) / 2
            if until is not None and next_bit_line <= until:
                return time + (bit_line - until) / (bit_line - next_bit_line) * step
            time, bit_line, data_line = time + step, next_bit_line, next_data_line
        states.append((bit_line, data_line))
    if until is not None:
        raise ModelError(f"the bit line does not reach {until:.3g} V within {times[-1] * 1e9:.3g} ns")
    return states


def replica_half_time(corner):
    """The replica bit line, k cells on a column's load, reaches VDD/2 this long after the word line."""
    return discharge(corner, [TIME_LIMIT], cells=corner.replica_cells, until=corner.vdd / 2)


def replica_slope(corner):
    """The replica bit line's rate of fall through VDD/2, in V/s, over a tenth of VDD."""
    early = discharge(corner, [TIME_LIMIT], cells=corner.replica_cells, until=0.55 * corner.vdd)
    late = discharge(corner, [TIME_LIMIT], cells=corner.replica_cells, until=0.45 * corner.vdd)
    return 0.1 * corner.vdd / (late - early)


def sense_times(corner):
    half = replica_half_time(corner)
    return [half + corner.trip_delay + delay for delay in corner.sae_delay]


def splits(corner, scale=1.0):
    """(bit-line split, data-line split) at SAE for each code, the precharged side held at VDD."""
    times = sense_times(corner)
    order = sorted(range(CODES), key=lambda code: times[code])
    states = discharge(corner, [times[code] for code in order], scale=scale)
    found = [None] * CODES
    for code, (bit_line, data_line) in zip(order, states):
        found[code] = (corner.vdd - bit_line, corner.vdd - data_line)
    return found


def log_tail(z):
    """log of the standard normal tail beyond z, kept finite far out in the tail."""
    if z < 30:
        return math.log(0.5 * math.erfc(z / math.sqrt(2)))
    return -z * z / 2 - math.log(z * math.sqrt(2 * math.pi)) + math.log1p(-1 / (z * z))


def failure_log10(corner):
    """log10 of the probability that one read fails, for each code.

    The read fails when the data-line split, with the cell's current drawn from its spread,
    is below the latch's offset plus its input noise. The cell's draw is integrated out on
    a grid of its normal variable, with the latch's tail in closed form for each draw."""
    spread = math.hypot(corner.latch_offset_sigma, corner.latch_noise_rms)
    # the grid reaches past the draw that leaves the cell no current, where every read fails
    lowest = -8.0 if corner.cell_current_sigma == 0 else min(-8.0, -1.0 / corner.cell_current_sigma - 1.0)
    draws = np.arange(lowest, 8.0 + DRAW_STEP / 2, DRAW_STEP)
    weight = math.log(draws[1] - draws[0]) - math.log(math.sqrt(2 * math.pi))
    terms = [[] for _ in range(CODES)]
    for draw in draws:
        scale = 1.0 + draw * corner.cell_current_sigma
        found = splits(corner, scale) if scale > 0 else [(0.0, 0.0)] * CODES
        for code, (_, data_split) in enumerate(found):
            margin = (data_split - abs(corner.latch_offset_mean)) / spread
            terms[code].append(weight - draw * draw / 2 + log_tail(margin))
    results = []
    for code_terms in terms:
        top = max(code_terms)
        results.append((top + math.log(sum(math.exp(t - top) for t in code_terms))) / math.log(10))
    return results


def required_split(corner, sigmas=SIGMAS_SHIPPED):
    """Data-line split that a die with its latch offset at this many sigmas needs."""
    return abs(corner.latch_offset_mean) + sigmas * math.hypot(corner.latch_offset_sigma, corner.latch_noise_rms)


def predict(corner):
    half = replica_half_time(corner)
    times = sense_times(corner)
    failures = failure_log10(corner)
    rows = []
    for code, (bit_split, data_split) in enumerate(splits(corner)):
        rows.append({"code": code, "replica_half_ns": half * 1e9, "sae_ns": times[code] * 1e9,
                     "bit_line_split_mv": bit_split * 1e3, "data_line_split_mv": data_split * 1e3,
                     "failure_log10": failures[code]})
    return rows


def split_error_pct(predicted, measured):
    """Worst relative error of the predicted split over the codes, in either direction."""
    if len(predicted) != len(measured) or not predicted:
        raise ModelError(f"{len(predicted)} predicted splits against {len(measured)} measured")
    worst = 0.0
    for code, (model, transistors) in enumerate(zip(predicted, measured)):
        model = finite(f"predicted split of code {code}", model)
        transistors = positive(f"measured split of code {code}", transistors)
        worst = max(worst, abs(model - transistors) / transistors * 100)
    return worst


def noise_rms(frequencies, density, band_edge):
    """Input noise in volts rms: the density in V/sqrt(Hz) integrated from the first point to band_edge."""
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2:
        raise ModelError("the noise density needs two or more frequencies and one value for each")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(s)):
        raise ModelError("the noise density holds a value that is not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ModelError("the noise frequencies must be above 0 and rise")
    if np.any(s <= 0):
        raise ModelError("the noise density is 0 or below somewhere, which no circuit gives")
    edge = positive("noise band edge", band_edge)
    if not f[0] < edge <= f[-1]:
        raise ModelError(f"the band edge {edge:.3g} Hz lies outside the noise run's {f[0]:.3g} to {f[-1]:.3g} Hz")
    inside = f <= edge
    grid = np.append(f[inside], edge)
    power = np.append(s[inside] ** 2, np.interp(edge, f, s ** 2))
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid))))


def thermal_floor(capacitance, temperature_c):
    """sqrt(kT/C), the least noise a node of this capacitance can hold."""
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / positive("capacitance", capacitance))


def load(path):
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read the model parameters: {error}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not a parameter file: {error}") from None
    return Corner(parameters)


def main():
    parser = argparse.ArgumentParser(description="Split at SAE and read-failure probability for each trim code")
    parser.add_argument("parameters", help="parameter file that the model bench writes at one corner")
    arguments = parser.parse_args()
    try:
        corner = load(arguments.parameters)
        print("code  replica_half_ns  sae_ns  bit_line_split_mv  data_line_split_mv  failure_log10")
        for row in predict(corner):
            print(f"{row['code']:4d}  {row['replica_half_ns']:15.4f}  {row['sae_ns']:6.4f}  "
                  f"{row['bit_line_split_mv']:17.1f}  {row['data_line_split_mv']:18.1f}  {row['failure_log10']:13.1f}")
        print(f"required data-line split at {SIGMAS_SHIPPED:g} sigma: {required_split(corner) * 1e3:.1f} mV")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
