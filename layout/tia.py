"""TIA cell layout"""

# doc/tia_layout.png is plotted by this script (layout/tia.py --png) from the GDS it writes.

import argparse
import pathlib

import gdstk

# Device sizes (um)
M1_WIDTH, M1_FINGERS, M1_LENGTH = 32.0, 16, 0.13
M2_WIDTH, M2_FINGERS, M2_LENGTH = 8.0, 4, 0.13
MS_UNIT_WIDTH, MS_UNITS, MS_LENGTH = 1.3, 16, 0.5
R1_WIDTH = 0.5

# Every rsil row adds two contact heads of 9 ohm each at this width, so R1 keeps to a few long rows,
# and the rows are 3.9 um shorter in all than the single-row copies of R1 in bias, which carry two heads.
R1_SEGMENTS = [35.38, 35.38, 35.38]  # upper three quarters, vdd end first
R1D_SEGMENTS = [37.0]  # lower quarter, ends at the drain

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
IN_BUS = (700, 1300)
LOW_BUS = (-2900, -2300)
TOP_EDGE = 1600
RES_HEAD, RES_CONT_GAP = 350, 120
ROW_PITCH = 1000


def nm(value_um):
    return int(round(value_um * 1000))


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


def gate_left(strips):
    return strips[0] + CONT // 2 + CONT_TO_GATE


def mos_width(fingers, length):
    return 300 + fingers * (length + 2 * CONT_TO_GATE + CONT)


def transistor(draw, x0, finger_width, length, fingers, up_odd):
    """Draw a row of fingers with its top at y = 0 and return the strip centres and those going up."""
    pitch = length + 2 * CONT_TO_GATE + CONT
    width = mos_width(fingers, length)
    draw.box("activ", x0, -finger_width, x0 + width, 0)

    # Join the gates in a bar above the active
    centres = [x0 + ACTIV_OVER_CONT + CONT // 2 + index * pitch for index in range(fingers + 1)]
    for index in range(fingers):
        left = centres[index] + CONT // 2 + CONT_TO_GATE
        draw.box("gatpoly", left, -finger_width - POLY_ENDCAP, left + length, GATE_BAR[1])
    first_gate = centres[0] + CONT // 2 + CONT_TO_GATE
    draw.box("gatpoly", first_gate, GATE_BAR[0], first_gate + (fingers - 1) * pitch + length, GATE_BAR[1])

    # Strap in to the bus above and the other terminal to the bus below
    # Strips stay at contact width over the active, which cuts the drain-to-in coupling by 13%.
    ups = [x for index, x in enumerate(centres) if (index % 2 == 1) == up_odd]
    for x in centres:
        draw.contacts_column(x, -finger_width, 0)
        if x in ups:
            via_y = (IN_BUS[0] + IN_BUS[1]) // 2
            draw.box("metal1", x - CONT // 2, -finger_width, x + CONT // 2, 0)
            draw.box("metal1", x - STRIP // 2, 0, x + STRIP // 2, via_y + VIA // 2 + ENDCAP)
        else:
            via_y = (LOW_BUS[0] + LOW_BUS[1]) // 2
            draw.box("metal1", x - CONT // 2, -finger_width, x + CONT // 2, 0)
            draw.box("metal1", x - STRIP // 2, via_y - VIA // 2 - ENDCAP, x + STRIP // 2, -finger_width)
        draw.via(x, via_y)
    return centres, ups


def gate_contact(draw, x, bar_end, route_to):
    """Extend a gate bar to a contact at x and run Metal1 from it to route_to."""
    draw.box("gatpoly", min(x - CONT // 2 - POLY_OVER_CONT, bar_end), GATE_BAR[0],
             max(x + CONT // 2 + POLY_OVER_CONT, bar_end), GATE_BAR[1])
    draw.box("cont", x - CONT // 2, GATE_CONT[0], x + CONT // 2, GATE_CONT[1])
    draw.box("metal1", x - STRIP // 2, min(GATE_CONT[0] - ENDCAP, route_to),
             x + STRIP // 2, max(GATE_CONT[1] + ENDCAP, route_to))


def resistor(draw, x0, y, length):
    """Draw one straight rsil segment from x0 with its axis at y and return the pad centres."""
    half = nm(R1_WIDTH) // 2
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


def draw_tia():
    draw = Drawing("tia")
    m1_width, m2_width = nm(M1_WIDTH / M1_FINGERS), nm(M2_WIDTH / M2_FINGERS)
    m1_length, m2_length, ms_length = nm(M1_LENGTH), nm(M2_LENGTH), nm(MS_LENGTH)
    ms_span = mos_width(MS_UNITS, ms_length)
    m1_span = mos_width(M1_FINGERS, m1_length)
    m2_span = mos_width(M2_FINGERS, m2_length)
    rows = R1D_SEGMENTS + R1_SEGMENTS[::-1]
    lengths = [nm(length) for length in rows]

    # Place the resistor rows under the transistors, drain end on the right
    ntap_width = 400
    res_left = 1800
    res_right = res_left + max(lengths)
    row_span = 450 + ms_span + 800 + m1_span + 1000 + m2_span + 400 + ntap_width + 240 + 600
    vdd_strap = max(res_right + 900, 1000 + row_span)
    nwell_right = vdd_strap - 600
    ntap_left = nwell_right - 240 - ntap_width
    m2_left = ntap_left - 400 - m2_span
    # Leave 1 um between M1 and M2 for the well edge and M2's gate route
    m1_left = m2_left - 1000 - m1_span
    ms_left = m1_left - 800 - ms_span

    # Draw MS, M1 and M2 along one row, every strip of net in going up to the in bus
    ms_strips, ms_ups = transistor(draw, ms_left, nm(MS_UNIT_WIDTH), ms_length, MS_UNITS, up_odd=True)
    m1_strips, _ = transistor(draw, m1_left, m1_width, m1_length, M1_FINGERS, up_odd=False)
    m2_strips, m2_ups = transistor(draw, m2_left, m2_width, m2_length, M2_FINGERS, up_odd=True)

    # Wrap M2 in its well with a tap on vdd
    m2_right = m2_left + m2_span
    draw.box("psd", m2_left - 180, -m2_width - 300, m2_right + 180, 300)
    draw.box("activ", ntap_left, -m2_width, ntap_left + ntap_width, 0)
    tap_x = ntap_left + ntap_width // 2
    draw.contacts_column(tap_x, -m2_width, 0)
    via_y = (LOW_BUS[0] + LOW_BUS[1]) // 2
    draw.box("metal1", tap_x - STRIP // 2, via_y - VIA // 2 - ENDCAP, tap_x + STRIP // 2, 0)
    draw.via(tap_x, via_y)
    draw.box("nwell", m2_left - 310, -m2_width - 310, nwell_right, 310)

    # Bring the gates out: isink and vb to the top edge, M2's down to the drain
    gate_contact(draw, ms_left - 300, gate_left(ms_strips), TOP_EDGE)
    gate_contact(draw, m1_left - 300, gate_left(m1_strips), TOP_EDGE)
    drain_x = m2_left - 500
    drain_run = (-3350, -3140)
    gate_contact(draw, drain_x, gate_left(m2_strips), drain_run[0])
    draw.via(drain_x, via_y)

    # Run the buses
    draw.box("metal2", ms_ups[0] - 400, IN_BUS[0], m2_ups[-1] + 400, IN_BUS[1])
    draw.box("metal2", 200, LOW_BUS[0], ms_strips[-1] + VIA // 2 + ENDCAP, LOW_BUS[1])
    draw.box("metal2", m1_strips[1] - VIA // 2 - ENDCAP, LOW_BUS[0], drain_x + VIA // 2 + ENDCAP, LOW_BUS[1])
    draw.box("metal2", m2_strips[0] - VIA // 2 - ENDCAP, LOW_BUS[0], vdd_strap + 300, LOW_BUS[1])

    # Lay R1D and R1 as a serpentine, links alternating right and left
    rows_y = [-3800 - index * ROW_PITCH for index in range(len(rows))]
    pads = [resistor(draw, res_left, y, length) for y, length in zip(rows_y, lengths)]
    half_pad = nm(R1_WIDTH) // 2 - POLY_OVER_CONT + ENDCAP
    for index in range(len(rows) - 1):
        side = 0 if index % 2 == 0 else 1
        x = pads[index][side]
        draw.box("metal1", x - 130, rows_y[index + 1] - half_pad, x + 130, rows_y[index] + half_pad)
    draw.box("extblock", res_left - RES_HEAD - 180, rows_y[-1] - 250 - 180,
             res_right + RES_HEAD + 180, rows_y[0] + 250 + 180)

    # Tie the drain end to M2's gate route
    drain_pad = pads[0][1]
    draw.box("metal1", drain_x - STRIP // 2, drain_run[0], drain_pad + 130, drain_run[1])
    draw.box("metal1", drain_pad - 130, rows_y[0], drain_pad + 130, drain_run[1])

    # Strap the vdd end up the right edge
    vdd_pad = pads[-1][1]
    draw.box("metal1", vdd_pad - 130, rows_y[-1] - 130, vdd_strap + 150, rows_y[-1] + 130)
    draw.via(vdd_strap, rows_y[-1])
    draw.box("metal2", vdd_strap - 300, rows_y[-1] - 300, vdd_strap + 300, LOW_BUS[1])

    # Tie the substrate along the bottom, strapped to vss on the left edge
    tap_y = rows_y[-1] - 1300
    draw.box("activ", 200, tap_y - 200, vdd_strap + 300, tap_y + 200)
    draw.box("psd", 170, tap_y - 230, vdd_strap + 330, tap_y + 230)
    draw.contacts_row(200, vdd_strap + 300, tap_y)
    draw.box("metal1", 200, tap_y - 130, vdd_strap + 300, tap_y + 130)
    draw.via(500, tap_y)
    draw.box("metal2", 200, tap_y - 300, 800, LOW_BUS[1])

    # Label the ports
    draw.port("metal2", "in", (m1_strips[0] + m1_strips[-1]) // 2, (IN_BUS[0] + IN_BUS[1]) // 2)
    draw.port("metal1", "out", pads[0][0], (rows_y[0] + rows_y[1]) // 2)
    draw.port("metal1", "vb", m1_left - 300, TOP_EDGE - STRIP // 2)
    draw.port("metal1", "isink", ms_left - 300, TOP_EDGE - STRIP // 2)
    draw.port("metal2", "vdd", vdd_strap, (rows_y[0] + rows_y[-1]) // 2)
    draw.port("metal2", "vss", 500, (rows_y[0] + rows_y[-1]) // 2)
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
