"""Block characterisation for the column model at one corner, through the sign-off header
and netlist: the array's capacitances and the comparator offsets from many instances in one
deck (one mismatch draw each), and from single instances the comparator noise, the
sampler's injection and TOP's device charge against voltage."""

import collections
import os
import re

import numpy as np
from scipy import optimize, special

from . import spice

COLUMNS = 256
INJECTION_GRID = np.linspace(0.25, 1.5, 26)
# comparator memory: a large input, then a small one of the other sign
MEMORY_PREVIOUS = np.array([-0.35, -0.15, -0.047, 0.047, 0.15, 0.35])
# fine steps where a working comparator's memory lies, coarse ones to bound a failing one
MEMORY_STEPS = np.concatenate((0.25e-3 * np.arange(1, 9), 1e-3 * np.array([3, 4, 6, 8, 12])))
OFFSET_INSTANCES = 64
PORTS = ["top", "topl", "b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bh",
         "t3", "t2", "t1", "t0"]
FLOATING = ["top", "topl", "t3", "t2", "t1", "t0"]
DRIVEN = ["b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bh"]
# the last driven index is ground, after the plates
GROUND = len(DRIVEN)
VCM = 0.9
VTH = 1.06
BOLTZMANN = 1.380649e-23
# conversion 2 decides each bit 13 cycles after conversion 1 decided the same bit
CDS_INTERVAL = 13 * 40e-9
DECISION_DECK = os.path.join("benches", "comparator_decision.sp")
# the deck's one cell takes -2, -1, 0, 1 and 2 input steps in turn, a cycle each
DECISION_LEVELS = np.arange(-2, 3)
PRE_STEP = 4e-9
# The latch is clocked as in the analog top, every 40 ns with 20 ns of evaluation, so that
# it regenerates at ss_cold as it does in the channel.
LATCH_LEVELS = np.repeat(np.arange(-2, 3), 2)
# the band where the check compares the preamplifier's transient output with its .noise
CHECK_BAND = (2e6, 20e6)
CHECK_MARGIN = 0.3
CENTRE_STEPS = 1e-3 * 0.25 ** np.arange(3)
CENTRE_CYCLES = 15
# decision deck cycles, five more than decisions (doc/model.rst gives the reasons)
DECISION_CYCLES = 1005
MODEL_DECISION_CYCLES = 505
SAMPLE_DECISION_CYCLES = 205
CENTRE_SHIFTS = 4


def bench_references(root="."):
    """VREFP, VCM, VREFN and VTH as the channel benches set them."""
    text = read_text(os.path.join(root, "benches", "channel_setup.sp"))
    match = re.search(r"^\.param gain_ref=([0-9.eE+-]+)", text, re.M)
    if not match:
        raise ValueError("benches/channel_setup.sp: no gain_ref")
    gain_ref = float(match.group(1))
    return VCM + 0.4 / gain_ref, VCM, VCM - 0.4 / gain_ref, VTH


def subckt_ports(text, name):
    """The port list of a subcircuit in a netlist, in lower case, or None."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            ports = fields[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [p.lower() for p in ports if "=" not in p]
    return None


def netlist_text(netlist=None):
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not os.path.isfile(netlist):
        raise spice.SimulationError("SIGNOFF_NETLIST must be set to a file")
    return read_text(netlist)


def check_array_ports(netlist=None):
    """Fails unless the simulated array's ports are the ones the decks are written for."""
    ports = subckt_ports(netlist_text(netlist), "cdac")
    if ports != PORTS + ["vssa"]:
        raise spice.SimulationError(f"the netlist's cdac has ports {ports}, the decks are "
                                    f"written for {PORTS + ['vssa']}")


def array_instance(name, top, topl, plates, trims):
    """An array instance with every driven plate on plates and the trim plates on trims."""
    return " ".join([name, top, topl] + [plates] * len(DRIVEN) + list(trims) + ["0", "cdac"])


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
    cff = np.zeros((columns, len(FLOATING), len(FLOATING)))
    cfd = np.zeros((columns, len(FLOATING), len(DRIVEN) + 1))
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
            cfd[c, n, GROUND] = total - coupled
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
              array_instance("xarray", "itop", "itopl", "vcm", ("it3", "it2", "it1", "it0")),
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
                  array_instance(f"xq{state}array", f"q{state}top", f"q{state}topl",
                                 f"q{state}plates", [f"q{state}t{k}" for k in range(3, -1, -1)]),
                  f"xq{state}trim trim3 trim2 trim1 trim0 q{state}t3 q{state}t2 q{state}t1 q{state}t0"
                  " qsample vcm vdda 0 trimsw",
                  f"xq{state}switch q{state}top q{state}pre vth {control} vdda 0 topswitch",
                  f"xq{state}p q{state}pre vth q{state}outp q{state}outn qeq vbn vbc vdda 0 preamp"]

    sample_times = [(k + 2) * period + 10e-9 for k in range(len(levels))]
    lines += [".control", "set num_threads=1", "set filetype=ascii",
              "ac lin 1 1k 1k", "let gain = vm(noutp, noutn)", "print gain",
              "noise v(noutp, noutn) vninp dec 20 1 1g 1", "setplot noise1",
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


def read_text(path):
    with open(path) as handle:
        return handle.read()


def plain_deck(root, path, header, params):
    """A bench deck for ngspice in workdir: the kit's library replaced by header and the
    sign-off netlist, the cells' own files dropped, other includes written in, the deck's
    supply left to the header and each .param in params set to its value."""
    cells = {name.lower() for name in
             re.findall(r"^\.subckt\s+(\S+)", netlist_text(), re.M | re.I)}
    missing = set(params)

    def expand(relative):
        lines = []
        skipping = False
        for line in read_text(os.path.join(root, relative)).splitlines():
            subckt = re.match(r"^\.subckt\s+(\S+)", line, re.I)
            if subckt and subckt.group(1).lower() in cells:
                skipping = True
            if skipping:
                skipping = not re.match(r"^\.ends", line, re.I)
                continue
            include = re.match(r"^\.include\s+(\S+)", line)
            parameter = re.match(r"^\.param\s+(\w+)=", line)
            if line.startswith(".lib "):
                lines.extend(spice.header_lines(header))
            elif include:
                lines.extend(expand(include.group(1)))
            elif parameter and parameter.group(1) == "vdd":
                continue
            elif parameter and parameter.group(1) in params:
                name = parameter.group(1)
                lines.append(f".param {name}={params[name]:.6e}")
                missing.discard(name)
            else:
                lines.append(line)
        return lines

    lines = expand(path)
    if missing:
        raise ValueError(f"{path}: no .param for {', '.join(sorted(missing))}")
    text = "\n".join(lines)
    if ".endc" not in text:
        raise ValueError(f"{path}: no control section")
    return text.replace(".endc", 'echo "characterisation done"\n.endc', 1) + "\n"


Device = collections.namedtuple("Device", "name nodes model params value")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
SUPPLIES = ("vdda", "vssa")


def spice_number(text):
    match = re.match(r"^([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subckt_devices(text, name):
    """The devices of one subcircuit in a netlist, in lower case as ngspice names them:
    subcircuit instances (the kit's transistors and capacitors), MOSFETs and capacitors.
    Fails when the netlist has no such subcircuit."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = None
    for line in lines:
        fields = line.lower().split()
        if not fields or fields[0].startswith("*"):
            continue
        if devices is None:
            if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == name:
                devices = []
            continue
        if fields[0] == ".ends":
            return devices
        positional = [f for f in fields if "=" not in f]
        params = " ".join(fields[len(positional):])
        if fields[0][0] == "x" and len(positional) >= 3:
            devices.append(Device(fields[0], positional[1:-1], positional[-1], params, None))
        elif fields[0][0] == "m" and len(positional) >= 6:
            devices.append(Device(fields[0], positional[1:5], positional[5], params, None))
        elif fields[0][0] == "c" and len(positional) >= 4:
            devices.append(Device(fields[0], positional[1:3], "c", params,
                                  spice_number(positional[3])))
    raise spice.SimulationError(f"the netlist has no subcircuit {name}")


def transistors(devices, polarity):
    """The nfets or pfets that can conduct. A dummy has its source and drain on one net,
    or its gate on the supply that one of them sits on."""
    found = []
    for device in devices:
        if f"{polarity}fet" not in device.model or len(device.nodes) != 4:
            continue
        drain, gate, source, _ = device.nodes
        if drain == source or (gate in SUPPLIES and gate in (drain, source)):
            continue
        found.append(device)
    return found


def comparator_devices(text):
    """The instance names of each noise role in the preamplifier and the latch, found by
    their terminals so that an extracted view with renumbered devices and fingers gives
    the same roles as the schematic. Source and drain may come either way round."""
    preamp = subckt_devices(text, "preamp")
    latch = subckt_devices(text, "latch")
    outputs = {"outp", "outn"}

    def pick(devices, polarity, test):
        return [d.name for d in transistors(devices, polarity)
                if test(d.nodes[1], {d.nodes[0], d.nodes[2]})]

    roles = {
        "pair_inp": pick(preamp, "n", lambda g, c: g == "inp" and c & outputs),
        "pair_inn": pick(preamp, "n", lambda g, c: g == "inn" and c & outputs),
        "load_outn": pick(preamp, "p", lambda g, c: c == {"outn", "vdda"}),
        "load_outp": pick(preamp, "p", lambda g, c: c == {"outp", "vdda"}),
        "latch_inp": pick(latch, "n", lambda g, c: g == "inp"),
        "latch_inn": pick(latch, "n", lambda g, c: g == "inn"),
    }
    for role, names in roles.items():
        if not names:
            raise spice.SimulationError(f"no device of the {role} role in the netlist")
    nets = {n for d in latch for n in d.nodes}
    missing = [n for n in ("dp", "dn", "xp", "xn") if n not in nets]
    if missing:
        raise spice.SimulationError(f"the netlist's latch has no net {', '.join(missing)}")
    return roles


def preamp_loads(text):
    """For each preamplifier output, the instance tails of its MIM devices to VSSA and its
    wiring capacitance to ground (F), and the wiring capacitance between the outputs."""
    devices = subckt_devices(text, "preamp")
    loads = {}
    for output, other in (("outp", "outn"), ("outn", "outp")):
        mims = [f"{d.model} {d.params}".strip() for d in devices
                if "cap_mim" in d.model and d.nodes == [output, "vssa"]]
        if not mims:
            raise spice.SimulationError(f"no MIM capacitor from {output} to vssa in the "
                                        f"netlist's preamp")
        wiring = sum(d.value for d in devices if d.model == "c" and output in d.nodes
                     and other not in d.nodes and d.nodes[0] != d.nodes[1])
        loads[output] = (mims, wiring)
    loads["between"] = sum(d.value for d in devices
                           if d.model == "c" and set(d.nodes) == {"outp", "outn"})
    return loads


def sources_deck(header):
    """.noise and AC transfers of the preamplifier loaded by the latch in reset, and of the
    latch input pair at the start of evaluation: CLK high, its inner nodes held at the
    supply, dp and dn through 1 ohm so that their noise currents can be read."""
    lines = ["model characterisation: decision noise sources"]
    lines += spice.header_lines(header)
    lines += ["vdda vdda 0 {vdd}", "vth vth 0 1.06", "ib vdda ibias 5u",
              "xbias ibias vbn vbc vdda 0 bias",
              "vninp ninp 0 1.06 ac 1", "veqn eqn 0 0", "vclkn clkn 0 0",
              "xpn ninp vth noutp noutn eqn vbn vbc vdda 0 preamp",
              "xln noutp noutn clkn nq nqb ndone vdda 0 latch",
              "iload vdda noutn dc 0 ac 0",
              "xps vth vth soutp soutn eqn vbn vbc vdda 0 preamp",
              "vlatchin soutp slatchp dc 0 ac 0", "vclks clks 0 {vdd}",
              "xls slatchp soutn clks sq sqb sdone vdda 0 latch",
              "vholdp vdda holdp 0", "rholdp holdp xls.dp 1",
              "vholdn vdda holdn 0", "rholdn holdn xls.dn 1",
              "vholdxp vdda xls.xp 0", "vholdxn vdda xls.xn 0",
              ".control", "set num_threads=1", "set filetype=ascii",
              "op", 'echo "output_cm $&v(noutp)"',
              "ac dec 20 1 1g", "write sources_gain.raw v(noutp) v(noutn)",
              "alter @vninp[acmag]=0", "alter @iload[acmag]=1",
              "ac dec 20 1 1g", "write sources_load.raw v(noutp) v(noutn)",
              "alter @iload[acmag]=0", "alter @vlatchin[acmag]=1",
              "ac dec 10 1meg 10meg", "write sources_latch.raw v(xls.dp) v(xls.dn)",
              "noise v(xls.dp, xls.dn) vlatchin dec 10 1meg 10meg 1", "setplot previous",
              "write sources_latch_noise.raw all",
              "alter @vlatchin[acmag]=0", "alter @vninp[acmag]=1",
              "noise v(noutp, noutn) vninp dec 20 1 1g 1", "setplot previous",
              "write sources_noise.raw all",
              "echo characterisation done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _transfer(workdir, name, positive, negative):
    plot = spice.read_raw(os.path.join(workdir, name))
    vectors = next(iter(plot.values()))[0]
    return np.real(vectors["frequency"]), vectors[positive] - vectors[negative]


def _device(vectors, instance, device, part):
    """A device's contribution to the output density (V/sqrt(Hz)), found by its path
    whatever the model's name."""
    prefix = f"onoise.m.{instance}.{device}."
    names = [k for k in vectors if k.lower().startswith(prefix) and k.lower().endswith("." + part)
             and k.count(".") == 5]
    if len(names) != 1:
        raise spice.SimulationError(f"no single {part} noise of {instance}.{device}")
    return np.real(vectors[names[0]])


def _role_power(vectors, instance, names, part="id"):
    """The summed squared contributions of every finger of one role (V^2/Hz)."""
    return sum(_device(vectors, instance, name, part) ** 2 for name in names)


def decision_sources(workdir, roles):
    """Thermal densities for the decision deck's sources, from each device's own .noise
    part at its operating point, and the flicker part of the preamplifier's .noise. roles
    names the devices of each part, as comparator_devices finds them."""
    frequency, gain = _transfer(workdir, "sources_gain.raw", "v(noutp)", "v(noutn)")
    _, load = _transfer(workdir, "sources_load.raw", "v(noutp)", "v(noutn)")
    plot = spice.read_raw(os.path.join(workdir, "sources_noise.raw"))
    vectors = next(v for k, v in plot.items() if "noise" in k.lower())[0]
    if not np.allclose(np.real(vectors["frequency"]), frequency, rtol=1e-6):
        raise spice.SimulationError("noise and AC frequencies differ")
    total = np.real(vectors["onoise_spectrum"])

    # flat thermal part, read where the outputs' pole has not yet set in
    band = (frequency >= 1e3) & (frequency <= 1e5)
    pair = [np.mean(_role_power(vectors, "xpn", roles[r])[band] / np.abs(gain[band]) ** 2)
            for r in ("pair_inp", "pair_inn")]
    loads = [np.mean(_role_power(vectors, "xpn", roles[r])[band] / np.abs(load[band]) ** 2)
             for r in ("load_outn", "load_outp")]
    flicker = np.zeros_like(frequency)
    for name in vectors:
        if name.lower().endswith(".1overf") and re.match(r"onoise\.m\.(xpn|xln|xbias)\.", name.lower()):
            flicker += np.real(vectors[name]) ** 2
    thermal = total ** 2 - flicker
    modelled = (sum(pair) * np.abs(gain) ** 2 + sum(loads) * np.abs(load) ** 2)

    _, latch_gain = _transfer(workdir, "sources_latch.raw", "v(xls.dp)", "v(xls.dn)")
    plot = spice.read_raw(os.path.join(workdir, "sources_latch_noise.raw"))
    latch_vectors = next(v for k, v in plot.items() if "noise" in k.lower())[0]
    latch_pair = [float(_role_power(latch_vectors, "xls", roles[r])[0] / np.abs(latch_gain[0]) ** 2)
                  for r in ("latch_inp", "latch_inn")]

    weight = (2 * np.pi * frequency * CDS_INTERVAL) ** 2
    weight = weight / (1 + weight)
    gain_dc = np.abs(gain[0])
    return {
        "frequency": frequency,
        "gain": gain,
        "load": load,
        "thermal": thermal,
        "pair_density": float(np.mean(pair)),
        "load_density": float(np.mean(loads)),
        "latch_density": float(np.mean(latch_pair)),
        "gain_dc": float(gain_dc),
        "modelled_share": float(np.trapezoid(modelled, frequency) / np.trapezoid(thermal, frequency)),
        "thermal_input": float(np.sqrt(np.trapezoid(thermal, frequency)) / gain_dc),
        # referred through the gain at dc, so that the outputs' pole bounds the band
        "flicker_cds": float(np.sqrt(np.trapezoid(flicker * weight, frequency)) / gain_dc),
        "flicker_total": float(np.sqrt(np.trapezoid(flicker, frequency)) / gain_dc),
    }


def latch_deck(header, root, output_cm, step, loads):
    """Ten latches alone in the analog top's clock timing, each input at the preamplifier's
    output level and behind that output's capacitors from preamp_loads, at -2 to 2 steps in
    pairs, printing each latch's clock edge and time to decide in the third cycle."""
    period = 40e-9
    cycles = 3
    stop = period * (cycles + 1)
    lines = ["model characterisation: latch time to decide"]
    lines += spice.header_lines(header)
    lines += [f".include {os.path.abspath(os.path.join(root, 'spice', 'daylight_sar.sp'))}",
              "vdda vdda 0 {vdd}",
              "vclkin clkin 0 pulse(0 {vdd} 19.9n 0.2n 0.2n 19.8n 40n)"]
    # Each latch has its own clock path and equaliser drive, as in the decision deck, so
    # that the edge is the same. Ten inverters on one nand put it 0.27 to 0.35 ns late, and
    # at ff_hot the decision deck's latch noise then began after the latch had decided.
    for k, level in enumerate(LATCH_LEVELS):
        difference = level * step
        lines += [f"xclkbuf{k} clkin clk_a{k} vdda 0 bufweak",
                  f"xlclk{k} clk_a{k} vdda latch_clkb{k} vdda 0 nand2",
                  f"xeqdrive{k} clk_a{k} 0 done{k} eq{k} vdda 0 eqdrive",
                  f"xlclkinv{k} latch_clkb{k} latch_clk{k} vdda 0 invstrong",
                  f"vsp{k} sp{k} 0 {output_cm + difference / 2:.6f}",
                  f"vsn{k} sn{k} 0 {output_cm - difference / 2:.6f}",
                  f"rsp{k} sp{k} inp{k} 1k", f"rsn{k} sn{k} inn{k} 1k"]
        # the preamplifier's wiring on its outputs loads the latch as its MIM does
        for side, output in (("p", "outp"), ("n", "outn")):
            mims, wiring = loads[output]
            lines += [f"xcs{side}{k}" + (f"_{j}" if j else "") + f" in{side}{k} 0 {mim}"
                      for j, mim in enumerate(mims)]
            if wiring > 0:
                lines.append(f"cws{side}{k} in{side}{k} 0 {wiring:.6e}")
        if loads["between"] > 0:
            lines.append(f"cwb{k} inp{k} inn{k} {loads['between']:.6e}")
        lines += [f"xlat{k} inp{k} inn{k} latch_clk{k} q{k} qb{k} done{k} vdda 0 latch",
                  f"cq{k} q{k} 0 5f"]
    lines.append(".save v(vdda) " + " ".join(f"v(q{k}) v(done{k}) v(latch_clk{k})"
                                             for k in range(LATCH_LEVELS.size)))
    lines += [".control", "set num_threads=1", "option klu", "option trtol=1",
              f"tran 10p {stop:.4e} 0 2n", "meas tran vsup find v(vdda) at=0.1n", "let half = vsup/2"]
    for k in range(LATCH_LEVELS.size):
        lines += [f"meas tran edge{k} when v(latch_clk{k})=half rise={cycles}",
                  f"meas tran done{k} when v(done{k})=half rise={cycles}",
                  f'echo "decide_{k} = $&done{k} $&edge{k}"']
    lines += ["echo characterisation done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decision_times(text, period=40e-9, cycle=2):
    """The latch clock's edge within its cycle and the longest time from that edge to DONE
    over the latches with 1 mV at their inputs, from a latch deck's log."""
    edges, times = [], []
    for k, level in enumerate(LATCH_LEVELS):
        match = re.search(rf"^decide_{k} = (\S+) (\S+)\s*$", text, re.M)
        if not match:
            raise spice.SimulationError(f"latch {k} decision time not printed")
        edges.append(float(match.group(2)) - period * cycle)
        if abs(level) == 1:
            times.append(float(match.group(1)) - float(match.group(2)))
    if not times or min(times) <= 0 or not 0 < min(edges) <= max(edges) < period:
        raise spice.SimulationError("latch decision times out of range")
    return float(np.mean(edges)), max(times)


def check_deck(header, pair_density, load_density, cycles=25):
    """The preamplifier unclocked, loaded by a latch held in reset, with the decision deck's
    sources, for its output spectrum against .noise."""
    pair_sigma = np.sqrt(pair_density / (2 * PRE_STEP))
    load_sigma = np.sqrt(load_density / (2 * PRE_STEP))
    lines = ["model characterisation: decision noise sources against .noise"]
    lines += spice.header_lines(header)
    lines += ["vdda vdda 0 {vdd}", "vth vth 0 1.06", "veq eq 0 0", "vclk clk 0 0",
              "ib vdda ibias 5u", "xbias ibias vbn vbc vdda 0 bias",
              f"vnoisep vth inp dc 0 trrandom(2 {PRE_STEP:.4e} 0 {pair_sigma:.6e} 0)",
              f"vnoisen vth inn dc 0 trrandom(2 {PRE_STEP:.4e} 0 {pair_sigma:.6e} 0)",
              "xpre inp inn outp outn eq vbn vbc vdda 0 preamp",
              f"vloadp loadp 0 dc 0 trrandom(2 {PRE_STEP:.4e} 0 {load_sigma:.6e} 0)",
              f"vloadn loadn 0 dc 0 trrandom(2 {PRE_STEP:.4e} 0 {load_sigma:.6e} 0)",
              "gloadp vdda outp loadp 0 1", "gloadn vdda outn loadn 0 1",
              "xlat outp outn clk q qb done vdda 0 latch",
              ".save v(outp) v(outn)",
              ".control", "set num_threads=1", "option klu",
              f"tran 20p {cycles * 1e-6 + 0.2e-6:.4e} 0 0.5n",
              "set filetype=ascii", "write check.raw v(outp) v(outn)",
              "echo characterisation done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_decisions(text, workdir, period=40e-9, read_after=38e-9):
    """Ones decided at each of the decision deck's inputs, read from its rawfile at the
    cycles its log names, and the decisions at each."""
    first = re.search(r"^first_decision = (\d+)\s*$", text, re.M)
    each = re.search(r"^decisions_each = (\d+)\s*$", text, re.M)
    if not first or not each:
        raise spice.SimulationError("decision cycles not printed")
    first, count = int(first.group(1)), int(each.group(1))
    levels = DECISION_LEVELS.size
    if count < levels or count % levels:
        raise spice.SimulationError("decision count is no whole number of input rounds")
    plot = spice.read_raw(os.path.join(workdir, "decision.raw"))
    vectors = plot[[k for k in plot if k.lower().startswith("transient")][0]][0]
    time = vectors["time"]
    cycles = np.arange(first, first + count)
    reads = period * cycles + read_after
    if reads[-1] > time[-1]:
        raise spice.SimulationError("decision deck ends before its last decision")
    half = vectors["v(vdda)"][0] / 2
    decided = np.interp(reads, time, vectors["v(q)"])
    if np.any(np.abs(decided - half) < 0.3 * half):
        raise spice.SimulationError("the comparator holds no logic level at a decision")
    ones = np.bincount(cycles % levels, weights=decided > half, minlength=levels)
    return ones.astype(int), count // levels


def fit_s_curve(inputs, ones, totals):
    """Mean and sigma of a normal cumulative curve through the fraction of ones decided at
    each input, by maximum likelihood. Fails when the inputs do not reach both sides of the
    curve."""
    inputs = np.asarray(inputs, dtype=float)
    ones = np.asarray(ones, dtype=float)
    totals = np.broadcast_to(np.asarray(totals, dtype=float), inputs.shape)
    if inputs.shape != ones.shape or inputs.size < 3 or np.any(totals < 1):
        raise ValueError("an S-curve needs at least three inputs, each with decisions")
    if np.any(ones < 0) or np.any(ones > totals):
        raise ValueError("more ones than decisions")
    fraction = ones / totals
    if ones.sum() == 0 or ones.sum() == totals.sum():
        raise ValueError("the inputs do not reach both sides of the S-curve")
    if not np.any((fraction > 0) & (fraction < 1)):
        raise ValueError("no input falls inside the S-curve, so its sigma is not measured")
    scale = np.ptp(inputs) or 1.0

    def cost(p):
        z = (inputs / scale - p[0]) * np.exp(-p[1])
        return -np.sum(ones * special.log_ndtr(z) + (totals - ones) * special.log_ndtr(-z))

    result = optimize.minimize(cost, [0.0, np.log(0.25)], method="Nelder-Mead",
                               options={"xatol": 1e-7, "fatol": 1e-9, "maxiter": 4000})
    if not result.success:
        raise ValueError(f"S-curve fit failed: {result.message}")
    return float(result.x[0] * scale), float(np.exp(result.x[1]) * scale)


def check_spectrum(workdir, sources):
    """Output density of the check deck's unclocked preamplifier against its .noise thermal
    part over CHECK_BAND, as a ratio of powers."""
    plot = spice.read_raw(os.path.join(workdir, "check.raw"))
    vectors = plot[[k for k in plot if k.lower().startswith("transient")][0]][0]
    time = vectors["time"]
    step = 0.5e-9
    grid = np.arange(time[0] + 200e-9, time[-1], step)
    output = np.interp(grid, time, vectors["v(outp)"] - vectors["v(outn)"])
    segment = int(round(1e-6 / step))
    count = output.size // segment
    if count < 2:
        raise spice.SimulationError("check deck too short for the spectrum check")
    window = np.hanning(segment)
    power = np.zeros(segment // 2 + 1)
    for k in range(count):
        piece = output[k * segment:(k + 1) * segment]
        piece = (piece - piece.mean()) * window
        power += np.abs(np.fft.rfft(piece)) ** 2
    density = 2 * power / count * step / np.sum(window ** 2)
    bins = np.fft.rfftfreq(segment, step)
    inside = (bins >= CHECK_BAND[0]) & (bins <= CHECK_BAND[1])
    expected = np.interp(bins[inside], sources["frequency"], sources["thermal"])
    return float(np.sum(density[inside]) / np.sum(expected))


def comparator_setup(workdir, root):
    """The runs that the decision deck and the memory deck share: the noise sources and
    the preamplifier's output level, the latch's edge and time to decide, and the
    comparator's threshold without noise."""
    cells = netlist_text()
    roles = comparator_devices(cells)
    loads = preamp_loads(cells)
    header = spice.nominal_header(workdir)
    text = spice.run(sources_deck(header), "sources", workdir)
    match = re.search(r"^output_cm (\S+)$", text, re.M)
    if not match:
        raise spice.SimulationError("preamplifier output level not printed")
    output_cm = float(match.group(1))

    text = spice.run(latch_deck(header, root, output_cm, 1e-3, loads), "latch_time", workdir)
    edge, decide = decision_times(text)
    timing = {"latch_edge": edge, "latch_decide": decide}
    return {"header": header, "roles": roles, "timing": timing,
            "threshold": decision_threshold(root, header, timing, workdir)}


def decision_noise(workdir, root, setup=None, cycles=DECISION_CYCLES):
    """The comparator's decision noise referred to TOP: preamplifier and latch in the analog
    top's timing with their thermal noise as seeded sources, read as an S-curve about the
    comparator's threshold, and the flicker part of .noise after the two conversions'
    cancellation added. setup comes from comparator_setup in the same workdir."""
    started = spice.cpu_seconds()
    setup = setup or comparator_setup(workdir, root)
    header = setup["header"]
    sources = decision_sources(workdir, setup["roles"])

    spice.run(check_deck(header, sources["pair_density"], sources["load_density"]),
              "check", workdir)
    ratio = check_spectrum(workdir, sources)
    if abs(ratio - 1) > CHECK_MARGIN:
        raise spice.SimulationError(f"decision deck sources give {ratio:.2f} of the .noise "
                                    f"thermal power in {CHECK_BAND[0] / 1e6:.0f} to "
                                    f"{CHECK_BAND[1] / 1e6:.0f} MHz")

    edge = setup["timing"]["latch_edge"]
    decide = setup["timing"]["latch_decide"]
    # the latch integrates for about a third of its time to decide, and the preamplifier's
    # gain at the latch's edge is between 3 and 9
    latch_guess = np.sqrt(3 * sources["latch_density"] / decide)
    predicted = np.hypot(sources["thermal_input"], latch_guess / 5)
    input_step = 1.25 * predicted
    # The noiseless threshold is known to 31 uV and its input sequence differs from the
    # noisy one, so the deck is centred on it only to the nearest whole step. A threshold
    # within half a step of VTH then keeps the levels at VTH and whole steps from it.
    centre = float(np.round(setup["threshold"] / input_step)) * input_step
    params = {"pair_density": sources["pair_density"], "load_density": sources["load_density"],
              "latch_density": sources["latch_density"], "latch_edge": edge,
              "latch_decide": decide, "input_step": input_step, "input_offset": centre,
              "cycles": cycles}
    text = spice.run(plain_deck(root, DECISION_DECK, header, params), "decision", workdir)
    ones, each = deck_decisions(text, workdir)
    mean, sigma = fit_s_curve(DECISION_LEVELS * input_step, ones, each)
    mean += centre
    return {
        "decision_sigma": sigma,
        "decision_mean": mean,
        "threshold": setup["threshold"],
        "decisions": int(each * DECISION_LEVELS.size),
        "input_step": input_step,
        "latch_density": sources["latch_density"],
        "latch_edge": edge,
        "latch_decide": decide,
        "flicker_cds": sources["flicker_cds"],
        "flicker_total": sources["flicker_total"],
        "thermal_input": sources["thermal_input"],
        "modelled_share": sources["modelled_share"],
        "check_ratio": ratio,
        "noise": float(np.hypot(sigma, sources["flicker_cds"])),
        "cpu_seconds": spice.cpu_seconds() - started,
    }


def decision_threshold(root, header, params, workdir):
    """The input about VTH at which the decision deck's comparator flips without noise,
    from short runs of that deck with steps of 1 mV, then a quarter and a sixteenth of
    that, each round about the last one's threshold. Fails beyond CENTRE_SHIFTS moves of
    the first round's span either way."""
    quiet = dict(params, pair_density=0.0, load_density=0.0, latch_density=0.0,
                 cycles=CENTRE_CYCLES, stop_after=39e-9)
    centre = 0.0
    for number, step in enumerate(CENTRE_STEPS):
        for _ in range(CENTRE_SHIFTS + 1):
            quiet.update(input_step=step, input_offset=centre)
            text = spice.run(plain_deck(root, DECISION_DECK, header, quiet),
                             f"threshold_{number}", workdir)
            ones, each = deck_decisions(text, workdir)
            high = float(np.sum(ones)) / each
            if 0 < high < DECISION_LEVELS.size:
                break
            # every input decided one way: the span moves on by its width, keeping its
            # last level
            centre += np.ptp(DECISION_LEVELS) * step * (-1 if high else 1)
        else:
            raise spice.SimulationError("the comparator's threshold lies beyond "
                                        f"{abs(centre) * 1e3:.1f} mV from VTH")
        # levels decided high lie above the threshold
        centre += (DECISION_LEVELS[-1] + 0.5 - high) * step
    return centre


def describe_decision(decision):
    """One line on the decision noise and its parts, for a bench's log."""
    return (f"decision noise {decision['decision_sigma'] * 1e6:.1f} uV from an S-curve of "
            f"{decision['decisions']} decisions centred {decision['decision_mean'] * 1e6:.1f} uV "
            f"from VTH (thermal noise of preamplifier and latch, seeded transient, source check "
            f"{decision['check_ratio']:.3f}), flicker "
            f"{decision['flicker_cds'] * 1e6:.1f} uV after the two conversions' cancellation "
            f"(an estimate), {decision['noise'] * 1e6:.1f} uV a decision in the model")


def plate_delay(root="."):
    """When a plate starts to move after the falling CLK edge at the sign-off corner: the
    routed logic's clock-to-output delay, chosen by the supply as spice/sar_logic.sp does,
    and 0.5 ns of the switch driver (an estimate)."""
    text = read_text(os.path.join(root, "spice", "logic_delay.sp"))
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


def memory_deck(root, header=None, step_delay=0.5e-9, threshold=0.0):
    """The comparator as in the analog top, TOP stepped through 1 kOhm into the array
    step_delay after each falling edge: each large input is followed by a small one of the
    other sign, from 0.25 to 12 mV, both taken from VTH plus the comparator's threshold.
    header replaces the sign-off header."""
    inputs = []
    for previous in MEMORY_PREVIOUS:
        for step in MEMORY_STEPS:
            inputs += [previous, -np.sign(previous) * step]
    points = [f"0 {VTH + threshold:.6f}"]
    for i, value in enumerate(inputs):
        # the source holds the last level until step_delay after the falling edge, then
        # moves in 0.3 ns
        start = 40e-9 * (i + 1) + step_delay
        level = VTH + threshold + value
        points.append(f"{start + 0.3e-9:.5e} {level:.6f} {start + 40e-9:.5e} {level:.6f}")
    stop = 40e-9 * (len(inputs) + 1) + 40e-9
    lines = ["model characterisation: comparator memory"]
    lines += spice.header_lines(header)
    lines += [f".include {os.path.abspath(os.path.join(root, 'spice', 'daylight_sar.sp'))}",
              "vdda vdda 0 {vdd}", "vcm vcm 0 0.9", "vth inn 0 1.06", "ib vdda ibias 5u",
              "vtop topsrc 0 pwl(" + " ".join(points) + ")", "rtop topsrc top 1k",
              array_instance("xdac", "top", "topl", "vcm", ("0", "0", "0", "0")),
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


def characterise(workdir, root=".", mismatch=None, decision_noise_deck=False):
    """Runs the decks and writes the model's parameter files into workdir. Returns a dict
    of the figures worth printing. Without the decision-noise decks the comparator's noise
    is the preamplifier's .noise after the two conversions' cancellation of slow noise."""
    if mismatch is None:
        mismatch = bool(os.environ.get("SIGNOFF_SEED"))
    columns = COLUMNS if mismatch else 1
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15

    check_array_ports()
    spice.run(array_deck(columns), "array", workdir)
    cff, cfd = capacitances(workdir, columns)
    # Each preamplifier instance costs the simulator's parser far more than an array does,
    # so the columns' offsets are drawn from the mean and sigma of fewer instances.
    instances = OFFSET_INSTANCES if mismatch else 1
    spice.run(offset_deck(instances), "offset", workdir)
    instance_offsets, preamp_gain = offsets(workdir, instances)

    # The nominal comparator's threshold holds the preamplifier's static offset and what
    # the drawn blocks' unequal capacitances add in a transient, so the columns' offsets
    # are centred on it and the instances give only their spread.
    setup = comparator_setup(workdir, root)
    threshold = setup["threshold"]
    if mismatch:
        draw = np.random.default_rng(int(os.environ.get("SIGNOFF_SEED") or 1))
        offset = draw.normal(-threshold, instance_offsets.std(ddof=1), columns)
    else:
        offset = np.full(columns, -threshold)

    # The memory deck's comparator has no mismatch: with one draw's offset the smallest
    # input decided its own way measures the offset too, which the columns already draw.
    memory_text = spice.run(memory_deck(root, setup["header"], plate_delay(root), threshold),
                            "memory", workdir)
    memory, memory_beyond = comparator_memory(memory_text, float(os.environ.get("SIGNOFF_VDD", "1.8")))

    deck, levels = column_deck(root)
    text = spice.run(deck, "column", workdir)
    match = re.search(r"^gain = (\S+)", text, re.M)
    if not match:
        raise spice.SimulationError("preamplifier gain not printed")
    noise_total, noise_cds = comparator_noise(workdir, float(match.group(1)))
    grid, table, c_top = device_charge(workdir)
    cycles = SAMPLE_DECISION_CYCLES if mismatch else MODEL_DECISION_CYCLES
    decision = decision_noise(workdir, root, setup, cycles) if decision_noise_deck else None
    inputs, injection, injection_low = parse_injection(text, levels)
    # on the grid of the levels set, from the levels the column actually reached
    injection = np.interp(INJECTION_GRID, inputs, injection)
    injection_low = np.interp(INJECTION_GRID, inputs, injection_low)

    # TOP's linear charge to ground and to the trim plates is already in the device
    # charges, which were taken with only the plates and TOPL on sources
    cff[:, 0, 2:] = 0.0
    cfd[:, 0, GROUND] = 0.0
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
        noise = decision["noise"] if decision else noise_cds
        handle.write(f"{columns} {noise:.9e} {MEMORY_PREVIOUS.size}\n")
        handle.write(" ".join(f"{x:.6e}" for x in MEMORY_PREVIOUS) + "\n")
        handle.write(" ".join(f"{x:.6e}" for x in memory) + "\n")
        handle.write("\n".join(f"{x:.9e}" for x in offset) + "\n")
    vrefp, vcm, vrefn, vth = bench_references(root)
    with open(os.path.join(workdir, "references.txt"), "w") as handle:
        handle.write(f"{vrefp:.9f} {vcm:.9f} {vrefn:.9f} {vth:.9f}\n")

    return {
        "columns": columns,
        "c_top_ff": c_top * 1e15,
        "c_dac_ff": (cfd[0, 0, :GROUND].sum() + cff[0, 0, 1]) * 1e15,
        "offset_instances": instances,
        "offset_sigma_mv": float(np.std(instance_offsets, ddof=1) * 1e3) if instances > 1 else 0.0,
        "offset_mean_mv": float(np.mean(instance_offsets) * 1e3),
        "threshold_mv": threshold * 1e3,
        "cmp_noise_uv": noise_total * 1e6,
        "cmp_noise_cds_uv": noise_cds * 1e6,
        "ktc_top_uv": ktc_top * 1e6,
        "memory_mv": [float(x) * 1e3 for x in memory],
        "memory_beyond": [bool(x) for x in memory_beyond],
        "injection_mv": [float(x) * 1e3 for x in injection],
        "decision": decision,
    }
