#!/usr/bin/env python3
# ============================================================================
# cells.py : drawn analog leaves of the SRAM macro
# ============================================================================

import argparse
import math
import pathlib

import gdstk

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

PRECHARGE_PULLUP_W   = 0.80   # bitline pull-up
PRECHARGE_EQUALIZE_W = 0.60   # bl to blb equalizer
GATE_L               = 0.15

# ----------------------------------------------------------------------------
# Array pitch
# ----------------------------------------------------------------------------

COLUMN_PITCH = 1.40           # one bitline track per column
SLICE_WIDTH  = 2 * COLUMN_PITCH

# ----------------------------------------------------------------------------
# sky130A layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

LAYER = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "npc":    (95, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "li1":    (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "met1_label": (68, 5),
    "via":    (68, 44),
    "met2":   (69, 20),
}

# ----------------------------------------------------------------------------
# Rules used in placement (um)
# ----------------------------------------------------------------------------

CUT            = 0.17         # licon and mcon edge
LICON_SPACE    = 0.17
MCON_SPACE     = 0.19
CONTACT_GATE   = 0.06         # licon.11 is 0.055
VIA_CUT        = 0.15
VIA_M1_WIDE    = 0.085        # via.5a
VIA_M1_NARROW  = 0.055        # via.4a
VIA_M2_AROUND  = 0.055        # m2.4
VIA_M2_END     = 0.085        # m2.5
DIFF_END       = 0.06         # licon.5c
DIFF_SIDE      = 0.04         # licon.5a
LI_END         = 0.08         # li.5
M1_SIDE        = 0.03         # m1.4
M1_END         = 0.06         # m1.5
POLY_CUT_SIDE  = 0.05         # licon.8
POLY_CUT_END   = 0.08         # licon.8a
NPC_AROUND     = 0.10
TAP_AROUND     = 0.12         # licon.7
IMPLANT_AROUND = 0.125
WELL_AROUND    = 0.20         # nwell over pdiff and ntap, 0.18
ENDCAP         = 0.13         # poly.8
POLY_FIELD_GAP = 0.10         # poly.4 is 0.075
TAP_DIFF_GAP   = 0.30         # difftap.3 is 0.27, implants butt halfway
PTAP_WELL_GAP  = 0.20         # psd to nwell, 0.13
POLY_CUT_PDIFF = 0.25         # licon.9 with psdm.5a, 0.235
TAP_INSET      = 0.20         # taps clear of the next slice's
RAIL_GAP       = 0.20         # rails to bitline tracks
LI_SPACE_GAP   = 0.17         # li.3
M1_TRACK       = CUT + 2 * M1_SIDE
GRID           = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def cut_positions(start, stop, space):
    count = max(1, int(math.floor((stop - start + space) / (CUT + space))))
    span = count * CUT + (count - 1) * space
    first = snap(start + (stop - start - span) / 2)
    return [first + index * (CUT + space) for index in range(count)]


def licon_column(cell, x_mid, y0, y1):
    ys = cut_positions(y0, y1, LICON_SPACE)
    for y in ys:
        rect(cell, "licon", x_mid - CUT / 2, y, x_mid + CUT / 2, y + CUT)
    rect(cell, "li1", x_mid - CUT / 2, ys[0] - LI_END,
         x_mid + CUT / 2, ys[-1] + CUT + LI_END)
    return ys[0] - LI_END, ys[-1] + CUT + LI_END


def licon_row(cell, y_mid, x0, x1):
    xs = cut_positions(x0, x1, LICON_SPACE)
    for x in xs:
        rect(cell, "licon", x, y_mid - CUT / 2, x + CUT, y_mid + CUT / 2)
    rect(cell, "li1", xs[0] - LI_END, y_mid - CUT / 2,
         xs[-1] + CUT + LI_END, y_mid + CUT / 2)


def mcon_column(cell, x_mid, y0, y1):
    ys = cut_positions(y0, y1, MCON_SPACE)
    for y in ys:
        rect(cell, "mcon", x_mid - CUT / 2, y, x_mid + CUT / 2, y + CUT)
    return ys[0], ys[-1] + CUT


def mcon_row(cell, y_mid, x0, x1):
    xs = cut_positions(x0, x1, MCON_SPACE)
    for x in xs:
        rect(cell, "mcon", x, y_mid - CUT / 2, x + CUT, y_mid + CUT / 2)
    rect(cell, "met1", xs[0] - M1_END, y_mid - CUT / 2 - M1_SIDE,
         xs[-1] + CUT + M1_END, y_mid + CUT / 2 + M1_SIDE)


def poly_contact(cell, x_mid, y_mid):
    half = CUT / 2
    rect(cell, "poly", x_mid - half - POLY_CUT_END, y_mid - half - POLY_CUT_SIDE,
         x_mid + half + POLY_CUT_END, y_mid + half + POLY_CUT_SIDE)
    rect(cell, "licon", x_mid - half, y_mid - half, x_mid + half, y_mid + half)
    rect(cell, "npc", x_mid - half - NPC_AROUND, y_mid - half - NPC_AROUND,
         x_mid + half + NPC_AROUND, y_mid + half + NPC_AROUND)
    rect(cell, "li1", x_mid - half, y_mid - half - LI_END,
         x_mid + half, y_mid + half + LI_END)
    rect(cell, "mcon", x_mid - half, y_mid - half, x_mid + half, y_mid + half)
    rect(cell, "met1", x_mid - half - M1_SIDE, y_mid - half - 2 * M1_END,
         x_mid + half + M1_SIDE, y_mid + half + 2 * M1_END)


def poly_contact_li(cell, x_mid, y_mid):
    half = CUT / 2
    rect(cell, "poly", x_mid - half - POLY_CUT_END, y_mid - half - POLY_CUT_SIDE,
         x_mid + half + POLY_CUT_END, y_mid + half + POLY_CUT_SIDE)
    rect(cell, "licon", x_mid - half, y_mid - half, x_mid + half, y_mid + half)
    rect(cell, "npc", x_mid - half - NPC_AROUND, y_mid - half - NPC_AROUND,
         x_mid + half + NPC_AROUND, y_mid + half + NPC_AROUND)
    rect(cell, "li1", x_mid - half, y_mid - half - LI_END,
         x_mid + half, y_mid + half + LI_END)


def mcon_at(cell, x_mid, y_mid):
    half = CUT / 2
    rect(cell, "mcon", x_mid - half, y_mid - half, x_mid + half, y_mid + half)


def label(cell, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)),
                         layer=LAYER["met1_label"][0],
                         texttype=LAYER["met1_label"][1]))


# ----------------------------------------------------------------------------
# Precharge slice
# ----------------------------------------------------------------------------

def draw_precharge(library):
    cell = library.new_cell("precharge")
    width = SLICE_WIDTH
    bl_x = COLUMN_PITCH / 2
    blb_x = width - COLUMN_PITCH / 2
    middle = width / 2
    region = DIFF_END + CUT + CONTACT_GATE

    # substrate tap
    ptap_y0 = TAP_INSET
    ptap_y1 = ptap_y0 + CUT + 2 * TAP_AROUND
    tap_x0 = TAP_INSET
    tap_x1 = width - TAP_INSET
    rect(cell, "tap", tap_x0, ptap_y0, tap_x1, ptap_y1)
    licon_row(cell, (ptap_y0 + ptap_y1) / 2, tap_x0 + TAP_AROUND, tap_x1 - TAP_AROUND)

    # equalizer, bl | gate | blb, centred between the tracks
    well_y0 = ptap_y1 + PTAP_WELL_GAP
    eq_y0 = well_y0 + WELL_AROUND
    eq_y1 = eq_y0 + PRECHARGE_EQUALIZE_W
    eq_gate_x0 = middle - GATE_L / 2
    eq_gate_x1 = middle + GATE_L / 2
    rect(cell, "diff", eq_gate_x0 - region, eq_y0, eq_gate_x1 + region, eq_y1)
    eq_bl_x = eq_gate_x0 - CONTACT_GATE - CUT / 2
    eq_blb_x = eq_gate_x1 + CONTACT_GATE + CUT / 2
    for x in (eq_bl_x, eq_blb_x):
        li_y0, li_y1 = licon_column(cell, x, eq_y0 + DIFF_SIDE, eq_y1 - DIFF_SIDE)
        cut_y0, cut_y1 = mcon_column(cell, x, li_y0, li_y1)
    m1_y0, m1_y1 = cut_y0 - M1_SIDE, cut_y1 + M1_SIDE
    rect(cell, "met1", bl_x - M1_TRACK / 2, m1_y0, eq_bl_x + CUT / 2 + M1_END, m1_y1)
    rect(cell, "met1", eq_blb_x - CUT / 2 - M1_END, m1_y0, blb_x + M1_TRACK / 2, m1_y1)

    # gate strap
    strap_y0 = eq_y1 + POLY_FIELD_GAP
    strap_y1 = strap_y0 + CUT
    pullup_y0 = strap_y1 + POLY_FIELD_GAP
    pullup_y1 = pullup_y0 + PRECHARGE_PULLUP_W

    # pull-ups, bl | gate | vdd | gate | blb, drains under the tracks
    up_bl_gate_x0 = bl_x + CUT / 2 + CONTACT_GATE
    up_blb_gate_x1 = blb_x - CUT / 2 - CONTACT_GATE
    rect(cell, "diff", bl_x - CUT / 2 - DIFF_END, pullup_y0,
         blb_x + CUT / 2 + DIFF_END, pullup_y1)
    for x in (bl_x, middle, blb_x):
        li_y0, li_y1 = licon_column(cell, x, pullup_y0 + DIFF_SIDE,
                                    pullup_y1 - DIFF_SIDE)
        if x != middle:
            mcon_column(cell, x, li_y0, li_y1)
    vdd_li_y0 = li_y0

    # poly
    contact_x = bl_x - CUT / 2 - DIFF_END - POLY_CUT_PDIFF - CUT / 2
    contact_y = (strap_y0 + strap_y1) / 2
    rect(cell, "poly", contact_x, strap_y0, up_blb_gate_x1, strap_y1)
    rect(cell, "poly", eq_gate_x0, eq_y0 - ENDCAP, eq_gate_x1, strap_y1)
    rect(cell, "poly", up_bl_gate_x0, strap_y0, up_bl_gate_x0 + GATE_L, pullup_y1 + ENDCAP)
    rect(cell, "poly", up_blb_gate_x1 - GATE_L, strap_y0, up_blb_gate_x1, pullup_y1 + ENDCAP)
    poly_contact(cell, contact_x, contact_y)

    # well tap
    ntap_y0 = pullup_y1 + TAP_DIFF_GAP
    ntap_y1 = ntap_y0 + CUT + 2 * TAP_AROUND
    rect(cell, "tap", tap_x0, ntap_y0, tap_x1, ntap_y1)
    ntap_mid = (ntap_y0 + ntap_y1) / 2
    licon_row(cell, ntap_mid, tap_x0 + TAP_AROUND, tap_x1 - TAP_AROUND)
    rect(cell, "li1", middle - CUT / 2, vdd_li_y0, middle + CUT / 2, ntap_mid)

    # rails on met1 between the bitline tracks
    rail_x0 = bl_x + M1_TRACK / 2 + RAIL_GAP
    rail_x1 = blb_x - M1_TRACK / 2 - RAIL_GAP
    mcon_row(cell, ntap_mid, rail_x0 + M1_END, rail_x1 - M1_END)
    ptap_mid = (ptap_y0 + ptap_y1) / 2
    mcon_row(cell, ptap_mid, rail_x0 + M1_END, rail_x1 - M1_END)

    # wells and implants
    height = ntap_y1 + TAP_INSET
    implant_edge = (pullup_y1 + ntap_y0) / 2
    rect(cell, "nwell", 0, well_y0, width, ntap_y1 + WELL_AROUND)
    rect(cell, "psdm", 0, ptap_y0 - IMPLANT_AROUND, width, implant_edge)
    rect(cell, "nsdm", 0, implant_edge, width, ntap_y1 + IMPLANT_AROUND)

    # bitline tracks
    for x in (bl_x, blb_x):
        rect(cell, "met1", x - M1_TRACK / 2, 0, x + M1_TRACK / 2, height)

    # ports
    label(cell, "bl", bl_x, height / 2)
    label(cell, "blb", blb_x, height / 2)
    label(cell, "pch_b", contact_x, contact_y)
    label(cell, "vdd", middle, ntap_mid)
    label(cell, "vss", middle, ptap_mid)
    return cell


# ----------------------------------------------------------------------------
# Device strips
# ----------------------------------------------------------------------------

def strip(cell, x_first, y0, width, slots, pitch):
    """Diffusion with a contact or a bare junction at each slot, gates between."""
    xs = [x_first + index * pitch for index in range(len(slots))]
    rect(cell, "diff", xs[0] - CUT / 2 - DIFF_END, y0, xs[-1] + CUT / 2 + DIFF_END, y0 + width)
    contacts = {}
    for x, net in zip(xs, slots):
        if net is not None:
            contacts[x] = licon_column(cell, x, y0 + DIFF_SIDE, y0 + width - DIFF_SIDE)
    gates = [x + pitch / 2 for x in xs[:-1]]
    return xs, gates, contacts


def tap_row(cell, x0, x1, y0):
    rect(cell, "tap", x0, y0, x1, y0 + CUT + 2 * TAP_AROUND)
    y_mid = y0 + CUT / 2 + TAP_AROUND
    licon_row(cell, y_mid, x0 + TAP_AROUND, x1 - TAP_AROUND)
    return y_mid


# ----------------------------------------------------------------------------
# Replica column
# ----------------------------------------------------------------------------

REPLICA_ACCESS_W    = 0.60    # access-size device on rbl
REPLICA_PULLDOWN_W  = 1.20    # pull-down-size device on rwl
REPLICA_PRECHARGE_W = 1.00
REPLICA_CAP_W       = 1.00    # rbl gate capacitor
REPLICA_CAP_L       = 0.35

# The capacitor moves every code's split together. Its length puts the
# reference split at tt about 25 mV either side of the margin amplifier's
# in-column threshold on the two counts around the crossing.

LOGIC_PITCH   = 0.70          # room for an li strap between gate contacts
PAD_STEP      = 0.65          # npc.2 between split pads
PAIR_GAP      = 0.27          # difftap.3
ACCESS_GAP    = 0.50          # gate end caps face each other across it
PAD_CLEAR     = 0.32          # pad centre to diffusion edge, licon.14
PCH_DROP      = 0.60          # pch_b pad below the precharge diffusion

# Replica map, bottom to top by gate net. The code bits add 1, 2 and 4 cells
# to the one that is always on, and the vss cells are dummies that keep the
# rwl load and the rbl junctions equal at every code. This table and the cap
# above also write spice/replica_column.spice.
REPLICA_GROUPS = [("vdd", 1), ("c0", 1), ("c1", 2), ("c2", 4), ("vss", 8)]

# gate pad tracks, left to right
PAD_ORDER = ["vss", "c2", "c1", "c0", "vdd"]

# complement code bits that only the level above uses
UNUSED_PORTS = ["c2b", "c1b", "c0b"]


def draw_replica_column(library):
    cell = library.new_cell("replica_column")
    region = DIFF_END + CUT + CONTACT_GATE
    pair_height = 3 * region + 2 * GATE_L
    pair_pitch = pair_height + PAIR_GAP

    # ------------------------------------------------------------------
    # Vertical plan
    # ------------------------------------------------------------------

    p_y0 = PCH_DROP + CUT / 2 + 2 * M1_END + TAP_INSET
    well_y0 = p_y0 - WELL_AROUND
    p_top = p_y0 + REPLICA_PRECHARGE_W
    ntap_y = p_top + TAP_DIFF_GAP
    ntap_top = ntap_y + CUT + 2 * TAP_AROUND
    well_y1 = ntap_top + WELL_AROUND
    ptap_mid_y = well_y1 + PTAP_WELL_GAP
    ptap_mid_top = ptap_mid_y + CUT + 2 * TAP_AROUND
    pairs_y0 = ptap_mid_top + TAP_DIFF_GAP

    # ------------------------------------------------------------------
    # Columns of the replica cells
    # ------------------------------------------------------------------

    pad_x = {net: 0.60 + PAD_STEP * index for index, net in enumerate(PAD_ORDER)}
    access_x0 = pad_x["vdd"] + PAD_CLEAR
    access_x1 = access_x0 + REPLICA_ACCESS_W
    pulldown_x0 = access_x1 + ACCESS_GAP
    pulldown_x1 = pulldown_x0 + REPLICA_PULLDOWN_W
    rbl_x = (access_x0 + access_x1) / 2
    vss_x = (pulldown_x0 + pulldown_x1) / 2
    rwl_x = pulldown_x1 + PAD_CLEAR

    # ------------------------------------------------------------------
    # Replica cells, mirrored in pairs about a shared rbl and vss row
    # ------------------------------------------------------------------

    gate_nets = [net for net, count in REPLICA_GROUPS for _ in range(count)]
    pad_top, pad_bottom = {}, {}
    for pair in range(len(gate_nets) // 2):
        y0 = pairs_y0 + pair * pair_pitch
        y1 = y0 + pair_height
        shared_y = (y0 + y1) / 2
        gate_y = [y0 + region + GATE_L / 2, y1 - region - GATE_L / 2]
        rect(cell, "diff", access_x0, y0, access_x1, y1)
        rect(cell, "diff", pulldown_x0, y0, pulldown_x1, y1)

        # shared rbl and vss row
        licon_row(cell, shared_y, access_x0 + DIFF_SIDE, access_x1 - DIFF_SIDE)
        licon_row(cell, shared_y, pulldown_x0 + DIFF_SIDE, pulldown_x1 - DIFF_SIDE)
        mcon_at(cell, rbl_x, shared_y)
        mcon_at(cell, vss_x, shared_y)

        # mid nodes, access source to pull-down drain
        for y in (y0 + DIFF_END + CUT / 2, y1 - DIFF_END - CUT / 2):
            licon_row(cell, y, access_x0 + DIFF_SIDE, access_x1 - DIFF_SIDE)
            licon_row(cell, y, pulldown_x0 + DIFF_SIDE, pulldown_x1 - DIFF_SIDE)
            rect(cell, "li1", access_x1 - DIFF_SIDE - CUT, y - CUT / 2,
                 pulldown_x0 + DIFF_SIDE + CUT, y + CUT / 2)

        # rwl gates, one pad per pair on the rwl track
        for y in gate_y:
            rect(cell, "poly", pulldown_x0 - ENDCAP, y - GATE_L / 2, rwl_x, y + GATE_L / 2)
        rect(cell, "poly", rwl_x - CUT / 2 - POLY_CUT_END, gate_y[0] - GATE_L / 2,
             rwl_x + CUT / 2 + POLY_CUT_END, gate_y[1] + GATE_L / 2)
        poly_contact(cell, rwl_x, shared_y)

        # enable gates, one pad per pair unless the pair is split
        nets = gate_nets[2 * pair:2 * pair + 2]
        for y, net in zip(gate_y, nets):
            rect(cell, "poly", pad_x[net], y - GATE_L / 2, access_x1 + ENDCAP, y + GATE_L / 2)
        if nets[0] == nets[1]:
            x_pad = pad_x[nets[0]]
            rect(cell, "poly", x_pad - CUT / 2 - POLY_CUT_END, gate_y[0] - GATE_L / 2,
                 x_pad + CUT / 2 + POLY_CUT_END, gate_y[1] + GATE_L / 2)
            poly_contact(cell, x_pad, shared_y)
            pad_top[nets[0]] = shared_y
            pad_bottom.setdefault(nets[0], shared_y)
        else:
            for y, net in zip(gate_y, nets):
                poly_contact(cell, pad_x[net], y)
                pad_top[net] = y
                pad_bottom.setdefault(net, y)
    pairs_y1 = y1
    rwl_y0 = pairs_y0 + region
    rwl_y1 = pairs_y1 - region
    rect(cell, "met1", rwl_x - M1_TRACK / 2, rwl_y0, rwl_x + M1_TRACK / 2, rwl_y1)

    # one track joins the pads of each gate net
    for net, x_pad in pad_x.items():
        rect(cell, "met1", x_pad - M1_TRACK / 2, pad_bottom[net],
             x_pad + M1_TRACK / 2, pad_top[net])

    # ------------------------------------------------------------------
    # Precharge below the cells
    # ------------------------------------------------------------------

    pre_xs, pre_gates, pre_contacts = strip(
        cell, rbl_x, p_y0, REPLICA_PRECHARGE_W, ["rbl", "vdd"], CUT + 2 * CONTACT_GATE + GATE_L)
    pch_x = pre_gates[0]
    pch_y = p_y0 - PCH_DROP
    rect(cell, "poly", pch_x - GATE_L / 2, pch_y, pch_x + GATE_L / 2,
         p_y0 + REPLICA_PRECHARGE_W + ENDCAP)
    poly_contact(cell, pch_x, pch_y)
    mcon_column(cell, rbl_x, *pre_contacts[rbl_x])
    rbl_y0 = pre_contacts[rbl_x][0]
    rect(cell, "li1", pre_xs[1] - CUT / 2, pre_contacts[pre_xs[1]][0],
         pre_xs[1] + CUT / 2, ntap_y + CUT / 2 + TAP_AROUND)

    # ------------------------------------------------------------------
    # Gate capacitor on rbl above the cells
    # ------------------------------------------------------------------

    cap_y0 = pairs_y1 + 0.40
    cap_gate_y0 = cap_y0 + region
    cap_gate_y1 = cap_gate_y0 + REPLICA_CAP_L
    cap_y1 = cap_gate_y1 + region
    cap_x0 = rbl_x + CUT / 2 + POLY_CUT_END + 0.30
    cap_x1 = cap_x0 + REPLICA_CAP_W
    rect(cell, "diff", cap_x0, cap_y0, cap_x1, cap_y1)
    rect(cell, "poly", rbl_x - CUT / 2 - POLY_CUT_END, cap_gate_y0,
         cap_x1 + ENDCAP, cap_gate_y1)
    cap_mid = (cap_gate_y0 + cap_gate_y1) / 2
    poly_contact(cell, rbl_x, cap_mid)
    for y in (cap_y0 + DIFF_END + CUT / 2, cap_y1 - DIFF_END - CUT / 2):
        licon_row(cell, y, cap_x0 + DIFF_SIDE, cap_x1 - DIFF_SIDE)
        rect(cell, "li1", cap_x0 + DIFF_SIDE, y - CUT / 2, max(cap_x1 - DIFF_SIDE, vss_x + CUT / 2),
             y + CUT / 2)
        mcon_at(cell, vss_x, y)

    # ------------------------------------------------------------------
    # Taps, rails and wells
    # ------------------------------------------------------------------

    width = max(cap_x1 + ENDCAP, rwl_x + CUT / 2 + POLY_CUT_END) + TAP_INSET
    ptap_top_y = cap_y1 + TAP_DIFF_GAP
    height = ptap_top_y + CUT + 2 * TAP_AROUND + TAP_INSET
    tap_x0, tap_x1 = TAP_INSET, width - TAP_INSET
    for y in (ptap_mid_y, ptap_top_y):
        mcon_at(cell, vss_x, tap_row(cell, tap_x0, tap_x1, y))
    ptap_mid = ptap_mid_y + CUT / 2 + TAP_AROUND
    ntap_mid = tap_row(cell, tap_x0, tap_x1, ntap_y)
    mcon_at(cell, pad_x["vdd"], ntap_mid)
    mcon_at(cell, pad_x["vss"], ptap_mid)
    rect(cell, "met1", vss_x - M1_TRACK / 2, ptap_mid - CUT / 2 - M1_END,
         vss_x + M1_TRACK / 2, height - TAP_INSET - TAP_AROUND + M1_END)
    rect(cell, "met1", pad_x["vss"] - M1_TRACK / 2, ptap_mid - CUT / 2 - M1_END,
         pad_x["vss"] + M1_TRACK / 2, pad_top["vss"])
    rect(cell, "met1", rbl_x - M1_TRACK / 2, rbl_y0, rbl_x + M1_TRACK / 2, cap_mid)
    rect(cell, "met1", pad_x["vdd"] - M1_TRACK / 2, ntap_mid - CUT / 2 - M1_END,
         pad_x["vdd"] + M1_TRACK / 2, pad_top["vdd"])

    rect(cell, "nwell", 0, well_y0, width, well_y1)
    ntap_edge = (p_top + ntap_y) / 2
    ptap_mid_edge = (ntap_top + ptap_mid_y) / 2
    pairs_edge = (ptap_mid_top + pairs_y0) / 2
    top_edge = (cap_y1 + ptap_top_y) / 2
    rect(cell, "psdm", 0, 0, width, ntap_edge)
    rect(cell, "nsdm", 0, ntap_edge, width, ptap_mid_edge)
    rect(cell, "psdm", 0, ptap_mid_edge, width, pairs_edge)
    rect(cell, "nsdm", 0, pairs_edge, width, top_edge)
    rect(cell, "psdm", 0, top_edge, width, height)

    for net, code_net in zip(UNUSED_PORTS, ("c2", "c1", "c0")):
        x_unused = pad_x[code_net]
        rect(cell, "met1", x_unused - M1_TRACK / 2, p_y0, x_unused + M1_TRACK / 2, p_top)
        label(cell, net, x_unused, (p_y0 + p_top) / 2)

    # ports
    label(cell, "rbl", rbl_x, pairs_y0 + pair_pitch / 2)
    label(cell, "rwl", rwl_x, (rwl_y0 + rwl_y1) / 2)
    label(cell, "pch_b", pch_x, pch_y)
    for net in ("c0", "c1", "c2"):
        label(cell, net, pad_x[net], pad_top[net])
    label(cell, "vdd", pad_x["vdd"], ntap_mid)
    label(cell, "vss", vss_x, ptap_mid)
    return cell


# ----------------------------------------------------------------------------
# Sense-enable generator
# ----------------------------------------------------------------------------

DETECTOR_N_W    = 0.42
DETECTOR_P_W    = 10.0
ACCELERATOR_W   = 2.00        # trip and pch_b devices in series
PREDRIVER_N_W   = 3.00
PREDRIVER_P_W   = 1.50
DRIVER_N_W      = 3.00
DRIVER_P_W      = 12.0
CUT_N_W         = 3.00
CUT_P_W         = 1.00
FOOTER_N_W      = 1.00
FOOTER_P_W      = 2.00
DELAY_N_W       = 1.00
DELAY_P_W       = 2.00

STAGE_PITCH     = CUT + 2 * CONTACT_GATE + GATE_L
STAGE_GAP       = 1.20        # last slot to the first slot of the next stage
PAD_LEAD        = 0.60        # input pad ahead of the first slot
TRACK_PITCH     = 0.40

# inverter stages, left to right: input, output, nmos and pmos width and fingers
SAE_STAGES = [
    ("rbl",    "trip",   DETECTOR_N_W,  1, DETECTOR_P_W,  4),
    ("trip",   "cut_b",  CUT_N_W,       2, CUT_P_W,       1),
    ("cut_b",  "wlf",    FOOTER_N_W,    1, FOOTER_P_W,    2),
    ("wlf",    "sae_d1", DELAY_N_W,     1, DELAY_P_W,     2),
    ("sae_d1", "sae_d2", DELAY_N_W,     1, DELAY_P_W,     2),
    ("sae_d2", "sae_b",  PREDRIVER_N_W, 2, PREDRIVER_P_W, 1),
    ("sae_b",  "sae",    DRIVER_N_W,    2, DRIVER_P_W,    4),
]
# channel row of each net; nets in one row occupy disjoint spans
SAE_TRACKS = {"rbl": 0, "cut_b": 0, "sae_d1": 0, "sae_b": 0, "pch_b": 1, "wlf": 1, "sae": 1,
              "trip": 2, "sae_d2": 2}


def draw_sae_gen(library):
    cell = library.new_cell("sae_gen")
    n_widths = [ACCELERATOR_W] + [n_w / n_nf for _, _, n_w, n_nf, _, _ in SAE_STAGES]
    p_widths = [p_w / p_nf for _, _, _, _, p_w, p_nf in SAE_STAGES]

    # ------------------------------------------------------------------
    # Vertical plan: nmos tops and pmos bottoms face the track channel
    # ------------------------------------------------------------------

    ptap_y = TAP_INSET
    ptap_top = ptap_y + CUT + 2 * TAP_AROUND
    ptap_mid = ptap_y + CUT / 2 + TAP_AROUND
    n_y1 = ptap_top + TAP_DIFF_GAP + max(n_widths)
    bar_y = n_y1 + 0.45
    track_y = {net: bar_y + 0.45 + TRACK_PITCH * row for net, row in SAE_TRACKS.items()}
    p_y0 = max(track_y.values()) + 0.50
    p_y1 = p_y0 + max(p_widths)
    ntap_y = p_y1 + TAP_DIFF_GAP
    ntap_top = ntap_y + CUT + 2 * TAP_AROUND
    ntap_mid = ntap_y + CUT / 2 + TAP_AROUND

    taps = {net: [] for net in SAE_TRACKS}

    def to_track(x, y_from, net):
        y = track_y[net]
        rect(cell, "li1", x - CUT / 2, min(y_from, y - CUT / 2), x + CUT / 2, max(y_from, y + CUT / 2))
        mcon_at(cell, x, y)
        taps[net].append(x)

    # ------------------------------------------------------------------
    # Accelerator: rbl | trip | acc | pch_b | vss
    # ------------------------------------------------------------------

    x = 0.80
    slots, gates, contacts = strip(cell, x, n_y1 - ACCELERATOR_W, ACCELERATOR_W,
                                   ["rbl", None, "vss"], LOGIC_PITCH)
    for gate_x, net in zip(gates, ("trip", "pch_b")):
        rect(cell, "poly", gate_x - GATE_L / 2, n_y1 - ACCELERATOR_W - ENDCAP,
             gate_x + GATE_L / 2, bar_y)
        poly_contact_li(cell, gate_x, bar_y)
        to_track(gate_x, bar_y, net)
    to_track(slots[0], contacts[slots[0]][0], "rbl")
    rect(cell, "li1", slots[2] - CUT / 2, ptap_mid, slots[2] + CUT / 2, contacts[slots[2]][1])
    x = slots[-1] + STAGE_GAP

    # ------------------------------------------------------------------
    # Inverter stages, fingers joined by a poly bar over the channel
    # ------------------------------------------------------------------

    for net_in, net_out, n_w, n_nf, p_w, p_nf in SAE_STAGES:
        drains = []
        gate_xs = []
        for rail, nf, finger_w, y0 in (("vss", n_nf, n_w / n_nf, n_y1 - n_w / n_nf),
                                       ("vdd", p_nf, p_w / p_nf, p_y0)):
            names = [rail if index % 2 == 0 else net_out for index in range(nf + 1)]
            slots, gates, contacts = strip(cell, x, y0, finger_w, names, STAGE_PITCH)
            for slot_x, net in zip(slots, names):
                y_low, y_high = contacts[slot_x]
                if net == "vss":
                    rect(cell, "li1", slot_x - CUT / 2, ptap_mid, slot_x + CUT / 2, y_high)
                elif net == "vdd":
                    rect(cell, "li1", slot_x - CUT / 2, y_low, slot_x + CUT / 2, ntap_mid)
                else:
                    edge = y_high if rail == "vss" else y_low
                    y = track_y[net_out]
                    rect(cell, "li1", slot_x - CUT / 2, min(edge, y), slot_x + CUT / 2, max(edge, y))
                    drains.append(slot_x)
            for gate_x in gates:
                if rail == "vss":
                    rect(cell, "poly", gate_x - GATE_L / 2, y0 - ENDCAP, gate_x + GATE_L / 2, bar_y)
                else:
                    rect(cell, "poly", gate_x - GATE_L / 2, bar_y, gate_x + GATE_L / 2,
                         y0 + finger_w + ENDCAP)
            gate_xs += gates

        # output strap on li, one mcon to the track
        y = track_y[net_out]
        rect(cell, "li1", min(drains) - CUT / 2, y - CUT / 2, max(drains) + CUT / 2, y + CUT / 2)
        mcon_at(cell, min(drains), y)
        taps[net_out].append(min(drains))

        # input bar and pad
        pad_x = x - PAD_LEAD
        rect(cell, "poly", pad_x, bar_y - GATE_L / 2, max(gate_xs) + GATE_L / 2, bar_y + GATE_L / 2)
        poly_contact_li(cell, pad_x, bar_y)
        to_track(pad_x, bar_y, net_in)

        last = x + STAGE_PITCH * max(n_nf, p_nf)
        x = last + STAGE_GAP

    # ------------------------------------------------------------------
    # Tracks, taps and wells
    # ------------------------------------------------------------------

    width = x - STAGE_GAP + CUT / 2 + DIFF_END + TAP_INSET + 0.30
    height = ntap_top + TAP_INSET
    for net, xs in taps.items():
        x1 = max(max(xs) + CUT / 2 + M1_END, min(xs) + 0.50)
        rect(cell, "met1", min(xs) - CUT / 2 - M1_END, track_y[net] - M1_TRACK / 2,
             x1, track_y[net] + M1_TRACK / 2)

    tap_x0, tap_x1 = TAP_INSET, width - TAP_INSET
    tap_row(cell, tap_x0, tap_x1, ptap_y)
    tap_row(cell, tap_x0, tap_x1, ntap_y)
    mcon_row(cell, ptap_mid, tap_x0 + 2 * TAP_AROUND, tap_x1 - 2 * TAP_AROUND)
    mcon_row(cell, ntap_mid, tap_x0 + 2 * TAP_AROUND, tap_x1 - 2 * TAP_AROUND)

    well_y0 = p_y0 - WELL_AROUND
    rect(cell, "nwell", 0, well_y0, width, ntap_top + WELL_AROUND)
    n_edge = ptap_top + TAP_DIFF_GAP / 2
    p_edge = p_y0 - IMPLANT_AROUND - 0.10
    ntap_edge = p_y1 + TAP_DIFF_GAP / 2
    rect(cell, "psdm", 0, 0, width, n_edge)
    rect(cell, "nsdm", 0, n_edge, width, p_edge)
    rect(cell, "psdm", 0, p_edge, width, ntap_edge)
    rect(cell, "nsdm", 0, ntap_edge, width, height)

    # ports
    for net in ("rbl", "pch_b", "sae", "cut_b", "wlf"):
        label(cell, net, min(taps[net]), track_y[net])
    label(cell, "vdd", width / 2, ntap_mid)
    label(cell, "vss", width / 2, ptap_mid)
    return cell


# ----------------------------------------------------------------------------
# Sense amplifier
# ----------------------------------------------------------------------------

M2_WIDTH      = 0.14
POLY_SPACE    = 0.21          # poly.2

ISLAND_STEP   = CUT + 2 * DIFF_END + PAIR_GAP   # slot to slot across a diffusion gap
PAD_RISE      = 0.40          # row edge to a gate pad centre, licon.14
TAP_PAD_GAP   = 0.35          # tap row to a gate pad centre
TRACK_STEP    = 0.40
ROW_CLEAR     = 0.30          # last track or bar to the next row
TAIL_RISE     = 0.45          # xon top to the tail bar, li.3 to the sblb pads
SBL_RISE      = 0.50          # xon top to the sbl track
DB_RISE       = 0.21          # li.3 at the corners of the input tail columns
WELL_NDIFF    = 0.34          # nwell to ndiff
DUMMY_GAP     = 0.10          # dummy poly to the diffusion on either side
PAD_OFFSET    = 0.44          # gate pad beside an unlike li column
NPC_STEP      = 0.64          # pad to pad, npc.2 between their npc squares
M1_WIDTH      = 0.14
M1_SPACE      = 0.14
M1_PAD        = 0.37          # m1.6 area at the track width
IMPLANT_CLEAR = 0.15          # implant edge to the nearest diffusion

# width, length and fingers of each device, as in spice/sense_amp.spice
SENSE_SIZE = {
    "input":     (2.00, 0.50, 2),   # xin_a, xin_b
    "dummy":     (0.50, 0.30, 1),   # xdm_a, xdm_b
    "latch_n":   (1.70, 0.30, 2),   # xln_a, xln_b
    "latch_p":   (0.84, 0.18, 2),   # xlp_a, xlp_b
    "precharge": (0.42, 0.15, 1),   # xpc_a, xpc_b, xpc_da, xpc_db
    "tail_on":   (2.00, 0.15, 2),   # xon
    "tail_en":   (2.00, 0.15, 2),   # xen
    "out_p":     (0.42, 0.15, 1),   # xo_p, xob_p
    "out_n":     (0.42, 0.15, 1),   # xo_n, xob_n
}

# Latch columns, left to right, two slots per finger. The fingers run
# A B B A, mirrored about the centre, and one poly column gates an N finger
# and the P finger above it: ab on the outer two, a on the inner two.
LATCH_N_SLOTS = ["da", "a", "db", "ab", "ab", "db", "a", "da"]
LATCH_P_SLOTS = ["vdd", "a", "vdd", "ab", "ab", "vdd", "a", "vdd"]


def finger(device):
    width, length, fingers = SENSE_SIZE[device]
    return width / fingers, length


def slot_pitch(length):
    return CUT + 2 * CONTACT_GATE + length


def via_stack(cell, x, y, on_li=True):
    half = VIA_CUT / 2
    if on_li:
        mcon_at(cell, x, y)
    rect(cell, "via", x - half, y - half, x + half, y + half)
    rect(cell, "met1", x - half - VIA_M1_WIDE, y - half - VIA_M1_NARROW,
         x + half + VIA_M1_WIDE, y + half + VIA_M1_NARROW)
    rect(cell, "met2", x - half - VIA_M2_AROUND, y - half - VIA_M2_END,
         x + half + VIA_M2_AROUND, y + half + VIA_M2_END)


def draw_sense_amp(library):
    cell = library.new_cell("sense_amp")

    in_w, in_l = finger("input")
    dm_w, dm_l = finger("dummy")
    ln_w, ln_l = finger("latch_n")
    lp_w, lp_l = finger("latch_p")
    pc_w, pc_l = finger("precharge")
    on_w, on_l = finger("tail_on")
    en_w, en_l = finger("tail_en")
    outp_w, outp_l = finger("out_p")
    outn_w, outn_l = finger("out_n")

    # ------------------------------------------------------------------
    # Columns, about the centre line
    # ------------------------------------------------------------------

    latch_l = max(ln_l, lp_l)
    step = slot_pitch(latch_l)
    latch_x = []
    x = -(2 * step + 1.5 * ISLAND_STEP)
    for _ in range(4):
        latch_x += [x, x + step]
        x += step + ISLAND_STEP
    gate_x = [(latch_x[2 * i] + latch_x[2 * i + 1]) / 2 for i in range(4)]
    latch_edge = latch_x[-1] + CUT / 2 + DIFF_END
    dummy_x0 = latch_edge + DUMMY_GAP
    out_l = max(outp_l, outn_l)
    out_x = dummy_x0 + latch_l + DUMMY_GAP + CUT / 2 + DIFF_END
    rail_x = out_x + slot_pitch(out_l)
    out_gate_x = (out_x + rail_x) / 2
    edge = rail_x + CUT / 2 + DIFF_END
    width = 2 * (edge + TAP_INSET)
    centre = snap(width / 2)

    # Input pair, drains at the unshared ends of two islands. Each island
    # is centred between the latch da and db columns above it, so that the
    # da and db drains reach their columns by equal jogs.
    in_step = slot_pitch(in_l)
    in_first = max(ISLAND_STEP / 2, (latch_x[-1] + latch_x[-3]) / 2 - in_step)
    in_x = [in_first + index * in_step for index in range(3)]          # db, tail, da
    in_gate_x = [(in_x[0] + in_x[1]) / 2, (in_x[1] + in_x[2]) / 2]     # sblb, sbl

    # gate pads stepped off the tail column to li.3
    in_pad_x = [min(in_gate_x[0], in_x[1] - CUT - LI_SPACE_GAP),
                max(in_gate_x[1], in_x[1] + CUT + LI_SPACE_GAP)]

    # xon with the input dummies beside it
    on_step = slot_pitch(on_l)
    dm_x = [on_step + ISLAND_STEP, on_step + ISLAND_STEP + slot_pitch(dm_l)]
    dm_gate_x = sum(dm_x) / 2
    dm_pad_x = in_pad_x[1] + NPC_STEP
    on_pad_x = dm_x[0] / 2

    # Precharge: a and ab drains sit on their latch P columns, da and db
    # come up on met2. xen sits above the well tap next to them, so that sae
    # stays short and mid takes the long riser instead.
    pc_step = slot_pitch(pc_l)
    pc_left = latch_x[1:4]                                        # a, vdd, ab
    pc_right = [-latch_x[2] + offset for offset in (-pc_step, 0, pc_step)]   # db, vdd, da
    sae_x = latch_x[2] + PAD_OFFSET

    # met2 risers; the xon gate supply runs over the dummy poly, clear of
    # the da and db risers
    mid_x, db_x, da_x = latch_x[2], pc_right[0], pc_right[2]
    vdd_x = dummy_x0 + latch_l / 2
    vss_x = rail_x
    en_step = slot_pitch(en_l)
    en_x = [mid_x + offset for offset in (-en_step, 0, en_step)]    # vss, mid, vss

    def box(layer, x0, y0, x1, y1):
        rect(cell, layer, centre + x0, y0, centre + x1, y1)

    def li_column(x, y0, y1):
        box("li1", x - CUT / 2, min(y0, y1), x + CUT / 2, max(y0, y1))

    def li_bar(y, x0, x1):
        box("li1", min(x0, x1) - CUT / 2, y - CUT / 2, max(x0, x1) + CUT / 2, y + CUT / 2)

    def stub(x, y_from, y_to):
        li_column(x, y_from, y_to + math.copysign(CUT / 2, y_to - y_from))
        tap(x, y_to)

    # Tracks are drawn at the minimum width, widened only at their taps.
    def track(y, x0, x1):
        box("met1", x0, y - M1_WIDTH / 2, x1, y + M1_WIDTH / 2)

    def tap(x, y):
        mcon_at(cell, centre + x, y)
        box("met1", x - CUT / 2 - M1_END, y - M1_TRACK / 2, x + CUT / 2 + M1_END, y + M1_TRACK / 2)

    def riser(x, y0, y1):
        box("met2", x - M2_WIDTH / 2, min(y0, y1) - M2_WIDTH / 2,
            x + M2_WIDTH / 2, max(y0, y1) + M2_WIDTH / 2)

    def stack(x, y, on_li=True):
        via_stack(cell, centre + x, y, on_li)

    def island(xs, y0, finger_w):
        box("diff", xs[0] - CUT / 2 - DIFF_END, y0, xs[-1] + CUT / 2 + DIFF_END, y0 + finger_w)
        for slot_x in xs:
            licon_column(cell, centre + slot_x, y0 + DIFF_SIDE, y0 + finger_w - DIFF_SIDE)
        return y0 + finger_w / 2

    def gate(x, length, y0, y1):
        box("poly", x - length / 2, y0, x + length / 2, y1)

    def pad(x, y, from_x=None, length=0):
        if from_x is not None:
            box("poly", min(x, from_x - length / 2), y - CUT / 2 - POLY_CUT_SIDE,
                max(x, from_x + length / 2), y + CUT / 2 + POLY_CUT_SIDE)
        poly_contact_li(cell, centre + x, y)

    def mirrored(xs):
        return [-x for x in reversed(xs)]

    # ------------------------------------------------------------------
    # Vertical plan, bottom to top
    # ------------------------------------------------------------------

    tap_height = CUT + 2 * TAP_AROUND
    ptap_y = TAP_INSET
    on_bar = ptap_y + tap_height + TAP_PAD_GAP
    t_y0 = on_bar + PAD_RISE
    t_y1 = t_y0 + max(on_w, dm_w)
    dm_pad_y = t_y1 + PAD_RISE
    tail_y = t_y1 + TAIL_RISE
    sbl_y = t_y1 + SBL_RISE
    sblb_y = sbl_y + TRACK_STEP
    in_y0 = sblb_y + PAD_RISE
    in_y1 = in_y0 + in_w
    db_y = in_y1 + DB_RISE
    da_y = db_y + TRACK_STEP
    n_y0 = da_y + ROW_CLEAR
    n_y1 = n_y0 + ln_w
    gap_pad = n_y1 + PAD_RISE
    a_y = gap_pad
    ab_y = gap_pad + M1_TRACK + M1_SPACE
    p_y0 = ab_y + ROW_CLEAR
    p_y1 = p_y0 + max(lp_w, outp_w)
    pc_y0 = max(p_y1 + PAIR_GAP, p_y0 + lp_w + 2 * ENDCAP + POLY_SPACE)
    pc_y1 = pc_y0 + pc_w
    pc_bar = pc_y1 + PAD_RISE
    ntap_y = pc_bar + TAP_PAD_GAP
    ntap_top = ntap_y + tap_height
    en_bar = ntap_top + TAP_PAD_GAP
    en_y0 = max(en_bar + PAD_RISE, ntap_top + WELL_AROUND + WELL_NDIFF)
    en_y1 = en_y0 + en_w
    ptap_top_y = en_y1 + TAP_DIFF_GAP
    height = ptap_top_y + tap_height + TAP_INSET

    # ------------------------------------------------------------------
    # Taps and rails
    # ------------------------------------------------------------------

    tap_mid = {}
    for name, y in (("ptap", ptap_y), ("ntap", ntap_y), ("ptap_top", ptap_top_y)):
        tap_mid[name] = tap_row(cell, centre - edge, centre + edge, y)
        mcon_row(cell, tap_mid[name], centre - edge + TAP_AROUND, centre + edge - TAP_AROUND)
        li_bar(tap_mid[name], -rail_x, rail_x)
    ptap_mid, ntap_mid = tap_mid["ptap"], tap_mid["ntap"]

    # ------------------------------------------------------------------
    # xon and the input dummies
    # ------------------------------------------------------------------

    t_mid = island([-on_step, 0, on_step], t_y0, on_w)
    for x in (-on_step / 2, on_step / 2):
        gate(x, on_l, on_bar - on_l / 2, t_y1 + ENDCAP)
    box("poly", -on_step / 2, on_bar - on_l / 2, on_step / 2, on_bar + on_l / 2)
    pad(on_pad_x, on_bar, on_step / 2, on_l)

    # dummies at the top of the row, so their gates stay short
    dm_y0 = t_y1 - dm_w
    dm_mid = island(dm_x, dm_y0, dm_w)
    island(mirrored(dm_x), dm_y0, dm_w)
    for x in dm_x + mirrored(dm_x):
        li_column(x, ptap_mid, dm_mid)
    for side in (-1, 1):
        gate(side * dm_gate_x, dm_l, dm_y0 - ENDCAP, dm_pad_y)
        pad(side * dm_pad_x, dm_pad_y, side * dm_gate_x, dm_l)

    # ------------------------------------------------------------------
    # Input pair, gates down to the sbl and sblb tracks
    # ------------------------------------------------------------------

    in_mid = island(in_x, in_y0, in_w)
    island(mirrored(in_x), in_y0, in_w)
    for side in (-1, 1):
        for x in in_gate_x:
            gate(side * x, in_l, sblb_y, in_y1 + ENDCAP)
        for x, x_pad in zip(in_gate_x, in_pad_x):
            pad(side * x_pad, sblb_y, side * x, in_l)
        tap(side * in_pad_x[0], sblb_y)
        stub(side * in_pad_x[1], sblb_y, sbl_y)
    stub(-dm_pad_x, dm_pad_y, sbl_y)
    stub(dm_pad_x, dm_pad_y, sblb_y)

    # Both tracks span the same width, so the bitlines see the same wire.
    track(sbl_y, -dm_pad_x, dm_pad_x)
    track(sblb_y, -dm_pad_x, dm_pad_x)

    # tail: xon drains up, input sources down, one li bar between
    for side in (-1, 1):
        li_column(side * on_step, t_mid, tail_y)
        li_column(side * in_x[1], in_mid, tail_y)
    li_bar(tail_y, -in_x[1], in_x[1])

    # ------------------------------------------------------------------
    # Latch N and outputs N
    # ------------------------------------------------------------------

    n_mid = n_y0 + ln_w / 2
    for index in range(4):
        island(latch_x[2 * index:2 * index + 2], n_y0, ln_w)
    outn_y0 = n_y1 - outn_w
    outn_mid = island([-rail_x, -out_x], outn_y0, outn_w)
    island([out_x, rail_x], outn_y0, outn_w)
    for side in (-1, 1):
        li_column(side * rail_x, ptap_mid, outn_mid)
        gate(side * (dummy_x0 + latch_l / 2), latch_l, n_y0 - ENDCAP, n_y1)

    # da and db to the input drains
    for side in (-1, 1):
        li_column(side * latch_x[-1], n_mid, da_y)
        li_column(side * in_x[2], in_mid, da_y)
        li_bar(da_y, side * latch_x[-1], side * in_x[2])
        tap(side * latch_x[-1], da_y)
        li_column(side * latch_x[-3], n_mid, db_y)
        li_column(side * in_x[0], in_mid, db_y)
        li_bar(db_y, side * latch_x[-3], side * in_x[0])
        tap(side * latch_x[-3], db_y)

    # Both joins run below the latch row over the full width, so that each
    # crosses the other's two columns and neither passes over a or ab.
    join_x = latch_x[-1] + CUT / 2
    track(da_y, -join_x, join_x)
    track(db_y, -join_x, join_x)

    # ------------------------------------------------------------------
    # Latch P, outputs P and the shared gates
    # ------------------------------------------------------------------

    p_mid = p_y0 + lp_w / 2
    for index in range(4):
        island(latch_x[2 * index:2 * index + 2], p_y0, lp_w)
    outp_mid = island([-rail_x, -out_x], p_y0, outp_w)
    island([out_x, rail_x], p_y0, outp_w)
    for side in (-1, 1):
        li_column(side * rail_x, outp_mid, ntap_mid)
        li_column(side * out_x, outn_mid, outp_mid)
        gate(side * (dummy_x0 + latch_l / 2), latch_l, p_y0 - ENDCAP, p_y0 + lp_w + ENDCAP)
        gate(side * out_gate_x, outn_l, outn_y0 - ENDCAP, gap_pad)
        gate(side * out_gate_x, outp_l, gap_pad, p_y0 + outp_w + ENDCAP)
        pad(side * rail_x, gap_pad, side * out_gate_x, out_l)
    for x in gate_x:
        gate(x, ln_l, n_y0 - ENDCAP, gap_pad)
        gate(x, lp_l, gap_pad, p_y0 + lp_w + ENDCAP)

    # latch drains straight from N to P
    for x, n_net, p_net in zip(latch_x, LATCH_N_SLOTS, LATCH_P_SLOTS):
        if "a" in (n_net, p_net) or "ab" in (n_net, p_net):
            li_column(x, n_mid, p_mid)
        if p_net == "vdd":
            li_column(x, p_mid, ntap_mid)

    # inner gates join their a column on li, outer gates rise to the ab track
    a_x, ab_x = -latch_x[1], -latch_x[3]
    inner_pad = ab_x + CUT + LI_SPACE_GAP
    outer_pad = a_x + PAD_OFFSET
    for side in (-1, 1):
        pad(side * inner_pad, gap_pad, -side * gate_x[1], latch_l)
        li_bar(gap_pad, side * inner_pad, side * a_x)
        pad(side * outer_pad, gap_pad, -side * gate_x[0], latch_l)
        stub(side * outer_pad, gap_pad, ab_y)
        tap(side * ab_x, ab_y)
        tap(side * a_x, a_y)
    stub(rail_x, gap_pad, ab_y)
    tap(-rail_x, a_y)

    track(ab_y, -outer_pad, rail_x)
    track(a_y, -rail_x, a_x)

    # ------------------------------------------------------------------
    # Precharge and xen, joined by one short sae riser across the well tap
    # ------------------------------------------------------------------

    pc_mid = pc_y0 + pc_w / 2
    for xs in (pc_left, pc_right):
        island(xs, pc_y0, pc_w)
        for x0, x1 in zip(xs, xs[1:]):
            gate((x0 + x1) / 2, pc_l, pc_y0 - ENDCAP, pc_bar)
        li_column(xs[1], pc_mid, ntap_mid)
    box("poly", (pc_left[0] + pc_left[1]) / 2 - pc_l / 2, pc_bar - pc_l / 2,
        (pc_right[1] + pc_right[2]) / 2 + pc_l / 2, pc_bar + pc_l / 2)
    pad(sae_x, pc_bar)
    for x in (pc_left[0], pc_left[2]):
        li_column(x, p_mid, pc_mid)

    en_mid = island(en_x, en_y0, en_w)
    for x in (en_x[0], en_x[2]):
        li_column(x, en_mid, tap_mid["ptap_top"])
    for x0, x1 in zip(en_x, en_x[1:]):
        gate((x0 + x1) / 2, en_l, en_bar, en_y1 + ENDCAP)
    box("poly", (en_x[0] + en_x[1]) / 2 - en_l / 2, en_bar - en_l / 2,
        (en_x[1] + en_x[2]) / 2 + en_l / 2, en_bar + en_l / 2)
    pad(sae_x, en_bar, (en_x[1] + en_x[2]) / 2, en_l)

    stack(sae_x, pc_bar)
    stack(sae_x, en_bar)
    riser(sae_x, pc_bar, en_bar)

    # ------------------------------------------------------------------
    # Long risers: mid, the xon gate supply, da, db and the upper vss tap
    # ------------------------------------------------------------------

    # mid goes up the left edge, as the xon gate supply does on the right,
    # because over the core it would couple to one internal node alone
    stack(mid_x, en_mid)
    stack(0, t_mid)
    riser(-vdd_x, t_mid, en_mid)
    box("met2", -vdd_x, t_mid - M2_WIDTH / 2, 0, t_mid + M2_WIDTH / 2)
    box("met2", -vdd_x, en_mid - M2_WIDTH / 2, mid_x, en_mid + M2_WIDTH / 2)

    stack(vdd_x, ntap_mid, on_li=False)
    stack(on_pad_x, on_bar)
    riser(vdd_x, on_bar, ntap_mid)
    box("met2", on_pad_x, on_bar - VIA_CUT / 2 - VIA_M2_END,
        vdd_x + M2_WIDTH / 2, on_bar + VIA_CUT / 2 + VIA_M2_END)

    # The da and db risers stand over their own latch columns, and so over
    # a vdd column of the P row each, then step across to the precharge.
    for x_column, y, x_drain in ((latch_x[-1], da_y, da_x), (latch_x[-3], db_y, db_x)):
        stack(x_column, y, on_li=False)
        riser(x_column, y, pc_mid)
        box("met2", x_drain, pc_mid - M2_WIDTH / 2, x_column, pc_mid + M2_WIDTH / 2)
        stack(x_drain, pc_mid)

    stack(vss_x, ptap_mid, on_li=False)
    stack(vss_x, tap_mid["ptap_top"], on_li=False)
    riser(vss_x, ptap_mid, tap_mid["ptap_top"])

    # ------------------------------------------------------------------
    # Wells and implants
    # ------------------------------------------------------------------

    n_edge = ptap_y + tap_height + IMPLANT_AROUND
    p_edge = p_y0 - IMPLANT_CLEAR
    ntap_edge = pc_y1 + IMPLANT_CLEAR
    top_edge = ptap_top_y - IMPLANT_AROUND
    rect(cell, "psdm", 0, 0, width, n_edge)
    rect(cell, "nsdm", 0, n_edge, width, p_edge)
    rect(cell, "psdm", 0, p_edge, width, ntap_edge)
    rect(cell, "nsdm", 0, ntap_edge, width, top_edge)
    rect(cell, "psdm", 0, top_edge, width, height)
    rect(cell, "nwell", 0, p_y0 - WELL_AROUND, width, ntap_top + WELL_AROUND)

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    for net, x in (("out", -out_x), ("outb", out_x)):
        mcon_at(cell, centre + x, outn_mid)
        box("met1", x - M1_TRACK / 2, outn_mid - M1_PAD / 2, x + M1_TRACK / 2, outn_mid + M1_PAD / 2)
        label(cell, net, centre + x, outn_mid)
    label(cell, "sbl", centre - dm_pad_x, sbl_y)
    label(cell, "sblb", centre + dm_pad_x, sblb_y)
    label(cell, "sae", centre + sae_x, pc_bar)
    label(cell, "vdd", centre, ntap_mid)
    label(cell, "vss", centre, ptap_mid)
    return cell


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

DRAWN = {
    "precharge":      draw_precharge,
    "replica_column": draw_replica_column,
    "sae_gen":        draw_sae_gen,
    "sense_amp":      draw_sense_amp,
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="*", default=sorted(DRAWN))
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        DRAWN[name](library)
        library.write_gds(out / f"{name}.gds")


if __name__ == "__main__":
    main()
