# ------------------------------------------------------------------------------
# column.py          drawn column of the slowest cell
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bazlow import netlist, records  # noqa: E402

# ------------------------------------------------------------------------------
# Layers and primitives
# ------------------------------------------------------------------------------

DBU = 0.001

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "hvtp": (78, 44),
}


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name, datatype=None):
    number, kind = LAYERS[name]
    return layout.layer(number, kind if datatype is None else datatype)


def box(cell, name, x1, y1, x2, y2):
    """Rectangle in um on a named layer."""
    layout = cell.layout()
    cell.shapes(layer(layout, name)).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, size):
    """Square of side size centred on (x, y)."""
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, name, text, x, y, pin_box=None):
    """Port label (datatype 5) and, with pin_box, its pin shape (datatype 16)."""
    layout = cell.layout()
    cell.shapes(layer(layout, name, 5)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    if pin_box is not None:
        cell.shapes(layer(layout, name, 16)).insert(db.DBox(*pin_box))


def place(parent, child, x, y, mirror_x=False, mirror_y=False):
    """Instance of child at (x, y); mirror_x flips about the x axis (y -> -y)."""
    if mirror_x and mirror_y:
        trans = db.DTrans(db.DTrans.R180, db.DVector(x, y))
    elif mirror_x:
        trans = db.DTrans(db.DTrans.M0, db.DVector(x, y))
    elif mirror_y:
        trans = db.DTrans(db.DTrans.M90, db.DVector(x, y))
    else:
        trans = db.DTrans(db.DVector(x, y))
    parent.insert(db.DCellInstArray(child.cell_index(), trans))


# ------------------------------------------------------------------------------
# Bit cell, four threshold configurations in one footprint
# ------------------------------------------------------------------------------

def bit_cells(layout):
    """The four bit cells, with the constants that the column needs."""

    # --------------------------------------------------------------------------
    # Floorplan
    # --------------------------------------------------------------------------

    # Rows are mirrored in pairs about their top edge: row 2k is placed as drawn
    # and row 2k+1 flipped about y = (2k + 1) * HEIGHT. Bitline contacts and taps
    # are shared on the bottom edge, supply contacts on the top edge. The shared
    # shapes reach past the edge, where they coincide with the neighbour's own.

    WIDTH        = netlist.COLUMN_PITCH_UM
    HEIGHT       = 1.485
    BL_X         = 1.00
    BLB_X        = 4.00
    VDD_X        = 2.50
    VSS_X        = (0.355, 4.645)
    TRACK        = 0.20
    SUPPLY_TRACK = 0.28

    LICON        = 0.17
    MCON         = 0.17
    VIA          = 0.15
    END_CAP      = 0.13
    LVT_ENCLOSE  = 0.18
    LVT_SPACE    = 0.38

    # Gates (y). The wordline clears the bottom edge and the left pull-down
    # clears the wordline by the lvtn rules between an lvt and a standard-Vt gate
    # (0.21 to the edge, 0.415 along the diffusion). The right pull-down is
    # raised so that its end cap clears the left one of the next column
    # diagonally, which lets both pull-downs sit 0.20 from the cell sides.
    WORDLINE     = netlist.WORDLINE_Y_UM
    PULLDOWN_L   = (0.775, 0.925)
    PULLDOWN_R   = (1.105, 1.255)
    PULLUP_L     = (0.775, 1.125)
    PULLUP_R     = (0.955, 1.305)

    # Diffusion columns (x)
    PULLDOWN_L_X = (0.200, 1.250)
    ACCESS_L_X   = (0.830, 1.250)
    PULLUP_L_X   = (1.845, 2.265)
    PULLUP_R_X   = (2.735, 3.155)
    ACCESS_R_X   = (3.750, 4.170)
    PULLDOWN_R_X = (3.750, 4.800)

    # Poly contacts (centres) and their pads
    WL_CONTACT   = (1.525, 0.285)
    WL_PAD       = netlist.WORDLINE_PAD_UM
    GATE_L       = (1.525, 1.105)
    GATE_L_PAD   = (1.360, PULLDOWN_L[0], PULLUP_L_X[0] - END_CAP, 1.240)
    GATE_R       = (3.475, 0.705)
    GATE_R_PAD   = (PULLUP_R_X[1] + END_CAP, 0.570, 3.640, PULLDOWN_R[1])

    # Diffusion contacts (y)
    Q_Y          = 0.635
    QB_ACCESS_Y  = 0.945
    QB_PULLUP_Y  = 0.815

    # Local interconnect runs (y)
    Q_LOW        = (0.390, 0.560)
    QB_RUN       = (0.960, 1.190)

    WL_METAL     = (1.380, 0.140, 1.670, 0.430)

    # Pull-down lvt, access lvt
    CONFIGS = {
        "c0": (True, True),
        "c1": (False, True),
        "c2": (True, False),
        "c3": (False, False),
    }

    def centre(span):
        return (span[0] + span[1]) / 2

    # --------------------------------------------------------------------------
    # Contacts
    # --------------------------------------------------------------------------

    def licon(cell, x, y):
        square(cell, "licon", x, y, LICON)

    def mcon(cell, x, y):
        square(cell, "mcon", x, y, MCON)

    def poly_contact(cell, centre_point, pad):
        x, y = centre_point
        licon(cell, x, y)
        box(cell, "poly", *pad)
        box(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)

    # --------------------------------------------------------------------------
    # Diffusion, wells and implants
    # --------------------------------------------------------------------------

    def draw_diffusion(cell):
        top = HEIGHT + 0.125

        # access strips joining the pull-down bands
        for strip, band, gate in ((ACCESS_L_X, PULLDOWN_L_X, PULLDOWN_L),
                                  (ACCESS_R_X, PULLDOWN_R_X, PULLDOWN_R)):
            box(cell, "diff", strip[0], -0.125, strip[1], gate[0] - 0.25)
            box(cell, "diff", band[0], gate[0] - 0.25, band[1], top)

        # pull-ups
        for strip, gate in ((PULLUP_L_X, PULLUP_L), (PULLUP_R_X, PULLUP_R)):
            box(cell, "diff", strip[0], gate[0] - 0.265, strip[1], top)

        # taps
        for x in VSS_X + (VDD_X,):
            box(cell, "tap", x - 0.205, -0.135, x + 0.205, 0.135)

    def draw_wells(cell):
        box(cell, "nwell", PULLUP_L_X[0] - 0.18, -0.315, PULLUP_R_X[1] + 0.18, HEIGHT + 0.305)

        # n implant, out to the cell sides so that columns abut
        for strip, band, gate, side in ((ACCESS_L_X, PULLDOWN_L_X, PULLDOWN_L, 0),
                                        (ACCESS_R_X, PULLDOWN_R_X, PULLDOWN_R, WIDTH)):
            joint = gate[0] - 0.375
            outer = band[1] + 0.125 if side == 0 else band[0] - 0.125
            box(cell, "nsdm", side, joint, outer, HEIGHT + 0.25)
            box(cell, "nsdm", strip[0] - 0.125, -0.25, strip[1] + 0.125, joint)
        box(cell, "nsdm", VDD_X - 0.33, -0.26, VDD_X + 0.33, 0.26)

        # p implant
        box(cell, "psdm", PULLUP_L_X[0] - 0.125, PULLUP_L[0] - 0.39,
            PULLUP_R_X[1] + 0.125, HEIGHT + 0.25)
        box(cell, "psdm", 0, -0.26, VSS_X[0] + 0.33, 0.26)
        box(cell, "psdm", VSS_X[1] - 0.33, -0.26, WIDTH, 0.26)

    def draw_lvtn(cell, pulldown_lvt, access_lvt):
        layout = cell.layout()
        region = db.Region()

        def add(x1, y1, x2, y2):
            region.insert(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))

        # Each shape encloses its gates by 0.18 and reaches every cell edge that
        # its gate lies within 0.38 of, so that the implant of neighbours merges.
        # The left pull-down's shape overlaps the right one of the next column by
        # 0.38 along the side and stops 0.38 short of the top edge, which keeps
        # it clear of the right pull-down shape of a diagonal neighbour.
        access_top = WORDLINE[1] + LVT_ENCLOSE
        left_bottom = PULLDOWN_L[0] - LVT_ENCLOSE
        left_top = PULLDOWN_L[1] + LVT_ENCLOSE
        right_bottom = left_top - LVT_SPACE
        if access_lvt:
            for x1, x2 in (ACCESS_L_X, ACCESS_R_X):
                add(x1 - LVT_ENCLOSE, 0, x2 + LVT_ENCLOSE, access_top)
        if pulldown_lvt:
            add(0, left_bottom, PULLDOWN_L_X[1] + LVT_ENCLOSE, left_top)
            add(PULLDOWN_R_X[0] - LVT_ENCLOSE, right_bottom, WIDTH, HEIGHT)
        if access_lvt and pulldown_lvt:
            for (x1, x2), y2 in ((ACCESS_L_X, left_bottom), (ACCESS_R_X, right_bottom)):
                add(x1 - LVT_ENCLOSE, access_top - 0.01, x2 + LVT_ENCLOSE, y2 + 0.01)
        cell.shapes(layer(layout, "lvtn")).insert(region.merged())

    # --------------------------------------------------------------------------
    # Poly
    # --------------------------------------------------------------------------

    def draw_poly(cell):
        # wordline
        box(cell, "poly", 0, WORDLINE[0], WIDTH, WORDLINE[1])
        poly_contact(cell, WL_CONTACT, WL_PAD)
        box(cell, "npc", WL_CONTACT[0] - 0.185, 0, WL_CONTACT[0] + 0.185, WL_CONTACT[1] + 0.185)

        # left inverter gate (qb)
        box(cell, "poly", PULLDOWN_L_X[0] - END_CAP, PULLDOWN_L[0], PULLUP_L_X[0], PULLDOWN_L[1])
        box(cell, "poly", PULLUP_L_X[0] - END_CAP, PULLUP_L[0], PULLUP_L_X[1] + END_CAP, PULLUP_L[1])
        poly_contact(cell, GATE_L, GATE_L_PAD)

        # right inverter gate (q)
        box(cell, "poly", PULLUP_R_X[0] - END_CAP, PULLUP_R[0], PULLUP_R_X[1] + END_CAP, PULLUP_R[1])
        box(cell, "poly", PULLUP_R_X[1], PULLDOWN_R[0], PULLDOWN_R_X[1] + END_CAP, PULLDOWN_R[1])
        poly_contact(cell, GATE_R, GATE_R_PAD)

    # --------------------------------------------------------------------------
    # Contacts and local interconnect
    # --------------------------------------------------------------------------

    def draw_contacts(cell):
        access_l, access_r = centre(ACCESS_L_X), centre(ACCESS_R_X)
        pullup_l, pullup_r = centre(PULLUP_L_X), centre(PULLUP_R_X)

        # bitline contacts
        licon(cell, access_l, 0)
        licon(cell, access_r, 0)
        box(cell, "li1", BL_X - 0.085, -0.165, access_l + 0.085, 0.165)
        box(cell, "li1", access_r - 0.085, -0.165, BLB_X + 0.085, 0.165)

        # taps
        for x in VSS_X + (VDD_X,):
            licon(cell, x, 0)
            box(cell, "li1", x - 0.095, -0.165, x + 0.095, 0.165)

        # q, under the right pull-up to the right gate contact
        licon(cell, access_l, Q_Y)
        licon(cell, pullup_l, Q_Y)
        box(cell, "li1", access_l - 0.165, Q_Y - 0.085, pullup_l + 0.165, Q_Y + 0.085)
        box(cell, "li1", pullup_l - 0.005, Q_LOW[0], pullup_l + 0.165, Q_Y + 0.085)
        box(cell, "li1", pullup_l - 0.005, Q_LOW[0], GATE_R_PAD[2], Q_LOW[1])
        box(cell, "li1", GATE_R_PAD[0] + 0.025, Q_LOW[0], GATE_R_PAD[2], GATE_R[1] + 0.085)

        # qb, over the left pull-up to the left gate contact
        licon(cell, access_r, QB_ACCESS_Y)
        licon(cell, pullup_r, QB_PULLUP_Y)
        box(cell, "li1", access_r - 0.085, QB_ACCESS_Y - 0.165, access_r + 0.085, QB_ACCESS_Y + 0.165)
        box(cell, "li1", pullup_r - 0.165, QB_PULLUP_Y - 0.085, pullup_r + 0.165, QB_RUN[1])
        box(cell, "li1", GATE_L[0] - 0.165, QB_RUN[0], access_r + 0.085, QB_RUN[1])

        # wordline contact
        box(cell, "li1", WL_CONTACT[0] - 0.165, WL_CONTACT[1] - 0.085,
            WL_CONTACT[0] + 0.165, WL_CONTACT[1] + 0.085)

        # supply contacts
        vss_l = (0.355, 0.695, 1.035)
        vss_r = (3.965, 4.305, 4.645)
        for x in vss_l + vss_r + (pullup_l, pullup_r):
            licon(cell, x, HEIGHT)
        for left, right in ((vss_l[0], vss_l[-1]), (vss_r[0], vss_r[-1]), (pullup_l, pullup_r)):
            box(cell, "li1", left - 0.165, HEIGHT - 0.085, right + 0.165, HEIGHT + 0.085)

    # --------------------------------------------------------------------------
    # Metal
    # --------------------------------------------------------------------------

    def draw_metal(cell):
        half = SUPPLY_TRACK / 2

        # bitlines
        for x in (BL_X, BLB_X):
            box(cell, "met1", x - TRACK / 2, 0, x + TRACK / 2, HEIGHT)
            box(cell, "met1", x - 0.115, -0.145, x + 0.115, 0.145)
            mcon(cell, x, 0)

        # VDD
        box(cell, "met1", VDD_X - half, -0.145, VDD_X + half, HEIGHT + 0.145)
        mcon(cell, VDD_X, 0)
        mcon(cell, VDD_X, HEIGHT)

        # VSS, both tracks joined on met2 along the top edge
        for x in VSS_X:
            box(cell, "met1", x - half, -0.145, x + half, HEIGHT + 0.16)
            mcon(cell, x, 0)
            mcon(cell, x, HEIGHT)
            square(cell, "via", x, HEIGHT, VIA)
        box(cell, "met2", VSS_X[0] - 0.16, HEIGHT - 0.13, VSS_X[1] + 0.16, HEIGHT + 0.13)

        # wordline pad
        mcon(cell, *WL_CONTACT)
        box(cell, "met1", *WL_METAL)

    def draw_ports(cell):
        half = SUPPLY_TRACK / 2
        for name, x in (("BL", BL_X), ("BLB", BLB_X)):
            label(cell, "met1", name, x, HEIGHT / 2, (x - TRACK / 2, 0, x + TRACK / 2, HEIGHT))
        label(cell, "met1", "VDD", VDD_X, HEIGHT / 2, (VDD_X - half, 0, VDD_X + half, HEIGHT))
        for x in VSS_X:
            label(cell, "met1", "VSS", x, HEIGHT / 2, (x - half, 0, x + half, HEIGHT))
        label(cell, "met1", "WL", *WL_CONTACT, WL_METAL)

    # --------------------------------------------------------------------------
    # Cells
    # --------------------------------------------------------------------------

    def draw_bitcell(layout, config):
        cell = layout.create_cell(f"bitcell_{config}")
        draw_diffusion(cell)
        draw_wells(cell)
        draw_lvtn(cell, *CONFIGS[config])
        draw_poly(cell)
        draw_contacts(cell)
        draw_metal(cell)
        draw_ports(cell)
        return cell

    def draw_bitcells(layout):
        return {config: draw_bitcell(layout, config) for config in CONFIGS}

    return SimpleNamespace(cells=draw_bitcells(layout), WIDTH=WIDTH, HEIGHT=HEIGHT, BL_X=BL_X,
                           VDD_X=VDD_X, VSS_X=VSS_X, WL_CONTACT=WL_CONTACT,
                           WL_METAL=WL_METAL, PULLDOWN_L=PULLDOWN_L,
                           PULLDOWN_L_X=PULLDOWN_L_X)


# ------------------------------------------------------------------------------
# Precharge and write driver
# ------------------------------------------------------------------------------

def periphery_cells(layout):
    """Precharge and write driver, with their heights."""

    WIDTH = 5.00
    BL_X  = 1.00
    BLB_X = 4.00
    TRACK = 0.20

    PRECHARGE_HEIGHT    = 2.48
    WRITE_DRIVER_HEIGHT = 7.96

    # --------------------------------------------------------------------------
    # Contacts and vias
    # --------------------------------------------------------------------------

    def licon(cell, x, y):
        square(cell, "licon", x, y, 0.17)

    def mcon(cell, x, y):
        square(cell, "mcon", x, y, 0.17)

    def via(cell, x, y):
        square(cell, "via", x, y, 0.15)

    def poly_contact(cell, x, y, wide=False):
        """Poly pad 0.33 um tall, or 0.33 um wide with wide set."""
        across, along = (0.165, 0.135) if wide else (0.135, 0.165)
        licon(cell, x, y)
        box(cell, "poly", x - across, y - along, x + across, y + along)
        box(cell, "npc",  x - 0.185, y - 0.185, x + 0.185, y + 0.185)

    def track(cell, x, height):
        box(cell, "met1", x - TRACK / 2, 0, x + TRACK / 2, height)

    def stripe(cell, name, y1, y2):
        box(cell, "met2", 0, y1, WIDTH, y2)
        label(cell, "met2", name, WIDTH / 2, (y1 + y2) / 2, (0, y1, WIDTH, y2))

    def mirror(x):
        return WIDTH - x

    def pair(cell, name, x1, y1, x2, y2):
        box(cell, name, x1, y1, x2, y2)
        box(cell, name, mirror(x1), y1, mirror(x2), y2)

    # --------------------------------------------------------------------------
    # Precharge
    # --------------------------------------------------------------------------

    def draw_precharge(layout):
        cell = layout.create_cell("precharge")
        height = PRECHARGE_HEIGHT

        # well and implants
        box(cell, "nwell", 0, 0.64, WIDTH, 1.84)
        for left, right in ((0, 1.29), (1.98, 3.02), (3.71, WIDTH)):
            box(cell, "psdm", left, 0.695, right, 1.785)
        for x in (1.635, mirror(1.635)):
            box(cell, "nsdm", x - 0.345, 0.695, x + 0.345, 1.785)

        # pull-ups, mirrored about the centre
        for side in (lambda x: x, mirror):
            box(cell, "diff", side(0.255), 0.82, side(1.145), 1.66)
            box(cell, "poly", side(0.625), 0.52, side(0.775), 1.79)
            for x in (0.40, 1.00):
                for y in (1.07, 1.41):
                    licon(cell, side(x), y)
                box(cell, "li1", side(x) - 0.085, 0.905, side(x) + 0.085, 1.575)

        # equalizer
        box(cell, "diff", 2.125, 0.82, 2.875, 1.37)
        box(cell, "poly", 2.425, 0.52, 2.575, 1.50)
        for x in (2.27, mirror(2.27)):
            licon(cell, x, 1.095)
            box(cell, "li1", x - 0.085, 0.90, x + 0.085, 1.29)
            mcon(cell, x, 1.095)

        # well taps
        for x in (1.635, mirror(1.635)):
            box(cell, "tap", x - 0.22, 0.82, x + 0.22, 1.66)
            licon(cell, x, 1.05)
            licon(cell, x, 1.43)
            box(cell, "li1", x - 0.085, 0.885, x + 0.085, 1.615)
            mcon(cell, x, 1.53)
            box(cell, "met1", x - 0.13, 1.385, x + 0.13, 2.19)
            via(cell, x, 2.03)

        # PCH_N gate bus
        box(cell, "poly", 0.625, 0.52, mirror(0.625), 0.67)
        for x in (1.635, mirror(1.635)):
            poly_contact(cell, x, 0.50)
            box(cell, "li1", x - 0.10, 0.335, x + 0.10, 0.665)
            mcon(cell, x, 0.50)
            box(cell, "met1", x - 0.13, 0.09, x + 0.13, 0.645)
            via(cell, x, 0.25)

        # VDD sources up to the stripe
        for x in (0.40, mirror(0.40)):
            mcon(cell, x, 1.49)
            box(cell, "met1", x - 0.13, 1.345, x + 0.13, 2.19)
            via(cell, x, 2.03)

        # bitlines
        for x, stub_end in ((BL_X, 2.385), (BLB_X, mirror(2.385))):
            track(cell, x, height)
            box(cell, "met1", x - 0.13, 0.885, x + 0.13, 1.595)
            mcon(cell, x, 1.03)
            mcon(cell, x, 1.45)
            box(cell, "met1", x, 0.95, stub_end, 1.24)

        # ports
        stripe(cell, "PCH_N", 0.12, 0.38)
        stripe(cell, "VDD", 1.90, 2.16)
        for name, x in (("BL", BL_X), ("BLB", BLB_X)):
            label(cell, "met1", name, x, height - 0.20,
                  (x - TRACK / 2, 0, x + TRACK / 2, height))
        return cell

    # --------------------------------------------------------------------------
    # Write driver
    # --------------------------------------------------------------------------

    # Poly columns shared by the nfet row and the hvt pfet row, left to right:
    # WDE, D, wde_n, wde_n, d_n, D. The wde_n pair runs on up as the header gates.
    COLUMNS = (1.12, 1.595, 2.025, 2.975, 3.405, 3.88)

    def draw_write_driver(layout):
        cell = layout.create_cell("write_driver")
        height = WRITE_DRIVER_HEIGHT

        # pull-downs and footer
        # The footer is two 1.5 um fingers, so its diffusion stops 0.5 um below
        # the pull-downs and leaves a notch for the VSS strap.
        pair(cell, "diff", 0.875, 0.55, 1.70, 2.55)
        box(cell, "diff", 1.70, 0.55, 3.30, 2.05)
        box(cell, "nsdm", 0.75, 0.425, 4.25, 2.675)
        pair(cell, "poly", 1.225, 0.42, 1.375, 2.775)
        pair(cell, "poly", 1.225, 2.625, 1.975, 2.775)
        pair(cell, "poly", 1.975, 0.325, 2.125, 2.18)
        box(cell, "poly", 1.975, 0.325, 3.025, 0.475)
        for x in (BL_X, BLB_X):
            for y in (0.80, 1.20, 1.60, 2.00, 2.40):
                licon(cell, x, y)
                mcon(cell, x, y)
            box(cell, "li1", x - 0.085, 0.635, x + 0.085, 2.565)
            box(cell, "met1", x - 0.13, 0.655, x + 0.13, 2.545)
        for x in (1.575, mirror(1.575)):
            for y in (0.80, 1.20, 1.60, 2.00):
                licon(cell, x, y)
            box(cell, "li1", x - 0.085, 0.635, x + 0.085, 2.165)
            mcon(cell, x, 1.60)
        box(cell, "met1", 1.46, 1.455, mirror(1.46), 1.745)
        for y in (0.80, 1.20, 1.60):
            licon(cell, 2.50, y)
        box(cell, "li1", 2.415, 0.635, 2.585, 3.595)

        # WDE gates down to the stripe
        for x in (2.05, mirror(2.05)):
            poly_contact(cell, x, 0.275)
            box(cell, "li1", x - 0.10, 0.11, x + 0.10, 0.44)
            mcon(cell, x, 0.275)
            via(cell, x, 0.23)
            box(cell, "met1", x - 0.13, 0.07, x + 0.13, 0.42)

        # go_bl and go_blb gate contacts, tied straight up to the nfet drains
        for x in (1.81, mirror(1.81)):
            poly_contact(cell, x, 2.825, wide=True)
            box(cell, "li1", x - 0.10, 2.66, x + 0.10, 2.99)
            box(cell, "li1", x - 0.085, 2.66, x + 0.085, 3.675)

        # logic nfets
        box(cell, "diff", 0.78, 3.30, 4.22, 3.72)
        box(cell, "nsdm", 0.655, 3.175, 4.345, 3.845)
        for x in (0.905, 1.38, 1.81, 2.50, 3.19, 3.62, 4.095):
            licon(cell, x, 3.51)
        for x in (1.38, 2.50, 3.62):
            box(cell, "li1", x - 0.165, 3.425, x + 0.165, 3.595)
            mcon(cell, x, 3.51)
            via(cell, x, 3.51)
            box(cell, "met1", x - 0.13, 3.35, x + 0.13, 3.67)
        for x in (1.81, 3.19):
            mcon(cell, x, 3.51)

        # substrate tap
        # Both taps sit on the left edge, because the D riser takes the right one.
        # The tap's psdm runs up to the pfet psdm, since a diagonal gap between the
        # two would be under 0.38 um.
        box(cell, "tap", 0.18, 3.30, 0.51, 3.72)
        box(cell, "psdm", 0, 3.175, 0.655, 4.19)
        licon(cell, 0.345, 3.51)
        box(cell, "li1", 0.175, 3.425, 0.515, 3.595)
        mcon(cell, 0.345, 3.51)
        via(cell, 0.345, 3.51)
        box(cell, "met1", 0.215, 3.35, 0.475, 3.67)

        # logic columns
        wde, d_left, wde_n_left, wde_n_right, d_n, d_right = COLUMNS
        box(cell, "poly", wde - 0.075, 2.985, wde + 0.075, 5.705)
        box(cell, "poly", d_left - 0.075, 3.17, d_left + 0.075, 5.73)
        for x in (wde_n_left, wde_n_right):
            box(cell, "poly", x - 0.075, 3.17, x + 0.075, 6.975)
        box(cell, "poly", d_n - 0.075, 3.17, d_n + 0.075, 5.705)
        box(cell, "poly", d_right - 0.075, 2.985, d_right + 0.075, 5.705)

        # WDE and D inputs, brought out sideways below the nfets
        box(cell, "poly", 0.45, 2.985, wde + 0.075, 3.135)
        box(cell, "poly", d_right - 0.075, 2.985, 4.55, 3.135)
        for x in (0.55, 4.45):
            poly_contact(cell, x, 2.95, wide=True)
            box(cell, "li1", x - 0.10, 2.785, x + 0.10, 3.115)
            mcon(cell, x, 2.95)
        box(cell, "met1", 0.42, 0.07, 0.68, 3.095)
        via(cell, 0.55, 0.23)
        box(cell, "met1", 4.32, 2.805, 4.58, 6.055)
        via(cell, 4.45, 5.895)

        # wde_n and d_n between the rows
        box(cell, "poly", wde_n_left - 0.075, 3.92, wde_n_right + 0.075, 4.07)
        poly_contact(cell, 2.50, 3.995, wide=True)
        poly_contact(cell, d_n, 3.995)
        box(cell, "li1", 0.82, 3.91, 2.665, 4.08)
        box(cell, "li1", 3.24, 3.91, 4.18, 4.08)
        for x in (0.905, 4.095):
            box(cell, "li1", x - 0.085, 3.345, x + 0.085, 5.065)

        # go_bl and go_blb up to the pfet drains
        for side in (lambda x: x, mirror):
            box(cell, "met1", side(1.695), 3.365, side(1.925), 4.10)
            box(cell, "met1", side(1.695), 3.87, side(2.355), 4.10)
            box(cell, "met1", side(2.125), 3.87, side(2.355), 4.605)

        # hvt logic pfets
        # The inverter pfets are 0.84 um against 1.26 um for the NOR pfets, so the
        # diffusion steps up just inside each inverter's supply contact.
        box(cell, "nwell", 0, 4.10, WIDTH, 7.235)
        box(cell, "hvtp", 0, 4.135, WIDTH, 5.755)
        box(cell, "psdm", 0, 4.19, 4.345, 6.09)
        box(cell, "psdm", 0.71, 6.09, 4.29, 7.18)
        pair(cell, "diff", 0.78, 4.315, 1.27, 5.155)
        pair(cell, "diff", 1.27, 4.315, 2.365, 5.575)
        for x in (0.905, 1.38, mirror(1.38), 4.095):
            licon(cell, x, 4.50)
            licon(cell, x, 4.90)
        for x in (2.24, mirror(2.24)):
            for y in (4.46, 4.85, 5.25):
                licon(cell, x, y)
            box(cell, "li1", x - 0.085, 4.295, x + 0.085, 5.415)
            mcon(cell, x, 4.46)
        for x in (1.38, 2.50, mirror(1.38)):
            via(cell, x, 4.95)
            box(cell, "met1", x - 0.13, 4.79, x + 0.13, 5.11)
        for x in (1.38, mirror(1.38)):
            box(cell, "li1", x - 0.085, 4.335, x + 0.085, 5.065)
            mcon(cell, x, 4.95)

        # D of the BL-side NOR, up to the D bus
        poly_contact(cell, d_left, 5.895)
        box(cell, "li1", d_left - 0.165, 5.81, d_left + 0.165, 5.98)
        mcon(cell, d_left, 5.895)
        via(cell, d_left, 5.895)
        box(cell, "met1", d_left - 0.13, 5.735, d_left + 0.13, 6.055)

        # restore pair and header
        # The header is two 0.63 um fingers on the wde_n columns, lower than the
        # 0.84 um restore pfets, and the head strap runs over them.
        box(cell, "diff", 0.835, 6.215, 1.80, 7.055)
        box(cell, "diff", 1.80, 6.215, 3.20, 6.845)
        box(cell, "diff", 3.20, 6.215, 4.165, 7.055)
        box(cell, "poly", 1.10, 6.085, 1.25, 7.51)
        box(cell, "poly", 3.75, 6.085, 3.90, 7.85)
        for x, pad in ((0.96, BL_X), (4.04, BLB_X)):
            licon(cell, x, 6.45)
            licon(cell, x, 6.80)
            box(cell, "li1", min(x, pad) - 0.085, 6.285, max(x, pad) + 0.085, 6.965)
            mcon(cell, pad, 6.43)
            mcon(cell, pad, 6.82)
            box(cell, "met1", pad - 0.13, 6.285, pad + 0.13, 6.965)
        for x in (1.60, mirror(1.60)):
            licon(cell, x, 6.45)
            licon(cell, x, 6.80)
            box(cell, "li1", x - 0.085, 6.285, x + 0.085, 7.11)
        box(cell, "li1", 1.515, 6.94, mirror(1.515), 7.11)
        licon(cell, 2.50, 6.345)
        licon(cell, 2.50, 6.685)
        # The header's hvt implant joins the logic pfets' one below, because a gap
        # between the two would be under 0.38 um.
        box(cell, "hvtp", 1.77, 5.70, 3.23, 7.025)
        box(cell, "li1", 2.335, 6.26, 2.665, 6.77)
        mcon(cell, 2.50, 6.345)
        box(cell, "met1", 2.385, 4.79, 2.615, 6.49)

        # well tap
        box(cell, "tap", 0.18, 6.215, 0.565, 7.055)
        box(cell, "nsdm", 0, 6.09, 0.69, 7.18)
        for y in (6.45, 6.80):
            licon(cell, 0.37, y)
        box(cell, "li1", 0.285, 6.285, 0.455, 6.965)
        mcon(cell, 0.37, 6.45)
        box(cell, "met1", 0.24, 4.79, 0.50, 6.595)
        via(cell, 0.37, 4.95)

        # cross-coupled restore gates, one lane each above the pfets
        poly_contact(cell, 1.175, 7.375, wide=True)
        box(cell, "li1", 1.01, 7.29, BLB_X + 0.085, 7.46)
        mcon(cell, BLB_X, 7.375)
        box(cell, "met1", BLB_X - 0.13, 7.23, BLB_X + 0.13, 7.52)
        poly_contact(cell, 3.825, 7.715, wide=True)
        box(cell, "li1", BL_X - 0.085, 7.63, 3.99, 7.80)
        mcon(cell, BL_X, 7.715)
        box(cell, "met1", BL_X - 0.13, 7.57, BL_X + 0.13, 7.86)

        # ports
        stripe(cell, "WDE", 0.07, 0.36)
        stripe(cell, "VSS", 3.37, 3.65)
        stripe(cell, "VDD", 4.80, 5.10)
        box(cell, "met2", 1.435, 5.765, 4.61, 6.025)
        label(cell, "met2", "D", 3.00, 5.895, (1.435, 5.765, 4.61, 6.025))
        for name, x in (("BL", BL_X), ("BLB", BLB_X)):
            track(cell, x, height)
            label(cell, "met1", name, x, 0.30,
                  (x - TRACK / 2, 0, x + TRACK / 2, height))
        return cell

    # --------------------------------------------------------------------------
    # Cells
    # --------------------------------------------------------------------------

    def draw_periphery(layout):
        return draw_precharge(layout), draw_write_driver(layout)

    precharge, write_driver = draw_periphery(layout)
    return SimpleNamespace(precharge=precharge, write_driver=write_driver,
                           PRECHARGE_HEIGHT=PRECHARGE_HEIGHT,
                           WRITE_DRIVER_HEIGHT=WRITE_DRIVER_HEIGHT)


# ------------------------------------------------------------------------------
# Sense amplifier
# ------------------------------------------------------------------------------

def sense_amp_cell(layout):
    """Sense amplifier, with its height."""

    # --------------------------------------------------------------------------
    # Floorplan
    # --------------------------------------------------------------------------

    WIDTH     = 5.00
    AXIS      = WIDTH / 2
    BL_X      = 1.00
    TRACK     = 0.20

    LICON     = 0.17
    MCON      = 0.17
    VIA       = 0.15
    PITCH     = 0.34

    # Rows from the bottom edge up
    BOTTOM_TAP   = (0.20, 0.50)
    OUTPUT_NFET  = (0.80, 1.64)
    OUTPUT_PFET  = (2.60, 4.10)
    NTAP         = (4.70, 5.05)
    SAE_BAR      = (5.19, 5.46)
    RESET_PFET   = (5.65, 6.07)
    LATCH_PFET   = (6.54, 7.54)
    INPUT_NFET   = (8.39, 9.89)
    TAIL_NFET    = (11.94, 12.67)
    TOP_TAP      = (12.94, 13.24)
    HEIGHT       = 13.49

    NWELL        = (2.15, 7.94)

    # Stripes on met2
    VSS_STRIPE   = (0.15, 0.55)
    VDD_STRIPE   = (4.72, 5.03)
    SAE_STRIPE   = (5.18, 5.47)

    # Side tracks on met1
    VSS_X        = 0.20
    SAE_X        = 0.55

    def mirror(x):
        return WIDTH - x

    def pair(cell, name, x1, y1, x2, y2):
        """Box and its mirror image about the cell axis."""
        box(cell, name, x1, y1, x2, y2)
        box(cell, name, mirror(x2), y1, mirror(x1), y2)

    def pair_at(draw, cell, x, *args):
        draw(cell, x, *args)
        draw(cell, mirror(x), *args)

    # --------------------------------------------------------------------------
    # Contacts
    # --------------------------------------------------------------------------

    def diff_column(cell, x, y1, y2):
        """Licons down a source or drain between y1 and y2, with li over them."""
        count = int((y2 - y1 - 0.12 + LICON) / PITCH + 1e-6)
        span = count * PITCH - (PITCH - LICON)
        start = (y1 + y2 - span) / 2
        for i in range(count):
            y = start + i * PITCH
            box(cell, "licon", x - LICON / 2, y, x + LICON / 2, y + LICON)
        box(cell, "li1", x - LICON / 2, start - 0.08, x + LICON / 2, start + span + 0.08)

    def poly_contact(cell, x, y):
        box(cell, "licon", x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)
        box(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)

    def mcon(cell, x, y, wide_x=True):
        """Mcon with its met1 pad, 0.06 over on the x sides or on the y sides."""
        box(cell, "mcon", x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2)
        ex, ey = (0.145, 0.115) if wide_x else (0.115, 0.145)
        box(cell, "met1", x - ex, y - ey, x + ex, y + ey)

    def via(cell, x, y, wide_x=True):
        """Via with its met1 pad 0.085 over on the x or the y sides, met2 on the x sides."""
        box(cell, "via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        ex, ey = (0.16, 0.13) if wide_x else (0.13, 0.16)
        box(cell, "met1", x - ex, y - ey, x + ex, y + ey)
        box(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def tap_row(cell, x1, x2, y1, y2):
        """Tap strip with a row of licons and li over its length."""
        box(cell, "tap", x1, y1, x2, y2)
        count = int((x2 - x1 - 0.24 + LICON) / PITCH + 1e-6)
        span = count * PITCH - (PITCH - LICON)
        start = (x1 + x2 - span) / 2
        y = (y1 + y2) / 2
        for i in range(count):
            x = start + i * PITCH
            box(cell, "licon", x, y - LICON / 2, x + LICON, y + LICON / 2)
        box(cell, "li1", x1 - 0.05, y1, x2 + 0.05, y2)

    # --------------------------------------------------------------------------
    # Cell
    # --------------------------------------------------------------------------

    def draw_sense_amp(layout):
        cell = layout.create_cell("sense_amp")

        # input and latch nfets, one strip with the tail in the middle
        # sn | rn gate | ds | BL gate | tail | BLB gate | dr | sn gate | rn
        input_bottom, input_top = INPUT_NFET
        sn_x, ds_x, tail_x = 1.065, 1.675, AXIS
        latch_gate = (1.23, 1.53)
        input_gate = (1.82, 2.22)
        box(cell, "diff", 0.94, input_bottom, mirror(0.94), input_top)
        pair(cell, "poly", latch_gate[0], input_bottom - 0.13, latch_gate[1], input_top + 0.13)
        pair(cell, "poly", input_gate[0], input_bottom - 0.13, input_gate[1], input_top + 0.44)
        pair_at(diff_column, cell, sn_x, input_bottom, input_top)
        pair_at(diff_column, cell, ds_x, input_bottom, input_top)
        # the tail contacts start higher to clear the ds stubs below the strip
        diff_column(cell, tail_x, input_bottom + 0.14, input_top)
        box(cell, "nsdm", 0.815, input_bottom - 0.125, mirror(0.815), TAIL_NFET[1] + 0.125)

        # bitlines to the input gates
        bl_y = input_top + 0.275
        gate_x = sum(input_gate) / 2
        pair_at(poly_contact, cell, gate_x, bl_y)
        pair(cell, "li1", BL_X - 0.085, bl_y - 0.085, gate_x + 0.165, bl_y + 0.085)
        pair_at(mcon, cell, BL_X, bl_y, False)
        pair(cell, "met1", BL_X - TRACK / 2, bl_y, BL_X + TRACK / 2, HEIGHT)

        # tail nfet, gate across the cell to both SAE tracks
        tail_bottom, tail_top = TAIL_NFET
        tail_gate = (tail_bottom + 0.29, tail_bottom + 0.44)
        sae_y = sum(tail_gate) / 2
        box(cell, "diff", 1.90, tail_bottom, mirror(1.90), tail_top)
        box(cell, "poly", SAE_X - 0.165, tail_gate[0], mirror(SAE_X - 0.165), tail_gate[1])
        pair(cell, "poly", SAE_X - 0.165, tail_gate[0] - 0.10, SAE_X + 0.165, tail_gate[1] + 0.10)
        pair_at(poly_contact, cell, SAE_X, sae_y)
        pair(cell, "li1", SAE_X - 0.085, sae_y - 0.165, SAE_X + 0.085, sae_y + 0.165)
        pair_at(mcon, cell, SAE_X, sae_y, False)
        for x in (2.16, 2.50, 2.84):
            box(cell, "licon", x - 0.085, tail_bottom + 0.06, x + 0.085, tail_bottom + 0.23)
            box(cell, "licon", x - 0.085, tail_top - 0.23, x + 0.085, tail_top - 0.06)
        box(cell, "li1", 1.995, tail_bottom + 0.06, mirror(1.995), tail_bottom + 0.23)
        box(cell, "li1", tail_x - 0.085, input_top - 0.5, tail_x + 0.085, tail_bottom + 0.23)
        box(cell, "li1", 1.995, tail_top - 0.23, mirror(1.995), TOP_TAP[0])

        # top substrate tap
        tap_row(cell, 0.15, mirror(0.15), *TOP_TAP)
        box(cell, "psdm", 0.0, tail_top + 0.125, WIDTH, HEIGHT - 0.10)
        pair_at(mcon, cell, VSS_X, sum(TOP_TAP) / 2, False)

        # cross-coupled gates
        # Each latch node runs on the lower track on its own side and on the upper
        # track on the far side, so both see the same wiring. sn crosses rn on met2.
        latch_bottom, latch_top = LATCH_PFET
        lvt_gate = (1.205, 1.555)
        upper_y = input_bottom - 0.505
        lower_y = upper_y - 0.46
        pair(cell, "poly", lvt_gate[0], latch_bottom - 0.13, lvt_gate[1], input_bottom - 0.13)
        pair_at(poly_contact, cell, 1.405, upper_y)
        pair(cell, "li1", 1.32, upper_y - 0.165, 1.49, upper_y + 0.165)
        pair_at(mcon, cell, 1.405, upper_y, False)
        pair_at(mcon, cell, sn_x, lower_y, False)
        box(cell, "met1", 1.29, upper_y - 0.145, 2.57, upper_y + 0.145)
        box(cell, "met1", 2.43, lower_y - 0.145, 2.57, upper_y + 0.145)
        box(cell, "met1", 2.43, lower_y - 0.145, mirror(sn_x) + 0.115, lower_y + 0.145)
        box(cell, "met1", sn_x - 0.115, lower_y - 0.145, 2.29, lower_y + 0.145)
        box(cell, "met1", 2.71, upper_y - 0.145, mirror(1.29), upper_y + 0.145)
        via(cell, 2.16, lower_y, False)
        via(cell, 2.84, upper_y, False)
        box(cell, "met2", 2.00, lower_y - 0.13, 3.00, lower_y + 0.13)
        box(cell, "met2", 2.68, lower_y - 0.13, 3.00, upper_y + 0.13)

        # latch pfets, lvt
        # sn | rn gate | VDD | sn gate | rn
        vdd_x = 1.695
        box(cell, "diff", 0.92, latch_bottom, mirror(0.92), latch_top)
        pair_at(diff_column, cell, sn_x, latch_bottom, latch_top)
        pair_at(diff_column, cell, vdd_x, latch_bottom, latch_top)
        lvtn_x = lvt_gate[0] - 0.18
        box(cell, "lvtn", lvtn_x, latch_bottom - 0.18, mirror(lvtn_x), latch_top + 0.18)

        # reset pfets
        # Magic's lvtn.3b keeps other gates 0.415 um from lvtn along the channel,
        # so these get their own row instead of sharing the latch pfet diffusion.
        # sn | SAE | VDD | SAE | ds, mirrored for the dr side
        reset_bottom, reset_top = RESET_PFET
        reset_y = (reset_bottom + reset_top) / 2
        pair(cell, "diff", 0.92, reset_bottom, 2.365, reset_top)
        for x in (1.405, 1.835):
            pair(cell, "poly", x, SAE_BAR[0], x + 0.15, reset_top + 0.13)
        box(cell, "poly", 1.405, SAE_BAR[0], mirror(1.405), SAE_BAR[1])
        for x in (sn_x, vdd_x, 2.22):
            pair_at(diff_column, cell, x, reset_bottom, reset_top)
        box(cell, "psdm", 0.795, reset_bottom - 0.125, mirror(0.795), latch_top + 0.125)

        # sn, rn, ds and dr, VDD to the tap
        pair(cell, "li1", sn_x - 0.085, reset_bottom + 0.1, sn_x + 0.085, input_top - 0.5)
        pair(cell, "li1", ds_x - 0.085, input_bottom - 0.17, 2.305, input_bottom)
        pair(cell, "li1", ds_x - 0.085, input_bottom, ds_x + 0.085, input_bottom + 0.3)
        pair(cell, "li1", 2.135, reset_y, 2.305, input_bottom)
        pair(cell, "li1", vdd_x - 0.085, NTAP[1] - 0.05, vdd_x + 0.085, latch_bottom + 0.3)

        # SAE bar up to its stripe
        bar_y = sum(SAE_BAR) / 2
        poly_contact(cell, AXIS, bar_y)
        box(cell, "li1", AXIS - 0.165, bar_y - 0.085, AXIS + 0.165, bar_y + 0.085)
        mcon(cell, AXIS, bar_y)
        via(cell, AXIS, bar_y)
        box(cell, "met2", 0.0, SAE_STRIPE[0], WIDTH, SAE_STRIPE[1])
        pair(cell, "met1", SAE_X - 0.07, bar_y, SAE_X + 0.07, sae_y)
        pair_at(via, cell, SAE_X, bar_y, False)

        # nwell tap and VDD stripe
        tap_row(cell, 0.30, mirror(0.30), *NTAP)
        box(cell, "nsdm", 0.0, NTAP[0] - 0.125, WIDTH, NTAP[1] + 0.125)
        box(cell, "met2", 0.0, VDD_STRIPE[0], WIDTH, VDD_STRIPE[1])
        tap_y = sum(NTAP) / 2
        for x in (0.65, 1.80, AXIS, mirror(1.80), mirror(0.65)):
            mcon(cell, x, tap_y)
            via(cell, x, tap_y)
        box(cell, "nwell", 0.0, NWELL[0], WIDTH, NWELL[1])

        # output latch pfets, hvt
        # Q | sn | VDD | qb | Q, mirrored as qb | Q | VDD | rn | qb
        pullup_bottom, pullup_top = OUTPUT_PFET
        sn_gate, qb_gate = 1.485, 1.925
        q_outer_x, pullup_vdd_x, q_inner_x = 1.34, 1.78, 2.22
        pair(cell, "diff", 1.195, pullup_bottom, 2.365, pullup_top)
        for x in (q_outer_x, pullup_vdd_x, q_inner_x):
            pair_at(diff_column, cell, x, pullup_bottom, pullup_top)
        pair(cell, "li1", pullup_vdd_x - 0.085, pullup_top - 0.3, pullup_vdd_x + 0.085, NTAP[0] + 0.05)
        box(cell, "psdm", 1.07, pullup_bottom - 0.125, mirror(1.07), pullup_top + 0.125)
        box(cell, "hvtp", 1.015, pullup_bottom - 0.18, mirror(1.015), pullup_top + 0.18)

        # output latch nfets
        # VSS | sn | nq | qb | Q, mirrored as qb | Q | input_bottom | rn | VSS
        pulldown_bottom, pulldown_top = OUTPUT_NFET
        pair(cell, "diff", 1.195, pulldown_bottom, 2.365, pulldown_top)
        pair_at(diff_column, cell, q_outer_x, pulldown_bottom, pulldown_top)
        pair_at(diff_column, cell, q_inner_x, pulldown_bottom, pulldown_top)
        pair(cell, "li1", q_outer_x - 0.085, BOTTOM_TAP[1] - 0.05,
             q_outer_x + 0.085, pulldown_bottom + 0.3)
        box(cell, "nsdm", 1.07, 0.65, mirror(1.07), pulldown_top + 0.125)
        for x in (sn_gate, qb_gate):
            pair(cell, "poly", x, pulldown_bottom - 0.13, x + 0.15, pullup_top + 0.13)

        # sn and rn into the output latch
        output_gate_y = pullup_top + 0.32
        pair(cell, "poly", 1.115, pullup_top + 0.11, sn_gate + 0.15, output_gate_y + 0.165)
        pair_at(poly_contact, cell, 1.25, output_gate_y)
        pair(cell, "li1", 1.085, output_gate_y - 0.085, 1.415, output_gate_y + 0.085)
        pair_at(mcon, cell, 1.25, output_gate_y, False)
        pair(cell, "met1", sn_x - 0.07, output_gate_y, sn_x + 0.07, lower_y)
        pair(cell, "met1", sn_x - 0.07, output_gate_y - 0.145, 1.25, output_gate_y + 0.145)

        # Q and qb cross-coupling
        # qb reaches its gate on the lower li run and Q on the upper one
        low_y, high_y = pulldown_top + 0.275, pulldown_top + 0.615
        box(cell, "poly", qb_gate - 0.06, low_y - 0.165, qb_gate + 0.21, low_y + 0.165)
        box(cell, "poly", mirror(qb_gate + 0.21), high_y - 0.165,
            mirror(qb_gate - 0.06), high_y + 0.165)
        poly_contact(cell, qb_gate + 0.075, low_y)
        poly_contact(cell, mirror(qb_gate + 0.075), high_y)
        box(cell, "li1", qb_gate - 0.09, low_y - 0.085, mirror(q_inner_x) + 0.085, low_y + 0.085)
        box(cell, "li1", q_inner_x - 0.085, high_y - 0.085, mirror(qb_gate - 0.09), high_y + 0.085)
        mcon(cell, mirror(q_inner_x), low_y, False)
        mcon(cell, q_inner_x, high_y, False)
        pullup_y = (pullup_bottom + pullup_top) / 2
        pulldown_y = (pulldown_bottom + pulldown_top) / 2
        pair_at(mcon, cell, q_outer_x, pullup_y, False)
        pair_at(mcon, cell, q_inner_x, pullup_y, False)
        pair_at(mcon, cell, q_inner_x, pulldown_y, False)
        pair(cell, "met1", q_outer_x - 0.115, pullup_y - 0.145, q_inner_x + 0.115, pullup_y + 0.145)
        box(cell, "met1", q_inner_x - 0.115, 0.0, q_inner_x + 0.115, pullup_y)
        box(cell, "met1", mirror(q_inner_x) - 0.115, pulldown_y, mirror(q_inner_x) + 0.115, pullup_y)

        # bottom substrate tap and VSS
        tap_row(cell, 0.15, mirror(0.15), *BOTTOM_TAP)
        box(cell, "psdm", 0.0, 0.075, WIDTH, 0.65)
        box(cell, "met2", 0.0, VSS_STRIPE[0], WIDTH, VSS_STRIPE[1])
        tap_y = sum(BOTTOM_TAP) / 2
        for x in (VSS_X, 1.34):
            pair_at(mcon, cell, x, tap_y, False)
            pair_at(via, cell, x, tap_y, False)
        pair(cell, "met1", VSS_X - 0.07, tap_y, VSS_X + 0.07, sum(TOP_TAP) / 2)

        # ports
        label(cell, "met1", "BL", BL_X, HEIGHT - 0.15,
              (BL_X - TRACK / 2, HEIGHT - 0.30, BL_X + TRACK / 2, HEIGHT))
        label(cell, "met1", "BLB", mirror(BL_X), HEIGHT - 0.15,
              (mirror(BL_X) - TRACK / 2, HEIGHT - 0.30, mirror(BL_X) + TRACK / 2, HEIGHT))
        label(cell, "met1", "Q", q_inner_x, 0.15,
              (q_inner_x - 0.115, 0.0, q_inner_x + 0.115, 0.30))
        for name, (y1, y2) in (("VSS", VSS_STRIPE), ("VDD", VDD_STRIPE), ("SAE", SAE_STRIPE)):
            label(cell, "met2", name, AXIS, (y1 + y2) / 2, (0.0, y1, WIDTH, y2))

        return cell

    return SimpleNamespace(cell=draw_sense_amp(layout), HEIGHT=HEIGHT)


# ------------------------------------------------------------------------------
# Column floorplan
# ------------------------------------------------------------------------------

# From the bottom: sense amplifier, write driver, precharge, a spacer, then the
# sixteen rows with row 0 at the bottom. The spacer keeps the bit cells' nwell
# (VCELL) 1.27 um from the precharge nwell (VPRE).
ROWS       = netlist.ROWS
SPACER     = 1.00

# Supply straps on metal 3 through the periphery
VDD_X      = 2.50
STRAP_HALF = 0.20

# Stripes of the periphery cells (y in each cell)
SA_VSS     = 0.35
SA_VDD     = 4.875
WD_VSS     = 3.51
WD_VDD     = 4.95

LABEL_LAYERS = ("met1", "met2", "met3", "li1")
LEAVES = ("bitcell_c0", "bitcell_c1", "bitcell_c2", "bitcell_c3",
          "precharge", "write_driver", "sense_amp")


def via(cell, x, y):
    square(cell, "via", x, y, 0.15)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.20)


def strip_labels(cell):
    """Drop a child's port labels, so that only the top cell names nets."""
    layout = cell.layout()
    for name in LABEL_LAYERS:
        for datatype in (5, 16):
            cell.shapes(layer(layout, name, datatype)).clear()


def leaves(layout):
    """Every leaf cell by name, with the bit cell's constants."""
    bits = bit_cells(layout)
    periphery = periphery_cells(layout)
    amplifier = sense_amp_cell(layout)
    cells = {"bitcell_" + config: cell for config, cell in bits.cells.items()}
    cells.update(precharge=periphery.precharge, write_driver=periphery.write_driver,
                 sense_amp=amplifier.cell)
    floor = SimpleNamespace(bit=bits, sa_top=amplifier.HEIGHT)
    floor.wd_top = floor.sa_top + periphery.WRITE_DRIVER_HEIGHT
    floor.pch_top = floor.wd_top + periphery.PRECHARGE_HEIGHT
    floor.array_base = floor.pch_top + SPACER
    return cells, floor


# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------

def draw_column(layout, configs):
    cells, floor = leaves(layout)
    bit = floor.bit
    for cell in cells.values():
        strip_labels(cell)
    top = layout.create_cell(netlist.DRAWN)

    def row_y(row, y):
        """Global y of a point at y in the cell of this row."""
        if row % 2:
            return floor.array_base + (row + 1) * bit.HEIGHT - y
        return floor.array_base + row * bit.HEIGHT + y

    # periphery
    place(top, cells["sense_amp"], 0, 0)
    place(top, cells["write_driver"], 0, floor.sa_top)
    place(top, cells["precharge"], 0, floor.wd_top)

    # bitlines across the spacer
    for x in (bit.BL_X, bit.WIDTH - bit.BL_X):
        box(top, "met1", x - 0.10, floor.pch_top, x + 0.10, floor.array_base)

    # rows, mirrored in pairs; the poly wordline of each runs the cell pitch
    for row, config in enumerate(configs):
        cell = cells["bitcell_" + config]
        if row % 2:
            place(top, cell, 0, floor.array_base + (row + 1) * bit.HEIGHT, mirror_x=True)
        else:
            place(top, cell, 0, floor.array_base + row * bit.HEIGHT)

    # VSS: array tracks down into the spacer, then metal 3 to the sense amplifier
    for x in bit.VSS_X:
        box(top, "met1", x - 0.14, floor.pch_top + 0.35, x + 0.14, floor.array_base)
        via(top, x, floor.pch_top + 0.52)
        box(top, "met2", x - 0.225, floor.pch_top + 0.37, x + 0.225, floor.pch_top + 0.97)
        via2(top, x, floor.pch_top + 0.77)
        box(top, "met3", x - STRAP_HALF, SA_VSS - 0.20, x + STRAP_HALF, floor.pch_top + 0.97)
        via2(top, x, SA_VSS)
        via2(top, x, floor.sa_top + WD_VSS)

    # VDD: sense amplifier and write driver stripes joined on metal 3
    box(top, "met3", VDD_X - STRAP_HALF, SA_VDD - 0.165, VDD_X + STRAP_HALF,
        floor.sa_top + WD_VDD + 0.165)
    via2(top, VDD_X, SA_VDD)
    via2(top, VDD_X, floor.sa_top + WD_VDD)

    # ports
    def port(name, layer_name, x1, y1, x2, y2):
        label(top, layer_name, name, (x1 + x2) / 2, (y1 + y2) / 2, (x1, y1, x2, y2))

    for row in range(len(configs)):
        x1, y1, x2, y2 = bit.WL_METAL
        y1, y2 = sorted((row_y(row, y1), row_y(row, y2)))
        port("WL%d" % row, "met1", x1, y1, x2, y2)
    port("PCH_N", "met2", 0, floor.wd_top + 0.12, 0.40, floor.wd_top + 0.38)
    port("VPRE", "met2", 0, floor.wd_top + 1.90, 0.40, floor.wd_top + 2.16)
    port("WDE", "met2", 0, floor.sa_top + 0.07, 0.40, floor.sa_top + 0.36)
    port("D", "met2", 1.435, floor.sa_top + 5.765, 1.835, floor.sa_top + 6.025)
    port("SAE", "met2", 0, 5.18, 0.40, 5.47)
    port("Q", "met1", 2.105, 0, 2.335, 0.30)
    port("VDD", "met3", VDD_X - STRAP_HALF, 8.0, VDD_X + STRAP_HALF, 8.4)
    port("VSS", "met3", bit.VSS_X[0] - STRAP_HALF, 8.0, bit.VSS_X[0] + STRAP_HALF, 8.4)
    port("VCELL", "met1", bit.VDD_X - 0.14, floor.array_base + 0.5, bit.VDD_X + 0.14,
         floor.array_base + 0.9)
    return top


# ------------------------------------------------------------------------------
# Array supply
# ------------------------------------------------------------------------------

# Device sizes (um) and unit counts of cells/header.sp and cells/keeper.sp
HEADER_W         = 4.00
HEADER_L         = 0.15
HEADER_FINGERS   = 16
LEAK_W           = 0.42
LEAK_L           = 0.18
SWITCH_W         = 0.42
SWITCH_L         = 0.15
INVERTER_W       = 0.42
INVERTER_L       = 0.15
ALWAYS_ON_UNITS  = 22
LEG_UNITS        = (1, 2, 4, 8)

# Drawing rules and pitches
LICON            = 0.17
CONTACT_END      = 0.06
GATE_SPACE       = 0.08
STACK            = 0.34
ISLAND_SPACE     = 0.30
TRACK_PITCH      = 0.54
# The middle contact of a keeper unit sits 0.125 from either gate, so that the
# hvt switch and the standard-Vt leak unit are 0.42 apart (0.36 for hvtp.3
# plus hvtp.4, and for Magic's spacing of pfet and hvt pfet).
HVT_SPACE        = 0.125


def leg_order(always_on=ALWAYS_ON_UNITS, legs=LEG_UNITS):
    """Keeper legs along the row: 'a' for the always-on leg, else the KEEP bit."""
    counts = {"a": always_on}
    counts.update({str(bit): units for bit, units in enumerate(legs)})

    # pairs spread evenly out from the centre, odd units in the middle
    ranked = []
    for rank, (leg, units) in enumerate(counts.items()):
        pairs = units // 2
        ranked += [((index + 0.5) / pairs, -units, rank, leg) for index in range(pairs)]
    half = [leg for *_, leg in sorted(ranked)]
    middle = [leg for leg, units in counts.items() if units % 2]
    return half[::-1] + middle + half


# ------------------------------------------------------------------------------
# Supply primitives
# ------------------------------------------------------------------------------

def contact_column(cell, x, y1, y2):
    """Licons up a diffusion column from y1 to y2 with li over them; their centres."""
    count = max(1, int((y2 - y1 - 2 * CONTACT_END - LICON) / STACK + 1e-6) + 1)
    start = (y1 + y2 - (count - 1) * STACK) / 2
    centres = [start + index * STACK for index in range(count)]
    for y in centres:
        square(cell, "licon", x, y, LICON)
    box(cell, "li1", x - 0.085, centres[0] - 0.165, x + 0.085, centres[-1] + 0.165)
    return centres


def mcon_column(cell, x, centres):
    """Mcons on a contact column, 0.36 apart at least, with met1 over them."""
    span = centres[-1] - centres[0]
    count = int(span / 0.36 + 1e-6) + 1
    step = int(span / max(count - 1, 1) / 0.005 + 1e-6) * 0.005
    start = centres[0] + round((span - step * (count - 1)) / 0.01) * 0.005
    for index in range(count):
        square(cell, "mcon", x, start + index * step, 0.17)
    box(cell, "met1", x - 0.115, centres[0] - 0.145, x + 0.115, centres[-1] + 0.145)


def gate_contact(cell, x, y, metal=True, across=False):
    """Poly contact with its li pad and, with metal, an mcon and met1 pad."""
    ex, ey = (0.165, 0.135) if across else (0.135, 0.165)
    square(cell, "licon", x, y, LICON)
    box(cell, "poly", x - ex, y - ey, x + ex, y + ey)
    square(cell, "npc", x, y, 0.37)
    lx, ly = (0.165, 0.085) if across else (0.085, 0.165)
    box(cell, "li1", x - lx, y - ly, x + lx, y + ly)
    if metal:
        square(cell, "mcon", x, y, 0.17)
        box(cell, "met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def via_pads(cell, x, y):
    """Via with its met1 pad and a met2 pad for a horizontal track."""
    square(cell, "via", x, y, 0.15)
    box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def stub(cell, name, x, y1, y2):
    box(cell, name, x - 0.13, y1, x + 0.13, y2)


def track(cell, y, xs):
    box(cell, "met2", min(xs) - 0.16, y - 0.13, max(xs) + 0.16, y + 0.13)


def pin(cell, name, text, x1, y1, x2, y2):
    label(cell, name, text, (x1 + x2) / 2, (y1 + y2) / 2, (x1, y1, x2, y2))


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def draw_header(layout):
    """One row of hvt fingers, VDD and VCELL contacts alternating, a dummy at each end."""
    # Both end contacts are VDD only for an even finger count, so that the
    # dummies beyond them are shorted.
    if HEADER_FINGERS % 2:
        raise SystemExit("layout/column.py: the header needs an even finger count")
    cell = layout.create_cell("header")
    pitch = HEADER_L + 2 * GATE_SPACE + LICON
    left, bottom = 1.00, 1.30
    top = bottom + HEADER_W
    columns = [left + index * pitch for index in range(HEADER_FINGERS + 3)]
    gates = [x + pitch / 2 for x in columns[:-1]]
    first, last = columns[0] - 0.145, columns[-1] + 0.145

    # diffusion, implants and well
    tap = (last + 0.30, last + 0.72)
    box(cell, "diff", first, bottom, last, top)
    box(cell, "tap", tap[0], bottom, tap[1], top)
    box(cell, "psdm", first - 0.125, bottom - 0.125, last + 0.125, top + 0.125)
    box(cell, "nsdm", last + 0.125, bottom - 0.125, tap[1] + 0.125, top + 0.125)
    box(cell, "hvtp", first - 0.18, bottom - 0.18, last + 0.18, top + 0.18)
    box(cell, "nwell", first - 0.20, bottom - 0.20, tap[1] + 0.20, top + 0.20)
    width = tap[1] + 0.20

    # gates, SLEEP bar below the row
    sleep_bar = (bottom - 0.50, bottom - 0.35)
    sleep_x = first - 0.46
    for x in gates[1:-1]:
        box(cell, "poly", x - HEADER_L / 2, sleep_bar[0], x + HEADER_L / 2, top + 0.13)
    box(cell, "poly", sleep_x, sleep_bar[0], gates[-2] + HEADER_L / 2, sleep_bar[1])
    gate_contact(cell, sleep_x, sum(sleep_bar) / 2, across=True)
    box(cell, "met1", sleep_x - 0.20, sleep_bar[0] - 0.08, sleep_x + 0.20, sleep_bar[1] + 0.08)

    # dummies, gate tied to VDD through li between their two contacts
    dummy_y = top + 0.40
    for index in (0, len(gates) - 1):
        x = gates[index]
        box(cell, "poly", x - HEADER_L / 2, bottom - 0.13, x + HEADER_L / 2, dummy_y)
        gate_contact(cell, x, dummy_y, metal=False)
        box(cell, "li1", columns[index] - 0.085, top - 0.20, columns[index + 1] + 0.085,
            dummy_y + 0.085)

    # VDD up to the top bus, VCELL down to the bottom bus
    vdd_bus = (top + 0.75, top + 1.05)
    vcell_bus = (bottom - 1.10, bottom - 0.80)
    for index, x in enumerate(columns):
        centres = contact_column(cell, x, bottom, top)
        mcon_column(cell, x, centres)
        if index in (0, len(columns) - 1) or index % 2:
            box(cell, "met1", x - 0.115, centres[0] - 0.145, x + 0.115, vdd_bus[1])
        else:
            box(cell, "met1", x - 0.115, vcell_bus[0], x + 0.115, centres[-1] + 0.145)
    box(cell, "met1", columns[0] - 0.115, vdd_bus[0], width, vdd_bus[1])
    box(cell, "met1", columns[2] - 0.115, vcell_bus[0], columns[-3] + 0.115, vcell_bus[1])

    # well tap
    tap_x = sum(tap) / 2
    centres = contact_column(cell, tap_x, bottom, top)
    mcon_column(cell, tap_x, centres)
    box(cell, "met1", tap_x - 0.115, centres[0] - 0.145, tap_x + 0.115, vdd_bus[1])

    ports = {
        "SLEEP": (sleep_x - 0.20, sleep_bar[0] - 0.08, sleep_x + 0.20, sleep_bar[1] + 0.08),
        "VCELL": (columns[2] - 0.115, vcell_bus[0], columns[-3] + 0.115, vcell_bus[1]),
        "VDD":   (columns[0] - 0.115, vdd_bus[0], width, vdd_bus[1]),
    }
    for name, area in ports.items():
        pin(cell, "met1", name, *area)
    return cell, SimpleNamespace(ports=ports, vcell_bus=vcell_bus, well_left=first - 0.20,
                                 vdd_column=(columns[0] - 0.115, columns[0] + 0.115))


# ------------------------------------------------------------------------------
# Keeper
# ------------------------------------------------------------------------------

def draw_keeper(layout):
    """Code inverters, gate tracks, then one row of keeper units under their own tracks."""
    cell = layout.create_cell("keeper")
    rail_x = 0.30
    tap = (0.60, 1.15)

    # --------------------------------------------------------------------------
    # Code inverters
    # --------------------------------------------------------------------------

    # Two islands of two inverters, out | gate | supply | gate | out, nfets
    # below and hvt pfets above, inputs under the nfets.
    pitch = INVERTER_L + 2 * GATE_SPACE + LICON
    island = 2 * pitch + LICON + 2 * CONTACT_END
    n_bottom = 1.00
    n_top = n_bottom + INVERTER_W
    well_bottom = n_top + 0.40
    p_bottom = well_bottom + 0.25
    p_top = p_bottom + INVERTER_W
    pin_y = n_bottom - 0.40
    out_y = p_top + 0.35
    starts = [1.45 + index * (island + ISLAND_SPACE) for index in range(2)]
    inverters_end = starts[-1] + island

    inverters = []
    for start in starts:
        contacts = [start + CONTACT_END + LICON / 2 + index * pitch for index in range(3)]
        for y1, y2 in ((n_bottom, n_top), (p_bottom, p_top)):
            box(cell, "diff", start, y1, start + island, y2)
            for x in contacts:
                centres = contact_column(cell, x, y1, y2)
                if x == contacts[1]:
                    mcon_column(cell, x, centres)
        inverters += [(contacts[0] + pitch / 2, contacts[0]), (contacts[1] + pitch / 2, contacts[2])]

    tracks = [p_top + 0.90 + index * TRACK_PITCH for index in range(5)]
    gate_track_x = {0: [rail_x]}
    for bit, (gate_x, out_x) in enumerate(inverters):
        box(cell, "poly", gate_x - INVERTER_L / 2, pin_y, gate_x + INVERTER_L / 2, p_top + 0.13)
        gate_contact(cell, gate_x, pin_y)
        box(cell, "met1", gate_x - 0.13, pin_y - 0.20, gate_x + 0.13, pin_y + 0.20)
        box(cell, "li1", out_x - 0.085, n_bottom + 0.05, out_x + 0.085, out_y + 0.10)
        square(cell, "mcon", out_x, out_y, 0.17)
        stub(cell, "met1", out_x, out_y - 0.16, tracks[bit + 1] + 0.16)
        via_pads(cell, out_x, tracks[bit + 1])
        gate_track_x[bit + 1] = [out_x]
    for start in starts:
        box(cell, "npc", start + 0.20, pin_y - 0.185, start + island - 0.20, pin_y + 0.185)

    # taps, implants and straps
    n_strap = (n_bottom + INVERTER_W / 2 - 0.145, n_bottom + INVERTER_W / 2 + 0.145)
    p_strap = (p_bottom + INVERTER_W / 2 - 0.145, p_bottom + INVERTER_W / 2 + 0.145)
    for (y1, y2), strap in (((n_bottom, n_top), n_strap), ((p_bottom, p_top), p_strap)):
        box(cell, "tap", tap[0], y1, tap[1], y2)
        mcon_column(cell, sum(tap) / 2, contact_column(cell, sum(tap) / 2, y1, y2))
        box(cell, "met1", rail_x - 0.13, strap[0], inverters_end, strap[1])
    split = starts[0] - 0.125
    box(cell, "psdm", tap[0] - 0.125, n_bottom - 0.125, split, n_top + 0.125)
    box(cell, "nsdm", split, n_bottom - 0.125, inverters_end + 0.125, n_top + 0.125)
    box(cell, "nsdm", tap[0] - 0.125, p_bottom - 0.125, split, p_top + 0.125)
    box(cell, "psdm", split, p_bottom - 0.125, inverters_end + 0.125, p_top + 0.125)
    box(cell, "hvtp", starts[0] - 0.18, p_bottom - 0.18, inverters_end + 0.18, p_top + 0.18)

    # VSS down from its gate track to the nfet strap
    via_pads(cell, rail_x, sum(n_strap) / 2)
    box(cell, "met2", rail_x - 0.13, sum(n_strap) / 2, rail_x + 0.13, tracks[0])

    # --------------------------------------------------------------------------
    # Keeper units
    # --------------------------------------------------------------------------

    # A unit is a select switch and a leak unit in series on one island, VDD
    # on the left and VCELL on the right, the same way round in every unit.
    bottom = tracks[-1] + 0.70
    top = bottom + max(SWITCH_W, LEAK_W)
    middle_top = bottom + min(SWITCH_W, LEAK_W)
    bar = (top + 0.35, top + 0.50)
    on_y = bar[1] + 0.30
    on_tracks = [on_y + 0.65 + index * TRACK_PITCH for index in range(5)]
    vcell_bus = (on_tracks[-1] + 0.50, on_tracks[-1] + 0.85)

    left_x = CONTACT_END + LICON / 2
    switch_x = left_x + LICON / 2 + GATE_SPACE + SWITCH_L / 2
    middle_x = switch_x + SWITCH_L / 2 + HVT_SPACE + LICON / 2
    leak_x = middle_x + LICON / 2 + HVT_SPACE + LEAK_L / 2
    right_x = leak_x + LEAK_L / 2 + GATE_SPACE + LICON / 2
    length = right_x + LICON / 2 + CONTACT_END
    unit_pitch = length + ISLAND_SPACE

    # Where the two widths differ, the step keeps 0.25 of the wider diffusion
    # past its gate (poly.7).
    if SWITCH_W > LEAK_W:
        step_x = switch_x + SWITCH_L / 2 + 0.25
    else:
        step_x = leak_x - LEAK_L / 2 - 0.25

    legs = [None] + leg_order() + [None]
    row_start = inverters_end + 0.60
    row_end = row_start + (len(legs) - 1) * unit_pitch + length
    bar_x = row_end + 0.45
    right = bar_x + 0.60
    on_track_x = {}
    vcell_x = []
    for index, leg in enumerate(legs):
        x = row_start + index * unit_pitch
        box(cell, "diff", x, bottom, x + step_x, bottom + SWITCH_W)
        box(cell, "diff", x + step_x, bottom, x + length, bottom + LEAK_W)
        box(cell, "hvtp", x + switch_x - SWITCH_L / 2 - 0.18, bottom - 0.18,
            x + switch_x + SWITCH_L / 2 + 0.18, bottom + SWITCH_W + 0.18)
        left = contact_column(cell, x + left_x, bottom, bottom + SWITCH_W)
        middle = contact_column(cell, x + middle_x, bottom, middle_top)
        drain = contact_column(cell, x + right_x, bottom, bottom + LEAK_W)
        mcon_column(cell, x + left_x, left)
        box(cell, "poly", x + leak_x - LEAK_L / 2, bottom - 0.13, x + leak_x + LEAK_L / 2, bar[1])

        # dummies: every terminal at VDD
        if leg is None:
            box(cell, "poly", x + switch_x - SWITCH_L / 2, bottom - 0.13,
                x + switch_x + SWITCH_L / 2, bar[1])
            mcon_column(cell, x + middle_x, middle)
            mcon_column(cell, x + right_x, drain)
            continue

        # switch gate down to its track
        track_index = 0 if leg == "a" else int(leg) + 1
        gate_y = bottom - 0.40
        box(cell, "poly", x + switch_x - SWITCH_L / 2, gate_y,
            x + switch_x + SWITCH_L / 2, bottom + SWITCH_W + 0.13)
        gate_contact(cell, x + switch_x, gate_y)
        stub(cell, "met1", x + switch_x, tracks[track_index] - 0.16, gate_y + 0.16)
        via_pads(cell, x + switch_x, tracks[track_index])
        gate_track_x[track_index].append(x + switch_x)

        # leg node up to its track, drain up to the VCELL bus
        for column_x, centres in ((middle_x, middle), (right_x, drain)):
            box(cell, "li1", x + column_x - 0.085, centres[-1], x + column_x + 0.085, on_y + 0.10)
            square(cell, "mcon", x + column_x, on_y, 0.17)
        stub(cell, "met1", x + middle_x, on_y - 0.16, on_tracks[track_index] + 0.16)
        via_pads(cell, x + middle_x, on_tracks[track_index])
        on_track_x.setdefault(track_index, []).append(x + middle_x)
        stub(cell, "met1", x + right_x, on_y - 0.16, vcell_bus[1])
        vcell_x.append(x + right_x)

    strap = (left[0] - 0.145, left[-1] + 0.145)
    for index, xs in gate_track_x.items():
        track(cell, tracks[index], xs)
    for index, xs in on_track_x.items():
        track(cell, on_tracks[index], xs)
    box(cell, "met1", min(vcell_x) - 0.13, vcell_bus[0], max(vcell_x) + 0.13, vcell_bus[1])

    # leak gates on one VDD bar
    box(cell, "poly", row_start + switch_x - SWITCH_L / 2, bar[0], bar_x, bar[1])
    gate_contact(cell, bar_x, sum(bar) / 2, across=True)
    stub(cell, "met1", bar_x, strap[0], sum(bar) / 2 + 0.16)
    box(cell, "met1", rail_x - 0.13, strap[0], right, strap[1])
    box(cell, "psdm", row_start - 0.125, bottom - 0.125, row_end + 0.125, top + 0.125)

    # Well tap under the whole row, because Magic's LU.3 wants every pfet within
    # 15 um of one. Its li runs over the gate tracks to the VDD riser.
    tap_strip = (bottom - 1.16, bottom - 0.75)
    tap_y = sum(tap_strip) / 2
    box(cell, "tap", row_start, tap_strip[0], row_end, tap_strip[1])
    box(cell, "nsdm", row_start - 0.125, tap_strip[0] - 0.125, row_end + 0.125, tap_strip[1] + 0.125)
    for index in range(len(legs)):
        square(cell, "licon", row_start + index * unit_pitch + middle_x, tap_y, LICON)
    box(cell, "li1", rail_x - 0.13, tap_y - 0.085, row_end - 0.10, tap_y + 0.085)
    square(cell, "mcon", rail_x, tap_y, 0.17)

    # VDD riser and one well from the inverter pfets to the units
    stub(cell, "met1", rail_x, p_strap[0], strap[1])
    box(cell, "nwell", tap[0] - 0.20, well_bottom, right, top + 0.20)

    ports = {"VSS": (rail_x - 0.13, n_strap[0], starts[0] - 0.20, n_strap[1]),
             "VDD": (rail_x - 0.13, p_strap[1] + 0.20, rail_x + 0.13, p_strap[1] + 0.60),
             "VCELL": (min(vcell_x) - 0.13, vcell_bus[0], max(vcell_x) + 0.13, vcell_bus[1])}
    for bit, (gate_x, _) in enumerate(inverters):
        ports["KEEP%d" % bit] = (gate_x - 0.13, pin_y - 0.20, gate_x + 0.13, pin_y + 0.20)
    for name, area in ports.items():
        pin(cell, "met1", name, *area)
    return cell, SimpleNamespace(ports=ports, width=right, vcell_bus=vcell_bus, strap=strap)


# ------------------------------------------------------------------------------
# Supply block
# ------------------------------------------------------------------------------

def draw_vcell_supply(layout):
    """Keeper and header side by side, VCELL buses in line."""
    header, header_plan = draw_header(layout)
    keeper, keeper_plan = draw_keeper(layout)
    for cell in (header, keeper):
        strip_labels(cell)
    top = layout.create_cell("vcell_supply")

    # Header flipped, so that its VCELL bus comes to the top. The wells keep
    # apart by the 1.27 um spacing, because how the two would merge depends on
    # the device sizes.
    dx = keeper_plan.width + 1.27 - header_plan.well_left
    dy = keeper_plan.vcell_bus[1] + header_plan.vcell_bus[0]
    place(top, keeper, 0, 0)
    place(top, header, dx, dy, mirror_x=True)

    def flipped(x1, y1, x2, y2):
        return (x1 + dx, dy - y2, x2 + dx, dy - y1)

    # VCELL along the top, VDD from the keeper's strap to the header's end contact
    keeper_vcell = keeper_plan.ports["VCELL"]
    header_vcell = flipped(*header_plan.ports["VCELL"])
    box(top, "met1", keeper_vcell[2] - 0.10, keeper_vcell[1], header_vcell[0] + 0.10, keeper_vcell[3])
    box(top, "met1", keeper_plan.width - 0.10, keeper_plan.strap[0],
        dx + header_plan.vdd_column[1], keeper_plan.strap[1])

    ports = dict(keeper_plan.ports)
    ports["SLEEP"] = flipped(*header_plan.ports["SLEEP"])
    for name, area in ports.items():
        pin(top, "met1", name, *area)
    return top, SimpleNamespace(ports=ports)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def only(cell):
    """Save options that write one cell and its children."""
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    return options


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/column.py")
    parser.add_argument("--block", choices=("column", "supply"), default="column")
    parser.add_argument("--out", default=None)
    parser.add_argument("--generated", default=str(ROOT / "generated"))
    args = parser.parse_args(argv)
    out = Path(args.out or ROOT / "build" / args.block)
    out.mkdir(parents=True, exist_ok=True)

    # supply cells, each alone with its own labels
    if args.block == "supply":
        for draw in (draw_header, draw_keeper, draw_vcell_supply):
            layout = new_layout()
            cell, _ = draw(layout)
            layout.write(str(out / (cell.name + ".gds")), only(cell))
        return 0

    # leaf cells alone, each with its own labels
    layout = new_layout()
    cells, _ = leaves(layout)
    for name in LEAVES:
        layout.write(str(out / (name + ".gds")), only(cells[name]))

    layout = new_layout()
    top = draw_column(layout, records.drawn_configs(Path(args.generated)))
    layout.write(str(out / (netlist.DRAWN + ".gds")), only(top))
    return 0


if __name__ == "__main__":
    sys.exit(main())
