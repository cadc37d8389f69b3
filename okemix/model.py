"""OKEMIX model: conversion gain, compression, IM3, balun and noise from block runs."""

import argparse
import math
import re
import sys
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


def image_current(coefficient_a, coefficient_b, beta):
    """The same for a tone at the image, LO less IF, which converts conjugated."""
    return -(coefficient_a - np.conj(beta) * coefficient_b) / 2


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

    def node_admittance(self):
        """Driving-point admittance at RFA and RFB, everything attached."""
        return 1 / self.impedance[0, 0], 1 / self.impedance[1, 1]


# NOISE

def pair_noise(conductance_1, conductance_2, noise_1, noise_2, tail_noise, node_admittance):
    """Differential drain-current noise of one pair, averaged over the LO cycle.

    At each LO phase the switch noise splits between the two switches and the
    source network's admittance, and the tail's noise reaches the output as the
    pair's imbalance. The noise is taken white over the bands the LO folds in.
    """
    share = (conductance_1 - conductance_2) / (conductance_1 + conductance_2 + node_admittance)
    density = (np.abs(1 - share) ** 2 * noise_1 + np.abs(1 + share) ** 2 * noise_2
               + np.abs(share) ** 2 * tail_noise)
    return float(np.mean(density))


def noise_figure_db(signal_noise, image_noise, added_noise):
    """SSB noise figure: all output noise over the source's share in the signal band."""
    if signal_noise <= 0:
        raise ModelError("no source noise reaches the output")
    return 10 * math.log10((signal_noise + image_noise + added_noise) / signal_noise)


# IF-SIDE NOISE SOURCES
# Everything on the IF side of the quad. The quad, the tail sinks and the RF
# side are modelled switching, so their at-rest noise is left out.
RF_SIDE = ("xdut.xquad.", "xdut.xtnet.", "xboard.xrf.", "xdut.xbias.", "xdut.rw_t", "rda", "rdb")


def if_side(noise):
    return sum(value for name, value in noise.items()
               if not any(part in name for part in RF_SIDE))


# RUNS

class Runs:
    def __init__(self, root, workdir, header, netlist):
        self.root, self.workdir, self.header, self.netlist = root, workdir, header, netlist

    def deck(self, name, params=None):
        folder = self.workdir / name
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
INJECTION_START = 30e-9   # as bench/model_lo.spice
INJECTION_AMPS = 20e-6
PROBE_SIEMENS = 1e-3      # as bench/model_ac.spice
REPLICA_VOLTS = 1e-3      # as bench/model_lo.spice
SMALL_VOLTS = 1e-3        # RF amplitude for the small-signal input admittance


def model(runs, frf):
    flo = frf - FIF
    temp = header_value(runs.header, r"^\.temp\s+(\S+)", ".temp")
    kt4 = 4 * BOLTZMANN * (temp + 273.15)
    figures = {}

    # LO cycle with the quad in circuit, then the IF node it loads
    folder, _ = runs.deck("model_lo")
    data = read_wrdata(folder / "model_lo.txt", LO_NAMES)
    cycle = lo_cycle(data, flo, INJECTION_START)
    theta = cycle["theta"]
    gp, gn, va, vb = cycle["gate_p"], cycle["gate_n"], cycle["source_a"], cycle["source_b"]
    window = (INJECTION_START, INJECTION_START + 20 / FIF)
    if_node = tone(data["time"], data["v(ifp)"] - data["v(ifn)"], FIF, *window)
    if_load = tone(data["time"], data["v(outp)"] - data["v(outn)"], FIF, *window)
    # the run pushes the current into IFP and draws it from IFN, so (i_p - i_n) is -2 I
    transfer = abs(if_load) / (2 * INJECTION_AMPS)
    z_switching = abs(if_node) / (2 * INJECTION_AMPS)
    figures["z_if_side_ohm"] = z_switching
    figures["buf_gain_db"] = 20 * math.log10(abs(if_load / if_node))

    # each pair's RF input admittance and IF current from the replicas
    time = data["time"]
    tone_phasor = REPLICA_VOLTS * np.exp(1j * (2 * np.pi * frf * window[0] - np.pi / 2))
    rest = data["i(vrest_p)"] - data["i(vrest_n)"]
    admittance, replica_current = [], []
    for node in ("a", "b"):
        source = tone(time, data[f"i(vtone_{node})"], frf, *window)
        drains = data[f"i(vtone_{node}_p)"] - data[f"i(vtone_{node}_n)"] - rest
        admittance.append(source / tone_phasor)
        replica_current.append(abs(tone(time, drains, FIF, *window)) / REPLICA_VOLTS)
    figures["y_pair_re_ms"] = 0.5 * (admittance[0].real + admittance[1].real) * 1e3
    figures["y_pair_im_ms"] = 0.5 * (admittance[0].imag + admittance[1].imag) * 1e3

    # switch curves and noise at this corner
    source_mean = 0.5 * (va.mean() + vb.mean())
    folder, log = runs.deck("model_switch", {"vsource": f"{source_mean:.5f}"})
    switch = read_switch(folder / "model_switch_dc.txt")
    channel = read_echo(log, "noise")
    if channel.shape[1] != 2:
        raise ModelError("noise lines need a gate voltage and a density")
    tail_noise = float(read_echo(log, "tail")[0, 0]) ** 2

    def switch_noise(gate, source):
        # two switches on the port in the run, at the mean source voltage
        equivalent = np.clip(gate - source + source_mean, channel[0, 0], channel[-1, 0])
        return np.interp(equivalent, channel[:, 0], channel[:, 1]) ** 2 / 2

    # conversion transconductance with the tail held
    coefficient_a = conversion_coefficient(switch.source_conductance, theta, gp, gn, va)
    coefficient_b = conversion_coefficient(switch.source_conductance, theta, gp, gn, vb)
    conductance = {
        "a1": switch.source_conductance(gp, va), "a2": switch.source_conductance(gn, va),
        "b1": switch.source_conductance(gp, vb), "b2": switch.source_conductance(gn, vb),
    }
    mean_a = float(np.mean(conductance["a1"] + conductance["a2"]))
    mean_b = float(np.mean(conductance["b1"] + conductance["b2"]))
    gate_rest = float(np.mean(cycle["vdd"]))
    balance = []
    for source in (va, vb):
        tail = float(np.mean(switch.current(gp, source) + switch.current(gn, source)))
        rest = held_source(switch.current, [gate_rest], [gate_rest], tail, *switch.source_range)[0]
        balance.append(2 * switch.source_conductance(gate_rest, rest))
    figures["eta"] = efficiency(coefficient_a, balance[0])
    figures["g_conv_ms"] = 0.5 * (abs(coefficient_a) + abs(coefficient_b)) * 1e3
    figures["g_conv_replica_ms"] = (replica_current[0] + replica_current[1]) * 1e3
    figures["g_source_ms"] = 0.5 * (mean_a + mean_b) * 1e3

    # input network, each pair as its switching admittance
    omega = 2 * np.pi * frf
    tails = [float(np.mean(switch.current(gp, source) + switch.current(gn, source)))
             for source in (va, vb)]
    folder, _ = runs.deck("model_ac", {
        "gpair_a": f"{admittance[0].real:.6e}", "cpair_a": f"{max(admittance[0].imag, 0) / omega:.6e}",
        "gpair_b": f"{admittance[1].real:.6e}", "cpair_b": f"{max(admittance[1].imag, 0) / omega:.6e}",
        "vsource": f"{source_mean:.5f}", "itail": f"{0.5 * sum(tails):.6e}"})
    networks = {}
    for band in ("rf", "image"):
        nodes = []
        for probe in range(3):
            run = read_columns(folder / f"model_ac_{band}_{probe}.txt", AC_NAMES)
            vss = run["v(vss_die)"][0]
            emf = run["v(xrf.emf)"][0]
            nodes.append(((run["v(rfa)"][0] - vss) / emf, (run["v(rfb)"][0] - vss) / emf))
            if band == "rf" and probe == 0:
                pad_current = run["l.xrf.lrf#branch"][0] / emf
        networks[band] = InputNetwork(*nodes, PROBE_SIEMENS)
    network = networks["rf"]
    pad, node_b = network.base
    beta = node_b / pad
    z_pad = pad / pad_current
    figures["balun_amp_err_db"] = abs(20 * math.log10(abs(beta)))
    figures["balun_phase_err_deg"] = abs(abs(math.degrees(np.angle(beta))) - 180)
    figures["pad_re_ohm"] = z_pad.real
    figures["pad_im_ohm"] = z_pad.imag

    gain = transfer * abs(conversion_current(coefficient_a, coefficient_b, beta))
    figures["cg_model_db"] = 20 * math.log10(gain)

    # compression and IM3, each pair's tail held and the pads loaded by the pairs
    def pair(source, amplitude):
        return pair_large_signal(switch.current, theta, gp, gn, source, amplitude,
                                 limits=switch.source_range)

    small_a = pair(va, SMALL_VOLTS)[1]
    small_b = pair(vb, SMALL_VOLTS)[1]

    def output(level_emf):
        voltages = network.voltages() * level_emf
        for _ in range(8):
            pair_a = pair(va, abs(voltages[0]))
            pair_b = pair(vb, abs(voltages[1]))
            updated = network.voltages(pair_a[1] - small_a, pair_b[1] - small_b) * level_emf
            if np.max(np.abs(updated - voltages)) < 1e-6 * np.max(np.abs(updated)):
                voltages = updated
                break
            voltages = updated
        total = (pair_a[0] * np.exp(1j * np.angle(voltages[0]))
                 - pair_b[0] * np.exp(1j * np.angle(voltages[1])))
        return transfer * abs(total)

    # levels to 6 dB past the 1 dB point, for two tones there, or as far as the
    # DC curves reach once the gain is 1 dB down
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
    levels, gains = np.array(levels), np.array(gains)
    figures["p1db_model_dbm"] = compression_dbm(levels, gains, gains[0])

    emf_table = np.array([emf_amplitude(level) for level in levels])
    gain_spline = CubicSpline(np.concatenate(([0.0], emf_table)),
                              np.concatenate(([10 ** (gains[0] / 20)], 10 ** (gains / 20))))

    def response(emf):
        if np.max(emf) > emf_table[-1]:
            raise ModelError("two-tone envelope beyond the compression table")
        return emf * gain_spline(emf)

    first, third = two_tone(response, emf_amplitude(TWO_TONE_DBM))
    figures["iip3_dbm"] = intercept_dbm(TWO_TONE_DBM, first, third)
    figures["im3_dbc"] = 20 * math.log10(third / first)

    curves = []
    for level, level_gain in zip(levels, gains):
        if 2 * emf_amplitude(level) > emf_table[-1]:
            break
        first, third = two_tone(response, emf_amplitude(level))
        # tone power into the differential 2 kohm of the load
        curves.append((level, level_gain, 10 * math.log10(first ** 2 / 4e3 / 1e-3),
                       10 * math.log10(third ** 2 / 4e3 / 1e-3)))

    # noise, referred to the source as an SSB figure
    source_density = kt4 * SOURCE_OHM
    signal_noise = source_density * gain ** 2 * abs(pad) ** 2
    image_pad = networks["image"].base[0]
    image_beta = networks["image"].base[1] / image_pad
    image = transfer * abs(image_current(coefficient_a, coefficient_b, image_beta))
    image_noise = source_density * image ** 2 * abs(image_pad) ** 2
    folder, _ = runs.deck("model_if")
    if_run = read_columns(folder / "model_if.txt", ["v(ifp)", "v(ifn)"])
    z_rest = abs(if_run["v(ifp)"][0] - if_run["v(ifn)"][0]) / 2
    if_noise = if_side(element_noise(read_noise(folder / "model_noise.txt")))
    if_noise *= (z_switching / z_rest) ** 2
    node_a, node_b = network.node_admittance()
    switching = (pair_noise(conductance["a1"], conductance["a2"], switch_noise(gp, va),
                            switch_noise(gn, va), tail_noise, node_a - admittance[0])
                 + pair_noise(conductance["b1"], conductance["b2"], switch_noise(gp, vb),
                              switch_noise(gn, vb), tail_noise, node_b - admittance[1]))
    switch_out = switching * transfer ** 2
    total = signal_noise + image_noise + if_noise + switch_out
    figures["nf_ssb_db"] = noise_figure_db(signal_noise, image_noise, if_noise + switch_out)
    figures["noise_if_share"] = if_noise / total
    figures["noise_switch_share"] = switch_out / total
    figures["noise_image_share"] = image_noise / total
    return figures, list(zip(levels, gains)), curves


def transistor_gain(runs, frf):
    """Linear-mode conversion gain of the whole mixer, as the conv bench reads it."""
    folder, _ = runs.deck("conv")
    return conv_figures(read_wrdata(folder / "conv.txt", CONV_COLUMNS), frf)["cg_lin_db"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    root = Path.cwd()
    try:
        workdir, header, netlist, frf = command_environment()
        runs = Runs(root, workdir, header, netlist)
        figures, gain_curve, curves = model(runs, frf)
        figures["cg_transistor_db"] = transistor_gain(runs, frf)
    except (MeasureError, RuntimeError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    error = figures["cg_model_db"] - figures["cg_transistor_db"]
    figures["cg_err_db"] = abs(error)
    figures["cg_err_signed_db"] = error
    for name, header, rows in (("model_gain.csv", "pin_dbm,cg_db", gain_curve),
                               ("model_curves.csv", "pin_dbm,cg_db,fund_dbm,im3_dbm", curves)):
        with open(workdir / name, "w") as out:
            out.write(header + "\n")
            for row in rows:
                out.write(",".join(f"{value:.4f}" for value in row) + "\n")
    for name in ("cg_model_db", "cg_transistor_db", "cg_err_db", "cg_err_signed_db", "iip3_dbm",
                 "p1db_model_dbm", "nf_ssb_db"):
        print(f"{name} = {figures.pop(name):.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
