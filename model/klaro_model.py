# ============================================================================
# klaro_model.py  KLARO code from Ve, temperature and trim code
# ============================================================================
"""The converter's equations with parameters from block simulations.

    I_T(T)        = n_mirror (k_A VBE/R_A - k_B I_B)          klaro_ref
    I_p - I_n     = I_T s(Ve sqrt(I_T,sim / I_T))             pair split
    I_ring,p      = (I_T + I_p - I_n)/2 + c I_unit            trim code c
    I_ring,n      = (I_T - I_p + I_n)/2 + (31 - c) I_unit
    f             = f(I, T), one ring for both                ring
    code          = count_p - count_n, first to reach m       klaro_ctrl
                  ~ m (1 - f_n/f_p) for f_p >= f_n
                  ~ m (f_p/f_n - 1) for f_p < f_n

The split s is the pair's current difference over its sum, averaged over
whole cycles of the running rings at five inputs and four temperatures. A tail
other than the simulated one stretches the input axis by the square root of
the current ratio (square law), and the DAC unit, a mirror of vbp, scales with
the tail. f(I) is fitted on ring_p alone and serves both rings, so a slip in
one ring's devices or loads shows as a disagreement with the transistors.

m is 128 in the coarse mode and 512 in the fine mode, and every function that
counts takes it as its last argument. The code saturates at -128 and +127 in
both modes.
"""

import math

import numpy as np

import counting

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
COARSE_M = counting.COARSE_M
FINE_M = counting.FINE_M
DAC_UNITS = 31
PHASES = 64
REFERENCE_TEMPERATURE = 27


class ParameterError(ValueError):
    """The block simulations left a parameter missing or implausible."""


def interpolate(temperatures, values, temperature):
    """Piecewise-linear value at a temperature inside the simulated range."""
    if not temperatures[0] <= temperature <= temperatures[-1]:
        raise ParameterError(f"{temperature} C lies outside the simulated {temperatures[0]} to {temperatures[-1]} C")
    return float(np.interp(temperature, temperatures, values))


def spread(values):
    return max(values) - min(values)


def smallest_step(values):
    return min(later - earlier for earlier, later in zip(values, values[1:]))


def nearest_three(temperatures, temperature):
    return sorted(sorted(temperatures, key=lambda point: abs(point - temperature))[:3])


def lagrange(points, values, x):
    """Quadratic through three points."""
    total = 0.0
    for i, (point, value) in enumerate(zip(points, values)):
        weight = 1.0
        for j, other in enumerate(points):
            if j != i:
                weight *= (x - other) / (point - other)
        total += weight * value
    return total


class Model:
    """KLARO at one process and supply corner, over temperature.

    parameters holds, under each simulated temperature as a string, bias
    {i_a, i_b, k_a, k_b, mirror} and unit, and at the ring temperatures rings
    {ve_mv, i_pair_p, i_pair_n, i_ring_p, f_p}. noise and stage hold the
    .noise spectra at the corner's temperature. flat_tail holds the tail at
    its REFERENCE_TEMPERATURE value.
    """

    def __init__(self, parameters, flat_tail=False):
        self.parameters = parameters
        self.temperatures = sorted(float(key) for key in parameters["bias"])
        self.ring_temperatures = sorted(float(key) for key in parameters["rings"])
        if len(self.temperatures) < 2 or len(self.ring_temperatures) < 3:
            raise ParameterError("at least two bias and three ring temperatures are needed")
        self.flat_tail = flat_tail
        self.split_fits = {temperature: self.fit_split(temperature) for temperature in self.ring_temperatures}
        self.ring_fits = {temperature: self.fit_ring(temperature) for temperature in self.ring_temperatures}

    def at(self, group, temperature):
        key = f"{temperature:g}"
        if key not in self.parameters[group]:
            raise ParameterError(f"no {group} parameters at {key} C")
        return self.parameters[group][key]

    # ------------------------------------------------------------------------
    # Bias
    # ------------------------------------------------------------------------
    def bias_tail(self, temperature):
        """I_T = n_mirror (k_A I_A - k_B I_B) at a simulated temperature."""
        bias = self.at("bias", temperature)
        tail = bias["mirror"] * (bias["k_a"] * bias["i_a"] - bias["k_b"] * bias["i_b"])
        if not tail > 0:
            raise ParameterError(f"the bias gives no tail current at {temperature} C")
        return tail

    def simulated_tail(self, temperature):
        tails = [self.bias_tail(point) for point in self.temperatures]
        return interpolate(self.temperatures, tails, temperature)

    def tail(self, temperature):
        if self.flat_tail:
            return self.simulated_tail(REFERENCE_TEMPERATURE)
        return self.simulated_tail(temperature)

    # ------------------------------------------------------------------------
    # Pair and trim
    # ------------------------------------------------------------------------
    def ring_split(self, temperature, ve_mv):
        """(I_p - I_n) / (I_p + I_n) of the running rings, a cubic in Ve."""
        return float(np.polyval(self.split_fits[temperature], ve_mv))

    def split(self, ve_mv, temperature):
        """Pair split at a tail other than the simulated one: Ve stretched by sqrt(I_T,sim / I_T)."""
        chosen = nearest_three(self.ring_temperatures, temperature)
        values = [self.ring_split(point, ve_mv * math.sqrt(self.simulated_tail(point) / self.tail(point)))
                  for point in chosen]
        return lagrange(chosen, values, temperature)

    def unit(self, temperature):
        """One DAC unit, scaled with the tail because the units mirror vbp."""
        units = [self.at("unit", point) for point in self.temperatures]
        simulated = interpolate(self.temperatures, units, temperature)
        return simulated * self.tail(temperature) / self.simulated_tail(temperature)

    def ring_currents(self, ve_mv, temperature, trim=16):
        tail = self.tail(temperature)
        difference = tail * self.split(ve_mv, temperature)
        unit = self.unit(temperature)
        return ((tail + difference) / 2 + trim * unit,
                (tail - difference) / 2 + (DAC_UNITS - trim) * unit)

    # ------------------------------------------------------------------------
    # Ring
    # ------------------------------------------------------------------------
    def fit_split(self, temperature):
        rings = self.at("rings", temperature)
        split = [(p - n) / (p + n) for p, n in zip(rings["i_pair_p"], rings["i_pair_n"])]
        if len(split) < 5 or any(later <= earlier for earlier, later in zip(split, split[1:])):
            raise ParameterError(f"the pair split does not rise with Ve over five points at {temperature} C")
        return np.polyfit(rings["ve_mv"], split, 3)

    def fit_ring(self, temperature):
        rings = self.at("rings", temperature)
        points = sorted(zip(rings["i_ring_p"], rings["f_p"]))
        currents, frequencies = zip(*points)
        if len(points) < 3 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
            raise ParameterError(f"the ring frequency does not rise with current over three points at {temperature} C")
        return np.polyfit(np.log(currents), np.log(frequencies), 2)

    def frequency(self, current, temperature):
        """f(I) of one ring: ln f quadratic in ln I, Lagrange in temperature."""
        if not current > 0:
            raise ParameterError("a ring current must be positive")
        chosen = nearest_three(self.ring_temperatures, temperature)
        logs = [float(np.polyval(self.ring_fits[point], math.log(current))) for point in chosen]
        return math.exp(lagrange(chosen, logs, temperature))

    def frequencies(self, ve_mv, temperature, trim=16):
        current_p, current_n = self.ring_currents(ve_mv, temperature, trim)
        return self.frequency(current_p, temperature), self.frequency(current_n, temperature)

    def ring_current_range(self, temperature):
        """Lowest and highest simulated ring current, linear between the ring temperatures."""
        rings = [self.at("rings", point)["i_ring_p"] for point in self.ring_temperatures]
        return (interpolate(self.ring_temperatures, [min(currents) for currents in rings], temperature),
                interpolate(self.ring_temperatures, [max(currents) for currents in rings], temperature))

    def check_fit_range(self, ve_mv, temperature, trim=16):
        """Fail unless both ring currents lie inside the currents that f(I) was fitted on.

        The quadratic in ln I bends away from the ring beyond its end points,
        so a code from outside them is refused rather than extrapolated.
        """
        low, high = self.ring_current_range(temperature)
        for ring, current in zip("pn", self.ring_currents(ve_mv, temperature, trim)):
            if not low <= current <= high:
                raise ParameterError(f"ring_{ring} draws {current:.4g} A at {ve_mv:g} mV and {temperature:g} C, "
                                     f"outside the fitted {low:.4g} to {high:.4g} A")

    # ------------------------------------------------------------------------
    # Counting
    # ------------------------------------------------------------------------
    def mean_code(self, ve_mv, temperature, trim=16, m=COARSE_M):
        """Code averaged over evenly spaced start phases of ring_n."""
        f_p, f_n = self.frequencies(ve_mv, temperature, trim)
        return sum(counting.code(f_p, f_n, (k + 0.5) / PHASES, m) for k in range(PHASES)) / PHASES

    def ratio_counts(self, ve_mv, temperature, trim=16, m=COARSE_M):
        """m (1 - f_n/f_p), the drift bench's ratio figure at m = 128."""
        counting.check_stop_count(m)
        f_p, f_n = self.frequencies(ve_mv, temperature, trim)
        return m * (1 - f_n / f_p)

    def fixed_time_code(self, ve_mv, temperature, window_s, trim=16):
        """Both counters stopped after a fixed time: (f_p - f_n) T_window."""
        f_p, f_n = self.frequencies(ve_mv, temperature, trim)
        return (f_p - f_n) * window_s

    def transfer(self, temperature, ve_list_mv, trim=16, m=COARSE_M):
        return [self.mean_code(ve_mv, temperature, trim, m) for ve_mv in ve_list_mv]

    def drift(self, ve_mv, temperatures, trim=16, m=COARSE_M):
        """Spread of the mean codes at one input over temperature."""
        return spread([self.mean_code(ve_mv, temperature, trim, m) for temperature in temperatures])

    def fixed_time_drift(self, ve_mv, temperatures, window_s, trim=16):
        return spread([self.fixed_time_code(ve_mv, temperature, window_s, trim) for temperature in temperatures])

    def conversion_window(self, temperature, trim=16, m=COARSE_M):
        """Time for the faster ring to reach m at Ve = 0."""
        counting.check_stop_count(m)
        return m / max(self.frequencies(0.0, temperature, trim))

    # ------------------------------------------------------------------------
    # Noise estimate
    # ------------------------------------------------------------------------
    def gain_counts_per_mv(self, temperature, trim=16, step_mv=2.0, m=COARSE_M):
        rise = self.ratio_counts(step_mv, temperature, trim, m) - self.ratio_counts(-step_mv, temperature, trim, m)
        return rise / (2 * step_mv)

    def input_noise_v(self, temperature, trim=16, m=COARSE_M):
        """Input noise averaged over one conversion window: S(f) sinc^2(pi f T) integrated.

        The spectrum starts at 1 Hz, so slower flicker noise counts as offset.
        """
        noise = self.parameters["noise"]
        window = self.conversion_window(temperature, trim, m)
        frequencies = np.array(noise["frequency"])
        density = np.array(noise["input_v_per_rthz"]) ** 2
        weight = np.sinc(frequencies * window) ** 2
        return math.sqrt(float(np.trapezoid(density * weight, frequencies)))

    def jitter_counts(self, temperature, trim=16, m=COARSE_M):
        """Accumulated ring jitter over the window, from one stage's current noise.

        A stage moves its node through half the rail in one stage delay, so a
        white current noise S_i (A^2/Hz) gives a delay variance of
        (S_i / 2) t_d / I^2. The 10 m stage delays of a window add, and the two
        rings are independent.
        """
        counting.check_stop_count(m)
        stage = self.parameters["stage"]
        f_p, _ = self.frequencies(0.0, temperature, trim)
        current_p, _ = self.ring_currents(0.0, temperature, trim)
        delay = 1 / (10 * f_p)
        density = float(np.interp(f_p, stage["frequency"], stage["current_a2_per_hz"]))
        sigma_delay = math.sqrt(density / 2 * delay) / current_p
        sigma_window = math.sqrt(10 * m) * sigma_delay
        return math.sqrt(2) * f_p * sigma_window

    def noise_counts(self, temperature, trim=16, m=COARSE_M):
        pair = self.input_noise_v(temperature, trim, m) * 1e3 * self.gain_counts_per_mv(temperature, trim, m=m)
        return math.hypot(pair, self.jitter_counts(temperature, trim, m))
