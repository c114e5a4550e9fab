"""The comparator's decision noise alone, at the corner that signoff gives, through the
sign-off header and netlist: the model's decision-noise characterisation without the
rest of the model."""

import os
import sys

from . import characterise, spice


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir or not os.path.isdir(workdir):
        print("decision: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    decision_dir = os.path.join(workdir, "decision")
    os.makedirs(decision_dir, exist_ok=True)
    try:
        decision = characterise.decision_noise(decision_dir, ".")
    except (spice.SimulationError, ValueError) as error:
        print(f"decision: {error}", file=sys.stderr)
        return 1

    print(f"decision: at {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"{characterise.describe_decision(decision)}")
    print(f"decision: input step {decision['input_step'] * 1e6:.1f} uV, latch edge "
          f"{decision['latch_edge'] * 1e9:.3f} ns into the cycle, latch decides in "
          f"{decision['latch_decide'] * 1e9:.3f} ns with 1 mV")
    print(f"decision: threshold {decision['threshold'] * 1e6:.1f} uV from VTH without noise")
    print(f"decision: cpu {spice.cpu_seconds():.1f} s")
    print(f"cmp_decision_sigma_uv = {decision['decision_sigma'] * 1e6:.1f}")
    print(f"cmp_flicker_cds_uv = {decision['flicker_cds'] * 1e6:.1f}")
    print(f"cmp_threshold_uv = {decision['threshold'] * 1e6:.1f}")
    print(f"cmp_decision_noise_uv = {decision['noise'] * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
