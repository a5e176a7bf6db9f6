# ==============================================================================
# bank.py                layout of the 4-bit switched MIM bank
# ==============================================================================
"""Draw the bank schematic with the kit's PCells, one half mirrored.

Run as: klayout -zz -r layout/bank.py -rd out=build/bank/bank.gds
"""

import os

import pya

OUT = globals().get("out") or "build/bank/bank.gds"

# ------------------------------------------------------------------------------
# Layers and sizes (um)
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal5": (67, 0), "NWell": (31, 0), "TopMetal1": (126, 0),
}

BITS        = range(4)
FINGERS     = (8, 16, 32, 64)
SWITCH_W    = ("40u", "80u", "160u", "320u")
MIM_SIZE    = (("7.7u", "7.7u"), ("15.4u", "7.7u"), ("15.4u", "15.4u"), ("30.8u", "15.4u"))
MIM_TURNED  = (False, False, False, True)       # bit 3 stands on its long side
FINGER      = 5.0                               # switch finger width
PITCH       = 0.51                              # switch gate pitch

S_BUS       = 2.0                               # half width of the common source bus
ACTIV_IN    = 2.83                              # switch diffusion, inner edge
DRAIN_IN    = ACTIV_IN + FINGER + 0.3           # drain bus, inner edge
DRAIN_OUT   = DRAIN_IN + 1.0
MIM_IN      = DRAIN_IN + 0.6                    # Metal5 enclosure lands on the drain bus
TRACK       = DRAIN_OUT + 0.47                  # first drain resistor
RES_PITCH   = 1.32
TIE_IN      = TRACK + 3 * RES_PITCH + 1.2
RAIL_IN     = MIM_IN + 11.4
RAIL_OUT    = RAIL_IN + 6.0
RING_IN     = RAIL_OUT + 0.67
ROW_GAP     = 0.8
LONG_END    = 20.28                             # head of a 40 um resistor laid across the axis
SHORT_OUT   = 21.28                             # outer head of a source resistor
SHORT_IN    = 0.72                              # inner head of a source resistor

S_TRACK     = [-1.75 + 1.0 * bit for bit in BITS]
G_TRACK     = [-1.25 + 1.0 * bit for bit in BITS]

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("bank")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def device(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, x, y, rotation=0, side=1):
    trans = pya.DTrans(rotation, False, x, y)
    if side < 0:
        trans = pya.DTrans(pya.DTrans.M90) * trans
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def rect(layer, x0, y0, x1, y1, side=1):
    x0, x1 = sorted((side * x0, side * x1))
    top.shapes(index[layer]).insert(pya.DBox(x0, min(y0, y1), x1, max(y0, y1)))


def via(bottom, top_layer, x, y, columns=1, rows=1, side=1):
    place(device("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows), x, y, 0, side)
    # The stack's own Metal2 is under the minimum area
    if (bottom, top_layer) == ("Metal1", "Metal3"):
        rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2, side)


def port(name, layer, x0, y0, x1, y1):
    number, _ = LAYERS[layer]
    box = pya.DBox(x0, y0, x1, y1)
    top.shapes(index[layer]).insert(box)
    top.shapes(layout.layer(number, 2)).insert(box)
    top.shapes(layout.layer(number, 2)).insert(pya.DText(name, box.center().x, box.center().y))


RPPD_40 = device("rppd", w="0.5u", l="40u", b=0)
RPPD_20 = device("rppd", w="0.5u", l="20u", b=0)

# ------------------------------------------------------------------------------
# Rows of the bit cells, bit 3 at the bottom
# ------------------------------------------------------------------------------
# Each row holds one bit: the two switches about the axis, their drain buses,
# and the MIMs outside them. Bit 0 sits at the top so that every drain
# resistor can run down its own track to the control rows below.
activ_len = [PITCH * FINGERS[bit] + 0.3 for bit in BITS]
mim_len = [float(MIM_SIZE[bit][0 if MIM_TURNED[bit] else 1].rstrip("u")) for bit in BITS]
centre, floor = {}, 0.0
for bit in reversed(BITS):
    below = max(activ_len[bit] / 2 + 0.75, mim_len[bit] / 2 + 0.6)
    above = max(activ_len[bit] / 2 + 0.2, mim_len[bit] / 2 + 0.6)
    centre[bit] = floor + below
    floor = centre[bit] + above + ROW_GAP
stack_top = floor - ROW_GAP
track = {bit: TRACK + (3 - bit) * RES_PITCH for bit in BITS}
tail, s_tap, g_tap = {}, {}, {}

for bit in BITS:
    activ_y = centre[bit] - activ_len[bit] / 2
    activ_top = activ_y + activ_len[bit]
    switch = device("nmos", w=SWITCH_W[bit], l="0.13u", ng=FINGERS[bit])
    width, length = MIM_SIZE[bit]
    mim = device("cmim", w=width, l=length)

    # Common source bus and gate link on the axis
    rect("Metal1", -S_BUS, activ_y, S_BUS, activ_top)
    rect("GatPoly", -(ACTIV_IN - 0.1), activ_y - 0.75, ACTIV_IN - 0.1, activ_y - 0.35)
    place(device("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1), G_TRACK[bit], activ_y - 0.55)
    # The contact's own Metal1 is under the minimum area
    rect("Metal1", G_TRACK[bit] - 0.15, activ_y - 0.71, G_TRACK[bit] + 0.15, activ_y - 0.39)
    via("Metal1", "Metal3", G_TRACK[bit], activ_y - 0.55)
    via("Metal1", "Metal3", S_TRACK[bit], activ_y + 0.3)
    s_tap[bit], g_tap[bit] = activ_y + 0.3, activ_y - 0.55

    for side in (-1, 1):
        place(switch, ACTIV_IN + FINGER, activ_y, 1, side)
        rect("GatPoly", ACTIV_IN - 0.48, activ_y - 0.75, ACTIV_IN - 0.1, activ_top - 0.3, side)

        # Sources reach the axis over the gate bar, drains the outer bus
        for strip in range(FINGERS[bit] + 1):
            y = activ_y + 0.07 + PITCH * strip
            if strip % 2:
                rect("Metal1", ACTIV_IN + FINGER - 0.2, y, DRAIN_IN + 0.1, y + 0.16, side)
            else:
                rect("Metal1", S_BUS - 0.1, y, ACTIV_IN + 0.2, y + 0.16, side)

        # Drain bus stacked up to the MIM bottom plate over its whole length
        rows = int((activ_len[bit] + 0.12) / 0.41)
        rect("Metal1", DRAIN_IN, activ_y, DRAIN_OUT, activ_top, side)
        rect("Metal5", DRAIN_IN, activ_y, DRAIN_OUT, activ_top, side)
        via("Metal1", "Metal5", (DRAIN_IN + DRAIN_OUT) / 2, centre[bit], 2, rows, side)

        if MIM_TURNED[bit]:
            place(mim, MIM_IN + float(length.rstrip("u")), centre[bit] - mim_len[bit] / 2, 1, side)
        else:
            place(mim, MIM_IN, centre[bit] - mim_len[bit] / 2, 0, side)
        if bit == 0:
            inset = 0.07
            rect("TopMetal1", MIM_IN + 4.0, centre[bit] - mim_len[bit] / 2 + inset,
                 RAIL_IN + 1.0, centre[bit] + mim_len[bit] / 2 - inset, side)

        # The drain resistor hangs from the top of its own drain bus, so the
        # drain node gains one short jog and no wire that differs between bits.
        head = activ_top - 0.15
        place(RPPD_40, track[bit], head - 40.28, 0, side)
        rect("Metal1", DRAIN_OUT - 0.1, head - 0.15, track[bit] + 0.48, head + 0.15, side)
        tail[bit] = head - 40.56
        via("Metal1", "Metal3", track[bit] + 0.25, tail[bit], 1, 1, side)

# ------------------------------------------------------------------------------
# Tank rails
# ------------------------------------------------------------------------------
# The rails are 6 um of TopMetal1 because with every bit on each side passes
# about 33 mA per volt of tank swing at 4 GHz. They cover the outer edge of
# every MIM top plate, and a strap reaches the narrower bit 0.
rail_bottom = centre[3] - mim_len[3] / 2 - 0.6
rail_top = centre[0] + mim_len[0] / 2 + 0.6
for side, name in ((-1, "tankp"), (1, "tankn")):
    rect("TopMetal1", RAIL_IN, rail_bottom, RAIL_OUT, rail_top, side)
    x0, x1 = sorted((side * RAIL_IN, side * RAIL_OUT))
    port(name, "TopMetal1", x0, rail_top - 6.0, x1, rail_top)

# ------------------------------------------------------------------------------
# Crossings of the inverted bits, below the rows
# ------------------------------------------------------------------------------
cross_y = {bit: tail[3] - 1.0 - 0.6 * bit for bit in BITS}
for bit in BITS:
    for side in (-1, 1):
        rect("Metal3", track[bit] + 0.1, tail[bit], track[bit] + 0.4, cross_y[bit] - 0.15, side)
        via("Metal2", "Metal3", track[bit] + 0.25, cross_y[bit], 1, 1, side)
    rect("Metal2", -(track[bit] + 0.4), cross_y[bit] - 0.15, track[bit] + 0.4, cross_y[bit] + 0.15)

# ------------------------------------------------------------------------------
# Resistor rows
# ------------------------------------------------------------------------------
res_top = cross_y[3] - 1.2
row_y = [res_top - RES_PITCH * row for row in range(11)]
band_x = [-21.2 - 0.6 * bit for bit in BITS]
vdd_x, vrest_x = -23.8, 21.3

# Source resistors, two a row, inner heads near the axis
for row, (left, right) in enumerate(((0, 2), (1, 3))):
    y = row_y[row]
    for side in (-1, 1):
        place(RPPD_20, SHORT_IN - 1.72, y, 1, side)
    for bit, side in ((left, -1), (right, 1)):
        x = side * SHORT_IN
        via("Metal2", "Metal3", S_TRACK[bit], y + 0.25)
        rect("Metal2", min(S_TRACK[bit], x) - 0.25, y + 0.1, max(S_TRACK[bit], x) + 0.25, y + 0.4)
        via("Metal1", "Metal2", x, y + 0.25)
        rect("Metal1", SHORT_OUT - 0.15, y + 0.02, RING_IN + 0.5, y + 0.48, side)
    for bit in (left, right):
        rect("Metal3", S_TRACK[bit] - 0.1, y + 0.25, S_TRACK[bit] + 0.1, s_tap[bit])

# Gate resistors, gate at the right head and band at the left
for bit in BITS:
    y = row_y[2 + bit]
    place(RPPD_40, LONG_END - 0.28, y, 1)
    via("Metal2", "Metal3", G_TRACK[bit], y + 0.25)
    rect("Metal3", G_TRACK[bit] - 0.1, y + 0.25, G_TRACK[bit] + 0.1, g_tap[bit])
    rect("Metal2", G_TRACK[bit] - 0.15, y + 0.1, LONG_END + 0.15, y + 0.4)
    via("Metal1", "Metal2", LONG_END, y + 0.25)
    via("Metal1", "Metal2", -LONG_END, y + 0.25)
    rect("Metal2", band_x[bit] - 0.15, y + 0.1, -LONG_END + 0.15, y + 0.4)
    via("Metal2", "Metal3", band_x[bit], y + 0.25)

# Rest ladder
for step in range(5):
    place(RPPD_40, LONG_END - 0.28, row_y[6 + step], 1)
for step, x in enumerate((LONG_END, -LONG_END, LONG_END, -LONG_END)):
    rect("Metal1", x - 0.15, row_y[7 + step] + 0.02, x + 0.15, row_y[6 + step] + 0.48)
rect("Metal1", LONG_END - 0.15, row_y[10] + 0.02, RING_IN + 0.5, row_y[10] + 0.48)
via("Metal1", "Metal2", -LONG_END, row_y[6] + 0.25)
rect("Metal2", vdd_x - 0.15, row_y[6] + 0.1, -LONG_END + 0.15, row_y[6] + 0.4)
via("Metal2", "Metal3", vdd_x, row_y[6] + 0.25)
via("Metal1", "Metal2", LONG_END, row_y[7] + 0.25)
rect("Metal2", LONG_END - 0.15, row_y[7] + 0.1, vrest_x + 0.15, row_y[7] + 0.4)
via("Metal2", "Metal3", vrest_x, row_y[7] + 0.25)

# ------------------------------------------------------------------------------
# Inverters
# ------------------------------------------------------------------------------
channel_y = [row_y[10] - 1.2 - 0.6 * bit for bit in BITS]
tap_y = channel_y[3] - 1.6
vrest_y = tap_y - 0.8
pmos_y = vrest_y - 1.5
nmos_y = pmos_y - 1.3
ring_low = nmos_y - 1.5 - 1.0
inverter_x = [-10.05 + 2.2 * bit for bit in BITS]
pmos = device("pmos", w="1u", l="0.13u", ng=1)
nmos = device("nmos", w="0.5u", l="0.13u", ng=1)

# Well, tap and rails
rect("NWell", inverter_x[0] - 1.3, pmos_y - 0.31, vrest_x + 1.0, tap_y + 1.5)
place(device("ntap1", w="1u", l="30u"), vrest_x + 0.5, tap_y, 1)
rect("Metal1", vdd_x - 0.15, tap_y + 0.16, vrest_x - 29.0, tap_y + 0.84)
via("Metal1", "Metal3", vdd_x, tap_y + 0.5)
rect("Metal3", vdd_x - 0.15, tap_y + 0.5, vdd_x + 0.15, row_y[6] + 0.25)
port("vdd", "Metal1", vdd_x - 0.15, tap_y + 0.16, vdd_x + 1.5, tap_y + 0.84)
rect("Metal1", inverter_x[0] - 0.2, vrest_y, vrest_x + 0.15, vrest_y + 0.4)
via("Metal1", "Metal3", vrest_x, vrest_y + 0.2)
rect("Metal3", vrest_x - 0.15, vrest_y + 0.2, vrest_x + 0.15, row_y[7] + 0.25)

for bit in BITS:
    # Gate and input from the band channel
    x = inverter_x[bit]
    place(nmos, x, nmos_y)
    place(pmos, x, pmos_y)
    rect("GatPoly", x + 0.34, nmos_y + 0.68, x + 0.47, pmos_y - 0.18)
    rect("GatPoly", x - 0.75, nmos_y + 0.75, x + 0.47, nmos_y + 1.05)
    place(device("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1), x - 0.6, nmos_y + 0.9)
    rect("Metal1", x - 0.77, nmos_y + 0.72, x - 0.43, nmos_y + 1.08)
    via("Metal1", "Metal3", x - 0.6, nmos_y + 0.9)
    rect("Metal3", x - 0.75, nmos_y + 0.9, x - 0.45, channel_y[bit] + 0.15)
    via("Metal2", "Metal3", x - 0.6, channel_y[bit])
    rect("Metal2", band_x[bit] - 0.15, channel_y[bit] - 0.15, x - 0.45, channel_y[bit] + 0.15)
    rect("Metal3", band_x[bit] - 0.15, channel_y[bit], band_x[bit] + 0.15, row_y[2 + bit] + 0.25)
    via("Metal2", "Metal3", band_x[bit], channel_y[bit])
    port(f"band{bit}", "Metal2", band_x[bit] - 1.6, channel_y[bit] - 0.15, band_x[bit] - 0.15, channel_y[bit] + 0.15)

    # Output joins both drains and rises to its crossing
    rect("Metal1", x + 0.58, nmos_y, x + 0.74, pmos_y + 1.0)
    rect("Metal1", x + 0.58, nmos_y + 0.72, x + 0.88, nmos_y + 1.08)
    via("Metal1", "Metal3", x + 0.73, nmos_y + 0.9)
    rect("Metal3", x + 0.58, nmos_y + 0.9, x + 0.88, cross_y[bit])
    via("Metal2", "Metal3", x + 0.73, cross_y[bit])

    # Sources to the ring and the rest rail
    rect("Metal1", x + 0.07, ring_low + 0.5, x + 0.23, nmos_y + 0.2)
    rect("Metal1", x + 0.07, pmos_y + 0.8, x + 0.23, vrest_y + 0.2)

# ------------------------------------------------------------------------------
# Substrate ties
# ------------------------------------------------------------------------------
# The ring alone leaves the switches over 20 um from a tie, so a bar under
# each MIM column joins it from the top, 12 um from the far switch fingers.
# Ring
ring_high = stack_top + 1.2
outer = RING_IN + 1.0
place(device("ptap1", w="1u", l=f"{ring_high - ring_low:.2f}u"), -outer, ring_low)
place(device("ptap1", w="1u", l=f"{ring_high - ring_low:.2f}u"), RING_IN, ring_low)
span = f"{2 * RING_IN:.2f}u"
place(device("ptap1", w="1u", l=span), RING_IN, ring_low, 1)
place(device("ptap1", w="1u", l=span), RING_IN, ring_high - 1.0, 1)
for x0, y0, x1, y1 in ((-outer, ring_low, outer, ring_low + 1.0), (-outer, ring_high - 1.0, outer, ring_high),
                       (-outer, ring_low, -RING_IN, ring_high), (RING_IN, ring_low, outer, ring_high)):
    rect("Metal1", x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)
port("vss", "Metal1", -outer + 0.08, ring_low + 0.08, -outer + 3.0, ring_low + 0.92)

# Bars under the MIM columns
tie_low = cross_y[0] + 0.4
for side in (-1, 1):
    place(device("ptap1", w="1u", l=f"{ring_high - 1.0 - tie_low:.2f}u"), TIE_IN, tie_low, 0, side)
    rect("Metal1", TIE_IN + 0.08, tie_low + 0.08, TIE_IN + 0.92, ring_high - 0.5, side)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
layout.write(OUT)
