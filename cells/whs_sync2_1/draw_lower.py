import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# The script runs from a checkout without an installed package, so the project root goes on the path.
sys.path.insert(0, str(ROOT))

from whetsync.cdl import SUPPLIES, CdlError, read_cdl  # noqa: E402
from whetsync.layout import stage  # noqa: E402
from whetsync.layout.draw import LI1_PIN, LI1_LABEL, CellDrawing, DrawError  # noqa: E402
from whetsync.layout.stage import BLOCK, HALF, PAD_HALF, Y_HIGH, Y_LOW, Y_MID  # noqa: E402

CELL = 'whs_sync2_1'
HALF_CELL = f'{CELL}_lower'
REASON = ('lclayout routed this half on its first placement, but its own LVS refused the result, with '
          'clk_p and D each in pieces, and on a 0.17 um y grid D was still split')
PINS = ('CLK', 'D', 'clk_n', 'clk_p', 'q1')


def draw():
    cell = CellDrawing(HALF_CELL, stage.HALF_SITES)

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


def main(argv=None):
    parser = argparse.ArgumentParser(description=f'Draw the lower half of {CELL} with gdstk.')
    parser.add_argument('--halves', default=str(ROOT / 'cells' / CELL / 'halves.sp'))
    parser.add_argument('--out', required=True)
    args = parser.parse_args(argv)
    try:
        ports = read_cdl(args.halves, HALF_CELL).ports
        missing = [port for port in ports if port not in PINS + SUPPLIES]
        if missing:
            raise DrawError(f'{args.halves}: {HALF_CELL} has ports {" ".join(missing)} that are not drawn')
        cell = draw()
        cell.write(args.out)
    except (CdlError, DrawError) as error:
        sys.exit(f'draw: {error}')
    print(f'draw: {HALF_CELL} is {cell.width:.2f} um wide, written to {args.out}')


if __name__ == '__main__':
    main()
