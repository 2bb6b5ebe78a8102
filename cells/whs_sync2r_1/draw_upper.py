import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# The script runs from a checkout without an installed package, so the project root goes on the path.
sys.path.insert(0, str(ROOT))

from whetsync.layout import stage  # noqa: E402
from whetsync.layout.draw import LI1_PIN, LI1_LABEL, CellDrawing  # noqa: E402
from whetsync.layout.stage import BUS_HALF, HALF, Y_HIGH, Y_LOW, Y_MID  # noqa: E402

CELL = 'whs_sync2r_1'
REASON = ('in the lclayout trial of issue 31 on this netlist, lclayout placed and routed the half in 472 s and its '
          'own LVS refused the result. On the half\'s first netlist it had routed in 280 s, and the post-pass had '
          'stopped with no room to extend met1 around the cut at (1.725, 1.700) um, as on the upper half of whs_sync2_1')
PINS = ('clk_n', 'clk_p', 'q1', 'RESET_B', 'Q', 'rst')


def draw(frame):
    cell = CellDrawing(f'{CELL}_upper', frame.cell_sites)

    # SECOND STAGE
    x = stage.stage(cell, frame.start)
    stage.q1_column(cell, x['in'], frame.columns['q1'])
    stage.clock_columns(cell, frame.columns['clk_n'], frame.columns['clk_p'], clk_n_bottom=Y_LOW - HALF)

    # CLEAR, OUTPUT DRIVER AND rst
    bottom = stage.upper_clear(cell, frame, x['m'])
    tail, reset = stage.reset_tail(cell, x['out'], frame.columns['rst'])
    stage.column_pin(cell, 'rst', frame.columns['rst'], bottom)
    cell.box(LI1_PIN, *reset)
    cell.text(LI1_LABEL, 'RESET_B', tail['reset'], Y_MID)

    # s2 drops from the middle row to the driver's gates half way between the stage and the driver.
    jog = round((x['out'] + tail['gate_a']) / 2, 2)
    stage.line(cell, x['inv_slave'], jog, Y_MID)
    cell.met1(jog - BUS_HALF, Y_MID, jog + BUS_HALF, Y_HIGH)
    stage.line(cell, jog, tail['gate_b'], Y_HIGH)

    # CLOCK BUSES
    stage.line(cell, frame.columns['clk_n'], x['clock_slave'], Y_LOW)
    stage.line(cell, frame.columns['clk_p'], x['clock_slave'], Y_HIGH)

    stage.finish_row(cell)
    return cell


if __name__ == '__main__':
    stage.half_main(CELL, 'upper', PINS, draw)
