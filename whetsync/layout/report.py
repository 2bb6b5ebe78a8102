import argparse
import ast
import sys
from pathlib import Path

from klayout import db

from whetsync import extracted, kit
from whetsync.layout import stage

DESCRIPTION = 'Write the build report: how each cell was drawn, its size and its stage net.'
ROOT = Path(__file__).resolve().parents[2]
HALVES = ('lower', 'upper')
STAGE_NET = 'q1'


def script_reason(script):
    """The REASON of a gdstk script, or None where there is no script."""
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
    raise SystemExit(f'report: {script} draws a layout but gives no REASON')


def drawing_reasons(cells_dir, cell):
    """(part, reason) for each part of a cell drawn by gdstk: the cell itself, or its halves."""
    folder = Path(cells_dir) / cell
    if (folder / 'halves.sp').exists():
        parts = [(half, script_reason(folder / f'draw_{half}.py')) for half in HALVES]
    else:
        parts = [(None, script_reason(folder / 'draw.py'))]
    return [(part, reason) for part, reason in parts if reason is not None]


def read_layout(gds, cell):
    if not gds.is_file():
        raise SystemExit(f'report: {gds} not found')
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SystemExit(f'report: {gds} is not a readable GDS: {error}')
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f'report: {gds} has no cell {cell}')
    return layout, top


def outline(gds, cell):
    layout, top = read_layout(gds, cell)
    index = layout.find_layer(*kit.PR_BOUNDARY)
    if index is None or top.shapes(index).is_empty():
        raise SystemExit(f'report: {gds} has no {cell} with a prBoundary')
    box = top.bbox_per_layer(index)
    return box.width() * layout.dbu, box.height() * layout.dbu


# STAGE NET
def label_points(layout, top, net):
    labels = top.begin_shapes_rec(layout.layer(*kit.LI1_LABEL))
    points = []
    while not labels.at_end():
        shape = labels.shape()
        if shape.is_text() and shape.text.string == net:
            points.append(labels.trans() * shape.text.trans.disp)
        labels.next()
    return points


def stage_net_length(gds, cell, net=STAGE_NET):
    """Length of the net in um, as its li1 area over the li1 width plus its met1 area over the width
    of the stage's met1 lines (2 * stage.BUS_HALF). Every met1 piece is counted at that width.

    The net is followed from the li1 under its label through mcon to met1 and back to li1, until no
    new piece is found.
    """
    layout, top = read_layout(gds, cell)
    li1 = db.Region(top.begin_shapes_rec(layout.layer(*kit.LI1))).merged()
    met1 = db.Region(top.begin_shapes_rec(layout.layer(*kit.MET1))).merged()
    mcon = db.Region(top.begin_shapes_rec(layout.layer(*kit.MCON)))
    points = label_points(layout, top, net)
    if not points:
        raise SystemExit(f'report: {gds} has no li1 label {net}')
    on_li1 = db.Region()
    for point in points:
        on_li1 += li1.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
    if on_li1.is_empty():
        raise SystemExit(f'report: the label {net} in {gds} is on no li1')

    # FOLLOW THE NET
    on_li1 = on_li1.merged()
    on_met1 = db.Region()
    while True:
        grown_met1 = (on_met1 + met1.interacting(mcon.interacting(on_li1))).merged()
        grown_li1 = (on_li1 + li1.interacting(mcon.interacting(grown_met1))).merged()
        if grown_li1.area() == on_li1.area() and grown_met1.area() == on_met1.area():
            break
        on_li1, on_met1 = grown_li1, grown_met1

    area = layout.dbu ** 2
    return on_li1.area() * area / kit.LI1_WIDTH + on_met1.area() * area / (2 * stage.BUS_HALF)


def wiring_capacitance(spice, net=STAGE_NET):
    """Sum in fF of the extracted capacitors on the net."""
    try:
        return extracted.wiring_capacitance(spice, net) * 1e15
    except extracted.ExtractedError as error:
        raise SystemExit(f'report: {error}') from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument('cells', nargs='+')
    parser.add_argument('--out', required=True)
    parser.add_argument('--gds-dir', type=Path, default=ROOT / 'build' / 'gds')
    parser.add_argument('--cells-dir', type=Path, default=ROOT / 'cells')
    parser.add_argument('--extracted-dir', type=Path, default=ROOT / 'build' / 'extracted')
    args = parser.parse_args(argv)

    lines = ['# Build report', '', '| cell | drawn by | width (um) | height (um) | area (um2) |',
             '|---|---|---|---|---|']
    reasons = []
    stage_rows = []
    for cell in args.cells:
        gds = args.gds_dir / f'{cell}.gds'
        width, height = outline(gds, cell)
        drawn = drawing_reasons(args.cells_dir, cell)
        double = (args.cells_dir / cell / 'halves.sp').exists()
        if double:
            by = ', '.join(f'{half}: {"gdstk" if half in dict(drawn) else "lclayout"}' for half in HALVES)
        else:
            by = 'gdstk' if drawn else 'lclayout'
        lines.append(f'| {cell} | {by} | {width:.2f} | {height:.2f} | {width * height:.2f} |')
        reasons += [f'- {cell}{f" {part} half" if part else ""}: {reason}' for part, reason in drawn]
        if double:
            length = stage_net_length(gds, cell)
            capacitance = wiring_capacitance(args.extracted_dir / f'{cell}.spice')
            stage_rows.append(f'| {cell} | {STAGE_NET} | {length:.2f} | {capacitance:.2f} |')
    if reasons:
        lines += ['', 'Drawn by gdstk, and why:', ''] + reasons
    if stage_rows:
        lines += ['', 'The net between the stages. Its length is its li1 area over the 0.17 um li1 width plus '
                      f'its met1 area over the {2 * stage.BUS_HALF:.2f} um width of the stage\'s met1 lines, and '
                      'the capacitance is the sum of the capacitors on it in the netlist that signoff extract '
                      'wrote, to every other net.', '',
                  '| cell | net | li1 and met1 length (um) | wiring capacitance (fF) |', '|---|---|---|---|'] + stage_rows
    Path(args.out).write_text('\n'.join(lines) + '\n')


if __name__ == '__main__':
    sys.exit(main())
