import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# The script runs from a checkout without an installed package, so the project root goes on the path.
sys.path.insert(0, str(ROOT))

from whetsync.layout import stage  # noqa: E402
from whetsync.layout.draw import LI1_PIN, LI1_LABEL, CellDrawing  # noqa: E402
from whetsync.layout.stage import BLOCK, HALF, PAD_HALF, Y_HIGH, Y_LOW, Y_MID  # noqa: E402

CELL = 'whs_sync2_1'
REASON = ('lclayout routed this half on its first placement, but its own LVS refused the result, with '
          'clk_p and D each in pieces, and on a 0.17 um y grid D was still split')
PINS = ('CLK', 'D', 'clk_n', 'clk_p', 'q1')


def draw():
    cell = CellDrawing(f'{CELL}_lower', stage.HALF_SITES)

    # CLOCK PHASES
    stage.rows(cell, BLOCK['left'], BLOCK['right'])
    stage.node(cell, BLOCK['left'], mcon_at=(Y_LOW,))
    stage.gate(cell, BLOCK['gate_a'])
    stage.pad(cell, BLOCK['gate_a'], Y_MID)
    stage.rail_node(cell, BLOCK['rail'])
    stage.gate(cell, BLOCK['gate_b'])
    stage.pad(cell, BLOCK['gate_b'], Y_LOW, mcon=True)
    stage.node(cell, BLOCK['right'], mcon_at=(Y_HIGH,))
    stage.clock_columns(cell)

    # FIRST STAGE
    x = stage.stage(cell, stage.STAGE_START)
    stage.q1_column(cell, x['out'])

    # CLOCK BUSES
    stage.line(cell, BLOCK['left'], x['clock_slave'], Y_LOW)
    stage.line(cell, BLOCK['right'], x['clock_slave'], Y_HIGH)

    # PINS
    clk = (BLOCK['gate_a'] - HALF, Y_MID - PAD_HALF, BLOCK['gate_a'] + HALF, Y_MID + PAD_HALF)
    cell.box(LI1_PIN, *clk)
    cell.text(LI1_LABEL, 'CLK', BLOCK['gate_a'], Y_MID)
    d = (x['in'] - HALF, stage.NODE_LI1[0], x['in'] + HALF, stage.NODE_LI1[1])
    cell.box(LI1_PIN, *d)
    cell.text(LI1_LABEL, 'D', x['in'], Y_MID)

    stage.finish_row(cell)
    return cell


if __name__ == '__main__':
    stage.half_main(CELL, 'lower', PINS, draw)
