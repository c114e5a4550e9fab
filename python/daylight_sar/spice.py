"""ngspice runs for the model's characterisation: deck assembly and ASCII rawfile reading."""

import os
import re
import resource
import subprocess

import numpy as np


class SimulationError(RuntimeError):
    pass


def cpu_seconds():
    """User and system time of this process and the simulations it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def header_lines(header=None):
    """The sign-off header and netlist as includes; header replaces the sign-off header."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise SimulationError(f"missing {path}")
    return [f".include {header}", f".include {netlist}"]


def nominal_header(workdir):
    """A copy of the sign-off header with the kit's mismatch switched off, for a deck that
    must see a block's dynamics apart from its one mismatch draw. Fails on a header that
    does not set the switch."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not os.path.isfile(header):
        raise SimulationError("SIGNOFF_HEADER must be set to a file")
    with open(header) as handle:
        text = handle.read()
    pattern = re.compile(r"^\.param MC_MM_SWITCH=[01]\s*$", re.M)
    if len(pattern.findall(text)) != 1:
        raise SimulationError(f"{header} does not set MC_MM_SWITCH once")
    path = os.path.join(workdir, "header_nominal.spice")
    with open(path, "w") as handle:
        handle.write(pattern.sub(".param MC_MM_SWITCH=0", text))
    return path


def run(deck_text, name, workdir):
    """Runs one deck in batch mode; any error or a missing 'done' marker fails."""
    deck = os.path.join(workdir, f"{name}.sp")
    log = os.path.join(workdir, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", text, re.M) \
            or "characterisation done" not in text:
        raise SimulationError(f"ngspice run {name} failed, see {log}")
    return text


def read_raw(path):
    """Reads an ASCII rawfile into {plot name: {vector: array}} (complex for AC plots)."""
    plots = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    i = 0
    while i < len(lines):
        if not lines[i].startswith("Title:"):
            i += 1
            continue
        plotname = ""
        complex_values = False
        variables = []
        points = 0
        i += 1
        while i < len(lines) and not lines[i].startswith("Variables:"):
            key, _, value = lines[i].partition(":")
            if key == "Plotname":
                plotname = value.strip()
            elif key == "Flags":
                complex_values = "complex" in value
            elif key == "No. Points":
                points = int(value)
            elif key == "No. Variables":
                count = int(value)
            i += 1
        i += 1
        for _ in range(count):
            fields = lines[i].split()
            variables.append(fields[1])
            i += 1
        if not lines[i].startswith("Values:"):
            raise SimulationError(f"{path}: no Values section")
        i += 1
        tokens = []
        needed = points * (count + 1)
        while len(tokens) < needed and i < len(lines):
            tokens.extend(lines[i].split())
            i += 1
        if len(tokens) < needed:
            raise SimulationError(f"{path}: {plotname} ends early")
        data = {name: [] for name in variables}
        position = 0
        for _ in range(points):
            position += 1  # point index
            for name in variables:
                token = tokens[position]
                if complex_values:
                    real, imag = token.split(",")
                    data[name].append(complex(float(real), float(imag)))
                else:
                    data[name].append(float(token))
                position += 1
        plots.setdefault(plotname, []).append({k: np.array(v) for k, v in data.items()})
    return plots
