import argparse
import sys
from pathlib import Path

from klayout import db

from whetsync import kit
from whetsync.cdl import CdlError, read_cdl

DESCRIPTION = 'Join the two halves of a double-height cell into one GDS.'
PIN_LAYERS = (kit.LI1_PIN, kit.MET1_PIN, kit.NWELL_PIN, kit.PWELL_PIN)
LABEL_LAYERS = (kit.LI1_LABEL, kit.MET1_LABEL, kit.NWELL_LABEL, kit.PWELL_LABEL)
MIDDLE_SUPPLIES = ('VPWR', 'VPB')       # shared by both halves, so labelled once


class StitchError(Exception):
    pass


def _nm(value):
    return round(value * 1000)


def _box(left, bottom, right, top):
    return db.Region(db.Box(_nm(left), _nm(bottom), _nm(right), _nm(top)))


# HALVES
def crossing_nets(halves, cell):
    """The nets that one half drives and the other takes, as halves.sp gives them, the lower
    half's outputs first."""
    lower = read_cdl(halves, f'{cell}_lower')
    upper = read_cdl(halves, f'{cell}_upper')
    nets = [net for net in lower.outputs if net in upper.inputs] + [net for net in upper.outputs if net in lower.inputs]
    if not nets:
        raise StitchError(f'{halves}: {cell}_lower and {cell}_upper share no crossing net')
    return nets


class Half:
    def __init__(self, gds, name):
        self.gds = Path(gds)
        self.name = name
        if not self.gds.is_file():
            raise StitchError(f'half {name}: {gds} not found')
        self.layout = db.Layout()
        try:
            self.layout.read(str(self.gds))
        except RuntimeError as error:
            raise StitchError(f'half {name}: {gds} is not a readable GDS ({error})') from None
        if self.layout.dbu != 0.001:
            raise StitchError(f'half {name}: {gds} has a database unit of {self.layout.dbu} um, not 0.001')
        self.top = self.layout.cell(name)
        if self.top is None:
            raise StitchError(f'half {name}: {gds} holds no cell {name}')
        outline = self.region(kit.PR_BOUNDARY).bbox()
        if outline.empty():
            raise StitchError(f'half {name}: {gds} has no prBoundary')
        if outline.left != 0 or outline.bottom != 0 or outline.top != _nm(kit.ROW_HEIGHT):
            raise StitchError(f'half {name}: outline {outline} is not one row from the origin')
        self.width = outline.width()

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.flatten()
        return region.dup()

    def labels(self):
        found = []
        for layer in LABEL_LAYERS:
            index = self.layout.find_layer(*layer)
            if index is None:
                continue
            shapes = self.top.begin_shapes_rec(index)
            while not shapes.at_end():
                if shapes.shape().is_text():
                    text = shapes.shape().text.transformed(shapes.trans())
                    found.append((layer, text.string, text.x, text.y))
                shapes.next()
        return found

    def column(self, net):
        """Centre x in nm of the net's pin in a feed-through column next to the VPWR rail."""
        points = [(x, y) for layer, string, x, y in self.labels() if layer == kit.LI1_LABEL and string == net]
        if not points:
            raise StitchError(f'{net} has no column in {self.name}: no li1 label {net}')
        pins = self.region(kit.LI1_PIN)
        pin = db.Region()
        for x, y in points:
            pin += pins.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        if pin.is_empty():
            raise StitchError(f'{net} has no column in {self.name}: its label is on no li1 pin')
        box = pin.bbox()
        top = _nm(kit.ROW_HEIGHT - kit.LI1_RAIL_WIDTH / 2 - kit.LI1_SPACING)
        if pin.count() != 1 or box.top != top:
            raise StitchError(f'{net} has no column in {self.name}: its pin does not end {top / 1000:.3f} um '
                              f'up, next to the VPWR rail')

        # The column is a whole site with no p diffusion, so that the pin's li1 can reach the rail.
        centre = box.center().x
        half_site = _nm(kit.SITE_WIDTH) // 2
        site = db.Region(db.Box(centre - half_site, _nm(kit.NWELL_BOTTOM), centre + half_site, _nm(kit.ROW_HEIGHT)))
        if not (self.region(kit.DIFF) & site).is_empty():
            raise StitchError(f'{net} has no column in {self.name}: p diffusion lies in the site at '
                              f'{centre / 1000:.3f} um')
        return centre


# JOINING
def stitch(cell, halves, lower_gds, upper_gds):
    nets = crossing_nets(halves, cell)
    lower = Half(lower_gds, f'{cell}_lower')
    upper = Half(upper_gds, f'{cell}_upper')
    if lower.width != upper.width:
        raise StitchError(f'halves of unequal width: {lower.name} is {lower.width / 1000:.3f} um, '
                          f'{upper.name} {upper.width / 1000:.3f} um')

    columns = {}
    for net in nets:
        x_lower, x_upper = lower.column(net), upper.column(net)
        if x_lower != x_upper:
            raise StitchError(f'the columns of {net} do not line up: {lower.name} at {x_lower / 1000:.3f} um, '
                              f'{upper.name} at {x_upper / 1000:.3f} um')
        columns[net] = x_lower

    # The upper half is the lower row mirrored about x, so both p rows meet at the VPWR rail.
    height = _nm(kit.ROW_HEIGHT)
    flip = db.Trans(db.Trans.M0, 0, 2 * height)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    layers = {}
    for half, trans in ((lower, db.Trans()), (upper, flip)):
        for info in half.layout.layer_infos():
            key = (info.layer, info.datatype)
            if key in LABEL_LAYERS:
                continue
            region = half.region(key).transformed(trans)
            layers[key] = layers.get(key, db.Region()) + region

    # PORTS
    # Crossing nets become inner nets, named by a label on their crossing. The middle rail keeps
    # the lower half's supply labels, because the upper half's pin shapes there fall in the same place.
    texts = []
    middle = []
    for half, trans in ((lower, db.Trans()), (upper, flip)):
        for layer, string, x, y in half.labels():
            point = trans * db.Point(x, y)
            if half is upper and string in MIDDLE_SUPPLIES:
                continue
            if half is lower and layer == kit.LI1_LABEL and string in MIDDLE_SUPPLIES:
                middle.append(string)
                continue
            if string in nets:
                pin_layer = PIN_LAYERS[LABEL_LAYERS.index(layer)]
                pins = layers.get(pin_layer, db.Region())
                layers[pin_layer] = pins - pins.interacting(db.Region(db.Box(point.x - 1, point.y - 1,
                                                                              point.x + 1, point.y + 1)))
                continue
            texts.append((layer, db.Text(string, db.Trans(point))))

    # CROSSINGS
    # Each crossing net runs on li1 up its column and through a gap in the middle li1 rail. The
    # met1 rail above stays whole, and its mcons over the gap are taken out.
    li1 = layers.get(kit.LI1, db.Region())
    mcon = layers.get(kit.MCON, db.Region())
    half_wire = _nm(kit.LI1_WIDTH) // 2
    pin_top = _nm(kit.ROW_HEIGHT - kit.LI1_RAIL_WIDTH / 2 - kit.LI1_SPACING)
    rail_half = _nm(kit.LI1_RAIL_WIDTH) // 2
    wires = db.Region()
    for net, x in columns.items():
        gap = db.Region(db.Box(x - half_wire - _nm(kit.LI1_SPACING), height - rail_half,
                               x + half_wire + _nm(kit.LI1_SPACING), height + rail_half))
        li1 -= gap
        mcon -= mcon.interacting(gap)
        wires += db.Region(db.Box(x - half_wire, pin_top, x + half_wire, 2 * height - pin_top))

    # A piece of the rail left between a gap and the cell's edge with no mcon is taken out, since
    # the gap already keeps li1 spacing to the crossing and an abutting cell's rail ends at the edge.
    rail = db.Region(db.Box(0, height - rail_half, lower.width, height + rail_half))
    kept = []
    for piece in (li1 & rail).each_merged():
        box = piece.bbox()
        if not mcon.interacting(db.Region(piece)).is_empty():
            kept.append(box)
        elif box.left == 0 or box.right == lower.width:
            li1 -= db.Region(piece)
        else:
            raise StitchError(f'{cell}: a piece of the VPWR li1 rail at {box} has no mcon left')
    # The middle rail's li1 labels go on its first piece that keeps an mcon, clear of the crossings.
    if middle and not kept:
        raise StitchError(f'{cell}: no piece of the VPWR li1 rail keeps an mcon')
    first = min(kept, key=lambda box: box.left) if kept else None
    texts += [(kit.LI1_LABEL, db.Text(string, db.Trans(db.Point(first.center().x, height)))) for string in middle]
    layers[kit.LI1] = li1 + wires
    layers[kit.MCON] = mcon
    texts += [(kit.LI1_LABEL, db.Text(net, db.Trans(db.Point(x, height)))) for net, x in columns.items()]

    for (layer, datatype), region in sorted(layers.items()):
        target = layout.layer(layer, datatype)
        top.shapes(target).insert(region.merged())
    for (layer, datatype), text in texts:
        top.shapes(layout.layer(layer, datatype)).insert(text)
    return layout, columns


def write(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument('cell')
    parser.add_argument('--halves', required=True, help='half netlists, CELL_lower and CELL_upper')
    parser.add_argument('--lower', required=True, help='GDS of the lower half')
    parser.add_argument('--upper', required=True, help='GDS of the upper half')
    parser.add_argument('--out', required=True)
    args = parser.parse_args(argv)
    try:
        layout, columns = stitch(args.cell, args.halves, args.lower, args.upper)
    except (CdlError, StitchError) as error:
        sys.exit(f'stitch: {error}')
    write(layout, args.out)
    crossings = ', '.join(f'{net} at {x / 1000:.3f} um' for net, x in columns.items())
    print(f'stitch: {args.cell} written to {args.out}, crossing {crossings}')


if __name__ == '__main__':
    main()
