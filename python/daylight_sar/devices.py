"""The kit devices of the shipped analog netlists and layout scripts.

The specification builds the design from three device types of the kit: nfet_01v8,
pfet_01v8 and cap_mim_m3_1. Every kit name in a SPICE card of spice/ and in a code line of
the layout scripts must be one of them; any other (another threshold, another voltage, a
resistor or diode of the kit) fails.

    python3 -m daylight_sar.devices spice/*.sp layout/*.tcl layout/*.py
"""

import re
import sys

ALLOWED = ("nfet_01v8", "pfet_01v8", "cap_mim_m3_1")

# a name of the kit's primitives or cells, e.g. sky130_fd_pr__nfet_01v8 or sky130_fd_sc_hd__inv_1
KIT_NAME = re.compile(r"sky130_[a-z0-9_]*?__([A-Za-z0-9_]+)")
# Magic's device procedures add these to a device's name
PROCEDURE_SUFFIXES = ("_defaults", "_draw", "_check", "_convert", "_dialog")


def spice_cards(text):
    """(line number, card) for each card, continuations joined and comments dropped."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        # ngspice's inline comments
        for mark in (" $ ", ";"):
            if mark in stripped:
                stripped = stripped.split(mark, 1)[0].rstrip()
        if stripped.startswith("+") and cards:
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + stripped[1:].strip())
        else:
            cards.append((number, stripped))
    return cards


def script_lines(text):
    """(line number, line) for each line of a Tcl or Python script but whole-line comments.

    A " #" later in a line may sit inside a string, so the rest of the line is kept and a
    device named after it is checked too."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        lines.append((number, stripped))
    return lines


def kit_names(code):
    """The kit device names in one card or line, with Magic's procedure suffixes removed."""
    names = []
    for match in KIT_NAME.finditer(code):
        name = match.group(1)
        for suffix in PROCEDURE_SUFFIXES:
            if name.endswith(suffix):
                name = name[: -len(suffix)]
        prefix = match.group(0)[: -len(match.group(1))]
        names.append((prefix, name))
    return names


def check_text(text, path):
    """(uses, faults) of one file: uses counts each allowed name, faults are messages."""
    if path.endswith(".sp"):
        units = spice_cards(text)
    else:
        units = script_lines(text)
    uses = {name: 0 for name in ALLOWED}
    faults = []
    for number, code in units:
        if path.endswith(".sp") and code[:1] in "mM":
            faults.append(f"{path}:{number}: a MOSFET card outside the kit's subcircuits: {code}")
            continue
        for prefix, name in kit_names(code):
            if prefix == "sky130_fd_pr__" and name in ALLOWED:
                uses[name] += 1
            else:
                faults.append(f"{path}:{number}: {prefix}{name} is not one of "
                              f"{', '.join(ALLOWED)}")
    return uses, faults


def main(paths):
    if not paths:
        print("devices: no files given", file=sys.stderr)
        return 2
    total = {name: 0 for name in ALLOWED}
    faults = []
    for path in paths:
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            faults.append(f"{path}: can't be read: {error}")
            continue
        uses, file_faults = check_text(text, path)
        faults += file_faults
        for name, count in uses.items():
            total[name] += count
    for fault in faults:
        print("devices:", fault)
    counts = ", ".join(f"{name} {count}" for name, count in total.items())
    print(f"devices: {len(paths)} files, kit devices named: {counts}")
    if sum(total.values()) == 0:
        print("devices: FAIL, no kit device found")
        return 1
    if faults:
        print(f"devices: FAIL, {len(faults)} uses outside nfet_01v8, pfet_01v8 and cap_mim_m3_1")
        return 1
    print("devices: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
