from klayout import db

from whetsync import kit
from whetsync.layout.draw import CellDrawing


class PostPassError(Exception):
    pass


def _region(layouter, name):
    region = db.Region(layouter.shapes[name])
    region.merge()
    return region


def _box_region(left, bottom, right, top):
    return db.Region(db.Box(left, bottom, right, top))


def _extend_ends(cell_name, layer_name, metal, cuts, end, spacing, blocked=None):
    """Give each cut the end enclosure that the kit asks for along one axis.

    A cut is left alone where the metal already covers it by `end` on both ends of one axis.
    Otherwise the metal is extended, first along y and then along x, where the extension keeps
    its spacing to metal of other nets.
    """
    metal = metal.dup()
    for cut in cuts.each():
        box = cut.bbox()
        along_y = _box_region(box.left, box.bottom - end, box.right, box.top + end)
        along_x = _box_region(box.left - end, box.bottom, box.right + end, box.top)
        if (along_y - metal).is_empty() or (along_x - metal).is_empty():
            continue
        own = metal.interacting(db.Region(box))
        others = metal - own
        for patch in (along_y, along_x):
            grown = own + patch
            grown.merge()
            if blocked is not None and not (patch & blocked).is_empty():
                continue
            if others.separation_check(grown, spacing).is_empty() and (grown & others).is_empty():
                metal = others + grown
                metal.merge()
                break
        else:
            raise PostPassError(f'{cell_name}: no room to extend {layer_name} around the cut at '
                                f'({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f}) um')
    return metal


def _fix_min_area(cell_name, layer_name, metal, min_area, spacing):
    """Lengthen small pieces along their longer side until they meet the minimum area."""
    result = db.Region()
    pieces = list(metal.each_merged())
    for index, piece in enumerate(pieces):
        shape = db.Region(piece)
        if piece.area() >= min_area:
            result += shape
            continue
        box = piece.bbox()
        # Pieces already handled are taken as grown, so two small neighbours can't grow into each other.
        others = result.dup()
        for other in pieces[index + 1:]:
            others.insert(other)
        fixed = False
        for vertical in (box.height() >= box.width(), box.height() < box.width()):
            side = box.width() if vertical else box.height()
            missing = -(-(min_area - piece.area()) // side)
            for share in (0.5, 0.0, 1.0):
                before = int(missing * share)
                after = missing - before
                if vertical:
                    patch = _box_region(box.left, box.bottom - before, box.right, box.top + after)
                else:
                    patch = _box_region(box.left - before, box.bottom, box.right + after, box.top)
                grown = shape + patch
                grown.merge()
                if others.separation_check(grown, spacing).is_empty() and (grown & others).is_empty():
                    result += grown
                    fixed = True
                    break
            if fixed:
                break
        if not fixed:
            center = box.center()
            raise PostPassError(f'{cell_name}: {layer_name} piece at ({center.x / 1000:.3f}, '
                                f'{center.y / 1000:.3f}) um is below the minimum area, with no room to grow')
    result.merge()
    return result


def _nm(value):
    return round(value * 1000)


def _boxes_um(region):
    return [tuple(value / 1000 for value in (box.left, box.bottom, box.right, box.top))
            for box in (polygon.bbox() for polygon in region.each())]


def _add(drawing, layer, region):
    for polygon in region.each():
        # gdstk takes no holes, so a ring is cut open along a line that joins hole and hull.
        points = [(point.x / 1000, point.y / 1000) for point in polygon.resolved_holes().each_point_hull()]
        drawing.polygon(layer, points)


def finish(layouter, layout, top, cell, tech):
    """Give lclayout's devices and wires the row of the gdstk drawings: rails, wells, implants, pins."""
    from lclayout.layout import layers as lc

    name = cell.name
    height = _nm(kit.ROW_HEIGHT)
    sites = -(-layouter._cell_width // _nm(kit.SITE_WIDTH))
    drawing = CellDrawing(name, sites)
    width = _nm(drawing.width)

    # DEVICE LAYERS
    ndiff = _region(layouter, lc.l_ndiffusion)
    pdiff = _region(layouter, lc.l_pdiffusion)
    poly = _region(layouter, lc.l_poly)
    poly_licon = _region(layouter, lc.l_poly_contact)
    diff_licon = _region(layouter, lc.l_ndiff_contact) + _region(layouter, lc.l_pdiff_contact)
    li1 = _region(layouter, lc.l_metal1)
    mcon = _region(layouter, lc.l_via1)
    met1 = _region(layouter, lc.l_metal2)

    # The gdstk row adds the rails and one mcon per site, so lclayout's rail pieces are dropped
    # here and the kit's end rules are met against the full rails.
    half = _nm(kit.MET1_RAIL_WIDTH) // 2
    rails_met1 = _box_region(0, -half, width, half) + _box_region(0, height - half, width, height + half)
    li1_half = _nm(kit.LI1_RAIL_WIDTH) // 2
    rails_li1 = _box_region(0, -li1_half, width, li1_half) + _box_region(0, height - li1_half, width, height + li1_half)
    mcon = mcon.not_interacting(rails_met1)
    li1 = (li1 + rails_li1).merged()
    met1 = (met1 + rails_met1).merged()

    # ENCLOSURES AND AREAS
    poly = _extend_ends(name, 'poly', poly, poly_licon, _nm(kit.POLY_LICON_END), _nm(kit.POLY_SPACING),
                        blocked=(ndiff + pdiff).sized(_nm(kit.POLY_TO_DIFF)))
    li1 = _extend_ends(name, 'li1', li1, poly_licon + diff_licon, _nm(kit.LI1_LICON_END), _nm(kit.LI1_SPACING))
    met1 = _extend_ends(name, 'met1', met1, mcon, _nm(kit.MET1_MCON_END), _nm(kit.MET1_SPACING))
    li1 = _fix_min_area(name, 'li1', li1, round(kit.LI1_AREA * 1e6), _nm(kit.LI1_SPACING))
    met1 = _fix_min_area(name, 'met1', met1, round(kit.MET1_AREA * 1e6), _nm(kit.MET1_SPACING))

    # hd has one hvtp band over the p row, so a row mixes no standard and hvt pfets yet.
    # lclayout knows a device by its CDL name without the leading M, in capitals.
    models = {device.name.lstrip('Mm').upper(): device.model for device in cell.devices}
    pfets = {models[t.name.upper()] for t in layouter._transistor_layouts if t.channel_type.name == 'PMOS'}
    if pfets - tech.hvt_models:
        raise PostPassError(f'{name}: only hvt pfets are drawn so far, not {" ".join(sorted(pfets - tech.hvt_models))}')

    # LAYERS
    drawing.ndiff += _boxes_um(ndiff)
    drawing.pdiff += _boxes_um(pdiff)
    drawing.poly_contacts += _boxes_um(poly_licon)
    _add(drawing, kit.DIFF, (ndiff + pdiff).merged())
    _add(drawing, kit.POLY, poly)
    _add(drawing, kit.LICON, (poly_licon + diff_licon).merged())
    _add(drawing, kit.LI1, li1 - rails_li1)
    _add(drawing, kit.MCON, mcon)
    _add(drawing, kit.MET1, met1 - rails_met1)
    drawing.rails()
    drawing.wells_and_implants()
    drawing.outline()

    # PORTS
    labels = {}
    for shape in layouter.shapes[lc.l_metal1_label].each():
        if shape.is_text():
            labels[shape.text.string] = shape.text.trans.disp
    for port in cell.inputs + cell.outputs:
        if port not in labels:
            raise PostPassError(f'{name}: lclayout gave no pin for port {port}')
        point = labels[port]
        pin = li1.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        if pin.is_empty():
            raise PostPassError(f'{name}: the label of {port} is not on li1')
        _add(drawing, kit.LI1_PIN, pin)
        drawing.text(kit.LI1_LABEL, port, point.x / 1000, point.y / 1000)
    drawing.supply_pins()
    return drawing


def write_gds(drawing, path):
    drawing.write(path)
