# ---------------------------------------------------------------------------
# model.py  error and noise model of the gain stage
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

BOLTZMANN = 1.380649e-23
NOMINAL_GAIN = 2.0
FULL_SCALE = 1.0                 # V, differential output peak to peak
FULL_STEP = 0.5                  # V, differential output step from the p1 reset
PERIOD = 200e-9                  # s, 5 MS/s
FAST_PERIOD = 100e-9             # s, 10 MS/s

# The non-overlap gap and the clock delay take 3 ns of the half period before
# the amplify phase starts (moorgainstage architecture, section 3, settling).
DEAD_TIME = 3e-9

SOURCE_OHM = 100.0               # Ohm, source resistance per side
GATES_PER_SIDE = 2               # input gates from one input pin, one to C1 and one to C2
RON_RANGE = 0.175                # V, single-ended swing over which the Ron fit must hold
GON_DEGREE = 6
GON_NAMES = ["gon0_ms"] + [f"gon{k}_ms_per_v{k if k > 1 else ''}" for k in range(1, GON_DEGREE + 1)]


class ModelError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameter:
    name: str
    unit: str
    source: str
    text: str


# Every fitted parameter with its unit and the block bench that gives it
PARAMETERS = [
    Parameter("c1_ff",              "fF",      "caparray_ratio", "sampling unit C1, mean of both sides"),
    Parameter("c2_ff",              "fF",      "caparray_ratio", "feedback unit C2, mean of both sides"),
    Parameter("top_plate_ff",       "fF",      "model_amplify",  "C1, C2 and every parasitic of one top plate"),
    Parameter("ota_gain_db",        "dB",      "model_ota",      "OTA gain at zero output"),
    Parameter("ota_even_per_v",     "1/V",     "model_ota",      "even term of the OTA input against output"),
    Parameter("ota_cubic_per_v2",   "1/V^2",   "model_ota",      "cubic term of the OTA input against output"),
    Parameter("ota_offset_uv",      "uV",      "model_ota",      "systematic OTA input offset"),
    Parameter("dac_offset_uv",      "uV",      "trimdac_step",   "OTA input offset of code 32 from the DAC centre"),
    Parameter("slew_v_per_us",      "V/us",    "model_amplify",  "differential output slew rate"),
    Parameter("crossover_mhz",      "MHz",     "model_amplify",  "loop crossover of the fitted step response"),
    Parameter("phase_margin_deg",   "deg",     "model_amplify",  "loop phase margin of the fitted step response"),
    Parameter("output_density_nv",  "nV/rtHz", "model_amplify",  "differential output noise density at 1 MHz in p2"),
    Parameter("loop_crossover_mhz", "MHz",     "ota_loop",       "loop crossover of the AC loop gain"),
    Parameter("loop_margin_deg",    "deg",     "ota_loop",       "phase margin of the AC loop gain"),
    Parameter("plate_extra_ff",     "fF",      "sampling_gate",    "capacitance of one side's plates beyond C1 and C2"),
] + [
    Parameter(name, "mS" + (f"/V^{k}" if k > 1 else "/V" if k else ""), "sampling_gate",
              "input gate on-conductance at vdd/2" if k == 0 else f"term of order {k} of the on-conductance")
    for k, name in enumerate(GON_NAMES)
]
NAMES = [parameter.name for parameter in PARAMETERS]


def check_parameters(values):
    """The parameter set as floats, failing on a missing or unusable one."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError(f"missing parameters: {', '.join(missing)}")
    checked = {}
    for name in NAMES:
        try:
            value = float(values[name])
        except (TypeError, ValueError):
            raise ModelError(f"parameter {name} is not a number: {values[name]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not finite")
        checked[name] = value
    for name in ("c1_ff", "c2_ff", "top_plate_ff", "slew_v_per_us", "crossover_mhz",
                 "output_density_nv", "loop_crossover_mhz"):
        if checked[name] <= 0:
            raise ModelError(f"parameter {name} must be positive, not {checked[name]:g}")
    if checked["top_plate_ff"] <= checked["c1_ff"] + checked["c2_ff"] - 1.0:
        raise ModelError("the top plate reads less than C1 + C2")
    for name in ("phase_margin_deg", "loop_margin_deg"):
        if not 0 < checked[name] <= 90:
            raise ModelError(f"parameter {name} must lie in (0, 90] deg, not {checked[name]:g}")
    check_tracking(checked)
    return checked


def check_tracking(params):
    """Fail on a sampling capacitance or a Ron fit that the tracking stage cannot use."""
    if sample_capacitance(params) <= 0:
        raise ModelError("the sampling capacitance is not positive")
    levels = np.linspace(-RON_RANGE, RON_RANGE, 141)
    conductance = on_conductance(params, levels)
    if not np.all(np.isfinite(conductance)) or np.min(conductance) <= 0:
        raise ModelError(f"the Ron fit is not positive over +-{RON_RANGE:g} V")


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def two_pole_loop(crossover, margin):
    """Unity-gain frequency and second pole, in rad/s, of the loop
    T(s) = wu/s / (1 + s/wp2) that crosses over at crossover (Hz) with the
    given phase margin (deg). A margin of 90 deg is the single-pole loop."""
    wc = 2 * math.pi * crossover
    if margin >= 90:
        return wc, math.inf
    second = wc / math.tan(math.radians(90 - margin))
    return wc * math.sqrt(1 + (wc / second) ** 2), second


def time_constant(crossover, margin):
    """Slowest decay time constant of the closed two-pole loop, in s."""
    unity, second = two_pole_loop(crossover, margin)
    if math.isinf(second):
        return 1 / unity
    natural = math.sqrt(unity * second)
    damping = second / (2 * natural)
    if damping <= 1:
        return 1 / (damping * natural)
    return 1 / (natural * (damping - math.sqrt(damping ** 2 - 1)))


def step_response(step, duration, slew, crossover, margin, resolution=0.05):
    """Settling error y(t) - step of the slew-limited loop, in V, on a uniform grid.

    The loop integrates wu (step - y), at most slew (V/s) in magnitude, and
    the second pole lags the output behind the integrator. The output starts
    from the reset at zero at t = 0. Each time step is exact within its regime,
    so resolution (rad of the fastest pole per step) only sets where the slew
    hands over to the linear loop.
    """
    if slew <= 0 or crossover <= 0:
        raise ModelError("slew and crossover must be positive")
    if duration <= 0:
        raise ModelError("the step response needs a positive duration")
    unity, second = two_pole_loop(crossover, margin)
    if math.isinf(second):
        time = np.linspace(0, duration, 2001)
        return time, _single_pole_error(step, time, slew, 1 / unity)

    count = max(int(math.ceil(duration * max(unity, second) / resolution)), 200)
    dt = duration / count
    linear = expm(np.array([[0.0, -unity], [second, -second]]) * dt)
    (a, b), (c, d) = linear.tolist()
    lag = math.exp(-second * dt)
    x = y = 0.0
    output = [0.0]
    for _ in range(count):
        drive = unity * (step - y)
        if abs(drive) > slew:
            rate = math.copysign(slew, drive)
            x_end = x + rate * dt
            gap = rate / second
            y = x_end - gap + (y - x + gap) * lag
            x = x_end
        else:
            dx, dy = x - step, y - step
            x = step + a * dx + b * dy
            y = step + c * dx + d * dy
        output.append(y)
    return np.linspace(0, duration, count + 1), np.array(output) - step


def step_error(step, time, slew, crossover, margin):
    """Settling error of one step at one time after the start of the phase, in V."""
    if time <= 0:
        return -float(step)
    return float(step_response(step, time, slew, crossover, margin)[1][-1])


def _single_pole_error(step, time, slew, tau):
    """Slew at slew until the error is slew x tau, then decay with tau."""
    size = abs(step)
    knee = slew * tau
    if size <= knee:
        return -step * np.exp(-time / tau)
    slewing = (size - knee) / slew
    error = np.where(time <= slewing, size - slew * time,
                     knee * np.exp(-(time - slewing) / tau))
    return -math.copysign(1.0, step) * error


def amplify_time(period):
    """Time that the output settles for before the sampling edge, in s."""
    available = period / 2 - DEAD_TIME
    if available <= 0:
        raise ModelError(f"a period of {period:g} s leaves no amplify phase")
    return available


def settle_error_pct(params, period, step=FULL_STEP):
    """Settling error of a step at the end of the amplify phase, in % of full scale."""
    error = step_error(step, amplify_time(period), params["slew_v_per_us"] * 1e6,
                       params["crossover_mhz"] * 1e6, params["phase_margin_deg"])
    return abs(error) / FULL_SCALE * 100


# ---------------------------------------------------------------------------
# Static transfer
# ---------------------------------------------------------------------------

def feedback_factor(params):
    return params["c2_ff"] / params["top_plate_ff"]


def loop_gain(params):
    return feedback_factor(params) * 10 ** (params["ota_gain_db"] / 20)


def transfer_terms(params):
    """Gain error, output offset (V), even (1/V) and cubic (1/V^2) terms.

    The charge of the sampled C1 and C2 moves onto C2 while the OTA holds its
    input at vid(vout) = offset + vout/A + even vout^2 + cubic vout^3, so
    vout = (C1 + C2)/C2 vin - (vid(vout) - dac)/beta. To first order in the
    small terms that is the form of transfer().
    """
    beta = feedback_factor(params)
    closed = 1 / (1 + 1 / loop_gain(params))
    ratio_gain = (params["c1_ff"] + params["c2_ff"]) / params["c2_ff"]
    gain_error = ratio_gain / NOMINAL_GAIN * closed - 1
    offset = (params["dac_offset_uv"] - params["ota_offset_uv"]) * 1e-6 / beta * closed
    even = -params["ota_even_per_v"] / beta * closed
    cubic = -params["ota_cubic_per_v2"] / beta * closed
    return gain_error, offset, even, cubic


def transfer(params, vin):
    """Output settled without limit: 2 vin (1 + gain error) + offset + even u^2 + cubic u^3."""
    gain_error, offset, even, cubic = transfer_terms(params)
    linear = NOMINAL_GAIN * np.asarray(vin, dtype=float) * (1 + gain_error)
    return linear + offset + even * linear ** 2 + cubic * linear ** 3


def sample(params, vin, period=PERIOD):
    """Output at the sampling edge, settled from the p1 reset over the amplify phase.

    Each sample starts from zero, so the settling error depends on the level
    alone and is taken from a grid of levels.
    """
    target = transfer(params, vin)
    if target.size == 0:
        return target
    time = amplify_time(period)
    slew = params["slew_v_per_us"] * 1e6
    crossover = params["crossover_mhz"] * 1e6
    top = float(np.max(np.abs(target)))
    if top == 0:
        return target
    levels = np.linspace(0, top, 17)
    errors = np.array([step_error(level, time, slew, crossover, params["phase_margin_deg"])
                       for level in levels])
    fraction = np.interp(np.abs(target), levels[1:], errors[1:] / levels[1:])
    return target * (1 + fraction)


# ---------------------------------------------------------------------------
# Tracking
# ---------------------------------------------------------------------------

def on_conductance(params, level):
    """On-conductance of one input gate at a level from vdd/2, in S.

    The conductance is the fitted polynomial, because the two halves of a
    plain gate add as conductances, and a polynomial in the resistance cannot
    follow its peak at vdd/2.
    """
    coefficients = [params[name] * 1e-3 for name in GON_NAMES]
    return np.polynomial.polynomial.polyval(np.asarray(level, dtype=float), coefficients)


def on_resistance(params, level):
    """On-resistance of one input gate at a level from vdd/2, in Ohm."""
    return 1 / on_conductance(params, level)


def sample_capacitance(params):
    """Capacitance that one input pin charges through its gates, in F."""
    return (params["c1_ff"] + params["c2_ff"] + params["plate_extra_ff"]) * 1e-15


def tracking_tau(params, level):
    """Time constant of one side's plates at a level from vdd/2, in s.

    Both gates of a side run from the same source resistor, so they act as
    one gate of half the resistance into the whole capacitance of the side.
    """
    resistance = SOURCE_OHM + on_resistance(params, level) / GATES_PER_SIDE
    return resistance * sample_capacitance(params)


def track(params, source, instants, duration, steps=None):
    """Plate voltage of one side at each instant, from vdd/2, in V.

    The plate follows C dv/dt = (source(t) - v) / (Rsource + Ron(v)/2) through
    the sample phase that ends at the instant, starting from vdd/2, where the
    amplify phase leaves it. The phase is integrated by fourth-order
    Runge-Kutta on a fixed grid of at least five steps per time constant.
    """
    instants = np.asarray(instants, dtype=float)
    levels = np.linspace(-RON_RANGE, RON_RANGE, 71)
    tau = tracking_tau(params, levels)
    if np.min(tau) <= 0 or not np.all(np.isfinite(tau)):
        raise ModelError("the tracking time constant is not positive")
    if steps is None:
        steps = int(math.ceil(5 * duration / np.min(tau)))
    steps = max(steps, 50)
    h = duration / steps

    def slope(time, plate):
        return (source(time) - plate) / tracking_tau(params, plate)

    time = instants - duration
    plate = np.zeros_like(instants)
    for _ in range(steps):
        k1 = slope(time, plate)
        k2 = slope(time + h / 2, plate + h / 2 * k1)
        k3 = slope(time + h / 2, plate + h / 2 * k2)
        k4 = slope(time + h, plate + h * k3)
        plate = plate + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        time = time + h
    return plate


def sample_phase(period):
    """Time that the plates track the input for, in s."""
    return amplify_time(period)


def track_sine(params, amplitude, frequency, instants, period=PERIOD):
    """Sampled plate difference for a differential sine of peak amplitude."""
    omega = 2 * math.pi * frequency

    def positive(time):
        return amplitude / 2 * np.sin(omega * time)

    def negative(time):
        return -amplitude / 2 * np.sin(omega * time)

    duration = sample_phase(period)
    return track(params, positive, instants, duration) - track(params, negative, instants, duration)


def sine_samples(params, amplitude, cycles, samples, period=PERIOD):
    """Output samples of a coherent differential sine through tracking and amplifier.

    The plates are sampled at k x period, and the sine runs cycles periods in
    samples of them.
    """
    instants = np.arange(samples) * period
    plates = track_sine(params, amplitude, cycles / (samples * period), instants, period)
    return sample(params, plates, period)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def noise_bandwidth(crossover, margin):
    """Noise bandwidth of the closed two-pole loop, in Hz."""
    unity, second = two_pole_loop(crossover, margin)
    if math.isinf(second):
        return unity / 4
    natural = math.sqrt(unity * second)
    damping = second / (2 * natural)
    return natural / (8 * damping)


def noise_uvrms(params, temp):
    """Input-referred noise estimate: sampling kT/C plus the amplify-phase OTA noise."""
    kelvin = temp + 273.15
    if kelvin <= 0:
        raise ModelError(f"temperature {temp} C is below absolute zero")
    sampling = params["c1_ff"] + params["c2_ff"]
    sample_v2 = 2 * BOLTZMANN * kelvin / (sampling * 1e-15)
    bandwidth = noise_bandwidth(params["loop_crossover_mhz"] * 1e6, params["loop_margin_deg"])
    amplify_v2 = (params["output_density_nv"] * 1e-9) ** 2 * bandwidth / NOMINAL_GAIN ** 2
    return math.sqrt(sample_v2), math.sqrt(amplify_v2), math.sqrt(sample_v2 + amplify_v2)
