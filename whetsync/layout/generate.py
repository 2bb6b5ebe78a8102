import argparse
import logging
import os
import sys
import tempfile
import time
from pathlib import Path

from whetsync import kit
from whetsync.cdl import CdlError, read_cdl
from whetsync.layout.draw import DrawError

DESCRIPTION = 'Place and route one hd row cell with lclayout, then finish it for the kit.'
ROOT = Path(__file__).resolve().parents[2]
TECH = ROOT / 'whetsync' / 'tech' / 'sky130_hd.py'
SUPPLIES = ('VGND', 'VNB', 'VPB', 'VPWR')


class LayoutError(Exception):
    pass


def write_lclayout_netlist(cell, path, tech):
    """Write the cell for lclayout, which knows only nmos and pmos and one supply pair."""
    body_of = {'VNB': 'VGND', 'VPB': 'VPWR'}
    ports = [p for p in cell.ports if p not in ('VNB', 'VPB')]
    lines = [f'.subckt {cell.name} ' + ' '.join(ports)]
    for device in cell.devices:
        if device.model not in tech.device_models:
            raise LayoutError(f'{cell.name}: no lclayout model for {device.model}')
        if device.m != 1:
            raise LayoutError(f'{cell.name}: {device.name} has m={device.m}; draw fingers as separate devices')
        model = tech.device_models[device.model]
        body = body_of.get(device.body, device.body)
        lines.append(f'M{device.name.lstrip("Mm")} {device.drain} {device.gate} {device.source} {body} '
                     f'{model} W={device.w:g}u L={device.l:g}u')
    lines.append('.ends')
    Path(path).write_text('\n'.join(lines) + '\n')


def make_layouter(tech):
    from klayout import db
    from lclayout import standalone
    from lclayout.graphrouter.hv_router import HVGraphRouter
    from lclayout.graphrouter.pathfinder import PathFinderGraphRouter
    from lclayout.graphrouter.signal_router import DijkstraRouter
    from lclayout.layout.layers import l_metal2
    from lclayout.place.meta_placer import MetaTransistorPlacer

    class RowLayout(standalone.LcLayout):
        # lclayout draws every supply layer at one width. hd wants a 0.17 um li1 rail under a
        # 0.48 um met1 rail, so the met1 rail is added here, before routing, to keep
        # signal met1 clear of it.
        def _05_draw_cell_template(self):
            super()._05_draw_cell_template()
            width = self._cell_width
            for y, net in ((0, self.GND_NET), (tech.unit_cell_height, self.SUPPLY_VOLTAGE_NET)):
                rail = db.Path([db.Point(0, y), db.Point(width, y)], round(kit.MET1_RAIL_WIDTH * 1000))
                self.shapes[l_metal2].insert(rail).set_property('net', net)

        # lclayout's router raises, rather than returning False, when a net's terminals are cut
        # off, and the placement loop then stops. Report it as a failed route so that the
        # next placement candidate is tried.
        def _06_route(self):
            try:
                return super()._06_route()
            except Exception as error:
                logging.getLogger(__name__).info('routing failed: %s', error)
                return False

        # hd cells are tapless. The row's tap cells tie the wells.
        def _08_2_insert_well_taps(self, vdd_net, gnd_net):
            pass

        def _08_03_connect_well_taps(self, gnd_net, vdd_net):
            pass

    router = HVGraphRouter(PathFinderGraphRouter(DijkstraRouter(), max_iterations=1000),
                           orientation_change_penalty=tech.orientation_change_penalty)
    layout = db.Layout()
    return RowLayout(tech=tech, layout=layout, placer=MetaTransistorPlacer(), router=router), layout


def run_lclayout(cell, netlist, placement, tech, candidates=1):
    from lclayout.lvs import lvs

    layouter, layout = make_layouter(tech)
    layouter._place_max_candidates = candidates
    try:
        top, _pins, _debug = layouter.create_cell_layout(cell.name, str(netlist), str(placement))
    except Exception as error:
        raise LayoutError(f'{cell.name}: lclayout gave no routed layout ({error})') from None

    reference = lvs.read_netlist_mos4_to_mos3(str(netlist))
    # KLayout's SPICE reader upper-cases circuit names.
    for circuit in [c for c in reference.each_circuit() if c.name.upper() != cell.name.upper()]:
        reference.remove(circuit)
    extracted = lvs.extract_netlist(layout, top)
    if not lvs.compare_netlist(extracted, reference):
        raise LayoutError(f'{cell.name}: lclayout output does not match its netlist')
    return layouter, layout, top


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument('cell')
    parser.add_argument('--cdl', required=True)
    parser.add_argument('--placement', required=True, help='committed placement file')
    parser.add_argument('--out', required=True, help='GDS to write')
    parser.add_argument('--new-placement', action='store_true',
                        help='let lclayout choose a placement and write it to --placement')
    parser.add_argument('--tech', default=str(TECH), help='lclayout technology file')
    parser.add_argument('--candidates', type=int, default=20,
                        help='placements that lclayout may try with --new-placement')
    args = parser.parse_args(argv)

    os.environ.setdefault('PYTHONHASHSEED', '0')
    if os.environ['PYTHONHASHSEED'] != '0':
        sys.exit('generate: run with PYTHONHASHSEED=0, so that lclayout gives the same layout')
    logging.basicConfig(level=logging.WARNING, format='%(name)s %(levelname)s: %(message)s')

    placement = Path(args.placement)
    if not placement.exists() and not args.new_placement:
        sys.exit(f'generate: placement file {placement} is missing (use --new-placement to make one)')
    if placement.exists() and args.new_placement:
        sys.exit(f'generate: {placement} exists; remove it first to choose a new placement')
    placement.parent.mkdir(parents=True, exist_ok=True)

    try:
        from lclayout import tech_util
    except ImportError:
        sys.exit('generate: lclayout is not installed (run make, which sets up .venv)')
    from whetsync.layout import postpass

    tech = tech_util.load_tech_file(args.tech)
    started = time.monotonic()
    try:
        cell = read_cdl(args.cdl, args.cell)
        with tempfile.TemporaryDirectory() as work:
            netlist = Path(work) / f'{args.cell}.sp'
            write_lclayout_netlist(cell, netlist, tech)
            layouter, layout, top = run_lclayout(cell, netlist, placement, tech,
                                                     args.candidates if args.new_placement else 1)
            finished = postpass.finish(layouter, layout, top, cell, tech)
        postpass.write_gds(finished, args.out)
    except (CdlError, DrawError, LayoutError, postpass.PostPassError) as error:
        sys.exit(f'generate: {error}')
    print(f'generate: {args.cell} in {time.monotonic() - started:.1f} s')


if __name__ == '__main__':
    main()
