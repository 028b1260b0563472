import numpy as np

from . import MeasureError, as_number, as_vector

FIRST_NODES = 18
SECOND_NODES = 33
ITERATIONS = 100


def _least_squares(residual, start, name):
    """Levenberg-Marquardt on a residual function, with a forward-difference Jacobian."""
    p = np.array(start, dtype=float)
    error = residual(p)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(ITERATIONS):
        steps = 1e-7 * np.maximum(np.abs(p), 1e-12)
        jacobian = np.column_stack([(residual(p + step * unit) - error) / step
                                    for step, unit in zip(steps, np.eye(p.size))])
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            try:
                delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            except np.linalg.LinAlgError:
                raise MeasureError(f"{name}: singular fit") from None
            trial = p + delta
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if np.isfinite(trial_cost) and trial_cost <= cost:
                break
            damping *= 10
            if damping > 1e12:
                return p, error
        converged = cost - trial_cost <= 1e-12 * cost
        p, error, cost = trial, trial_error, trial_cost
        damping = max(damping / 10, 1e-12)
        if converged:
            break
    return p, error


def _curve(x, y, name, minimum=5):
    x = as_vector(x, f"{name} input", minimum=minimum)
    y = as_vector(y, name, minimum=minimum)
    if x.size != y.size:
        raise MeasureError(f"{name}: {y.size} points for {x.size} inputs")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name}: input not strictly increasing")
    return x, y


def _falls_below(frequency, level, limit, never, at_first):
    """Frequency where a level in dB first falls below the limit, interpolated in log frequency between the
    last point above and the first point below."""
    below = np.flatnonzero(level < limit)
    if below.size == 0:
        raise MeasureError(never)
    k = below[0]
    if k == 0:
        raise MeasureError(at_first)
    fraction = (level[k - 1] - limit) / (level[k - 1] - level[k])
    return float(np.exp(np.log(frequency[k - 1]) + fraction * np.log(frequency[k] / frequency[k - 1])))


def fit_tanh(x, y, name="curve"):
    """Amplitude, width and centre of y = a tanh((x - centre) / width)."""
    x, y = _curve(x, y, name)
    # a sample exactly on the crossing, as a symmetric amplifier gives at zero input, has no sign
    nonzero = np.flatnonzero(y)
    signs = np.flatnonzero(np.diff(np.sign(y[nonzero])) != 0)
    if signs.size != 1:
        raise MeasureError(f"{name}: {signs.size} sign changes, expected one crossing")
    k, above = nonzero[signs[0]], nonzero[signs[0] + 1]
    crossing = x[k] - y[k] * (x[above] - x[k]) / (y[above] - y[k])
    amplitude = float(np.max(np.abs(y)))
    slope = (y[above] - y[k]) / (x[above] - x[k])
    if slope <= 0:
        raise MeasureError(f"{name}: falls through its crossing")
    width = amplitude / slope

    (amplitude, width, centre), error = _least_squares(
        lambda p: p[0] * np.tanh((x - p[2]) / p[1]) - y, [amplitude, width, crossing], name)
    if amplitude <= 0 or width <= 0:
        raise MeasureError(f"{name}: fit gave amplitude {amplitude:.4g} and width {width:.4g}")
    return {"amplitude": float(amplitude), "width": float(width), "centre": float(centre), "crossing": float(crossing),
            "residual": float(np.max(np.abs(error)))}


def fit_interface(x, top, bottom, top_centre, bottom_centre):
    """Amplitude, width and shift shared by both interface amplifiers, centred on their preamplifiers'
    references: top = a tanh((x - top_centre) / width) - shift, bottom = a tanh((x - bottom_centre) / width) + shift."""
    x, top = _curve(x, top, "top interface")
    _, bottom = _curve(x, bottom, "bottom interface")
    top_centre = as_number(top_centre, "top centre")
    bottom_centre = as_number(bottom_centre, "bottom centre")
    if top_centre <= bottom_centre:
        raise MeasureError("top centre must lie above the bottom centre")

    def residual(p):
        return np.concatenate([p[0] * np.tanh((x - top_centre) / p[1]) - p[2] - top,
                               p[0] * np.tanh((x - bottom_centre) / p[1]) + p[2] - bottom])

    amplitude = (np.ptp(top) + np.ptp(bottom)) / 4
    shift = 0.5 * (np.mean(bottom) - np.mean(top))
    width = amplitude / np.max(np.diff(top) / np.diff(x))
    (amplitude, width, shift), error = _least_squares(residual, [amplitude, width, shift], "interface")
    if amplitude <= 0 or width <= 0:
        raise MeasureError(f"interface: fit gave amplitude {amplitude:.4g} and width {width:.4g}")
    return {"amplitude": float(amplitude), "width": float(width), "shift": float(shift),
            "residual": float(np.max(np.abs(error)))}


def output_load(held, apart, step):
    """Load that an amplifier presents at its outputs while it is on: the fall of its Norton current when
    its outputs are moved step apart, averaged over the sweep."""
    held = as_vector(held, "Norton current", minimum=2)
    apart = as_vector(apart, "Norton current with the outputs apart", minimum=2)
    step = as_number(step, "output step", positive=True)
    if held.size != apart.size:
        raise MeasureError(f"{apart.size} currents with the outputs apart against {held.size} held")
    conductance = (held - apart) / step
    if np.min(conductance) <= 0:
        raise MeasureError("output load: the Norton current does not fall as the outputs move apart")
    return {"load": float(1 / np.mean(conductance)), "spread": float(np.ptp(conductance) / np.mean(conductance))}


class Stage:
    """Resistor network of one stage's differential half circuit: nodes 0 to size - 1, the first of the
    resistors from each loaded node to ground, and the resistor named by links[j] between nodes j and j + 1."""

    def __init__(self, name, size, resistors, loaded, links):
        self.name = name
        self.size = size
        self.resistors = tuple(resistors)
        self.loaded = tuple(loaded)
        self.links = tuple(links)
        if len(self.links) != size - 1 or not set(self.links) <= set(self.resistors[1:]):
            raise MeasureError(f"{name} stage: links do not join {size} nodes with its resistors")

    def conductance(self, values):
        if len(values) != len(self.resistors):
            raise MeasureError(f"{self.name} stage: {len(values)} resistances for {', '.join(self.resistors)}")
        resistance = {name: as_number(value, name, positive=True) for name, value in zip(self.resistors, values)}
        g = np.zeros((self.size, self.size))
        for node in self.loaded:
            g[node, node] += 1 / resistance[self.resistors[0]]
        for node, kind in enumerate(self.links):
            r = resistance[kind]
            g[node, node] += 1 / r
            g[node + 1, node + 1] += 1 / r
            g[node, node + 1] -= 1 / r
            g[node + 1, node] -= 1 / r
        return g


# first stage: bottom interface 0, preamplifiers 1 to 16, top interface 17, every node loaded
FIRST = Stage("first", FIRST_NODES, ("r_load", "r_avg", "r_term"), range(FIRST_NODES),
              ["r_term"] + ["r_avg"] * (FIRST_NODES - 3) + ["r_term"])
# second stage: edge amplifiers at 0 and 32, amplifier k at 2k - 1, interpolated nodes between them
SECOND = Stage("second", SECOND_NODES, ("gain_load", "gain_interp", "gain_term"),
               [0, SECOND_NODES - 1, *range(1, SECOND_NODES - 1, 2)],
               ["gain_term"] + ["gain_interp"] * (SECOND_NODES - 3) + ["gain_term"])


def network_voltages(stage, resistances, currents):
    currents = as_vector(currents, "currents")
    if currents.size != stage.size:
        raise MeasureError(f"currents: {currents.size} values, expected {stage.size}")
    return np.linalg.solve(stage.conductance(resistances), currents)


def fit_network(stage, injections, measured, start):
    """The stage's three resistances from all its node voltages measured with one current injected at a
    time; injections are (node, amperes) pairs and measured holds one row of node voltages for each."""
    if len(injections) < 2:
        raise MeasureError(f"{stage.name} stage network: at least two injections are needed")
    try:
        measured = np.asarray(measured, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{stage.name} stage network voltages: not numbers ({error})") from None
    if measured.shape != (len(injections), stage.size) or not np.all(np.isfinite(measured)):
        raise MeasureError(f"{stage.name} stage network voltages: expected {len(injections)} rows of "
                           f"{stage.size} finite values")
    vectors = []
    for node, amperes in injections:
        if not 0 <= node < stage.size:
            raise MeasureError(f"{stage.name} stage network: injection at node {node}, outside 0 to {stage.size - 1}")
        vector = np.zeros(stage.size)
        vector[node] = as_number(amperes, "injected current")
        vectors.append(vector)
    for (node, amperes), row in zip(injections, measured):
        peak = abs(row[node])
        if row[node] * amperes <= 0 or peak < np.max(np.abs(row)) or peak < 10 * np.min(np.abs(row)):
            raise MeasureError(f"{stage.name} stage network: the injection at node {node} does not peak there")
    scale = np.max(np.abs(measured))

    # resistances kept between 1 ohm and 1 Tohm while the fit searches
    def residual(logs):
        g = stage.conductance(np.exp(np.clip(logs, 0, 28)))
        return np.concatenate([np.linalg.solve(g, vector) - row for vector, row in zip(vectors, measured)]) / scale

    logs, error = _least_squares(residual, np.log(start), f"{stage.name} stage network")
    values = np.exp(np.clip(logs, 0, 28))
    # a fit that misses by more than 1% is not the model's network
    if np.max(np.abs(error)) > 0.01:
        raise MeasureError(f"{stage.name} stage network: fit misses the measured voltages by "
                           f"{100 * np.max(np.abs(error)):.1f}%")
    return {**{name: float(value) for name, value in zip(stage.resistors, values)},
            "residual": float(np.max(np.abs(error)) * scale)}


def held_fit(vin, held):
    """Gain, cubic term and offset of held = gain (vin + cubic vin^3) + offset."""
    vin = as_vector(vin, "input levels", minimum=3)
    held = as_vector(held, "held levels", minimum=3)
    if vin.size != held.size:
        raise MeasureError(f"{vin.size} input levels against {held.size} held levels")
    if np.unique(vin).size < 3:
        raise MeasureError("input levels: fewer than three distinct levels")
    basis = np.column_stack([vin, vin ** 3, np.ones_like(vin)])
    (gain, gain_cubic, offset), *_ = np.linalg.lstsq(basis, held, rcond=None)
    if gain == 0:
        raise MeasureError("held fit: zero gain")
    residual = held - basis @ np.array([gain, gain_cubic, offset])
    return {"gain": float(gain), "cubic": float(gain_cubic / gain), "offset": float(offset),
            "residual": float(np.max(np.abs(residual)))}


def held_level(vin, gain, cubic, offset):
    vin = np.asarray(vin, dtype=float)
    return gain * (vin + cubic * vin ** 3) + offset


def ladder_end(taps, top, bottom):
    """End segment over unit segment of a ladder whose tap k sits at bottom + (end + k - 1) unit."""
    taps = as_vector(taps, "taps", minimum=2)
    top = as_number(top, "top")
    bottom = as_number(bottom, "bottom")
    if np.any(np.diff(taps) <= 0) or not bottom < taps[0] < taps[-1] < top:
        raise MeasureError("taps: not rising between the ladder ends")
    unit = (taps[-1] - taps[0]) / (taps.size - 1)
    end = 0.5 * ((top - bottom) / unit - (taps.size - 1))
    ideal = bottom + (end + np.arange(taps.size)) * unit
    return {"end": float(end), "unit": float(unit), "residual": float(np.max(np.abs(taps - ideal)))}


def bandwidth(frequency, magnitude):
    """Frequency where the magnitude falls 3 dB below its value at the lowest frequency."""
    frequency, magnitude = _curve(frequency, np.abs(as_vector(magnitude, "magnitude")), "response")
    level = 20 * np.log10(magnitude / magnitude[0])
    return _falls_below(frequency, level, -3.0103,
                        f"response: never falls 3 dB up to {frequency[-1]:.4g} Hz",
                        "response: already 3 dB down at the lowest frequency")


def integrated_noise(frequency, density, stop=None):
    """Rms of a noise density in V/sqrt(Hz), integrated from the first frequency to stop."""
    frequency, density = _curve(frequency, density, "noise density")
    if stop is not None:
        stop = as_number(stop, "stop frequency", positive=True)
        if not frequency[0] < stop <= frequency[-1]:
            raise MeasureError(f"stop frequency {stop:.4g} Hz outside the analysis")
        inside = frequency < stop
        last = np.interp(stop, frequency, density)
        frequency = np.append(frequency[inside], stop)
        density = np.append(density[inside], last)
    power = density ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def regeneration(small, small_time, large, large_time, available):
    """Regeneration time constant from the decision times of two inputs, and the input below which a
    decision is not made in the available time."""
    small = as_number(small, "small input", positive=True)
    large = as_number(large, "large input", positive=True)
    if small >= large:
        raise MeasureError("the small input must be below the large one")
    small_time = as_number(small_time, "small input's decision time", positive=True)
    large_time = as_number(large_time, "large input's decision time", positive=True)
    available = as_number(available, "available time", positive=True)
    if small_time <= large_time:
        raise MeasureError(f"decision of {small:.3g} V at {small_time:.4g} s is not later than that of "
                           f"{large:.3g} V at {large_time:.4g} s")
    if available <= small_time:
        raise MeasureError(f"decision of {small:.3g} V at {small_time:.4g} s after the available {available:.4g} s")
    tau = (small_time - large_time) / np.log(large / small)
    return {"tau": float(tau), "window": float(small * np.exp(-(available - small_time) / tau))}


def ramp_transitions(vin, codes, bits=5):
    """Input of each code transition from a rising ramp of equal steps: the histogram of codes, so that a
    noisy decision near a transition moves it by its mean."""
    vin = as_vector(vin, "ramp input", minimum=4)
    codes = as_vector(codes, "ramp codes", minimum=4)
    if vin.size != codes.size:
        raise MeasureError(f"{codes.size} codes for {vin.size} ramp inputs")
    steps = np.diff(vin)
    step = float(np.mean(steps))
    if step <= 0 or np.any(np.abs(steps - step) > 1e-3 * step):
        raise MeasureError("ramp input: not rising in equal steps")
    top = 2 ** bits - 1
    if codes[0] != 0 or codes[-1] != top:
        raise MeasureError(f"ramp: codes {codes[0]:.0f} to {codes[-1]:.0f} do not span 0 to {top}")
    counts = np.array([np.count_nonzero(codes < k) for k in range(1, top + 1)])
    return vin[0] - step / 2 + step * counts


def inl_difference(model, transistors):
    """Largest difference between two INL curves over the same transitions."""
    model = as_vector(model, "model INL")
    transistors = as_vector(transistors, "transistor INL")
    if model.size != transistors.size:
        raise MeasureError(f"{model.size} model transitions against {transistors.size} transistor ones")
    return float(np.max(np.abs(model - transistors)))


def erbw(frequency, sndr, reference):
    """Frequency where SNDR falls 3 dB below the reference, interpolated in log frequency between the last
    point above and the first point below; raises where it never falls."""
    frequency, sndr = _curve(frequency, sndr, "SNDR", minimum=2)
    reference = as_number(reference, "reference SNDR")
    return _falls_below(frequency, sndr, reference - 3,
                        f"SNDR stays within 3 dB of {reference:.2f} dB up to {frequency[-1] / 1e6:.1f} MHz",
                        f"SNDR is already 3 dB below {reference:.2f} dB at {frequency[0] / 1e6:.1f} MHz")
