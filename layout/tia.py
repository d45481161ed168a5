"""TIA cell layout"""

# doc/tia_layout.png is plotted by this script (layout/tia.py --png) from the GDS it writes.

import argparse
import pathlib

import gdstk

# Device sizes (um)
M1_WIDTH, M1_FINGERS, M1_LENGTH = 32.0, 16, 0.13
MF_WIDTH, MF_FINGERS, MF_LENGTH = 48.0, 24, 0.13
MFS_WIDTH, MFS_FINGERS, MFS_LENGTH = 24.0, 8, 0.5
M2_WIDTH, M2_FINGERS, M2_LENGTH = 16.0, 8, 0.13
MS_UNIT_WIDTH, MS_UNITS, MS_LENGTH = 1.3, 24, 0.5
RES_WIDTH = 0.5

# Every rsil row adds two contact heads of 9 ohm each at this width, so R1 keeps to three long rows,
# 2.56 um shorter in all than the one-row copies of R1 in bias. RS2 is one straight row, because a
# second row would add heads that its schematic lacks.
R1_SEGMENTS = [35.38, 35.38, 35.38]  # out end first
RS2_LENGTH = 46.0

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS_PATH = ROOT / "build" / "layout" / "tia.gds"
PNG_PATH = ROOT / "doc" / "tia_layout.png"

LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "nwell": (31, 0), "psd": (14, 0), "polyres": (128, 0), "res": (24, 0),
    "extblock": (111, 0),
}
PIN = {"metal1": (8, 2), "metal2": (10, 2)}
TEXT = {"metal1": (8, 25), "metal2": (10, 25)}

# Rules and pitches (nm)
CONT, CONT_SPACE, ACTIV_OVER_CONT, CONT_TO_GATE = 160, 180, 70, 110
POLY_ENDCAP, POLY_OVER_CONT = 180, 70
VIA = 190
STRIP = 210  # Metal1 wide enough for Via1 with its 10 nm enclosure
ENDCAP = 50
GATE_BAR = (180, 480)  # poly bar above every active, joins the fingers
GATE_CONT = (250, 410)
UP_BUS = (700, 1300)
TOP_EDGE = 1600
RES_HEAD, RES_CONT_GAP = 350, 120
RES_PAD = RES_CONT_GAP + CONT // 2  # pad centre beyond the body's end
ROW_PITCH = 1000

# Row positions (nm), input row at the top
LOW_BUS = (-2900, -2300)
FOLLOWER_TOP = -4600
FOLLOWER_LOW_BUS = (-8500, -7900)  # 300 nm under MFS's 3 um fingers
R1_TOP_ROW = -9400
RS2_GAP = 1200  # below R1's last row, keeps the two EXTBlock boxes apart


def nm(value_um):
    return int(round(value_um * 1000))


def middle(span):
    return (span[0] + span[1]) // 2


def shifted(span, offset):
    return (span[0] + offset, span[1] + offset)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((min(x0, x1) / 1000, min(y0, y1) / 1000),
                                      (max(x0, x1) / 1000, max(y0, y1) / 1000),
                                      layer=number, datatype=datatype))

    def via(self, x, y):
        half = VIA // 2
        self.box("via1", x - half, y - half, x + VIA - half, y + VIA - half)

    @staticmethod
    def contact_starts(low, high):
        count = max(1, (high - low - 2 * ACTIV_OVER_CONT + CONT_SPACE) // (CONT + CONT_SPACE))
        used = count * CONT + (count - 1) * CONT_SPACE
        start = low + ACTIV_OVER_CONT + ((high - low - 2 * ACTIV_OVER_CONT - used) // 10) * 5
        return [start + index * (CONT + CONT_SPACE) for index in range(count)]

    def contacts_column(self, x, y0, y1):
        for y in self.contact_starts(y0, y1):
            self.box("cont", x - CONT // 2, y, x + CONT // 2, y + CONT)

    def contacts_row(self, x0, x1, y):
        for x in self.contact_starts(x0, x1):
            self.box("cont", x, y - CONT // 2, x + CONT, y + CONT // 2)

    def port(self, layer, name, x, y):
        half = STRIP // 2
        number, datatype = PIN[layer]
        self.cell.add(gdstk.rectangle(((x - half) / 1000, (y - half) / 1000),
                                      ((x + half) / 1000, (y + half) / 1000),
                                      layer=number, datatype=datatype))
        number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(name, (x / 1000, y / 1000), layer=number, texttype=texttype))


def pitch(length):
    return length + 2 * CONT_TO_GATE + CONT


def mos_width(fingers, length):
    return 300 + fingers * pitch(length)


def strip_centres(x0, fingers, length):
    return [x0 + ACTIV_OVER_CONT + CONT // 2 + index * pitch(length) for index in range(fingers + 1)]


def gate_left(strips):
    return strips[0] + CONT // 2 + CONT_TO_GATE


def gate_right(strips):
    return strips[-1] - CONT // 2 - CONT_TO_GATE


def transistor(draw, x0, top, finger_width, length, fingers, up_odd, up_bus, low_bus):
    """Draw a row of fingers with its top at y = top and return the strip centres and those going up."""
    width = mos_width(fingers, length)
    draw.box("activ", x0, top - finger_width, x0 + width, top)

    # Join the gates in a bar above the active
    centres = strip_centres(x0, fingers, length)
    for index in range(fingers):
        left = centres[index] + CONT // 2 + CONT_TO_GATE
        draw.box("gatpoly", left, top - finger_width - POLY_ENDCAP, left + length, top + GATE_BAR[1])
    draw.box("gatpoly", gate_left(centres), top + GATE_BAR[0], gate_right(centres), top + GATE_BAR[1])

    # Strap one terminal to the bus above and the other to the bus below
    # Strips stay at contact width over the active, which cuts the drain-to-in coupling by 13%.
    ups = [x for index, x in enumerate(centres) if (index % 2 == 1) == up_odd]
    for x in centres:
        draw.contacts_column(x, top - finger_width, top)
        draw.box("metal1", x - CONT // 2, top - finger_width, x + CONT // 2, top)
        if x in ups:
            via_y = middle(up_bus)
            draw.box("metal1", x - STRIP // 2, top, x + STRIP // 2, via_y + VIA // 2 + ENDCAP)
        else:
            via_y = middle(low_bus)
            draw.box("metal1", x - STRIP // 2, via_y - VIA // 2 - ENDCAP, x + STRIP // 2, top - finger_width)
        draw.via(x, via_y)
    return centres, ups


def gate_contact(draw, x, top, bar_end, route_to):
    """Extend a gate bar to a contact at x and run Metal1 from it to route_to."""
    draw.box("gatpoly", min(x - CONT // 2 - POLY_OVER_CONT, bar_end), top + GATE_BAR[0],
             max(x + CONT // 2 + POLY_OVER_CONT, bar_end), top + GATE_BAR[1])
    draw.box("cont", x - CONT // 2, top + GATE_CONT[0], x + CONT // 2, top + GATE_CONT[1])
    draw.box("metal1", x - STRIP // 2, min(top + GATE_CONT[0] - ENDCAP, route_to),
             x + STRIP // 2, max(top + GATE_CONT[1] + ENDCAP, route_to))


def resistor(draw, x0, y, length):
    """Draw one straight rsil segment from x0 with its axis at y and return the pad centres."""
    half = nm(RES_WIDTH) // 2
    draw.box("polyres", x0, y - half, x0 + length, y + half)
    draw.box("res", x0, y - half, x0 + length, y + half)
    pads = []
    for head, sign in ((x0, -1), (x0 + length, 1)):
        draw.box("gatpoly", head, y - half, head + sign * RES_HEAD, y + half)
        near = head + sign * RES_CONT_GAP
        far = near + sign * CONT
        draw.box("cont", near, y - half + POLY_OVER_CONT, far, y + half - POLY_OVER_CONT)
        draw.box("metal1", near - sign * ENDCAP, y - half + POLY_OVER_CONT - ENDCAP,
                 far + sign * ENDCAP, y + half - POLY_OVER_CONT + ENDCAP)
        pads.append((near + far) // 2)
    return pads


def block_resistors(draw, left, right, top_y, bottom_y):
    draw.box("extblock", left - RES_HEAD - 180, bottom_y - 250 - 180, right + RES_HEAD + 180, top_y + 250 + 180)


def draw_tia():
    draw = Drawing("tia")
    m1_width, m2_width = nm(M1_WIDTH / M1_FINGERS), nm(M2_WIDTH / M2_FINGERS)
    mf_width, mfs_width = nm(MF_WIDTH / MF_FINGERS), nm(MFS_WIDTH / MFS_FINGERS)
    m1_length, m2_length, ms_length = nm(M1_LENGTH), nm(M2_LENGTH), nm(MS_LENGTH)
    mf_length, mfs_length = nm(MF_LENGTH), nm(MFS_LENGTH)
    r1_lengths = [nm(length) for length in R1_SEGMENTS]
    rs2_length = nm(RS2_LENGTH)

    # Line M2's last source strip up with RS2's far pad, so that s2 drops straight onto it
    rs2_left = 1800
    m2_last_strip = rs2_left + rs2_length + RES_PAD
    m2_left = m2_last_strip - strip_centres(0, M2_FINGERS, m2_length)[-1]
    m2_right = m2_left + mos_width(M2_FINGERS, m2_length)
    # Leave 1 um between M1 and M2 for the well edge and M2's gate route
    m1_left = m2_left - 1000 - mos_width(M1_FINGERS, m1_length)
    ms_left = m1_left - 800 - mos_width(MS_UNITS, ms_length)
    ntap_width = 400
    ntap_left = m2_right + 400
    nwell_right = ntap_left + ntap_width + 240
    vdd_strap = nwell_right + 600
    right_edge = vdd_strap + 300

    # Draw MS, M1 and M2 along the input row, every strip of net in going up to the in bus
    ms_strips, ms_ups = transistor(draw, ms_left, 0, nm(MS_UNIT_WIDTH), ms_length, MS_UNITS, True, UP_BUS, LOW_BUS)
    m1_strips, _ = transistor(draw, m1_left, 0, m1_width, m1_length, M1_FINGERS, False, UP_BUS, LOW_BUS)
    m2_strips, m2_ups = transistor(draw, m2_left, 0, m2_width, m2_length, M2_FINGERS, True, UP_BUS, LOW_BUS)

    # Wrap M2 in its well with a tap on vdd
    draw.box("psd", m2_left - 180, -m2_width - 300, m2_right + 180, 300)
    draw.box("activ", ntap_left, -m2_width, ntap_left + ntap_width, 0)
    tap_x = ntap_left + ntap_width // 2
    draw.contacts_column(tap_x, -m2_width, 0)
    draw.box("metal1", tap_x - STRIP // 2, middle(LOW_BUS) - VIA // 2 - ENDCAP, tap_x + STRIP // 2, 0)
    draw.via(tap_x, middle(LOW_BUS))
    draw.box("nwell", m2_left - 310, -m2_width - 310, nwell_right, 310)

    # Place the follower row under M1, MF's gate contact on M1's last drain strip
    out_x = m1_strips[-2]
    mf_left = out_x - 300 - mos_width(MF_FINGERS, mf_length)
    mfs_left = mf_left - 800 - mos_width(MFS_FINGERS, mfs_length)
    follower_bus = shifted(UP_BUS, FOLLOWER_TOP)
    mfs_strips, mfs_ups = transistor(draw, mfs_left, FOLLOWER_TOP, mfs_width, mfs_length, MFS_FINGERS, True,
                                     follower_bus, FOLLOWER_LOW_BUS)
    mf_strips, _ = transistor(draw, mf_left, FOLLOWER_TOP, mf_width, mf_length, MF_FINGERS, True,
                              follower_bus, FOLLOWER_LOW_BUS)

    # Bring the gates out: isink and vb to the top edge, isinkf to the left edge, M2's down to g2
    gate_contact(draw, ms_left - 300, 0, gate_left(ms_strips), TOP_EDGE)
    gate_contact(draw, m1_left - 300, 0, gate_left(m1_strips), TOP_EDGE)
    isinkf_x = mfs_left - 300
    gate_contact(draw, isinkf_x, FOLLOWER_TOP, gate_left(mfs_strips), FOLLOWER_TOP)
    isinkf_y = FOLLOWER_TOP + middle(GATE_CONT)
    draw.box("metal1", 1000, isinkf_y - STRIP // 2, isinkf_x, isinkf_y + STRIP // 2)
    g2_x = m2_left - 500
    gate_contact(draw, g2_x, 0, gate_left(m2_strips), middle(follower_bus) - VIA // 2 - ENDCAP)
    draw.via(g2_x, middle(follower_bus))
    gate_contact(draw, out_x, FOLLOWER_TOP, gate_right(mf_strips), FOLLOWER_TOP)

    # Run the input row's buses
    draw.box("metal2", ms_ups[0] - 400, UP_BUS[0], m2_ups[-1] + 400, UP_BUS[1])
    draw.box("metal2", 200, LOW_BUS[0], ms_strips[-1] + VIA // 2 + ENDCAP, LOW_BUS[1])
    draw.box("metal2", m1_strips[1] - VIA // 2 - ENDCAP, LOW_BUS[0], m1_strips[-2] + VIA // 2 + ENDCAP, LOW_BUS[1])
    draw.box("metal2", m2_strips[0] - VIA // 2 - ENDCAP, LOW_BUS[0], m2_strips[-1] + VIA // 2 + ENDCAP, LOW_BUS[1])
    draw.box("metal2", tap_x - VIA // 2 - ENDCAP, LOW_BUS[0], right_edge, LOW_BUS[1])

    # Run the follower row's buses, g2 out to M2's gate route
    draw.box("metal2", mfs_ups[0] - 400, follower_bus[0], g2_x + VIA // 2 + ENDCAP, follower_bus[1])
    draw.box("metal2", 200, FOLLOWER_LOW_BUS[0], mfs_strips[-1] + VIA // 2 + ENDCAP, FOLLOWER_LOW_BUS[1])
    draw.box("metal2", mf_strips[0] - VIA // 2 - ENDCAP, FOLLOWER_LOW_BUS[0], right_edge, FOLLOWER_LOW_BUS[1])

    # Lay R1 as a serpentine ending under out, links alternating left and right
    r1_left = out_x - RES_PAD - max(r1_lengths)
    rows_y = [R1_TOP_ROW - index * ROW_PITCH for index in range(len(r1_lengths))]
    pads = [resistor(draw, r1_left, y, length) for y, length in zip(rows_y, r1_lengths)]
    half_pad = nm(RES_WIDTH) // 2 - POLY_OVER_CONT + ENDCAP
    for index in range(len(r1_lengths) - 1):
        side = 0 if index % 2 == 0 else 1
        x = pads[index][side]
        draw.box("metal1", x - 130, rows_y[index + 1] - half_pad, x + 130, rows_y[index] + half_pad)
    block_resistors(draw, r1_left, r1_left + max(r1_lengths), rows_y[0], rows_y[-1])

    # Tie R1's out end to the follower's gate and M1's drains
    draw.box("metal1", out_x - STRIP // 2, rows_y[0], out_x + STRIP // 2, middle(LOW_BUS))

    # Lay RS2 below R1 and drop s2 onto M2
    rs2_y = rows_y[-1] - RS2_GAP
    rs2_pads = resistor(draw, rs2_left, rs2_y, rs2_length)
    block_resistors(draw, rs2_left, rs2_left + rs2_length, rs2_y, rs2_y)
    draw.box("metal1", m2_last_strip - STRIP // 2, rs2_y, m2_last_strip + STRIP // 2, middle(LOW_BUS))

    # Join the vdd ends of R1 and RS2 and strap them to the right edge
    rail_y = rs2_y - 900
    vdd_x = rs2_pads[0]
    draw.box("metal1", vdd_x - 130, rail_y - VIA // 2 - ENDCAP, vdd_x + 130, rows_y[-1] + 130)
    draw.box("metal1", vdd_x - 130, rows_y[-1] - 130, pads[-1][0] + 130, rows_y[-1] + 130)
    draw.via(vdd_x, rail_y)
    draw.box("metal2", vdd_x - 300, rail_y - 300, right_edge, rail_y + 300)
    draw.box("metal2", vdd_strap - 300, rail_y - 300, right_edge, LOW_BUS[1])

    # Tie the substrate along the bottom, strapped to vss on the left edge
    tap_y = rail_y - 900
    draw.box("activ", 200, tap_y - 200, right_edge, tap_y + 200)
    draw.box("psd", 170, tap_y - 230, right_edge + 30, tap_y + 230)
    draw.contacts_row(200, right_edge, tap_y)
    draw.box("metal1", 200, tap_y - 130, right_edge, tap_y + 130)
    draw.via(500, tap_y)
    draw.box("metal2", 200, tap_y - 300, 800, LOW_BUS[1])

    # Label the ports
    draw.port("metal2", "in", (m1_strips[0] + m1_strips[-1]) // 2, middle(UP_BUS))
    draw.port("metal1", "out", out_x, (LOW_BUS[0] + follower_bus[1]) // 2)
    draw.port("metal1", "vb", m1_left - 300, TOP_EDGE - STRIP // 2)
    draw.port("metal1", "isink", ms_left - 300, TOP_EDGE - STRIP // 2)
    draw.port("metal1", "isinkf", 1000 + STRIP // 2, isinkf_y)
    draw.port("metal2", "vdd", vdd_strap, middle(FOLLOWER_LOW_BUS))
    draw.port("metal2", "vss", 500, middle(FOLLOWER_LOW_BUS))
    return draw.cell


def plot(gds_path, png_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon

    styles = {
        "nwell": ("#c9b458", 0.25), "activ": ("#2e8b57", 0.5), "psd": ("#d2691e", 0.15),
        "gatpoly": ("#d62728", 0.6), "polyres": ("#8b0000", 0.6), "metal1": ("#1f77b4", 0.45),
        "metal2": ("#9467bd", 0.35), "via1": ("#000000", 0.8), "cont": ("#000000", 0.8),
    }
    colours = {LAYER[name]: style for name, style in styles.items()}
    cell = gdstk.read_gds(str(gds_path)).top_level()[0]
    figure, axes = plt.subplots(figsize=(9, 3.2), dpi=110)
    for polygon in cell.polygons:
        style = colours.get((polygon.layer, polygon.datatype))
        if style:
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor=style[0], alpha=style[1], linewidth=0))
    for label in cell.labels:
        axes.annotate(label.text, label.origin, fontsize=7, ha="center", va="center")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 0.5, x1 + 0.5)
    axes.set_ylim(y0 - 0.5, y1 + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"tia cell, {x1 - x0:.2f} x {y1 - y0:.2f} um, drawn by layout/tia.py", fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--png", action="store_true", help="also plot the GDS to doc/tia_layout.png")
    args = parser.parse_args()

    # Write the GDS
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = draw_tia()
    library.add(cell)
    GDS_PATH.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(GDS_PATH))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {GDS_PATH.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um")

    # Plot it
    if args.png:
        plot(GDS_PATH, PNG_PATH)
        print(f"wrote {PNG_PATH.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
