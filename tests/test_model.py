import math

import numpy as np
import pytest

from okemix import model
from okemix.spectrum import MeasureError

# IDEAL SQUARE-LAW PAIR
# Overdrive 0.14 V at balance, 0.4 V peak differential LO, tail held.
K = 0.05
THRESHOLD = 0.5
OVERDRIVE = 0.14
VDD = 1.2
TAIL = 2 * K * OVERDRIVE ** 2


def square_current(gate, source):
    return K * np.maximum(gate - source - THRESHOLD, 0.0) ** 2


def square_conductance(gate, source):
    return 2 * K * np.maximum(gate - source - THRESHOLD, 0.0)


def lo_pair(phases=2048, peak=0.4):
    theta = 2 * np.pi * (np.arange(phases) + 0.5) / phases
    gate_p = VDD + peak / 2 * np.cos(theta)
    gate_n = VDD - peak / 2 * np.cos(theta)
    return theta, gate_p, gate_n


def test_square_law_pair_converts_at_068_not_097():
    theta, gate_p, gate_n = lo_pair()
    source = model.held_source(square_current, gate_p, gate_n, TAIL)
    coefficient = model.conversion_coefficient(square_conductance, theta, gate_p, gate_n, source)
    balance = 2 * square_conductance(VDD, VDD - THRESHOLD - OVERDRIVE)
    assert model.efficiency(coefficient, balance) == pytest.approx(0.68, abs=0.01)

    # the large-signal steering curve reads far higher, which is why it is not used
    steering = model.fundamental(theta, square_current(gate_p, source) - square_current(gate_n, source))
    assert abs(steering) / (4 / np.pi * TAIL) == pytest.approx(0.97, abs=0.015)


def test_fully_switched_pair_gives_071():
    theta, gate_p, gate_n = lo_pair(peak=2.0)
    source = model.held_source(square_current, gate_p, gate_n, TAIL)
    coefficient = model.conversion_coefficient(square_conductance, theta, gate_p, gate_n, source)
    balance = 2 * square_conductance(VDD, VDD - THRESHOLD - OVERDRIVE)
    assert model.efficiency(coefficient, balance) == pytest.approx(1 / math.sqrt(2), abs=0.01)


# TAIL-HELD COMPRESSION
# With hard switching one device carries the tail. Holding its mean current
# over the RF cycle gives (Vov - s)^2 = Vov^2 - a^2/2, so the IF current is
# (4/pi) K a sqrt(Vov^2 - a^2/2), a cubic term of -a^2/(4 Vov^2) at small a.

def hard_pair(phases=1024):
    theta = 2 * np.pi * (np.arange(phases) + 0.5) / phases
    on = np.cos(theta) > 0
    gate_p = np.where(on, VDD, -1.0)
    gate_n = np.where(on, -1.0, VDD)
    source = np.full(phases, VDD - THRESHOLD - OVERDRIVE * math.sqrt(2))
    return theta, gate_p, gate_n, source


def tail_held(amplitude):
    overdrive = OVERDRIVE * math.sqrt(2)
    return 4 / np.pi * K * amplitude * np.sqrt(overdrive ** 2 - amplitude ** 2 / 2)


@pytest.mark.parametrize("amplitude", [0.01, 0.05, 0.1])
def test_tail_held_pair_follows_its_closed_form(amplitude):
    theta, gate_p, gate_n, source = hard_pair()
    phasor, admittance, shift = model.pair_large_signal(
        square_current, theta, gate_p, gate_n, source, amplitude, rf_phases=256)
    assert abs(phasor) == pytest.approx(tail_held(amplitude), rel=2e-3)
    assert shift > 0


def test_im3_of_a_known_cubic():
    linear, cubic, amplitude = 2.0, -0.5, 0.05

    # a single tone through y = linear x + cubic x^3 comes out at this amplitude
    def response(a):
        return linear * a + 3 / 4 * cubic * a ** 3

    first, third = model.two_tone(response, amplitude)
    assert first == pytest.approx(linear * amplitude + 9 / 4 * cubic * amplitude ** 3, rel=1e-6)
    assert third == pytest.approx(3 / 4 * abs(cubic) * amplitude ** 3, rel=1e-6)


def test_im3_of_the_tail_held_pair():
    overdrive = OVERDRIVE * math.sqrt(2)
    amplitude = 0.01
    first, third = model.two_tone(tail_held, amplitude)
    # the cubic whose single-tone response matches the closed form at small amplitude
    linear = 4 / np.pi * K * overdrive
    cubic = -linear / (3 * overdrive ** 2)
    assert third / first == pytest.approx(3 / 4 * abs(cubic) * amplitude ** 2 / linear, rel=0.02)
    intercept = model.intercept_dbm(-20.0, first, third)
    assert intercept == pytest.approx(-20.0 + 10 * math.log10(first / third), abs=1e-9)


def test_compression_point_is_interpolated():
    levels = np.array([-30.0, -10.0, -5.0, 0.0])
    gains = np.array([5.0, 4.8, 4.5, 3.5])
    assert model.compression_dbm(levels, gains, gains[0]) == pytest.approx(-2.5)
    with pytest.raises(model.ModelError):
        model.compression_dbm(levels[:3], gains[:3], gains[0])


# NOISE REFERRAL

def test_noise_figure_of_a_known_resistor():
    kt4 = 4 * 1.380649e-23 * 300.0
    gain = 3.0
    source = kt4 * 50.0 * gain ** 2
    resistor = kt4 * 50.0 * gain ** 2
    assert model.noise_figure_db(source, 0.0, resistor) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert model.noise_figure_db(source, source, 0.0) == pytest.approx(10 * math.log10(2), abs=1e-9)
    third = kt4 * 100.0 * gain ** 2
    assert model.noise_figure_db(source, 0.0, third) == pytest.approx(10 * math.log10(3), abs=1e-9)


# COUPLED NODES (design review R17)
# A tail's current at RFA reaches the IF through both pairs, weighted by the
# node voltages it makes at RFA and RFB.

def test_coupled_nodes_with_a_ratio_of_minus_one_give_four_times_the_tail_term():
    coefficient = 0.02 * np.exp(0.3j)
    weight = model.coupling(coefficient, coefficient)
    single = model.injection_transfer(coefficient, weight, np.array([15.0 + 4j, 0.0]))
    coupled = model.injection_transfer(coefficient, weight, np.array([15.0 + 4j, -(15.0 + 4j)]))
    assert coupled ** 2 == pytest.approx(4 * single ** 2, rel=1e-12, abs=0)


def test_coupled_nodes_with_a_ratio_of_zero_give_the_single_node_term():
    coefficient_a, coefficient_b = 0.02 * np.exp(0.3j), 0.018 * np.exp(-0.2j)
    z_node = 15.0 + 4j
    weight = model.coupling(coefficient_a, coefficient_b)
    assert model.injection_transfer(coefficient_a, weight, np.array([z_node, 0.0])) == pytest.approx(
        abs(coefficient_a) * abs(z_node) / 2)


def test_coupling_reproduces_the_signal_path():
    coefficient_a, coefficient_b = 0.02 * np.exp(0.3j), 0.018 * np.exp(-0.2j)
    beta = 0.9 * np.exp(1j * np.radians(172))
    weight = model.coupling(coefficient_a, coefficient_b)
    assert model.injection_transfer(coefficient_a, weight, np.array([1.0, beta])) == pytest.approx(
        abs(model.conversion_current(coefficient_a, coefficient_b, beta)))


def old_pair_noise(conductance_1, conductance_2, noise_1, noise_2, node_admittance):
    """The single-node switch term that the estimate held before R17."""
    share = (conductance_1 - conductance_2) / (conductance_1 + conductance_2 + node_admittance)
    return np.mean(np.abs(1 - share) ** 2 * noise_1 + np.abs(1 + share) ** 2 * noise_2)


def switch_case():
    theta = 2 * np.pi * (np.arange(64) + 0.5) / 64
    on = 0.02 * (1 + np.cos(theta)) + 1e-4
    off = 0.02 * (1 - np.cos(theta)) + 1e-4
    conductance = {"a1": on, "a2": off, "b1": 0.9 * on, "b2": 0.9 * off}
    density = {"a1": 2e-23 * on / 0.04, "a2": 2e-23 * off / 0.04,
               "b1": 1.8e-23 * on / 0.04, "b2": 1.8e-23 * off / 0.04}
    return conductance, density


def test_switch_term_with_uncoupled_nodes_is_the_old_figure():
    conductance, density = switch_case()
    y_a, y_b = 0.03 - 0.01j, 0.025 + 0.005j
    coupled = model.switch_noise(conductance, density, np.diag([y_a, y_b]))
    old = (old_pair_noise(conductance["a1"], conductance["a2"], density["a1"], density["a2"], y_a)
           + old_pair_noise(conductance["b1"], conductance["b2"], density["b1"], density["b2"], y_b))
    assert coupled == pytest.approx(old, rel=1e-9, abs=0)


def test_switch_term_changes_with_the_coupling():
    conductance, density = switch_case()
    uncoupled = model.switch_noise(conductance, density, np.diag([0.03, 0.03]))
    # a strong mutual admittance ties node B to node A, and pair B then converts
    # node A's noise voltage against pair A: 1.61 times the uncoupled term
    tied = np.array([[0.03 + 0.5, -0.5], [-0.5, 0.03 + 0.5]])
    assert model.switch_noise(conductance, density, tied) / uncoupled == pytest.approx(1.605, abs=0.01)


def test_rf_side_elements_fall_in_their_groups():
    names = {"onoise_r.xrf.rrf": "source", "onoise_r.xrf.rrf_w": "bond", "onoise_r.xrf.rsh": "match",
             "onoise_r.xtnet.rt2": "coils", "onoise_r.rw_ta": "straps", "onoise.m.xbias.xm1.msky": "tails",
             "onoise_d.xrf.xdesd_n.d0": "esd", "onoise_r.xsupply.rv1_w": "bond", "onoise_r.elsewhere": "other"}
    for name, group in names.items():
        assert model.rf_group(name) == group


def test_element_noise_sums_squares_without_parts(cases):
    values = model.read_noise(cases / "model_noise.txt")
    noise = model.element_noise(values)
    assert set(noise) == {"onoise_r.xdut.xtank.x1", "onoise.m.xdut.xquad.x0.msky130_fd_pr__nfet_01v8"}
    nodes, output = model.if_side(noise)
    assert nodes == pytest.approx(9e-18)
    assert output == 0


def test_buffer_and_load_noise_is_kept_apart_from_the_if_nodes():
    noise = {"onoise_r.xdut.xtank.x14.x0.rbody": 2e-18, "onoise_r.xboard.xif.rifp": 1e-18,
             "onoise.m.xdut.xbuf.xmsp.msky130_fd_pr__nfet_01v8_lvt": 4e-18,
             "onoise_r.xboard.xload.rlp": 5e-19, "onoise.m.xdut.xquad.x0.msky130_fd_pr__nfet_01v8": 7e-18}
    nodes, output = model.if_side(noise)
    assert nodes == pytest.approx(3e-18)
    assert output == pytest.approx(4.5e-18)


# BLOCK DATA

def test_garbled_input_network_noise_fails(tmp_path):
    path = tmp_path / "model_ac_noise_rf.txt"
    path.write_text("onoise_spectrum = 2.0e-09\nonoise_r.xrf.rrf = 1.0e-09\nonoise_r.xtnet.rt1 = 1.0e-09\n")
    with pytest.raises(model.ModelError):
        model.element_noise(model.read_noise(path))
    path.write_text("onoise_spectrum = 2.0e-09\nonoise_r.xrf.rrf = 2.0e-0#9\n")
    with pytest.raises(model.ModelError):
        model.read_noise(path)


def test_garbled_switch_curves_fail(cases):
    with pytest.raises(model.ModelError):
        model.read_switch(cases / "model_switch_garbled.txt")


def test_missing_block_data_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_switch(tmp_path / "model_switch_dc.txt")
    with pytest.raises(model.ModelError):
        model.read_noise(tmp_path / "model_noise.txt")
    with pytest.raises(model.ModelError):
        model.read_echo("noise 1.0\nnoise 1.1 2e-13\n", "noise")
    with pytest.raises(model.ModelError):
        model.read_echo("no such lines\n", "tail")


def test_incomplete_grid_fails(tmp_path):
    path = tmp_path / "model_switch_dc.txt"
    rows = [" v(gate) v(src) i(vdp)"] + [f" {g} {s} -1e-3" for g in (0.8, 0.9, 1.0, 1.1)
                                         for s in (0.0, 0.1, 0.2, 0.3)][:-1]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(model.ModelError):
        model.read_switch(path)


def test_curves_refuse_to_extrapolate():
    gate = np.linspace(0.8, 1.6, 9)
    source = np.linspace(0.0, 1.0, 11)
    switch = model.Switch(gate, source, np.outer(gate, 1 - source))
    with pytest.raises(model.ModelError):
        switch.current(np.array([1.7]), np.array([0.5]))


def test_no_environment_prints_no_figure(capsys, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_FRF"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert capsys.readouterr().out == ""


def test_model_error_is_a_measure_error():
    assert issubclass(model.ModelError, MeasureError)
