"""Equations of the multiplier, block by block."""

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
FULL_SCALE = 1.0
REFERENCE = 1.2
MIRROR = 2.0


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


def transconductor(vin, gm, r_deg):
    """Diode currents (A, B) of one transconductor: I_O +- MIRROR a Vin / R_DEG with mirror errors."""
    slope = MIRROR * gm.gain / r_deg
    current_a = gm.current * (1 + gm.current_error) + slope * (1 + gm.gain_error) * vin
    current_b = gm.current * (1 - gm.current_error) - slope * (1 - gm.gain_error) * vin
    if np.any(current_a <= 0) or np.any(current_b <= 0):
        raise ValueError("input beyond the transconductor's range")
    return current_a, current_b


def diode_pair(current_a, current_b, slope, ut):
    """Gate voltage difference of a diode pair: 2 n U_T atanh(x)."""
    x = (current_a - current_b) / (current_a + current_b)
    return 2 * slope * ut * np.arctanh(x)


def pair(tail, vgate, slope, ut):
    """Drain current difference of a pair: I_tail tanh(V / (2 n U_T))."""
    return tail * np.tanh(vgate / (2 * slope * ut))


def output(vx, vy, p):
    """V(OUTP) - V(OUTN) for inputs vx, vy (V), parameters p."""
    ut = thermal_voltage(p.temperature)
    vx = np.asarray(vx, dtype=float)
    vy = np.asarray(vy, dtype=float)

    # inputs to diode currents to gate voltages
    x_a, x_b = transconductor(vx, p.x, p.r_deg)
    y_a, y_b = transconductor(vy, p.y, p.r_deg)
    v_quad = diode_pair(x_a, x_b, p.slope_x_diodes, ut)
    v_lower = diode_pair(y_a, y_b, p.slope_y_diodes, ut)

    # lower pair splits I_EE, each quad pair carries its share plus I_B
    lower = pair(p.tail, v_lower, p.slope_lower, ut)
    source_1 = (p.tail + lower) / 2 + p.standing
    source_2 = (p.tail - lower) / 2 + p.standing
    drains = pair(source_1, v_quad, p.slope_quad, ut) - pair(source_2, v_quad, p.slope_quad, ut)

    # fold into R_L = ratio R_DEG
    return p.fold * p.resistor_ratio * p.r_deg * drains + p.fold_offset

