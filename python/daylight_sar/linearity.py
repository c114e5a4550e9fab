"""INL is end-point: each transition level against the straight line through the first and
last transitions, in LSB of that line."""

from dataclasses import dataclass
from typing import Sequence

import numpy as np

BITS = 10
CODES = 1 << BITS
DNL_LIMIT_LSB = 0.9
INL_LIMIT_LSB = 1.5
YIELD_LIMIT_PCT = 95.0


@dataclass(frozen=True)
class Linearity:
    dnl: np.ndarray
    inl: np.ndarray
    missing_codes: np.ndarray

    @property
    def worst_dnl(self) -> float:
        return _signed_worst(self.dnl)

    @property
    def worst_inl(self) -> float:
        return _signed_worst(self.inl)

    @property
    def missing(self) -> int:
        return int(self.missing_codes.size)


@dataclass(frozen=True)
class ColumnYield:
    dnl_lsb: np.ndarray
    inl_lsb: np.ndarray
    missing: np.ndarray
    passing: np.ndarray
    yield_pct: float
    missing_code_columns: int
    meets: bool


def _signed_worst(values: np.ndarray) -> float:
    return float(values[np.nanargmax(np.abs(values))])


def code_histogram(codes) -> np.ndarray:
    """Code density of output codes, along the last axis (one row a column)."""
    codes = np.asarray(codes)
    if codes.ndim not in (1, 2) or codes.shape[-1] == 0:
        raise ValueError(f"codes must be a non-empty 1-D or 2-D array, got shape {codes.shape}")
    if codes.dtype.kind == "f":
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ValueError("codes must be whole numbers")
        codes = codes.astype(np.int64)
    elif codes.dtype.kind not in "iu":
        raise ValueError(f"codes must be integers, got {codes.dtype}")
    if codes.min() < 0 or codes.max() >= CODES:
        raise ValueError(f"codes must lie in 0..{CODES - 1}, got {codes.min()}..{codes.max()}")

    if codes.ndim == 1:
        return np.bincount(codes, minlength=CODES)
    return np.stack([np.bincount(row, minlength=CODES) for row in codes])


def linearity_from_histogram(counts) -> Linearity:
    """Linearity from a code-density histogram of a ramp or uniform input that overdrives
    both end codes."""
    counts = np.asarray(counts, dtype=float)
    if counts.shape != (CODES,):
        raise ValueError(f"histogram must have {CODES} bins, got shape {counts.shape}")
    if not np.all(np.isfinite(counts)) or np.any(counts < 0):
        raise ValueError("histogram counts must be finite and not negative")
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("input did not reach both end codes, so the end bins cannot be excluded")

    inner = counts[1:-1]
    if inner.sum() == 0:
        raise ValueError("histogram holds no inner codes")

    widths = inner / inner.mean()
    levels = np.concatenate(([0.0], np.cumsum(widths)))
    return _from_widths(widths, levels)


def linearity_from_transitions(levels) -> Linearity:
    """Linearity from the 1023 transition levels, level k-1 being the input at which the
    code changes from k-1 to k (any unit)."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES - 1,):
        raise ValueError(f"expected {CODES - 1} transition levels, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("transition levels must be finite")

    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    if not lsb > 0:
        raise ValueError("last transition must lie above the first")

    relative = (levels - levels[0]) / lsb
    return _from_widths(np.diff(relative), relative)


def _from_widths(widths: np.ndarray, levels: np.ndarray) -> Linearity:
    # arrays indexed by code, undefined entries NaN
    dnl = np.full(CODES, np.nan)
    dnl[1:-1] = widths - 1.0

    inl = np.full(CODES, np.nan)
    inl[1:] = levels - np.arange(CODES - 1)

    missing = np.flatnonzero(widths <= 0) + 1
    return Linearity(dnl=dnl, inl=inl, missing_codes=missing)


def column_yield(
    columns: Sequence[Linearity],
    dnl_limit: float = DNL_LIMIT_LSB,
    inl_limit: float = INL_LIMIT_LSB,
    yield_limit_pct: float = YIELD_LIMIT_PCT,
) -> ColumnYield:
    """Worst |DNL|, worst |INL| and missing codes of each column, and the yield of columns
    within both limits. The set meets when the yield reaches its limit and no column has a
    missing code."""
    if len(columns) == 0:
        raise ValueError("no columns")
    if not (dnl_limit > 0 and inl_limit > 0 and 0 < yield_limit_pct <= 100):
        raise ValueError("limits must be positive and the yield limit at most 100 %")

    dnl = np.array([abs(column.worst_dnl) for column in columns])
    inl = np.array([abs(column.worst_inl) for column in columns])
    missing = np.array([column.missing for column in columns], dtype=int)

    passing = (dnl <= dnl_limit) & (inl <= inl_limit) & (missing == 0)
    passed = int(np.count_nonzero(passing))
    missing_columns = int(np.count_nonzero(missing))

    # compare counts rather than a rounded percentage, so 243 of 256 columns fails 95 %
    enough = 100 * passed >= yield_limit_pct * len(columns)
    return ColumnYield(
        dnl_lsb=dnl,
        inl_lsb=inl,
        missing=missing,
        passing=passing,
        yield_pct=100.0 * passed / len(columns),
        missing_code_columns=missing_columns,
        meets=bool(enough and missing_columns == 0),
    )
