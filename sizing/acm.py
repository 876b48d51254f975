"""All-region MOSFET relations (Schneider and Galup-Montoro, CMOS Analog Design Using
All-Region MOSFET Modeling, chapter 4)."""

import numpy as np
from scipy.optimize import curve_fit

BOLTZMANN_OVER_CHARGE = 8.617333262e-5


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (np.asarray(temp_c, dtype=float) + 273.15)


def gm_over_id(inversion, slope, temp_c):
    """gm/ID in 1/V at forward inversion level i_f."""
    inversion = np.asarray(inversion, dtype=float)
    if np.any(inversion < 0):
        raise ValueError("inversion level must not be negative")
    return 2.0 / (slope * thermal_voltage(temp_c) * (1.0 + np.sqrt(1.0 + inversion)))


def id_over_gm(inversion, slope, temp_c):
    return 1.0 / gm_over_id(inversion, slope, temp_c)


def fit_specific_current(drain_current, measured_gm_id, temp_c):
    """Slope factor n and specific current I_S from gm/ID against ID of one device."""
    drain_current = np.asarray(drain_current, dtype=float)
    measured_gm_id = np.asarray(measured_gm_id, dtype=float)
    if drain_current.shape != measured_gm_id.shape or drain_current.size < 4:
        raise ValueError("need at least 4 matching (ID, gm/ID) points to fit n and I_S")
    if not (np.all(np.isfinite(drain_current)) and np.all(np.isfinite(measured_gm_id))):
        raise ValueError("non-finite ID or gm/ID")
    if np.any(drain_current <= 0) or np.any(measured_gm_id <= 0):
        raise ValueError("ID and gm/ID must be positive")

    # fit log I_S so that the search stays in range over decades
    def model(current, slope, log_is):
        return np.log(gm_over_id(current / np.exp(log_is), slope, temp_c))

    start = (1.3, np.log(np.median(drain_current)))
    (slope, log_is), _ = curve_fit(model, drain_current, np.log(measured_gm_id), p0=start,
                                   bounds=([1.0, np.log(1e-12)], [3.0, np.log(1.0)]))
    return float(slope), float(np.exp(log_is))
