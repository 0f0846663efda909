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
    return checked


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
