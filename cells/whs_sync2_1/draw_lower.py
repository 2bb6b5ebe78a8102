import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# The script runs from a checkout without an installed package, so the project root goes on the path.
sys.path.insert(0, str(ROOT))

from whetsync.layout import stage  # noqa: E402
from whetsync.layout.draw import LI1_PIN, LI1_LABEL, CellDrawing  # noqa: E402
from whetsync.layout.stage import BLOCK, HALF, LOW_RUN, PAD_HALF, PHASE, Y_HIGH, Y_LOW, Y_MID, Y_P  # noqa: E402

CELL = 'whs_sync2_1'
REASON = ('lclayout routed this half on its first placement, but its own LVS refused the result, with '
          'clk_p and D each in pieces, and on a 0.17 um y grid D was still split. On the sized half it '
          'routed again in 804 s, and its own LVS again found that the netlists do not match')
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

    # The clk_p driver's second and third p fingers take their gates from the first along the low
    # poly run, and the far clk_p node reaches the clk_p bus down its own li1.
    cell.diff(BLOCK['right'], stage.P_BOTTOM, PHASE['clk_p'] + stage.CONTACT_REACH, stage.P_TOP, 'p')
    for name in ('gate_c', 'gate_d'):
        stage.gate(cell, PHASE[name], bottom=LOW_RUN[0])
    cell.poly(BLOCK['gate_b'] - stage.GATE_LENGTH / 2, LOW_RUN[0], PHASE['gate_d'] + stage.GATE_LENGTH / 2, LOW_RUN[1])
    cell.diff_contact(PHASE['rail'], Y_P)
    cell.li1(PHASE['rail'] - HALF, Y_P, PHASE['rail'] + HALF, stage.ROW_HEIGHT)
    cell.diff_contact(PHASE['clk_p'], Y_P)
    cell.li1(PHASE['clk_p'] - HALF, Y_HIGH - HALF, PHASE['clk_p'] + HALF, Y_P)
    cell.mcon(PHASE['clk_p'], Y_HIGH)

    # FIRST STAGE
    # Mirrored, so that q1 leaves next to its column and D enters at the right edge.
    x = stage.sized_stage(cell, stage.SIZED_END, mirror=True)
    stage.q1_column(cell, x['out'])

    # CLOCK BUSES
    stage.line(cell, BLOCK['left'], x['tg_master'], Y_LOW)
    stage.line(cell, BLOCK['right'], x['tg_master'], Y_HIGH)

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
