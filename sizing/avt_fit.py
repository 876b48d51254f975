"""Pelgrom fit of pair offset with an inversion-level term, and input-pair sizing from it.

Run from the project root: .venv/bin/python -m sizing.avt_fit build/avt/pairs.csv
"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import lsq_linear

from sizing.acm import id_over_gm

REQUIRED = ("w_um", "l_um", "inversion", "slope_n", "temp_c", "pairs", "offset_sigma_mv")
TERMS = 3


class FitError(ValueError):
    pass


@dataclass
class Fit:
    """Pair (difference) coefficients: A_VT in mV um, A_beta in % um, floor in %."""
    avt_mv_um: float
    avt_error: float
    abeta_pct_um: float
    abeta_error: float
    floor_pct: float
    floor_error: float
    points: int
    chi2_per_dof: float

    def sigma_mv(self, area_um2, inversion, slope, temp_c):
        return math.sqrt(sum(coefficient * column for coefficient, column in
                             zip(self.squares(), design_columns(area_um2, inversion, slope, temp_c))))

    def squares(self):
        return (self.avt_mv_um ** 2, self.abeta_pct_um ** 2, self.floor_pct ** 2)


def design_columns(area_um2, inversion, slope, temp_c):
    """Regressors of sigma^2 in mV^2 for unit coefficients (mV um)^2, (% um)^2 and %^2."""
    area = np.asarray(area_um2, dtype=float)
    overdrive_mv = 1e3 * id_over_gm(inversion, slope, temp_c)
    beta_to_mv = (overdrive_mv / 100.0) ** 2
    return np.array([1.0 / area, beta_to_mv / area, beta_to_mv * np.ones_like(area)])


def read_points(path, lengths=None):
    """Rows of a pair CSV as float arrays, refusing missing columns or bad values.

    With lengths given, only rows at those gate lengths (um) are kept.
    """
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from None
    with handle:
        reader = csv.DictReader(handle)
        columns = reader.fieldnames or []
        missing = [name for name in REQUIRED if name not in columns]
        if missing:
            raise FitError(f"{path}: missing column(s) {', '.join(missing)}")
        values = {name: [] for name in REQUIRED}
        for line, row in enumerate(reader, start=2):
            for name in REQUIRED:
                text = (row.get(name) or "").strip()
                try:
                    number = float(text)
                except ValueError:
                    raise FitError(f"{path} line {line}: {name} is {text!r}, not a number") from None
                if not math.isfinite(number):
                    raise FitError(f"{path} line {line}: {name} is not finite")
                values[name].append(number)
    points = {name: np.array(column) for name, column in values.items()}
    if lengths is not None:
        keep = np.isin(np.round(points["l_um"], 4), np.round(np.asarray(lengths, dtype=float), 4))
        if not np.any(keep):
            raise FitError(f"{path}: no rows at L = {', '.join(f'{l:g}' for l in lengths)} um")
        points = {name: column[keep] for name, column in points.items()}
    check_points(points, path)
    return points


def check_points(points, where="data"):
    count = len(points["offset_sigma_mv"])
    if count < TERMS + 2:
        raise FitError(f"{where}: {count} points, need at least {TERMS + 2} for three terms and their errors")
    for name in ("w_um", "l_um", "slope_n", "offset_sigma_mv"):
        if np.any(points[name] <= 0):
            raise FitError(f"{where}: {name} must be positive")
    if np.any(points["inversion"] < 0):
        raise FitError(f"{where}: inversion must not be negative")
    if np.any(points["pairs"] < 3):
        raise FitError(f"{where}: each point needs at least 3 pairs")
    if len(np.unique(points["w_um"] * points["l_um"])) < 2 or len(np.unique(points["inversion"])) < 2:
        raise FitError(f"{where}: need at least two areas and two inversion levels to separate the terms")


def fit(points):
    """Weighted least squares on sigma^2, each coefficient held non-negative."""
    check_points(points)
    area = points["w_um"] * points["l_um"]
    matrix = design_columns(area, points["inversion"], points["slope_n"], points["temp_c"]).T
    variance = points["offset_sigma_mv"] ** 2

    # A sample variance of N pairs scatters by sqrt(2 / (N - 1)) of itself.
    spread = variance * np.sqrt(2.0 / (points["pairs"] - 1))
    scale = matrix.max(axis=0)
    weighted = matrix / scale / spread[:, None]
    result = lsq_linear(weighted, variance / spread, bounds=(0.0, np.inf), method="bvls")
    squares = result.x / scale

    residual = (matrix @ squares - variance) / spread
    dof = max(len(variance) - TERMS, 1)
    chi2 = float(residual @ residual) / dof
    covariance = np.linalg.pinv(weighted.T @ weighted) / np.outer(scale, scale) * max(chi2, 1.0)
    errors = np.sqrt(np.clip(np.diag(covariance), 0.0, None))

    def root(value, error):
        amplitude = math.sqrt(value)
        # near zero the square's error is the honest bound
        return amplitude, (error / (2 * amplitude) if amplitude > 0 else math.sqrt(error))

    avt, avt_error = root(squares[0], errors[0])
    abeta, abeta_error = root(squares[1], errors[1])
    floor, floor_error = root(squares[2], errors[2])
    return Fit(avt, avt_error, abeta, abeta_error, floor, floor_error, len(variance), chi2)


def required_area(result, sigma_mv, inversion, slope, temp_c):
    """Gate area of each pair device for a pair sigma, or None when the floor alone exceeds it."""
    ones = design_columns(1.0, inversion, slope, temp_c)
    squares = result.squares()
    left = sigma_mv ** 2 - squares[2] * ones[2]
    if sigma_mv <= 0:
        raise FitError("target sigma must be positive")
    if left <= 0:
        return None
    return float((squares[0] * ones[0] + squares[1] * ones[1]) / left)


def worst_point(points, result):
    """Index of the point furthest from the fit, in units of its own scatter."""
    area = points["w_um"] * points["l_um"]
    predicted = np.array([result.sigma_mv(a, i, n, t) for a, i, n, t in
                          zip(area, points["inversion"], points["slope_n"], points["temp_c"])])
    spread = predicted * np.sqrt(1.0 / (2.0 * (points["pairs"] - 1)))
    return int(np.argmax(np.abs(points["offset_sigma_mv"] - predicted) / spread))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", nargs="?", default="build/avt/pairs.csv")
    parser.add_argument("--sigma-mv", type=float, default=None, help="pair sigma to size for")
    parser.add_argument("--inversion", type=float, default=None, help="inversion level to size at")
    parser.add_argument("--lengths", default=None, help="gate lengths to fit, in um, comma-separated")
    args = parser.parse_args(argv)
    lengths = None
    if args.lengths is not None:
        try:
            lengths = [float(text) for text in args.lengths.split(",")]
        except ValueError:
            parser.error(f"--lengths: {args.lengths!r} is not a list of numbers")
    points = read_points(args.table, lengths)
    result = fit(points)
    print(f"points = {result.points}")
    print(f"avt_mv_um = {result.avt_mv_um:.3f} +- {result.avt_error:.3f}")
    print(f"abeta_pct_um = {result.abeta_pct_um:.3f} +- {result.abeta_error:.3f}")
    print(f"floor_pct = {result.floor_pct:.3f} +- {result.floor_error:.3f}")
    print(f"chi2_per_dof = {result.chi2_per_dof:.2f}")
    worst = worst_point(points, result)
    print(f"worst point: W = {points['w_um'][worst]} um, L = {points['l_um'][worst]} um, "
          f"i_f = {points['inversion'][worst]}, sigma = {points['offset_sigma_mv'][worst]} mV")
    if args.sigma_mv is not None and args.inversion is not None:
        slope = float(np.median(points["slope_n"]))
        temp = float(np.median(points["temp_c"]))
        area = required_area(result, args.sigma_mv, args.inversion, slope, temp)
        print("area_um2 = unreachable" if area is None else f"area_um2 = {area:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FitError as error:
        sys.exit(f"avt_fit: {error}")
