#!/usr/bin/env python3
import argparse
import sys

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET4: (71, 5)}

# DIMENSIONS
CONTACT = 0.17            # licon and mcon
SD = 0.32                 # source/drain strip: 0.075 to the gate each side of a licon
GAP = 1.0                 # diffusion to diffusion; the next device's gate riser runs in it
TRACK_PITCH = 0.5
TRACK_HALF = 0.15         # met2 track 0.3 tall, so via2 has 0.05 above and below

cell = gdstk.Cell("cml_div23")


def snap(value):
    return round(value * 200) / 200


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def column(low, high, size, pitch):
    """Centres of as many cuts of size at pitch as fit in low..high, centred."""
    count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [start + i * pitch for i in range(count)]


# TERMINALS
# Each reaches its net's track: met1 (x, net, low, high, width) by via1, met3 (x, net, y) by via2.
met1_terminals = []
met3_terminals = []
rail_strips = []          # (x, top of strip): sources on vss or vdd, which end on their tap rail
devices = {}


def mos(x0, name, kind, width, length, fingers, drain, gate, source):
    """Fingers side by side above y = 0, gates joined by a poly bar below with its contact at left."""
    finger = width / fingers
    right = x0 + (fingers + 1) * SD + fingers * length
    box(DIFF, x0, 0, right, finger)
    box(NSDM if kind == "n" else PSDM, x0 - 0.125, -0.125, right + 0.125, finger + 0.125)

    # GATES
    for j in range(fingers):
        gx = x0 + SD + j * (length + SD)
        box(POLY, gx, -0.53, gx + length, finger + 0.13)
    box(POLY, x0 - 0.78, -0.53, right - SD, -0.2)
    box(LICON, x0 - 0.70, -0.45, x0 - 0.53, -0.28)
    box(NPC, x0 - 0.80, -0.55, x0 - 0.43, -0.18)
    box(LI, x0 - 0.785, -0.45, x0 - 0.445, -0.28)
    box(MCON, x0 - 0.70, -0.45, x0 - 0.53, -0.28)
    met1_terminals.append((x0 - 0.615, gate, -0.48, -0.25, 0.29))

    # SOURCE AND DRAIN STRIPS
    licons = column(0.06, finger - 0.06, CONTACT, 0.34)
    mcons = column(licons[0] - 0.085, licons[-1] + 0.085, CONTACT, 0.36)
    for k in range(fingers + 1):
        sx = x0 + SD / 2 + k * (length + SD)
        for y in licons:
            box(LICON, sx - 0.085, y - 0.085, sx + 0.085, y + 0.085)
        box(LI, sx - 0.085, licons[0] - 0.165, sx + 0.085, licons[-1] + 0.165)
        for y in mcons:
            box(MCON, sx - 0.085, y - 0.085, sx + 0.085, y + 0.085)
        low, high = mcons[0] - 0.145, mcons[-1] + 0.145
        net = source if k % 2 == 0 else drain
        if net == {"n": "vss", "p": "vdd"}[kind]:
            box(MET1, sx - 0.13, low, sx + 0.13, high)
            rail_strips.append((sx, high))
        else:
            met1_terminals.append((sx, net, low, high, 0.26))
    devices[name] = (x0, right, finger)
    return right


def via_stack(x, y):
    box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def resistor(x0, yc, width, length, left, right):
    """Horizontal high_po resistor: 2 um heads, body length as the schematic's l."""
    half = width / 2
    end = x0 + 2.08 + length + 2.08
    box(POLY, x0, yc - half, end, yc + half)
    box(POLYRES, x0 + 2.08, yc - half, end - 2.08, yc + half)
    box(PSDM, x0 - 0.11, yc - half - 0.11, end + 0.11, yc + half + 0.11)
    box(NPC, x0 - 0.095, yc - half - 0.095, end + 0.095, yc + half + 0.095)
    rpm = {0.35: 0.46, 0.69: 0.29, 1.41: 0.2}[width]
    box(RPM, x0 - 0.2, yc - half - rpm, end + 0.2, yc + half + rpm)
    rows = {0.35: [0.0], 0.69: [0.0], 1.41: [-0.355, 0.355]}[width]
    mrows = {0.35: [0.0], 0.69: [-0.18, 0.18], 1.41: [-0.54, -0.18, 0.18, 0.54]}[width]
    for head, net in ((x0 + 0.08, left), (end - 2.08, right)):
        for dy in rows:
            box(LICON, head, yc + dy - 0.095, head + 2.0, yc + dy + 0.095)
        box(LI, head - 0.08, yc - half, head + 2.08, yc + half)
        for x in column(head, head + 2.0, CONTACT, 0.36):
            for dy in mrows:
                box(MCON, x - 0.085, yc + dy - 0.085, x + 0.085, yc + dy + 0.085)
        mhalf = max(half - 0.05, 0.145)
        box(MET1, head - 0.055, yc - mhalf, head + 2.05, yc + mhalf)
        via_stack(head + 1.0, yc)
        met3_terminals.append((head + 1.0, net, yc - 0.2))
    return end


def heads(x0, length):
    return (x0 + 1.08, x0 + 3.16 + length)


def clear(x0, length, taken):
    """Slides a resistor right until neither head's rise is within met3's reach of another."""
    while any(abs(h - t) < 0.8 for h in heads(x0, length) for t in taken):
        x0 += 0.1
    return x0


def mim(x0, y0, top, bottom):
    """10 x 10 um cap_mim_m3_1; the top plate is the port on met4, the bottom plate rises on met3."""
    box(CAPM, x0, y0, x0 + 10, y0 + 10)
    box(MET3, x0 - 0.2, y0 - 0.2, x0 + 10.2, y0 + 10.2)
    for x in column(x0 + 0.3, x0 + 9.7, 0.2, 0.4):
        for y in column(y0 + 0.3, y0 + 9.7, 0.2, 0.4):
            box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(MET4, x0 + 0.195, y0 + 0.195, x0 + 9.805, y0 + 9.805)
    label(MET4, top, x0 + 5, y0 + 5)
    met3_terminals.append((x0 + 5, bottom, y0 + 10))


def tap_rail(x0, x1, y, implant):
    box(TAP, x0, y, x1, y + 0.41)
    box(implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.535)
    for x in column(x0 + 0.12, x1 - 0.12, CONTACT, 0.5):
        box(LICON, x - 0.085, y + 0.12, x + 0.085, y + 0.29)
        box(MCON, x - 0.085, y + 0.12, x + 0.085, y + 0.29)
    box(LI, x0, y + 0.04, x1, y + 0.37)
    box(MET1, x0, y - 0.05, x1, y + 0.46)


# DEVICE ROW
# name, kind, W, L, nf, drain, gate, source, low Vt. Latches 3, 4, A and B in a row, so that
# modout, q3n, q4 and qa each join neighbours; outp runs back from B to 3.
PMOS = [
    ("XMip1", "p", 1, 0.15, 1, "pb", "p", "vdd", False),
    ("XMip2", "p", 1, 0.15, 1, "modinb", "modin", "vdd", False),
]
NMOS = [
    ("XMin1", "n", 0.5, 0.15, 1, "pb", "p", "vss", False),
    ("XMin2", "n", 0.5, 0.15, 1, "modinb", "modin", "vss", False),
    ("XMs31", "n", 4, 0.15, 1, "s3m", "modin", "s3t", False),
    ("XMs32", "n", 4, 0.15, 1, "modout", "modinb", "s3t", False),
    ("XMc31", "n", 4, 0.15, 1, "s3t", "gn", "t3", True),
    ("XMc32", "n", 4, 0.15, 1, "s3h", "gp", "t3", True),
    ("XMd31", "n", 3, 0.15, 1, "q3n", "outp", "s3m", True),
    ("XMd32", "n", 3, 0.15, 1, "modout", "outn", "s3m", True),
    ("XMh31", "n", 3, 0.15, 1, "q3n", "modout", "s3h", True),
    ("XMh32", "n", 3, 0.15, 1, "modout", "q3n", "s3h", True),
    ("XMh41", "n", 3, 0.15, 1, "q4n", "q4p", "s4h", True),
    ("XMh42", "n", 3, 0.15, 1, "q4p", "q4n", "s4h", True),
    ("XMd41", "n", 3, 0.15, 1, "q4n", "modout", "s4m", True),
    ("XMd42", "n", 3, 0.15, 1, "q4p", "q3n", "s4m", True),
    ("XMc41", "n", 4, 0.15, 1, "s4t", "gp", "t4", True),
    ("XMc42", "n", 4, 0.15, 1, "s4h", "gn", "t4", True),
    ("XMs41", "n", 4, 0.15, 1, "s4m", "p", "s4t", False),
    ("XMs42", "n", 4, 0.15, 1, "q4p", "pb", "s4t", False),
    ("XMmA1", "n", 6, 0.15, 2, "qap", "q4p", "sAt", True),
    ("XMmA2", "n", 6, 0.15, 2, "sAm", "q4n", "sAt", True),
    ("XMcA1", "n", 8, 0.15, 2, "sAt", "gn", "tA", True),
    ("XMcA2", "n", 8, 0.15, 2, "sAh", "gp", "tA", True),
    ("XMdA1", "n", 6, 0.15, 2, "qap", "outp", "sAm", True),
    ("XMdA2", "n", 6, 0.15, 2, "qan", "outn", "sAm", True),
    ("XMhA1", "n", 6, 0.15, 2, "qan", "qap", "sAh", True),
    ("XMhA2", "n", 6, 0.15, 2, "qap", "qan", "sAh", True),
    ("XMdB1", "n", 6, 0.15, 2, "outn", "qap", "sBt", True),
    ("XMdB2", "n", 6, 0.15, 2, "outp", "qan", "sBt", True),
    ("XMcB1", "n", 8, 0.15, 2, "sBt", "gp", "tB", True),
    ("XMcB2", "n", 8, 0.15, 2, "sBh", "gn", "tB", True),
    ("XMhB1", "n", 6, 0.15, 2, "outn", "outp", "sBh", True),
    ("XMhB2", "n", 6, 0.15, 2, "outp", "outn", "sBh", True),
    ("XMt3", "n", 20, 0.5, 4, "t3", "ib", "vss", False),
    ("XMtA", "n", 40, 0.5, 8, "tA", "ib", "vss", False),
    ("XMref", "n", 2, 0.5, 1, "ib", "ib", "vss", False),
    ("XMtB", "n", 40, 0.5, 8, "tB", "ib", "vss", False),
    ("XMt4", "n", 20, 0.5, 4, "t4", "ib", "vss", False),
    ("XMdck", "n", 8, 4, 2, "vss", "vck", "vss", False),
]
TOP = max(width / fingers for _, _, width, _, fingers, *_ in PMOS + NMOS) + 0.6

# PMOS IN THEIR WELL
x = 1.0
well_left = x - 1.1
for name, kind, width, length, fingers, drain, gate, source, _ in PMOS:
    x = mos(x, name, kind, width, length, fingers, drain, gate, source) + GAP
well_tap = x - GAP + 0.6
well_right = x - GAP + 1.2
tap_rail(well_left + 0.3, well_right - 0.3, TOP, NSDM)
box(NWELL, well_left, -0.75, well_right, TOP + 0.41 + 0.3)
met1_terminals.append((well_tap, "vdd", TOP - 0.05, TOP + 0.46, 0.26))

# NMOS
x = well_right + 1.5
rail_left = x - 0.6
met1_terminals.append((x, "vss", TOP - 0.05, TOP + 0.46, 0.26))
x += 1.3
low_vt = []
follows = False
for name, kind, width, length, fingers, drain, gate, source, lvt in NMOS:
    left = x
    x = mos(x, name, kind, width, length, fingers, drain, gate, source)
    if lvt:
        group = (left + SD - 0.18, x - SD + 0.18, width / fingers)
        if follows:
            first, _, height = low_vt.pop()
            group = (first, group[1], max(height, group[2]))
        low_vt.append(group)
    follows = lvt
    x += GAP
row_right = x - GAP
tap_rail(rail_left, row_right + 0.5, TOP, PSDM)
for x0, x1, height in low_vt:
    box(LVTN, x0, -0.18, x1, height + 0.18)
for sx, high in rail_strips:
    box(MET1, sx - 0.13, high - 0.1, sx + 0.13, TOP + 0.2)


def span(first, last):
    return devices[first][0], devices[last][1]


LATCH = {"3": span("XMs31", "XMh32"), "4": span("XMh41", "XMs42"),
         "A": span("XMmA1", "XMhA2"), "B": span("XMdB1", "XMhB2")}

# TRACKS
# Over the devices: the latches' slow nodes (2.25 k loads), qa, and modin with its inverter's
# output, reached by their strips and by gate risers in the gaps. Below: a channel, outputs
# first. No pair's two sides are neighbours, and nets on one track must not overlap.
BAND = [
    ["q3n", "qap"], ["modin", "q4p", "sBt"], ["modout", "qan"], ["modinb", "q4n", "sBh"],
    ["s3h", "s4h", "sAh"],
]
CHANNEL = [
    ["outp"], ["s3t", "s4t", "sAt"], ["outn"], ["s3m", "s4m", "sAm"], ["gp"], ["vl4"], ["gn"],
    ["tA"], ["tB"], ["t3"], ["t4"], ["p"], ["pb"], ["ib"], ["vck"], ["vdd"], ["vss"],
]
track = {}
for i, nets in enumerate(BAND):
    track.update({net: 0.45 + i * TRACK_PITCH for net in nets})
CHANNEL_TOP = -1.3
for i, nets in enumerate(CHANNEL):
    track.update({net: CHANNEL_TOP - i * TRACK_PITCH for net in nets})
bottom = CHANNEL_TOP - (len(CHANNEL) - 1) * TRACK_PITCH - TRACK_HALF

# LOADS UNDER THEIR LATCHES
row1 = bottom - 2.5
taken = []
x = rail_left
for latch, loads in (
    ("3", [("vdd", "modout", 0.69, 3.66), ("vdd", "q3n", 0.69, 3.66)]),
    ("4", [("vl4", "q4p", 0.69, 3.66), ("vl4", "q4n", 0.69, 3.66)]),
    ("A", [("vdd", "qap", 1.41, 3.67), ("vdd", "qan", 1.41, 3.67)]),
    ("B", [("vdd", "outp", 1.41, 3.67), ("vdd", "outn", 1.41, 3.67)]),
):
    x = max(x, LATCH[latch][0])
    for a, b, width, length in loads:
        taken += heads(x, length)
        x = resistor(x, row1, width, length, a, b) + 1.6

# BIAS AND COUPLING
# Lower rows, each slid until its rises pass between the heads above.
row2 = row1 - 3.0
x = clear(LATCH["4"][0], 3.13, taken)
taken += heads(x, 3.13)
resistor(x, row2, 1.41, 3.13, "vdd", "vl4")
x = clear(LATCH["A"][0], 21.06, taken)
taken += heads(x, 21.06)
x = clear(resistor(x, row2, 0.35, 21.06, "gp", "vck") + 1.6, 21.06, taken)
taken += heads(x, 21.06)
resistor(x, row2, 0.35, 21.06, "gn", "vck")
row3 = row2 - 3.0
x = clear(rail_left, 29.21, taken)
taken += heads(x, 29.21)
x = clear(resistor(x, row3, 0.35, 29.21, "vdd", "vck") + 1.6, 59.61, taken)
taken += heads(x, 59.61)
resistor(x, row3, 0.35, 59.61, "vck", "vss")
row4 = row3 - 2.0 - 10.0
for top, bottom_plate, start in (("ckp", "gp", LATCH["4"][0]), ("ckn", "gn", LATCH["A"][1] - 5)):
    x = clear(start - 6.08, 0, taken)
    taken.append(x + 6.08)
    mim(x + 1.08, row4, top, bottom_plate)

# WIRING
reach = {}
for sx, net, low, high, width in met1_terminals:
    ty = track[net]
    box(MET1, sx - width / 2, min(low, ty - 0.16), sx + width / 2, max(high, ty + 0.16))
    box(VIA1, sx - 0.075, ty - 0.075, sx + 0.075, ty + 0.075)
    reach.setdefault(net, []).append(sx)
for sx, net, y in met3_terminals:
    ty = track[net]
    box(MET3, sx - 0.2, y, sx + 0.2, ty + 0.2)
    box(VIA2, sx - 0.1, ty - 0.1, sx + 0.1, ty + 0.1)
    reach.setdefault(net, []).append(sx)
extent = {}
for net, ty in track.items():
    xs = reach.get(net, [])
    if len(xs) < 2:
        sys.exit(f"cml_div23: net {net} has {len(xs)} connection")
    extent[net] = (min(xs) - 0.2, max(xs) + 0.2)
    box(MET2, extent[net][0], ty - TRACK_HALF, extent[net][1], ty + TRACK_HALF)

# CHECKS
# Every met3 rise runs up past the rows above it, so two of different nets must stay apart.
for sx, net, _ in met3_terminals:
    for ox, other, _ in met3_terminals:
        if other != net and abs(ox - sx) < 0.8:
            sys.exit(f"cml_div23: rises of {net} and {other} at x = {sx:.2f} and {ox:.2f} touch")
for nets in BAND + CHANNEL:
    for a in nets:
        for b in nets:
            if a < b and extent[a][0] < extent[b][1] + 0.3 and extent[b][0] < extent[a][1] + 0.3:
                sys.exit(f"cml_div23: {a} and {b} overlap on one track")

# PORTS
for net in ("vdd", "ib", "modin", "p", "outp", "outn", "modout"):
    label(MET2, net, extent[net][0] + 0.2, track[net])
label(MET1, "vss", rail_left + 0.3, TOP + 0.2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    args = parser.parse_args()
    library = gdstk.Library("cml_div23")
    library.add(cell)
    library.write_gds(args.output)


if __name__ == "__main__":
    main()
