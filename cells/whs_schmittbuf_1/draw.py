import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# The script runs from a checkout without an installed package, so the project root goes on the path.
sys.path.insert(0, str(ROOT))

from whetsync.cdl import CdlError, read_cdl  # noqa: E402
from whetsync.layout.draw import (  # noqa: E402
    CONTACT_PITCH, CUT, DIFF_LICON_ENCLOSURE, DIFF_LICON_END, DIFF_SPACING, GATE_LENGTH,
    LI1_LICON_END, LI1_RAIL_WIDTH, LI1_SPACING, LI1_WIDTH, POLY_LICON_ENCLOSURE, POLY_LICON_END,
    POLY_LICON_TO_DIFF, POLY_SPACING, ROW_HEIGHT, SITE_WIDTH, CellDrawing, DrawError,
)

CELL = 'whs_schmittbuf_1'
REASON = ('lclayout routes li1 and met1 on one 0.34 um track grid, where mcon pads on adjacent '
          'tracks break m1.2 and m1.5, and with li1 and poly alone none of 20 placements routed')
HALF = CUT / 2
CONTACT_REACH = HALF + DIFF_LICON_ENCLOSURE

# COLUMNS
# The output inverter sits on the left with X at the cell edge. The Schmitt stage follows, then
# its two feedback devices on one gate column after a diffusion break.
X_OUT = DIFF_SPACING / 2 + CONTACT_REACH
G_OUT = X_OUT + CONTACT_PITCH
X_OUT_GATE_CONTACT = X_OUT + CUT + LI1_SPACING
G_A1 = X_OUT_GATE_CONTACT + HALF + POLY_LICON_ENCLOSURE + POLY_SPACING + GATE_LENGTH / 2
X_RAIL = (G_OUT + G_A1) / 2
X_MID = G_A1 + CONTACT_PITCH
G_A2 = X_MID + CONTACT_PITCH
X_XB = G_A2 + CONTACT_PITCH
X_FB_GATE_CONTACT = G_A2 + GATE_LENGTH / 2 + POLY_SPACING + POLY_LICON_ENCLOSURE + HALF
X_MID_FB = X_XB + 2 * CONTACT_REACH + DIFF_SPACING
G_FB = X_MID_FB + CONTACT_PITCH
X_VGND_FB = G_FB + CONTACT_PITCH
X_VPWR_FB = X_VGND_FB + CUT + LI1_SPACING
RIGHT_DIFF_EDGE = X_VPWR_FB + CONTACT_REACH

# Each device as drawn: gate column, net on its left, gate net, net on its right, width.
PLACEMENT = {
    'MMNout': (G_OUT, 'X', 'xb', 'VGND', 0.52),
    'MMN1': (G_A1, 'VGND', 'A', 'nmid', 0.52),
    'MMN2': (G_A2, 'nmid', 'A', 'xb', 0.52),
    'MMNfb': (G_FB, 'nmid', 'xb', 'VPWR', 0.55),
    'MMPout': (G_OUT, 'X', 'xb', 'VPWR', 0.79),
    'MMP1': (G_A1, 'VPWR', 'A', 'pmid', 0.65),
    'MMP2': (G_A2, 'pmid', 'A', 'xb', 0.65),
    'MMPfb': (G_FB, 'pmid', 'xb', 'VGND', 0.55),
}
COLUMNS = (('MMNout', 'MMPout'), ('MMN1', 'MMP1'), ('MMN2', 'MMP2'), ('MMNfb', 'MMPfb'))

# ROWS
# nmid runs on li1 between the n contacts and the VGND rail, under the xb contact, and pmid
# between the p contacts and the VPWR rail. The contacts that these tracks pass are pushed
# away from the rails, and the rest sit on the track side of their diffusion.
N_BOTTOM = 0.305                    # keeps nsdm under an hd tap cell's nsdm by 0.38 um
P_TOP = 2.485
RAIL_CLEAR = LI1_RAIL_WIDTH / 2 + LI1_SPACING
NMID_TRACK = (RAIL_CLEAR, RAIL_CLEAR + LI1_WIDTH)
PMID_TRACK = (ROW_HEIGHT - RAIL_CLEAR - LI1_WIDTH, ROW_HEIGHT - RAIL_CLEAR)
Y_N_LOW = N_BOTTOM + DIFF_LICON_END + HALF
Y_N_HIGH = NMID_TRACK[1] + LI1_SPACING + HALF
Y_P_HIGH = PMID_TRACK[1] - LI1_LICON_END - HALF
Y_P_LOW = PMID_TRACK[0] - LI1_SPACING - HALF
Y_P_VGND = P_TOP - PLACEMENT['MMPfb'][4] + DIFF_LICON_END + HALF

# CHANNEL
# A's contact sits just clear of the n diffusion, with the xb track above it. The xb gate
# contacts sit below that track and keep 0.11 um from psdm.
Y_A = N_BOTTOM + PLACEMENT['MMN1'][4] + POLY_LICON_TO_DIFF + HALF
XB_TRACK = (Y_A + HALF + LI1_SPACING, Y_A + HALF + LI1_SPACING + LI1_WIDTH)
Y_XB_GATES = 1.295
A_PIN = (X_OUT_GATE_CONTACT + HALF + LI1_SPACING, Y_N_HIGH + HALF + LI1_SPACING,
         X_XB - HALF - LI1_SPACING, Y_A + HALF)


def check_schematic(cdl_path):
    """Stop unless the schematic is exactly the circuit drawn here, device for device."""
    cell = read_cdl(cdl_path, CELL)
    found = {device.name: device for device in cell.devices}
    if set(found) != set(PLACEMENT):
        raise DrawError(f'{cdl_path}: devices {sorted(found)} differ from the drawn {sorted(PLACEMENT)}')
    for name, (_x, left, gate, right, width) in PLACEMENT.items():
        device = found[name]
        if device.gate != gate or {device.drain, device.source} != {left, right}:
            raise DrawError(f'{cdl_path}: {name} connects {device.drain} {device.gate} {device.source}, '
                            f'drawn as {left} {gate} {right}')
        if device.m != 1 or abs(device.w - width) > 1e-6 or abs(device.l - GATE_LENGTH) > 1e-6:
            raise DrawError(f'{cdl_path}: {name} has m={device.m} w={device.w} l={device.l}, drawn as '
                            f'one device of w={width} l={GATE_LENGTH}; the drawing must be redone')


def draw():
    sites = math.ceil(round((RIGHT_DIFF_EDGE + DIFF_SPACING / 2) / SITE_WIDTH, 6))
    cell = CellDrawing(CELL, sites)

    # TRANSISTORS
    for n_name, p_name in COLUMNS:
        n_width = PLACEMENT[n_name][4]
        p_width = PLACEMENT[p_name][4]
        cell.column(PLACEMENT[n_name][0], n=(N_BOTTOM, n_width), p=(P_TOP - p_width, p_width))
    # The feedback nfet's drain runs on under the VGND lane to its VPWR contact at the cell edge.
    cell.diff(G_FB, N_BOTTOM, RIGHT_DIFF_EDGE, N_BOTTOM + PLACEMENT['MMNfb'][4], 'n')

    # POLY CONTACTS
    cell.poly_contact(X_OUT_GATE_CONTACT, Y_XB_GATES)
    cell.poly_contact(X_MID, Y_A, li1_along='x')
    cell.poly_contact(X_FB_GATE_CONTACT, Y_XB_GATES, li1_along='x')
    pad = HALF + POLY_LICON_END
    cell.poly(X_FB_GATE_CONTACT, Y_XB_GATES - pad, G_FB, Y_XB_GATES + pad)

    # X
    cell.diff_contact(X_OUT, Y_N_LOW)
    cell.diff_contact(X_OUT, Y_P_HIGH)
    end = HALF + LI1_LICON_END
    cell.signal_pin('X', X_OUT - HALF, Y_N_LOW - end, X_OUT + HALF, Y_P_HIGH + end)

    # RAILS TO SOURCES
    cell.diff_contact(X_RAIL, Y_N_LOW)
    cell.li1(X_RAIL - HALF, 0, X_RAIL + HALF, Y_N_LOW)
    cell.diff_contact(X_RAIL, Y_P_HIGH)
    cell.li1(X_RAIL - HALF, Y_P_HIGH, X_RAIL + HALF, ROW_HEIGHT)

    # NMID AND PMID
    cell.diff_contact(X_MID, Y_N_LOW)
    cell.diff_contact(X_MID_FB, Y_N_LOW)
    cell.li1(X_MID - HALF, NMID_TRACK[0], X_MID_FB + HALF, NMID_TRACK[1])
    cell.diff_contact(X_MID, Y_P_HIGH)
    cell.diff_contact(X_MID_FB, Y_P_HIGH)
    cell.li1(X_MID - HALF, PMID_TRACK[0], X_MID_FB + HALF, PMID_TRACK[1])

    # XB
    cell.diff_contact(X_XB, Y_N_HIGH, along='x')
    cell.diff_contact(X_XB, Y_P_LOW, along='x')
    cell.li1(X_XB - HALF, Y_N_HIGH, X_XB + HALF, Y_P_LOW)
    cell.li1(X_OUT_GATE_CONTACT - HALF, XB_TRACK[0], X_XB, XB_TRACK[1])
    cell.li1(X_XB, Y_XB_GATES - HALF, X_FB_GATE_CONTACT, Y_XB_GATES + HALF)

    # FEEDBACK DRAINS
    cell.diff_contact(X_VGND_FB, Y_P_VGND)
    cell.li1(X_VGND_FB - HALF, 0, X_VGND_FB + HALF, Y_P_VGND)
    cell.diff_contact(X_VPWR_FB, Y_N_LOW)
    cell.li1(X_VPWR_FB - HALF, Y_N_LOW, X_VPWR_FB + HALF, ROW_HEIGHT)

    # A
    cell.signal_pin('A', *A_PIN)

    # ROW
    cell.rails()
    cell.wells_and_implants()
    cell.outline()
    cell.supply_pins()
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=f'Draw {CELL} with gdstk.')
    parser.add_argument('--cdl', default=str(ROOT / 'cells' / CELL / f'{CELL}.cdl'))
    parser.add_argument('--out', default=str(ROOT / 'build' / 'gds' / f'{CELL}.gds'))
    args = parser.parse_args(argv)
    try:
        check_schematic(args.cdl)
        cell = draw()
        cell.write(args.out)
    except (CdlError, DrawError) as error:
        sys.exit(f'draw: {error}')
    print(f'draw: {CELL} is {cell.width:.2f} um wide, written to {args.out}')


if __name__ == '__main__':
    main()
