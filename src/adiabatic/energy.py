# Energy model of the driver

import math

import numpy as np
from scipy.integrate import simpson

SINE_CORRECTION = math.pi**2 / 8

# Largest R C against the half-period Tr that the slow-switch model accepts
RC_LIMIT = 0.2

# Below this |sin theta| the rail current counts as zero
ZERO_CURRENT = 1e-12


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, not {value}")


def _not_negative(name, value):
    if not (math.isfinite(value) and value >= 0):
        raise ValueError(f"{name} must be zero or positive and finite, not {value}")


def ramp_loss(resistance, capacitance, voltage, rise_time):
    """Loss of charging C to V through R along a linear ramp of rise_time: (R C / Tr) C V^2."""
    _not_negative("resistance", resistance)
    _positive("capacitance", capacitance)
    _positive("voltage", voltage)
    _positive("rise_time", rise_time)
    return resistance * capacitance / rise_time * capacitance * voltage**2


def sine_loss(resistance, capacitance, voltage, rise_time):
    """Loss of charging C to V through R along one half-period rise_time of a sine: (pi^2/8)(R C / Tr) C V^2."""
    return SINE_CORRECTION * ramp_loss(resistance, capacitance, voltage, rise_time)


def cycle_loss(resistance_rise, resistance_fall, capacitance, voltage, frequency):
    """Loss of one full phase cycle: the charge through resistance_rise and the recovery through resistance_fall."""
    _positive("frequency", frequency)
    rise_time = 1 / (2 * frequency)
    rise = sine_loss(resistance_rise, capacitance, voltage, rise_time)
    fall = sine_loss(resistance_fall, capacitance, voltage, rise_time)
    return rise + fall


def _half_samples(resistance, points, first):
    """Angles of one half-cycle, its sin^2 weights, R at each angle and the mask where current flows."""
    if points < 3:
        raise ValueError(f"points must be 3 or more, not {points}")
    theta = np.linspace(first, first + math.pi, points)
    weight = np.sin(theta) ** 2
    flowing = np.abs(np.sin(theta)) > ZERO_CURRENT

    # Ask for R inside [0, 2 pi), so the last angle of the fall is asked as 0
    values = np.asarray(resistance(np.mod(theta, 2 * math.pi)), dtype=float)
    if values.shape != theta.shape:
        raise ValueError(f"resistance returned shape {values.shape} for {theta.shape} angles")
    bad = np.isnan(values) | (values < 0)
    if bad.any():
        angle = theta[np.argmax(bad)]
        raise ValueError(f"resistance is {values[np.argmax(bad)]} ohm at theta = {angle:.4f} rad; it must be 0 or more")

    # Refuse an open switch while the rail moves
    open_switch = np.isinf(values) & flowing
    if open_switch.any():
        angle = theta[np.argmax(open_switch)]
        raise ValueError(
            f"resistance is infinite at theta = {angle:.4f} rad ({math.degrees(angle):.1f} deg), where the rail "
            "current is not zero; the rail no longer follows the phase and the slow-switch model does not hold"
        )
    return theta, weight, values, flowing


def _average(theta, weight, values, flowing):
    integrand = np.zeros_like(theta)
    integrand[flowing] = values[flowing] * weight[flowing]
    return 2 / math.pi * simpson(integrand, x=theta)


def average_resistance(resistance, points=2001):
    """Effective R of the rise and of the fall, R_avg = (2/pi) * integral of R(theta) sin^2(theta) over the half.

    resistance is a callable of the phase angle theta in [0, 2 pi), 0 at the phase minimum, that takes a numpy
    array and returns ohms (inf for an open switch). points is the number of angles in each half.
    """
    rise = _average(*_half_samples(resistance, points, 0.0))
    fall = _average(*_half_samples(resistance, points, math.pi))
    return rise, fall


def rail_loss_halves(resistance, capacitance, voltage, frequency, points=2001):
    """Loss of the rise and of the fall of one phase cycle, (rise, fall), for an R that varies along the cycle.

    The rail is taken to follow PHI = (V/2)(1 - cos theta), so i = C (V/2) omega sin theta and each half loses
    the integral of R i^2 dt. R C must stay under RC_LIMIT * Tr wherever current flows, and R may be inf only
    where the current is zero.
    """
    _positive("capacitance", capacitance)
    _positive("voltage", voltage)
    _positive("frequency", frequency)
    rise_time = 1 / (2 * frequency)
    halves = []
    for first in (0.0, math.pi):
        theta, weight, values, flowing = _half_samples(resistance, points, first)

        # Refuse a switch too slow for the rail to follow the phase
        largest = np.argmax(np.where(flowing, values, -1.0))
        time_constant = values[largest] * capacitance
        if time_constant > RC_LIMIT * rise_time:
            raise ValueError(
                f"R C = {values[largest]:.4g} ohm x {capacitance:.4g} F = {time_constant:.4g} s at theta = "
                f"{theta[largest]:.4f} rad exceeds {RC_LIMIT} Tr = {RC_LIMIT * rise_time:.4g} s (Tr = {rise_time:.4g} s)"
            )
        average = _average(theta, weight, values, flowing)
        halves.append(sine_loss(average, capacitance, voltage, rise_time))
    return tuple(halves)


def rail_loss(resistance, capacitance, voltage, frequency, points=2001):
    """Loss of one full phase cycle for an R that varies along the cycle; see rail_loss_halves."""
    rise, fall = rail_loss_halves(resistance, capacitance, voltage, frequency, points)
    return rise + fall


def lagging_rail(resistance, capacitance, voltage, frequency, steps=4000, periods=3):
    """Loss of the last of several phase cycles and the rail's peak, with the rail free to lag the phase.

    The rail obeys C dv/dt = (PHI - v) / R(theta). Each step holds PHI and R at their mid-step values, so a
    step's decay and loss are exact for that piecewise-constant source, whatever R C is, and an open switch
    (R = inf) simply holds the rail. Returns (loss in J, lowest-to-highest rail swing over V).
    """
    _positive("capacitance", capacitance)
    _positive("voltage", voltage)
    _positive("frequency", frequency)
    if steps < 100 or periods < 2:
        raise ValueError(f"steps must be 100 or more and periods 2 or more, not {steps} and {periods}")
    step = 1 / (frequency * steps)
    theta = 2 * math.pi * (np.arange(steps) + 0.5) / steps
    phase = voltage / 2 * (1 - np.cos(theta))
    values = np.asarray(resistance(theta), dtype=float)
    if values.shape != theta.shape or np.any(np.isnan(values)) or np.any(values < 0):
        raise ValueError("the resistance must be zero or positive at every angle")

    # Decay towards the phase in each step, and take the energy lost in the switch
    with np.errstate(divide="ignore"):
        decay = np.where(np.isinf(values), 1.0, np.exp(-step / (values * capacitance)))
    rail = 0.0
    for _ in range(periods):
        loss = 0.0
        trace = np.empty(steps)
        for index in range(steps):
            gap = rail - phase[index]
            loss += capacitance / 2 * gap**2 * (1 - decay[index] ** 2)
            rail = phase[index] + gap * decay[index]
            trace[index] = rail
    return loss, (trace.max() - trace.min()) / voltage


def switching_energy(capacitance, voltage, transitions=1):
    """Energy drawn from the supply by a CMOS node, C V^2 for each transition.

    One transition is a full rise and fall of the node: the rise draws C V^2 from the supply, half of it lost in
    the pull-up and half stored, and the fall dumps the stored half to ground.
    """
    _positive("capacitance", capacitance)
    _positive("voltage", voltage)
    _not_negative("transitions", transitions)
    return transitions * capacitance * voltage**2


def leakage_energy(current, voltage, frequency):
    """Energy of a leakage current from a supply over one period: I V / f."""
    _not_negative("current", current)
    _positive("voltage", voltage)
    _positive("frequency", frequency)
    return current * voltage / frequency
