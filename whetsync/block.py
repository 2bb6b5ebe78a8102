import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PREFIX = 'whs_'
KIT_PREFIX = 'sky130_fd_sc_hd__'
BUFFERED_PINS = {'CLK', 'RESET_B'}   # the clock tree and the resizer's buffers rename their nets
ROW_SITE = 'unithd'
ROW_HEIGHT_UM = 2.72
TURNS = {'R0': False, 'MY': False, 'MX': True, 'R180': True}   # True where bottom and top trade places
DECLARATIONS = {'input', 'output', 'inout', 'wire', 'reg', 'tri', 'supply0', 'supply1', 'assign'}
IDENTIFIER = re.compile(r'\\\S+|[A-Za-z_][\w$]*')
TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|(\\\S+|[A-Za-z_][\w$]*|\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+|.)",
                   re.S)


class BlockError(Exception):
    pass


# VERILOG
def tokens(text, source):
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise BlockError(f'{source}: can not read the text at character {position}')
        if match.group(1) is not None:
            found.append(match.group(1))
        position = match.end()
    return found


def net_name(parts):
    """A connection as one name: an escaped identifier loses its backslash."""
    text = ''.join(parts)
    return text[1:] if text.startswith('\\') else text


def instance_at(words, start, source):
    """(master, name, {pin: net}, index after the ';') of the instance statement at words[start]."""
    if start + 2 >= len(words) or words[start + 2] != '(' \
            or not all(IDENTIFIER.fullmatch(word) for word in words[start:start + 2]):
        raise BlockError(f'{source}: {" ".join(words[start:start + 4])} is no instance')
    master, name = words[start], net_name([words[start + 1]])
    pins = {}
    index = start + 3
    while True:
        if index >= len(words):
            raise BlockError(f'{source}: instance {name} has no end')
        word = words[index]
        if word == ')':
            break
        if word == ',':
            index += 1
            continue
        if word != '.' or index + 2 >= len(words) or words[index + 2] != '(':
            raise BlockError(f'{source}: instance {name}: connection by position or unreadable at {word!r}')
        pin = words[index + 1]
        depth, index, parts = 1, index + 3, []
        while depth:
            if index >= len(words):
                raise BlockError(f'{source}: instance {name}: pin {pin} has no closing parenthesis')
            word = words[index]
            depth += {'(': 1, ')': -1}.get(word, 0)
            if depth:
                parts.append(word)
            index += 1
        if pin in pins:
            raise BlockError(f'{source}: instance {name}: pin {pin} is connected twice')
        pins[pin] = net_name(parts) if parts else None
    if index + 1 >= len(words) or words[index + 1] != ';':
        raise BlockError(f'{source}: instance {name} does not end with a semicolon')
    return master, name, pins, index + 2


def rtl_instances(text, source='RTL'):
    """{name: (master, {pin: net})} of every whs_ cell that the RTL instantiates."""
    words = tokens(text, source)
    found = {}
    index = 0
    while index < len(words):
        word = words[index]
        if word.startswith(PREFIX) and index + 2 < len(words) and words[index + 2] == '(':
            master, name, pins, index = instance_at(words, index, source)
            if name in found:
                raise BlockError(f'{source}: instance {name} is declared twice')
            found[name] = (master, pins)
        else:
            index += 1
    if not found:
        raise BlockError(f'{source}: no {PREFIX} instance')
    return found


def netlist_instances(text, source='netlist'):
    """{name: (master, {pin: net})} of every instance of a flat structural netlist with one module.
    Any statement that is neither a declaration nor an instance makes it unreadable."""
    words = tokens(text, source)
    if words.count('module') != 1 or 'endmodule' not in words or words.index('module') != 0 \
            or words[-1] != 'endmodule':
        raise BlockError(f'{source}: not one module from module to endmodule')
    found = {}
    try:
        index = words.index(';') + 1
        while words[index] != 'endmodule':
            if words[index] in DECLARATIONS:
                end = words.index(';', index)
                if '(' in words[index:end]:
                    raise BlockError(f'{source}: a {words[index]} statement runs into an instance')
                index = end + 1
                continue
            master, name, pins, index = instance_at(words, index, source)
            if name in found:
                raise BlockError(f'{source}: instance {name} is declared twice')
            found[name] = (master, pins)
    except (ValueError, IndexError):
        raise BlockError(f'{source}: a statement with no semicolon')
    if not found:
        raise BlockError(f'{source}: no instance')
    return found


# INSTANCE CHECK
def buffer_inputs(routed):
    """{output net: input net} of every kit buffer, which is a kit cell with the pins A and X alone."""
    found = {}
    for master, pins in routed.values():
        if master.startswith(KIT_PREFIX) and set(pins) == {'A', 'X'} and pins['A'] and pins['X']:
            found[pins['X']] = pins['A']
    return found


def source_net(net, buffers):
    """The net that a chain of kit buffers leads back to from net."""
    seen = set()
    while net in buffers and net not in seen:
        seen.add(net)
        net = buffers[net]
    return net


def instance_problems(expected, routed):
    """One line for each whs_ instance of the RTL that the routed netlist lacks, holds as another
    master, or has moved to another net, and for each whs_ instance that the RTL does not have. A
    clock or reset pin may be on a net that kit buffers lead back to from the RTL's net."""
    buffers = buffer_inputs(routed)
    problems = []
    for name, (master, pins) in sorted(expected.items()):
        if name not in routed:
            problems.append(f'{name}: missing; the RTL has a {master}')
            continue
        routed_master, routed_pins = routed[name]
        if routed_master != master:
            problems.append(f'{name}: a {routed_master}; the RTL has a {master}')
            continue
        for pin, net in sorted(pins.items()):
            routed_net = routed_pins.get(pin)
            if pin in BUFFERED_PINS and routed_net:
                if source_net(routed_net, buffers) != net:
                    problems.append(f'{name}/{pin}: on {routed_net}, which no chain of kit buffers '
                                    f'leads back to {net}')
            elif routed_net != net:
                problems.append(f'{name}/{pin}: on {routed_net or "no net"}; the RTL has {net}')
    for name, (master, _) in sorted(routed.items()):
        if master.startswith(PREFIX) and name not in expected:
            problems.append(f'{name}: a {master} that the RTL does not have')
    return problems


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BlockError(f'{what} {path}: {error.strerror}')


def instances_main(args):
    expected = rtl_instances(read_text(args.rtl, 'RTL'), str(args.rtl))
    routed = netlist_instances(read_text(args.netlist, 'netlist'), str(args.netlist))
    problems = instance_problems(expected, routed)
    lines = [f'{name} {master}' for name, (master, _) in sorted(expected.items())]
    if problems:
        lines = [f'FAIL {line}' for line in problems]
    else:
        lines.append(f'PASS all {len(expected)} whs_ instances of the RTL are in the routed netlist, '
                     'by name, master and nets')
    Path(args.out).write_text('\n'.join(lines) + '\n')
    print('\n'.join(f'instances: {line}' for line in lines if line.startswith(('PASS', 'FAIL'))))
    return 1 if problems else 0


# LAYOUT DUMP
RESET_CELL = 'whs_sync2r_1'
RESET_SLEW_LIMIT_NS = 1.5     # the RESET_B slew of its recovery and removal in our Liberty


def read_layout(text, source='layout'):
    """The database's units, die, core, rows, whs_ instances, slacks and RESET_B slews, from what
    block_layout.tcl writes."""
    layout = {'rows': [], 'instances': [], 'slack_ns': {}, 'reset_slew_ns': {}}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            kind = fields[0]
            if kind == 'dbu' and len(fields) == 2:
                layout['dbu'] = int(fields[1])
            elif kind in ('die', 'core') and len(fields) == 5:
                layout[kind] = tuple(int(value) for value in fields[1:])
            elif kind == 'row' and len(fields) == 8:
                layout['rows'].append({'name': fields[1], 'site': fields[2], 'orient': fields[3],
                                       'box': tuple(int(value) for value in fields[4:])})
            elif kind == 'slack' and len(fields) == 3 and fields[1] in ('setup', 'hold'):
                layout['slack_ns'][fields[1]] = float(fields[2])
            elif kind == 'slew' and len(fields) == 4 and fields[2] == 'RESET_B' \
                    and fields[1] not in layout['reset_slew_ns']:
                slew = float(fields[3])
                if not 0 < slew < float('inf'):     # zero where OpenSTA found no driver
                    raise ValueError
                layout['reset_slew_ns'][fields[1]] = slew
            elif kind == 'inst' and len(fields) == 8:
                layout['instances'].append({'name': fields[1], 'master': fields[2], 'orient': fields[3],
                                            'box': tuple(int(value) for value in fields[4:])})
            else:
                raise ValueError
        except ValueError:
            raise BlockError(f'{source} line {number}: can not read {line.strip()!r}')
    for key in ('dbu', 'die', 'core'):
        if key not in layout:
            raise BlockError(f'{source}: no {key} line')
    for check in ('setup', 'hold'):
        if check not in layout['slack_ns']:
            raise BlockError(f'{source}: no {check} slack')
    if not any(row['site'] == ROW_SITE for row in layout['rows']):
        raise BlockError(f'{source}: no {ROW_SITE} row')

    # RESET_B SLEWS
    cleared = {instance['name'] for instance in layout['instances'] if instance['master'] == RESET_CELL}
    if not cleared:
        raise BlockError(f'{source}: no {RESET_CELL}, so no RESET_B slew to judge')
    unlisted = sorted(cleared - set(layout['reset_slew_ns']))
    if unlisted:
        raise BlockError(f'{source}: no RESET_B slew of {", ".join(unlisted)}')
    strangers = sorted(set(layout['reset_slew_ns']) - cleared)
    if strangers:
        raise BlockError(f'{source}: a RESET_B slew of {", ".join(strangers)}, which is no listed {RESET_CELL}')
    return layout


# RAILS
def block_rails(rows, height):
    """{y: net} of the rails along the edges of the hd rows, where an R0 row has VGND at its bottom."""
    rails = {}
    for row in rows:
        if row['site'] != ROW_SITE:
            continue
        bottom = row['box'][1]
        if row['box'][3] - bottom != height:
            raise BlockError(f'row {row["name"]} is {row["box"][3] - bottom} units high, not {height}')
        if row['orient'] not in ('R0', 'MX'):
            raise BlockError(f'row {row["name"]} is turned {row["orient"]}')
        low, high = ('VPWR', 'VGND') if row['orient'] == 'MX' else ('VGND', 'VPWR')
        for y, net in ((bottom, low), (bottom + height, high)):
            if rails.setdefault(y, net) != net:
                raise BlockError(f'rows meet at y = {y} with VGND against VPWR')
    return rails


def cell_rails(instance, height):
    """[(y, net)] of an instance's rails from bottom to top: VGND and VPWR in turn from VGND, and
    from VPWR where it is flipped about x."""
    xmin, ymin, xmax, ymax = instance['box']
    rows, rest = divmod(ymax - ymin, height)
    if rest or not rows:
        raise BlockError(f'{instance["name"]} is {ymax - ymin} units high, not a whole number of rows')
    first = 1 if TURNS[instance['orient']] and rows % 2 else 0
    return [(ymin + k * height, ('VGND', 'VPWR')[(k + first) % 2]) for k in range(rows + 1)]


def rail_problems(layout):
    """One line for each whs_ instance that is turned, off its rows, or has a rail on one of the
    other net."""
    height = round(ROW_HEIGHT_UM * layout['dbu'])
    rails = block_rails(layout['rows'], height)
    spans = {}
    for row in layout['rows']:
        if row['site'] == ROW_SITE:
            spans.setdefault(row['box'][1], []).append((row['box'][0], row['box'][2]))
    problems = []
    for instance in layout['instances']:
        name = instance['name']
        if instance['orient'] not in TURNS:
            problems.append(f'{name}: turned {instance["orient"]}')
            continue
        xmin, ymin, xmax, ymax = instance['box']
        on_rows = all(any(left <= xmin and xmax <= right for left, right in spans.get(y, []))
                      for y in range(ymin, ymax, height))
        if not on_rows:
            problems.append(f'{name}: off the rows at ({xmin}, {ymin})')
            continue
        for y, net in cell_rails(instance, height):
            if rails.get(y) != net:
                problems.append(f'{name}: its {net} faces {rails.get(y)} at y = {y / layout["dbu"]:.2f} um')
    return problems


# BLOCK REPORT
METRICS = {
    'die_um2': ('6_report.json', 'finish__design__die__area'),
    'core_um2': ('6_report.json', 'finish__design__core__area'),
    'utilisation': ('6_report.json', 'finish__design__instance__utilization'),
    'setup_ns': ('6_report.json', 'finish__timing__setup__ws'),
    'hold_ns': ('6_report.json', 'finish__timing__hold__ws'),
    'wire_um': ('5_2_route.json', 'detailedroute__route__wirelength'),
    'antenna_nets': ('5_2_route.json', 'detailedroute__antenna__violating__nets'),
}
AREA_TOLERANCE_UM2 = 0.01
SLACK_TOLERANCE_NS = 0.001


def read_metrics(logs):
    """The block's figures from the flow's metrics files."""
    files, figures = {}, {}
    for figure, (name, key) in METRICS.items():
        if name not in files:
            try:
                files[name] = json.loads(read_text(Path(logs) / name, 'metrics'))
            except json.JSONDecodeError as error:
                raise BlockError(f'metrics {Path(logs) / name}: not JSON ({error.msg})')
        value = files[name].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BlockError(f'metrics {Path(logs) / name}: no number under {key}')
        figures[figure] = float(value)
    return figures


def box_area(box, dbu):
    return (box[2] - box[0]) * (box[3] - box[1]) / dbu ** 2


def block_report(figures, layout, cells):
    """The report's lines, and its problems: a misplaced whs_ instance, an area of the flow's
    metrics that the database does not give, a slack that OpenSTA does not give, or a RESET_B slew
    above the one at which the cell's recovery and removal are characterised."""
    problems = []
    for key in ('die', 'core'):
        area = box_area(layout[key], layout['dbu'])
        if abs(area - figures[f'{key}_um2']) > AREA_TOLERANCE_UM2:
            problems.append(f'the {key} is {area:.2f} um2 in the database and {figures[f"{key}_um2"]:.2f} um2 '
                            'in the flow\'s metrics')
    for check in ('setup', 'hold'):
        ours, flows = layout['slack_ns'][check], figures[f'{check}_ns']
        if abs(ours - flows) > SLACK_TOLERANCE_NS:
            problems.append(f'the worst {check} slack is {ours:.4f} ns by OpenSTA on the routed block and '
                            f'{flows:.4f} ns in the flow\'s metrics')
    slews = layout['reset_slew_ns']
    for name, slew in sorted(slews.items()):
        if slew > RESET_SLEW_LIMIT_NS:
            problems.append(f'the RESET_B slew of {name} is {slew:.4f} ns by OpenSTA on the routed block, '
                            f'above the {RESET_SLEW_LIMIT_NS} ns of its recovery and removal')
    worst = max(slews, key=slews.get)
    rails = rail_problems(layout)
    counts = {cell: 0 for cell in cells}
    for instance in layout['instances']:
        counts[instance['master']] = counts.get(instance['master'], 0) + 1
    die = layout['die']
    width, height = ((die[2] - die[0]) / layout['dbu'], (die[3] - die[1]) / layout['dbu'])
    lines = [
        '## The 16-input block', '',
        'Placed and routed by OpenROAD-flow-scripts on sky130hd with our LEF, typical Liberty and GDS '
        '(`make`, results in build/block). The slacks are the flow\'s final report at tt with OpenRCX '
        'parasitics, and a second OpenSTA run on the routed block gave the same within 1 ps. The '
        f'RESET_B slews are from the second run, and the report fails where one at a {RESET_CELL} is '
        f'above {RESET_SLEW_LIMIT_NS} ns, the slew at which its recovery and removal are taken.', '',
        '| figure | value |', '|---|---|',
        f'| die area | {figures["die_um2"]:.2f} um2 ({width:.2f} by {height:.2f} um) |',
        f'| core area | {figures["core_um2"]:.2f} um2 |',
        f'| utilisation of the core | {100 * figures["utilisation"]:.1f}% |',
        f'| worst setup slack at tt | {figures["setup_ns"]:.3f} ns |',
        f'| worst hold slack at tt | {figures["hold_ns"]:.3f} ns |',
        f'| worst RESET_B slew at a {RESET_CELL} at tt | {slews[worst]:.3f} ns ({worst}) |',
        f'| total wire length | {figures["wire_um"]:.0f} um |',
        f'| nets with an antenna violation, by the flow\'s check after routing | {figures["antenna_nets"]:.0f} |',
        '', '| cell | instances |', '|---|---|',
    ]
    lines += [f'| {cell} | {count} |' for cell, count in sorted(counts.items())]
    lines.append('')
    if rails:
        lines += ['Instances off their rows, turned, or with a rail against one of the other net:', '']
        lines += [f'- {line}' for line in rails]
    else:
        lines.append(f'Each of the {len(layout["instances"])} whs_ instances lies on its rows, '
                     'with VGND and VPWR on rails of the same nets.')
    return lines, problems + rails


def library_cells(lef_dir):
    return sorted(path.stem for path in Path(lef_dir).glob(f'{PREFIX}*_[0-9].lef'))


def report_main(args):
    figures = read_metrics(args.logs)
    layout = read_layout(read_text(args.layout, 'layout'), str(args.layout))
    cells = library_cells(args.lef_dir)
    if not cells:
        raise BlockError(f'no {PREFIX} LEF in {args.lef_dir}')
    lines, problems = block_report(figures, layout, cells)
    Path(args.out).write_text('\n'.join(lines) + '\n')
    for line in problems:
        print(f'block report: {line}')
    return 1 if problems else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description='Checks and report of the routed 16-input block.')
    commands = parser.add_subparsers(dest='command', required=True)
    instances = commands.add_parser('instances', help='every whs_ instance of the RTL in the routed netlist')
    instances.add_argument('--rtl', type=Path, default=ROOT / 'block' / 'whetsync_block.v')
    instances.add_argument('--netlist', type=Path, required=True)
    instances.add_argument('--out', type=Path, required=True)
    report = commands.add_parser('report', help='the block report, and the rails of every whs_ instance')
    report.add_argument('--logs', type=Path, required=True)
    report.add_argument('--layout', type=Path, required=True)
    report.add_argument('--lef-dir', type=Path, default=ROOT / 'lef')
    report.add_argument('--out', type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        return instances_main(args) if args.command == 'instances' else report_main(args)
    except BlockError as error:
        print(f'block: {error}', file=sys.stderr)
        return 1


if __name__ == '__main__':
    sys.exit(main())
