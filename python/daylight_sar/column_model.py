"""Runs the Verilator build of the column model on a batch of rows."""

import os
import subprocess
import tempfile

import numpy as np

ROW = np.dtype([("column", "<i4"), ("trim", "<i4"), ("vrst", "<f8"), ("vsig", "<f8")])
BINARY = os.path.join("build", "model_vl", "model_sim")


class ModelError(RuntimeError):
    pass


def convert(model_dir, columns, trims, vrst, vsig, noise=True, seed=1, binary=BINARY,
            decision_noise=True):
    """One code a row, rows converted back to back in the given order. Without model_dir
    the column is the model's own ideal one. decision_noise False leaves the comparator's
    noise out and the sampler's in."""
    columns, trims, vrst, vsig = np.broadcast_arrays(np.asarray(columns), np.asarray(trims),
                                                     np.asarray(vrst, float), np.asarray(vsig, float))
    if columns.size == 0:
        raise ModelError("no rows to convert")
    if not np.all(np.isfinite(vrst)) or not np.all(np.isfinite(vsig)):
        raise ModelError("row inputs must be finite")
    if not os.path.isfile(binary):
        raise ModelError(f"missing {binary}: run make model")
    rows = np.zeros(columns.size, dtype=ROW)
    rows["column"] = columns.ravel()
    rows["trim"] = trims.ravel()
    rows["vrst"] = vrst.ravel()
    rows["vsig"] = vsig.ravel()
    with tempfile.TemporaryDirectory(dir=model_dir) as scratch:
        rows_path = os.path.join(scratch, "rows.bin")
        codes_path = os.path.join(scratch, "codes.bin")
        rows.tofile(rows_path)
        arguments = [binary, f"+rows={rows_path}", f"+codes={codes_path}",
                     f"+noise={int(bool(noise))}", f"+seed={seed}",
                     f"+decision_noise={int(bool(decision_noise))}"]
        if model_dir is not None:
            arguments.append(f"+model_dir={model_dir}")
        result = subprocess.run(arguments, capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"model run failed: {result.stderr.strip()[:400]}")
        codes = np.fromfile(codes_path, dtype="<i2")
    if codes.size != rows.size or np.any(codes < 0) or np.any(codes > 1023):
        raise ModelError("model run returned a wrong or incomplete set of codes")
    return codes.reshape(columns.shape).astype(int)
