"""Input-referred noise from the noise bench's decision counts, a Gaussian CDF fitted by maximum likelihood."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.special import log_ndtr, ndtri

FILE_NAME = "decisions.txt"

# limits of a decided fit (Benches, "Noise fit")
MIN_POINTS = 5
MIN_DECISIONS = 400
MIN_SPLIT_POINTS = 2
MAX_SIGMA_OVER_SPAN = 0.5
MAX_ITERATIONS = 200
GRADIENT_TOLERANCE = 1e-8

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_LOG_ROOT_2PI = 0.5 * math.log(2 * math.pi)


class NoiseFitError(ValueError):
    """Counts that cannot be read, or a fit that does not decide sigma."""


@dataclass(frozen=True)
class Fit:
    sigma_mv: float
    mu_mv: float
    sigma_error_mv: float
    mu_error_mv: float
    decisions: int
    points: int


def _number(text, where):
    value = float(text) if _NUMBER.fullmatch(text) else math.nan
    if not math.isfinite(value):
        raise NoiseFitError(f"{where}: {text!r} is not a finite number")
    return value


def _count(text, where):
    value = _number(text, where)
    if not value.is_integer():
        raise NoiseFitError(f"{where}: count {text!r} is not a whole number")
    if value < 0:
        raise NoiseFitError(f"{where}: count {text!r} is negative")
    return int(value)


def parse(text, name="decisions"):
    """Rows (dvin_mv, positive, total) sorted by dvin_mv, every line checked."""
    rows = []
    seen = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{name}:{number}"
        fields = line.split()
        if len(fields) != 3:
            raise NoiseFitError(f"{where}: expected dvin_mv, positive and total, found {len(fields)} fields: {line!r}")
        dvin = _number(fields[0], where)
        positive = _count(fields[1], where)
        total = _count(fields[2], where)
        if total == 0:
            raise NoiseFitError(f"{where}: no decisions at {dvin:g} mV")
        if positive > total:
            raise NoiseFitError(f"{where}: {positive} positive decisions out of {total}")
        if dvin in seen:
            raise NoiseFitError(f"{where}: {dvin:g} mV is already on line {seen[dvin]}")
        seen[dvin] = number
        rows.append((dvin, positive, total))
    if not rows:
        raise NoiseFitError(f"{name}: no counts in the file")
    return sorted(rows)


def _check_counts(rows):
    decisions = sum(total for _, _, total in rows)
    split = sum(1 for _, positive, total in rows if 0 < positive < total)
    if len(rows) < MIN_POINTS:
        raise NoiseFitError(f"{len(rows)} points, fewer than the {MIN_POINTS} a fit needs")
    if decisions < MIN_DECISIONS:
        raise NoiseFitError(f"{decisions} decisions, fewer than the {MIN_DECISIONS} a fit needs")
    if split < MIN_SPLIT_POINTS:
        raise NoiseFitError(f"decisions of both signs at {split} of {len(rows)} points, fewer than the "
                            f"{MIN_SPLIT_POINTS} that bound sigma")


def _start(x, positive, total):
    """mu and log sigma from a weighted straight line through the probits of the split points."""
    split = (positive > 0) & (positive < total)
    probit = ndtri(positive[split] / total[split])
    slope, intercept = np.polyfit(x[split], probit, 1, w=np.sqrt(total[split]))
    span = x[-1] - x[0]
    if not slope > 0:
        return np.array([0.5 * (x[0] + x[-1]), math.log(span / 4)])
    sigma = min(max(1 / slope, span * 1e-3), span)
    return np.array([-intercept / slope, math.log(sigma)])


def _likelihood(x, positive, total):
    negative = total - positive
    decisions = total.sum()

    def cost(params):
        mu, log_sigma = params
        sigma = np.exp(log_sigma)
        z = (x - mu) / sigma
        log_p, log_q = log_ndtr(z), log_ndtr(-z)
        value = -(positive * log_p + negative * log_q).sum() / decisions

        # gradient in log space, because the ratios overflow in the tails
        log_density = -0.5 * z * z - _LOG_ROOT_2PI
        slope = -(positive * np.exp(log_density - log_p) - negative * np.exp(log_density - log_q)) / decisions
        gradient = np.array([-slope.sum() / sigma, -(slope * z).sum()])
        return value, gradient

    return cost


def _errors(x, total, mu, sigma):
    """Standard errors of mu and sigma from the expected Fisher information."""
    z = (x - mu) / sigma
    log_density = -0.5 * z * z - _LOG_ROOT_2PI
    weight = total * np.exp(2 * log_density - log_ndtr(z) - log_ndtr(-z))
    slopes = np.stack([np.full_like(z, -1 / sigma), -z / sigma])
    information = (slopes * weight) @ slopes.T
    if not np.all(np.isfinite(information)) or np.linalg.det(information) <= 0:
        raise NoiseFitError(f"the Fisher information at sigma {sigma:g} mV is singular")
    covariance = np.linalg.inv(information)
    return math.sqrt(covariance[0, 0]), math.sqrt(covariance[1, 1])


def fit(rows):
    _check_counts(rows)
    x, positive, total = (np.array(column, dtype=float) for column in zip(*rows))
    span = x[-1] - x[0]

    # fit mu and log sigma
    result = minimize(_likelihood(x, positive, total), _start(x, positive, total), jac=True, method="BFGS",
                      options={"maxiter": MAX_ITERATIONS, "gtol": GRADIENT_TOLERANCE})
    if not result.success:
        raise NoiseFitError(f"the fit did not converge after {result.nit} iterations: {result.message}")
    mu, sigma = float(result.x[0]), float(np.exp(result.x[1]))
    if not (math.isfinite(mu) and math.isfinite(sigma) and sigma > 0):
        raise NoiseFitError(f"the fit ended at mu {mu:g} mV, sigma {sigma:g} mV")

    # decided fit only
    if sigma > MAX_SIGMA_OVER_SPAN * span:
        raise NoiseFitError(f"sigma {sigma:.4g} mV is more than {MAX_SIGMA_OVER_SPAN:g} of the "
                            f"{span:g} mV span of the points, so it is extrapolated")
    if not x[0] <= mu <= x[-1]:
        raise NoiseFitError(f"mu {mu:.4g} mV lies outside the points, {x[0]:g} to {x[-1]:g} mV")
    mu_error, sigma_error = _errors(x, total, mu, sigma)
    return Fit(sigma, mu, sigma_error, mu_error, int(total.sum()), len(rows))


def load(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseFitError(f"{path}: no such file")
    return parse(path.read_text(), str(path))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) > 1:
            raise NoiseFitError("usage: python -m luslatch.noisefit [decisions.txt]")
        if argv:
            path = Path(argv[0])
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / FILE_NAME
        else:
            raise NoiseFitError("SIGNOFF_DIR is not set and no path was given")
        rows = load(path)
        try:
            result = fit(rows)
        except NoiseFitError as error:
            raise NoiseFitError(f"{path}: {error}") from None
    except NoiseFitError as error:
        print(f"noisefit: {error}", file=sys.stderr)
        return 2
    print(f"sigma_mv = {result.sigma_mv:.6g}")
    print(f"mu_mv = {result.mu_mv:.6g}")
    print(f"sigma_error_mv = {result.sigma_error_mv:.6g}")
    print(f"noise_decisions = {result.decisions}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
