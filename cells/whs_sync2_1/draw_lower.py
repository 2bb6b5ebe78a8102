import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# The script runs from a checkout without an installed package, so the project root goes on the path.
sys.path.insert(0, str(ROOT))

from whetsync.layout import stage  # noqa: E402
from whetsync.layout.draw import LI1_PIN, LI1_LABEL, CellDrawing  # noqa: E402
from whetsync.layout.stage import HALF, Y_HIGH, Y_LOW, Y_MID  # noqa: E402

CELL = 'whs_sync2_1'
REASON = ('lclayout routed the first drawing of this half, whose loops had the same one-finger topology, but its '
          'own LVS refused the result, with clk_p and D each in pieces, and on a 0.17 um y grid D was still split. '
          'On the half sized for resolution it routed again in 804 s, and its own LVS again found that the netlists '
          'do not match. The loops now use pfet_01v8, which the post-pass does not draw, so it was not tried again')
PINS = ('CLK', 'D', 'clk_n', 'clk_p', 'q1')


def draw(frame):
    cell = CellDrawing(f'{CELL}_lower', frame.cell_sites)
    stage.clock_columns(cell)

    # FIRST STAGE
    # Mirrored, so that q1 leaves next to its column and D enters at the right.
    if frame.loop_fingers == 1:
        x = stage.stage(cell, frame.first_stage_end, mirror=True, low_vt=True)
    else:
        x = stage.sized_stage(cell, frame.first_stage_end, mirror=True)
    stage.q1_column(cell, x['out'])

    # CLOCK PHASES
    clk_n_end, clk_p_end, clk = stage.phase_drivers(cell, frame.drivers_origin, frame.phase_fingers)
    stage.line(cell, stage.COLUMN_CLK_N, clk_n_end, Y_LOW)
    stage.line(cell, stage.COLUMN_CLK_P, clk_p_end, Y_HIGH)

    # PINS
    cell.box(LI1_PIN, *clk)
    cell.text(LI1_LABEL, 'CLK', round((clk[0] + clk[2]) / 2, 3), Y_MID)
    d = (x['in'] - HALF, stage.NODE_LI1[0], x['in'] + HALF, stage.NODE_LI1[1])
    cell.box(LI1_PIN, *d)
    cell.text(LI1_LABEL, 'D', x['in'], Y_MID)

    stage.finish_row(cell)
    return cell


if __name__ == '__main__':
    stage.half_main(CELL, 'lower', PINS, draw)
