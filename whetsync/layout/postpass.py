"""Turn lclayout's output into a cell of the kit's layers that abuts hd."""

from pathlib import Path

from klayout import db


class PostPassError(Exception):
    pass


def _region(layouter, name):
    region = db.Region(layouter.shapes[name])
    region.merge()
    return region


def _box_region(left, bottom, right, top):
    return db.Region(db.Box(left, bottom, right, top))


def _fill_gaps(region, gap):
    """Close gaps narrower than a spacing rule, as a width-wise and space-wise clean band."""
    half = (gap + 1) // 2
    return region.sized(half).sized(-half)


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
        others = db.Region()
        for other_index, other in enumerate(pieces):
            if other_index != index:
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


def finish(layouter, layout, top, cell, tech):
    from lclayout.layout import layers as lc

    name = cell.name
    height = tech.unit_cell_height
    site = tech.site_width
    width = -(-layouter._cell_width // site) * site

    out = db.Layout()
    out.dbu = 0.001
    result = out.create_cell(name)

    def put(layer, region):
        result.shapes(out.layer(*layer)).insert(region)

    # DEVICE LAYERS
    ndiff = _region(layouter, lc.l_ndiffusion)
    pdiff = _region(layouter, lc.l_pdiffusion)
    poly = _region(layouter, lc.l_poly)
    poly_licon = _region(layouter, lc.l_poly_contact)
    diff_licon = _region(layouter, lc.l_ndiff_contact) + _region(layouter, lc.l_pdiff_contact)
    licon = (poly_licon + diff_licon).merged()
    li1 = _region(layouter, lc.l_metal1)
    mcon = _region(layouter, lc.l_via1)
    met1 = _region(layouter, lc.l_metal2)

    # RAILS
    rails_li1 = _box_region(0, -85, width, 85) + _box_region(0, height - 85, width, height + 85)
    half = tech.met1_rail_width // 2
    rails_met1 = _box_region(0, -half, width, half) + _box_region(0, height - half, width, height + half)
    rail_mcons = db.Region()
    for x in range(tech.rail_mcon_x0, width, site):
        for y in (0, height):
            rail_mcons.insert(db.Box(x - 85, y - 85, x + 85, y + 85))
    li1 = (li1 + rails_li1).merged()
    met1 = (met1 + rails_met1).merged()
    # lclayout's own mcons on a rail would overlap the regular row of rail mcons.
    mcon = (mcon.not_interacting(rails_met1) + rail_mcons).merged()

    # ENCLOSURES AND AREAS
    poly = _extend_ends(name, 'poly', poly, poly_licon, tech.poly_licon_end_enclosure, 210,
                        blocked=(ndiff + pdiff).sized(75))
    li1 = _extend_ends(name, 'li1', li1, licon, tech.li1_licon_end_enclosure, 170)
    signal_mcons = mcon - rail_mcons
    met1 = _extend_ends(name, 'met1', met1, signal_mcons, tech.met1_mcon_end_enclosure, 140)
    li1 = _fix_min_area(name, 'li1', li1, tech.li1_min_area, 170)
    met1 = _fix_min_area(name, 'met1', met1, tech.met1_min_area, 140)

    # WELL AND IMPLANTS
    nwell = _box_region(-tech.nwell_overhang_x, tech.nwell_box_y[0],
                        width + tech.nwell_overhang_x, tech.nwell_box_y[1])
    if not (ndiff & nwell).is_empty() or not (pdiff - nwell).is_empty():
        raise PostPassError(f'{name}: diffusion crosses the hd n-well edge at {tech.nwell_box_y[0]} nm')

    enclosure = tech.implant_enclosure_of_diff
    nsdm_top = max(ndiff.bbox().top + enclosure, tech.nsdm_bottom + tech.implant_min_width)
    psdm_bottom = min(pdiff.bbox().bottom - enclosure, tech.psdm_top - tech.implant_min_width)
    if not poly_licon.is_empty():
        clear = poly_licon.bbox().top + tech.psdm_to_poly_licon
        if clear > psdm_bottom:
            raise PostPassError(f'{name}: a poly contact lies within {tech.psdm_to_poly_licon} nm of psdm')
    if psdm_bottom - nsdm_top < tech.implant_min_width:
        nsdm_top = psdm_bottom
    nsdm = _box_region(0, tech.nsdm_bottom, width, nsdm_top)
    psdm = _box_region(0, psdm_bottom, width, tech.psdm_top)

    # lclayout knows a device by its CDL name without the leading M, in capitals.
    models = {device.name.lstrip('Mm').upper(): device.model for device in cell.devices}
    hvt_pfets = [t for t in layouter._transistor_layouts
                 if t.channel_type.name == 'PMOS' and models[t.name.upper()] in tech.hvt_models]
    all_pfets = [t for t in layouter._transistor_layouts if t.channel_type.name == 'PMOS']
    if hvt_pfets and len(hvt_pfets) != len(all_pfets):
        raise PostPassError(f'{name}: hvt and standard pfets in one row are not drawn yet')
    hvtp = db.Region()
    if hvt_pfets:
        hvtp_bottom = min(pdiff.bbox().bottom - tech.hvtp_enclosure_of_diff,
                          height - tech.hvtp_min_width)
        hvtp = _box_region(0, hvtp_bottom, width, height)

    npc = db.Region()
    if not poly_licon.is_empty():
        band = poly_licon.bbox().enlarged(tech.npc_enclosure_of_licon, tech.npc_enclosure_of_licon)
        if band.height() < tech.npc_min_width:
            band = band.enlarged(0, (tech.npc_min_width - band.height() + 1) // 2)
        npc = _box_region(0, band.bottom, width, band.top)

    # LAYERS
    put(tech.diff, (ndiff + pdiff).merged())
    put(tech.poly, poly)
    put(tech.licon1, licon)
    put(tech.li1, li1)
    put(tech.mcon, mcon)
    put(tech.met1, met1)
    put(tech.nwell, nwell)
    put(tech.nsdm, nsdm)
    put(tech.psdm, psdm)
    if not hvtp.is_empty():
        put(tech.hvtp, hvtp)
    if not npc.is_empty():
        put(tech.npc, npc)
    put(tech.areaid_sc, _box_region(0, 0, width, height))
    put(tech.pr_boundary, _box_region(0, 0, width, height))

    # PORTS
    labels = {}
    for shape in layouter.shapes[lc.l_metal1_label].each():
        if shape.is_text():
            labels[shape.text.string] = shape.text.trans.disp
    for port in cell.ports:
        if port in ('VGND', 'VPWR', 'VNB', 'VPB'):
            continue
        if port not in labels:
            raise PostPassError(f'{name}: lclayout gave no pin for port {port}')
        point = labels[port]
        pin = li1.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        if pin.is_empty():
            raise PostPassError(f'{name}: the label of {port} is not on li1')
        put(tech.li1_pin, pin)
        result.shapes(out.layer(*tech.li1_label)).insert(db.Text(port, point.x, point.y))

    middle = site // 2
    for port, y in (('VGND', 0), ('VPWR', height)):
        rail = _box_region(0, y - half, width, y + half)
        put(tech.met1_pin, rail)
        result.shapes(out.layer(*tech.met1_label)).insert(db.Text(port, middle, y))
        result.shapes(out.layer(*tech.li1_label)).insert(db.Text(port, middle, y))
    result.shapes(out.layer(*tech.nwell_label)).insert(db.Text('VPB', middle, height))
    result.shapes(out.layer(*tech.pwell_label)).insert(db.Text('VNB', middle, 0))
    return out


def write_gds(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = 'GDS2'
    options.gds2_write_timestamps = False
    partial = path.with_name(path.name + '.partial')
    layout.write(str(partial), options)
    partial.replace(path)
