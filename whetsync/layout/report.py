import argparse
import ast
import sys
from pathlib import Path

from klayout import db

from whetsync import kit

DESCRIPTION = 'Write the build report: how each cell was drawn, and its size.'
ROOT = Path(__file__).resolve().parents[2]


def drawing_reason(cells_dir, cell):
    """The REASON of a cell's gdstk script, or None for a cell that lclayout draws."""
    script = Path(cells_dir) / cell / 'draw.py'
    if not script.exists():
        return None
    try:
        body = ast.parse(script.read_text(), filename=str(script)).body
    except SyntaxError as error:
        raise SystemExit(f'report: {script} does not parse: {error.msg} at line {error.lineno}')
    for node in body:
        if isinstance(node, ast.Assign) and [t.id for t in node.targets if isinstance(t, ast.Name)] == ['REASON']:
            try:
                reason = ast.literal_eval(node.value)
            except ValueError:
                reason = None
            if not isinstance(reason, str) or not reason.strip():
                raise SystemExit(f'report: {script} line {node.lineno}: REASON is not a plain string')
            return reason
    raise SystemExit(f'report: {script} draws {cell} but gives no REASON')


def outline(gds, cell):
    if not gds.is_file():
        raise SystemExit(f'report: {gds} not found')
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SystemExit(f'report: {gds} is not a readable GDS: {error}')
    top = layout.cell(cell)
    index = layout.find_layer(*kit.PR_BOUNDARY)
    if top is None or index is None or top.shapes(index).is_empty():
        raise SystemExit(f'report: {gds} has no {cell} with a prBoundary')
    box = top.bbox_per_layer(index)
    return box.width() * layout.dbu, box.height() * layout.dbu


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument('cells', nargs='+')
    parser.add_argument('--out', required=True)
    parser.add_argument('--gds-dir', type=Path, default=ROOT / 'build' / 'gds')
    parser.add_argument('--cells-dir', type=Path, default=ROOT / 'cells')
    args = parser.parse_args(argv)

    lines = ['# Build report', '', '| cell | drawn by | width (um) | height (um) | area (um2) |',
             '|---|---|---|---|---|']
    reasons = []
    for cell in args.cells:
        width, height = outline(args.gds_dir / f'{cell}.gds', cell)
        reason = drawing_reason(args.cells_dir, cell)
        lines.append(f'| {cell} | {"gdstk" if reason else "lclayout"} | {width:.2f} | {height:.2f} | {width * height:.2f} |')
        if reason:
            reasons.append(f'- {cell}: {reason}')
    if reasons:
        lines += ['', 'Cells drawn by gdstk, and why:', ''] + reasons
    Path(args.out).write_text('\n'.join(lines) + '\n')


if __name__ == '__main__':
    sys.exit(main())
