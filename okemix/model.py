"""OKEMIX model: conversion gain, compression, IM3, balun and noise from block runs.

Each figure comes from a short function with the equation it computes named
above it. The blocks run in this order: the LO run (the quad's cycle, the IF
node in each mode, each pair's admittance), the switch curves and noise, the
input network (its AC runs and its .noise through the pairs' combination),
the IF node at rest in each mode, and the whole mixer's conv run it is held
against.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, RectBivariateSpline
from scipy.optimize import brentq

from okemix.conv import figures as conv_figures
from okemix.conv import COLUMNS as CONV_COLUMNS
from okemix.kit import command_environment, run_ngspice, signoff_deck
from okemix.spectrum import MeasureError, read_wrdata, tone

FIF = 374e6
SOURCE_OHM = 50.0
BOLTZMANN = 1.380649e-23
LO_CYCLES = 10           # LO cycles averaged, before the IF current starts
PHASES = 64              # LO phases a cycle
RF_PHASES = 48           # RF phases a cycle in the large-signal sums
REFERENCE_DBM = -30.0    # as the p1db bench
TWO_TONE_DBM = -20.0     # a tone, as the two-tone transient


class ModelError(MeasureError):
    """Missing or garbled block data; the model prints no figure."""


# BLOCK DATA

def read_columns(path, names):
    """Columns of a wrdata file by name; a complex vector gives a complex column."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise ModelError(f"{path}: no data")
    header = lines[0].split()
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError as err:
        raise ModelError(f"{path}: unreadable number ({err})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ModelError(f"{path}: ragged columns")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: non-finite values")
    out = {}
    for name in names:
        where = [i for i, column in enumerate(header) if column == name]
        if not where:
            raise ModelError(f"{path}: no column {name}")
        if len(where) == 1:
            out[name] = data[:, where[0]]
        elif len(where) == 2:
            out[name] = data[:, where[0]] + 1j * data[:, where[1]]
        else:
            raise ModelError(f"{path}: column {name} appears {len(where)} times")
    return out


def read_echo(log, key):
    """Lines `key value value` that a deck echoed, as an array."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == key:
            try:
                rows.append([float(x) for x in words[1:]])
            except ValueError:
                raise ModelError(f"garbled {key} line: {line!r}") from None
    if not rows or any(len(row) != len(rows[0]) or not row for row in rows):
        raise ModelError(f"no {key} lines in the run log")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise ModelError(f"non-finite {key} values")
    return values


def read_noise(path):
    """Output noise of each element (V/sqrt(Hz)) from `print all` of a noise plot."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            if line.strip():
                raise ModelError(f"{path}: garbled line {line!r}")
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}: garbled line {line!r}") from None
    if "onoise_spectrum" not in values:
        raise ModelError(f"{path}: no onoise_spectrum")
    return values


def element_noise(values):
    """Squared output noise of each element, its parts left out."""
    names = {name for name in values if name.startswith("onoise") and name != "onoise_spectrum"}

    def part(name):
        return any(name[:i] in names for i, c in enumerate(name) if c in "._")

    elements = {name: values[name] ** 2 for name in names if not part(name)}
    if not math.isclose(sum(elements.values()), values["onoise_spectrum"] ** 2, rel_tol=0.01):
        raise ModelError("the elements' output noise does not add up to onoise_spectrum")
    return elements


# SWITCH CURVES

class Switch:
    """One quad switch from its DC curves: drain current against gate and source voltage."""

    def __init__(self, gate, source, current):
        self.spline = RectBivariateSpline(gate, source, current, kx=3, ky=3)
        self.gate_range = (gate[0], gate[-1])
        self.source_range = (source[0], source[-1])

    def check(self, gate, source):
        for values, (low, high), what in ((gate, self.gate_range, "gate"),
                                          (source, self.source_range, "source")):
            if np.min(values) < low - 1e-9 or np.max(values) > high + 1e-9:
                raise ModelError(f"{what} voltage {np.min(values):.3f} to {np.max(values):.3f} V "
                                 f"leaves the DC curves ({low:.3f} to {high:.3f} V)")

    def current(self, gate, source):
        self.check(gate, source)
        return self.spline(gate, source, grid=False)

    def source_conductance(self, gate, source):
        """Minus the derivative of drain current with source voltage."""
        self.check(gate, source)
        return -self.spline(gate, source, dy=1, grid=False)


def read_switch(path):
    columns = read_columns(path, ["v(gate)", "v(src)", "i(vdp)"])
    gate = np.unique(np.round(columns["v(gate)"], 9))
    source = np.unique(np.round(columns["v(src)"], 9))
    if gate.size < 4 or source.size < 4 or gate.size * source.size != columns["i(vdp)"].size:
        raise ModelError(f"{path}: not a full gate by source grid")
    # each drain port carries two switches, and the port current flows out of the drain
    current = -columns["i(vdp)"].reshape(gate.size, source.size) / 2
    return Switch(gate, source, current)


# LO CYCLE

def lo_cycle(data, flo, end, cycles=LO_CYCLES, phases=PHASES):
    """Node voltages over one LO cycle against die VSS, averaged over the cycles before end."""
    time = data["time"]
    period = 1.0 / flo
    start = end - cycles * period
    if start < time[0] + 0.5 * end or end > time[-1]:
        raise ModelError("the LO run is too short for its averaging window")
    grid = start + period * (np.arange(cycles * phases) + 0.5) / phases
    vss = np.interp(grid, time, data["v(vss_die)"])

    def node(name):
        wave = np.interp(grid, time, data[name]) - vss
        return wave.reshape(cycles, phases).mean(axis=0)

    return {
        "theta": 2 * np.pi * flo * grid[:phases],
        "gate_p": node("v(xdut.xquad.gp)"),
        "gate_n": node("v(xdut.xquad.gn)"),
        "source_a": node("v(rfa)"),
        "source_b": node("v(xdut.rfb)"),
        "vdd": node("v(vdd_die)"),
    }


# CONVERSION TRANSCONDUCTANCE (R6)

def fundamental(theta, values):
    """Complex fundamental c of a periodic waveform, values = Re(c exp(j theta)) + ..."""
    return 2 * np.mean(values * np.exp(-1j * theta), axis=-1)


def conversion_coefficient(conductance, theta, gate_p, gate_n, source):
    """Fundamental of the pair's source transconductance difference over one LO cycle."""
    return fundamental(theta, conductance(gate_p, source) - conductance(gate_n, source))


def held_source(current, gate_p, gate_n, tail, low=-2.0, high=3.0):
    """Source voltage at each LO phase that keeps the pair's current at the tail."""
    return np.array([brentq(lambda vs: current(vp, vs) + current(vn, vs) - tail, low, high,
                            xtol=1e-12)
                     for vp, vn in zip(np.atleast_1d(gate_p), np.atleast_1d(gate_n))])


def efficiency(coefficient, balance_conductance):
    """eta: the conversion fundamental over 4/pi times the pair's conductance at balance."""
    return abs(coefficient) / (4 / np.pi * balance_conductance)


def conversion_current(coefficient_a, coefficient_b, beta):
    """IF phasor of (i_p - i_n) a volt of RF at RFA, node B at beta times node A."""
    return -(np.conj(coefficient_a) - beta * np.conj(coefficient_b)) / 2


# LARGE SIGNAL WITH THE TAIL HELD (R10)

def pair_large_signal(current, theta, gate_p, gate_n, source, amplitude, rf_phases=RF_PHASES,
                      limits=(-np.inf, np.inf)):
    """IF phasor of the pair's (i_1 - i_2) and its RF input admittance for one RF amplitude.

    The sink holds the pair's current averaged over the LO and RF cycles, so the
    source node shifts with the envelope until that average equals the LO-only one.
    Returns (if_phasor, admittance, shift).
    """
    phi = 2 * np.pi * (np.arange(rf_phases) + 0.5) / rf_phases
    rf = amplitude * np.cos(phi)[:, None]
    tail = np.mean(current(gate_p, source) + current(gate_n, source))

    def currents(shift):
        vs = source[None, :] + rf + shift
        return (current(np.broadcast_to(gate_p, vs.shape), vs),
                current(np.broadcast_to(gate_n, vs.shape), vs))

    def excess(shift):
        first, second = currents(shift)
        return np.mean(first + second) - tail

    low = max(-0.5, limits[0] - (np.min(source) - amplitude))
    high = min(0.5, limits[1] - (np.max(source) + amplitude))
    if low >= high or excess(low) * excess(high) > 0:
        raise ModelError(f"an RF amplitude of {amplitude:.3f} V leaves the DC curves")
    shift = brentq(excess, low, high, xtol=1e-10)
    first, second = currents(shift)
    mixing = np.exp(-1j * (phi[:, None] - theta[None, :]))
    if_phasor = 2 * np.mean((first - second) * mixing)
    # the pair's current flows into the source node, so a rise in the node voltage that
    # lowers it reads as a conductance to ground
    admittance = -2 * np.mean((first + second) * np.exp(-1j * phi)[:, None]) / amplitude
    return if_phasor, admittance, shift


def two_tone(response, amplitude, points=256):
    """Per-tone fundamental and IM3 amplitudes for two equal tones of one amplitude.

    response(a) is the output amplitude for a single tone of amplitude a. The
    two tones beat as one tone of amplitude 2A cos(psi), which the source node
    follows, so the output is response(2A |cos psi|) with the sign of cos(psi).
    """
    psi = np.pi * (np.arange(points) + 0.5) / points
    envelope = 2 * amplitude * np.cos(psi)
    output = np.sign(envelope) * response(np.abs(envelope))
    first = 2 * np.mean(output * np.cos(psi))
    third = 2 * np.mean(output * np.cos(3 * psi))
    return first / 2, abs(third) / 2


def intercept_dbm(input_dbm, fundamental_amplitude, im3_amplitude):
    """Input third-order intercept from one two-tone level."""
    return input_dbm + 10 * math.log10(fundamental_amplitude / im3_amplitude)


def compression_dbm(levels_dbm, gains_db, reference_db, drop_db=1.0):
    """First level at which the gain falls drop_db below the reference, interpolated."""
    for index in range(1, len(levels_dbm)):
        if reference_db - gains_db[index] > drop_db:
            low, high = levels_dbm[index - 1], levels_dbm[index]
            drop_low = reference_db - gains_db[index - 1]
            drop_high = reference_db - gains_db[index]
            return low + (drop_db - drop_low) / (drop_high - drop_low) * (high - low)
    raise ModelError(f"no {drop_db:g} dB compression up to {levels_dbm[-1]:g} dBm")


# INPUT NETWORK

def emf_amplitude(level_dbm):
    """Peak EMF of the 50 ohm source for an available power."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (level_dbm / 10))


class InputNetwork:
    """RFA and RFB a volt of source EMF, with extra shunt conductance at either node.

    From three AC runs: as set, and with a probe conductance at RFA, then at RFB.
    """

    def __init__(self, base, probe_a, probe_b, probe):
        self.base = np.array(base, dtype=complex)
        self.impedance = np.empty((2, 2), dtype=complex)
        for column, run in enumerate((probe_a, probe_b)):
            run = np.array(run, dtype=complex)
            self.impedance[:, column] = (self.base - run) / (probe * run[column])

    def voltages(self, extra_a=0.0, extra_b=0.0):
        load = np.eye(2) + self.impedance @ np.diag([extra_a, extra_b])
        return np.linalg.solve(load, self.base)

    def network_admittance(self, pair_a, pair_b):
        """The 2 by 2 admittance of the network alone: Y_net = Z^-1 - diag(Y_pair,A, Y_pair,B)."""
        return np.linalg.inv(self.impedance) - np.diag([pair_a, pair_b])


# NOISE
# Every RF-side source reaches the IF as the two pairs convert the voltages it
# makes at RFA and RFB. In either band, fRF or the image, the IF current is
# |c_A| / 2 times w = v_A - k v_B, with k = conj(c_B) / conj(c_A).

# k = conj(c_B) / conj(c_A): node B's weight against node A's in the IF
def coupling(coefficient_a, coefficient_b):
    return np.conj(coefficient_b) / np.conj(coefficient_a)


# |i_p - i_n| = |c_A| |v_A - k v_B| / 2 for node voltages v = Z e_A a unit current at RFA
def injection_transfer(coefficient_a, weight, column):
    return abs(coefficient_a) * abs(column[0] - weight * column[1]) / 2


# S_load = T^2 |c_A|^2 / 4 S_w for each element's noise S_w at w
def rf_side_at_load(elements, coefficient_a, transfer):
    scale = transfer ** 2 * abs(coefficient_a) ** 2 / 4
    return {name: scale * value for name, value in elements.items()}


def switch_noise(conductance, density, network):
    """Differential drain-current noise of the four switches, averaged over the LO cycle.

    At each LO phase a switch's channel noise i flows into its source node, and
    i_p - i_n = s i + u^T (Y_net + G)^-1 e_node i, where G holds each node's
    switch conductance, u = (-(g_A1 - g_A2), g_B1 - g_B2) steers the node
    voltages to the IF as the pairs do, and s is +1 for the switches on IFP.
    The network is held at one frequency and the noise taken white.
    """
    total_a = conductance["a1"] + conductance["a2"]
    total_b = conductance["b1"] + conductance["b2"]
    matrix = np.empty((total_a.size, 2, 2), dtype=complex)
    matrix[:] = network
    matrix[:, 0, 0] += total_a
    matrix[:, 1, 1] += total_b
    inverse = np.linalg.inv(matrix)
    steer = np.stack([-(conductance["a1"] - conductance["a2"]),
                      conductance["b1"] - conductance["b2"]], axis=1)
    out = np.zeros(total_a.size)
    for name, node, sign in (("a1", 0, 1), ("a2", 0, -1), ("b1", 1, -1), ("b2", 1, 1)):
        gain = sign + np.einsum("pi,pi->p", steer, inverse[:, :, node])
        out += np.abs(gain) ** 2 * density[name]
    return float(np.mean(out))


# F = (N_source,RF + N_image + N_added) / N_source,RF
def noise_figure_db(signal_noise, image_noise, added_noise):
    """SSB noise figure: all output noise over the source's share in the signal band."""
    if signal_noise <= 0:
        raise ModelError("no source noise reaches the output")
    return 10 * math.log10((signal_noise + image_noise + added_noise) / signal_noise)


# RF-SIDE GROUPS
# Elements of the input network's .noise by their place in the board and the die.
SOURCE_ELEMENT = "xrf.rrf"
RF_GROUPS = (
    ("esd", ("xrf.xdesd",)),
    ("match", ("xrf.rsh", "xrf.rser")),
    ("bond", ("xrf.rrf_w", "xrf.rg", "xsupply.")),
    ("coils", ("xtnet.rt1", "xtnet.rt2")),
    ("straps", ("xtnet.rw_c", "rw_ta", "rw_tb", "xtnet.xtcap")),
    ("tails", ("xbias.", "xib.")),
)
GROUPS = ("source_rf", "source_image", *(name for name, _ in RF_GROUPS), "other", "switches", "if_side")


def rf_group(name):
    if name.endswith(SOURCE_ELEMENT):
        return "source"
    for group, parts in RF_GROUPS:
        if any(part in name for part in parts):
            return group
    return "other"


def grouped(elements):
    groups = {}
    for name, value in elements.items():
        group = rf_group(name)
        groups[group] = groups.get(group, 0.0) + value
    return groups


# IF-SIDE NOISE SOURCES
# Everything on the IF side of the quad, from the mixer at rest. The quad, the
# tail sinks and the RF side are taken switching, above, so they are left out.
RF_SIDE = ("xdut.xquad.", "xdut.xtnet.", "xboard.xrf.", "xdut.xbias.", "xdut.rw_t", "rda", "rdb")


# The buffer's own devices and the load drive the output from the followers'
# sources, so their noise at the load does not follow the IF node's impedance.
OUTPUT_SIDE = ("xdut.xbuf.", "xboard.xload.")


def if_side(noise):
    """IF-side noise at the load, split into (at the IF nodes, at the output)."""
    nodes = output = 0.0
    for name, value in noise.items():
        if any(part in name for part in RF_SIDE):
            continue
        if any(part in name for part in OUTPUT_SIDE):
            output += value
        else:
            nodes += value
    return nodes, output


# RUNS

class Runs:
    def __init__(self, root, workdir, header, netlist):
        self.root, self.workdir, self.header, self.netlist = root, workdir, header, netlist

    def deck(self, name, params=None, tag=""):
        folder = self.workdir / f"{name}{tag}"
        folder.mkdir(parents=True, exist_ok=True)
        text = signoff_deck(self.root, folder, f"{name}.spice", self.header, self.netlist, params)
        log = run_ngspice(text, folder, name)
        return folder, log


def header_value(header, pattern, what):
    match = re.search(pattern, Path(header).read_text(), re.MULTILINE)
    if not match:
        raise ModelError(f"{header}: no {what}")
    return float(match.group(1))


REPLICA_NAMES = ["i(vrest_p)", "i(vrest_n)", "i(vtone_a)", "i(vtone_a_p)", "i(vtone_a_n)",
                 "i(vtone_b)", "i(vtone_b_p)", "i(vtone_b_n)"]
LO_NAMES = ["time", "v(xdut.xquad.gp)", "v(xdut.xquad.gn)", "v(rfa)", "v(xdut.rfb)", "v(ifp)",
            "v(ifn)", "v(vss_die)", "v(vdd_die)", "v(outp)", "v(outn)", *REPLICA_NAMES]
AC_NAMES = ["v(rfa)", "v(rfb)", "v(vss_die)", "v(xrf.emf)", "l.xrf.lrf#branch"]
MODES = ("lin", "gain")
INJECTION_START = 30e-9   # as bench/model_lo.spice
WINDOW_CYCLES = 10        # IF cycles a window, as bench/model_lo.spice
IF_START = 33e-9          # the IF node's window, 3 ns after the IF current starts
INJECTION_AMPS = 20e-6
PROBE_SIEMENS = 1e-3      # as bench/model_ac.spice
REPLICA_VOLTS = 1e-3      # as bench/model_lo.spice
SMALL_VOLTS = 1e-3        # RF amplitude for the small-signal input admittance


# LO RUN

# T = |V_load| / |i_p - i_n| and Z_if = |V_if| / |i_p - i_n|; the run drives i_p - i_n = -2 I
def if_node(data, start=IF_START, cycles=WINDOW_CYCLES):
    window = (start, start + cycles / FIF)
    node = tone(data["time"], data["v(ifp)"] - data["v(ifn)"], FIF, *window)
    load = tone(data["time"], data["v(outp)"] - data["v(outn)"], FIF, *window)
    return {"transfer": abs(load) / (2 * INJECTION_AMPS), "z_switching": abs(node) / (2 * INJECTION_AMPS),
            "buf_gain_db": 20 * math.log10(abs(load / node))}


# Y_pair = I_tone / V_tone at fRF, and g_replica = |I_IF| / V_tone, against the quad at rest
def replica_pairs(data, frf):
    time = data["time"]
    window = (INJECTION_START, INJECTION_START + WINDOW_CYCLES / FIF)
    tone_phasor = REPLICA_VOLTS * np.exp(1j * (2 * np.pi * frf * window[0] - np.pi / 2))
    rest = data["i(vrest_p)"] - data["i(vrest_n)"]
    admittance, current = [], []
    for node in ("a", "b"):
        source = tone(time, data[f"i(vtone_{node})"], frf, *window)
        drains = data[f"i(vtone_{node}_p)"] - data[f"i(vtone_{node}_n)"] - rest
        admittance.append(source / tone_phasor)
        current.append(abs(tone(time, drains, FIF, *window)) / REPLICA_VOLTS)
    return admittance, current


def lo_block(runs, frf):
    """The quad's LO cycle, the IF node it loads in each mode, and each pair's RF admittance.

    One LO run a mode, side by side, MODE held from the start: the linear one
    gives the LO cycle and the replicas too.
    """
    with ThreadPoolExecutor(max_workers=len(MODES)) as pool:
        futures = {mode: pool.submit(runs.deck, "model_lo", {"mode0": level, "mode1": level},
                                     "" if mode == "lin" else f"_{mode}")
                   for mode, level in zip(MODES, ("0", "1"))}
        data = {mode: read_wrdata(future.result()[0] / "model_lo.txt", LO_NAMES)
                for mode, future in futures.items()}
    admittance, replica = replica_pairs(data["lin"], frf)
    return {"cycle": lo_cycle(data["lin"], frf - FIF, INJECTION_START),
            "if": {mode: if_node(data[mode]) for mode in MODES},
            "admittance": admittance, "replica": replica}


# SWITCH CURVES AND NOISE

def switch_block(runs, source_mean):
    """The DC curves of one switch and its channel noise along the gate swing."""
    folder, log = runs.deck("model_switch", {"vsource": f"{source_mean:.5f}"})
    switch = read_switch(folder / "model_switch_dc.txt")
    channel = read_echo(log, "noise")
    if channel.shape[1] != 2:
        raise ModelError("noise lines need a gate voltage and a density")

    # S_i at V_GS taken from the run at the mean source voltage; two switches share the port there
    def density(gate, source):
        equivalent = np.clip(gate - source + source_mean, channel[0, 0], channel[-1, 0])
        return np.interp(equivalent, channel[:, 0], channel[:, 1]) ** 2 / 2

    return switch, density


# CONVERSION

def conversion_block(switch, cycle):
    """Each pair's conversion coefficient, switch conductances over the cycle, and eta."""
    gp, gn, va, vb = cycle["gate_p"], cycle["gate_n"], cycle["source_a"], cycle["source_b"]
    conductance = {
        "a1": switch.source_conductance(gp, va), "a2": switch.source_conductance(gn, va),
        "b1": switch.source_conductance(gp, vb), "b2": switch.source_conductance(gn, vb),
    }
    coefficient_a = fundamental(cycle["theta"], conductance["a1"] - conductance["a2"])
    coefficient_b = fundamental(cycle["theta"], conductance["b1"] - conductance["b2"])
    gate_rest = float(np.mean(cycle["vdd"]))
    tail = float(np.mean(switch.current(gp, va) + switch.current(gn, va)))
    rest = held_source(switch.current, [gate_rest], [gate_rest], tail, *switch.source_range)[0]
    balance = 2 * switch.source_conductance(gate_rest, rest)
    tails = [float(np.mean(switch.current(gp, source) + switch.current(gn, source))) for source in (va, vb)]
    return {"a": coefficient_a, "b": coefficient_b, "conductance": conductance, "tails": tails,
            "eta": efficiency(coefficient_a, balance)}


# INPUT NETWORK

def network_block(runs, frf, admittance, source_mean, conversion):
    """The input network at fRF and at the image from its AC runs, and its .noise at w."""
    omega = 2 * np.pi * frf
    weight = coupling(conversion["a"], conversion["b"])
    folder, _ = runs.deck("model_ac", {
        "gpair_a": f"{admittance[0].real:.6e}", "cpair_a": f"{max(admittance[0].imag, 0) / omega:.6e}",
        "gpair_b": f"{admittance[1].real:.6e}", "cpair_b": f"{max(admittance[1].imag, 0) / omega:.6e}",
        "vsource": f"{source_mean:.5f}", "itail": f"{0.5 * sum(conversion['tails']):.6e}",
        "kr": f"{weight.real:.9e}", "ki": f"{weight.imag:.9e}"})
    bands = {}
    for band, frequency in (("rf", frf), ("image", frf - 2 * FIF)):
        nodes = []
        for probe in range(3):
            run = read_columns(folder / f"model_ac_{band}_{probe}.txt", AC_NAMES)
            vss, emf = run["v(vss_die)"][0], run["v(xrf.emf)"][0]
            nodes.append(((run["v(rfa)"][0] - vss) / emf, (run["v(rfb)"][0] - vss) / emf))
            if probe == 0:
                pad_current = run["l.xrf.lrf#branch"][0] / emf
        # the deck's pairs: G_pair + j omega C_pair, with C_pair held at zero or above
        pairs = [a.real + 1j * 2 * np.pi * frequency * max(a.imag, 0) / omega for a in admittance]
        network = InputNetwork(*nodes, PROBE_SIEMENS)
        bands[band] = {"network": network, "pad_current": pad_current,
                       "y_net": network.network_admittance(*pairs),
                       "noise": element_noise(read_noise(folder / f"model_ac_noise_{band}.txt"))}
    return bands, weight


# beta = v_B / v_A and Z_pad = v_A / I_bond at fRF
def balun_figures(band):
    pad, node_b = band["network"].base
    beta = node_b / pad
    z_pad = pad / band["pad_current"]
    return {"balun_amp_err_db": abs(20 * math.log10(abs(beta))),
            "balun_phase_err_deg": abs(abs(math.degrees(np.angle(beta))) - 180),
            "pad_re_ohm": z_pad.real, "pad_im_ohm": z_pad.imag}


# COMPRESSION AND IM3

def loaded_output(switch, cycle, network, transfer):
    """V_load(E): the pads loaded by the pairs' large-signal admittance, solved by iteration."""
    gp, gn, va, vb, theta = (cycle[key] for key in ("gate_p", "gate_n", "source_a", "source_b", "theta"))

    def pair(source, amplitude):
        return pair_large_signal(switch.current, theta, gp, gn, source, amplitude,
                                 limits=switch.source_range)

    small_a = pair(va, SMALL_VOLTS)[1]
    small_b = pair(vb, SMALL_VOLTS)[1]

    # V_load = T |I_A e^(j arg v_A) - I_B e^(j arg v_B)|, v = (1 + Z diag(Y - Y_small))^-1 v_0 E
    def output(level_emf):
        voltages = network.voltages() * level_emf
        for _ in range(8):
            pair_a = pair(va, abs(voltages[0]))
            pair_b = pair(vb, abs(voltages[1]))
            updated = network.voltages(pair_a[1] - small_a, pair_b[1] - small_b) * level_emf
            converged = np.max(np.abs(updated - voltages)) < 1e-6 * np.max(np.abs(updated))
            voltages = updated
            if converged:
                break
        total = (pair_a[0] * np.exp(1j * np.angle(voltages[0]))
                 - pair_b[0] * np.exp(1j * np.angle(voltages[1])))
        return transfer * abs(total)

    return output


# F(E) = E g(E), g a spline through the gain table and its small-signal value at E = 0
def single_tone_response(levels, gains):
    emf_table = np.array([emf_amplitude(level) for level in levels])
    gain_spline = CubicSpline(np.concatenate(([0.0], emf_table)),
                              np.concatenate(([10 ** (gains[0] / 20)], 10 ** (gains / 20))))

    def response(emf):
        if np.max(emf) > emf_table[-1]:
            raise ModelError("two-tone envelope beyond the compression table")
        return emf * gain_spline(emf)

    return response, emf_table[-1]


def compression_block(switch, cycle, network, transfer):
    """Gain against level with each pair's tail held, P1dB, IIP3 and the two-tone curves."""
    levels, gains = gain_table(loaded_output(switch, cycle, network, transfer))
    response, last_emf = single_tone_response(levels, gains)
    first, third = two_tone(response, emf_amplitude(TWO_TONE_DBM))
    figures = {"p1db_model_dbm": compression_dbm(levels, gains, gains[0]),
               "iip3_dbm": intercept_dbm(TWO_TONE_DBM, first, third),
               "im3_dbc": 20 * math.log10(third / first)}
    curves = []
    for level, level_gain in zip(levels, gains):
        if 2 * emf_amplitude(level) > last_emf:
            break
        first, third = two_tone(response, emf_amplitude(level))
        # tone power into the differential 2 kohm of the load
        curves.append((level, level_gain, 10 * math.log10(first ** 2 / 4e3 / 1e-3),
                       10 * math.log10(third ** 2 / 4e3 / 1e-3)))
    return figures, list(zip(levels, gains)), curves


def gain_table(output):
    """Gain at levels to 6 dB past the 1 dB point, or as far as the DC curves reach once 1 dB down."""
    levels, gains = [], []
    for level in np.arange(REFERENCE_DBM, 10.01, 0.5):
        emf = emf_amplitude(level)
        try:
            level_gain = 20 * math.log10(output(emf) / emf)
        except ModelError:
            if len(gains) > 1 and gains[0] - gains[-1] > 1:
                break
            raise
        levels.append(level)
        gains.append(level_gain)
        compressed = [low for low, value in zip(levels, gains) if gains[0] - value > 1]
        if compressed and level >= compressed[0] + 6:
            break
    return np.array(levels), np.array(gains)


# NOISE BUDGET

def if_block(runs, mode):
    """IF-side noise at the load and the IF node's impedance, the mixer at rest in one mode."""
    level = "1" if mode == "gain" else "0"
    folder, _ = runs.deck("model_if", {"mode0": level, "mode1": level}, tag=f"_{mode}")
    run = read_columns(folder / "model_if.txt", ["v(ifp)", "v(ifn)"])
    z_rest = abs(run["v(ifp)"][0] - run["v(ifn)"][0]) / 2
    return if_side(element_noise(read_noise(folder / "model_noise.txt"))), z_rest


def noise_budget(bands, conversion, density, if_node_mode, if_rest):
    """Output noise of each group at the load in one mode, V^2/Hz."""
    transfer = if_node_mode["transfer"]
    budget = dict.fromkeys(GROUPS, 0.0)
    for band in ("rf", "image"):
        for group, value in grouped(rf_side_at_load(bands[band]["noise"], conversion["a"],
                                                    transfer)).items():
            key = f"source_{band}" if group == "source" else group
            budget[key] += value
    cycle_density = {name: density(*args) for name, args in conversion["switch_bias"].items()}
    switching = np.mean([switch_noise(conversion["conductance"], cycle_density, bands[band]["y_net"])
                         for band in ("rf", "image")])
    budget["switches"] = switching * transfer ** 2
    (at_nodes, at_output), z_rest = if_rest
    # S = S_nodes (Z_switching / Z_rest)^2 + S_output: the sources at the IF nodes
    # see the switching quad's IF impedance, not the one at rest
    budget["if_side"] = at_nodes * (if_node_mode["z_switching"] / z_rest) ** 2 + at_output
    return budget


def noise_figures(budget, mode):
    added = sum(value for key, value in budget.items() if key not in ("source_rf", "source_image"))
    total = sum(budget.values())
    figures = {f"nf_ssb_{mode}_db": noise_figure_db(budget["source_rf"], budget["source_image"], added)}
    for key, value in budget.items():
        figures[f"noise_{mode}_{key}_share"] = value / total
    # at the load, for the switch run outside CI (okemix.switch_noise)
    figures[f"noise_{mode}_switches_v2hz"] = budget["switches"]
    figures[f"noise_{mode}_total_v2hz"] = total
    return figures


# THE MODEL

# V_load / I_tail = T |c_A| |Z_AA - k Z_BA| / 2, a current into tail A's drain, each band and mode
def tail_transfers(lo, conversion, bands, weight):
    out = {}
    for mode in MODES:
        for band in ("rf", "image"):
            column = bands[band]["network"].impedance[:, 0]
            out[f"tail_{band}_{mode}_ohm"] = (lo["if"][mode]["transfer"]
                                               * injection_transfer(conversion["a"], weight, column))
    return out


# V_load / I_port = R_s T |c_A| |v_A - k v_B| / 2, v per volt of EMF: a current into the
# port beside the 50 ohm source is an EMF of R_s I_port, each band and mode
def source_transfers(lo, conversion, bands, weight):
    out = {}
    for mode in MODES:
        for band in ("rf", "image"):
            column = bands[band]["network"].base
            out[f"source_{band}_{mode}_ohm"] = (SOURCE_OHM * lo["if"][mode]["transfer"]
                                                 * injection_transfer(conversion["a"], weight, column))
    return out


def input_side(runs, frf):
    """The blocks up to the input network: LO run, switch, conversion, and both bands."""
    lo = lo_block(runs, frf)
    cycle = lo["cycle"]
    source_mean = 0.5 * (cycle["source_a"].mean() + cycle["source_b"].mean())
    switch, density = switch_block(runs, source_mean)
    conversion = conversion_block(switch, cycle)
    conversion["switch_bias"] = {
        "a1": (cycle["gate_p"], cycle["source_a"]), "a2": (cycle["gate_n"], cycle["source_a"]),
        "b1": (cycle["gate_p"], cycle["source_b"]), "b2": (cycle["gate_n"], cycle["source_b"])}
    bands, weight = network_block(runs, frf, lo["admittance"], source_mean, conversion)
    return lo, switch, density, conversion, bands, weight


def model(runs, frf):
    # the IF runs of the mixer at rest need nothing from the others, so they run first, beside them
    with ThreadPoolExecutor(max_workers=len(MODES)) as pool:
        rest = {mode: pool.submit(if_block, runs, mode) for mode in MODES}
        lo, switch, density, conversion, bands, weight = input_side(runs, frf)
        if_rest = {mode: future.result() for mode, future in rest.items()}
    cycle = lo["cycle"]
    rf = bands["rf"]

    figures = {"z_if_side_ohm": lo["if"]["lin"]["z_switching"], "buf_gain_db": lo["if"]["lin"]["buf_gain_db"],
               "y_pair_re_ms": 0.5 * (lo["admittance"][0].real + lo["admittance"][1].real) * 1e3,
               "y_pair_im_ms": 0.5 * (lo["admittance"][0].imag + lo["admittance"][1].imag) * 1e3,
               "eta": conversion["eta"],
               "g_conv_ms": 0.5 * (abs(conversion["a"]) + abs(conversion["b"])) * 1e3,
               "g_conv_replica_ms": sum(lo["replica"]) * 1e3,
               "k_re": weight.real, "k_im": weight.imag}
    figures.update(balun_figures(rf))
    pad, node_b = rf["network"].base
    current = abs(conversion_current(conversion["a"], conversion["b"], node_b / pad))
    for mode in MODES:
        figures[f"cg_model_{mode}_db"] = 20 * math.log10(lo["if"][mode]["transfer"] * current)
    figures.update(tail_transfers(lo, conversion, bands, weight))

    large, gain_curve, curves = compression_block(switch, cycle, rf["network"], lo["if"]["lin"]["transfer"])
    figures.update(large)

    for mode in MODES:
        budget = noise_budget(bands, conversion, density, lo["if"][mode], if_rest[mode])
        figures.update(noise_figures(budget, mode))
    figures["nf_ssb_db"] = max(figures["nf_ssb_lin_db"], figures["nf_ssb_gain_db"])
    figures["cg_model_db"] = figures["cg_model_lin_db"]
    return figures, gain_curve, curves


def transistor_gains(runs, frf):
    """Conversion gain of the whole mixer in each mode, as the conv bench reads it."""
    folder, _ = runs.deck("conv")
    conv = conv_figures(read_wrdata(folder / "conv.txt", CONV_COLUMNS), frf)
    return conv["cg_lin_db"], conv["cg_gain_db"]


FIRST = ("cg_model_db", "cg_transistor_db", "cg_err_db", "cg_err_signed_db", "cg_model_gain_db",
         "cg_transistor_gain_db", "cg_err_gain_db", "iip3_dbm", "p1db_model_dbm", "nf_ssb_db",
         "nf_ssb_lin_db", "nf_ssb_gain_db")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    root = Path.cwd()
    try:
        workdir, header, netlist, frf = command_environment()
        runs = Runs(root, workdir, header, netlist)
        # The whole mixer's conversion needs nothing from the blocks, so it runs
        # beside them: the bench's wall time is the longer of the two.
        with ThreadPoolExecutor(max_workers=1) as pool:
            transistor = pool.submit(transistor_gains, runs, frf)
            figures, gain_curve, curves = model(runs, frf)
            figures["cg_transistor_db"], figures["cg_transistor_gain_db"] = transistor.result()
    except (MeasureError, RuntimeError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    error = figures["cg_model_db"] - figures["cg_transistor_db"]
    figures["cg_err_db"] = abs(error)
    figures["cg_err_signed_db"] = error
    figures["cg_err_gain_db"] = abs(figures["cg_model_gain_db"] - figures["cg_transistor_gain_db"])
    for name, header, rows in (("model_gain.csv", "pin_dbm,cg_db", gain_curve),
                               ("model_curves.csv", "pin_dbm,cg_db,fund_dbm,im3_dbm", curves)):
        with open(workdir / name, "w") as out:
            out.write(header + "\n")
            for row in rows:
                out.write(",".join(f"{value:.4f}" for value in row) + "\n")
    for name in FIRST:
        print(f"{name} = {figures.pop(name):.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
