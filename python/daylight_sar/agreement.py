"""The agreement bench: the channel's transistors and the column model at the same corner
and the same inputs, dV 8 LSB, 0.4 and 0.75 V on a 1.4 V reset level."""

import os
import re
import sys

import numpy as np

from . import characterise, column_model, spice

DECK = os.path.join("benches", "agreement.sp")
BENCH_TRIM = 8
ROWS = 3


ROOT_LINK = "project_root"


def transistor_deck(root, workdir):
    """The bench deck with the kit's library and the cells' own files replaced by the
    sign-off header and netlist, and every other include written in, as signoff does for a
    plain deck. ngspice reads its netlist in lower case, so a path to the project, which
    may hold capitals, goes through a link of that lower-case name in workdir, where the
    deck runs."""
    link = os.path.join(workdir, ROOT_LINK)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(os.path.abspath(root), link)
    return characterise.plain_deck(root, DECK, None, {}).replace("$ROOT", ROOT_LINK)


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir or not os.path.isdir(workdir):
        print("agreement: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    root = os.getcwd()
    model_dir = os.path.join(workdir, "model")
    os.makedirs(model_dir, exist_ok=True)
    try:
        text = spice.run(transistor_deck(root, workdir), "channel_rows", workdir)
        if "agreement rows done" not in text:
            raise spice.SimulationError("the transistor rows are void")
        rows = re.findall(r"^row (\d): code (\d+) vrst (\S+) vsig (\S+)$", text, re.M)
        if len(rows) != ROWS:
            raise spice.SimulationError(f"{len(rows)} of {ROWS} transistor rows printed")
        codes = np.array([int(row[1]) for row in rows])
        vrst = np.array([float(row[2]) for row in rows])
        vsig = np.array([float(row[3]) for row in rows])

        characterise.characterise(model_dir, root, mismatch=False, decision_noise_deck=False)
        model_codes = column_model.convert(model_dir, 0, BENCH_TRIM, vrst, vsig, noise=False)
    except (spice.SimulationError, column_model.ModelError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    difference = model_codes - codes
    for k in range(ROWS):
        print(f"agreement: dV {1e3 * (vrst[k] - vsig[k]):.1f} mV: transistors {codes[k]}, "
              f"model {model_codes[k]}")
    print(f"max_diff_lsb = {np.abs(difference).max()}")
    print(f"agreement: cpu {spice.cpu_seconds():.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
