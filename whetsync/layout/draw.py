from contextlib import contextmanager
from datetime import datetime
from pathlib import Path

import gdstk

from whetsync.kit import (  # noqa: F401
    NWELL, NWELL_LABEL, NWELL_PIN, PWELL_LABEL, PWELL_PIN, DIFF, POLY, LICON, LI1, LI1_LABEL,
    LI1_PIN, MCON, MET1, MET1_LABEL, MET1_PIN, HVTP, AREAID_SC, NSDM, PSDM, NPC, PR_BOUNDARY,
    SITE_WIDTH, ROW_HEIGHT, LI1_RAIL_WIDTH, MET1_RAIL_WIDTH, RAIL_MCON_X, NWELL_BOTTOM, NWELL_TOP,
    NWELL_OVERHANG, NSDM_BOTTOM, PSDM_TOP, HVTP_BOTTOM, NSDM_TOP_MAX, GATE_LENGTH, CUT, POLY_ENDCAP,
    POLY_SPACING, DIFF_SPACING, DIFF_LICON_ENCLOSURE, DIFF_LICON_END, LICON_TO_GATE,
    POLY_LICON_ENCLOSURE, POLY_LICON_END, POLY_LICON_TO_DIFF, POLY_LICON_TO_PSDM, NPC_ENCLOSURE,
    LI1_WIDTH, LI1_SPACING, LI1_LICON_END, IMPLANT_ENCLOSURE, NDIFF_TO_NWELL, NWELL_PDIFF_ENCLOSURE,
)

# Contact centre to gate centre for a contact beside a gate.
CONTACT_PITCH = CUT / 2 + LICON_TO_GATE + GATE_LENGTH / 2


class DrawError(Exception):
    pass


def _nm(value):
    return round(value * 1000)


class CellDrawing:
    def __init__(self, name, sites):
        self.name = name
        self.width = round(sites * SITE_WIDTH, 3)
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.poly_contacts = []
        self.low_vt_spans = []
        self.ndiff = []
        self.pdiff = []
        self.origin = 0.0
        self.sign = 1

    # PLACEMENT
    @contextmanager
    def placed(self, origin, mirror=False):
        """Draw a block with its own x from `origin`, running leftwards when mirrored."""
        saved = self.origin, self.sign
        self.origin, self.sign = saved[0] + saved[1] * origin, saved[1] * (-1 if mirror else 1)
        try:
            yield
        finally:
            self.origin, self.sign = saved

    def cell_x(self, x):
        return round(self.origin + self.sign * x, 4)

    # SHAPES
    def box(self, layer, x0, y0, x1, y1):
        """Draw a rectangle and return it in cell coordinates."""
        if _nm(x1) <= _nm(x0) or _nm(y1) <= _nm(y0):
            raise DrawError(f'{self.name}: empty box on {layer} at ({x0}, {y0}, {x1}, {y1})')
        x0, x1 = sorted((self.cell_x(x0), self.cell_x(x1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return x0, y0, x1, y1

    def polygon(self, layer, points):
        points = [(self.cell_x(x), y) for x, y in points]
        self.cell.add(gdstk.Polygon(points, layer=layer[0], datatype=layer[1]))

    def text(self, layer, string, x, y):
        self.cell.add(gdstk.Label(string, (self.cell_x(x), y), layer=layer[0], texttype=layer[1]))

    def li1(self, x0, y0, x1, y1):
        self.box(LI1, x0, y0, x1, y1)

    def met1(self, x0, y0, x1, y1):
        self.box(MET1, x0, y0, x1, y1)

    def poly(self, x0, y0, x1, y1):
        self.box(POLY, x0, y0, x1, y1)

    def cut(self, layer, x, y):
        return self.box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def low_vt(self, x0, x1):
        """Leave the hvtp band off between x0 and x1, where the p-devices are pfet_01v8."""
        self.low_vt_spans.append(tuple(sorted((self.cell_x(x0), self.cell_x(x1)))))

    # DEVICES
    def diff(self, x0, y0, x1, y1, channel):
        """Diffusion of one channel type; the implants and well are drawn around it later."""
        drawn = self.box(DIFF, x0, y0, x1, y1)
        (self.ndiff if channel == 'n' else self.pdiff).append(drawn)

    def column(self, x, n=None, p=None):
        """A gate column at x over an nfet, a pfet or both, each given as (bottom, width) of its diffusion.

        Each diffusion leaves room for a contact on both sides of the gate, so chained devices share
        the contact where their diffusions overlap.
        """
        reach = CONTACT_PITCH + CUT / 2 + DIFF_LICON_ENCLOSURE
        ends = []
        for channel, device in (('n', n), ('p', p)):
            if device is not None:
                bottom, width = device
                self.diff(x - reach, bottom, x + reach, bottom + width, channel)
                ends += [bottom, bottom + width]
        if not ends:
            raise DrawError(f'{self.name}: gate column at {x} um crosses no diffusion')
        self.poly(x - GATE_LENGTH / 2, min(ends) - POLY_ENDCAP, x + GATE_LENGTH / 2, max(ends) + POLY_ENDCAP)

    def diff_contact(self, x, y, along='y'):
        """Licon on diffusion with li1 over it, the li1 ending 0.08 past the cut along one axis."""
        self.cut(LICON, x, y)
        self._li1_over_cut(x, y, along)

    def poly_contact(self, x, y, along='y', li1_along='y'):
        """Poly pad, licon and li1, recorded for the npc band."""
        cut = self.cut(LICON, x, y)
        half = CUT / 2
        end_x = POLY_LICON_END if along == 'x' else POLY_LICON_ENCLOSURE
        end_y = POLY_LICON_END if along == 'y' else POLY_LICON_ENCLOSURE
        self.poly(x - half - end_x, y - half - end_y, x + half + end_x, y + half + end_y)
        self._li1_over_cut(x, y, li1_along)
        self.poly_contacts.append(cut)

    def _li1_over_cut(self, x, y, along):
        half = CUT / 2
        end_x = LI1_LICON_END if along == 'x' else 0
        end_y = LI1_LICON_END if along == 'y' else 0
        self.li1(x - half - end_x, y - half - end_y, x + half + end_x, y + half + end_y)

    def mcon(self, x, y):
        self.cut(MCON, x, y)

    # ROW
    def rails(self):
        for y in (0, ROW_HEIGHT):
            self.li1(0, y - LI1_RAIL_WIDTH / 2, self.width, y + LI1_RAIL_WIDTH / 2)
            self.met1(0, y - MET1_RAIL_WIDTH / 2, self.width, y + MET1_RAIL_WIDTH / 2)
            x = RAIL_MCON_X + CUT / 2
            while x + CUT / 2 <= self.width:
                self.mcon(x, y)
                x = round(x + SITE_WIDTH, 3)

    def wells_and_implants(self):
        """N-well, select implants, hvtp and the npc band, as bands across the whole cell."""
        if not self.ndiff or not self.pdiff:
            raise DrawError(f'{self.name}: both n and p diffusion are needed for the row layers')
        ndiff_top = max(box[3] for box in self.ndiff)
        pdiff_bottom = min(box[1] for box in self.pdiff)
        if _nm(ndiff_top) > _nm(NWELL_BOTTOM - NDIFF_TO_NWELL):
            raise DrawError(f'{self.name}: n diffusion at {ndiff_top} um is too close to the n-well')
        if _nm(pdiff_bottom) < _nm(NWELL_BOTTOM + NWELL_PDIFF_ENCLOSURE):
            raise DrawError(f'{self.name}: p diffusion at {pdiff_bottom} um is not inside the n-well')

        self.box(NWELL, -NWELL_OVERHANG, NWELL_BOTTOM, self.width + NWELL_OVERHANG, NWELL_TOP)
        nsdm_top = ndiff_top + IMPLANT_ENCLOSURE
        psdm_bottom = pdiff_bottom - IMPLANT_ENCLOSURE
        if self.poly_contacts:
            licon_top = max(box[3] for box in self.poly_contacts)
            if _nm(licon_top + POLY_LICON_TO_PSDM) > _nm(psdm_bottom):
                raise DrawError(f'{self.name}: a poly contact reaches {licon_top} um, within '
                                f'{POLY_LICON_TO_PSDM} um of psdm')
        if _nm(nsdm_top) > _nm(NSDM_TOP_MAX):
            raise DrawError(f'{self.name}: nsdm reaches {nsdm_top} um, above {NSDM_TOP_MAX} um')
        if _nm(nsdm_top) > _nm(psdm_bottom):
            raise DrawError(f'{self.name}: nsdm and psdm overlap')
        self.box(NSDM, 0, NSDM_BOTTOM, self.width, nsdm_top)
        self.box(PSDM, 0, psdm_bottom, self.width, PSDM_TOP)
        left = 0.0
        for x0, x1 in sorted(self.low_vt_spans) + [(self.width, self.width)]:
            if _nm(x0) > _nm(left):
                self.box(HVTP, left, HVTP_BOTTOM, x0, ROW_HEIGHT)
            left = max(left, x1)

        if self.poly_contacts:
            bottom = min(box[1] for box in self.poly_contacts) - NPC_ENCLOSURE
            top = max(box[3] for box in self.poly_contacts) + NPC_ENCLOSURE
            self.box(NPC, 0, bottom, self.width, top)

    def outline(self):
        self.box(PR_BOUNDARY, 0, 0, self.width, ROW_HEIGHT)
        self.box(AREAID_SC, 0, 0, self.width, ROW_HEIGHT)

    # PORTS
    def signal_pin(self, name, x0, y0, x1, y1):
        """A pin on li1: the li1 piece itself, its pin shape and a label at its centre."""
        self.li1(x0, y0, x1, y1)
        self.box(LI1_PIN, x0, y0, x1, y1)
        self.text(LI1_LABEL, name, round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3))

    def supply_pins(self):
        x = SITE_WIDTH / 2
        for name, y in (('VGND', 0), ('VPWR', ROW_HEIGHT)):
            self.box(MET1_PIN, 0, y - MET1_RAIL_WIDTH / 2, self.width, y + MET1_RAIL_WIDTH / 2)
            self.text(MET1_LABEL, name, x, y)
            self.text(LI1_LABEL, name, x, y)

        # Magic takes a body port only from a label over a pin shape, as in the hd GDS.
        self.text(NWELL_LABEL, 'VPB', x, ROW_HEIGHT)
        self.cut(NWELL_PIN, x, ROW_HEIGHT)
        self.text(PWELL_LABEL, 'VNB', x, 0)
        self.cut(PWELL_PIN, x, 0)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        # A fixed timestamp keeps two runs byte for byte the same.
        self.library.write_gds(str(path), timestamp=datetime(2000, 1, 1))
