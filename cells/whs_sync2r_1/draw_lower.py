import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# The script runs from a checkout without an installed package, so the project root goes on the path.
sys.path.insert(0, str(ROOT))

from whetsync.layout import stage  # noqa: E402
from whetsync.layout.draw import LI1_PIN, LI1_LABEL, CellDrawing  # noqa: E402
from whetsync.layout.stage import HALF, Y_HIGH, Y_LOW, Y_MID  # noqa: E402

CELL = 'whs_sync2r_1'
REASON = ('in the lclayout trial of issue 31 on this netlist, lclayout placed and routed the half in 35 s and its '
          'own LVS passed, and the post-pass stopped because it draws hvt p-devices only, where the loops and the '
          'phase drivers are pfet_01v8 (review W2). On the half\'s first netlist lclayout had routed it in 707 s and '
          'its own LVS had refused the result')
PINS = ('CLK', 'D', 'rst', 'clk_n', 'clk_p', 'q1')


def draw(frame):
    cell = CellDrawing(f'{CELL}_lower', frame.cell_sites)
    stage.clock_columns(cell, frame.columns['clk_n'], frame.columns['clk_p'])

    # FIRST STAGE
    x = stage.stage(cell, frame.first_stage_end, mirror=True, low_vt=True)
    stage.q1_column(cell, x['out'], frame.columns['q1'])

    # CLEAR
    bottom = stage.lower_clear(cell, frame, x['m'])
    stage.column_pin(cell, 'rst', frame.columns['rst'], bottom)

    # CLOCK PHASES
    clk_n_end, clk_p_end, clk = stage.phase_drivers(cell, frame.drivers_origin, frame.phase_fingers, low_vt=True)
    stage.line(cell, frame.columns['clk_n'], clk_n_end, Y_LOW)
    stage.line(cell, frame.columns['clk_p'], clk_p_end, Y_HIGH)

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
