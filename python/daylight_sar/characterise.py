"""Block characterisation for the column model at one corner, through the sign-off header
and netlist: the array's capacitances and the comparator offsets from many instances in one
deck (one mismatch draw each), and from single instances the comparator noise, the
sampler's injection and TOP's device charge against voltage."""

import os
import re

import numpy as np

from . import spice

COLUMNS = 256
INJECTION_GRID = np.linspace(0.25, 1.5, 26)
# comparator memory: a large input, then a small one of the other sign
MEMORY_PREVIOUS = np.array([-0.35, -0.15, -0.047, 0.047, 0.15, 0.35])
# fine steps where a working comparator's memory lies, coarse ones to bound a failing one
MEMORY_STEPS = np.concatenate((0.25e-3 * np.arange(1, 9), 1e-3 * np.array([3, 4, 6, 8, 12])))
OFFSET_INSTANCES = 64
PORTS = ["top", "topl", "b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0",
         "t3", "t2", "t1", "t0"]
FLOATING = ["top", "topl", "t3", "t2", "t1", "t0"]
DRIVEN = ["b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0"]
VCM = 0.9
VTH = 1.06
BOLTZMANN = 1.380649e-23
# conversion 2 decides each bit 13 cycles after conversion 1 decided the same bit
CDS_INTERVAL = 13 * 40e-9


def bench_references(root="."):
    """VREFP, VCM, VREFN and VTH as the channel benches set them."""
    text = open(os.path.join(root, "benches", "channel_setup.sp")).read()
    match = re.search(r"^\.param gain_ref=([0-9.eE+-]+)", text, re.M)
    if not match:
        raise ValueError("benches/channel_setup.sp: no gain_ref")
    gain_ref = float(match.group(1))
    return VCM + 0.4 / gain_ref, VCM, VCM - 0.4 / gain_ref, VTH


def array_deck(columns):
    lines = ["model characterisation: array capacitances"]
    lines += spice.header_lines()
    for c in range(columns):
        nodes = " ".join(f"{p}_{c}" for p in PORTS)
        lines.append(f"xa{c} {nodes} 0 cdac")
        for p in PORTS:
            lines.append(f"v{p}_{c} {p}_{c} 0 dc 0 ac 0")
    lines += [".control", "set num_threads=1", "set filetype=ascii", "option klu"]
    # one AC run for each floating node, all columns at once
    for node in FLOATING:
        lines += [f"alter @v{node}_{c}[acmag]=1" for c in range(columns)]
        lines += ["ac lin 1 1k 1k", f"write caps_{node}.raw all"]
        lines += [f"alter @v{node}_{c}[acmag]=0" for c in range(columns)]
    lines += ["echo characterisation done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_deck(instances):
    lines = ["model characterisation: preamplifier offsets"]
    lines += spice.header_lines()
    lines += ["vdda vdda 0 {vdd}", "vth vth 0 1.06", "vinp inp 0 1.06", "veq eq 0 0",
              "ib vdda ibias 5u", "xbias ibias vbn vbc vdda 0 bias"]
    lines += [f"xp{c} inp vth outp_{c} outn_{c} eq vbn vbc vdda 0 preamp" for c in range(instances)]
    outputs = " ".join(f"outp_{c} outn_{c}" for c in range(instances))
    # output with both inputs at VTH, then 1 mV up
    lines += [".control", "set num_threads=1", "set filetype=ascii", "option klu",
              "op", f"write offset_0.raw {outputs}",
              "alter vinp dc=1.061", "op", f"write offset_1.raw {outputs}",
              "echo characterisation done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitances(workdir, columns):
    """Per column, the capacitance from each floating node to every other port and to
    ground (F), from its AC current into each port's source at 1 kHz."""
    omega = 2 * np.pi * 1e3
    cff = np.zeros((columns, 6, 6))
    cfd = np.zeros((columns, 6, 11))
    for n, node in enumerate(FLOATING):
        plot = spice.read_raw(os.path.join(workdir, f"caps_{node}.raw"))
        vectors = next(iter(plot.values()))[0]
        for c in range(columns):
            current = {p: vectors[f"i(v{p}_{c})"][0] for p in PORTS}
            total = -current[node].imag / omega
            coupled = 0.0
            for p in PORTS:
                if p == node:
                    continue
                value = current[p].imag / omega
                coupled += value
                if p in FLOATING:
                    cff[c, n, FLOATING.index(p)] = value
                else:
                    cfd[c, n, DRIVEN.index(p)] = value
            cfd[c, n, 10] = total - coupled
    if np.any(cff < -1e-18) or np.any(cfd < -1e-18):
        raise spice.SimulationError("negative capacitance read from the array deck")
    return cff, cfd


def offsets(workdir, columns):
    def differential(name):
        plot = spice.read_raw(os.path.join(workdir, name))
        vectors = next(iter(plot.values()))[0]
        return np.array([vectors[f"v(outp_{c})"][0] - vectors[f"v(outn_{c})"][0]
                         for c in range(columns)])
    out0 = differential("offset_0.raw")
    out1 = differential("offset_1.raw")
    gain = (out1 - out0) / 1e-3
    if np.any(gain <= 0):
        raise spice.SimulationError("preamplifier gain not positive in the offset deck")
    # OUTP - OUTN rises with INP, so the input-referred offset that adds to TOP is out0/gain
    return out0 / gain, gain


def column_deck(root):
    lines = ["model characterisation: comparator noise, sampler injection, TOP device charge"]
    lines += spice.header_lines()
    lines += [f".include {os.path.abspath(os.path.join(root, 'spice', 'daylight_sar.sp'))}",
              "vdda vdda 0 {vdd}", "vcm vcm 0 0.9", "vth vth 0 1.06",
              "ib vdda ibias 5u", "xbias ibias vbn vbc vdda 0 bias"]

    # comparator noise: preamplifier loaded by the latch, input at VTH
    lines += ["vninp ninp 0 1.06 ac 1", "veqn eqn 0 0", "vclkn clkn 0 0",
              "xpn ninp vth noutp noutn eqn vbn vbc vdda 0 preamp",
              "xln noutp noutn clkn nq nqb ndone vdda 0 latch"]

    # held level: VIN steps through the input range, the sampler opens after each and the
    # preamplifier joins TOP as in a row
    levels = INJECTION_GRID
    period = 120e-9
    points = ["0 0.9"]
    for k, level in enumerate(levels):
        start = (k + 2) * period
        points.append(f"{start - 100e-9:.4e} {level:.4f} {start:.4e} {level:.4f}")
    lines.append("vinj vin_inj 0 pwl(" + " ".join(points) + ")")
    lines += ["rinj vin_inj vin_col 1k", "cinj vin_col 0 1p",
              "vsamp samp_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 79.8n 120n)",
              "xsbuf samp_src sample vdda 0 bufstrong",
              "xsampler vin_col vcm itop itopl sample vdda 0 sampler",
              "xarray itop itopl vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm it3 it2 it1 it0 0 cdac",
              "vtrim3 trim3 0 {vdd}", "vtrim2 trim2 0 0", "vtrim1 trim1 0 0", "vtrim0 trim0 0 0",
              "xtrim trim3 trim2 trim1 trim0 it3 it2 it1 it0 sample vcm vdda 0 trimsw",
              "veqi eqi 0 {vdd}", "vopen open 0 {vdd}", "vjoin joined 0 0",
              "xiswitch itop ipre vth sample vdda 0 topswitch",
              "xpi ipre vth ioutp ioutn eqi vbn vbc vdda 0 preamp"]

    # device charge on TOP: TOP ramped from a source with the sampler open and eq high,
    # once with the preamplifier held off TOP as while sampling (for kT/C) and once
    # joined; the plates and TOPL sit on sources of their own so that the array's share
    # is known
    lines += ["vqvin qvin 0 0.9", "vqsample qsample 0 0", "vqeq qeq 0 {vdd}"]
    for state, control in (("o", "open"), ("h", "joined")):
        lines += [f"vramp{state} q{state}top 0 pwl(0 0.25 100n 0.25 1500n 1.65)",
                  f"vqplates{state} q{state}plates 0 0.9", f"vqtopl{state} q{state}topl 0 0.9",
                  f"xq{state}sampler qvin vcm q{state}top q{state}topl_s qsample vdda 0 sampler",
                  f"rq{state}topl q{state}topl_s q{state}topl 1",
                  f"xq{state}array q{state}top q{state}topl" + f" q{state}plates" * 10 +
                  f" q{state}t3 q{state}t2 q{state}t1 q{state}t0 0 cdac",
                  f"xq{state}trim trim3 trim2 trim1 trim0 q{state}t3 q{state}t2 q{state}t1 q{state}t0"
                  " qsample vcm vdda 0 trimsw",
                  f"xq{state}switch q{state}top q{state}pre vth {control} vdda 0 topswitch",
                  f"xq{state}p q{state}pre vth q{state}outp q{state}outn qeq vbn vbc vdda 0 preamp"]

    sample_times = [(k + 2) * period + 10e-9 for k in range(len(levels))]
    lines += [".control", "set num_threads=1", "set filetype=ascii",
              "ac lin 1 1k 1k", "let gain = vm(noutp, noutn)", "print gain",
              "noise v(noutp, noutn) vninp dec 20 1 1g", "setplot noise1",
              "write noise.raw onoise_spectrum", "setplot ac1",
              "tran 0.1n 3.4u 0 1n"]
    for k, t in enumerate(sample_times):
        lines += [f"meas tran held_{k} find v(itop) at={t:.4e}",
                  f"meas tran heldl_{k} find v(itopl) at={t:.4e}",
                  f"meas tran input_{k} find v(vin_col) at={t - 30e-9:.4e}"]
    lines += ["write charge.raw v(qotop) i(vrampo) i(vqplateso) i(vqtoplo)"
              " v(qhtop) i(vramph) i(vqplatesh) i(vqtoplh)"]
    for k in range(len(sample_times)):
        lines.append(f'echo "held {k} $&held_{k} $&heldl_{k} $&input_{k}"')
    lines += ["echo characterisation done", ".endc", ".end"]
    return "\n".join(lines) + "\n", len(levels)


def plate_delay(root="."):
    """When a plate starts to move after the falling CLK edge at the sign-off corner: the
    routed logic's clock-to-output delay, chosen by the supply as spice/sar_logic.sp does,
    and 0.5 ns of the switch driver (an estimate)."""
    text = open(os.path.join(root, "spice", "logic_delay.sp")).read()
    delays = {}
    for key in ("ss", "tt", "ff"):
        match = re.search(rf"\blogic_delay_{key}=([0-9.eE+-]+)", text)
        if not match:
            raise ValueError(f"spice/logic_delay.sp: no logic_delay_{key}")
        delays[key] = float(match.group(1))
    supply = os.environ.get("SIGNOFF_VDD")
    if not supply:
        raise spice.SimulationError("SIGNOFF_VDD must be set")
    supply = float(supply)
    key = "ss" if supply < 1.75 else ("tt" if supply < 1.85 else "ff")
    return delays[key] + 0.5e-9


def memory_deck(root, header=None, step_delay=0.5e-9):
    """The comparator as in the analog top, TOP stepped through 1 kOhm into the array
    step_delay after each falling edge: each large input is followed by a small one of the
    other sign, from 0.25 to 12 mV. header replaces the sign-off header."""
    inputs = []
    for previous in MEMORY_PREVIOUS:
        for step in MEMORY_STEPS:
            inputs += [previous, -np.sign(previous) * step]
    points = [f"0 {VTH:.6f}"]
    for i, value in enumerate(inputs):
        # the source holds the last level until step_delay after the falling edge, then
        # moves in 0.3 ns
        start = 40e-9 * (i + 1) + step_delay
        level = VTH + value
        points.append(f"{start + 0.3e-9:.5e} {level:.6f} {start + 40e-9:.5e} {level:.6f}")
    stop = 40e-9 * (len(inputs) + 1) + 40e-9
    lines = ["model characterisation: comparator memory"]
    lines += spice.header_lines(header)
    lines += [f".include {os.path.abspath(os.path.join(root, 'spice', 'daylight_sar.sp'))}",
              "vdda vdda 0 {vdd}", "vcm vcm 0 0.9", "vth inn 0 1.06", "ib vdda ibias 5u",
              "vtop topsrc 0 pwl(" + " ".join(points) + ")", "rtop topsrc top 1k",
              "xdac top topl vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 0 0 0 0 cdac",
              "rtopl topl vcm 10meg",
              "vclkin clkin 0 pulse(0 {vdd} 19.9n 0.2n 0.2n 19.8n 40n)",
              "xclkbuf clkin clk_a vdda 0 bufweak",
              "xlclk clk_a vdda latch_clkb vdda 0 nand2",
              "xlclkinv latch_clkb latch_clk vdda 0 invstrong",
              "xeqdrive clk_a 0 done eq vdda 0 eqdrive",
              "xbias ibias vbn vbc vdda 0 bias",
              "xpre top inn outp outn eq vbn vbc vdda 0 preamp",
              "xlat outp outn latch_clk q qb done vdda 0 latch", "cq q 0 5f",
              ".save v(q) v(vdda)",
              # At the default truncation tolerance the latch took 35 ps steps through its
              # regeneration and decided 0 with 6 mV at its inputs at ff_hot; a tolerance
              # of 1 gave the decisions of a run with reltol 1e-4 as well.
              ".control", "set num_threads=1", "set filetype=ascii", "option klu", "option trtol=1",
              f"tran 20p {stop:.4e} 0 0.5n"]
    for i in range(len(inputs)):
        lines.append(f"meas tran decision_{i} find v(q) at={40e-9 * (i + 1) + 38e-9:.5e}")
    lines.append("echo " + '"decisions ' + " ".join(f"$&decision_{i}" for i in range(len(inputs))) + '"')
    lines += ["echo characterisation done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator_memory(text, supply):
    """Input-referred memory after each large previous input: the smallest small input of
    the other sign that is decided its own way, signed like that input."""
    match = re.search(r"^decisions (.*)$", text, re.M)
    if not match:
        raise spice.SimulationError("memory decisions not printed")
    levels = np.array([float(x) for x in match.group(1).split()])
    if levels.size != 2 * MEMORY_PREVIOUS.size * MEMORY_STEPS.size or np.any(np.isnan(levels)):
        raise spice.SimulationError("memory decisions incomplete")
    if np.any((levels > 0.2 * supply) & (levels < 0.8 * supply)):
        raise spice.SimulationError("a memory decision is no logic level")
    high = (levels > supply / 2).reshape(MEMORY_PREVIOUS.size, MEMORY_STEPS.size, 2)[:, :, 1]
    memory = np.zeros(MEMORY_PREVIOUS.size)
    beyond = np.zeros(MEMORY_PREVIOUS.size, dtype=bool)
    for i, previous in enumerate(MEMORY_PREVIOUS):
        right = high[i] if previous < 0 else ~high[i]
        if not right.any():
            # past the largest step tried: the model takes that step, which reads low
            memory[i] = np.sign(previous) * MEMORY_STEPS[-1]
            beyond[i] = True
            continue
        # the decision flips between the last wrong step and the first right one
        first = int(np.argmax(right))
        if first == 0:
            threshold = MEMORY_STEPS[0] / 2
        else:
            threshold = (MEMORY_STEPS[first - 1] + MEMORY_STEPS[first]) / 2
        memory[i] = np.sign(previous) * threshold
    return memory, beyond


def comparator_noise(workdir, gain):
    plot = spice.read_raw(os.path.join(workdir, "noise.raw"))
    vectors = next(iter(plot.values()))[0]
    frequency = np.real(vectors["frequency"])
    density = np.real(vectors["onoise_spectrum"]) / gain
    weight = (2 * np.pi * frequency * CDS_INTERVAL) ** 2
    weight = weight / (1 + weight)
    total = np.sqrt(np.trapezoid(density ** 2, frequency))
    after_cds = np.sqrt(np.trapezoid(density ** 2 * weight, frequency))
    return total, after_cds


def device_charge(workdir, table_start=0.25, table_step=0.005, table_points=281):
    """TOP's device charge against its voltage with the preamplifier joined, zero at VTH;
    and TOP's whole capacitance at 1.2 V while it samples, for its kT/C."""
    plot = spice.read_raw(os.path.join(workdir, "charge.raw"))
    vectors = plot[[k for k in plot if k.lower().startswith("transient")][0]][0]
    time = vectors["time"]
    ramp = time >= 100e-9
    grid = table_start + table_step * np.arange(table_points)

    def integral(current):
        return -np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))

    tables = {}
    for state in ("o", "h"):
        volts = vectors[f"v(q{state}top)"]
        charge = integral(vectors[f"i(vramp{state})"] + vectors[f"i(vqplates{state})"]
                          + vectors[f"i(vqtopl{state})"])
        table = np.interp(grid, volts[ramp], charge[ramp])
        tables[state] = table - np.interp(VTH, grid, table)
        if state == "o":
            total = integral(vectors["i(vrampo)"])
            rising = np.interp([1.15, 1.25], volts[ramp], total[ramp])
            c_top = (rising[1] - rising[0]) / 0.1
    return grid, tables["h"], c_top


def parse_injection(text, count):
    held = np.zeros(count)
    held_low = np.zeros(count)
    inputs = np.zeros(count)
    for k in range(count):
        match = re.search(rf"^held {k} (\S+) (\S+) (\S+)$", text, re.M)
        if not match:
            raise spice.SimulationError(f"injection level {k} not printed")
        held[k], held_low[k], inputs[k] = (float(x) for x in match.groups())
    return inputs, held - inputs, held_low - VCM


def characterise(workdir, root=".", mismatch=None):
    """Runs both decks and writes the model's parameter files into workdir. Returns a
    dict of the figures worth printing."""
    if mismatch is None:
        mismatch = bool(os.environ.get("SIGNOFF_SEED"))
    columns = COLUMNS if mismatch else 1
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15

    spice.run(array_deck(columns), "array", workdir)
    cff, cfd = capacitances(workdir, columns)
    # Each preamplifier instance costs the simulator's parser far more than an array does,
    # so the columns' offsets are drawn from the mean and sigma of fewer instances.
    instances = OFFSET_INSTANCES if mismatch else 1
    spice.run(offset_deck(instances), "offset", workdir)
    instance_offsets, preamp_gain = offsets(workdir, instances)
    if mismatch:
        draw = np.random.default_rng(int(os.environ.get("SIGNOFF_SEED") or 1))
        offset = draw.normal(instance_offsets.mean(), instance_offsets.std(ddof=1), columns)
    else:
        offset = instance_offsets

    # The memory deck's comparator has no mismatch: with one draw's offset the smallest
    # input decided its own way measures the offset too, which the columns already draw.
    memory_text = spice.run(memory_deck(root, spice.nominal_header(workdir), plate_delay(root)),
                            "memory", workdir)
    memory, memory_beyond = comparator_memory(memory_text, float(os.environ.get("SIGNOFF_VDD", "1.8")))

    deck, levels = column_deck(root)
    text = spice.run(deck, "column", workdir)
    match = re.search(r"^gain = (\S+)", text, re.M)
    if not match:
        raise spice.SimulationError("preamplifier gain not printed")
    noise_total, noise_cds = comparator_noise(workdir, float(match.group(1)))
    grid, table, c_top = device_charge(workdir)
    inputs, injection, injection_low = parse_injection(text, levels)
    # on the grid of the levels set, from the levels the column actually reached
    injection = np.interp(INJECTION_GRID, inputs, injection)
    injection_low = np.interp(INJECTION_GRID, inputs, injection_low)

    # TOP's linear charge to ground and to the trim plates is already in the device
    # charges, which were taken with only the plates and TOPL on sources
    cff[:, 0, 2:] = 0.0
    cfd[:, 0, 10] = 0.0
    c_topl = cff[:, 1, :].sum(axis=1) + cfd[:, 1, :].sum(axis=1)
    ktc_top = np.sqrt(BOLTZMANN * temperature / c_top)
    ktc_topl = np.sqrt(BOLTZMANN * temperature / c_topl.mean())

    with open(os.path.join(workdir, "cdac.txt"), "w") as handle:
        handle.write(f"{columns} {len(grid)} {grid[0]:.6g} {grid[1] - grid[0]:.6g}\n")
        handle.write(" ".join(f"{q:.9e}" for q in table) + "\n")
        for c in range(columns):
            handle.write(" ".join(f"{x:.9e}" for x in cff[c].ravel()) + "\n")
            handle.write(" ".join(f"{x:.9e}" for x in cfd[c].ravel()) + "\n")
    with open(os.path.join(workdir, "sampler.txt"), "w") as handle:
        step = INJECTION_GRID[1] - INJECTION_GRID[0]
        handle.write(f"{len(INJECTION_GRID)} {INJECTION_GRID[0]:.6g} {step:.6g} "
                     f"{ktc_top:.9e} {ktc_topl:.9e}\n")
        handle.write(" ".join(f"{x:.9e}" for x in injection) + "\n")
        handle.write(" ".join(f"{x:.9e}" for x in injection_low) + "\n")
    with open(os.path.join(workdir, "comparator.txt"), "w") as handle:
        handle.write(f"{columns} {noise_cds:.9e} {MEMORY_PREVIOUS.size}\n")
        handle.write(" ".join(f"{x:.6e}" for x in MEMORY_PREVIOUS) + "\n")
        handle.write(" ".join(f"{x:.6e}" for x in memory) + "\n")
        handle.write("\n".join(f"{x:.9e}" for x in offset) + "\n")
    vrefp, vcm, vrefn, vth = bench_references(root)
    with open(os.path.join(workdir, "references.txt"), "w") as handle:
        handle.write(f"{vrefp:.9f} {vcm:.9f} {vrefn:.9f} {vth:.9f}\n")

    return {
        "columns": columns,
        "c_top_ff": c_top * 1e15,
        "c_dac_ff": (cfd[0, 0, :10].sum() + cff[0, 0, 1]) * 1e15,
        "offset_instances": instances,
        "offset_sigma_mv": float(np.std(instance_offsets, ddof=1) * 1e3) if instances > 1 else 0.0,
        "offset_mean_mv": float(np.mean(instance_offsets) * 1e3),
        "cmp_noise_uv": noise_total * 1e6,
        "cmp_noise_cds_uv": noise_cds * 1e6,
        "ktc_top_uv": ktc_top * 1e6,
        "memory_mv": [float(x) * 1e3 for x in memory],
        "memory_beyond": [bool(x) for x in memory_beyond],
        "injection_mv": [float(x) * 1e3 for x in injection],
    }
