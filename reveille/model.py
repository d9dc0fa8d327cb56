"""Bit-line split at sense-enable and the die's read-failure probability for each trim code at one corner."""

import argparse
import bisect
import json
import math
import statistics
import sys

import numpy as np

from reveille.waveform import MeasureError

CODES = 8
BOLTZMANN = 1.380649e-23
# integration step of the bit-line and replica equations, well under the smallest trim step of 4 ps
TIME_STEP = 0.5e-12
# no read path here takes 20 ns, so a bit line that has not tripped by then is a wrong parameter
TIME_LIMIT = 20e-9
# the 6-sigma die of the trim guard
SIGMAS_SHIPPED = 6.0

# die make-up
LATCHES = 4
CELLS_PER_LATCH = 64
# Each cell is read as a 0 through one half and as a 1 through the other, and the latch's offset
# helps one polarity and hurts the other, so a latch judges two independent halves of every cell.
HALVES_PER_LATCH = 2 * CELLS_PER_LATCH
# the replica path's spread is one draw a die
REPLICA_DRAWS = 1

# The die's yield is set at 3 sigma, one die in 741 worse. The fitted distributions come from 40
# mismatch samples and are trusted out to 6 sigma, and past that only a bound is given.
YIELD_SIGMA = 3.0
FITTED_SIGMA = 6.0
DRAW_STEP = 0.25
# the thermal noise allowance covers 1e16 reads, about six years of reads at 50 MHz
READS = 1e16

NORMAL = statistics.NormalDist()


class ModelError(MeasureError):
    pass


def positive(name, value):
    number = finite(name, value)
    if number <= 0:
        raise ModelError(f"{name} is {number!r}, and it must be above 0")
    return number


def finite(name, value):
    if isinstance(value, bool):
        raise ModelError(f"{name} is {value!r}, which is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is {value!r}, which is not a number") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is {number!r}, which is not finite")
    return number


def non_negative(name, value):
    number = finite(name, value)
    if number < 0:
        raise ModelError(f"{name} is {number!r}, and it must not be below 0")
    return number


def relative_spread(name, value):
    number = non_negative(name, value)
    if number >= 1.0:
        raise ModelError(f"{name} is {number:.3g}, which is not a relative spread")
    return number


def rising(name, points, vdd, whole_range):
    try:
        volts = [finite(f"{name} voltage", v) for v in points]
    except TypeError:
        raise ModelError(f"{name} voltages are not a list") from None
    if len(volts) < 2:
        raise ModelError(f"{name} needs two or more points")
    if any(b <= a for a, b in zip(volts, volts[1:])):
        raise ModelError(f"{name} voltages must rise")
    if whole_range and (volts[0] > 0.05 * vdd or volts[-1] < 0.95 * vdd):
        raise ModelError(f"{name} covers {volts[0]:.3g} V to {volts[-1]:.3g} V, not 0 V to VDD")
    if volts[0] < -0.05 * vdd or volts[-1] > 1.05 * vdd:
        raise ModelError(f"{name} reaches outside 0 V to VDD")
    return volts


def table(name, points, values, vdd, value_check=positive):
    """A table against bit-line voltage that covers 0 V to VDD in rising steps."""
    volts = rising(name, points, vdd, True)
    try:
        amounts = [value_check(f"{name} at {v!r} V", x) for v, x in zip(points, values)]
    except TypeError:
        raise ModelError(f"{name} is not a pair of lists") from None
    if len(volts) != len(amounts):
        raise ModelError(f"{name} needs one value for each point")
    return volts, amounts


def grid(name, data, key, vdd, value_check, whole_range):
    """A table on bit-line voltage by word-line voltage, one row a word-line level."""
    try:
        bit_line = rising(f"{name} bit line", data["bit_line_volts"], vdd, whole_range)
        word_line = rising(f"{name} word line", data["word_line_volts"], vdd, whole_range)
        rows = data[key]
        if not isinstance(rows, list) or len(rows) != len(word_line):
            raise ModelError(f"{name} needs one row of {key} for each word-line level")
        values = []
        for w, row in zip(word_line, rows):
            if not isinstance(row, list) or len(row) != len(bit_line):
                raise ModelError(f"{name} at word line {w!r} V needs one value for each bit-line level")
            values.append([value_check(f"{name} at word line {w!r} V", x) for x in row])
    except (KeyError, TypeError):
        raise ModelError(f"{name} is not a table of bit_line_volts, word_line_volts and {key}") from None
    return np.array(bit_line), np.array(word_line), np.array(values)


class Corner:
    """The model's parameters at one corner, as the datasheet names them."""

    def __init__(self, parameters):
        if not isinstance(parameters, dict):
            raise ModelError("the parameters are not a table of names")
        try:
            self.vdd = positive("vdd", parameters["vdd"])
            self.temperature = finite("temperature", parameters["temperature"])
            self.cell_voltage, self.word_line_voltage, self.cell_current = grid(
                "cell_current", parameters["cell_current"], "amps", self.vdd, non_negative, True)
            self.spread_voltage, self.spread_word_line, self.cell_spread = grid(
                "cell_current_spread", parameters["cell_current_spread"], "relative", self.vdd,
                relative_spread, False)
            self.word_line_rise = positive("word_line_rise", parameters["word_line_rise"])
            self.replica_word_line_rise = positive("replica_word_line_rise", parameters["replica_word_line_rise"])
            self.replica_word_line_lag = finite("replica_word_line_lag", parameters["replica_word_line_lag"])
            conductance = parameters["mux_conductance"]
            self.mux_voltage, self.mux_conductance = table(
                "mux_conductance", conductance["volts"], conductance["siemens"], self.vdd)
            self.bit_line_capacitance = positive("bit_line_capacitance", parameters["bit_line_capacitance"])
            self.data_line_capacitance = positive("data_line_capacitance", parameters["data_line_capacitance"])
            self.replica_bit_line_capacitance = positive("replica_bit_line_capacitance",
                                                         parameters["replica_bit_line_capacitance"])
            self.replica_data_line_capacitance = positive("replica_data_line_capacitance",
                                                          parameters["replica_data_line_capacitance"])
            # share of the falling line's swing that the held line of its pair follows through coupling
            self.bit_line_sag = relative_spread("bit_line_sag", parameters["bit_line_sag"])
            self.data_line_sag = relative_spread("data_line_sag", parameters["data_line_sag"])
            self.replica_cells = int(positive("replica_cells", parameters["replica_cells"]))
            self.trip_delay = positive("trip_delay", parameters["trip_delay"])
            self.sae_delay = self.per_code("sae_delay", parameters["sae_delay"], positive)
            self.timing_sigma = self.per_code("timing_sigma", parameters["timing_sigma"], non_negative)
            self.latch_offset_mean = finite("latch_offset_mean", parameters["latch_offset_mean"])
            self.latch_offset_sigma = positive("latch_offset_sigma", parameters["latch_offset_sigma"])
            self.latch_hysteresis = finite("latch_hysteresis", parameters["latch_hysteresis"])
            # the latch's noise comes from .noise at a held bias, with no periodic noise analysis
            # behind it, so it is an estimate and is named so wherever it is used
            self.latch_noise_estimate = positive("latch_noise_estimate_rms", parameters["latch_noise_estimate_rms"])
        except (KeyError, TypeError) as missing:
            raise ModelError(f"parameter {missing.args[0]} is missing") from None
        if self.cell_current[-1][-1] <= 0:
            raise ModelError("cell_current is 0 with both lines at VDD, so no bit line would move")
        if max(self.latch_offset_sigma, self.latch_noise_estimate, abs(self.latch_hysteresis)) > 0.5 * self.vdd:
            raise ModelError("latch offset, hysteresis or noise is a sizeable part of VDD, which is no latch input")
        if max(self.timing_sigma) > 0.5 * min(self.sae_delay):
            raise ModelError("timing_sigma is a sizeable part of the sense-enable delay, which is no spread")

    @staticmethod
    def per_code(name, values, check):
        if not isinstance(values, list) or len(values) != CODES:
            raise ModelError(f"{name} needs one value for each of the {CODES} codes")
        return [check(f"{name} of code {c}", v) for c, v in enumerate(values)]


def on_grid(bit_voltages, word_voltages, rows, bit_line, word_line):
    """Bilinear reading of a table at one word-line level and an array of bit-line levels."""
    i = min(max(bisect.bisect_right(word_voltages, word_line), 1), len(word_voltages) - 1)
    low = np.interp(bit_line, bit_voltages, rows[i - 1])
    high = np.interp(bit_line, bit_voltages, rows[i])
    share = min(max((word_line - word_voltages[i - 1]) / (word_voltages[i] - word_voltages[i - 1]), 0.0), 1.0)
    return low + share * (high - low)


def cell_current(corner, bit_line, word_line, draw=0.0, cells=1):
    """Read current of cells in parallel whose summed current lies draw sigma from nominal, zero at 0 V.

    The spread is read at the same bias as the current, so a draw moves the current by the
    relative sigma of that point of the read."""
    bit_line = np.asarray(bit_line, dtype=float)
    nominal = on_grid(corner.cell_voltage, corner.word_line_voltage, corner.cell_current, bit_line, word_line)
    spread = on_grid(corner.spread_voltage, corner.spread_word_line, corner.cell_spread, bit_line, word_line)
    current = cells * nominal * (1.0 + np.asarray(draw) * spread / math.sqrt(cells))
    return np.where(bit_line > 0, np.maximum(current, 0.0), 0.0)


def word_line(corner, time, replica=False):
    """The word line as a linear ramp from 0 V to VDD that passes VDD/2 at time 0, or the replica's
    word line, which passes VDD/2 its lag later."""
    if replica:
        return min(max(corner.vdd / 2 + corner.vdd * (time - corner.replica_word_line_lag)
                       / corner.replica_word_line_rise, 0.0), corner.vdd)
    return min(max(corner.vdd / 2 + corner.vdd * time / corner.word_line_rise, 0.0), corner.vdd)


def mux_conductance(corner, volts):
    return np.interp(volts, corner.mux_voltage, corner.mux_conductance)


def column_step(corner, time, bit_line, data_line, draws, cells, replica=False):
    """Rates of the bit line, discharged by its cells, and of the data line behind the mux leg."""
    through_mux = mux_conductance(corner, bit_line) * (bit_line - data_line)
    read = cell_current(corner, bit_line, word_line(corner, time, replica), draws, cells)
    if replica:
        return (-(read + through_mux) / corner.replica_bit_line_capacitance,
                through_mux / corner.replica_data_line_capacitance)
    return -(read + through_mux) / corner.bit_line_capacitance, through_mux / corner.data_line_capacitance


def trajectories(corner, draws, stop, cells=1):
    """Bit line and data line of each draw from the start of the word line's rise to stop, by
    second-order Runge-Kutta. Times count from the word line's pass through VDD/2.

    Returns the times and, for each, the bit lines and data lines of every draw."""
    draws = np.atleast_1d(np.asarray(draws, dtype=float))
    time = -corner.word_line_rise / 2
    bit_line, data_line = np.full(draws.shape, corner.vdd), np.full(draws.shape, corner.vdd)
    times, bits, datas = [time], [bit_line], [data_line]
    while time < stop:
        step = min(TIME_STEP, stop - time)
        k1 = column_step(corner, time, bit_line, data_line, draws, cells)
        k2 = column_step(corner, time + step, bit_line + step * k1[0], data_line + step * k1[1], draws, cells)
        bit_line = np.maximum(bit_line + step * (k1[0] + k2[0]) / 2, 0.0)
        data_line = data_line + step * (k1[1] + k2[1]) / 2
        time += step
        times.append(time)
        bits.append(bit_line)
        datas.append(data_line)
    return np.array(times), np.array(bits), np.array(datas)


def replica_fall_time(corner, level, draw=0.0):
    """When the replica bit line, its cells in parallel on a column's load, first falls to level."""
    cells = corner.replica_cells
    time = min(-corner.word_line_rise, corner.replica_word_line_lag - corner.replica_word_line_rise) / 2
    bit_line, data_line = np.array([corner.vdd]), np.array([corner.vdd])
    draws = np.array([draw])
    while time < TIME_LIMIT:
        k1 = column_step(corner, time, bit_line, data_line, draws, cells, True)
        k2 = column_step(corner, time + TIME_STEP, bit_line + TIME_STEP * k1[0], data_line + TIME_STEP * k1[1],
                         draws, cells, True)
        next_bit_line = max(float(bit_line[0] + TIME_STEP * (k1[0][0] + k2[0][0]) / 2), 0.0)
        if next_bit_line <= level:
            return time + (bit_line[0] - level) / (bit_line[0] - next_bit_line) * TIME_STEP
        data_line = data_line + TIME_STEP * (k1[1] + k2[1]) / 2
        bit_line = np.array([next_bit_line])
        time += TIME_STEP
    raise ModelError(f"the bit line does not reach {level:.3g} V within {TIME_LIMIT * 1e9:.3g} ns")


def replica_wave(corner, step=5e-12):
    """The replica bit line from the start of its word line's rise until it falls below a twentieth
    of VDD, as (time, volts) points every step."""
    cells = corner.replica_cells
    time = min(-corner.word_line_rise, corner.replica_word_line_lag - corner.replica_word_line_rise) / 2
    bit_line, data_line, draws = np.array([corner.vdd]), np.array([corner.vdd]), np.array([0.0])
    points, next_point = [(time, corner.vdd)], time + step
    while bit_line[0] > 0.05 * corner.vdd:
        if time >= TIME_LIMIT:
            raise ModelError(f"the replica bit line does not fall within {TIME_LIMIT * 1e9:.3g} ns")
        k1 = column_step(corner, time, bit_line, data_line, draws, cells, True)
        k2 = column_step(corner, time + TIME_STEP, bit_line + TIME_STEP * k1[0], data_line + TIME_STEP * k1[1],
                         draws, cells, True)
        bit_line = np.maximum(bit_line + TIME_STEP * (k1[0] + k2[0]) / 2, 0.0)
        data_line = data_line + TIME_STEP * (k1[1] + k2[1]) / 2
        time += TIME_STEP
        if time >= next_point:
            points.append((time, float(bit_line[0])))
            next_point += step
    points.append((time, float(bit_line[0])))
    return points


def replica_half_time(corner, draw=0.0):
    """The replica bit line, k cells on a column's load, reaches VDD/2 this long after the word line."""
    return replica_fall_time(corner, corner.vdd / 2, draw)


def replica_trip_time(corner):
    """The word line's pass through VDD/2 to RBL_TRIP's."""
    return replica_half_time(corner) + corner.trip_delay


def sense_times(corner):
    half = replica_half_time(corner)
    return [half + corner.trip_delay + delay for delay in corner.sae_delay]


def replica_sigma(corner):
    """Spread of the replica's fall to VDD/2 from its own cells' mismatch, in seconds."""
    return (replica_half_time(corner, -1.0) - replica_half_time(corner, 1.0)) / 2


def path_sigma(corner):
    """Spread of SAE for each code: the replica's cells, trip inverter, trim_delay and SAE gate."""
    replica = replica_sigma(corner)
    return [math.hypot(replica, timing) for timing in corner.timing_sigma]


def split_at(times, lines, vdd, when, sag):
    """Each draw's split at the given time, the held line having followed the falling one by sag."""
    return (1.0 - sag) * (vdd - np.array([np.interp(when, times, lines[:, d]) for d in range(lines.shape[1])]))


def splits(corner, draw=0.0):
    """(bit-line split, data-line split) at SAE for each code, the precharged side held at VDD."""
    sense = sense_times(corner)
    times, bits, datas = trajectories(corner, [draw], max(sense))
    return [(float(split_at(times, bits, corner.vdd, t, corner.bit_line_sag)[0]),
             float(split_at(times, datas, corner.vdd, t, corner.data_line_sag)[0])) for t in sense]


def tail(z):
    """Probability of a standard normal draw above z."""
    return 0.5 * math.erfc(z / math.sqrt(2))


def weakest_draw(count, yield_sigma=YIELD_SIGMA):
    """The draw, in sigma, of the weakest of count cells on a die at the yield sigma."""
    chance = -math.expm1(math.log1p(-tail(yield_sigma)) / count)
    return NORMAL.inv_cdf(chance)


def offset_tail(corner, level):
    """Chance that one latch's offset lies beyond level in the direction that hurts a read, both polarities."""
    mean, sigma = corner.latch_offset_mean, corner.latch_offset_sigma
    return tail((level - mean) / sigma) + tail((level + mean) / sigma)


def noise_allowance(corner):
    """Split the thermal noise estimate takes over READS reads."""
    return -NORMAL.inv_cdf(1.0 / READS) * corner.latch_noise_estimate


def latch_allowance(corner):
    """Split a read needs beyond the latch's offset: its noise, and half its hysteresis, since the
    latch leans towards the word it last read and a read may follow one of the other value."""
    # a mean hysteresis a little below 0 is the staircase's step, and counts as none
    return noise_allowance(corner) + max(corner.latch_hysteresis, 0.0) / 2


def latch_need(corner, yield_sigma=YIELD_SIGMA):
    """Data-line split the worst latch of the die needs at the yield sigma, with its allowance."""
    target = tail(yield_sigma)
    low, high = 0.0, abs(corner.latch_offset_mean) + 20 * corner.latch_offset_sigma
    for _ in range(100):
        level = (low + high) / 2
        die = -math.expm1(LATCHES * math.log1p(-min(offset_tail(corner, level), 1.0)))
        low, high = (level, high) if die > target else (low, level)
    return (low + high) / 2 + latch_allowance(corner)


def required_split(corner, sigmas=SIGMAS_SHIPPED):
    """Data-line split that one latch with its offset at this many sigmas needs, with its allowance."""
    return abs(corner.latch_offset_mean) + sigmas * corner.latch_offset_sigma + latch_allowance(corner)


def tail_bound(fitted_sigma=FITTED_SIGMA):
    """Chance that any of the die's draws lies beyond the fitted range, on either side."""
    draws = LATCHES * HALVES_PER_LATCH + LATCHES + REPLICA_DRAWS
    return -math.expm1(draws * math.log1p(-2 * tail(fitted_sigma)))


def normal_grid():
    """Draws from -FITTED_SIGMA to FITTED_SIGMA and their probability weights."""
    draws = np.arange(-FITTED_SIGMA, FITTED_SIGMA + DRAW_STEP / 2, DRAW_STEP)
    weights = np.exp(-draws ** 2 / 2) / math.sqrt(2 * math.pi) * DRAW_STEP
    return draws, weights


def die_failure(corner, sense=None, paths=None, curves=None):
    """For each code, the chance that a die fails a read with every draw inside the fitted range.

    A die fails when, for any latch, a half-cell's data-line split at SAE is below the latch's
    offset on that polarity plus its allowance. The replica path moves SAE for the whole
    die, each latch's offset holds for the die's life, and each half-cell's current has its own
    draw, so a latch fails through its weakest half of either polarity. The two polarities are
    added, which is exact while no offset can fail both. Failures that need a draw beyond the
    fitted range are left to tail_bound."""
    sense = sense_times(corner) if sense is None else sense
    paths = path_sigma(corner) if paths is None else paths
    draws, weights = normal_grid()
    latest = max(t + FITTED_SIGMA * p for t, p in zip(sense, paths))
    times, _, datas = curves if curves is not None else trajectories(corner, draws, latest)
    weakest, weakest_weights = weakest_grid(CELLS_PER_LATCH)
    allowance = latch_allowance(corner)
    mean, sigma = corner.latch_offset_mean, corner.latch_offset_sigma
    results = []
    for code in range(CODES):
        die = 0.0
        for shift, weight in zip(draws, weights):
            split = split_at(times, datas, corner.vdd, sense[code] + shift * paths[code], corner.data_line_sag)
            margin = np.interp(weakest, draws, split) - allowance
            latch = float(np.sum(weakest_weights * (fitted_tail((margin - mean) / sigma)
                                                    + fitted_tail((margin + mean) / sigma))))
            die += weight * -math.expm1(LATCHES * math.log1p(-min(latch, 1.0)))
        results.append(die)
    return results


def weakest_grid(count, step=0.02):
    """Draws of the weakest of count cells inside the fitted range, with their probability weights."""
    draws = np.arange(-FITTED_SIGMA, FITTED_SIGMA + step / 2, step)
    density = np.exp(-draws ** 2 / 2) / math.sqrt(2 * math.pi)
    above = np.array([tail(x) for x in draws])
    return draws, count * density * above ** (count - 1) * step


def fitted_tail(z):
    """Chance of a draw above z and inside the fitted range, for each z."""
    return np.array([max(tail(x) - tail(FITTED_SIGMA), 0.0) for x in np.atleast_1d(z)])


def predict(corner):
    half = replica_half_time(corner)
    sense = sense_times(corner)
    paths = path_sigma(corner)
    draws, _ = normal_grid()
    weakest = weakest_draw(LATCHES * HALVES_PER_LATCH)
    latest = max(t + FITTED_SIGMA * p for t, p in zip(sense, paths))
    all_draws = np.append(draws, [0.0, weakest])
    times, bits, datas = trajectories(corner, all_draws, latest)
    grid_curves = (times, bits[:, :len(draws)], datas[:, :len(draws)])
    failures = die_failure(corner, sense, paths, grid_curves)
    need = latch_need(corner)
    bound = tail_bound()
    rows = []
    for code in range(CODES):
        nominal_bit = split_at(times, bits, corner.vdd, sense[code], corner.bit_line_sag)[len(draws)]
        nominal_data = split_at(times, datas, corner.vdd, sense[code], corner.data_line_sag)[len(draws)]
        early = sense[code] - YIELD_SIGMA * paths[code]
        weakest_split = split_at(times, datas, corner.vdd, early, corner.data_line_sag)[len(draws) + 1]
        rows.append({"code": code, "replica_half_ns": half * 1e9,
                     "replica_trip_ns": (half + corner.trip_delay) * 1e9, "sae_ns": sense[code] * 1e9,
                     "sae_sigma_ps": paths[code] * 1e12,
                     "bit_line_split_mv": nominal_bit * 1e3, "data_line_split_mv": nominal_data * 1e3,
                     "weakest_split_mv": weakest_split * 1e3, "needed_split_mv": need * 1e3,
                     "margin_sigma": (weakest_split - need) / corner.latch_offset_sigma,
                     "die_failure_fitted": failures[code], "die_failure_bound": failures[code] + bound})
    return rows


def error_pct(predicted, measured, what="split"):
    """Worst relative error of the predicted figures over the codes, in either direction."""
    if len(predicted) != len(measured) or not predicted:
        raise ModelError(f"{len(predicted)} predicted figures of {what} against {len(measured)} measured")
    worst = 0.0
    for code, (model, transistors) in enumerate(zip(predicted, measured)):
        model = finite(f"predicted {what} of code {code}", model)
        transistors = positive(f"measured {what} of code {code}", transistors)
        worst = max(worst, abs(model - transistors) / transistors * 100)
    return worst


def split_error_pct(predicted, measured):
    return error_pct(predicted, measured, "split")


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
    points = np.append(f[inside], edge)
    power = np.append(s[inside] ** 2, np.interp(edge, f, s ** 2))
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(points))))


def thermal_floor(capacitance, temperature_c):
    """sqrt(kT/C), the least noise a node of this capacitance can hold."""
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / positive("capacitance", capacitance))


def load(path):
    try:
        with open(path, encoding="utf-8") as handle:
            parameters = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read the model parameters: {error}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path} is not a parameter file: {error}") from None
    return Corner(parameters)


def probability_text(value):
    return "0" if value <= 0 else f"{value:.2e}"


def report(corner):
    """The per-code table and the die's figures, as lines of text."""
    rows = predict(corner)
    lines = [f"die at {YIELD_SIGMA:g} sigma: weakest of {LATCHES * HALVES_PER_LATCH} half-cells at "
             f"{weakest_draw(LATCHES * HALVES_PER_LATCH):.2f} sigma, worst of {LATCHES} latches, "
             f"SAE early by {YIELD_SIGMA:g} sigma of its path",
             f"latch noise, an estimate from .noise: {corner.latch_noise_estimate * 1e3:.3g} mV rms, "
             f"{noise_allowance(corner) * 1e3:.3g} mV allowed over {READS:.0e} reads",
             f"latch hysteresis {corner.latch_hysteresis * 1e3:.3g} mV, half of it allowed against the last word read",
             "code  replica_trip_ns  sae_ns  sae_sigma_ps  data_split_mv  weakest_split_mv  needed_mv  "
             "margin_sigma  die_failure_fitted  die_failure_bound"]
    for row in rows:
        lines.append(f"{row['code']:4d}  {row['replica_trip_ns']:15.4f}  {row['sae_ns']:6.4f}  "
                     f"{row['sae_sigma_ps']:12.2f}  {row['data_line_split_mv']:13.1f}  "
                     f"{row['weakest_split_mv']:16.1f}  {row['needed_split_mv']:9.1f}  {row['margin_sigma']:12.1f}  "
                     f"{probability_text(row['die_failure_fitted']):>18}  {row['die_failure_bound']:17.2e}")
    lines.append(f"die failure past {FITTED_SIGMA:g} sigma is bounded by the chance that any of the die's "
                 f"draws lies there, {tail_bound():.2e}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Split at SAE and the die's read-failure probability for each trim code")
    parser.add_argument("parameters", help="parameter file that the model bench writes at one corner")
    arguments = parser.parse_args()
    try:
        print("\n".join(report(load(arguments.parameters))))
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
