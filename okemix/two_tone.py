"""Two-tone intermodulation at the load in linear mode: IF tones, IM3 and IIP3."""

import os
import sys

from okemix import post
from okemix.spectrum import MeasureError, dbm_into, tone

FIF = 374e6
SPACING = 20e6  # as set in bench/two_tone.spice
PIN_DBM = -20.0  # available power per tone, as set in bench/two_tone.spice unless --at ptone
WINDOW = (40e-9, 540e-9)  # as timed in bench/two_tone.spice
COLUMNS = ["time", "v(outp)", "v(outn)"]
LOAD_OHM = 2000.0  # 1 kohm a side
FLOOR_MARGIN_DB = 20.0


def lines(frf):
    """IF frequencies of the two tones, their third-order products and two empty bins."""
    flo = frf - FIF
    low = frf - SPACING / 2 - flo
    high = frf + SPACING / 2 - flo
    return {
        "fund_low": low,
        "fund_high": high,
        "im3_low": 2 * low - high,
        "im3_high": 2 * high - low,
        "floor_low": low - SPACING / 2,
        "floor_high": high + SPACING / 2,
    }


def tone_dbm():
    """Available power per tone: the deck's, or the level that signoff set with --at ptone."""
    value = os.environ.get("SIGNOFF_PTONE", PIN_DBM)
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"SIGNOFF_PTONE is not a number: {value!r}") from None


def figures(data, frf, pin_dbm=PIN_DBM):
    """Tone powers into the differential load, IM3 in dBc and IIP3 in dBm, each side and worst."""
    start, stop = WINDOW
    time = data["time"]
    out = data["v(outp)"] - data["v(outn)"]
    power = {name: dbm_into(tone(time, out, freq, start, stop), LOAD_OHM)
             for name, freq in lines(frf).items()}

    # the floor must sit well under the products, or they read the floor
    floor = max(power["floor_low"], power["floor_high"])
    if min(power["fund_low"], power["fund_high"]) - floor < FLOOR_MARGIN_DB:
        raise MeasureError(f"no IF tones: the fundamentals are within {FLOOR_MARGIN_DB:g} dB "
                           f"of the floor ({floor:.1f} dBm)")
    margin = min(power["im3_low"], power["im3_high"]) - floor
    if margin < FLOOR_MARGIN_DB:
        print(f"note: IM3 stands only {margin:.1f} dB over the measurement floor, "
              f"so IM3 and IIP3 are not reliable")

    im3_low = power["im3_low"] - power["fund_low"]
    im3_high = power["im3_high"] - power["fund_high"]
    iip3_low = pin_dbm - im3_low / 2
    iip3_high = pin_dbm - im3_high / 2
    return {
        "fund_low_dbm": power["fund_low"],
        "fund_high_dbm": power["fund_high"],
        "im3_low_dbm": power["im3_low"],
        "im3_high_dbm": power["im3_high"],
        "floor_dbm": floor,
        "im3_low_dbc": im3_low,
        "im3_high_dbc": im3_high,
        "im3_dbc": max(im3_low, im3_high),
        "floor_dbc": floor - max(power["fund_low"], power["fund_high"]),
        "floor_margin_db": margin,
        "iip3_low_dbm": iip3_low,
        "iip3_high_dbm": iip3_high,
        "iip3_dbm": min(iip3_low, iip3_high),
    }


def main(argv=None):
    return post.run(argv, __doc__, "two_tone.txt", COLUMNS,
                    lambda data, frf: figures(data, frf, tone_dbm()), 3)


if __name__ == "__main__":
    sys.exit(main())
