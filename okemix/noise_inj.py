"""Injection against the model: a current at tail A's drain or at the RF port, at fRF and the image.

The model's transfer from a current into tail A's drain to the IF line
(okemix.model.tail_transfers), and from a current into the RF port, which
stands for the source (okemix.model.source_transfers), against the whole
mixer's, in each mode, from four transients of bench/noise_inj.spice. Prints
each transfer, the error of each in dB, and the error of the tail's transfer
over the source's, which is what the noise figure rests on. Design review R17.
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from okemix import model
from okemix.conv import WINDOW, WINDOWS
from okemix.kit import command_environment
from okemix.spectrum import MeasureError, read_wrdata, tone

INJECTION_AMPS = 100e-6   # iinj and isrc in bench/noise_inj.spice


# V_load / I_inj at the IF, over the conv bench's window of each mode
def transistor_transfers(data):
    out = data["v(outp)"] - data["v(outn)"]
    return {mode: abs(tone(data["time"], out, model.FIF, start, start + WINDOW)) / INJECTION_AMPS
            for mode, start in WINDOWS.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        workdir, header, netlist, frf = command_environment()
        runs = model.Runs(Path.cwd(), workdir, header, netlist)

        # The four injection runs need nothing from the model, so they run beside
        # its block runs, to keep the bench well inside its time-out in CI.
        cases = {(path, band): {"finj": f"{frequency:.6e}", **currents}
                 for band, frequency in (("rf", frf), ("image", frf - 2 * model.FIF))
                 for path, currents in (("tail", {"iinj": "100u", "isrc": "0"}),
                                        ("source", {"iinj": "0", "isrc": "100u"}))}
        with ThreadPoolExecutor(max_workers=len(cases)) as pool:
            futures = {case: pool.submit(runs.deck, "noise_inj", params, f"_{case[0]}_{case[1]}")
                       for case, params in cases.items()}
            lo, _, _, conversion, bands, weight = model.input_side(runs, frf)
            folders = {case: future.result()[0] for case, future in futures.items()}
        predicted = model.tail_transfers(lo, conversion, bands, weight)
        predicted.update(model.source_transfers(lo, conversion, bands, weight))

        figures = {}
        measured = {}
        for (path, band), folder in folders.items():
            data = read_wrdata(folder / "noise_inj.txt", ["time", "v(outp)", "v(outn)"])
            for mode, value in transistor_transfers(data).items():
                key = f"{path}_{band}_{mode}"
                measured[key] = value
                figures[f"inj_{key}_transistor_ohm"] = value
                figures[f"inj_{key}_model_ohm"] = predicted[f"{key}_ohm"]
                figures[f"inj_{key}_err_db"] = abs(20 * math.log10(predicted[f"{key}_ohm"] / value))

        # the tail's transfer over the source's, model against transistors
        for band in ("rf", "image"):
            for mode in model.MODES:
                tail, source = f"tail_{band}_{mode}", f"source_{band}_{mode}"
                ours = predicted[f"{tail}_ohm"] / predicted[f"{source}_ohm"]
                theirs = measured[tail] / measured[source]
                figures[f"inj_ratio_{band}_{mode}_err_db"] = abs(20 * math.log10(ours / theirs))
    except (MeasureError, RuntimeError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
