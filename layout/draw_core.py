# ENSIGN-DRIVE drawn core (ed_core)
import math
import pathlib
import sys

import klayout.db as db

# ---- the kit's layers (libs.tech/klayout/tech/sky130A.lyp) ----------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "poly.res": (66, 13), "rpm": (86, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "met3.label": (70, 5), "subcut": (81, 53),
}

# ---- rules (um; names as in the kit's KLayout deck and Magic's rules) ----------------------

CUT = 0.17           # licon.1, ct.1: licon and mcon side
LICON_SP = 0.17      # licon.2
MCON_SP = 0.19       # ct.2
GATE_CUT = 0.055     # licon.11: diffusion licon to gate
SD_IN = 0.28         # shared column: licon.11 + licon.1 + licon.11
SD_END = 0.265       # end column: licon.11 + licon.1 + licon.5a
DIFF_CUT = 0.06      # licon.5c: diffusion past licon along a column
LI_CUT = 0.08        # li.5: li past licon in one direction
M1_CUT = 0.06        # m1.5: met1 past mcon on two adjacent sides
SD_M1 = 0.26         # via.4a: a column's met1 takes a via1
POLY_END = 0.13      # poly.8: endcap past diffusion
POLY_CUT = 0.05      # licon.8: poly around a poly licon
POLY_CUT_END = 0.08  # licon.8a: poly below a poly licon
PC_DIFF = {"n": 0.19, "p": 0.235}  # licon.14; p: licon.9 0.11 + psd.5a 0.125
NPC_CUT = 0.1        # npc around a poly licon (npc.4: 0.09 to the gate)
PAD_H = 0.32         # gate pad: via.5a 0.085 + 0.15 + 0.085
IMP = 0.125          # nsd/psd.5a, .5b: implant around diffusion or tap
IMP_X = 0.15         # implant past a strip's ends: merges at STRIP_GAP
HVNTM = 0.185        # hvntm.3 around n+ diffusion
HVI = 0.185          # hvdifftap.22 0.18
STRIP_GAP = 0.3      # hvdifftap.15a: diffusion of two strips side by side
WIDE_END = 0.1       # more room beside a strip's end column of CURRENT_M1 (m1.2 to its neighbour)
RING_GAP = {"n": 0.37, "p": 0.28}  # diffusion to ring tap: hvdifftap.15b; p: nsd/psd.7
RING_W = 0.29        # tap ring: licon.1 + 2 x 0.06
TAP_CUT = 0.12       # licon.7: tap past licon along the ring
NWELL_TAP = 0.33     # hvdifftap.19: n-well around n+ tap
PTAP_HVI = 0.43      # hvdifftap.20: p+ tap to a thick-oxide n-well
SUBCUT = 0.25        # 81/53 past a ptap ring, covering it whole (x.23f)
# via cut, cut space, metal below past the cut, metal above past the cut
VIAS = {"via1": (0.15, 0.17, 0.085, 0.085), "via2": (0.2, 0.2, 0.085, 0.065), "via3": (0.2, 0.2, 0.09, 0.065)}
METALS = ["met1", "met2", "met3", "met4"]
MIN_AREA = {"met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}  # m1.6, m2.6, m3.6, m4.4a
MIN_W = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}         # m1.1, m2.1, m3.1, m4.1

HEAD = 2.08          # resistor: poly past the body at each end (licon.1c slot + li.5)
SLOT_L, SLOT_W = 2.0, 0.19   # precision-resistor licon slot (licon.1c, licon.1b)
SLOT_PITCH = 0.36    # slot + licon.2
RPM_MIN, RPM_ENC = 1.27, 0.2  # rpm.1a, rpm.3
NPC_ENC = 0.095      # npc.1
RES_GAP = 0.48       # poly gap of parallel segments (npc.2 gap 0.29)
RES_RING = 1.0       # resistor poly to its ring's tap: poly.9 0.48, psdm merged or 0.38 apart

CAPM_VIA = 0.3       # capm past the via3 array (capm.4 0.14)
M4_INSET = 0.2       # top plate inside capm
M3_ENC = 0.2         # bottom plate past capm (capm.3 0.14)
MIM_GAP = 1.6        # capm to capm: capm.2b 1.2 between plates; Magic's capm.11 1.34 + M3_ENC
MIM_CLEAR = 1.6      # other met3 to capm (Magic 1.34), and via3 to capm

# routing: met2 tracks in each band's channels, met3 columns across bands
TRACK_W = 0.26       # met2 (m2.1 0.14)
TRACK_SP = 0.25      # between the widest pads of two tracks (m2.2 0.14)
TRACK_SLOT = 0.37    # a track's height in its channel: the widest via pad on it (via2's)
COLUMN_W = 0.4       # met3 (m3.1 0.3)
COLUMN_SP = 0.45     # between the pads of two columns (m3.2 0.3)
# the output current's nets, sized for the current limit's 5 mA at most (the kit's average limits
# at Tj 90 C: met1 and met2 2.8 mA/um, met3 6.8 mA/um, via1 0.29 mA, via2 0.48 mA a cut): 2 um
# met2 tracks and met3 columns; each device column on them 0.7 um of met1 (MN's drains carry
# 1 mA each) with 2 x 2 via1 to its track, 3 x 4 via2 to the column
WIDE = {"OUT": 2.0, "VDDO": 2.0, "VSSO": 2.0, "VDD": 0.6, "VSS": 0.6}
CURRENT_NETS = ("OUT", "VDDO", "VSSO")
CURRENT_M1 = 0.7
CHANNEL_EDGE = 0.4   # ring's met1 to the nearest track pad
EDGE_NETS = ("ENI", "ENB", "ST")  # the enable's nets, which swing rail to rail at each EN edge
EDGE_SP = 3.0        # between an enable net's column and any other
REGION_GAP = 2.0     # outer box to outer box: hvnwell.8 between n-wells, hvi.2a otherwise
BAND_GAP = 2.0


def g(v):
    # Snap to the 5 nm grid (x.1b)
    return round(v * 200) / 200


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, x0, y0, x1, y1):
    # Draw a box in um
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(g(x0), g(y0), g(x1), g(y1)))
    return (g(x0), g(y0), g(x1), g(y1))


def row(lo, hi, size, space):
    # Centre as many cuts as fit in [lo, hi]
    n = int((hi - lo + space) / (size + space) + 1e-9)
    assert n >= 1, f"no cut fits in {hi - lo:.3f} um"
    start = lo + math.floor((hi - lo - n * size - (n - 1) * space) / 2 * 200 + 1e-6) / 200
    return [start + i * (size + space) for i in range(n)]


def cuts(cell, name, x0, y0, x1, y1, size=CUT, space=LICON_SP):
    # Fill a box with cuts
    for x in row(x0, x1, size, space):
        for y in row(y0, y1, size, space):
            rect(cell, name, x, y, x + size, y + size)


def union(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def grow(b, dx, dy=None):
    dy = dx if dy is None else dy
    return (b[0] - dx, b[1] - dy, b[2] + dx, b[3] + dy)


# ---- devices -------------------------------------------------------------------------------

def mos_strip(cell, kind, w, l, sd_nets, gate_nets, x0, y0):
    """Fingers of a g5v0d10v5 FET sharing diffusion; (x0, y0) is the diffusion's lower left."""
    nf = len(gate_nets)
    assert kind in "np" and len(sd_nets) == nf + 1
    pc = PC_DIFF[kind]
    # Place the fingers and the diffusion
    gates = [x0 + SD_END + i * (l + SD_IN) for i in range(nf)]
    x1 = gates[-1] + l + SD_END
    diff = rect(cell, "diff", x0, y0, x1, y0 + w)
    centres = ([x0 + SD_END - GATE_CUT - CUT / 2] + [x + l + SD_IN / 2 for x in gates[:-1]]
               + [x1 - SD_END + GATE_CUT + CUT / 2])
    # Contact each column along its height
    pins = []
    for c, net in zip(centres, sd_nets):
        cuts(cell, "licon", c - CUT / 2, y0 + DIFF_CUT, c + CUT / 2, y0 + w - DIFF_CUT)
        rect(cell, "li", c - CUT / 2, y0 + DIFF_CUT - LI_CUT, c + CUT / 2, y0 + w - DIFF_CUT + LI_CUT)
        cuts(cell, "mcon", c - CUT / 2, y0 + M1_CUT, c + CUT / 2, y0 + w - M1_CUT, space=MCON_SP)
        width = CURRENT_M1 if net in CURRENT_NETS else SD_M1
        rect(cell, "met1", c - width / 2, y0, c + width / 2, y0 + w)
        pins.append(Pin(net, "top", g(c), g(y0 + w), width=width))
    # Head each gate below the diffusion
    heads = []
    cy0, cy1 = y0 - pc - CUT, y0 - pc
    pad = (cy1 + 0.03 - PAD_H, cy1 + 0.03)  # m1.4: 0.03 past the mcon's top
    for x, net in zip(gates, gate_nets):
        rect(cell, "poly", x, cy0 - POLY_CUT_END, x + l, y0 + w + POLY_END)
        xs = row(x + POLY_CUT, x + l - POLY_CUT, CUT, LICON_SP)
        for c in xs:
            rect(cell, "licon", c, cy0, c + CUT, cy1)
        heads.append((xs[0], xs[-1] + CUT))
        rect(cell, "li", min(x, xs[0] - LI_CUT), cy0, max(x + l, xs[-1] + CUT + LI_CUT), cy1)
        for c in row(x + M1_CUT, x + l - M1_CUT, CUT, MCON_SP):
            rect(cell, "mcon", c, cy0, c + CUT, cy1)
        rect(cell, "met1", x, pad[0], x + l, pad[1])
        pins.append(Pin(net, "bottom", g(x + l / 2), g(pad[0]), width=min(l, SD_M1)))
    # Open the nitride over the poly contacts
    rect(cell, "npc", heads[0][0] - NPC_CUT, cy0 - NPC_CUT, heads[-1][1] + NPC_CUT, cy1 + NPC_CUT)
    # Implant and mark thick oxide
    left, right = end_room(sd_nets[0]), end_room(sd_nets[-1])
    rect(cell, "nsdm" if kind == "n" else "psdm", x0 - IMP_X - left, y0 - IMP, x1 + IMP_X + right, y0 + w + IMP)
    if kind == "n":
        box = grow(diff, HVNTM)
        rect(cell, "hvntm", box[0] - left, box[1], box[2] + right, box[3])
    rect(cell, "hvi", x0 - HVI, pad[0], x1 + HVI, y0 + w + HVI)
    return pins, (x0 - RING_GAP[kind] - end_room(sd_nets[0]), pad[0],
                  x1 + RING_GAP[kind] + end_room(sd_nets[-1]), y0 + w)


def end_room(net):
    # Keep a wide end column clear of the next strip's or the ring's metal
    return WIDE_END if net in CURRENT_NETS else 0.0


def res_segment(cell, w, l, x0, y0, bottom_net, top_net):
    """One straight res_high_po segment, body w x l, poly's lower left at (x0, y0)."""
    top = l + 2 * HEAD
    # Draw the poly, its resistor marker and implants
    rect(cell, "poly", x0, y0, x0 + w, y0 + top)
    rect(cell, "poly.res", x0, y0 + HEAD, x0 + w, y0 + HEAD + l)
    er = math.ceil(max(RPM_ENC, RES_GAP / 2 + 0.01, (RPM_MIN - w) / 2) * 200 - 1e-6) / 200
    rect(cell, "rpm", x0 - er, y0 - RPM_ENC, x0 + w + er, y0 + top + RPM_ENC)
    rect(cell, "psdm", x0 - er, y0 - RPM_ENC, x0 + w + er, y0 + top + RPM_ENC)
    rect(cell, "npc", x0 - NPC_ENC, y0 - NPC_ENC, x0 + w + NPC_ENC, y0 + top + NPC_ENC)
    # Cut the contact slots as the kit's model counts them
    n = max(int(math.floor(0.5 + (w - 0.33) / SLOT_PITCH)), 1)
    n = min(n, max(int((w - 0.16 + 0.17) // SLOT_PITCH), 1))
    across = [x0 + w / 2 + (k - (n - 1) / 2) * SLOT_PITCH for k in range(n)]
    rows = int((SLOT_L - CUT) // 0.36) + 1
    pins = []
    for low in (True, False):
        s0 = y0 + (HEAD - SLOT_L if low else HEAD + l)
        for u in across:
            rect(cell, "licon", g(u - SLOT_W / 2), s0, g(u + SLOT_W / 2), s0 + SLOT_L)
        rect(cell, "li", x0, y0 if low else y0 + HEAD + l - 0.08, x0 + w, y0 + HEAD + 0.08 if low else y0 + top)
        for r in range(rows):
            for u in across:
                rect(cell, "mcon", g(u - CUT / 2), s0 + 0.01 + r * 0.36, g(u + CUT / 2), s0 + 0.01 + r * 0.36 + CUT)
        rect(cell, "met1", x0 + 0.05, s0 - 0.05, x0 + w - 0.05, s0 + SLOT_L + 0.05)
        pins.append(Pin(bottom_net if low else top_net, "bottom" if low else "top", g(x0 + w / 2),
                        g(s0 - 0.05 if low else s0 + SLOT_L + 0.05), width=w - 0.1))
    return pins, (x0 - RES_RING, y0, x0 + w + RES_RING, y0 + top)


def mim_cap(cell, w, l, x0, y0):
    """One cap_mim_m3_1, capm w x l at (x0, y0): met3 bottom plate, met4 top plate."""
    capm = rect(cell, "capm", x0, y0, x0 + w, y0 + l)
    m3 = rect(cell, "met3", *grow(capm, M3_ENC))
    # Tie the top plate with a via3 array
    nx = int((w - 2 * CAPM_VIA - 0.2) // 0.4) + 1
    ny = int((l - 2 * CAPM_VIA - 0.2) // 0.4) + 1
    vx, vy = g(x0 + (w - (nx - 1) * 0.4 - 0.2) / 2), g(y0 + (l - (ny - 1) * 0.4 - 0.2) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, "via3", vx + i * 0.4, vy + j * 0.4, vx + i * 0.4 + 0.2, vy + j * 0.4 + 0.2)
    m4 = rect(cell, "met4", *grow(capm, -M4_INSET))
    return {"capm": capm, "m3": m3, "m4": m4}


def tap_ring(cell, kind, inner):
    """A p+ substrate ring ('p') or an n+ ring in its n-well ('n'); inner is the tap's inner edge."""
    outer = grow(inner, RING_W)
    x0, y0, x1, y1 = outer
    bars = [(x0, y0, x1, y0 + RING_W), (x0, y1 - RING_W, x1, y1),
            (x0, y0 + RING_W, x0 + RING_W, y1 - RING_W), (x1 - RING_W, y0 + RING_W, x1, y1 - RING_W)]
    for b in bars:
        for name in ("tap", "li", "met1"):
            rect(cell, name, *b)
    # Contact along every bar
    edge = (RING_W - CUT) / 2
    for ya in (y0, y1 - RING_W):
        cuts(cell, "licon", x0 + TAP_CUT, ya + edge, x1 - TAP_CUT, ya + RING_W - edge)
        cuts(cell, "mcon", x0 + M1_CUT, ya + edge, x1 - M1_CUT, ya + RING_W - edge, space=MCON_SP)
    for xa in (x0, x1 - RING_W):
        cuts(cell, "licon", xa + edge, y0 + RING_W - edge + LICON_SP, xa + RING_W - edge, y1 - RING_W + edge - LICON_SP)
        cuts(cell, "mcon", xa + edge, y0 + RING_W - edge + MCON_SP, xa + RING_W - edge, y1 - RING_W + edge - MCON_SP,
             space=MCON_SP)
    # Implant the tap
    big = grow(outer, IMP)
    for b in [(big[0], big[1], big[2], big[1] + RING_W + 2 * IMP), (big[0], big[3] - RING_W - 2 * IMP, big[2], big[3]),
              (big[0], big[1], big[0] + RING_W + 2 * IMP, big[3]), (big[2] - RING_W - 2 * IMP, big[1], big[2], big[3])]:
        rect(cell, "psdm" if kind == "p" else "nsdm", *b)
    # Cover with thick oxide, and the n-well
    if kind == "p":
        box = rect(cell, "hvi", *grow(outer, PTAP_HVI))
    else:
        box = rect(cell, "nwell", *grow(outer, NWELL_TAP))
        rect(cell, "hvi", *box)
    return outer, box


def via_stack(cell, x, y, bottom, top, nx=1, ny=1):
    """Vias from metal bottom up to metal top, nx by ny cuts centred on (x, y)."""
    lo, hi = METALS.index(bottom), METALS.index(top)
    half = {}
    for k in range(lo, hi):
        size, space, below, above = VIAS[f"via{k + 1}"]
        hx, hy = (nx * size + (nx - 1) * space) / 2, (ny * size + (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = g(x - hx + i * (size + space)), g(y - hy + j * (size + space))
                rect(cell, f"via{k + 1}", cx, cy, cx + size, cy + size)
        for m, enc in ((METALS[k], below), (METALS[k + 1], above)):
            old = half.get(m, (0, 0))
            half[m] = (max(old[0], hx + enc), max(old[1], hy + enc))
    for m, (hx, hy) in half.items():
        # Meet width and area
        hx, hy = max(hx, MIN_W[m] / 2), max(hy, MIN_W[m] / 2)
        if 4 * hx * hy < MIN_AREA[m]:
            hx = hy = max(hx, hy, math.sqrt(MIN_AREA[m]) / 2)
        hx, hy = math.ceil(hx * 200 - 1e-6) / 200, math.ceil(hy * 200 - 1e-6) / 200
        rect(cell, m, x - hx, y - hy, x + hx, y + hy)


def wire(cell, name, x0, y0, x1, y1, width):
    """A straight wire whose ends reach half its width past its points."""
    h = width / 2
    return rect(cell, name, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


class Pin:
    """A terminal that the routing takes to a track: a met1 end facing the top or bottom channel."""

    def __init__(self, net, side, x, y, width=SD_M1):
        self.net, self.side, self.x, self.y, self.width = net, side, x, y, width


# ---- the plan: regions in a guard ring each, side by side in bands --------------------------

def mirror(rail, gate, drains, order):
    """A summing mirror's strip: pairs of W=10 L=8 fingers on one drain each, in order, a dummy at each end."""
    sd, gates = [rail, rail], [rail]
    for unit in order:
        sd += [drains[unit], rail]
        gates += [gate, gate]
    return [("mos", 10, 8, sd + [rail], gates + [rail])]


def pair(kind, w, l, units):
    """An input pair's strips: units of two fingers (source, drain, source), adjacent units of one
    device sharing a source; a dummy finger at each end of the row, shorted to its source."""
    strips, run = [], []
    for source, drain, gate in units:
        if run and run[-1][0] != source:
            strips.append(run)
            run = []
        run.append((source, drain, gate))
    strips.append(run)
    items = []
    for k, run in enumerate(strips):
        sd, gates = [run[0][0]], []
        for source, drain, gate in run:
            sd += [drain, source]
            gates += [gate, gate]
        if k == 0:
            sd, gates = [sd[0]] + sd, [sd[0]] + gates
        if k == len(strips) - 1:
            sd, gates = sd + [sd[-1]], gates + [sd[-1]]
        items.append(("mos", w, l, sd, gates))
    return items


def series(w, l, order, ends):
    """Interleaved resistors of equal segments: order names each segment's resistor; ends gives
    each resistor's (first, last) net. Segments of one resistor join top, bottom, top ... in turn."""
    count = {r: order.count(r) for r in ends}
    seen = {r: 0 for r in ends}
    segments = []
    for r in order:
        k = seen[r]
        seen[r] += 1
        lower = ends[r][0] if k == 0 else f"{r}_{k}"
        upper = ends[r][1] if k == count[r] - 1 else f"{r}_{k + 1}"
        # joints alternate ends: odd segments run downwards
        segments.append((lower, upper) if k % 2 == 0 else (upper, lower))
    return [("res", w, l, segments)]


def fingers(rail, gate, drain, count):
    """count unit fingers W=4 L=1 alternating source and drain, rail dummies at the ends."""
    sd = [rail] + [drain if k % 2 else rail for k in range(1, count + 1)]
    return ("mos", 4, 1, [rail] + sd + [sd[-1]], [rail] + [gate] * count + [rail])


def alternating(first, second, gate, count, w=4, l=1):
    """count fingers between columns first, second, first ... (no dummies)."""
    return ("mos", w, l, [first if k % 2 == 0 else second for k in range(count + 1)], [gate] * count)


# each summing mirror in two rows of 3 + 3 units of two fingers, one row the other's mirror image:
# A and B share one centre across and up
MIRROR_ROWS = ("ABBAAB", "BAABBA")

BANDS = [
    # bottom summing mirror: MBL (SNL) and MBR (SNR), 12 + 12 fingers W=10 L=8 in two rows, and
    # beside it the vfn replica's mirror diode (W=12 L=8 at the mirror's density)
    [("mirror_n", "n", "VSS", mirror("VSS", "FLB", {"A": "SNL", "B": "SNR"}, MIRROR_ROWS[0]))],
    [("mirror_n2", "n", "VSS", mirror("VSS", "FLB", {"A": "SNL", "B": "SNR"}, MIRROR_ROWS[1])
      + [("mos", 12, 8, ["VSS", "xvn"], ["xvn"])])],
    # N tail and the replica stacks' sinks (nb units), folding cascodes, floating NMOS half with
    # its replica (four fingers) beside it, summing-node clamps
    [("fold_n", "n", "VSS", [
        ("mos", 4, 4, ["VSS", "VSS", "tn", "VSS", "tn", "tn"], ["VSS", "nb", "nb", "nb", "tn"]),
        ("mos", 4, 4, ["vfp", "xsvp", "VSS", "xsap", "vap"], ["nb"] * 4),
        ("mos", 12, 1, ["SNL", "SNL", "FLB", "SNL"], ["SNL", "nc", "nc"]),
        ("mos", 12, 1, ["SNR", "GN", "SNR", "SNR"], ["nc", "nc", "SNR"]),
        alternating("FLB", "FLT", "vfn", 6),
        ("mos", 4, 1, ["xvn", "xfn", "vfn", "xfn", "xvn"], ["vfn"] * 4),
        ("mos", 4, 10, ["SNL", "VSS", "SNR"], ["SNL", "SNR"])])],
    # N pair MN1 (INP) and MN2 (INN), units of two W=10 L=2 fingers, A B B A
    [("pair_n", "n", "VSS", pair("n", 10, 2, [("sn1", "SPR", "INP"), ("sn2", "SPL", "INN"),
                                             ("sn2", "SPL", "INN"), ("sn1", "SPR", "INP")]))],
    # degeneration RN1 (a), RN2 (b), RP1 (c), RP2 (d), 8 x 9.25 um each, interleaved | zero
    # resistors RZP, RZN (10 x 11 um each) and the current limit's sense resistors RSP (18 x 9 um)
    # and RSN (8 x 10.25 um) on the output stage's substrate VSSO
    [("degeneration", "n", "VSS", series(0.5, 9.25, "abbaabbaabbaabbacddccddccddccddc",
                                         {"a": ("sn1", "tn"), "b": ("sn2", "tn"), "c": ("sp1", "tp"), "d": ("sp2", "tp")})),
     ("zero", "n", "VSSO", series(1, 11, "PPPPPPPPPPNNNNNNNNNN", {"P": ("SPR", "SPRZ"), "N": ("SNR", "SNRZ")})
      + series(0.5, 9, "s" * 18, {"s": ("XP", "OUT")}) + series(0.5, 10.25, "n" * 8, {"n": ("OUT", "XN")}))],
    # output NMOS, in the middle of the core beside the output PMOS, so that GP and GN stay short
    # (at the bottom and the top they took 143 and 103 fF of wiring, and the falling edge at
    # ff_hot settled 9% slower than on the schematic): the replica stack that makes van (four
    # fingers of the driver over four of MN), the parks of vfn and van and the start-up's switch
    # on vfp | MN, its disable pull and park, the current limit's sense copy, threshold device and
    # mirror on the output stage's substrate VSSO
    [("drive_n", "n", "VSS", [
        ("mos", 4, 1, ["xan", "xdn", "van", "xdn", "xan"], ["van"] * 4),
        ("mos", 4, 1, ["VSS", "xon", "xan", "xon", "VSS"], ["xan"] * 4),
        ("mos", 1, 0.5, ["vfn", "VSS", "van"], ["ENB", "ENB"]),
        ("mos", 1, 0.5, ["vfp", "pb"], ["ST"])]),
     ("out_n", "n", "VSSO", [
        fingers("VSSO", "GN", "OUT", 10),
        ("mos", 1, 0.5, ["GN", "VSSO", "SNR"], ["ENB", "ENB"]),
        ("mos", 1, 1, ["VSSO", "xns1", "xns2", "xns3", "XN"], ["GN"] * 4),
        ("mos", 4, 1, ["YN", "VSSO", "GN"], ["YN", "YN"]),
        ("mos", 4, 1, ["YP", "OUT"], ["XP"])])],
    # the class-AB drivers: NMOS (14) | PMOS (6) with the replica stack that makes vap beside it
    # (four fingers of the driver under eight of MP) and the parks of vfp and vap | output PMOS:
    # MP, its disable pull and park, the current limit's sense copy, mirror and threshold device
    # in the output stage's well VDDO
    [("drive_nn", "n", "VSS", [alternating("GN", "GP", "van", 14)]),
     ("drive_p", "p", "VDD", [
        alternating("GP", "GN", "vap", 6),
        ("mos", 4, 1, ["xap", "xdp", "vap", "xdp", "xap"], ["vap"] * 4),
        ("mos", 4, 1, ["VDD", "xop", "VDD", "xop", "VDD"], ["xap"] * 4),
        ("mos", 4, 1, ["xop", "xap", "xop", "xap", "xop"], ["xap"] * 4),
        ("mos", 1, 0.5, ["vfp", "VDD", "vap"], ["ENI", "ENI"])]),
     ("out_p", "p", "VDDO", [
        fingers("VDDO", "GP", "OUT", 24),
        ("mos", 1, 0.5, ["GP", "VDDO", "SPR"], ["ENI", "ENI"]),
        ("mos", 1, 1, ["VDDO", "xps1", "xps2", "xps3", "XP"], ["GP"] * 4),
        ("mos", 4, 1, ["YP", "VDDO", "GP"], ["YP", "YP"]),
        ("mos", 4, 1, ["YN", "OUT"], ["XN"])])],
    # P pair MP1 (INP) and MP2 (INN) in their own well on tp, A B B A A B B A | floating PMOS half
    [("pair_p", "p", "tp", pair("p", 10, 2, [("sp1", "SNR", "INP"), ("sp2", "SNL", "INN"),
                                                   ("sp2", "SNL", "INN"), ("sp1", "SNR", "INP"),
                                                   ("sp1", "SNR", "INP"), ("sp2", "SNL", "INN"),
                                                   ("sp2", "SNL", "INN"), ("sp1", "SNR", "INP")])),
     ("float_p", "p", "FLT", [alternating("FLT", "FLB", "vfp", 6)]),
     # the vfp replica of the floating PMOS half (four fingers) in an n-well on its own source
     ("float_r", "p", "xvp", [("mos", 4, 1, ["xvp", "xfp", "vfp", "xfp", "xvp"], ["vfp"] * 4)])],
    # P tail and the replica stacks' sources (pb units), folding cascodes
    [("fold_p", "p", "VDD", [
        ("mos", 12, 8, ["VDD", "VDD", "tp", "VDD", "tp", "tp"], ["VDD", "pb", "pb", "pb", "tp"]),
        ("mos", 12, 8, ["vfn", "xsvn", "VDD", "xsan", "van"], ["pb"] * 4),
        ("mos", 12, 1, ["SPL", "SPL", "FLT", "SPL"], ["SPL", "pc", "pc"]),
        ("mos", 12, 1, ["SPR", "GP", "SPR", "SPR"], ["pc", "pc", "SPR"])])],
    # top summing mirror: MTL (SPL) and MTR (SPR), and the vfp replica's mirror diode beside it
    [("mirror_p", "p", "VDD", mirror("VDD", "FLT", {"A": "SPL", "B": "SPR"}, MIRROR_ROWS[0])
      + [("mos", 12, 8, ["VDD", "xvp"], ["xvp"])])],
    [("mirror_p2", "p", "VDD", mirror("VDD", "FLT", {"A": "SPL", "B": "SPR"}, MIRROR_ROWS[1]))],
]
PORTS = "VDD VSS VDDO VSSO INP INN pb pc nc nb SNL SNR OUT ENI ENB ST".split()
CAP_BANDS = (7, 8)         # the Miller capacitors sit right of these bands, above the zero resistors
CAP_SIDE = 18.0            # 18 x 18 um each (ed_output: XCCP, XCCN)
CAP_NETS = ("SPRZ", "SNRZ")  # each one's top plate; both bottom plates on OUT
BYPASS_SIDE = 12.0         # 12 x 12 um each (XCBP, XCBN), above the Miller capacitor whose zero resistor it bypasses
BYPASS_NETS = ("SPR", "SNR")  # each one's top plate; its bottom plate on the Miller capacitor's top plate net
BYPASS_LIFT = 3.8          # capm to capm upwards: a via3 array between, MIM_CLEAR from both


# ---- placement ------------------------------------------------------------------------------

def place_items(cell, kind, items, x0):
    """Draw a region's items left to right from x0, diffusion bottoms at y = 0; their pins and box."""
    pins, boxes, x, last = [], [], x0, None
    for item in items:
        if item[0] == "mos":
            _, w, l, sd, gates = item
            if last is None:
                x += RING_GAP[kind] + end_room(sd[0])
            elif last == "res":
                x += RES_RING + end_room(sd[0])
            elif last == "mos":
                x += STRIP_GAP + end_room(previous) + end_room(sd[0])
            p, box = mos_strip(cell, kind, w, l, sd, gates, g(x), 0)
            x = box[2] - RING_GAP[kind] - end_room(sd[-1])
            previous = sd[-1]
        else:
            _, w, l, segments = item
            # a resistor beside another at the segments' own gap, so that their rpm and psdm merge
            x += RES_GAP if last == "res" else RES_RING
            p, box = [], None
            for k, (lower, upper) in enumerate(segments):
                seg_pins, seg_box = res_segment(cell, w, l, g(x + k * (w + RES_GAP)), -0.7, lower, upper)
                for pin in seg_pins:
                    pin.segment = (id(item), k)
                p += seg_pins
                box = seg_box if box is None else union(box, seg_box)
            x = box[2] - RES_RING
        pins += p
        boxes.append(box)
        last = item[0]
    return pins, union(*boxes)


class Channel:
    """The met2 tracks of one side of a band, one a net, stacked away from the devices."""

    def __init__(self, edge, direction):
        self.edge, self.direction, self.y, self.pins = edge, direction, {}, {}

    def add(self, pin):
        self.pins.setdefault(pin.net, []).append(pin)

    def stack(self, nets):
        # Give each net a track, nearest the devices first
        at = self.edge
        for net in nets:
            size = max(WIDE.get(net, TRACK_W), TRACK_SLOT)
            self.y[net] = g(at + self.direction * size / 2)
            at += self.direction * (size + TRACK_SP)
        return at - self.direction * TRACK_SP


def jumper_pairs(net, pins):
    """A joint of one resistor's segments next to each other on one side: a met1 jumper, no
    track (the joints are the only nets named RESISTOR_K)."""
    if "_" not in net or len(pins) != 2 or not all(hasattr(p, "segment") for p in pins):
        return None
    (a, ka), (b, kb) = pins[0].segment, pins[1].segment
    return pins if a == b and abs(ka - kb) == 1 else None


def build_band(layout, index, band):
    """One band in a cell of its own: the regions' devices and rings; pins and channels in its
    own coordinates (diffusion bottoms at y = 0)."""
    cell = layout.create_cell(f"band{index}")
    regions, x = [], None
    for name, kind, ring_net, items in band:
        # Start each region its ring, its well or thick oxide and REGION_GAP past the last one's
        margin = RING_W + (NWELL_TAP if kind == "p" else PTAP_HVI)
        x = 0.0 if x is None else x + margin
        pins, box = place_items(cell, kind, items, x)
        regions.append({"name": name, "kind": kind, "ring": ring_net, "pins": pins, "box": box})
        x = box[2] + margin + REGION_GAP
    pins = [p for r in regions for p in r["pins"]]

    # Sort the pins into the two channels; two resistor ends side by side take a jumper
    bottom = Channel(min(p.y for p in pins if p.side == "bottom") - 0.3, -1)
    top = Channel(max(p.y for p in pins if p.side == "top") + 0.3, +1)
    for p in pins:
        (top if p.side == "top" else bottom).add(p)
    jumpers = []
    for channel in (bottom, top):
        for net, group in list(channel.pins.items()):
            pair_ = jumper_pairs(net, group)
            if pair_:
                jumpers.append(pair_)
                del channel.pins[net]
    # Tie each ring to its net in the top channel, at the ring's left bar
    for r in regions:
        top.add(Pin(r["ring"], "ring", g(r["box"][0] - RING_W / 2), None))

    # Stack the tracks: rails nearest the devices, then the rest by name
    order = lambda names: sorted(names, key=lambda n: (n not in WIDE, n))
    low = bottom.stack(order(bottom.pins)) - CHANNEL_EDGE
    high = top.stack(order(top.pins)) + CHANNEL_EDGE

    # Draw each region's ring around its devices and both channels
    outer = []
    for r in regions:
        inner = (r["box"][0], low, r["box"][2], high)
        # NMOS and resistors in a p+ ring on the substrate, PMOS in an n+ ring in its n-well
        tap, box = tap_ring(cell, "p" if r["kind"] == "n" else "n", inner)
        if r["ring"] == "VSSO":
            # Keep the output stage's substrate apart from VSS (81/53 over its whole ring)
            rect(cell, "subcut", *grow(tap, SUBCUT))
        if r["kind"] == "n":
            # Cover the whole ring with thick oxide, so that no gap of it breaks hvi.2a
            rect(cell, "hvi", *box)
        outer.append(box)
    for a, b in jumpers:
        # Join two resistor ends on met1
        y = a.y - 0.3 if a.side == "top" else a.y + 0.3
        wire(cell, "met1", a.x, y, b.x, y, 0.4)
    return {"cell": cell, "regions": regions, "bottom": bottom, "top": top, "box": union(*outer)}


# ---- routing: a met2 track a net in each channel, a met3 column a net across the bands -------

def columns(wanted, keep_out, forced):
    """An x for each net's column: near its pins, in order, apart by their widths (and the enable
    nets' columns further from any other), out of the capacitors' span; forced ones as given."""
    placed = dict(forced)
    taken = [(x - WIDE.get(n, COLUMN_W) / 2, x + WIDE.get(n, COLUMN_W) / 2, n) for n, x in forced.items()]
    keep_out = (*keep_out, None)
    for net, x in sorted(wanted.items(), key=lambda kv: kv[1]):
        if net in placed:
            continue
        half = max(WIDE.get(net, COLUMN_W), 0.49) / 2
        while True:
            clash = [t for t in taken + [keep_out] if x - half - space(net, t[2]) < t[1] and x + half + space(net, t[2]) > t[0]]
            if not clash:
                break
            # past the clash by a hair more than the space: rounding must not leave it touching
            x = max(t[1] + space(net, t[2]) for t in clash) + half + 1e-6
        x = g(x)
        placed[net] = x
        taken.append((x - half, x + half, net))
    return placed


def space(net, other):
    # Keep an enable net's column EDGE_SP from any other: its full swing at each EN edge coupled
    # 18 fF of column into vfn and kicked it 0.34 V below VSS (startup case b, tt)
    return EDGE_SP if net in EDGE_NETS or other in EDGE_NETS else COLUMN_SP


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ed_core")

    # Build the bands and stack them, each clear of the one below
    bands, y = [], 0.0
    for index, band in enumerate(BANDS):
        b = build_band(layout, index, band)
        b["dy"] = g(y - b["box"][1])
        top.insert(db.DCellInstArray(b["cell"].cell_index(), db.DTrans(0, b["dy"])))
        y = b["box"][3] + b["dy"] + BAND_GAP
        bands.append(b)

    # Place the Miller capacitors right of the bands they sit beside, side by side, each with its
    # zero resistor's bypass above it
    low = min(bands[i]["box"][1] + bands[i]["dy"] for i in CAP_BANDS)
    high = max(bands[i]["box"][3] + bands[i]["dy"] for i in CAP_BANDS)
    cy = g((low + high - CAP_SIDE - BYPASS_LIFT - BYPASS_SIDE) / 2)
    # right of every band beside the stack, straps and vias included
    span = (cy - MIM_CLEAR - 2.0, cy + CAP_SIDE + BYPASS_LIFT + BYPASS_SIDE + 4.0)
    cx = g(max(b["box"][2] for b in bands if b["box"][3] + b["dy"] > span[0] and b["box"][1] + b["dy"] < span[1]) + 6.0)
    caps = [mim_cap(top, CAP_SIDE, CAP_SIDE, cx + k * (CAP_SIDE + MIM_GAP), cy) for k in range(2)]
    bypasses = [mim_cap(top, BYPASS_SIDE, BYPASS_SIDE, g(cap["capm"][0] + (CAP_SIDE - BYPASS_SIDE) / 2),
                        g(cap["capm"][3] + BYPASS_LIFT)) for cap in caps]
    right = caps[1]["m3"][2]
    # the top plates' vias, below the capacitors by the clearance to capm
    plate_via_y = cy - MIM_CLEAR - 0.5

    # Gather each net's tracks (band, side) and where its pins lie
    tracks, xs = {}, {}
    for i, b in enumerate(bands):
        for side in ("bottom", "top"):
            for net, pins in b[side].pins.items():
                tracks.setdefault(net, []).append((i, side))
                xs.setdefault(net, []).extend(p.x for p in pins)
    needs = [n for n in tracks if n in PORTS or len(tracks[n]) > 1 or n in CAP_NETS]
    wanted = {n: sorted(xs[n])[len(xs[n]) // 2] for n in needs}
    forced = {"OUT": g(caps[0]["m3"][0] - MIM_CLEAR - WIDE["OUT"] / 2),
              CAP_NETS[0]: g((caps[0]["capm"][0] + caps[0]["capm"][2]) / 2),
              CAP_NETS[1]: g((caps[1]["capm"][0] + caps[1]["capm"][2]) / 2)}
    keep_out = (forced["OUT"] - 1.0, right + MIM_CLEAR)
    column = columns(wanted, keep_out, forced)
    top_edge = max(b["box"][3] + b["dy"] for b in bands) + 2.0

    # Draw each channel's tracks, the stubs from the pins, and the vias
    for i, b in enumerate(bands):
        for side in ("bottom", "top"):
            channel = b[side]
            for net, pins in channel.pins.items():
                y = channel.y[net] + b["dy"]
                w = WIDE.get(net, TRACK_W)
                ends = [p.x for p in pins] + ([column[net]] if net in column else [])
                # as tall as its slot, so that a via pad beside another leaves no notch
                wire(top, "met2", min(ends), y, max(ends), y, max(w, TRACK_SLOT))
                for p in pins:
                    if p.side != "ring":
                        wire(top, "met1", p.x, p.y + b["dy"], p.x, y, max(p.width, SD_M1))
                    wide = net in CURRENT_NETS and p.side != "ring"
                    via_stack(top, p.x, y, "met1", "met2", nx=1 + wide, ny=1 + wide)
                if net in column:
                    nx, ny = (3, 4) if net in CURRENT_NETS else (1 + (w >= 0.6), 1)
                    via_stack(top, column[net], y, "met2", "met3", nx=nx, ny=ny)

    # the bypasses' top-plate straps: SPR's at its capacitor's middle, SNR's above the row
    strap_y = {BYPASS_NETS[0]: (bypasses[0]["capm"][1] + bypasses[0]["capm"][3]) / 2,
               BYPASS_NETS[1]: bypasses[1]["m3"][3] + 2.0}

    # Draw the columns; ports run to the top edge and carry their labels there
    for net, x in column.items():
        ys = [bands[i][side].y[net] + bands[i]["dy"] for i, side in tracks[net]]
        lo, hi = min(ys), max(ys)
        if net in PORTS:
            hi = top_edge
            top.shapes(layer(layout, "met3.label")).insert(db.DText(net, db.DTrans(g(x), g(hi - 0.5))))
        if net in CAP_NETS:
            # End below the capacitors: a column through a bottom plate would short it to OUT
            assert hi < plate_via_y, f"{net}'s track lies beside the capacitors"
            hi = plate_via_y
        if net in BYPASS_NETS:
            # Reach up to the bypass's strap (below)
            hi = max(hi, strap_y[net] + 0.5)
        wire(top, "met3", x, lo, x, hi, WIDE.get(net, COLUMN_W))

    # Wire the capacitors: each top plate down to its net's column, both bottom plates to OUT by
    # met3 bridges at mid-height
    for k, cap in enumerate(caps):
        x, y = column[CAP_NETS[k]], plate_via_y
        wire(top, "met4", x, y, x, cap["m4"][1] + 1.0, 1.0)
        via_stack(top, x, y, "met3", "met4", nx=2, ny=2)
    middle = cy + CAP_SIDE / 2
    wire(top, "met3", column["OUT"], middle, caps[0]["m3"][0] + 1.0, middle, WIDE["OUT"])
    wire(top, "met3", caps[0]["m3"][2] - 1.0, middle, caps[1]["m3"][0] + 1.0, middle, WIDE["OUT"])

    # Wire the bypasses: each bottom plate down to the Miller capacitor's top plate by a via3 array
    # between them, each top plate by a met4 strap to its net's column (SNR's over the row)
    for k, (cap, bypass) in enumerate(zip(caps, bypasses)):
        x = column[CAP_NETS[k]]
        y = cap["capm"][3] + MIM_CLEAR + 0.3
        wire(top, "met4", x, cap["m4"][3] - 1.0, x, y, 1.0)
        via_stack(top, x, y, "met3", "met4", nx=2, ny=2)
        wire(top, "met3", x, y, x, bypass["m3"][1], 1.0)
        net, mid = BYPASS_NETS[k], (bypass["m4"][0] + bypass["m4"][2]) / 2
        if strap_y[net] > bypass["m4"][3]:
            wire(top, "met4", mid, bypass["m4"][3] - 1.0, mid, strap_y[net], 1.0)
        wire(top, "met4", column[net], strap_y[net], mid, strap_y[net], 1.0)
        via_stack(top, column[net], strap_y[net], "met3", "met4")

    # Write the layout and say its size
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"draw_core: wrote {path}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: draw_core.py OUT.gds")
    main(sys.argv[1])
