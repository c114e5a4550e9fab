"""The model bench: characterise the blocks at this corner, then run 256 columns of the
real-number model for FPN, linearity after trim, missing codes and SNDR."""

import os
import sys
import time

import numpy as np

from . import characterise, column_model, linearity, ramp, spice, trim

LSB = 0.8 / 1024
COLUMNS = 256
FPN_ROWS = 64
FPN_VRST = 1.25
# 12 steps an LSB. With about 0.3 LSB rms of noise a conversion (an estimate from the
# SNDR), 8 steps leave a code of full width without a hit with a chance of about 3e-6,
# about once in 256 columns, which then counts as missing; 12 steps make it about 6e-9.
RAMP_STEPS_PER_LSB = 12
RAMP_VRST = 1.25
SNDR_ROWS = 4096
TRIM_HALF_SPAN_LSB = 7.0
SNDR_CYCLES = 2039
SNDR_AMPLITUDE = 0.4 * 10 ** (-0.5 / 20)
STRETCH_DB = 59.0


def trim_columns(model_dir, columns):
    """The production trim search, run on every column at once. A column whose search
    fails keeps the nominal code, as a tester would bin it, and is counted."""
    located = trim.locate_program()
    count = located.conversions
    codes = column_model.convert(model_dir, np.repeat(columns, count),
                                 np.tile(located.trim_codes, len(columns)),
                                 RAMP_VRST, RAMP_VRST - np.tile(located.dv_volts, len(columns)))
    codes = codes.reshape(len(columns), count)
    programs = {}
    failed = set()
    for i, column in enumerate(columns):
        try:
            # 7 LSB each side: an extreme trim code moves a carry by up to about 2 LSB, and
            # the column's noise needs room beyond that
            programs[column] = trim.tester_program(trim.locate(located, codes[i]),
                                                   half_span_lsb=TRIM_HALF_SPAN_LSB)
        except ValueError:
            failed.add(column)
    chosen = np.full(len(columns), trim.NOMINAL_TRIM)
    searched = [c for c in columns if c in programs]
    if searched:
        trims = np.concatenate([programs[c].trim_codes for c in searched])
        dv = np.concatenate([programs[c].dv_volts for c in searched])
        column_index = np.concatenate([np.full(programs[c].conversions, c) for c in searched])
        codes = column_model.convert(model_dir, column_index, trims, RAMP_VRST, RAMP_VRST - dv,
                                     seed=2)
        start = 0
        for column in searched:
            size = programs[column].conversions
            try:
                result = trim.evaluate(programs[column], codes[start:start + size])
                chosen[list(columns).index(column)] = result.code
            except ValueError:
                failed.add(column)
            start += size
    per_column = located.conversions + (programs[searched[0]].conversions if searched else 0)
    return chosen, len(failed), per_column


def ramp_linearity(model_dir, columns, trims):
    """Code density of a slow ramp of dV from below zero to past full scale."""
    dv = (np.arange(-2 * RAMP_STEPS_PER_LSB, 1026 * RAMP_STEPS_PER_LSB) + 0.5) / RAMP_STEPS_PER_LSB * LSB
    column_index = np.repeat(columns, dv.size)
    codes = column_model.convert(model_dir, column_index, np.repeat(trims, dv.size), RAMP_VRST,
                                 RAMP_VRST - np.tile(dv, len(columns)), seed=3)
    codes = codes.reshape(len(columns), dv.size)
    counts = linearity.code_histogram(codes)
    results = []
    for row in counts:
        try:
            results.append(linearity.linearity_from_histogram(row))
        except ValueError:
            # the ramp never reached an end code: the column fails, with every empty code
            # counted as missing
            results.append(linearity.Linearity(dnl=np.full(row.size, np.inf),
                                               inl=np.full(row.size, np.inf),
                                               missing_codes=np.flatnonzero(row == 0)))
    return linearity.column_yield(results), dv.size, results, dv, codes[0]


def fpn(model_dir, columns):
    """Sigma over the columns of each column's mean code, untrimmed, at dark and 25 mV."""
    figures = {}
    for name, dv in (("dark", 0.0), ("25mv", 0.025)):
        column_index = np.repeat(columns, FPN_ROWS)
        codes = column_model.convert(model_dir, column_index, trim.NOMINAL_TRIM, FPN_VRST,
                                     FPN_VRST - dv, seed=4 if dv == 0 else 5)
        means = codes.reshape(len(columns), FPN_ROWS).mean(axis=1)
        figures[name] = float(np.std(means))
    return figures


def sndr(model_dir, column, trim_code, noise=True, decision_noise=True):
    """Near-Nyquist sine at -0.5 dBFS, coherent, with a new reset level every row. Returns
    the SNDR, the rms of everything but the sine in LSB, and the codes."""
    rng = np.random.default_rng(6)
    k = np.arange(SNDR_ROWS)
    dv = 0.4 + SNDR_AMPLITUDE * np.sin(2 * np.pi * SNDR_CYCLES * k / SNDR_ROWS)
    vrst = rng.uniform(1.1, 1.4, SNDR_ROWS)
    codes = column_model.convert(model_dir, column, trim_code, vrst, vrst - dv, seed=7,
                                 noise=noise, decision_noise=decision_noise)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[SNDR_CYCLES]
    rest = spectrum[1:].sum() - signal
    ratio = signal / rest
    return float(10 * np.log10(ratio)), float(np.sqrt(codes.var() / (1 + ratio))), codes


def sndr_budget(model_dir, column, trim_code, sndr_db, error_lsb, decision_noise,
                target_db=STRETCH_DB):
    """The error of the SNDR run split by the same rows run without noise and without the
    comparator's noise: quantisation with the array's and sampler's nonlinearity, kT/C,
    and the comparator's noise in both conversions, in LSB rms. Also the decision noise
    that would reach target_db with the rest unchanged, zero where the rest alone misses
    it, or NaN where the comparator's part reads zero."""
    _, quiet, _ = sndr(model_dir, column, trim_code, noise=False)
    _, sampled, _ = sndr(model_dir, column, trim_code, decision_noise=False)
    ktc = np.sqrt(max(sampled ** 2 - quiet ** 2, 0.0))
    comparator = np.sqrt(max(error_lsb ** 2 - sampled ** 2, 0.0))
    allowed = error_lsb * 10 ** ((sndr_db - target_db) / 20)
    room = allowed ** 2 - sampled ** 2
    if comparator <= 0:
        needed = float("nan")
    elif room > 0:
        needed = decision_noise * np.sqrt(room) / comparator
    else:
        needed = 0.0
    return {"quiet": quiet, "ktc": ktc, "comparator": comparator, "allowed": allowed,
            "needed_uv": needed * 1e6}


def carry_dnl(model_dir, trim_code, points_per_lsb=100):
    """DNL of the codes about each of the transistor ramp's carries, column 0 without
    noise, at the ramp's reset level and trim code, on a grid a fifth of the ramp's. A
    carry whose codes reverse or that the grid does not span gives None."""
    results = {}
    for upper, codes in ramp.CARRIES.items():
        dv = codes[0] - 2 + np.arange((len(codes) + 4) * points_per_lsb) / points_per_lsb
        converted = column_model.convert(model_dir, 0, trim_code, ramp.VRST,
                                         ramp.VRST - dv * LSB, noise=False)
        edges = range(codes[0], codes[-1] + 2)
        if np.any(np.diff(converted) < 0) or not all(
                converted.min() < code <= converted.max() for code in edges):
            results[upper] = None
            continue
        level = {code: dv[np.argmax(converted >= code)] for code in edges}
        results[upper] = [level[code + 1] - level[code] - 1.0 for code in codes]
    return results


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir or not os.path.isdir(workdir):
        print("model: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    model_dir = os.path.join(workdir, "model")
    os.makedirs(model_dir, exist_ok=True)
    started = time.time()
    try:
        figures = characterise.characterise(model_dir, decision_noise_deck=True)
        mismatch = figures["columns"] > 1
        # without mismatch every column is the same draw, so fewer columns tell the same
        columns = np.arange(COLUMNS if mismatch else 16)

        chosen, trim_failures, trim_conversions = trim_columns(model_dir, columns)
        column_yield, ramp_conversions, columns_linearity, ramp_dv, ramp_codes = \
            ramp_linearity(model_dir, columns, chosen)
        noise = fpn(model_dir, columns)
        sndr_db, sndr_error, sndr_codes = sndr(model_dir, 0, int(chosen[0]))
        carries = carry_dnl(model_dir, ramp.TRIM_CODE)
        decision = figures["decision"]
        budget = sndr_budget(model_dir, 0, int(chosen[0]), sndr_db, sndr_error,
                             decision["noise"])
        # the datasheet's curves
        np.savez_compressed(os.path.join(workdir, "curves.npz"),
                            dnl=np.array([c.dnl for c in columns_linearity]),
                            inl=np.array([c.inl for c in columns_linearity]),
                            ramp_dv=ramp_dv, ramp_codes=ramp_codes, sndr_codes=sndr_codes,
                            sndr_cycles=SNDR_CYCLES, trim_codes=chosen)
    except (characterise.spice.SimulationError, column_model.ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model: {len(columns)} columns, characterisation at {os.environ.get('SIGNOFF_CORNER', '?')}")
    print(f"model: TOP {figures['c_top_ff']:.1f} fF at 1.2 V, array {figures['c_dac_ff']:.1f} fF")
    print(f"model: comparator noise {figures['cmp_noise_uv']:.1f} uV from .noise, "
          f"{figures['cmp_noise_cds_uv']:.1f} uV a decision after the two conversions' "
          f"cancellation of slow noise (an estimate), not used")
    print(f"model: {characterise.describe_decision(decision)}")
    print(f"model: preamplifier offset mean {figures['offset_mean_mv']:.2f} mV, sigma "
          f"{figures['offset_sigma_mv']:.2f} mV over {figures['offset_instances']} instances; "
          f"the latch's own offset is left out")
    print(f"model: comparator threshold {figures['threshold_mv']:.3f} mV from VTH without noise "
          f"or mismatch, which centres every column's offset and the memory deck's inputs")
    print(f"model: kT/C on TOP {figures['ktc_top_uv']:.1f} uV a sample")
    print("model: comparator memory after -350, -150, -47, 47, 150, 350 mV: "
          + ", ".join(("at least " if beyond else "") + f"{x:.3f}"
                      for x, beyond in zip(figures["memory_mv"], figures["memory_beyond"])) + " mV")
    print(f"model: trim codes chosen {np.bincount(chosen, minlength=16).tolist()} (count of columns at 0..15)")
    print(f"model: trim search failed on {trim_failures} columns, which keep code {trim.NOMINAL_TRIM}")
    print(f"model: conversions a column: trim {trim_conversions}, ramp {ramp_conversions}, "
          f"fpn {2 * FPN_ROWS}; sndr {SNDR_ROWS} on one column")
    print(f"model: worst DNL {column_yield.dnl_lsb.max():.3f} LSB, worst INL {column_yield.inl_lsb.max():.3f} LSB")
    print(f"model: fpn dark {noise['dark']:.3f} LSB, at 25 mV {noise['25mv']:.3f} LSB")
    for upper, dnl in carries.items():
        codes = ramp.CARRIES[upper]
        where = f"model: column 0 without noise at trim code {ramp.TRIM_CODE}, codes {codes[0]} to {codes[-1]}"
        if dnl is None:
            print(f"{where}: the codes reverse or the grid does not span them")
        else:
            print(f"{where}: DNL " + ", ".join(f"{x:+.2f}" for x in dnl)
                  + " LSB (as the ramp benches)")
    print(f"model: sndr error {sndr_error:.3f} LSB rms: quantisation and nonlinearity "
          f"{budget['quiet']:.3f}, kT/C {budget['ktc']:.3f}, comparator in both conversions "
          f"{budget['comparator']:.3f} (by difference of the same rows run without noise and "
          f"without the comparator's); {STRETCH_DB:.0f} dB allows {budget['allowed']:.3f}")
    if np.isnan(budget["needed_uv"]):
        print("model: the comparator's part reads zero, so no decision noise is derived "
              f"for {STRETCH_DB:.0f} dB")
    elif budget["needed_uv"] > 0:
        print(f"model: {STRETCH_DB:.0f} dB needs the decision noise at "
              f"{budget['needed_uv']:.1f} uV or less, the rest unchanged")
    else:
        print(f"model: {STRETCH_DB:.0f} dB is out of reach of the comparator alone")
    print(f"model: {time.time() - started:.0f} s")
    print(f"model: cpu {spice.cpu_seconds():.1f} s")
    print(f"fpn_sigma_lsb = {max(noise.values()):.4f}")
    print(f"lin_yield_pct = {column_yield.yield_pct:.2f}")
    print(f"missing_code_columns = {column_yield.missing_code_columns}")
    print(f"sndr_db = {sndr_db:.2f}")
    print(f"cmp_decision_noise_uv = {decision['noise'] * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
