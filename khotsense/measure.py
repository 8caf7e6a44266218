import numpy as np

from khotsense import trim

LEAST_LOOP_CURRENT = 1e-9


def time_mean(time, values, start, stop):
    """Trapezoid mean of a sampled waveform over [start, stop], ends interpolated."""
    if not stop > start:
        raise ValueError(f"empty averaging interval {start:g} to {stop:g} s")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"data from {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    area = np.sum(np.diff(points) * (samples[1:] + samples[:-1])) / 2
    return area / (stop - start)


def tail_mean(time, values, start, stop, share):
    """Time-weighted mean over the last share of the window [start, stop)."""
    return time_mean(time, values, stop - share * (stop - start), stop)


def rising_edge(time, values, level, after=-np.inf):
    """First interpolated upward crossing of level later than after, or None."""
    below = values[:-1] < level
    above = values[1:] >= level
    for index in np.flatnonzero(below & above):
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        if crossing > after:
            return crossing
    return None


def mean_period(time, values, level, start, stop):
    """Mean spacing of the interpolated upward crossings of level inside [start, stop]; two or more are needed."""
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.flatnonzero(below & above)
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size < 2:
        raise ValueError(f"{crossings.size} rising edge(s) from {start:g} to {stop:g} s, so no period")
    return (crossings[-1] - crossings[0]) / (crossings.size - 1)


def within(sweep, first, last, slack):
    if sweep[0] > first + slack or sweep[-1] < last - slack:
        raise ValueError(f"sweep from {sweep[0]:g} to {sweep[-1]:g} does not cover {first:g} to {last:g}")
    return (sweep >= first - slack) & (sweep <= last + slack)


def least_current(values, name):
    """Least loop current, which must stay clear of the zero-current state."""
    least = np.min(values)
    if least < LEAST_LOOP_CURRENT:
        raise ValueError(f"{name} falls to {least:.3g} A, under 1 nA (loop off)")
    return least


def current_ratio(iptat, ictat):
    if np.any(iptat <= 0) or np.any(ictat <= 0):
        raise ValueError("an output current is not positive, so no ratio")
    return iptat / ictat


def final_current(time, current, start, stop, name, share=0.05):
    """Mean over the last share of the window, which must show a started loop."""
    final = tail_mean(time, current, start, stop, share)
    if final < LEAST_LOOP_CURRENT:
        raise ValueError(f"{name} ends at {final:.3g} A before {stop:g} s, under 1 nA (never started)")
    return final


def nearest(sweep, values, point):
    return values[np.argmin(np.abs(sweep - point))]


def fit_residual(temperature, ratio, low=10.0, high=60.0, first=0.0, last=70.0):
    """Worst |T_est - T| in degC after fitting 1/r = a/T + b through low and high (T in kelvin)."""
    span = within(temperature, first, last, 1e-3)
    a, b = trim.two_point(np.interp(low, temperature, ratio), np.interp(high, temperature, ratio), low, high)
    estimate = trim.temperature(ratio[span], a, b, strict=False)
    error = np.abs(estimate - temperature[span])
    if not np.all(np.isfinite(error)):
        raise ValueError("fit gives no temperature at some sweep points")
    return np.max(error)


def resolution(temperature, ratio, window=256, first=0.0, last=70.0):
    """Largest temperature step of one LSB of N = window * ratio, from the slope of each sweep interval."""
    span = within(temperature, first, last, 1e-3)
    code = window * ratio[span]
    slope = np.diff(code) / np.diff(temperature[span])
    if slope.size == 0:
        raise ValueError("sweep has no interval to take a slope from")
    if np.any(slope <= 0):
        worst = temperature[span][np.argmin(slope)]
        raise ValueError(f"code does not rise with temperature near {worst:g} degC")
    return 1 / np.min(slope)


def ratio_slope(temperature, ratio):
    """dr/dT from a straight-line fit."""
    slope = np.polyfit(temperature, ratio, 1)[0]

    # a change below a part per million is print noise, not a slope
    change = abs(slope) * (temperature[-1] - temperature[0])
    if not np.isfinite(slope) or change <= 1e-6 * np.mean(np.abs(ratio)):
        raise ValueError("ratio does not change with temperature")
    return slope


def supply_shift(vdd, ratio, slope, low=1.1, high=1.5):
    """Spread of the ratio over the supply sweep from low to high, as temperature."""
    span = within(vdd, low, high, 1e-4)
    return (np.max(ratio[span]) - np.min(ratio[span])) / abs(slope)


def overshoot(time, current, step, stop, share=0.1, least_change=1e-3):
    """Overshoot in percent of a step response in the window [step, stop)."""
    length = stop - step
    baseline = time_mean(time, current, step - share * length, step)
    final = time_mean(time, current, stop - share * length, stop)
    delta = final - baseline
    if delta == 0 or abs(delta) < least_change * abs(baseline):
        raise ValueError(f"step at {step:g} s moves the current by {delta:.3g} A, too little to judge")

    window = (time >= step) & (time < stop)
    peak = np.max(current[window]) if delta > 0 else np.min(current[window])
    excess = (peak - final) / delta * 100
    if not np.isfinite(excess):
        raise ValueError(f"step at {step:g} s gives no overshoot")
    return max(0.0, excess)


def settle_time(time, currents, start, stop, band=0.02, share=0.05):
    """Last time in [start, stop) at which any current lies outside band of its own final value, from start.

    A current still outside its band at stop never settled, and gives the whole window.
    """
    index = np.flatnonzero((time >= start) & (time < stop))
    if index.size < 2:
        raise ValueError(f"no samples between {start:g} and {stop:g} s")
    latest = start
    for current in currents.values():
        final = tail_mean(time, current, start, stop, share)
        limit = band * abs(final)
        outside = np.abs(current[index] - final) > limit
        if outside[-1]:
            return stop - start
        if not outside.any():
            continue

        # interpolate the crossing into the band
        last = index[np.flatnonzero(outside)[-1]]
        edge = final + np.copysign(limit, current[last] - final)
        fraction = (edge - current[last]) / (current[last + 1] - current[last])
        latest = max(latest, time[last] + fraction * (time[last + 1] - time[last]))
    return latest - start


def release_time(time, startup, level, start, stop):
    """Last time in [start, stop) at which the start-up current exceeds level, from start.

    A start-up current still above level at stop was never released, and gives the whole window.
    """
    index = np.flatnonzero((time >= start) & (time < stop))
    if index.size < 2:
        raise ValueError(f"no samples between {start:g} and {stop:g} s")
    above = np.abs(startup[index]) > level
    if above[-1]:
        return stop - start
    if not above.any():
        return 0.0
    last = index[np.flatnonzero(above)[-1]]
    fraction = (level - abs(startup[last])) / (abs(startup[last + 1]) - abs(startup[last]))
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def conversion_window(time, start, done, vdd):
    """Start edge and end of a conversion, both rising crossings of vdd/2."""
    begin = rising_edge(time, start, vdd / 2)
    if begin is None:
        raise ValueError("start never rises through vdd/2")
    end = rising_edge(time, done, vdd / 2, after=begin)
    if end is None:
        raise ValueError("done does not rise through vdd/2 after the start edge")
    return begin, end


def count_windows(time, sel, run, begin, end, vdd):
    """CTAT phase (run rising to sel rising) and PTAT phase (run rising again to the end) of the conversion [begin, end]."""
    ctat_begin = rising_edge(time, run, vdd / 2, after=begin)
    if ctat_begin is None or ctat_begin >= end:
        raise ValueError("run does not rise between the start edge and done")
    ctat_end = rising_edge(time, sel, vdd / 2, after=ctat_begin)
    if ctat_end is None or ctat_end >= end:
        raise ValueError("sel does not rise between the CTAT phase and done")
    ptat_begin = rising_edge(time, run, vdd / 2, after=ctat_end)
    if ptat_begin is None or ptat_begin >= end:
        raise ValueError("run does not rise again between sel and done")
    return (ctat_begin, ctat_end), (ptat_begin, end)


def code_error(code, window, iptat, ictat):
    return code - window * iptat / ictat


def ratio_bow(temperature, factor, low=10.0, high=60.0):
    """Departure (%) of each ratio factor from the line through its values at low and high, and the worst one.

    The factor is the oscillator's period ratio over the core's DC current ratio at each temperature,
    and a line in temperature is what the two-point trim takes off.
    """
    temperature = np.asarray(temperature, dtype=float)
    factor = np.asarray(factor, dtype=float)
    if temperature.ndim != 1 or temperature.shape != factor.shape:
        raise ValueError("temperatures and ratio factors must be two lists of one length")
    if temperature.size < 5:
        raise ValueError(f"{temperature.size} temperatures, at least five are needed for a bow")
    if not np.all(np.isfinite(factor)) or np.any(factor <= 0):
        raise ValueError("a ratio factor is not a positive number")
    if np.any(np.diff(temperature) <= 0):
        raise ValueError("temperatures must rise")
    ends = []
    for point in (low, high):
        match = np.flatnonzero(np.isclose(temperature, point))
        if match.size != 1:
            raise ValueError(f"no ratio factor at {point:g} degC, where the line is drawn")
        ends.append(factor[match[0]])
    line = ends[0] + (ends[1] - ends[0]) * (temperature - low) / (high - low)
    departure = 100 * (factor / line - 1)
    worst = int(np.argmax(np.abs(departure)))
    return departure, float(departure[worst]), float(temperature[worst])
