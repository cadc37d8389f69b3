"""Figures of the conv bench: conversion gain, S11, balun error, supply and RF pad in each mode."""

import sys

import numpy as np

from okemix import post
from okemix.spectrum import MeasureError, db, dominance_db, read_wrdata, tone, wrap_deg
from okemix.sparam import s11_db

FIF = 374e6
WINDOW = 10 / FIF
WINDOWS = {"lin": 30e-9, "gain": 77e-9}  # window starts, as timed in bench/conv.spice
COLUMNS = ["time", "v(port)", "v(xboard.xrf.emf)", "v(rfa)", "v(xdut.rfb)", "v(vss_die)",
           "v(outp)", "v(outn)", "v(vdd)", "i(vdd)", "i(l.xboard.xrf.lrf)"]
SOURCE_OHM = 50.0


def balun_error(v_a, v_b):
    """Signed amplitude (dB) and phase (deg from 180) error of node B against node A."""
    ratio = v_b / v_a
    return db(ratio), wrap_deg(np.degrees(np.angle(ratio)) - 180.0)


def worst_high(values):
    """The largest value, for figures held to a maximum."""
    return max(values)


def worst_low(values):
    """The smallest value, for figures held to a minimum."""
    return min(values)


def worst_magnitude(values):
    """The signed value of largest magnitude."""
    return max(values, key=abs)


def mode_figures(data, frf, start):
    stop = start + WINDOW
    t = data["time"]
    # source nodes against die VSS, which moves on its bond wires
    die_vss = data["v(vss_die)"]
    v_rfa = tone(t, data["v(rfa)"] - die_vss, frf, start, stop)
    v_rfb = tone(t, data["v(xdut.rfb)"] - die_vss, frf, start, stop)
    out = data["v(outp)"] - data["v(outn)"]
    v_if = tone(t, out, FIF, start, stop)
    v_port = tone(t, data["v(port)"], frf, start, stop)
    v_emf = tone(t, data["v(xboard.xrf.emf)"], frf, start, stop)
    i_wire = tone(t, data["i(l.xboard.xrf.lrf)"], frf, start, stop)
    if abs(v_rfa) == 0 or abs(v_emf - v_port) == 0 or abs(i_wire) == 0:
        raise MeasureError("no RF signal at the pad")
    z_in = SOURCE_OHM * v_port / (v_emf - v_port)
    z_pad = v_rfa / i_wire
    amp, phase = balun_error(v_rfa, v_rfb)
    inside = (t >= start) & (t <= stop)
    power = -np.mean(data["v(vdd)"][inside] * data["i(vdd)"][inside])
    current = -np.mean(data["i(vdd)"][inside])
    offset = np.mean(out[inside])
    return {
        "cg_db": db(v_if / v_rfa),
        "s11_db": s11_db(frf, z_in, SOURCE_OHM),
        "if_dominance_db": dominance_db(t, out, FIF, start, stop),
        "balun_amp": amp,
        "balun_phase": phase,
        "p_mw": power * 1e3,
        "i_ma": current * 1e3,
        "z_pad": z_pad,
        "offset_mv": offset * 1e3,
    }


def figures(data, frf):
    lin = mode_figures(data, frf, WINDOWS["lin"])
    gain = mode_figures(data, frf, WINDOWS["gain"])
    amp = worst_magnitude([lin["balun_amp"], gain["balun_amp"]])
    phase = worst_magnitude([lin["balun_phase"], gain["balun_phase"]])
    return {
        "cg_lin_db": lin["cg_db"],
        "cg_gain_db": gain["cg_db"],
        "cg_step_db": gain["cg_db"] - lin["cg_db"],
        "s11_lin_db": lin["s11_db"],
        "s11_gain_db": gain["s11_db"],
        "s11_db": worst_high([lin["s11_db"], gain["s11_db"]]),
        "if_dominance_lin_db": lin["if_dominance_db"],
        "if_dominance_gain_db": gain["if_dominance_db"],
        "if_dominance_db": worst_low([lin["if_dominance_db"], gain["if_dominance_db"]]),
        "balun_amp_err_db": abs(amp),
        "balun_phase_err_deg": abs(phase),
        "balun_amp_signed_db": amp,
        "balun_phase_signed_deg": phase,
        "p_lin_mw": lin["p_mw"],
        "if_offset_lin_mv": lin["offset_mv"],
        "if_offset_gain_mv": gain["offset_mv"],
        "p_gain_mw": gain["p_mw"],
        "i_lin_ma": lin["i_ma"],
        "i_gain_ma": gain["i_ma"],
        "z_pad_lin_re_ohm": lin["z_pad"].real,
        "z_pad_lin_im_ohm": lin["z_pad"].imag,
        "z_pad_gain_re_ohm": gain["z_pad"].real,
        "z_pad_gain_im_ohm": gain["z_pad"].imag,
    }


def main(argv=None):
    return post.run(argv, __doc__, "conv.txt", COLUMNS, figures, 4)


if __name__ == "__main__":
    sys.exit(main())
