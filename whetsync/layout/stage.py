import argparse
import sys
from pathlib import Path

from whetsync.cdl import SUPPLIES, CdlError, read_cdl
from whetsync.kit import (
    CUT, DIFF_LICON_ENCLOSURE, DIFF_SPACING, GATE_LENGTH, IMPLANT_ENCLOSURE, LI1_LICON_END, LI1_RAIL_WIDTH,
    LI1_SPACING, LI1_WIDTH, MET1_MCON_ENCLOSURE, MET1_MCON_END, MET1_SPACING, POLY_ENDCAP, POLY_LICON_ENCLOSURE,
    POLY_LICON_TO_DIFF, POLY_LICON_TO_PSDM, POLY_SPACING, POLY_TO_DIFF, ROW_HEIGHT, SITE_WIDTH,
)
from whetsync.layout.draw import DrawError

ROOT = Path(__file__).resolve().parents[2]

HALF = CUT / 2
PAD_HALF = HALF + LI1_LICON_END             # li1 over a cut, along its long side

# ROWS
# Every device of a synchroniser half is 0.42 um wide, so the n and p rows are straight and
# the channel between them holds three rows of gate contacts.
DEVICE_WIDTH = 0.42
N_BOTTOM = 0.305                    # as in whs_schmittbuf_1, clear of an hd tap cell's nsdm
N_TOP = N_BOTTOM + DEVICE_WIDTH
P_TOP = 2.485
P_BOTTOM = P_TOP - DEVICE_WIDTH
Y_N = N_BOTTOM + DEVICE_WIDTH / 2
Y_P = P_BOTTOM + DEVICE_WIDTH / 2
GATE_BOTTOM = N_BOTTOM - POLY_ENDCAP
GATE_TOP = P_TOP + POLY_ENDCAP

# CHANNEL
# n gates are contacted on the low row under the clk_n bus, p gates on the high row under the
# clk_p bus, and the stage's inner nets cross on met1 along the middle row.
Y_LOW = N_TOP + POLY_LICON_TO_DIFF + HALF
Y_HIGH = P_BOTTOM - IMPLANT_ENCLOSURE - POLY_LICON_TO_PSDM - HALF
LOW_RUN = (N_TOP + POLY_TO_DIFF, N_TOP + POLY_TO_DIFF + GATE_LENGTH)
HIGH_RUN = (P_BOTTOM - POLY_TO_DIFF - GATE_LENGTH, P_BOTTOM - POLY_TO_DIFF)
BUS_HALF = HALF + MET1_MCON_ENCLOSURE
Y_MID = Y_LOW + 2 * BUS_HALF + MET1_SPACING
NODE_LI1 = (Y_N - PAD_HALF, Y_P + PAD_HALF)
PIN_TOP = ROW_HEIGHT - LI1_RAIL_WIDTH / 2 - LI1_SPACING

# PITCHES
POLY_PAD_HALF = HALF + POLY_LICON_ENCLOSURE
CONTACT_REACH = HALF + DIFF_LICON_ENCLOSURE
PAD_CLEAR = LI1_WIDTH + LI1_SPACING                         # gate pad to a li1 node column
PAD_PITCH = 2 * POLY_PAD_HALF + POLY_SPACING                # two gates contacted on one row
JOG = POLY_PAD_HALF + POLY_SPACING + GATE_LENGTH / 2        # gate pad to a poly run beside it

# The inverter pads sit off the middle row, clear of the li1 row that passes them.
Y_PAD_MASTER = Y_HIGH - LI1_WIDTH / 2 - LI1_SPACING - PAD_HALF
Y_PAD_SLAVE = Y_LOW + LI1_WIDTH / 2 + LI1_SPACING + PAD_HALF

# STAGE COLUMNS
# One master-slave stage from its input node at 0. The transmission gate and the feedback clock
# devices of each latch sit on either side of the latch node, and their clk_n gates are joined by a
# poly run that passes under the node's li1 from the low row to the high row.
STAGE = {}
STAGE['in'] = 0.0
STAGE['tg_master'] = PAD_CLEAR
STAGE['m'] = STAGE['tg_master'] + JOG
STAGE['clock_master'] = STAGE['m'] + JOG
STAGE['data_master'] = STAGE['clock_master'] + JOG
STAGE['rail_master'] = STAGE['data_master'] + PAD_PITCH / 2
STAGE['inv_master'] = STAGE['data_master'] + PAD_PITCH
STAGE['m_b'] = STAGE['inv_master'] + PAD_CLEAR
STAGE['tg_slave'] = STAGE['m_b'] + PAD_CLEAR
STAGE['s'] = STAGE['tg_slave'] + JOG
STAGE['clock_slave'] = STAGE['s'] + JOG
STAGE['data_slave'] = STAGE['clock_slave'] + PAD_PITCH
STAGE['rail_slave'] = STAGE['data_slave'] + PAD_PITCH / 2
STAGE['inv_slave'] = STAGE['data_slave'] + PAD_PITCH
STAGE['out'] = STAGE['inv_slave'] + PAD_CLEAR
STAGE_LENGTH = STAGE['out']


# PIECES
def gate(cell, x, bottom=GATE_BOTTOM, top=GATE_TOP):
    cell.poly(x - GATE_LENGTH / 2, bottom, x + GATE_LENGTH / 2, top)


def pad(cell, x, y, mcon=False):
    """Poly contact with its li1 along y, and an mcon on it where a bus or line lands."""
    cell.poly_contact(x, y, along='y', li1_along='y')
    if mcon:
        cell.mcon(x, y)


def node(cell, x, mcon_at=()):
    """Drains on both rows joined by a li1 column."""
    cell.diff_contact(x, Y_N)
    cell.diff_contact(x, Y_P)
    cell.li1(x - HALF, NODE_LI1[0], x + HALF, NODE_LI1[1])
    for y in mcon_at:
        cell.mcon(x, y)


def rail_node(cell, x):
    cell.diff_contact(x, Y_N)
    cell.li1(x - HALF, 0, x + HALF, Y_N)
    cell.diff_contact(x, Y_P)
    cell.li1(x - HALF, Y_P, x + HALF, ROW_HEIGHT)


def rows(cell, left, right):
    cell.diff(left - CONTACT_REACH, N_BOTTOM, right + CONTACT_REACH, N_TOP, 'n')
    cell.diff(left - CONTACT_REACH, P_BOTTOM, right + CONTACT_REACH, P_TOP, 'p')


def line(cell, x0, x1, y):
    """A met1 line along a row, ending MET1_MCON_END past the mcons at its ends."""
    left, right = sorted((x0, x1))
    cell.met1(left - HALF - MET1_MCON_END, y - BUS_HALF, right + HALF + MET1_MCON_END, y + BUS_HALF)


def clock_pair(cell, x_split, x_node, x_cross):
    """The two split gates of a latch beside its node.

    At x_split the n gate is clk_n and the p gate clk_p, each contacted under its own bus. At
    x_cross the n gate is clk_p, contacted on the low row and carried up on li1 to the clk_p bus,
    and the p gate is clk_n, fed by the poly run from x_split.
    """
    gate(cell, x_split, top=LOW_RUN[1])
    pad(cell, x_split, Y_LOW, mcon=True)
    gate(cell, x_split, bottom=Y_HIGH)
    pad(cell, x_split, Y_HIGH, mcon=True)

    half = GATE_LENGTH / 2
    for x0, x1 in ((x_split, x_node), (x_node, x_cross)):
        left, right = sorted((x0, x1))
        run = LOW_RUN if x0 == x_split else HIGH_RUN
        cell.poly(left - half, run[0], right + half, run[1])
    cell.poly(x_node - half, LOW_RUN[0], x_node + half, HIGH_RUN[1])
    gate(cell, x_cross, bottom=HIGH_RUN[0])

    gate(cell, x_cross, top=Y_LOW)
    pad(cell, x_cross, Y_LOW)
    cell.li1(x_cross - HALF, Y_LOW - PAD_HALF, x_cross + HALF, Y_HIGH + PAD_HALF)
    cell.mcon(x_cross, Y_HIGH)


def stage(cell, origin, mirror=False):
    """One master-slave stage, input node at `origin`; returns the cell x of each column."""
    x = STAGE
    with cell.placed(origin, mirror):
        rows(cell, x['in'], x['out'])
        for name in ('in', 'out'):
            node(cell, x[name])
        node(cell, x['m'], mcon_at=(Y_MID,))
        node(cell, x['m_b'])
        node(cell, x['s'], mcon_at=(Y_MID,))
        rail_node(cell, x['rail_master'])
        rail_node(cell, x['rail_slave'])

        # MASTER
        clock_pair(cell, x['tg_master'], x['m'], x['clock_master'])
        gate(cell, x['data_master'])
        pad(cell, x['data_master'], Y_HIGH)
        cell.li1(x['data_master'] - PAD_HALF, Y_HIGH - HALF, x['m_b'] + HALF, Y_HIGH + HALF)
        gate(cell, x['inv_master'])
        pad(cell, x['inv_master'], Y_PAD_MASTER)
        cell.mcon(x['inv_master'], Y_MID)
        line(cell, x['m'], x['inv_master'], Y_MID)

        # SLAVE
        clock_pair(cell, x['clock_slave'], x['s'], x['tg_slave'])
        gate(cell, x['data_slave'])
        pad(cell, x['data_slave'], Y_LOW)
        cell.li1(x['data_slave'] - PAD_HALF, Y_LOW - HALF, x['out'] + HALF, Y_LOW + HALF)
        gate(cell, x['inv_slave'])
        pad(cell, x['inv_slave'], Y_PAD_SLAVE)
        cell.mcon(x['inv_slave'], Y_MID)
        line(cell, x['s'], x['inv_slave'], Y_MID)
        return {name: cell.cell_x(value) for name, value in x.items()}


# HALF FRAME
# Both halves of a synchroniser place a four-device block at the left, the clk_n and clk_p columns,
# one stage and the q1 column, so their columns line up by construction. A column is a site-wide
# strip with no p diffusion, placed as soon as the diffusion and li1 beside it allow.
BLOCK = {'left': DIFF_SPACING / 2 + CONTACT_REACH}
BLOCK['gate_a'] = BLOCK['left'] + PAD_CLEAR
BLOCK['rail'] = BLOCK['gate_a'] + PAD_PITCH / 2
BLOCK['gate_b'] = BLOCK['gate_a'] + PAD_PITCH
BLOCK['right'] = BLOCK['gate_b'] + PAD_CLEAR
COLUMN_CLK_N = round(max(BLOCK['right'] + CONTACT_REACH + SITE_WIDTH / 2, BLOCK['right'] + PAD_CLEAR), 3)
COLUMN_CLK_P = round(COLUMN_CLK_N + SITE_WIDTH, 3)
STAGE_START = round(COLUMN_CLK_P + SITE_WIDTH / 2 + CONTACT_REACH, 3)
STAGE_END = round(STAGE_START + STAGE_LENGTH, 3)

# q1 takes the last column, with its wire far enough from the cell edge to keep li.3 from the
# next cell's li1 rail where it crosses the middle rail.
EDGE_CLEAR = LI1_WIDTH / 2 + LI1_SPACING
HALF_SITES = -(-round((STAGE_END + CONTACT_REACH + SITE_WIDTH / 2 + EDGE_CLEAR) * 1000) // round(SITE_WIDTH * 1000))
COLUMN_Q1 = round(HALF_SITES * SITE_WIDTH - EDGE_CLEAR, 3)


def column_pin(cell, net, x, bottom):
    """A crossing net's pin: li1 up its column to just below the VPWR rail."""
    cell.signal_pin(net, x - HALF, bottom, x + HALF, PIN_TOP)


def clock_columns(cell):
    cell.mcon(COLUMN_CLK_N, Y_LOW)
    column_pin(cell, 'clk_n', COLUMN_CLK_N, Y_LOW - PAD_HALF)
    cell.mcon(COLUMN_CLK_P, Y_HIGH)
    column_pin(cell, 'clk_p', COLUMN_CLK_P, Y_HIGH - PAD_HALF)


def q1_column(cell, node_x):
    cell.li1(min(node_x, COLUMN_Q1) - HALF, Y_HIGH - HALF, max(node_x, COLUMN_Q1) + HALF, Y_HIGH + HALF)
    column_pin(cell, 'q1', COLUMN_Q1, Y_HIGH - HALF)


def finish_row(cell):
    cell.rails()
    cell.wells_and_implants()
    cell.outline()
    cell.supply_pins()


# HALF SCRIPTS
def half_main(cell, half, pins, draw, argv=None):
    """Command line of a draw_HALF.py: check the half netlist's ports against the pins drawn, then draw."""
    name = f'{cell}_{half}'
    parser = argparse.ArgumentParser(description=f'Draw the {half} half of {cell} with gdstk.')
    parser.add_argument('--halves', default=str(ROOT / 'cells' / cell / 'halves.sp'))
    parser.add_argument('--out', required=True)
    args = parser.parse_args(argv)
    try:
        ports = read_cdl(args.halves, name).ports
        missing = [port for port in ports if port not in tuple(pins) + SUPPLIES]
        if missing:
            raise DrawError(f'{args.halves}: {name} has ports {" ".join(missing)} that are not drawn')
        drawing = draw()
        drawing.write(args.out)
    except (CdlError, DrawError) as error:
        sys.exit(f'draw: {error}')
    print(f'draw: {name} is {drawing.width:.2f} um wide, written to {args.out}')
