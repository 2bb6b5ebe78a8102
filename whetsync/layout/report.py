import argparse
import ast
import sys
from pathlib import Path

from klayout import db

DESCRIPTION = 'Write the build report: how each cell was drawn, and its size.'
ROOT = Path(__file__).resolve().parents[2]
BOUNDARY = (235, 4)


def drawing_reason(cell):
    """The REASON of a cell's gdstk script, or None for a cell that lclayout draws."""
    script = ROOT / 'cells' / cell / 'draw.py'
    if not script.exists():
        return None
    for node in ast.parse(script.read_text()).body:
        if isinstance(node, ast.Assign) and [t.id for t in node.targets if isinstance(t, ast.Name)] == ['REASON']:
            return ast.literal_eval(node.value)
    raise SystemExit(f'report: {script} draws {cell} but gives no REASON')


def outline(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    index = layout.find_layer(*BOUNDARY)
    if top is None or index is None or top.shapes(index).is_empty():
        raise SystemExit(f'report: {gds} has no {cell} with a prBoundary')
    box = top.bbox_per_layer(index)
    return box.width() * layout.dbu, box.height() * layout.dbu


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument('cells', nargs='+')
    parser.add_argument('--out', required=True)
    args = parser.parse_args(argv)

    lines = ['# Build report', '', '| cell | drawn by | width (um) | height (um) | area (um2) |',
             '|---|---|---|---|---|']
    reasons = []
    for cell in args.cells:
        width, height = outline(ROOT / 'build' / 'gds' / f'{cell}.gds', cell)
        reason = drawing_reason(cell)
        lines.append(f'| {cell} | {"gdstk" if reason else "lclayout"} | {width:.2f} | {height:.2f} | {width * height:.2f} |')
        if reason:
            reasons.append(f'- {cell}: {reason}')
    if reasons:
        lines += ['', 'Cells drawn by gdstk, and why:', ''] + reasons
    Path(args.out).write_text('\n'.join(lines) + '\n')


if __name__ == '__main__':
    sys.exit(main())
