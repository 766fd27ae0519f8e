# ==========================================================================
#  dg_column.py   drawn column slice of the Dongram array
# ==========================================================================

import os
import sys

pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [pdk, os.path.join(pdk, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout", "dg_column.gds")

# --------------------------------------------------------------------------
#  Device sizes (w, l in um, fingers)
# --------------------------------------------------------------------------

# Each entry is (w, l, ng) of the schematic device, w summed over fingers.
SIZES = {
    # dg_cell
    "cell.MN":   (0.20, 0.13, 1),    # XMN1 XMN2
    "cell.MP":   (0.15, 0.50, 1),    # XMP1 XMP2
    "cell.MA":   (0.20, 0.13, 1),    # XMA1 XMA2
    "cell.MR1":  (0.30, 0.13, 1),    # XMR1
    "cell.MR2":  (0.20, 0.13, 1),    # XMR2
    # dg_tapsel
    "tapsel.M":  (0.50, 0.13, 1),    # all thirty switches
    # dg_pre
    "pre.MP":    (0.15, 0.13, 1),    # XMP
    # dg_sa
    "sa.MT":     (0.50, 0.13, 1),    # XMT
    "sa.MI":     (2.00, 0.30, 2),    # XMIR XMIT, one PCell a finger, and the two dummies
    "sa.MN":     (1.00, 0.40, 2),    # XMNR XMNT
    "sa.MP":     (4.00, 0.13, 2),    # XMPR XMPT
    "sa.MR":     (0.50, 0.13, 1),    # XMRR XMRT
    "sa.MS":     (0.50, 0.13, 1),    # XMSR XMST
    "sa.MIN":    (0.40, 0.13, 1),    # XMIN1 XMIN2
    "sa.MIP":    (0.80, 0.13, 1),    # XMIP1 XMIP2
    "sa.MDN":    (0.50, 0.13, 1),    # XMD1 XMD2 XMB1 XMB2
    "sa.MDP":    (2.00, 0.13, 1),    # XMD3 XMD4 XMB3 XMB4
    "sa.MC":     (0.15, 0.13, 1),    # XMC
    "sa.MCD":    (0.15, 0.26, 1),    # XMCD
    "sa.MTS":    (0.30, 0.13, 1),    # XMTS
    "sa.MRD":    (0.15, 0.13, 1),    # XMRD
    "sa.MCT":    (2.00, 0.80, 2),    # XMCT
    # dg_wdrv
    "wdrv.MP1":  (3.00, 0.13, 2),    # XMP1
    "wdrv.MP2":  (3.00, 0.13, 2),    # XMP2
    "wdrv.MN1":  (1.50, 0.13, 1),    # XMN1
    "wdrv.MN2":  (0.30, 0.13, 1),    # XMN2
    "wdrv.MP":   (8.00, 0.13, 4),    # XMP3 XMP4
    "wdrv.MN":   (10.0, 0.13, 5),    # XMN3 XMN4
}

# --------------------------------------------------------------------------
#  Layers and rules
# --------------------------------------------------------------------------

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
          "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0),
          "via3": (49, 0), "m4": (50, 0)}
LABELS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("dg_column")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value * 200) / 200


def rect(name, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer[name]).insert(box)
    return box


def label(name, text, x, y):
    top.shapes(layout.layer(*LABELS[name])).insert(db.DText(text, snap(x), snap(y)))


# --------------------------------------------------------------------------
#  Vias and contacts, centred on (x, y)
# --------------------------------------------------------------------------

def via(lower, x, y, below="x", above="y"):
    """One cut from lower metal to the next. Each metal gets its end caps along
    the axis of the wire that it joins; "pad" leaves a metal to the caller."""
    cut, upper = {"m1": ("via1", "m2"), "m2": ("via2", "m3"), "m3": ("via3", "m4")}[lower]
    rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal, along in ((lower, below), (upper, above)):
        if along != "pad":
            ex, ey = (0.145, 0.105) if along == "x" else (0.105, 0.145)
            rect(metal, x - ex, y - ey, x + ex, y + ey)


def pad(metal, x, y, w=0.38, h=0.38):
    """Landing pad big enough for the minimum metal area."""
    rect(metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def poly_contact(x, y, pad=False):
    """Poly to Metal1; pad=True gives Metal1 enough area for a lone via."""
    rect("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    ex, ey = (0.23, 0.105) if pad else (0.13, 0.08)
    rect("m1", x - ex, y - ey, x + ex, y + ey)


def stack(x, y, to="m3", below="x", above="x", pads=(0.38, 0.38)):
    """Via stack from a Metal1 wire up to a wire on the given metal, with
    landing pads on the metals between."""
    chain = ["m1", "m2", "m3", "m4"]
    for lower, upper in zip(chain, chain[1:chain.index(to) + 1]):
        via(lower, x, y, below if lower == "m1" else "pad", above if upper == to else "pad")
        if upper != to:
            pad(upper, x, y, *pads)


def hwire(metal, x1, x2, y, w=0.16):
    return rect(metal, x1, y - w / 2, x2, y + w / 2)


def vwire(metal, x, y1, y2, w=0.16):
    return rect(metal, x - w / 2, y1, x + w / 2, y2)


# --------------------------------------------------------------------------
#  Devices, one PCell each
# --------------------------------------------------------------------------

class Device:
    """A kit PCell placed with its Activ box's lower left corner at (x, y).
    sd lists the source and drain Metal1 strips from left to right, gates the
    poly fingers in the same order."""

    def __init__(self, kind, params, x, y):
        cell = layout.create_cell(kind, "SG13_dev", params)
        activ = db.Region(cell.begin_shapes_rec(layer["activ"])).bbox().to_dtype(layout.dbu)
        self.trans = db.DCplxTrans(1, 0, False, x - activ.left, y - activ.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.sd = sorted(self._boxes(cell, "m1"), key=lambda box: box.center().x)
        self.gates = sorted(self._boxes(cell, "poly"), key=lambda box: box.center().x)

    def near(self, x):
        """The source or drain strip nearest to x."""
        return min(self.sd, key=lambda box: abs(box.center().x - x))

    def _boxes(self, cell, name):
        region = db.Region(cell.begin_shapes_rec(layer[name])).merged()
        return [self.trans * polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def params(size, split=1):
    w, l, fingers = SIZES[size]
    return {"w": f"{w / split:.3f}u", "l": f"{l}u", "ng": fingers // split}


def mos(kind, size, x, y, split=1):
    """One PCell of a device from the size table, or one of split equal parts."""
    return Device(kind, params(size, split), x, y)


def width_of(kind, size):
    """Activ width of a PCell. The variant is the one placed later, so no
    stray cell is left in the file."""
    cell = layout.create_cell(kind, "SG13_dev", params(size))
    return db.Region(cell.begin_shapes_rec(layer["activ"])).bbox().to_dtype(layout.dbu).width()


def tap(kind, x, y, w, l):
    return Device(kind, {"w": f"{w}u", "l": f"{l}u"}, x, y)


def gate_to(device, y, index=0, pad=False):
    """Extend one gate finger vertically to a poly contact centred at height y."""
    gate = device.gates[index]
    x = gate.center().x
    if y > gate.top:
        rect("poly", gate.left, gate.top, gate.right, y + (0.15 if gate.width() > 0.3 else 0))
    else:
        rect("poly", gate.left, y - (0.15 if gate.width() > 0.3 else 0), gate.right, gate.bottom)
    poly_contact(x, y, pad=pad)
    return x


# --------------------------------------------------------------------------
#  Slice floorplan
# --------------------------------------------------------------------------

WIDTH = 10.90
PITCH = 2.10
RAIL = 0.30

# vertical Metal2 tracks of the array (centre x)
X_WBL, X_VSS1, X_RBL, X_VSS2, X_WBLB = 0.65, 2.555, 4.40, 8.63, 10.25
VDD_SHIELD = (4.75, 8.00)

# activ left edges of the cell devices, left to right
X_MA1, X_MN1, X_MR2, X_MR1, X_MP1, X_MP2, X_MN2, X_MA2 = 0.50, 1.58, 2.66, 3.74, 5.17, 6.62, 8.48, 9.56
NWELL_ARRAY = (4.86, 8.17)
X_WWL1, X_RWL, X_WWL2 = 1.50, 3.50, 9.45


def storage_cell(word, base):
    """8T cell: one row of devices between the Q track above and the QB track below."""
    r = base + 0.85
    ma1 = mos("nmos", "cell.MA", X_MA1, r)
    mn1 = mos("nmos", "cell.MN", X_MN1, r)
    mr2 = mos("nmos", "cell.MR2", X_MR2, r)
    mr1 = mos("nmos", "cell.MR1", X_MR1, r)
    mp1 = mos("pmos", "cell.MP", X_MP1, r)
    mp2 = mos("pmos", "cell.MP", X_MP2, r)
    mn2 = mos("nmos", "cell.MN", X_MN2, r)
    ma2 = mos("nmos", "cell.MA", X_MA2, r)

    q_y, qb_y, wwl_y, rwl_y = r + 0.56, r - 0.26, r + 0.925, r - 0.625

    # Q: access and pull-down drains, then up to the track
    rect("m1", ma1.sd[1].left, r + 0.02, mn1.sd[0].right, r + 0.28)
    rect("m1", ma1.sd[1].left, r, ma1.sd[1].right, q_y + 0.08)
    rect("m1", mp1.sd[0].left, r, mp1.sd[0].right, q_y + 0.08)
    q_gates = [gate_to(device, q_y) for device in (mr2, mp2, mn2)]
    rect("m1", ma1.sd[1].left, q_y - 0.08, q_gates[-1] + 0.13, q_y + 0.08)

    # QB: pull-up and access drains, then down to the track
    rect("m1", mn2.sd[1].left, r + 0.02, ma2.sd[0].right, r + 0.28)
    rect("m1", ma2.sd[0].left, qb_y - 0.08, ma2.sd[0].right, r + 0.28)
    rect("m1", mp2.sd[1].left, qb_y - 0.08, mp2.sd[1].right, r + 0.28)
    qb_gates = [gate_to(device, qb_y) for device in (mn1, mp1)]
    rect("m1", qb_gates[0] - 0.13, qb_y - 0.08, ma2.sd[0].right, qb_y + 0.08)

    # read stack
    rect("m1", mr2.sd[1].left, r + 0.02, mr1.sd[0].right, r + 0.28)

    # supplies and bitlines, one via each
    rect("m1", mn1.sd[1].left, r + 0.02, mr2.sd[0].right, r + 0.28)
    rect("m1", mp1.sd[1].left, r + 0.02, mp2.sd[0].right, r + 0.28)
    for x in (X_WBL, X_VSS1, X_RBL, (mp1.sd[1].center().x + mp2.sd[0].center().x) / 2, X_VSS2, X_WBLB):
        rect("m1", x - 0.15, r, x + 0.15, r + 0.30)
        via("m1", x, r + 0.15, "y", "y")

    # word lines
    for device, x_via, y in ((ma1, X_WWL1, wwl_y), (ma2, X_WWL2, wwl_y), (mr1, X_RWL, rwl_y)):
        x_gate = gate_to(device, y)
        rect("m1", min(x_gate, x_via) - 0.15, y - 0.105, max(x_gate, x_via) + 0.15, y + 0.105)
        stack(x_via, y, "m3", pads=(0.30, 0.48))
    rect("m3", 0, wwl_y - 0.1, WIDTH, wwl_y + 0.1)
    rect("m3", 0, rwl_y - 0.1, WIDTH, rwl_y + 0.1)
    label("m3", f"WWL{word}", 0.2, wwl_y)
    label("m3", f"RWL{word}", 0.2, rwl_y)


def array_ties(y):
    """Substrate and n-well ties in a row whose Activ spans y to y + 0.78."""
    tap("ntap1", 5.88, y, 1.0, 0.78)
    rect("m1", 5.88 + 0.08, y + 0.09, 5.88 + 0.92, y + 0.69)
    via("m1", 6.38, y + 0.39, "x", "y")
    for x in (X_VSS1, X_VSS2):
        tap("ptap1", x - 0.39 if x < NWELL_ARRAY[0] else max(x - 0.39, NWELL_ARRAY[1] + 0.24), y, 0.78, 0.78)
        via("m1", x, y + 0.39, "x", "y")
    rect("m3", 0, y + 0.29, WIDTH, y + 0.49)
    for x in (RAIL / 2, X_VSS1, X_VSS2):
        via("m2", x, y + 0.39, "y", "pad")


def array(base):
    array_ties(base)
    first = base + 1.0
    for word in range(16):
        storage_cell(word, first + word * PITCH)
    top_ties = first + 16 * PITCH + 0.22
    array_ties(top_ties)
    rect("nwell", NWELL_ARRAY[0], base - 0.24, NWELL_ARRAY[1], top_ties + 0.78 + 0.24)
    return top_ties + 0.78 + 0.3


# --------------------------------------------------------------------------
#  Tap selector
# --------------------------------------------------------------------------

# The lower branch (T0 to T7) is drawn on the left and the upper branch
# (T8 to T15) as its mirror image on the right; TAP lies on the axis.

TAP_ROW = 1.68                       # four tap lines, pitch 0.42
L1_RISER = (3.52, 3.94, 3.10, 4.63)  # Metal2 column of L1_k beside the left branch
CODE_M4 = {"C0": 3.50, "CN0": 7.40, "C1": 2.55, "CN1": 8.20, "C2": 3.00, "CN2": 6.90, "C3": 4.63, "CN3": 6.27}


def tap_selector(yb):
    mirror = lambda x, side: x if side == 0 else WIDTH - x
    place = lambda x, side: x if side == 0 else WIDTH - x - 0.81
    y_code = {"C0": yb + 1.35, "CN0": yb + 1.75}
    row_y = [yb + 2.10 + TAP_ROW * k for k in range(4)]
    y_l2 = row_y[3] + TAP_ROW + 0.90
    y_code.update({"C1": y_l2 + 0.80, "CN1": y_l2 + 1.20})
    y_l3 = y_l2 + 1.58
    y_l34 = y_l2 + 1.84
    y_code.update({"C3": y_l34 + 0.80, "CN3": y_l34 + 0.80, "C2": y_l34 + 1.20, "CN2": y_l34 + 1.60})
    columns = {}

    def column(net, x, y_from):
        """Gate poly run down or up to its code line, with the contact there."""
        columns.setdefault(net, []).append(x)
        y = y_code[net]
        rect("poly", x - 0.065, min(y, y_from), x + 0.065, max(y, y_from))
        poly_contact(x, y)

    for side in (0, 1):
        # first level: one pair of taps in each of four rows
        for k, y in enumerate(row_y):
            a = mos("pmos", "tapsel.M", place(0.70, side), y + 0.59)
            b = mos("pmos", "tapsel.M", place(1.72, side), y + 0.59)
            outer, inner = mirror(0.85, side), mirror(2.38, side)
            lines = (0, 2) if side == 0 else (1, 3)
            for x, line in zip((outer, inner), lines):
                y_line = y + 0.21 + 0.42 * line
                if y_line < y + 0.59:
                    vwire("m1", x, y_line - 0.105, y + 0.60)
                elif y_line > y + 1.09:
                    vwire("m1", x, y + 1.08, y_line + 0.105)
                stack(x, y_line, "m3", below="y", above="x")
            rect("m1", min(a.near(mirror(1.36, side)).left, b.near(mirror(1.87, side)).left), y + 0.59,
                 max(a.near(mirror(1.36, side)).right, b.near(mirror(1.87, side)).right), y + 0.99)
            junction, riser = mirror(1.615, side), mirror(L1_RISER[k], side)
            vwire("m1", junction, y + 0.25, y + 0.70)
            hwire("m1", min(junction, riser) - 0.08, max(junction, riser) + 0.08, y + 0.33)
            via("m1", riser, y + 0.33, "x", "y")
            vwire("m2", riser, y + 0.33, (y_l2 - 0.70, y_l2 - 0.30, y_l2 + 0.25, y_l2 + 0.25)[k], 0.20)
        column("C0", mirror(1.105, side), row_y[3] + 1.27)
        column("CN0", mirror(2.125, side), row_y[3] + 1.27)

        # second level, fed from the risers
        for x in (0.70, 1.72, 2.95, 3.97):
            mos("pmos", "tapsel.M", place(x, side), y_l2)
        rect("psd", mirror(0.52, side), y_l2 - 0.30, mirror(4.96, side), y_l2 + 0.80)
        for riser, target, y in ((L1_RISER[0], 0.85, y_l2 - 0.70), (L1_RISER[1], 2.38, y_l2 - 0.30)):
            via("m1", mirror(riser, side), y, "x", "y")
            hwire("m1", min(mirror(riser, side), mirror(target, side)) - 0.08,
                  max(mirror(riser, side), mirror(target, side)) + 0.08, y)
            vwire("m1", mirror(target, side), y - 0.08, y_l2 + 0.01)
        for x in (L1_RISER[2], L1_RISER[3]):
            via("m1", mirror(x, side), y_l2 + 0.25, "y", "y")
        for left, right, net_a, net_b in ((1.36, 1.87, "C1", "CN1"), (3.61, 4.12, "C1", "CN1")):
            rect("m1", mirror(left, side) - 0.08, y_l2 + 0.10, mirror(right, side) + 0.08, y_l2 + 0.40)
            via("m1", mirror((left + right) / 2, side), y_l2 + 0.25, "x", "y")
            vwire("m2", mirror((left + right) / 2, side), y_l2 + 0.25, y_l34 + 0.25, 0.20)
            column(net_a, mirror(left - 0.255, side), y_l2 + 0.68)
            column(net_b, mirror(right + 0.255, side), y_l2 + 0.68)

        # third and fourth levels
        for x in (1.465, 3.205, 4.225):
            mos("pmos", "tapsel.M", place(x, side), y_l34)
        via("m1", mirror(1.615, side), y_l34 + 0.25, "y", "y")
        via("m1", mirror(3.865, side), y_l34 + 0.25, "y", "y")
        rect("m1", mirror(2.125, side) - 0.08, y_l34 + 0.10, mirror(3.355, side) + 0.08, y_l34 + 0.40)
        vwire("m1", mirror(3.355, side), y_l3 - 0.08, y_l34 + 0.01)
        vwire("m1", mirror(4.375, side), y_l3 - 0.08, y_l34 + 0.01)
        hwire("m1", min(mirror(3.355, side), mirror(4.375, side)) - 0.08, max(mirror(3.355, side), mirror(4.375, side)) + 0.08, y_l3)
        column("C2", mirror(1.87, side), y_l34 + 0.68)
        column("CN2", mirror(3.61, side), y_l34 + 0.68)
        column("C3" if side == 0 else "CN3", mirror(4.63, side), y_l34 + 0.68)

    # tap lines, lower branch on lines 0 and 2 of each row, upper on 1 and 3
    for k, y in enumerate(row_y):
        for line, tap_index in enumerate((2 * k, 8 + 2 * k, 2 * k + 1, 9 + 2 * k)):
            y_line = y + 0.21 + 0.42 * line
            rect("m3", 0, y_line - 0.10, WIDTH, y_line + 0.10)
            label("m3", f"T{tap_index}", 0.2, y_line)

    # TAP between the two last switches
    rect("m1", 4.885 - 0.08, y_l34 + 0.10, WIDTH - 4.885 + 0.08, y_l34 + 0.40)
    via("m1", WIDTH / 2, y_l34 + 0.25, "x", "y")

    # code lines, each fed from its pin by a Metal4 run
    for net, xs in columns.items():
        hwire("m1", min(xs + [CODE_M4[net]]) - 0.30, max(xs + [CODE_M4[net]]) + 0.30, y_code[net])
        x = CODE_M4[net]
        stack(x, y_code[net], "m4", below="x", above="y")
        vwire("m4", x, 0, y_code[net] + 0.145, 0.20)
        label("m4", net, x, 0.1)

    # n-well, tied to VDDP between the branches and fed from the rail below
    top_y = y_code["CN2"] + 0.35
    rect("nwell", 0.39, yb + 0.95, WIDTH - 0.39, top_y)
    for y in (row_y[0] + 0.70, row_y[2] + 0.70):
        tap("ntap1", WIDTH / 2 - 0.5, y, 1.0, 0.78)
        via("m1", WIDTH / 2, y + 0.39, "x", "y")
    vwire("m2", WIDTH / 2, yb + 0.5, row_y[2] + 1.09, 0.20)
    via("m2", WIDTH / 2, yb + 0.5, "y", "x")
    rect("m3", 0, yb + 0.40, WIDTH, yb + 0.60)
    return {"top": top_y, "tap": y_l34 + 0.25, "rows": row_y}


# --------------------------------------------------------------------------
#  Sense latch, CAL switch and precharge
# --------------------------------------------------------------------------

XC = 6.13            # axis of the latch
X_RBL_SA = 2.17      # Metal2 run of RBL beside the latch
X_SAE = 10.15        # Metal2 link between the two SAE lines
X_TAP = WIDTH / 2    # Metal2 riser of TAP from the tap selector
X_TAPIN = X_TAP - 0.51  # Metal2 riser of TAPIN from the sample switch
X_D, X_VPRE, X_T8, X_VDDP = 10.30, 1.15, 3.88, 9.00


def sense_latch(yb, y_tap, y_t8):
    found = {}

    # rows
    y_sw = yb + 0.25
    y_sae0, y_vss0 = yb + 0.74, yb + 1.19
    finger = {name: SIZES[name][0] / SIZES[name][2] for name in ("sa.MT", "sa.MCT", "sa.MI", "sa.MN", "sa.MP", "sa.MS", "sa.MDP")}
    nc = yb + 1.54
    nb = nc + max(1.95, finger["sa.MCT"] + 0.95, finger["sa.MT"] + 1.45)
    t = nb + finger["sa.MI"]
    na = t + 1.2
    u = na + finger["sa.MN"]
    pb = u + 0.95
    y_rail = pb + max(finger["sa.MP"], finger["sa.MS"]) + 0.30
    ps_top = y_rail + 0.26 + finger["sa.MDP"]
    t_a, t_b, t_c = ps_top + 0.26, ps_top + 0.66, ps_top + 1.06
    ns = ps_top + 1.36
    y_vss1 = ns + 0.83
    y_pre = ns + 1.48

    # supplies of the lower rows
    for y in (y_vss0, y_vss1):
        hwire("m1", 0, WIDTH, y, 0.30)
        via("m1", RAIL / 2, y, "x", "y")
    for x, y in ((0.80, nc), (WIDTH - 1.58, nc), (1.00, ns - 0.20)):
        tap("ptap1", x, y, 0.78, 0.78)
        rail = y_vss0 if y == nc else y_vss1
        vwire("m1", x + 0.39, min(y + 0.39, rail), max(y + 0.39, rail), 0.50)

    # tail and TAP capacitor
    mct = mos("nmos", "sa.MCT", XC - 0.79 - width_of("nmos", "sa.MCT"), nc)
    mt = mos("nmos", "sa.MT", XC - 0.405, nc)
    for strip in mct.sd + [mt.near(XC - 0.255)]:
        vwire("m1", strip.center().x, y_vss0, strip.bottom + 0.05)
    gate_to(mt, y_sae0, pad=True)
    stack(XC, y_sae0, "m3", below="x", above="x")
    y_tapline = nb - 0.635
    # capacitor gates joined just above the device, contact on the last one,
    # clear of the dummy contact above
    y_join = nc + finger["sa.MCT"] + 0.165
    for gate in mct.gates:
        rect("poly", gate.left, gate.top, gate.right, y_join + 0.065)
    rect("poly", mct.gates[0].left, y_join - 0.065, mct.gates[-1].right, y_join + 0.065)
    rect("poly", mct.gates[-1].left, y_join, mct.gates[-1].right, y_tapline)
    poly_contact(mct.gates[-1].center().x, y_tapline)

    # TAP sample switch in a tongue of the selector's n-well, gate bridged
    # to the tail gate on poly
    mts = mos("pmos", "sa.MTS", X_TAPIN - 0.15, y_sw - 0.15)
    rect("nwell", mts.sd[0].left - 0.38, yb - 0.21, mts.sd[1].right + 0.38, y_sw + 0.46)
    for x in (X_TAPIN, X_TAP):
        rect("m1", x - 0.13, y_sw - 0.18, x + 0.13, y_sw + 0.18)
        via("m1", x, y_sw, "y", "y")
    vwire("m2", X_TAP, y_tap, y_sw, 0.20)
    vwire("m2", X_TAPIN, y_sw, y_tapline + 0.145, 0.20)
    gate = mts.gates[0]
    rect("poly", gate.left, gate.top, gate.right, y_sae0 + 0.065)
    rect("poly", gate.left, y_sae0 - 0.065, XC, y_sae0 + 0.065)

    # input pair, common centroid A B B A with a dummy at each end
    pair = {}
    for name, x in (("dl", XC - 3.465), ("A1", XC - 2.275), ("B1", XC - 1.085), ("B2", XC + 0.105),
                    ("A2", XC + 1.295), ("dr", XC + 2.485)):
        pair[name] = mos("nmos", "sa.MI", x, nb, split=SIZES["sa.MI"][2])
    for a, b in (("A1", "B1"), ("B1", "B2"), ("B2", "A2")):
        rect("m1", pair[a].sd[1].left, t - 0.65, pair[b].sd[0].right, t if a == "B1" else t - 0.35)

    # TAIL below the pair, TAPIN gates bridged under it
    y_tail = nb - 0.26
    for x in (XC - 1.445, XC + 1.445):
        vwire("m1", x, y_tail - 0.08, nb + 0.05)
    hwire("m1", XC - 1.445 - 0.08, XC + 1.445 + 0.08, y_tail)
    vwire("m1", XC + 0.255, nc + 0.45, y_tail)
    b1, b2 = pair["B1"].gates[0], pair["B2"].gates[0]
    for gate in (b1, b2):
        rect("poly", gate.left, nb - 0.70, gate.right, gate.bottom)
    rect("poly", b1.left, nb - 0.70, b2.right, nb - 0.57)
    poly_contact(XC - 0.45, y_tapline)
    hwire("m1", mct.gates[-1].center().x - 0.13, XC - 0.45 + 0.13, y_tapline)
    via("m1", X_TAPIN, y_tapline, "x", "y")

    # dummies tied to VSS through Metal2
    for name, drop in (("dl", 0), ("dr", 1)):
        dummy = pair[name]
        for strip in dummy.sd:
            vwire("m1", strip.center().x, y_tail - 0.08, nb + 0.05)
        gate_to(dummy, y_tail)
        hwire("m1", dummy.sd[0].left, dummy.sd[1].right, y_tail)
        x = dummy.sd[drop].center().x
        via("m1", x, y_tail, "x", "y")
        vwire("m2", x, y_vss0, y_tail, 0.20)
        via("m1", x, y_vss0, "x", "y")

    # RBL gates bridged above the pair, joined to the RBL run at its end
    a1, a2 = pair["A1"].gates[0], pair["A2"].gates[0]
    for gate in (a1, a2):
        rect("poly", gate.left, gate.top, gate.right, t + 0.58)
    rect("poly", X_RBL_SA - 0.065, t + 0.45, a2.right, t + 0.58)
    poly_contact(X_RBL_SA, t + 0.515, pad=True)
    via("m1", X_RBL_SA, t + 0.515, "x", "y")

    # XR and XT tracks under the second pair, XR crossing on Metal3
    y_x = t + 0.93
    vwire("m1", XC - 2.125, t - 0.05, y_x)
    vwire("m1", XC + 2.125, t - 0.05, t + 0.62)
    vwire("m1", XC, t - 0.05, y_x)
    for x in (XC - 2.125, XC + 2.125):
        stack(x, t + 0.515, "m3", below="x", above="x")
    hwire("m3", XC - 2.125, XC + 2.125, t + 0.515, 0.20)

    # regenerative NMOS pair, drains on the OR and OT verticals, sources outside
    mnr = mos("nmos", "sa.MN", XC - 2.26, na)
    mnt = mos("nmos", "sa.MN", XC + 0.40, na)
    sources = [strip.center().x for strip in (mnr.sd[0], mnr.sd[2], mnt.sd[0], mnt.sd[2])]
    for x in sources:
        vwire("m1", x, y_x, na + 0.05)
    hwire("m1", min(XC - 2.125, sources[0]) - 0.08, sources[1] + 0.08, y_x)
    hwire("m1", XC - 0.08, max(XC + 2.125, sources[3]) + 0.08, y_x)
    for device in (mnr, mnt):
        rect("poly", device.gates[0].left, u + 0.07, device.gates[1].right, u + 0.37)
        for gate in device.gates:
            rect("poly", gate.left, gate.top - 0.05, gate.right, u + 0.37)

    # cross coupling: OR on a track, OT one track higher
    poly_contact(XC + 0.75, u + 0.26)
    hwire("m1", XC - 1.33 - 0.08, XC + 0.75 + 0.13, u + 0.26)
    rect("poly", XC - 1.14, u + 0.37, XC - 0.50, pb - 0.10)
    poly_contact(XC - 0.75, u + 0.65)
    hwire("m1", XC - 0.75 - 0.13, XC + 1.33 + 0.08, u + 0.65)
    vwire("m1", XC - 1.33, u - 0.05, pb + 0.05)
    vwire("m1", XC + 1.33, u - 0.05, pb + 0.05)

    # PMOS row: set/reset switches, cross-coupled loads
    row = {}
    for name, size, x in (("MSR", "sa.MS", XC - 3.52), ("MRR", "sa.MR", XC - 2.50), ("MPR", "sa.MP", XC - 1.48),
                          ("MPT", "sa.MP", XC + 0.16), ("MRT", "sa.MR", XC + 1.69), ("MST", "sa.MS", XC + 2.71)):
        row[name] = mos("pmos", size, x, pb)
    rect("poly", XC + 0.50, u + 0.30, XC + 1.14, pb - 0.10)
    for side in (-1, 1):
        left, right = (row["MSR"], row["MRR"]) if side < 0 else (row["MRT"], row["MST"])
        g1, g2 = left.gates[0], right.gates[0]
        for gate in (g1, g2):
            rect("poly", gate.left, u + 0.58, gate.right, gate.bottom + 0.05)
        rect("poly", g1.left, u + 0.58, g2.right, u + 0.71)
        x = XC + side * 2.605
        poly_contact(x, u + 0.64, pad=True)
        stack(x, u + 0.64, "m3", below="x", above="x")
        # XR and XT up to the set switches
        outer, source = XC + side * 3.37, sources[0 if side < 0 else 3]
        vwire("m1", source, u - 0.05, u + 0.34)
        hwire("m1", min(outer, source) - 0.08, max(outer, source) + 0.08, u + 0.26)
        vwire("m1", outer, u + 0.18, pb + 0.05)
        # supply bridge between the switches
        rect("m1", XC + side * 2.86 - 0.08, pb + 0.10, XC + side * 2.35 + 0.08, pb + finger["sa.MS"])
        vwire("m1", XC + side * 2.605, pb + finger["sa.MS"] - 0.05, y_rail)
    for a, b in (("MRR", "MPR"), ("MPT", "MRT")):
        rect("m1", row[a].sd[-1].left, pb + 0.10, row[b].sd[0].right, pb + 0.40)
    for device in (row["MPR"], row["MPT"]):
        vwire("m1", device.sd[1].center().x, pb + finger["sa.MP"] - 0.05, y_rail)

    # RBL dummy at the left end, on the RBL run
    mrd = mos("pmos", "sa.MRD", 1.00, pb)
    rect("m1", mrd.sd[0].left, pb + 0.02, X_RBL_SA + 0.145, pb + 0.28)
    via("m1", X_RBL_SA, pb + 0.15, "x", "y")
    x = gate_to(mrd, u + 0.64, pad=True)
    stack(x, u + 0.64, "m3", below="x", above="x")
    hwire("m1", 1.10, XC + 3.52, y_rail)
    rect("m1", 1.18, y_rail - 0.30, 2.02, y_rail + 0.30)
    tap("ntap1", 1.10, y_rail - 0.39, 1.0, 0.78)
    rect("nwell", 0.86, pb - 0.31, XC + 3.83, ps_top + 0.31)

    # OR and OT to the SR latch on Metal2, jogging over the supply rail; the
    # inner drains of the loads join on Metal2 over their source strips
    x1 = XC - 3.53
    y_drain = pb + finger["sa.MP"] - 0.30
    for device, x_from, x_to in ((row["MPR"], XC - 1.33, x1 + 0.405), (row["MPT"], XC + 1.33, x1 + 6.655)):
        inner = device.sd[2 if x_from < XC else 0].center().x
        for x in (x_from, inner):
            via("m1", x, y_drain, "y", "y")
        hwire("m2", min(x_from, inner) - 0.10, max(x_from, inner) + 0.10, y_drain, 0.20)
        vwire("m2", x_from, y_drain, y_rail + 0.10, 0.20)
        hwire("m2", min(x_from, x_to) - 0.10, max(x_from, x_to) + 0.10, y_rail, 0.20)
        vwire("m2", x_to, y_rail - 0.10, ps_top - 1.20, 0.20)
        via("m1", x_to, ps_top - 1.20, "x", "y")

    # SR latch, PMOS below NMOS, gates shared by column
    cols = [x1 + 1.25 * k for k in range(6)]
    pmos_sizes = ("sa.MIP", "sa.MDP", "sa.MDP", "sa.MDP", "sa.MDP", "sa.MIP")
    nmos_sizes = ("sa.MIN", "sa.MDN", "sa.MDN", "sa.MDN", "sa.MDN", "sa.MIN")
    ps = [mos("pmos", size, x, ps_top - SIZES[size][0]) for size, x in zip(pmos_sizes, cols)]
    nsr = [mos("nmos", size, x, ns) for size, x in zip(nmos_sizes, cols)]
    for x in cols:
        rect("poly", x + 0.34, ps_top, x + 0.47, ns)
    contacts = {1: t_a, 4: t_a, 3: t_b, 2: t_c}
    for column, y in contacts.items():
        poly_contact(cols[column] + 0.405, y)
    for column in (0, 5):
        gate_to(ps[column], ps_top - 1.20, pad=True)
    rect("psd", x1 - 0.18, ps_top - 2.30, x1 + 7.24, ps_top + 0.30)
    # joins inside the rows
    for a, b, y0, y1 in ((0, 1, ps_top - 0.70, ps_top - 0.30), (1, 2, ps_top - 0.70, ps_top - 0.30),
                         (3, 4, ps_top - 0.70, ps_top - 0.30), (4, 5, ps_top - 0.70, ps_top - 0.30)):
        rect("m1", ps[a].sd[1].left, y0, ps[b].sd[0].right, y1)
    for a, b in ((0, 1), (1, 2), (2, 3), (3, 4), (4, 5)):
        rect("m1", nsr[a].sd[1].left, ns + 0.05, nsr[b].sd[0].right, ns + 0.35)
    for column, side in ((1, 0), (4, 1)):
        vwire("m1", ps[column].sd[side].center().x, y_rail, ps_top - 1.95)
    for a in (0, 2, 4):
        vwire("m1", (nsr[a].sd[1].center().x + nsr[a + 1].sd[0].center().x) / 2, ns + 0.30, y_vss1)
    # SR and ST straight through, with their gate taps
    for x, gate in ((cols[0] + 0.15, cols[1] + 0.405), (cols[5] + 0.66, cols[4] + 0.405)):
        vwire("m1", x, ps_top - 0.05, ns + 0.05)
        hwire("m1", min(x, gate) - 0.08, max(x, gate) + 0.13, t_a)
    # D: NMOS join and PMOS drain to the gate of column 4
    vwire("m1", cols[1] + 0.66, t_b - 0.08, ns + 0.05)
    vwire("m1", cols[2] + 0.66, ps_top - 0.05, t_b + 0.08)
    hwire("m1", cols[1] + 0.66 - 0.08, cols[3] + 0.405 + 0.13, t_b)
    # DB: NMOS join and, through Metal2, the PMOS drain to the gate of column 3
    vwire("m1", cols[3] + 0.66, t_c - 0.08, ns + 0.05)
    hwire("m1", cols[2] + 0.405 - 0.13, cols[3] + 0.66 + 0.08, t_c)
    via("m1", cols[3] + 0.15, ps_top - 0.50, "y", "y")
    vwire("m2", cols[3] + 0.15, ps_top - 0.50, t_c, 0.20)
    via("m1", cols[3] + 0.15, t_c, "x", "y")
    # D out to the bottom edge
    stack(cols[1] + 1.80, t_b, "m3", below="x", above="x")
    hwire("m3", cols[1] + 1.80, X_D, t_b, 0.20)
    via("m3", X_D, t_b, "x", "y")
    vwire("m4", X_D, 0, t_b + 0.145, 0.20)
    label("m4", "D", X_D, 0.1)

    # precharge, CAL switch and its dummy on RBL, in their own well
    # the precharge device and XMCD sit 0.105 um towards the well edge, so that
    # the 0.26 um XMCD gate keeps the 0.21 um Activ space to XMC
    pre = mos("pmos", "pre.MP", 0.87, y_pre)
    mcd = mos("pmos", "sa.MCD", 1.95, y_pre)
    mc = mos("pmos", "sa.MC", 3.16, y_pre)
    rect("m1", pre.sd[1].left, y_pre + 0.02, mc.sd[0].right, y_pre + 0.28)
    via("m1", X_RBL_SA, y_pre + 0.15, "x", "y")
    for device, x, y in ((pre, X_VPRE, y_pre - 0.15), (mc, X_T8, y_pre - 0.15)):
        vwire("m1", device.sd[0 if device is pre else 1].center().x, y - 0.105, y_pre + 0.28)
        stack(x, y, "m4", below="y", above="y")
    vwire("m4", X_VPRE, 0, y_pre - 0.005, 0.20)
    label("m4", "VPRE", X_VPRE, 0.1)
    via("m3", X_T8, y_t8, "x", "y")
    vwire("m4", X_T8, y_t8 - 0.145, y_pre - 0.005, 0.20)
    gate_to(pre, y_pre + 1.06, pad=True)
    stack(pre.gates[0].center().x, y_pre + 1.06, "m3", below="x", above="x")
    # CAL switch gates joined on poly above the devices, contact beyond the
    # RBL strap: a Metal1 strap beside it coupled 0.26 fF into RBL
    y_cal = y_pre + 0.64
    x_cal = mc.gates[0].right + 0.085
    for device in (mcd, mc):
        gate = device.gates[0]
        rect("poly", gate.left, gate.top, gate.right, y_cal + 0.065)
    rect("poly", mcd.gates[0].left, y_cal - 0.065, x_cal, y_cal + 0.065)
    poly_contact(x_cal, y_cal, pad=True)
    stack(x_cal, y_cal, "m3", below="x", above="x")
    tap("ntap1", 4.30, y_pre - 0.24, 1.0, 0.78)
    vwire("m1", 4.80, y_pre + 0.30, y_pre + 1.605, 0.30)
    stack(4.80, y_pre + 1.50, "m3", below="y", above="x")
    rect("nwell", 0.69, y_pre - 0.55, 5.54, y_pre + 0.85)

    # global lines
    lines = {"SAE": (y_sae0, u + 0.64), "CALSW_N": (y_pre + 0.64,), "PRE_N": (y_pre + 1.06,),
             "VDDP": (y_rail, y_pre + 1.50)}
    for net, ys in lines.items():
        for y in ys:
            rect("m3", 0, y - 0.10, WIDTH, y + 0.10)
            label("m3", net, 0.2, y)
    stack(XC, y_rail, "m3", below="x", above="x")
    vwire("m2", X_SAE, y_sae0, u + 0.64, 0.20)
    for y in (y_sae0, u + 0.64):
        via("m2", X_SAE, y, "y", "x")
    for y in (y_rail, y_pre + 1.50):
        via("m3", X_VDDP, y, "x", "y")
    found.update({"top": y_pre + 1.70, "rbl": t + 0.515, "rbl_top": y_pre + 2.0, "nwell_top": y_pre + 0.85})
    return found


# --------------------------------------------------------------------------
#  Write driver
# --------------------------------------------------------------------------

X_G = 4.90


def write_driver(yw):
    """NMOS row over the array, PMOS row above it; all gates meet on poly bars
    in the channel between the rows."""
    y_vss = yw + 0.30
    w1t = yw + 2.70
    y_bar = w1t + 0.45
    w2 = y_bar + 2.20
    y_rail = w2 + 2.35

    hwire("m1", 0, WIDTH, y_vss, 0.30)
    # The right rail gets its one via off the rows of the left rail's vias,
    # which an abutted slice brings next to it.
    via("m1", RAIL / 2, y_vss, "x", "y")
    vwire("m1", WIDTH - RAIL / 2, y_vss, y_vss + 0.60, 0.29)
    via("m1", WIDTH - RAIL / 2, y_vss + 0.50, "x", "y")

    def nrow(size, x):
        return mos("nmos", size, x, w1t - SIZES[size][0] / max(1, SIZES[size][2]))

    mn3, mn1, mn2, mn4 = nrow("wdrv.MN", 1.00), nrow("wdrv.MN1", 4.30), nrow("wdrv.MN2", 5.60), nrow("wdrv.MN", 7.50)
    mp3, mp1, mp2, mp4 = (mos("pmos", size, x, w2) for size, x in
                          (("wdrv.MP", 1.00), ("wdrv.MP1", 3.90), ("wdrv.MP2", 5.45), ("wdrv.MP", 7.86)))

    # sources to the rails, drains of the output stages on Metal2 straps
    for device in (mn3, mn4):
        for strip in device.sd[0::2]:
            vwire("m1", strip.center().x, y_vss, strip.bottom + 0.05)
    for strip in (mn1.sd[1], mn2.sd[1]):
        vwire("m1", strip.center().x, y_vss, strip.bottom + 0.05)
    for device in (mp3, mp4, mp1):
        for strip in device.sd[0::2]:
            vwire("m1", strip.center().x, strip.top - 0.05, y_rail)
    for device, x_line, y in ((mn3, X_WBL, w1t - 1.0), (mn4, X_WBLB, w1t - 1.0), (mp3, X_WBL, w2 + 1.0), (mp4, X_WBLB, w2 + 1.0)):
        drains = [strip.center().x for strip in device.sd[1::2]]
        for x in drains:
            via("m1", x, y, "y", "x")
        hwire("m2", min(drains + [x_line]) - 0.10, max(drains + [x_line]) + 0.10, y, 0.20)
    vwire("m2", X_WBL, yw - 0.5, w2 + 1.10, 0.20)
    vwire("m2", X_WBLB, yw - 0.5, w2 + 1.10, 0.20)

    # X between the two series pull-ups
    xs = [mp1.sd[1].center().x, mp2.sd[0].center().x, mp2.sd[2].center().x]
    for x in xs:
        via("m1", x, w2 + 0.75, "y", "x")
    hwire("m2", min(xs) - 0.10, max(xs) + 0.10, w2 + 0.75, 0.20)

    # gate bars in the channel
    bars = {"S": (mn3, mp3, 3.75), "G": (mn1, mp1, None), "CAL": (mn2, mp2, 6.70), "WBL": (mn4, mp4, 7.45)}
    for net, (low, high, reach) in bars.items():
        gates = low.gates + high.gates
        for gate in low.gates:
            rect("poly", gate.left, gate.top - 0.05, gate.right, y_bar + 0.065)
        for gate in high.gates:
            rect("poly", gate.left, y_bar - 0.065, gate.right, gate.bottom + 0.05)
        left = min([gate.left for gate in gates] + ([reach - 0.15] if reach else []))
        right = max([gate.right for gate in gates] + ([reach + 0.15] if reach else []))
        rect("poly", left, y_bar - 0.065, right, y_bar + 0.065)
    x_s, x_cal, x_wbl = 3.60, 6.55, 7.50
    for x in (x_s, X_G, x_cal, x_wbl):
        poly_contact(x, y_bar)
    rect("m1", X_G - 0.145, y_bar - 0.16, X_G + 0.145, y_bar + 0.16)

    # S: bar, NMOS drains and the PMOS drain joined on Metal2
    y_s = y_bar + 0.60
    s_n1, s_n2, s_p2 = mn1.sd[0].center().x, mn2.sd[0].center().x, mp2.sd[1].center().x
    vwire("m1", x_s, y_bar - 0.08, y_s + 0.105)
    vwire("m1", s_n1, w1t - 0.05, y_s + 0.105)
    vwire("m1", s_n2, w1t - 0.05, y_s + 0.08)
    vwire("m1", s_p2, y_s - 0.08, w2 + 0.05)
    hwire("m1", s_n2 - 0.08, s_p2 + 0.08, y_s)
    for x in (x_s, s_n1, (s_n2 + s_p2) / 2):
        via("m1", x, y_s, "y", "x")
    hwire("m2", x_s - 0.10, s_p2 + 0.10, y_s, 0.20)

    # WBL across to the WBLB stage on Metal3, CAL from its line, G from its pin
    y_w, y_cal = y_bar + 1.20, y_bar + 1.80
    vwire("m1", x_wbl, y_bar - 0.08, y_w + 0.105)
    stack(x_wbl, y_w, "m3", below="y", above="x")
    via("m2", X_WBL, y_w, "y", "x")
    hwire("m3", X_WBL, x_wbl, y_w, 0.20)
    vwire("m1", x_cal, y_bar - 0.08, y_cal + 0.105)
    stack(x_cal, y_cal, "m3", below="y", above="x")
    stack(X_G, y_bar, "m4", below="x", above="y")

    # supply rail, tie and well
    hwire("m1", 0.69, WIDTH - 0.69, y_rail, 0.30)
    tap("ntap1", 5.45, y_rail - 0.39, 1.0, 0.78)
    rect("psd", 0.82, w2 - 0.30, WIDTH - 0.52, w2 + 1.80)
    rect("psd", 0.82, w2 + 1.80, 3.52, w2 + 2.30)
    rect("psd", 7.68, w2 + 1.80, WIDTH - 0.52, w2 + 2.30)
    stack(XC, y_rail, "m3", below="x", above="x")
    rect("nwell", 0.69, w2 - 0.31, WIDTH - 0.69, y_rail + 0.63)
    top_y = y_rail + 0.90
    for net, y in (("CAL", y_cal), ("VDDP", y_rail)):
        rect("m3", 0, y - 0.10, WIDTH, y + 0.10)
        label("m3", net, 0.2, y)
    via("m3", X_VDDP, y_rail, "x", "y")
    vwire("m4", X_G, y_bar - 0.145, top_y, 0.20)
    label("m4", "G", X_G, top_y - 0.1)
    return top_y


# --------------------------------------------------------------------------
#  Build
# --------------------------------------------------------------------------

selector = tap_selector(0.0)
latch = sense_latch(selector["top"], selector["tap"], selector["rows"][0] + 0.63)
y_array = latch["nwell_top"] + 2.1
y_array_top = array(y_array)
y_top = write_driver(y_array_top)

# Metal2 along the slice: edge rails, then the array tracks
for x1, x2 in ((0, RAIL), (WIDTH - RAIL, WIDTH)):
    rect("m2", x1, 0, x2, y_top)
for x1, x2 in ((X_VSS1 - 0.1, X_VSS1 + 0.1), (X_VSS2 - 0.1, X_VSS2 + 0.1), (X_WBL - 0.1, X_WBL + 0.1),
               (X_WBLB - 0.1, X_WBLB + 0.1), (X_RBL - 0.1, X_RBL + 0.1), VDD_SHIELD):
    rect("m2", x1, y_array, x2, y_array_top)

# RBL from the array down to the latch
vwire("m2", X_RBL_SA, latch["rbl"], latch["rbl_top"] + 0.10, 0.20)
hwire("m2", X_RBL_SA - 0.10, X_RBL + 0.10, latch["rbl_top"], 0.20)
vwire("m2", X_RBL, latch["rbl_top"] - 0.10, y_array, 0.20)

# VDDP from the bottom rail to the write driver
vwire("m4", X_VDDP, 0.4, y_top, 0.20)
via("m3", X_VDDP, 0.5, "x", "y")

for name, metal, x, y in (("VSS", "m2", RAIL / 2, 0.2), ("VDD", "m2", 6.38, y_array + 0.5), ("VDDP", "m3", 0.2, 0.5)):
    label(metal, name, x, y)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
