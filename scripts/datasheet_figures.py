"""Makes the datasheet's curves in doc/figures from recorded runs (make datasheet-figures):
the model's transfer, DNL and INL over 256 columns and SNDR spectrum at tt (mismatch
sample 1), and the comparator's resolve time against its input at ss_cold."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUNS = pathlib.Path("build/datasheet")
FIGURES = pathlib.Path("doc/figures")
LSB = 0.8 / 1024


def transfer_and_linearity(curves):
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=False)
    dv = curves["ramp_dv"]
    axes[0].plot(dv * 1e3, curves["ramp_codes"], lw=0.6)
    axes[0].set_xlabel("dV = VRST - VSIG (mV)")
    axes[0].set_ylabel("DCDS")
    axes[0].set_title("Transfer, column 0, VRST 1.25 V")
    codes = np.arange(1024)
    for name, axis in (("dnl", axes[1]), ("inl", axes[2])):
        # the end codes have no DNL or INL, so their columns are all NaN
        values = curves[name][:, 1:-1]
        codes = np.arange(1, 1023)
        axis.fill_between(codes, np.nanmin(values, axis=0), np.nanmax(values, axis=0),
                          color="0.8", lw=0, label="range over 256 columns")
        axis.plot(codes, values[0], lw=0.5, label="column 0")
        axis.set_ylabel(f"{name.upper()} (LSB)")
        axis.set_xlabel("code")
        axis.set_xlim(0, 1023)
    axes[1].axhline(0.9, color="r", lw=0.5)
    axes[1].axhline(-0.9, color="r", lw=0.5)
    axes[2].axhline(1.5, color="r", lw=0.5)
    axes[2].axhline(-1.5, color="r", lw=0.5)
    axes[1].legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(FIGURES / "transfer_dnl_inl.png", dpi=100)


def spectrum(curves):
    codes = curves["sndr_codes"].astype(float)
    cycles = int(curves["sndr_cycles"])
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power[cycles] + 1e-30)
    frequency = np.arange(power.size) / codes.size
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(frequency, power_db, lw=0.5)
    axis.set_xlabel("frequency / row rate")
    axis.set_ylabel("dB relative to the signal")
    axis.set_ylim(-120, 5)
    axis.set_title("Model output, -0.5 dBFS near Nyquist, new VRST every row, tt")
    figure.tight_layout()
    figure.savefig(FIGURES / "sndr_spectrum.png", dpi=100)


def resolve_time():
    points = []
    for log in sorted((RUNS / "comparator").rglob("run.log")):
        text = log.read_text()
        overdrive = re.search(r"^overdrive_uv\s*=\s*(\S+)", text, re.M)
        resolve = re.search(r"^t_resolve_ns\s*=\s*(\S+)", text, re.M)
        if not overdrive or not resolve:
            sys.exit(f"{log}: no overdrive_uv or t_resolve_ns")
        points.append((float(overdrive.group(1)), float(resolve.group(1))))
    if len(points) < 3:
        sys.exit("datasheet_figures: fewer than 3 comparator runs")
    points.sort()
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.semilogx([p[0] for p in points], [p[1] for p in points], "o-")
    axis.set_xlabel("input after a decision of the other sign (uV)")
    axis.set_ylabel("CLK to Q (ns)")
    axis.axhline(10, color="r", lw=0.5)
    axis.set_title("Comparator resolve time, ss_cold, schematic")
    figure.tight_layout()
    figure.savefig(FIGURES / "comparator_resolve.png", dpi=100)


def main():
    found = sorted(RUNS.glob("model/spec/model/tt_sample_1/curves.npz"))
    if not found:
        sys.exit("datasheet_figures: no model curves under build/datasheet")
    curves = np.load(found[0])
    FIGURES.mkdir(parents=True, exist_ok=True)
    transfer_and_linearity(curves)
    spectrum(curves)
    resolve_time()


if __name__ == "__main__":
    main()
