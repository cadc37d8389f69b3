import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from okemix_layout import TAP, box, label, main, mim, mos, res_high_po, strap, tap, via_stack  # noqa: E402


def check_mos(kind, w, l, nf):
    def draw(cell):
        row = mos(cell, kind, w, l, nf)
        if nf == 1:
            source, drain = row["sd"]
            layer = "met1"
        else:
            bottom, top = row["sd"][0][1], row["sd"][0][3]
            source = strap(cell, row["sd"][0::2], bottom, bottom + 0.32)
            drain = strap(cell, row["sd"][1::2], top - 0.32, top)
            layer = "met2"
        label(cell, "d", layer, drain)
        label(cell, "g", "met1", row["top"])
        label(cell, "s", layer, source)
        label(cell, "b", "met1", row["tap"])
    return draw


def check_split(cell):
    # Two devices of four fingers around a shared source, dummies tied to it.
    row = mos(cell, "n", 20, 0.15, 10, gates="dttbbbbttd")
    sd = row["sd"]
    bottom, top = sd[0][1], sd[0][3]
    source = strap(cell, [sd[0]] + sd[1::2] + [sd[10]], bottom, bottom + 0.32)
    drain_a = strap(cell, [sd[2], sd[8]], top - 0.32, top)
    drain_b = strap(cell, [sd[4], sd[6]], top - 0.8, top - 0.48)
    for pad, stripe in zip(row["dummy"], (sd[0], sd[10])):
        box(cell, "met1", stripe[0], stripe[1], stripe[2], pad[3])
        box(cell, "met1", min(pad[0], stripe[0]), pad[1], max(pad[2], stripe[2]), pad[3])
    label(cell, "da", "met2", drain_a)
    label(cell, "db", "met2", drain_b)
    label(cell, "ga", "met1", row["top"])
    label(cell, "gb", "met1", row["bottom"])
    label(cell, "s", "met2", source)
    label(cell, "b", "met1", row["tap"])


def check_mim(w):
    def draw(cell):
        plates = mim(cell, w, w)
        label(cell, "top", "met4", plates["top"])
        label(cell, "bot", "met3", plates["bottom"])
    return draw


def check_res(w, l):
    def draw(cell):
        heads = res_high_po(cell, w, l)
        # Carry a to met4 through a stack on li1 drawn beside the head, b on met1.
        a = heads["a"]
        box(cell, "li1", a[0] - 1.5, a[1], a[0] + 0.5, a[1] + 0.5)
        stack = via_stack(cell, a[0] - 1.5, a[1], a[0] - 0.5, a[1] + 1.0, "li1", "met4")
        label(cell, "a", "met4", stack)
        label(cell, "b", "met1", heads["b"])
        rpm = heads["box"]
        ptap = tap(cell, "p", rpm[0], rpm[1] - 1.2, rpm[2], rpm[1] - 1.2 + TAP)
        label(cell, "vss", "met1", ptap)
    return draw


DEVICE_CHECKS = {
    "dev_nfet_56": check_mos("n", 56, 0.15, 8),
    "dev_nfet_391": check_mos("n", 391, 0.5, 46),
    "dev_nfet_8p5": check_mos("n", 8.5, 0.5, 1),
    "dev_nfet_1": check_mos("n", 1, 0.15, 1),
    "dev_nfet_split": check_split,
    "dev_pfet_400": check_mos("p", 400, 0.15, 40),
    "dev_pfet_200": check_mos("p", 200, 0.15, 20),
    "dev_pfet_2": check_mos("p", 2, 0.15, 1),
    "dev_mim_20": check_mim(20),
    "dev_mim_30": check_mim(30),
    "dev_mim_50p8": check_mim(50.8),
    "dev_res_40": check_res(1.41, 40),
    "dev_res_1p2": check_res(5.73, 1.2),
    "dev_res_4p48": check_res(5.73, 4.48),
}



if __name__ == "__main__":
    main(sys.argv[1:], DEVICE_CHECKS)
