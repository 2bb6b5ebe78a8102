import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from whetsync.cdl import CHANNELS, SUPPLIES, CdlError, read_cdl
from whetsync.kit import (
    CUT, DIFF_LICON_ENCLOSURE, DIFF_SPACING, GATE_LENGTH, IMPLANT_ENCLOSURE, LI1_LICON_END, LI1_RAIL_WIDTH,
    LI1_SPACING, LI1_WIDTH, MET1_MCON_ENCLOSURE, MET1_MCON_END, MET1_RAIL_WIDTH, MET1_SPACING, MET1_WIDTH, POLY_ENDCAP, POLY_LICON_ENCLOSURE,
    POLY_LICON_TO_DIFF, POLY_LICON_TO_PSDM, POLY_SPACING, POLY_TO_DIFF, ROW_HEIGHT, SITE_WIDTH,
)
from whetsync.layout.draw import CONTACT_PITCH, LI1_LABEL, LI1_PIN, DrawError

ROOT = Path(__file__).resolve().parents[2]
HVTP_GATE_CLEAR = 0.18              # hvtp.3 and hvtp.4, a gate inside or outside hvtp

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


def thin_line(cell, x0, x1, y):
    """A met1 line of the least width between mcons at its ends, along the bottom of their pads,
    for a long run on a node that the clk_n bus above must not pull."""
    left, right = sorted((x0, x1))
    for x in (left, right):
        line(cell, x, x, y)
    cell.met1(left, y - BUS_HALF, right, y - BUS_HALF + MET1_WIDTH)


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


def stage(cell, origin, mirror=False, low_vt=False):
    """One master-slave stage, input node at `origin`; returns the cell x of each column. With
    low_vt, the loops' p-devices are pfet_01v8."""
    x = STAGE
    with cell.placed(origin, mirror):
        if low_vt:
            for first, last in (('clock_master', 'inv_master'), ('clock_slave', 'inv_slave')):
                cell.low_vt(x[first] - GATE_LENGTH / 2 - HVTP_GATE_CLEAR, x[last] + GATE_LENGTH / 2 + HVTP_GATE_CLEAR)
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


# SIZED STAGE
# A first stage whose loops have several inverter and data fingers, all on the straight rows. Each
# latch runs from its clock device through the stack node, the data fingers and the inverter
# fingers, with rails between them, to its output. The fingers' gates are joined by a poly bar
# along the middle row, the stack nodes by met1 over the rows, and the outputs by met1 over the
# p row.
Y_OVER_P = ROW_HEIGHT - MET1_RAIL_WIDTH / 2 - MET1_SPACING - BUS_HALF   # met1 over the p row, clear of the VPWR rail
BAR_HALF = GATE_LENGTH / 2
LOOP_FINGERS = 3


def loop_columns(columns, latch, clock, fingers):
    """Columns of one latch's loop after its clock device, by kind, in the order drawn."""
    if fingers < 1 or fingers % 2 == 0:
        raise DrawError(f'a loop takes an odd number of fingers, not {fingers}')
    x = clock + CONTACT_PITCH
    found = {'stack': [x], 'rails': [], 'data': [], 'inverter': [], 'outputs': []}
    for index in range(fingers):
        found['data'].append(x + CONTACT_PITCH)
        x += 2 * CONTACT_PITCH
        found['rails' if index % 2 == 0 else 'stack'].append(x)
    for index in range(fingers):
        found['inverter'].append(x + CONTACT_PITCH)
        x += 2 * CONTACT_PITCH
        found['outputs' if index % 2 == 0 else 'rails'].append(x)
    columns[latch] = {kind: [round(value, 3) for value in values] for kind, values in found.items()}
    return round(x, 3)


def sized_columns(fingers=LOOP_FINGERS):
    x = {'in': 0.0}
    x['tg_master'] = PAD_CLEAR
    x['m'] = x['tg_master'] + JOG
    x['clock_master'] = x['m'] + JOG
    x['m_b'] = loop_columns(x, 'master', x['clock_master'], fingers)
    x['tg_slave'] = x['m_b'] + PAD_CLEAR
    x['s'] = x['tg_slave'] + JOG
    x['clock_slave'] = x['s'] + JOG
    x['out'] = loop_columns(x, 'slave', x['clock_slave'], fingers)
    return {name: value if isinstance(value, dict) else round(value, 3) for name, value in x.items()}


SIZED = sized_columns()
SIZED_LENGTH = SIZED['out']


def loop(cell, columns, latch_node):
    """A latch's data and inverter fingers, from the latch node's column at latch_node."""
    for x in columns['rails']:
        rail_node(cell, x)

    # STACK NODES
    # The n contacts keep their li1 short, clear of the clock device's pad stripe beside them.
    for x in columns['stack']:
        cell.diff_contact(x, Y_N, along='x')
        cell.mcon(x, Y_N)
        cell.diff_contact(x, Y_P)
        cell.mcon(x, Y_OVER_P)
    line(cell, columns['stack'][0], columns['stack'][-1], Y_N)
    line(cell, columns['stack'][0], columns['stack'][-1], Y_OVER_P)

    # OUTPUTS
    for x in columns['outputs']:
        node(cell, x, mcon_at=(Y_OVER_P,))
    line(cell, columns['outputs'][0], columns['outputs'][-1], Y_OVER_P)

    # DATA FINGERS
    data = columns['data']
    for x in data:
        gate(cell, x)
    cell.poly(data[0] - BAR_HALF, Y_MID - BAR_HALF, data[-1] + BAR_HALF, Y_MID + BAR_HALF)
    data_pad = columns['rails'][0]
    cell.poly_contact(data_pad, Y_MID, along='x', li1_along='x')
    cell.li1(data_pad, Y_MID - HALF, columns['outputs'][0] + HALF, Y_MID + HALF)

    # INVERTER FINGERS
    inverter = columns['inverter']
    for x in inverter:
        gate(cell, x)
    cell.poly(inverter[0] - BAR_HALF, Y_MID - BAR_HALF, inverter[-1] + BAR_HALF, Y_MID + BAR_HALF)
    inverter_pad = columns['rails'][-1]
    cell.poly_contact(inverter_pad, Y_MID, along='x', li1_along='x')
    cell.mcon(inverter_pad, Y_MID)
    line(cell, latch_node, inverter_pad, Y_MID)


def sized_stage(cell, origin, mirror=False):
    """The sized first stage, input node at `origin`; returns the cell x of each single column."""
    x = SIZED
    with cell.placed(origin, mirror):
        rows(cell, x['in'], x['out'])
        node(cell, x['in'])
        node(cell, x['m'], mcon_at=(Y_MID,))
        node(cell, x['s'], mcon_at=(Y_MID,))
        clock_pair(cell, x['tg_master'], x['m'], x['clock_master'])
        loop(cell, x['master'], x['m'])
        clock_pair(cell, x['clock_slave'], x['s'], x['tg_slave'])
        loop(cell, x['slave'], x['s'])
        # The loops' p-devices are pfet_01v8, from the clock device's gate to the last inverter's.
        for latch in ('master', 'slave'):
            first = x[latch]['stack'][0] - CONTACT_PITCH
            last = x[latch]['outputs'][-1] - CONTACT_PITCH
            cell.low_vt(first - GATE_LENGTH / 2 - HVTP_GATE_CLEAR, last + GATE_LENGTH / 2 + HVTP_GATE_CLEAR)
        return {name: cell.cell_x(value) for name, value in x.items() if not isinstance(value, dict)}


# HALF FRAME
# Both halves start with the clk_n, clk_p and q1 columns at the left edge, so the columns line up
# by construction. The lower half places the first stage mirrored after them, so that q1 leaves it
# next to its column and D enters at the right. The upper half places the second stage from q1 and
# the output driver after it. The phase drivers go to the right end of whichever half is narrower
# without them.
BLOCK = {'left': DIFF_SPACING / 2 + CONTACT_REACH}
BLOCK['gate_a'] = BLOCK['left'] + PAD_CLEAR
BLOCK['rail'] = BLOCK['gate_a'] + PAD_PITCH / 2
BLOCK['gate_b'] = BLOCK['gate_a'] + PAD_PITCH
BLOCK['right'] = BLOCK['gate_b'] + PAD_CLEAR

# The clk_p driver's further p fingers, on the p row alone, beyond the clk_p node. Its second ends
# on a VPWR rail and its third on clk_p again.
PHASE = {'gate_c': round(BLOCK['right'] + CONTACT_PITCH, 3)}
PHASE['rail'] = round(PHASE['gate_c'] + CONTACT_PITCH, 3)
PHASE['gate_d'] = round(PHASE['rail'] + CONTACT_PITCH, 3)
PHASE['clk_p'] = round(PHASE['gate_d'] + CONTACT_PITCH, 3)
PHASE_ENDS = {1: round(BLOCK['right'], 3), 2: PHASE['rail'], 3: PHASE['clk_p']}

# The columns hold li1 alone, so they need only li1's pitch between them. Each keeps a whole site
# clear of p diffusion about its centre.
COLUMN_PITCH = LI1_WIDTH + LI1_SPACING
COLUMN_CLK_N = round(BLOCK['left'], 3)
COLUMN_CLK_P = round(COLUMN_CLK_N + COLUMN_PITCH, 3)
COLUMN_Q1 = round(COLUMN_CLK_P + COLUMN_PITCH, 3)
STAGE_START = round(COLUMN_Q1 + SITE_WIDTH / 2 + CONTACT_REACH, 3)

# A cell with a clear has its rst column at the left edge, so that the rst pads under the columns
# need keep clear of no column on that side, and q1 stays next to the stages.
CROSSINGS = ('clk_n', 'clk_p', 'q1')
RESET_CROSSINGS = ('rst', 'clk_n', 'clk_p', 'q1')


def columns(reset=False):
    nets = RESET_CROSSINGS if reset else CROSSINGS
    return {net: round(COLUMN_CLK_N + index * COLUMN_PITCH, 3) for index, net in enumerate(nets)}


def stage_start(reset=False):
    return round(columns(reset)['q1'] + SITE_WIDTH / 2 + CONTACT_REACH, 3)

STAGE_END = round(STAGE_START + STAGE_LENGTH, 3)
SIZED_END = round(STAGE_START + SIZED_LENGTH, 3)
EDGE = CONTACT_REACH + DIFF_SPACING / 2     # last contact column to the cell edge
# A block whose left node follows a node at x on its own diffusion is placed at x + BLOCK_GAP.
BLOCK_GAP = round(2 * CONTACT_REACH + DIFF_SPACING - BLOCK['left'], 3)
OUTPUT = round(STAGE_END + BLOCK_GAP, 3)


def sites(end):
    """Sites of a half whose last contact column is at end."""
    return -(-round((end + EDGE) * 1000) // round(SITE_WIDTH * 1000))


@dataclass(frozen=True)
class Frame:
    """The double-height frame of a two-stage synchroniser: the first stage's loops with one
    plain finger or an odd number of sized fingers each, and the clk_p driver's p fingers."""
    loop_fingers: int = 1
    phase_fingers: int = 1
    reset: bool = False

    def __post_init__(self):
        if self.loop_fingers < 1 or self.loop_fingers % 2 == 0:
            raise DrawError(f'a loop takes an odd number of fingers, not {self.loop_fingers}')
        if self.phase_fingers not in PHASE_ENDS:
            raise DrawError(f'the clk_p driver is drawn with 1 to {max(PHASE_ENDS)} p fingers, not {self.phase_fingers}')

    @property
    def start(self):
        return stage_start(self.reset)

    @property
    def columns(self):
        return columns(self.reset)

    @property
    def first_stage_end(self):
        length = STAGE_LENGTH if self.loop_fingers == 1 else sized_columns(self.loop_fingers)['out']
        return round(self.start + length, 3)

    @property
    def second_stage_end(self):
        return round(self.start + STAGE_LENGTH, 3)

    @property
    def ends(self):
        """Last contact column of each half without the phase drivers."""
        if self.reset:
            upper = self.second_stage_end + TAIL['rst']
        else:
            upper = self.second_stage_end + BLOCK_GAP + BLOCK['right']
        return {'lower': self.first_stage_end, 'upper': round(upper, 3)}

    @property
    def drivers(self):
        """The half that takes the phase drivers, the narrower without them."""
        ends = self.ends
        return 'lower' if ends['lower'] <= ends['upper'] else 'upper'

    @property
    def drivers_origin(self):
        return round(self.ends[self.drivers] + BLOCK_GAP, 3)

    @property
    def half_sites(self):
        """Sites of each half as drawn, before the narrower is padded."""
        found = {half: sites(end) for half, end in self.ends.items()}
        found[self.drivers] = sites(self.drivers_origin + PHASE_ENDS[self.phase_fingers])
        return found

    @property
    def cell_sites(self):
        return max(self.half_sites.values())


def frame_of(halves, cell):
    """The frame that a cell's lower half netlist asks for: the fingers of the master loop's
    inverter (its data devices must match) and the p fingers of the clk_p driver."""
    try:
        devices = read_cdl(halves, f'{cell}_lower').devices
    except CdlError as error:
        raise DrawError(str(error)) from None

    def count(channel, drain, gate):
        return sum(1 for device in devices if CHANNELS[device.model] == channel and device.drain == drain and device.gate == gate)

    inverter = {channel: count(channel, 'm1_b', 'm1') for channel in ('nmos', 'pmos')}
    data = {'nmos': count('nmos', 'fm1n', 'm1_b'), 'pmos': count('pmos', 'fm1p', 'm1_b')}
    if len(set(inverter.values()) | set(data.values())) != 1:
        raise DrawError(f'{halves}: the master loop has inverter fingers {inverter} and data fingers {data}, '
                        f'where the stage is drawn with one count for all four')
    ports = read_cdl(halves, f'{cell}_lower').ports
    return Frame(inverter['nmos'], count('pmos', 'clk_p', 'clk_n'), 'rst' in ports)


def column_pin(cell, net, x, bottom):
    """A crossing net's pin: li1 up its column to just below the VPWR rail."""
    cell.signal_pin(net, x - HALF, bottom, x + HALF, PIN_TOP)


def clock_columns(cell, clk_n=COLUMN_CLK_N, clk_p=COLUMN_CLK_P, clk_p_bottom=Y_HIGH - PAD_HALF, clk_n_bottom=Y_LOW - PAD_HALF):
    cell.mcon(clk_n, Y_LOW)
    column_pin(cell, 'clk_n', clk_n, clk_n_bottom)
    cell.mcon(clk_p, Y_HIGH)
    column_pin(cell, 'clk_p', clk_p, clk_p_bottom)


def q1_column(cell, node_x, column=COLUMN_Q1):
    cell.li1(min(node_x, column) - HALF, Y_HIGH - HALF, max(node_x, column) + HALF, Y_HIGH + HALF)
    column_pin(cell, 'q1', column, Y_HIGH - HALF)


def phase_drivers(cell, origin, fingers, low_vt=False):
    """CLK to clk_n and clk_n to clk_p, with the clk_p driver's p fingers, the block at `origin`.
    With low_vt the p-devices are pfet_01v8. Returns the cell x of the clk_n gate and of the last
    clk_p node, where the buses end, and the CLK pin's box in cell coordinates."""
    with cell.placed(origin):
        if low_vt:
            last = max([BLOCK['gate_b']] + [PHASE[name] for name in ('gate_c', 'gate_d') if PHASE[name] < PHASE_ENDS[fingers]])
            cell.low_vt(BLOCK['gate_a'] - GATE_LENGTH / 2 - HVTP_GATE_CLEAR, last + GATE_LENGTH / 2 + HVTP_GATE_CLEAR)
        rows(cell, BLOCK['left'], BLOCK['right'])
        node(cell, BLOCK['left'], mcon_at=(Y_LOW,))
        gate(cell, BLOCK['gate_a'])
        pad(cell, BLOCK['gate_a'], Y_MID)
        rail_node(cell, BLOCK['rail'])
        gate(cell, BLOCK['gate_b'])
        pad(cell, BLOCK['gate_b'], Y_LOW, mcon=True)
        node(cell, BLOCK['right'], mcon_at=(Y_HIGH,))
        clk_p = BLOCK['right']

        # The further p fingers take their gates from the clk_n gate along the low poly run.
        if fingers > 1:
            end = PHASE_ENDS[fingers]
            cell.diff(BLOCK['right'], P_BOTTOM, end + CONTACT_REACH, P_TOP, 'p')
            gates = [name for name in ('gate_c', 'gate_d') if PHASE[name] < end]
            for name in gates:
                gate(cell, PHASE[name], bottom=LOW_RUN[0])
            cell.poly(BLOCK['gate_b'] - GATE_LENGTH / 2, LOW_RUN[0], PHASE[gates[-1]] + GATE_LENGTH / 2, LOW_RUN[1])
            cell.diff_contact(PHASE['rail'], Y_P)
            cell.li1(PHASE['rail'] - HALF, Y_P, PHASE['rail'] + HALF, ROW_HEIGHT)
        if fingers > 2:
            clk_p = PHASE['clk_p']
            cell.diff_contact(clk_p, Y_P)
            cell.li1(clk_p - HALF, Y_HIGH - HALF, clk_p + HALF, Y_P)
            cell.mcon(clk_p, Y_HIGH)
        left, right = sorted((cell.cell_x(BLOCK['gate_a'] - HALF), cell.cell_x(BLOCK['gate_a'] + HALF)))
        return cell.cell_x(BLOCK['gate_b']), cell.cell_x(clk_p), (left, Y_MID - PAD_HALF, right, Y_MID + PAD_HALF)


# CLEAR
# The clear devices are n-devices that pull a loop node low beside the loop, driven by rst from an
# inverter on RESET_B at the right end of the upper half, and none sits in series with a loop.
# Those of the masters and of q1 sit on n diffusion under the columns, where only p diffusion is
# kept out, and take rst from the rst column's li1. rst crosses the upper half on met1 over its p
# row. m1 and m2 reach their clear devices on met1 over the n row, as thin and as far from the
# clk_n bus as the mcons allow, because the falling clk_n pulls m2 towards a new low level in the
# race bench.
CLEAR_GATE_Y = Y_LOW + 0.02            # rst pads, clear of the li1 of the rail contacts below
STACK_GAP = GATE_LENGTH + POLY_SPACING  # two gates with no contact between them
POLY_CLEAR = GATE_LENGTH / 2 + POLY_SPACING + POLY_PAD_HALF     # a gate to a pad beside it


def _clear_rows(cell, left, right):
    cell.diff(left - CONTACT_REACH, N_BOTTOM, right + CONTACT_REACH, N_TOP, 'n')


def _rst_pad(cell, x, rst_x):
    """A pad for rst gates at x on the rst column's li1."""
    pad(cell, x, CLEAR_GATE_Y)
    left, right = sorted((x, rst_x))
    cell.li1(left - HALF, CLEAR_GATE_Y - PAD_HALF, right + HALF, CLEAR_GATE_Y + PAD_HALF)


def _clear_rail(cell, x):
    cell.diff_contact(x, Y_N, along='x')
    cell.li1(x - HALF, 0, x + HALF, Y_N)


def lower_clear(cell, frame, m1_x):
    """Under the columns of the lower half: m1 to ground through a clk_p device and an rst
    device. The clk_p device is contacted under the clk_p column and the rst device's pad reaches
    the rst column at the left edge. Returns the li1 bottom of the rst column."""
    if not frame.reset:
        raise DrawError(f'{cell.name}: the frame of a cell without a clear has no rst column')
    cols = frame.columns
    node_m1 = round(frame.start - 2 * CONTACT_REACH - DIFF_SPACING, 3)
    clock_gate = round(node_m1 - CONTACT_PITCH, 3)
    rst_gate = round(clock_gate - STACK_GAP, 3)
    rail = round(rst_gate - CONTACT_PITCH, 3)
    rst_pad = cols['rst']
    if rail - CONTACT_REACH < DIFF_SPACING / 2 or rst_gate + GATE_LENGTH / 2 + POLY_SPACING > clock_gate - GATE_LENGTH / 2:
        raise DrawError(f'{cell.name}: the clear devices of m1 do not fit under the columns')
    _clear_rows(cell, rail, node_m1)
    cell.diff_contact(rail, Y_N, along='x')
    cell.li1(rail - HALF, 0, rail + HALF, Y_N)

    # clk_p gate, running to the top of its pad under the clk_p column
    gate(cell, clock_gate, top=Y_HIGH + PAD_HALF)
    pad(cell, cols['clk_p'], Y_HIGH)

    # rst gate, with a poly arm to its pad on the rst column
    gate(cell, rst_gate, top=CLEAR_GATE_Y + PAD_HALF)
    cell.poly(rst_pad, CLEAR_GATE_Y - PAD_HALF, rst_gate + GATE_LENGTH / 2, CLEAR_GATE_Y + PAD_HALF)
    pad(cell, rst_pad, CLEAR_GATE_Y)

    # m1 to its clear devices over the n row
    cell.diff_contact(node_m1, Y_N, along='x')
    cell.mcon(node_m1, Y_N)
    cell.mcon(m1_x, Y_N)
    thin_line(cell, node_m1, m1_x, Y_N)
    return CLEAR_GATE_Y - PAD_HALF


def upper_clear(cell, frame, m2_x):
    """Under the columns of the upper half, on one n diffusion that runs into the stage's q1
    node: m2 to ground through two rst devices, one each side of its contact, and q1 to ground
    through a third. The gates are joined along the low poly run to a pad on the rst column.
    Returns the li1 bottom of the rst column."""
    if not frame.reset:
        raise DrawError(f'{cell.name}: the frame of a cell without a clear has no rst column')
    cols = frame.columns
    q1_gate = round(frame.start - CONTACT_PITCH, 3)
    rail = round(q1_gate - CONTACT_PITCH, 3)
    m2_gates = (round(rail - CONTACT_PITCH, 3), round(rail - 3 * CONTACT_PITCH, 3))
    node_m2 = round(rail - 2 * CONTACT_PITCH, 3)
    outer_rail = round(rail - 4 * CONTACT_PITCH, 3)
    if outer_rail - CONTACT_REACH < DIFF_SPACING / 2:
        raise DrawError(f'{cell.name}: the clear devices of m2 and q1 do not fit under the columns')
    _clear_rows(cell, outer_rail, frame.start)
    for x in (outer_rail, rail):
        cell.diff_contact(x, Y_N)
        cell.li1(x - HALF, 0, x + HALF, Y_N)
    # The clk_n column above these contacts starts at its mcon (see the draw script).

    for x in m2_gates + (q1_gate,):
        gate(cell, x, top=LOW_RUN[1])
    cell.poly(cols['rst'], LOW_RUN[0], q1_gate + GATE_LENGTH / 2, LOW_RUN[1])
    pad(cell, cols['rst'], CLEAR_GATE_Y)

    # m2 to its clear devices over the n row
    cell.diff_contact(node_m2, Y_N, along='x')
    cell.mcon(node_m2, Y_N)
    cell.mcon(m2_x, Y_N)
    thin_line(cell, node_m2, m2_x, Y_N)
    return CLEAR_GATE_Y - PAD_HALF


# The upper half's right end of a cell with a clear, from stage 2's output node: s2_b's clear
# device on the n row alone, the output driver with Q between its two fingers, and the rst
# inverter on the driver's right rail.
TAIL = {'clear_gate': round(2 * CONTACT_REACH + DIFF_SPACING - CONTACT_PITCH, 3)}
TAIL['rail'] = round(2 * CONTACT_REACH + DIFF_SPACING, 3)
TAIL['clear_pad'] = PAD_CLEAR                  # off its gate, clear of s2_b's li1
TAIL['gate_a'] = round(TAIL['rail'] + PAD_PITCH / 2, 3)
TAIL['Q'] = round(TAIL['gate_a'] + PAD_CLEAR, 3)
TAIL['gate_b'] = round(TAIL['Q'] + PAD_CLEAR, 3)
TAIL['rail_b'] = round(TAIL['gate_b'] + PAD_PITCH / 2, 3)
TAIL['reset'] = round(TAIL['rail_b'] + PAD_PITCH / 2, 3)
TAIL['rst'] = round(TAIL['reset'] + PAD_CLEAR, 3)


def reset_tail(cell, out, rst_column):
    """Returns the cell x of the output gates, and the RESET_B pad's box."""
    x = {name: round(out + value, 3) for name, value in TAIL.items()}

    # s2_b's clear device, with the p row broken before the driver's rail
    cell.diff(out, N_BOTTOM, x['rail'], N_TOP, 'n')
    gate(cell, x['clear_gate'], top=CLEAR_GATE_Y)
    pad(cell, x['clear_pad'], CLEAR_GATE_Y)
    cell.mcon(x['clear_pad'], Y_LOW)

    # output driver and rst inverter
    rows(cell, x['rail'], x['rst'])
    rail_node(cell, x['rail'])
    rail_node(cell, x['rail_b'])
    node(cell, x['Q'])
    for name in ('gate_a', 'gate_b'):
        gate(cell, x[name])
        pad(cell, x[name], Y_HIGH, mcon=True)
    q = (x['Q'] - HALF, NODE_LI1[0], x['Q'] + HALF, NODE_LI1[1])
    cell.box(LI1_PIN, *q)
    cell.text(LI1_LABEL, 'Q', x['Q'], Y_MID)
    gate(cell, x['reset'])
    pad(cell, x['reset'], Y_MID)
    node(cell, x['rst'], mcon_at=(Y_LOW, Y_OVER_P))
    line(cell, x['clear_pad'], x['rst'], Y_LOW)

    # rst back to its column over the p row
    cell.mcon(rst_column, Y_OVER_P)
    line(cell, rst_column, x['rst'], Y_OVER_P)
    reset_pad = (x['reset'] - HALF, Y_MID - PAD_HALF, x['reset'] + HALF, Y_MID + PAD_HALF)
    return x, reset_pad


def finish_row(cell):
    cell.rails()
    cell.wells_and_implants()
    cell.outline()
    cell.supply_pins()


# HALF SCRIPTS
def half_main(cell, half, pins, draw, argv=None):
    """Command line of a draw_HALF.py: check the half netlist's ports against the pins drawn, then
    draw the half in the frame that the lower half's netlist asks for."""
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
        frame = frame_of(args.halves, cell)
        if frame.drivers != 'lower':
            raise DrawError(f'{args.halves}: the phase drivers belong in the {frame.drivers} half, '
                            f'and they are drawn in the lower half only')
        drawing = draw(frame)
        drawing.write(args.out)
    except (CdlError, DrawError) as error:
        sys.exit(f'draw: {error}')
    own = frame.half_sites[half]
    print(f'draw: {name} is {drawing.width:.2f} um wide ({own} sites of its own, {frame.cell_sites} drawn), written to {args.out}')
