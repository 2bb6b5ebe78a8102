import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# The script runs from a checkout without an installed package, so the project root goes on the path.
sys.path.insert(0, str(ROOT))

from whetsync.layout import stage  # noqa: E402
from whetsync.layout.draw import LI1_PIN, LI1_LABEL, CellDrawing  # noqa: E402
from whetsync.layout.stage import BLOCK, BUS_HALF, HALF, OUTPUT, Y_HIGH, Y_LOW, Y_MID  # noqa: E402

CELL = 'whs_sync2_1'
REASON = ('lclayout routed this half and its own LVS passed, but mcon pads on neighbouring 0.345 um tracks '
          'ended 0.115 um apart (m1.2 asks 0.14 um), and the post-pass found no room to extend met1 '
          'around one of them. A retry after the lower half was sized for resolution stopped the same '
          'way, at a cut at (0.690, 1.700) um')
PINS = ('clk_n', 'clk_p', 'q1', 'Q')

# The s2 line drops from the middle row to the output driver's gates on the high row half way
# between the second stage and the driver.
S2_JOG = round((stage.STAGE_END + OUTPUT + BLOCK['left']) / 2, 2)


def draw(frame):
    cell = CellDrawing(f'{CELL}_upper', frame.cell_sites)

    # SECOND STAGE
    x = stage.stage(cell, stage.STAGE_START)
    stage.q1_column(cell, x['in'])
    stage.clock_columns(cell)

    # OUTPUT DRIVER
    with cell.placed(OUTPUT):
        stage.rows(cell, BLOCK['left'], BLOCK['right'])
        stage.node(cell, BLOCK['left'])
        stage.node(cell, BLOCK['right'])
        stage.rail_node(cell, BLOCK['rail'])
        for name in ('gate_a', 'gate_b'):
            stage.gate(cell, BLOCK[name])
            stage.pad(cell, BLOCK[name], Y_HIGH, mcon=True)
        cell.li1(BLOCK['left'] - HALF, Y_LOW - HALF, BLOCK['right'] + HALF, Y_LOW + HALF)
        q = (BLOCK['right'] - HALF, stage.NODE_LI1[0], BLOCK['right'] + HALF, stage.NODE_LI1[1])
        cell.box(LI1_PIN, *q)
        cell.text(LI1_LABEL, 'Q', BLOCK['right'], Y_MID)
    stage.line(cell, S2_JOG, OUTPUT + BLOCK['gate_b'], Y_HIGH)
    cell.met1(S2_JOG - BUS_HALF, Y_MID, S2_JOG + BUS_HALF, Y_HIGH)
    stage.line(cell, x['inv_slave'], S2_JOG, Y_MID)

    # CLOCK BUSES
    stage.line(cell, stage.COLUMN_CLK_N, x['clock_slave'], Y_LOW)
    stage.line(cell, stage.COLUMN_CLK_P, x['clock_slave'], Y_HIGH)

    stage.finish_row(cell)
    return cell


if __name__ == '__main__':
    stage.half_main(CELL, 'upper', PINS, draw)
