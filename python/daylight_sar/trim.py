from dataclasses import dataclass, replace
from typing import Callable

import numpy as np

from .linearity import CODES

LSB_VOLTS = 0.78125e-3
TRIM_CODES = np.arange(16)
NOMINAL_TRIM = 8
CARRIES = (256, 384, 512, 640, 768)
LOCATE_HALF_SPAN_LSB = 32
STEP_LSB = 0.25
HALF_SPAN_LSB = 5.0
MIN_TRIM_SLOPE_LSB = 0.03

# a bridge error also moves each of the three sub-DAC codes in the span by 1/31 of the step
# in the opposite sense, so the span holds 28/31 of the carry step
SPAN_TO_STEP = 31 / 28


@dataclass(frozen=True)
class TesterProgram:
    trim_codes: np.ndarray
    dv_volts: np.ndarray
    carries: tuple
    centres_lsb: np.ndarray
    step_lsb: float
    repeats: int
    carry_index: np.ndarray
    point_index: np.ndarray

    @property
    def conversions(self) -> int:
        return int(self.dv_volts.size)


@dataclass(frozen=True)
class TrimResult:
    code: int
    trim_codes: np.ndarray
    carry_step_lsb: np.ndarray
    carry_steps_lsb: np.ndarray
    slope_lsb: float
    fit_residual_lsb: float
    centres_lsb: np.ndarray
    conversions: int


def _check_carries(carries) -> tuple:
    carries = tuple(int(carry) for carry in carries)
    if not carries or any(carry % 32 or not 64 <= carry <= CODES - 64 for carry in carries):
        raise ValueError(f"carries must be inner multiples of 32, got {carries}")
    return carries


def _program(trims, centres, step_lsb, half_span_lsb, repeats, carries, phases) -> TesterProgram:
    points = int(round(2 * half_span_lsb / step_lsb))
    ramp = -half_span_lsb + step_lsb * np.arange(points)
    levels = centres[:, None] + phases[:, None] + ramp[None, :]

    shape = (trims.size, len(carries), repeats, points)
    trim_grid, carry_grid, _, point_grid = np.meshgrid(
        trims, np.arange(len(carries)), np.arange(repeats), np.arange(points), indexing="ij"
    )
    return TesterProgram(
        trim_codes=trim_grid.ravel(),
        dv_volts=np.broadcast_to(levels[None, :, None, :], shape).ravel() * LSB_VOLTS,
        carries=carries,
        centres_lsb=centres,
        step_lsb=float(step_lsb),
        repeats=int(repeats),
        carry_index=carry_grid.ravel(),
        point_index=point_grid.ravel(),
    )


def locate_program(carries=CARRIES) -> TesterProgram:
    """A 1 LSB ramp of +/-32 LSB across each carry at the nominal trim code."""
    carries = _check_carries(carries)
    centres = np.array(carries, dtype=float)
    return _program(
        np.array([NOMINAL_TRIM]), centres, 1.0, LOCATE_HALF_SPAN_LSB, 1, carries, 0 * centres
    )


def tester_program(
    centres_lsb, carries=CARRIES, step_lsb=STEP_LSB, half_span_lsb=HALF_SPAN_LSB, repeats=1
) -> TesterProgram:
    """Fine ramps around the located carries for every trim code, ordered by trim code,
    carry, repeat and ramp point."""
    carries = _check_carries(carries)
    centres = np.asarray(centres_lsb, dtype=float)
    if centres.shape != (len(carries),) or not np.all(np.isfinite(centres)):
        raise ValueError(f"need one finite centre for each of the {len(carries)} carries")
    if not (0 < step_lsb <= 1 and half_span_lsb >= 3 and repeats >= 1):
        raise ValueError("step must be within 1 LSB and the half span at least 3 LSB")
    # each carry's ramp starts on the step grid plus its own fraction of a step, so that
    # together they sample the code edges on a grid finer than the step
    centres = step_lsb * np.round(centres / step_lsb)
    phases = step_lsb * np.arange(len(carries)) / len(carries)
    return _program(TRIM_CODES, centres, step_lsb, half_span_lsb, repeats, carries, phases)


def _checked_codes(codes, size: int) -> np.ndarray:
    codes = np.asarray(codes)
    if codes.shape != (size,):
        raise ValueError(f"converter returned shape {codes.shape}, expected ({size},)")
    if codes.dtype.kind == "f":
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ValueError("converter returned codes that are not whole numbers")
        codes = codes.astype(np.int64)
    elif codes.dtype.kind not in "iu":
        raise ValueError(f"converter returned {codes.dtype}, not integer codes")
    if codes.min() < 0 or codes.max() >= CODES:
        raise ValueError(f"converter returned codes outside 0..{CODES - 1}")
    return codes


def _ramps(program: TesterProgram, codes: np.ndarray):
    last_point = program.point_index.max()
    for trim in np.unique(program.trim_codes):
        for index, carry in enumerate(program.carries):
            selected = (program.trim_codes == trim) & (program.carry_index == index)
            ramp_codes = codes[selected]
            first = ramp_codes[program.point_index[selected] == 0]
            last = ramp_codes[program.point_index[selected] == last_point]
            if first.max() >= carry - 2 or last.min() <= carry + 1:
                raise ValueError(
                    f"ramp at trim {trim} does not span codes {carry - 2} to {carry + 1} "
                    f"(ends at codes {first.max()} and {last.min()})"
                )
            yield trim, index, carry, ramp_codes


def locate(program: TesterProgram, codes) -> np.ndarray:
    """Input level of each carry (LSB), from the codes of the locate program."""
    codes = _checked_codes(codes, program.conversions)
    centres = np.empty(len(program.carries))
    for _, index, carry, ramp_codes in _ramps(program, codes):
        start = program.dv_volts[program.carry_index == index].min() / LSB_VOLTS
        centres[index] = start + program.step_lsb * np.count_nonzero(ramp_codes < carry)
    return centres


def evaluate(program: TesterProgram, codes) -> TrimResult:
    """Carry step of every trim code and the chosen code, from the codes of a whole tester
    program.

    The carry step at a carry is found from the width of codes 32k-2 to 32k+1, and the
    carry step of a trim code is its mean over the carries measured. The chosen code is
    the one nearest the zero of a straight line fitted to the carry steps of all 16 codes.
    """
    if not np.array_equal(np.unique(program.trim_codes), TRIM_CODES):
        raise ValueError("the program must hold every trim code")
    codes = _checked_codes(codes, program.conversions)
    steps = np.empty((TRIM_CODES.size, len(program.carries)))
    for trim, index, carry, ramp_codes in _ramps(program, codes):
        # four codes, so the step counts whichever middle code holds it and also when a
        # step below -1 LSB leaves a code missing beside it
        inside = np.count_nonzero((ramp_codes >= carry - 2) & (ramp_codes <= carry + 1))
        span = inside * program.step_lsb / program.repeats
        steps[trim, index] = (span - 4.0) * SPAN_TO_STEP

    # a line through all 16 codes pools their noise, where a bare minimum would often
    # pick a neighbour of the best code on a noisy comparator
    carry_step = steps.mean(axis=1)
    slope, intercept = np.polyfit(TRIM_CODES, carry_step, 1)
    if not abs(slope) >= MIN_TRIM_SLOPE_LSB:
        raise ValueError(f"carry step moves {slope:.3f} LSB a trim code, so the trim does not act")

    fitted = intercept + slope * TRIM_CODES
    return TrimResult(
        code=int(TRIM_CODES[np.argmin(np.abs(fitted))]),
        trim_codes=TRIM_CODES.copy(),
        carry_step_lsb=carry_step,
        carry_steps_lsb=steps,
        slope_lsb=float(slope),
        fit_residual_lsb=float(np.sqrt(np.mean((carry_step - fitted) ** 2))),
        centres_lsb=program.centres_lsb.copy(),
        conversions=program.conversions,
    )


def _run(convert, program: TesterProgram, batch: bool) -> np.ndarray:
    if batch:
        return _checked_codes(
            convert(program.trim_codes.copy(), program.dv_volts.copy()), program.conversions
        )

    codes = np.empty(program.conversions, dtype=np.int64)
    for trim in np.unique(program.trim_codes):
        selected = program.trim_codes == trim
        codes[selected] = _checked_codes(
            convert(int(trim), program.dv_volts[selected].copy()), np.count_nonzero(selected)
        )
    return codes


def search_trim(
    convert: Callable[..., np.ndarray], batch: bool = False, repeats: int = 1, carries=CARRIES
) -> TrimResult:
    """Locate the carries, run the tester program through convert and choose the trim code.

    convert(trim_code, dv_volts) converts one column at one trim code and is called once a
    trim code. With batch=True it is called as convert(trim_codes, dv_volts), with one trim
    code for each input difference, once for the locate ramp and once for the tester
    program.
    """
    finder = locate_program(carries)
    centres = locate(finder, _run(convert, finder, batch))

    program = tester_program(centres, carries, repeats=repeats)
    result = evaluate(program, _run(convert, program, batch))
    return replace(result, conversions=finder.conversions + program.conversions)
