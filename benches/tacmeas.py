"""ginger-ramp bench measurements"""

import math
import os
import re
import sys

import numpy as np


class MeasurementError(Exception):
    pass


FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.I)


def printed_figures(text, names, source):
    """Figures printed as 'name = number' lines in text, each of names required."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{source} printed no {', '.join(missing)}")
    return found


# over-range window of the plan, with the threshold at vref + 0.25 vdda
TRIP_MIN_NS = 20.0
TRIP_MAX_NS = 40.0
PEAK_MAX_FRACTION = 0.3

# idle level sampled this long before a start, clear of the start's own kick
IDLE_BEFORE_START_S = 2e-9

# dithering DAC: 8 bits over 75 mV, nominally
DITHER_BITS = 8
DITHER_SPAN_MV = 75.0


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, each written as a (scale, value) pair."""
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from error
    if table.shape[0] < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    if table.shape[1] != 2 * len(names):
        raise MeasurementError(
            f"{path}: {table.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    data = {"time": table[:, 0]}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    if np.any(np.diff(data["time"]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return data


def crossings(time, value, level, direction="rise"):
    """Interpolated times at which value crosses level in one direction."""
    above = value > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(direction)
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return list(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def sample(time, value, at):
    if at < time[0] or at > time[-1]:
        raise MeasurementError(f"sample at {at:g} s lies outside the run")
    return float(np.interp(at, time, value))


def fit_line(x, y):
    """Least-squares line: slope, intercept and the residuals."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.size != y.size:
        raise MeasurementError("a line needs at least two points of equal count")
    if np.ptp(x) == 0:
        raise MeasurementError("a line needs distinct abscissae")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept), y - (slope * x + intercept)


def inl_percent(intervals_ns, volts, full_scale_v):
    """Best-fit gain in mV/ns and the worst deviation from the line as % of full scale."""
    slope, _, residual = fit_line(intervals_ns, volts)
    return slope * 1e3, float(np.max(np.abs(residual))) / full_scale_v * 100.0


def edges(data, expected):
    """Start and stop edge times at the input pins, each list of the expected length."""
    time = data["time"]
    start = crossings(time, data["start_p"] - data["start_n"], 0.0)
    stop = crossings(time, data["stop_p"] - data["stop_n"], 0.0)
    if len(start) != expected or len(stop) != expected:
        raise MeasurementError(f"{len(start)} starts and {len(stop)} stops, expected {expected} each")
    return start, stop


def check_idle(data, before, vddd):
    """Fail unless started, stopped and ovr_lv all stay low from the start of the run until before.

    A run started from the IDLE operating point can settle with a capture latch set, and its log
    still reports a converged point.
    """
    time = data["time"]
    window = time < before
    if np.count_nonzero(window) < 2:
        raise MeasurementError(f"fewer than two points before {before:g} s")
    for name in ("started", "stopped", "ovr_lv"):
        high = data[name][window] > 0.5 * vddd
        if np.any(high):
            raise MeasurementError(f"{name} is high at {time[window][high][0]:g} s, before the first edge")


def last_before(times, at):
    earlier = [t for t in times if t < at]
    if not earlier:
        raise MeasurementError(f"no edge before {at:g} s")
    return earlier[-1]


def tb_figures(data, vdd, vddd):
    """Figures of the whole-circuit sequence."""
    time = data["time"]
    start = crossings(time, data["start_p"] - data["start_n"], 0.0)
    stop = crossings(time, data["stop_p"] - data["stop_n"], 0.0)
    strobes = crossings(time, data["strobe"], 0.5 * vddd)
    flags = crossings(time, data["overrange"], 0.5 * vddd)
    trips = crossings(time, data["ovr"], 0.5 * vdd)
    out = data["outp"] - data["outn"]

    figures = {"strobes": len(strobes)}

    # sample the held result at each strobe, and the idle level just before its start, which carries
    # the same dither code
    intervals, held, idle = [], [], []
    for edge in strobes:
        began, ended = converted_interval(start, stop, edge)
        intervals.append((ended - began) * 1e9)
        held.append(sample(time, out, edge))
        idle.append(sample(time, out, began - IDLE_BEFORE_START_S))
    for number, (interval, value, level) in enumerate(zip(intervals, held, idle), 1):
        figures[f"held{number}_ns"] = interval
        figures[f"held{number}_v"] = value
        figures[f"idle{number}_v"] = level
    if len(strobes) >= 2:
        figures["gain_mv_ns"] = fit_line(intervals, np.subtract(held, idle))[0] * 1e3

    # count only aborts that the comparator caused, inside the planned window
    counted = 0
    for flag in flags:
        began = last_before(start, flag)
        tripped = [t for t in trips if began < t < flag]
        if not tripped:
            continue
        trip_ns = (tripped[0] - began) * 1e9
        window = (time >= began) & (time <= flag)
        peak_v = float(np.max(data["intp"][window] - data["vref"][window]))
        figures["trip_ns"] = trip_ns
        figures["peak_v"] = peak_v
        if TRIP_MIN_NS <= trip_ns <= TRIP_MAX_NS and peak_v <= PEAK_MAX_FRACTION * vdd:
            counted += 1
    figures["overrange_flags"] = counted
    return figures


def average_power_mw(data, begin, end):
    """Mean power drawn from vdda and vddd between two times, in mW."""
    time = data["time"]
    window = (time >= begin) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("power window holds fewer than two points")
    power = -(data["vdda"] * data["i_vdda"] + data["vddd"] * data["i_vddd"])
    return float(np.trapezoid(power[window], time[window]) / (time[window][-1] - time[window][0])) * 1e3


def strobed_codes(data, strobes, vddd):
    """Dither code on the bus dither0 (LSB) to dither7 at each strobe."""
    codes = []
    for edge in strobes:
        code = 0
        for bit in range(DITHER_BITS):
            level = sample(data["time"], data[f"dither{bit}"], edge)
            if abs(level - 0.5 * vddd) < 0.3 * vddd:
                raise MeasurementError(f"dither{bit} reads {level:.3f} V at the strobe at {edge:g} s")
            code |= int(level > 0.5 * vddd) << bit
        codes.append(code)
    return codes


def dither_figures(intervals, held, idle, codes):
    """How each strobed result carries its code's dither. scale compares the idle levels' steps with
    the nominal dither of their codes (1 when exact), over the pair of codes furthest apart; residual
    is the largest distance of a held result, less its own idle level, from the line through all of
    them, in mV, which a code that changed between the idle level and the strobe would move by its
    step."""
    if not len(intervals) == len(held) == len(idle) == len(codes) >= 3:
        raise MeasurementError("dither figures need at least three strobed conversions with codes")
    lsb_mv = DITHER_SPAN_MV / (2 ** DITHER_BITS - 1)
    first, last = int(np.argmin(codes)), int(np.argmax(codes))
    if codes[last] - codes[first] < 2 ** (DITHER_BITS - 3):
        raise MeasurementError(f"the strobed codes {codes} lie too close together to read the dither")
    scale = (idle[last] - idle[first]) * 1e3 / ((codes[last] - codes[first]) * lsb_mv)
    residual = float(np.max(np.abs(fit_line(intervals, np.subtract(held, idle) * 1e3)[2])))
    return {"dither_scale": scale, "dither_residual_mv": residual}


def gated_integrator_variance(frequency, density, gate):
    """Charge variance from a one-sided current noise density (A^2/Hz) seen through a gate of gate seconds.

    The gate's transfer is |H(f)| = |sin(pi f T) / (pi f)|, so the variance is the integral of S(f) |H(f)|^2.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.size != density.size:
        raise MeasurementError("noise spectrum needs at least two points of equal count")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("noise frequencies must rise from above zero")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("noise density must be finite and not negative")
    weight = (np.sin(math.pi * frequency * gate) / (math.pi * frequency)) ** 2
    return float(np.trapezoid(density * weight, frequency))


def band_variance(frequency, density):
    """Integral of a one-sided density over the listed band."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.size != density.size:
        raise MeasurementError("noise spectrum needs at least two points of equal count")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("noise frequencies must rise")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("noise density must be finite and not negative")
    return float(np.trapezoid(density, frequency))


def settle_time(time, value, baseline, begin, tolerance):
    """Time after begin from which value stays within tolerance of baseline, the overshoot past it, and
    whether it settled within the run. A run that never settles reports the whole window as its time."""
    window = time >= begin
    if np.count_nonzero(window) < 2:
        raise MeasurementError("settling window holds fewer than two points")
    t = time[window]
    error = value[window] - baseline
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    settled = not (outside.size and outside[-1] == t.size - 1)
    if not settled:
        settled_at = t[-1]
    else:
        settled_at = t[outside[-1] + 1] if outside.size else t[0]
    # the step comes from above, so overshoot is the excursion below baseline
    direction = np.sign(value[window][0] - baseline) or 1.0
    overshoot = max(0.0, float(np.max(-direction * error)))
    return float(settled_at - begin), overshoot, settled


def reset_figures(time, out, clr, after, vddd, tolerance, baseline=None):
    """Settling of out back to baseline, timed from the one rising clr edge after after.

    The baseline is out at after unless it is given.
    """
    if baseline is None:
        baseline = sample(time, out, after)
    clear = [t for t in crossings(time, clr, 0.5 * vddd) if t > after]
    if len(clear) != 1:
        raise MeasurementError(f"{len(clear)} clr edges after {after:g} s, expected one")
    held = sample(time, out, clear[0])
    settle, overshoot, settled = settle_time(time, out, baseline, clear[0], tolerance)
    return {"settle_ns": settle * 1e9, "overshoot_mv": overshoot * 1e3, "settled": int(settled),
            "held_v": held, "baseline_v": baseline}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main):
    """Run a post script, so that any failure to measure ends it non-zero."""
    try:
        main()
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)


# a strobe rises 4 clocks after the synchronised stop, so a later one belongs to no stop
STROBE_AFTER_STOP_MAX_NS = 60.0


def converted_interval(start, stop, strobe):
    """Start and stop times of the conversion that a strobe reports.

    The conversion ends at the last stop before the strobe and begins at the last start before that
    stop, so a second start in hold, which the latch ignores, does not shorten the interval.
    """
    ended = last_before(stop, strobe)
    began = last_before(start, ended)
    if (strobe - ended) * 1e9 > STROBE_AFTER_STOP_MAX_NS:
        raise MeasurementError(f"strobe at {strobe:g} s comes {(strobe - ended) * 1e9:.1f} ns after the last stop")
    return began, ended


def split_band_variance(frequency, density, corner):
    """Integrals of a one-sided density below and above corner, with the density interpolated there."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.size != density.size:
        raise MeasurementError("noise spectrum needs at least two points of equal count")
    if not frequency[0] < corner < frequency[-1]:
        raise MeasurementError(f"corner {corner:g} Hz lies outside the spectrum")
    at_corner = float(np.interp(corner, frequency, density))
    below = frequency < corner
    above = frequency > corner
    low = band_variance(np.append(frequency[below], corner), np.append(density[below], at_corner))
    high = band_variance(np.insert(frequency[above], 0, corner), np.insert(density[above], 0, at_corner))
    return low, high


def pedestal_mv(intervals_ns, volts):
    """Output of the best-fit line at a 0 ns interval, in mV."""
    return fit_line(intervals_ns, volts)[1] * 1e3


def fullscale_figures(data, begin, vdd):
    """Over-range trips after begin, and the peak of intp above vref from begin to the end of the run."""
    time = data["time"]
    window = time >= begin
    if np.count_nonzero(window) < 2:
        raise MeasurementError(f"fewer than two points after {begin:g} s")
    trips = [t for t in crossings(time, data["ovr"], 0.5 * vdd) if t >= begin]
    rise = data["intp"][window] - data["vref"][window]
    margin = data["vth"][window] - data["intp"][window]
    return {"trips": len(trips), "peak_v": float(np.max(rise)), "margin_mv": float(np.min(margin)) * 1e3}


def conversion_outcome(time, stopped, ovr_lv, stop_edge, end, level, capture=5e-9):
    """Whether the stop edge set the stop latch within capture, and whether ovr_lv rose before end."""
    if stop_edge < time[0] or end > time[-1] or end <= stop_edge:
        raise MeasurementError(f"conversion window {stop_edge:g} to {end:g} s lies outside the run")
    captured = any(stop_edge <= t <= stop_edge + capture for t in crossings(time, stopped, level))
    aborted = any(stop_edge - capture <= t <= end for t in crossings(time, ovr_lv, level))
    return captured, aborted


def shortest_converting(intervals, converts):
    """Shortest interval from which every longer one in the sweep converts."""
    if len(intervals) == 0 or len(intervals) != len(converts):
        raise MeasurementError("a sweep needs one outcome for each interval")
    order = np.argsort(intervals)
    shortest = None
    for index in order[::-1]:
        if not converts[index]:
            break
        shortest = float(intervals[index])
    if shortest is None:
        raise MeasurementError("the longest interval of the sweep does not convert")
    return shortest


def parabolic_bow(intervals, held, full_scale):
    """Peak of the parabola that is zero at 0 and at full scale, fitted with a line to the results."""
    intervals = np.asarray(intervals, dtype=float)
    held = np.asarray(held, dtype=float)
    if intervals.size < 3 or intervals.size != held.size:
        raise MeasurementError("a bow needs at least three results")
    share = intervals / full_scale
    basis = np.column_stack([np.ones_like(share), intervals, 4.0 * share * (1.0 - share)])
    if np.linalg.matrix_rank(basis) < 3:
        raise MeasurementError("a bow needs three distinct intervals")
    solution, *_ = np.linalg.lstsq(basis, held, rcond=None)
    return float(solution[2])


def adc_edges(bits, span_mv, dnl_rms_lsb, seed):
    """Transition levels in mV of an ADC centred on zero, whose inner codes carry a seeded DNL of
    exactly dnl_rms_lsb rms (mean removed, so the first and last transitions stay ideal)."""
    levels = 2 ** bits
    lsb = span_mv / levels
    deviation = np.random.default_rng(seed).standard_normal(levels - 2)
    deviation -= deviation.mean()
    spread = float(np.sqrt(np.mean(deviation ** 2)))
    if dnl_rms_lsb > 0 and spread > 0:
        deviation *= dnl_rms_lsb / spread
    else:
        deviation[:] = 0.0
    if np.any(deviation <= -1.0):
        raise MeasurementError(f"a DNL of {dnl_rms_lsb:g} LSB rms leaves a missing code")
    first = -span_mv / 2 + lsb
    return np.concatenate([[first], first + np.cumsum(lsb * (1.0 + deviation))])


def edge_times(interval_ns, held_mv, levels_mv):
    """Interval at which a monotonic sampled transfer reaches each level, NaN outside its span."""
    interval_ns = np.asarray(interval_ns, dtype=float)
    held_mv = np.asarray(held_mv, dtype=float)
    if interval_ns.size < 2 or interval_ns.shape != held_mv.shape:
        raise MeasurementError("a transfer needs matching intervals and results, at least two")
    if not (np.all(np.isfinite(interval_ns)) and np.all(np.isfinite(held_mv))):
        raise MeasurementError("a transfer point is not finite")
    if np.any(np.diff(interval_ns) <= 0) or np.any(np.diff(held_mv) <= 0):
        raise MeasurementError("the transfer is not monotonic in its intervals")
    levels_mv = np.asarray(levels_mv, dtype=float)
    times = np.interp(levels_mv, held_mv, interval_ns)
    times[(levels_mv < held_mv[0]) | (levels_mv > held_mv[-1])] = np.nan
    return times


def code_widths(interval_ns, held_mv, edges_mv, shift_mv=0.0):
    """Interval width of each ADC code for results moved by shift_mv, NaN where a code is not whole
    inside the transfer's span. Index c is the code between edges c - 1 and c (code 0 and the last
    code are open and never whole)."""
    times = edge_times(interval_ns, held_mv, np.asarray(edges_mv, dtype=float) - shift_mv)
    widths = np.full(len(edges_mv) + 1, np.nan)
    widths[1:-1] = np.diff(times)
    return widths


def dnl_rms_pct(widths):
    """RMS of each width against their mean, in % LSB, over the codes given."""
    widths = np.asarray(widths, dtype=float)
    if widths.size < 3 or not np.all(np.isfinite(widths)) or np.any(widths <= 0):
        raise MeasurementError("a DNL needs at least three whole codes of positive width")
    return float(np.sqrt(np.mean((widths / widths.mean() - 1.0) ** 2)) * 100.0)


def plain_dnl(interval_ns, held_mv, edges_mv):
    """Code-density DNL in % LSB of the transfer read by an ADC with these edges, from the interval
    widths of the codes whole inside the span (uniform intervals, no counting), their count, and each
    of those codes' DNL in LSB."""
    widths = code_widths(interval_ns, held_mv, edges_mv)
    whole = widths[np.isfinite(widths)]
    return dnl_rms_pct(whole), whole.size, whole / whole.mean() - 1.0


def adc_codes(levels_mv, edges_mv):
    """Codes that an ADC with these edges gives for each level."""
    return np.searchsorted(np.asarray(edges_mv, dtype=float), np.asarray(levels_mv, dtype=float), side="right")


def dithered_dnl(interval_ns, held_mv, edges_mv, dither_mv, table_codes):
    """Code-density DNL in % LSB of results that carry each dither value in turn, equally often, read
    by the ADC and moved back by their code's table entry in ADC codes, over the output codes to which
    every dither value adds a whole ADC code; the count of those codes, and each one's DNL in LSB."""
    dither_mv = np.asarray(dither_mv, dtype=float)
    table_codes = np.asarray(table_codes)
    if dither_mv.size < 2 or dither_mv.shape != table_codes.shape or not np.all(np.isfinite(dither_mv)):
        raise MeasurementError("the dither values and the table do not match")
    count = len(edges_mv) + 1
    low, high = int(table_codes.min()), int(table_codes.max())
    total = np.zeros(count + high - low)
    hits = np.zeros(total.size, dtype=int)
    for value, entry in zip(dither_mv, table_codes):
        # output code j sits at index j + high, so that every index stays at zero or above
        place = slice(high - int(entry), high - int(entry) + count)
        total[place] += code_widths(interval_ns, held_mv, edges_mv, value)
        hits[place] += 1
    whole = total[np.isfinite(total) & (hits == dither_mv.size)]
    return dnl_rms_pct(whole), whole.size, whole / whole.mean() - 1.0


def settling_envelope(time, error, upper, lower):
    """Amplitude at time zero and time constant of the exponential envelope through the last times at
    which |error| reaches upper and lower. The amplitude takes the sign of the error at the later point,
    which is the side from which a late conversion sees the error."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if not 0 < lower < upper:
        raise MeasurementError("an envelope needs 0 < lower < upper")
    points = []
    for level in (upper, lower):
        reached = np.nonzero(np.abs(error) >= level)[0]
        if reached.size == 0:
            raise MeasurementError(f"the error never reaches {level:g}")
        points.append((float(time[reached[-1]]), float(error[reached[-1]])))
    (t1, e1), (t2, e2) = points
    if t2 == t1:
        raise MeasurementError(f"the error stays above {lower:g} to the end of the run")
    tau = (t2 - t1) / math.log(abs(e1) / abs(e2))
    return math.copysign(abs(e1) * math.exp(t1 / tau), e2), tau


def replayed_source(name, node, time, value, edge, place, window):
    """A PWL voltage source that repeats a recorded waveform around edge, moved so that edge falls at
    place, and holds its first and last values outside the window."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= edge + window[0]) & (time <= edge + window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points of {node} around {edge:g} s")
    moved = time[inside] - edge + place
    if moved[0] <= 0:
        raise MeasurementError(f"{node} cannot be moved to {place:g} s")
    points = [(0.0, value[inside][0])] + list(zip(moved, value[inside]))
    lines = [f"{name} {node} 0 pwl("]
    for index in range(0, len(points), 6):
        lines.append("+ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in points[index:index + 6]))
    return "\n".join(lines) + ")"


def delays_after(rises, edges):
    """Time from the last rise before each edge to that edge."""
    rises = sorted(rises)
    delays = []
    for edge in edges:
        earlier = [t for t in rises if t <= edge]
        if not earlier:
            raise MeasurementError(f"no rise before the edge at {edge:g} s")
        delays.append(edge - earlier[-1])
    return delays


def arm_setup(delays, converted, errors, tolerance):
    """Shortest delay from which every longer one converts with its error within tolerance.

    A delay that did not convert may carry any error, since it has no result to compare.
    """
    if len(delays) == 0 or not len(delays) == len(converted) == len(errors):
        raise MeasurementError("a setup sweep needs one outcome and one error for each delay")
    if not all(math.isfinite(delay) for delay in delays):
        raise MeasurementError("a delay of the setup sweep is not finite")
    good = []
    for converts, error in zip(converted, errors):
        if converts and not math.isfinite(error):
            raise MeasurementError("a conversion of the setup sweep has no finite error")
        good.append(bool(converts) and abs(error) <= tolerance)
    return shortest_converting(delays, good)


def abort_recovery_figures(data, vddd, sample_after):
    """A conversion after an over-range abort against the same interval after a long idle.

    The record holds three starts and two stops: a reference conversion, an unstopped start that the
    comparator aborts, and the repeated conversion. Each result is sampled sample_after its stop.
    """
    time = data["time"]
    start = crossings(time, data["start_p"] - data["start_n"], 0.0)
    stop = crossings(time, data["stop_p"] - data["stop_n"], 0.0)
    if len(start) != 3 or len(stop) != 2:
        raise MeasurementError(f"{len(start)} starts and {len(stop)} stops, expected 3 and 2")
    if not start[0] < stop[0] < start[1] < start[2] < stop[1]:
        raise MeasurementError("edges out of order: reference, unstopped start, repeated conversion")
    reference_ns = (stop[0] - start[0]) * 1e9
    repeated_ns = (stop[1] - start[2]) * 1e9
    if abs(repeated_ns - reference_ns) > 0.01:
        raise MeasurementError(f"intervals differ: {reference_ns:.3f} and {repeated_ns:.3f} ns")
    check_idle(data, start[0], vddd)

    # the unstopped start must trip the comparator before its clr
    level = 0.5 * vddd
    clear_rise = [t for t in crossings(time, data["clr"], level) if start[1] < t < start[2]]
    clear_fall = [t for t in crossings(time, data["clr"], level, "fall") if start[1] < t < start[2]]
    if len(clear_rise) != 1 or len(clear_fall) != 1:
        raise MeasurementError("expected one clr pulse between the unstopped start and the repeat")
    trips = [t for t in crossings(time, data["ovr_lv"], level) if start[1] < t < clear_rise[0]]
    if not trips:
        raise MeasurementError("the unstopped start did not trip the comparator before clr")

    out = data["outp"] - data["outn"]
    reference = sample(time, out, stop[0] + sample_after)
    repeated = sample(time, out, stop[1] + sample_after)
    error = (repeated - reference) * 1e3
    return {"error_mv": abs(error), "error_signed_mv": error, "trip_ns": (trips[0] - start[1]) * 1e9,
            "reset_ns": (clear_fall[0] - clear_rise[0]) * 1e9, "dead_ns": (start[2] - clear_fall[0]) * 1e9,
            "reference_v": reference}


# ngspice's only sign that an operating point came from its transient fallback
FALLBACK_NOTE = "Transient op started"


def read_log(folder):
    path = os.path.join(folder, "run.log")
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path, errors="replace") as log:
        return log.read()


def checked_folder(source):
    """A post script's run folder, once its run log shows no operating point from the fallback."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    check_operating_points(read_log(folder), source)
    return folder


def check_operating_points(text, source):
    """Fail if any operating point of a run came from ngspice's transient fallback.

    When gmin and source stepping fail, ngspice takes the end of a short transient as the operating
    point and still reports success, with latches left wherever that transient put them.
    """
    if FALLBACK_NOTE in text:
        raise MeasurementError(f"{source}: an operating point fell back to a transient")


def idle_point_figures(text, vddd):
    """Whether the IDLE bench's operating point fell back to a transient (1) or came from the circuit
    (0), with its differential output. A point with a capture flag set, or without finite values,
    is no IDLE point and fails."""
    if not vddd > 0:
        raise MeasurementError("the logic supply is not a positive number")
    found = printed_figures(text, ["point_diff_mv", "point_started_v", "point_stopped_v", "point_ovr_v"], "idle")
    for name in ("started", "stopped", "ovr"):
        if found[f"point_{name}_v"] > 0.5 * vddd:
            raise MeasurementError(f"{name} is high at the IDLE operating point")
    return {"fallback_points": int(FALLBACK_NOTE in text), "diff_mv": found["point_diff_mv"]}


RECEIVER_STATES = ["down_high", "down_low", "idle_high", "idle_low"]


def receiver_figures(text):
    """Largest npn13G2 Vce over the receiver bench's four static states, each solved as a converged
    operating point with every capture flag low."""
    check_operating_points(text, "rx")
    names = ["logic_supply_v"]
    names += [f"vce_{state}_v" for state in RECEIVER_STATES]
    names += [f"flags_{state}_v" for state in RECEIVER_STATES]
    found = printed_figures(text, names, "rx")
    for state in RECEIVER_STATES:
        if found[f"flags_{state}_v"] > 0.5 * found["logic_supply_v"]:
            raise MeasurementError(f"a capture flag is high in state {state}")
    return {"vce_max_v": max(found[f"vce_{state}_v"] for state in RECEIVER_STATES)}


# power-down without vddd: the run's end, the largest change of the vdda current over its last
# microsecond as a fraction of the current, and whether each up-shifter's out is set without vddd
NOVDDD_END_S = 100.02e-6
NOVDDD_DRIFT_MAX = 0.02
NOVDDD_SHIFTERS = {"arm": False, "clr": True, "pd": True, "bst": False}


def powerdown_novddd_figures(text):
    """vdda current of the macro without vddd, read once it has settled, with the detector's node high
    and every up-shifter's latch at full rails in the state that keeps the macro powered down."""
    check_operating_points(text, "pd_novddd")
    names = ["supply_v", "end_s", "idd_ua", "idd_before_ua", "iref_ua", "nolog_v"]
    for shifter in NOVDDD_SHIFTERS:
        names += [f"{shifter}_x_v", f"{shifter}_xb_v"]
    try:
        found = printed_figures(text, names, "pd_novddd")
    except ValueError as error:
        raise MeasurementError(f"pd_novddd printed a garbled figure: {error}") from error
    if not all(math.isfinite(value) for value in found.values()):
        raise MeasurementError("pd_novddd printed a figure that is not finite")

    # the run must reach its end, and the current must have settled there
    supply = found["supply_v"]
    if not supply > 0:
        raise MeasurementError("the analog supply is not a positive number")
    if found["end_s"] < NOVDDD_END_S * (1 - 1e-6):
        raise MeasurementError(f"the run stopped at {found['end_s']:g} s, before {NOVDDD_END_S:g} s")
    current = found["idd_ua"]
    if not current > 0:
        raise MeasurementError(f"the vdda current is {current:g} uA, not a positive number")
    drift = abs(current - found["idd_before_ua"]) / current
    if drift > NOVDDD_DRIFT_MAX:
        raise MeasurementError(f"the vdda current still moved by {drift:.1%} over the last microsecond")

    # detector asserted and every latch at full rails in its own state
    if found["nolog_v"] < 0.9 * supply:
        raise MeasurementError(f"the detector's node is at {found['nolog_v']:g} V, not at vdda")
    for shifter, set_high in NOVDDD_SHIFTERS.items():
        high, low = (f"{shifter}_xb_v", f"{shifter}_x_v") if set_high else (f"{shifter}_x_v", f"{shifter}_xb_v")
        if found[high] < 0.9 * supply or found[low] > 0.1 * supply:
            raise MeasurementError(f"the {shifter} shifter's latch is not in its state without vddd "
                                   f"(x {found[f'{shifter}_x_v']:g} V, xb {found[f'{shifter}_xb_v']:g} V)")
    return {"idd_ua": current, "iref_ua": found["iref_ua"], "drift_pct": 100 * drift}


# dithering DAC: the code of each operating point of the DAC bench's step sequence, and whether
# shift_off_lv is high there
DAC_STEP_CODES = [0, 1, 3, 7, 15, 31, 63, 95, 127, 159, 191, 223, 255, 128, 170, 0, 255]
DAC_STEP_CALIBRATION = [False] * 15 + [True, True]
DAC_LINES = ["dac_t0", "dac_t1", "dac_t2", "dac_t3", "dac_t4", "dac_t5", "dac_t6",
             "dac_b0", "dac_b1", "dac_b2", "dac_b3", "dac_b4"]
DAC_CODES = 256


def dac_lines_high(code):
    """Which of the 12 code lines are high for a code: dac_t[i] while code[7:5] > i, dac_b[j] for bit j."""
    if not 0 <= code < DAC_CODES or code != int(code):
        raise MeasurementError(f"code {code} lies outside 0 to {DAC_CODES - 1}")
    return [code >> 5 > index for index in range(7)] + [bool(code >> bit & 1) for bit in range(5)]


def check_dac_steps(lines, calibration, level):
    """Fail unless every operating point drove the lines of its code, and shift_off_lv as listed.

    lines holds one sequence of line voltages per point, in the order of DAC_LINES. A point that
    ngspice solved by source stepping can come back with the swept source at its DC value.
    """
    if len(lines) != len(DAC_STEP_CODES) or len(calibration) != len(DAC_STEP_CODES):
        raise MeasurementError(f"{len(lines)} operating points, expected {len(DAC_STEP_CODES)}")
    for step, (code, volts, shift_off) in enumerate(zip(DAC_STEP_CODES, lines, calibration)):
        if len(volts) != len(DAC_LINES):
            raise MeasurementError(f"step {step}: {len(volts)} line voltages, expected {len(DAC_LINES)}")
        high = [volt > level for volt in volts]
        if high != dac_lines_high(code) or (shift_off > level) != DAC_STEP_CALIBRATION[step]:
            raise MeasurementError(f"step {step}: the lines do not hold code {code}")


def read_dac_steps(path, vddd, extra=()):
    """The DAC bench's operating points (diff, any extra columns, the 12 lines and shift_off), failing
    unless every point drove the lines of its code."""
    steps = read_wrdata(path, ["diff", *extra] + DAC_LINES + ["shift_off"])
    lines = np.column_stack([steps[name] for name in DAC_LINES])
    check_dac_steps(lines, steps["shift_off"], 0.5 * vddd)
    return steps


def dac_code_values(step_values):
    """Differential output of every code from the operating points of the step sequence.

    Steps 0 to 12 add one unit each, so each unit's share is the change at its step, and a code's
    value is code 0 plus the shares of the units that it turns on.
    """
    values = np.asarray(step_values, dtype=float)
    if values.size < 13 or not np.all(np.isfinite(values[:13])):
        raise MeasurementError("the step sequence needs 13 finite values")
    share = np.diff(values[:13])
    binary, thermometer = share[:5], share[5:]
    codes = np.arange(DAC_CODES)
    result = np.full(DAC_CODES, values[0])
    for bit in range(5):
        result += np.where(codes >> bit & 1, binary[bit], 0.0)
    for index in range(7):
        result += np.where(codes >> 5 > index, thermometer[index], 0.0)
    return result


def dac_transfer(values):
    """Range from code 0 to the last code, its LSB, and the worst |step / LSB - 1| with its upper code."""
    values = np.asarray(values, dtype=float)
    if values.size != DAC_CODES or not np.all(np.isfinite(values)):
        raise MeasurementError(f"a transfer needs {DAC_CODES} finite values")
    span = float(values[-1] - values[0])
    if span == 0:
        raise MeasurementError("the transfer has no range")
    lsb = span / (DAC_CODES - 1)
    error = np.abs(np.diff(values) / lsb - 1.0)
    worst = int(np.argmax(error))
    return span, lsb, float(error[worst]), worst + 1
