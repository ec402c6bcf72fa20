import math
import os
import re
import sys
from collections import Counter
from itertools import zip_longest

import klayout.db as db

KLAYOUT_TECH = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
sys.path += [os.path.join(KLAYOUT_TECH, 'python'),
             os.path.join(KLAYOUT_TECH, 'python', 'pycell4klayout-api', 'source', 'python')]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Metal2': (10, 0), 'Metal3': (30, 0),
    'Metal4': (50, 0), 'Metal5': (67, 0), 'TopMetal1': (126, 0), 'Via2': (29, 0),
    'NWell': (31, 0), 'ThickGateOx': (44, 0), 'PolyRes': (128, 0),
}
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1', 'TopMetal2']
SUPPLIES = ('avdd', 'vss')
MODELS = ('sg13_hv_nmos', 'sg13_hv_pmos', 'sg13_lv_nmos', 'sg13_lv_pmos', 'rppd', 'cap_cmim')
PCELLS = {'sg13_hv_nmos': 'nmosHV', 'sg13_hv_pmos': 'pmosHV', 'sg13_lv_nmos': 'nmos', 'sg13_lv_pmos': 'pmos'}

# sizes in um
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
SPINE_WIDTH = 0.4
SUPPLY_WIDTH = 1.0
SPINE_GAP = 0.6
UNIT_GAP = 0.6
ROW_GAP = 1.5
ROW_LENGTH = 30.0
RESISTOR_UNIT = 15.0
TIE_REACH = 18.0
CAP_GAP = 2.0
CAP_STRAP = 6.0
BLOCK_GAP = 6.0
BAND_GAP = 2.0
LANE_PITCH = 0.8
RISER_SPACE = 0.5
RAIL_WIDTH = 0.6
EXIT = 1.0

# Metal4 heights of the supply rails in every band, so that bands placed in a line join their rails
RAILS = {'vss': 0.8, 'avdd': 2.0, 'dvdd': 3.2}

# logic strip, left to right, with room kept after it for one shifter of each trim bit
STRIP = ['xls2', 'xls1', 'gates', 'xls3']
STRIP_SLOTS = 8
STRIP_GAP = 3.0
CHANNEL_PITCH = 0.7
PIN_DEPTH = 1.0
EDGE = 0.2
WEST = ('in', 'vmid', 'ibias')
EAST = ('lp', 'bp', 'hp')

# filter nets, never on neighbouring bus lanes
SIGNALS = ('in', 'hp', 'bp', 'lp', 'bpz', 'lpz', 'x2')

# channel tracks of the filter pins as (metal, level), with a VSS shield between HP and LP and over BP;
# IN runs alone on Metal5, the farthest from the substrate
CHANNEL = {'in': ('Metal5', 0), 'hp': ('Metal4', 0), 'bp': ('Metal2', 1), 'lp': ('Metal4', 2)}
SHIELD = ('Metal4', 1)

PINS = {
    'in': ('INPUT', 'ANALOG'), 'vmid': ('INPUT', 'ANALOG'), 'ibias': ('INPUT', 'ANALOG'),
    'lp': ('OUTPUT', 'ANALOG'), 'bp': ('OUTPUT', 'ANALOG'), 'hp': ('OUTPUT', 'ANALOG'),
    'avdd': ('INOUT', 'POWER'), 'dvdd': ('INOUT', 'POWER'), 'vss': ('INOUT', 'GROUND'),
    'enable': ('INPUT', 'SIGNAL'), 'boost': ('INPUT', 'SIGNAL'), 'hold': ('INPUT', 'SIGNAL'),
    'enable_rb': ('OUTPUT', 'SIGNAL'), 'hold_rb': ('OUTPUT', 'SIGNAL'),
}
PIN_METALS = ['Metal3', 'Metal4']
LEF_METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1']

# each column bottom to top, where a+b interdigitates two devices, four joined devices make a quad,
# joined resistors are interleaved between dummies and a capacitor takes the right column's width;
# devices not named get rows of their own kind and body, NMOS left, PMOS right, resistors on the lower side
ROWS = {
    'ddcc': {
        'left': ['xm14+xm17 xm10 xm12 xm21', 'xm1+xm2+xm4+xm5', 'xrs1+xrs2 xr3a+xr3b xr6a+xr6b', 'xm3a+xm3b',
                 'xm6a+xm6b'],
        'right': ['xr13+xr15 xr14+xr17 xr12', 'xm13+xm15', 'xcc', 'xm11', 'xm9 xm19 xm20 xm22 xm23 xm24 xm25', 'xm7+xm8',
                  'xr7+xr8 xr9'],
    },
    'bias': {
        'left': ['xm1+xm3+xm12', 'xr1+xr3+xr12', 'xm2+xm4+xm13', 'xr7+xr24 xr11'],
        'right': ['xm5+xm9+xm19', 'xr5+xr9+xr19', 'xr6+xr21 xr14 xr16'],
    },
    'resistors': {'left': ['xr1+xr2']},
    # bands, left to right
    'lshift': {'band': ['xmn0', 'xmp0', 'xmn1 xmn2 xmn5', 'xmn3 xmn4', 'xmp1 xmp2', 'xmp3 xmp4']},
    'gates': {'band': ['xmn1', 'xmp1', 'xmp2 xmp3', 'xmn2 xmn3']},
}
# an interdigitated pair with more fingers than this takes two rows in common centroid
ROW_FINGERS = 16


# netlist

def read_subckt(name):
    with open(os.path.join(ROOT, 'spice', f'{name}.sp')) as deck:
        lines = [line.split('*')[0].split() for line in deck.read().replace('\n+', ' ').splitlines()]
    start = next(k for k, words in enumerate(lines) if [word.lower() for word in words[:2]] == ['.subckt', name])
    devices = {}
    for words in lines[start + 1:]:
        if words and words[0].lower() == '.ends':
            break
        if not words:
            continue
        if words[0][0].lower() != 'x':
            raise SystemExit(f'{name}: no layout for {words[0]}')
        nodes = [word.lower() for word in words[1:] if '=' not in word]
        values = dict(word.lower().split('=') for word in words[1:] if '=' in word)
        devices[words[0].lower()] = {
            'name': words[0].lower(), 'model': nodes.pop(), 'nodes': nodes, 'ng': int(values.get('ng', '1')),
            'w': microns(values.get('w', '0')), 'l': microns(values.get('l', '0'))}
    return lines[start][2:], devices


def microns(value):
    number, suffix = re.fullmatch(r'([0-9.e+-]+)([a-z]*)', value).groups()
    return float(number) * {'u': 1.0, 'n': 1e-3, 'm': 1e3, '': 1e6}[suffix[:1]]


def grid(value):
    return round(value / 0.005) * 0.005


def size(value):
    return f'{round(value, 3):g}u'


# drawing

def layer(layout, name):
    metal, _, pin = name.partition('.')
    return layout.layer(LAYERS[metal][0], 2 if pin else LAYERS[metal][1])


def pcell(layout, name, **params):
    cell = layout.create_cell(name, 'SG13_dev', params)
    if cell is None or cell.bbox().empty():
        raise SystemExit(f'PCell {name} {params} was not drawn')
    return cell


def place(cell, child, x, y, rotation=0):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, False, x, y)))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, name, x1, y1, x2, y2, width):
    x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
    box(cell, name, min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def via(cell, x, y, bottom, top, columns=1, rows=1):
    stack = pcell(cell.layout(), 'via_stack', b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
    place(cell, stack, x, y)

    # a single cut leaves the inner Metal3 and Metal4 pads under their minimum area
    for metal in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        if metal in ('Metal3', 'Metal4'):
            box(cell, metal, x - 0.2 * columns, y - 0.2 * rows, x + 0.2 * columns, y + 0.2 * rows)


def label(cell, metal, text, x, y):
    box(cell, metal + '.pin', x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.shapes(layer(cell.layout(), metal + '.pin')).insert(db.DText(text, x, y))


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), name)))


def shapes(cell, name):
    return sorted((polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region(cell, name).merged().each()),
                  key=lambda found: (found.left, found.bottom))


def extent(cell, name):
    return region(cell, name).bbox().to_dtype(cell.layout().dbu)


# row units

def unit(device, ng, nets=None):
    d, g, s, body = nets or device['nodes'][:4]
    return {'kind': PCELLS[device['model']], 'finger': device['w'] / device['ng'], 'l': device['l'], 'ng': ng,
            'bottom': [d if k % 2 else s for k in range(ng + 1)], 'top': g, 'body': body}


def dummy(device):
    rail = 'vss' if device['model'].endswith('nmos') else device['nodes'][3]
    return unit(device, 1, [rail] * 4)


def halves(device):
    if device['ng'] == 1:
        half = dict(device, w=device['w'] / 2)
        return unit(half, 1), unit(half, 1)
    return unit(device, device['ng'] // 2), unit(device, device['ng'] - device['ng'] // 2)


def interdigitated(first, second):
    order = []
    for k in range(max(first['ng'], second['ng'])):
        order += [device for device in ((first, second) if k % 2 == 0 else (second, first)) if k < device['ng']]
    if len(order) <= ROW_FINGERS or first['ng'] != second['ng'] or first['ng'] % 2:
        return [[unit(device, 1) for device in order]]
    half = len(order) // 2
    return [[unit(device, 1) for device in order[:half]], [unit(device, 1) for device in order[half:]]]


def centroid(devices):
    # halves mirrored about the centre, and single fingers paired across it, between dummies
    counts = [device['ng'] // 2 for device in devices]
    left = []
    while any(counts):
        for k, device in enumerate(devices):
            if counts[k]:
                left.append(device)
                counts[k] -= 1
    odd = [device for device in devices if device['ng'] % 2]
    middle = [odd.pop(0)] if len(odd) % 2 else []
    order = left + odd[0::2] + middle + odd[1::2][::-1] + left[::-1]
    end = dummy(devices[0])
    return [end] + [unit(device, 1) for device in order] + [end]


def quad(devices):
    split = [halves(device) for device in devices]
    end = dummy(devices[0])
    return [[end] + [pair[1] for pair in reversed(split)] + [end], [end] + [pair[0] for pair in split] + [end]]


def pieces(device):
    count = max(1, math.ceil(device['l'] / RESISTOR_UNIT))
    nets = [device['nodes'][0]] + [f'{device["name"]}_{k}' for k in range(1, count)] + [device['nodes'][1]]
    return [{'kind': 'rppd', 'w': device['w'], 'l': grid(device['l'] / count), 'ends': nets[k:k + 2], 'body': None}
            for k in range(count)]


def members(devices, token):
    return [devices[name] for name in sorted(devices) if name == token or re.fullmatch(token + '[a-z]', name)]


def rows_of(devices, plan):
    rows, placed = [], set()
    for side, lines in plan.items():
        for line in lines:
            row = []
            for token in line.split():
                group = [found for found in (members(devices, name) for name in token.split('+')) if found]
                placed.update(device['name'] for found in group for device in found)
                if not group:
                    continue
                if group[0][0]['model'] == 'cap_cmim':
                    rows.append((side, group[0][0]))
                elif group[0][0]['model'] == 'rppd':
                    chains = [[piece for device in found for piece in pieces(device)] for found in group]
                    ends = [dict(chains[0][0], ends=['vss', 'vss'])] if len(chains) > 1 else []
                    row += ends + [piece for pair in zip_longest(*chains) for piece in pair if piece] + ends
                elif len(group) == 4:
                    rows += [(side, half) for half in quad([found[0] for found in group])]
                elif len(group) == 2:
                    split = interdigitated(group[0][0], group[1][0])
                    row += split[0]
                    rows += [(side, half) for half in split[1:]]
                elif len(group) > 2:
                    # a copy of another finger or length than its diode stands beside the group
                    first = group[0][0]
                    matched = [found[0] for found in group if (found[0]['w'] / found[0]['ng'], found[0]['l'])
                               == (first['w'] / first['ng'], first['l'])]
                    row += centroid(matched) + [unit(found[0], found[0]['ng']) for found in group
                                                if found[0] not in matched]
                else:
                    row += [unit(found[0], found[0]['ng']) for found in group]
            if row:
                rows.append((side, row))

    # a PMOS whose body is not AVDD gets rows of its own, since its well carries its body net
    def body(device):
        return device['nodes'][3] if device['model'] in PCELLS else None

    kinds = [(model, net) for model in MODELS[:-1] for net in dict.fromkeys(
        body(device) for device in devices.values() if device['model'] == model)]
    for model, net in kinds:
        row, length = [], 0.0
        for device in devices.values():
            if device['model'] != model or body(device) != net or device['name'] in placed:
                continue
            units = pieces(device) if model == 'rppd' else [unit(device, device['ng'])]
            span = len(units) * (device['w'] + 1.0) if model == 'rppd' else device['ng'] * (device['l'] + 0.4) + 1.5
            if row and length + span > ROW_LENGTH:
                rows.append((None, row))
                row, length = [], 0.0
            row += units
            length += span
        if row:
            rows.append((None, row))
    rows += [(None, device) for device in devices.values() if device['model'] == 'cap_cmim' and device['name'] not in placed]
    return rows


def draw_row(layout, name, units, least=0.0, compact=False):
    cell = layout.create_cell(name)
    kind, body = units[0]['kind'], units[0]['body']
    sides = {}
    for item in units:
        if item['kind'] != kind or item['body'] != body:
            raise SystemExit(f'{name}: {kind} on {body} and {item["kind"]} on {item["body"]} in one row')
        if kind == 'rppd':
            # series units turn so that each shared end lies on one side
            first, second = item['ends']
            if sides.get(first) == 'top' or sides.get(second) == 'bottom':
                first, second = second, first
            sides.setdefault(first, 'bottom')
            sides.setdefault(second, 'top')
            item.update(bottom=[first], top=second)
            item['cell'] = pcell(layout, 'rppd', w=size(item['w']), l=size(item['l']), b='0')
        else:
            item['cell'] = pcell(layout, kind, w=size(item['finger'] * item['ng']), l=size(item['l']),
                                 ng=str(item['ng']))
    bottom_nets = list(dict.fromkeys(net for item in units for net in item['bottom']))
    top_nets = list(dict.fromkeys(item['top'] for item in units))

    # lower tracks
    pmos = kind.startswith('pmos')
    y = (1.9 if compact else 4.1) if pmos else 1.0
    bottom_y = {net: y + 0.9 + TRACK_PITCH * k for k, net in enumerate(bottom_nets)}
    active = y + 0.9 + TRACK_PITCH * (len(bottom_nets) - 1) + 1.0

    x, reach, terminals = 0.0, 0.0, []
    for item in units:
        child = item['cell']
        x -= child.dbbox().left
        if kind == 'rppd':
            y0 = active + 0.7 - extent(child, 'PolyRes').bottom
            place(cell, child, x, y0)
            low, high = sorted(shapes(child, 'Metal1'), key=lambda head: head.bottom)
            terminals += [(item['bottom'][0], x + low.center().x, y0 + low.center().y, False),
                          (item['top'], x + high.center().x, y0 + high.center().y, True)]
            reach = max(reach, y0 + child.dbbox().top - active)
        else:
            place(cell, child, x, active)
            top = active + extent(child, 'Activ').height()
            for net, strip in zip(item['bottom'], shapes(child, 'Metal1')):
                terminals.append((net, x + strip.center().x, active + 0.1, False))

            # gate strap
            fingers = [x + finger.center().x for finger in shapes(child, 'GatPoly')]
            half = item['l'] / 2
            cover = max(half, 0.15)
            box(cell, 'GatPoly', fingers[0] - cover, top + 0.1, fingers[-1] + cover, top + 0.6)
            for centre in fingers:
                box(cell, 'Cont', centre - 0.08, top + 0.32, centre + 0.08, top + 0.48)
            box(cell, 'Metal1', min(fingers[0] - 0.3, fingers[0] - half), top + 0.25,
                max(fingers[-1] + 0.3, fingers[-1] + half), top + 0.55)
            terminals.append((item['top'], fingers[len(fingers) // 2], top + 0.4, True))
            reach = max(reach, top + 0.6 - active)
        x += child.dbbox().right + UNIT_GAP
    length = max(x - UNIT_GAP + 0.5, least)

    top_y = {net: active + reach + 0.6 + TRACK_PITCH * k for k, net in enumerate(top_nets)}
    row_top = active + reach + 0.6 + TRACK_PITCH * (len(top_nets) - 1) + 1.0
    spans = {}
    for net, xs, ys, upper in terminals:
        track = top_y[net] if upper else bottom_y[net]
        if upper:
            wire(cell, 'Metal1', xs, ys, xs, track, 0.3)
        else:
            box(cell, 'Metal1', xs - 0.08, track, xs + 0.08, ys)
        via(cell, xs, track, 'Metal1', 'Metal2')
        spans.setdefault((net, track), []).append(xs)
    tracks = [(net, track, min(xs), max(xs), TRACK_WIDTH) for (net, track), xs in spans.items()]

    # ties
    ties = [('ptap1', 'vss', 0.0)]
    if pmos and compact:
        # a PMOS row of a band is short enough for one well tie and needs no substrate tie
        ties = [('ntap1', body, 0.9)]
        box(cell, 'NWell', -1.0, 0.0, length + 1.0, row_top)
    elif pmos:
        ties += [('ntap1', body, 3.1), ('ntap1', body, row_top - 0.1)]
        row_top += 1.9
        box(cell, 'NWell', -1.0, 2.2, length + 1.0, row_top)
    elif kind.startswith('nmos') and active + reach - 1.6 > TIE_REACH:
        ties.append(('ptap1', 'vss', row_top - 0.1))
        row_top += 0.9
    for tie, net, y0 in ties:
        place(cell, pcell(layout, tie, w='1u', l=size(length)), length, y0, rotation=1)
        for k in range(int((length - 1.5) // 3.0) + 1):
            via(cell, 1.0 + 3.0 * k, y0 + 0.5, 'Metal1', 'Metal2')
        tracks.append((net, y0 + 0.5, 0.5, length - 0.5, 0.5))
    if kind.endswith('HV'):
        box(cell, 'ThickGateOx', -1.5, -ROW_GAP / 2, length + 1.5, row_top + ROW_GAP / 2)
    return cell, row_top, tracks, kind


# blocks

def draw_block(layout, name, ports, devices):
    for device in devices.values():
        if device['model'] not in MODELS:
            raise SystemExit(f'{name}: no layout for {device["name"]} ({device["model"]})')
        if device['model'].endswith('nmos') and device['nodes'][3] != 'vss':
            raise SystemExit(f'{name}: {device["name"]} has its body on {device["nodes"][3]}')
    caps = [device for device in devices.values() if device['model'] == 'cap_cmim']
    pins = [port.lower() for port in ports]

    # planned rows in their column, NMOS left, PMOS right, other resistors on the lower side
    entries = rows_of(devices, ROWS.get(name, {}))
    heights = {True: 0.0, False: 0.0}
    stacked = sum(device['l'] + 4.0 for side, device in entries if side is None and isinstance(device, dict))
    placed, mims = [], []
    for k, (side, entry) in enumerate(entries):
        if isinstance(entry, dict):
            if side == 'left':
                raise SystemExit(f'{name}: {entry["name"]} must stand in the right column')
            mims.append((entry, heights[False]))
            heights[False] += entry['l'] + 4.0
            stacked -= entry['l'] + 4.0 if side is None else 0.0
            continue
        row, top, row_tracks, kind = draw_row(layout, f'{name}_row{k}', entry)
        if side:
            mirrored = side == 'left'
        else:
            mirrored = kind.startswith('nmos') or kind == 'rppd' and heights[True] <= heights[False] + stacked
        placed.append((row, heights[mirrored], row_tracks, mirrored))
        heights[mirrored] += top + ROW_GAP

    # spines, left nets first
    count = Counter(net for *_, row_tracks, _ in placed for net, *_ in row_tracks)
    side = {}
    for *_, row_tracks, mirrored in placed:
        for net, *_ in row_tracks:
            side.setdefault(net, set()).add(mirrored)
    for device in caps:
        for net in device['nodes'][:2]:
            side.setdefault(net, set()).add(False)
            count[net] += 2
    spined = [net for net in side if count[net] > 1 or net in pins] + [net for net in pins if net not in side]
    spined.sort(key=lambda net: ((False in side.get(net, ())) + (True not in side.get(net, {True})), net in pins))
    left = x = 3.0
    position = {}
    for net in spined:
        width = SUPPLY_WIDTH if net in SUPPLIES else SPINE_WIDTH
        position[net] = (x + width / 2, width)
        x += width + SPINE_GAP
    right = x - SPINE_GAP + 3.0

    cell = layout.create_cell(name)
    tracks = []
    for row, y, row_tracks, mirrored in placed:
        if mirrored:
            cell.insert(db.DCellInstArray(row.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(0, y))))
            tracks += [(net, y + ty, -x2, -x1, width) for net, ty, x1, x2, width in row_tracks]
        else:
            place(cell, row, right, y)
            tracks += [(net, y + ty, right + x1, right + x2, width) for net, ty, x1, x2, width in row_tracks]

    # capacitors in the right column
    for device, y in mims:
        mim = pcell(layout, 'cmim', w=size(device['w']), l=size(device['l']))
        place(cell, mim, right + 0.6, y + 1.0)
        plate = extent(mim, 'TopMetal1').moved(db.DVector(right + 0.6, y + 1.0))
        top_net, bottom_net = device['nodes'][:2]
        xb, xt = position[bottom_net][0], position[top_net][0]
        tracks += [(bottom_net, y + 2.0, None, None, None), (top_net, plate.top - 0.9, None, None, None)]
        via(cell, xb, y + 2.0, 'Metal3', 'Metal5', columns=2, rows=2)
        box(cell, 'Metal5', xb - 0.35, y + 1.2, right + 0.6, y + 2.8)
        via(cell, xt, plate.top - 0.9, 'Metal3', 'TopMetal1', columns=2, rows=2)
        box(cell, 'TopMetal1', xt - 0.9, plate.top - 1.8, plate.left + 0.5, plate.top)

    for net in spined:
        xs, width = position[net]
        ys = [track[1] for track in tracks if track[0] == net] or [-1.0]
        wire(cell, 'Metal3', xs, -1.0 if net in pins else min(ys), xs, max(ys), width)

    # tracks of the right rows cross the channel on Metal4 so that they never meet a left track
    for net, y, x1, x2, width in tracks:
        if width is None:
            continue
        if net not in position:
            wire(cell, 'Metal2', x1, y, x2, y, width)
            continue
        xs = position[net][0]
        columns = 2 if net in SUPPLIES else 1
        if x2 < left:
            wire(cell, 'Metal2', x1, y, xs, y, width)
            via(cell, xs, y, 'Metal2', 'Metal3', columns=columns)
        else:
            wire(cell, 'Metal2', right - 1.0, y, x2, y, width)
            via(cell, right - 1.0, y, 'Metal2', 'Metal4', columns=columns)
            wire(cell, 'Metal4', xs, y, right - 1.0, y, width)
            via(cell, xs, y, 'Metal3', 'Metal4', columns=columns)

    for port in ports:
        label(cell, 'Metal3', port, position[port.lower()][0], -0.6)
    return cell


# Metal3 risers of several nets, a space apart wherever their heights overlap
class Risers:
    def __init__(self, cell, blocked=None):
        self.cell, self.placed, self.blocked = cell, [], blocked or db.Region()

    def free(self, net, x, y1, y2, width=TRACK_WIDTH):
        low, high = min(y1, y2), max(y1, y2)
        for other, xo, a, b, wo in self.placed:
            near = abs(x - xo) < (width + wo) / 2 + RISER_SPACE and low - 0.6 < b and a < high + 0.6
            if near and (other != net or abs(x - xo) > 0.005):
                return False
        reach = width / 2 + RISER_SPACE
        probe = db.DBox(x - reach, low - 0.6, x + reach, high + 0.6)
        return not self.blocked.interacting(db.Region(probe.to_itype(self.cell.layout().dbu)))

    def find(self, net, y1, y2, low, high, near, width=TRACK_WIDTH):
        steps = range(round(low / 0.1), round(high / 0.1) + 1)
        for x in sorted((grid(step * 0.1) for step in steps), key=lambda x: (abs(x - near), x)):
            if self.free(net, x, y1, y2, width):
                return x
        raise SystemExit(f'{self.cell.name}: no room for a riser of {net} between x {low:.1f} and {high:.1f}')

    def add(self, net, x, y1, y2, width=TRACK_WIDTH):
        # a riser between two layers at one height still needs the minimum Metal3 area
        if abs(y2 - y1) < 0.3:
            y1, y2 = (y1 + y2) / 2 - 0.15, (y1 + y2) / 2 + 0.15
        wire(self.cell, 'Metal3', x, y1, x, y2, width)
        self.placed.append((net, x, min(y1, y2), max(y1, y2), width))


# rows side by side, their tracks joined by Metal3 risers to Metal4 lanes over the rows
def draw_band(layout, name, ports, devices, exits):
    for device in devices.values():
        if device['model'] not in PCELLS:
            raise SystemExit(f'{name}: no band layout for {device["name"]} ({device["model"]})')
    pins = {port.lower(): port for port in ports}
    cell = layout.create_cell(name)
    x, rows, segments = 0.0, [], []
    for k, (_, entry) in enumerate(rows_of(devices, ROWS.get(name, {}))):
        # room for a riser from every track of the row
        count = len({net for item in entry for net in item['bottom']}) + len({item['top'] for item in entry})
        count += 3 if entry[0]['kind'].startswith('pmos') else 2
        row, top, row_tracks, _ = draw_row(layout, f'{name}_row{k}', entry, (TRACK_WIDTH + RISER_SPACE) * count + 0.8,
                                           compact=True)
        bbox = row.dbbox()
        place(cell, row, x - bbox.left, 0.0)
        length = max(track[3] for track in row_tracks) + 0.5
        rows.append((x - bbox.left, x - bbox.left + length, top))
        segments += [(net, y, x - bbox.left + x1, x - bbox.left + x2, len(rows) - 1)
                     for net, y, x1, x2, _ in row_tracks]
        x += bbox.width() + BAND_GAP
    width, height = x - BAND_GAP, max(top for *_, top in rows)

    # lanes, the rails at their own heights across the band and the other nets packed from the top down
    count = Counter(net for net, *_ in segments)
    joined = [net for net in dict.fromkeys(net for net, *_ in segments) if count[net] > 1 or net in pins]
    lanes, levels = {}, []
    for net in joined:
        if net in RAILS:
            lanes[net] = RAILS[net]
            continue
        used = [rows[segment[4]] for segment in segments if segment[0] == net]
        low, high = min(row[0] for row in used), max(row[1] for row in used)
        level = next((level for level in levels if level[1] + 1.0 < low), None)
        if level is None:
            level = [height - 0.8 - LANE_PITCH * len(levels), high]
            if level[0] < max(RAILS.values()) + LANE_PITCH:
                raise SystemExit(f'{name}: no room for the lane of {net}')
            levels.append(level)
        level[1] = high
        lanes[net] = level[0]

    # risers from each track to its lane, the exits of the ports beyond the band's edge
    risers, reach = Risers(cell), {net: [] for net in joined}
    for net, y, x1, x2, index in sorted(segments, key=lambda segment: segment[3] - segment[2]):
        if net not in lanes:
            continue
        left, right = rows[index][:2]
        xs = risers.find(net, y, lanes[net], left + 0.4, right - 0.4, (x1 + x2) / 2)
        start, end = min(xs, x1), max(xs, x2)
        if end - start < 0.3:
            start, end = start - 0.15, end + 0.15
        wire(cell, 'Metal2', start, y, end, y, TRACK_WIDTH)
        via(cell, xs, y, 'Metal2', 'Metal3')
        via(cell, xs, lanes[net], 'Metal3', 'Metal4')
        risers.add(net, xs, y, lanes[net])
        reach[net].append(xs)
    for net, side in exits.items():
        end = -EXIT if side == 'down' else height + EXIT
        span = reach[net] or [width / 2]
        xs = risers.find(net, lanes[net], end, 0.4, width - 0.4, sum(span) / len(span))
        if xs not in reach[net]:
            via(cell, xs, lanes[net], 'Metal3', 'Metal4')
        risers.add(net, xs, lanes[net], end)
        reach[net].append(xs)
        label(cell, 'Metal3', pins[net], xs, end)
    for net, y in lanes.items():
        if net in RAILS:
            wire(cell, 'Metal4', 0.0, y, width, y, RAIL_WIDTH)
            if net in pins:
                label(cell, 'Metal4', pins[net], 0.5, y)
        else:
            wire(cell, 'Metal4', min(reach[net]), y, max(reach[net]), y, TRACK_WIDTH)
    return cell


def draw_capacitors(layout, first, second, height):
    areas = [device['w'] * device['l'] for device in (first, second)]
    for counts in ((n, round(n * areas[1] / areas[0])) for n in range(1, 9)):
        area = math.sqrt(areas[0] * areas[1] / (counts[0] * counts[1]))
        if abs(counts[0] * area / areas[0] - 1) < 0.006:
            break
    else:
        raise SystemExit(f'{first["name"]}, {second["name"]}: no unit within 0.6 % of both')
    # equal units in a symmetric column pattern, as many rows as the tallest block allows
    if counts[0] % 2 and sum(counts) % 2 == 0:
        counts, area = (2 * counts[0], 2 * counts[1]), area / 2
    pattern = [1] * sum(counts)
    for k in range(counts[0] // 2):
        column = int((k + 0.5) * len(pattern) / counts[0])
        pattern[column] = pattern[-1 - column] = 0
    if counts[0] % 2:
        pattern[len(pattern) // 2] = 0
    rows = 1
    while (rows + 1) * (math.sqrt(area / (rows + 1)) + CAP_GAP) + 12.0 <= height:
        rows += 1
    side = round(math.sqrt(area / rows), 2)
    pitch = side + CAP_GAP
    if first['nodes'][1] != second['nodes'][1]:
        raise SystemExit(f'{first["name"]} and {second["name"]} need one bottom plate net')

    cell = layout.create_cell('capacitors')
    mim = pcell(layout, 'cmim', w=size(side), l=size(side))
    for index in range(rows * len(pattern)):
        column, row = index % len(pattern), index // len(pattern)
        place(cell, mim, column * pitch, row * pitch)

    # top plates joined on TopMetal1 over their own columns; the bars run 5 um outside the array, clear
    # of every MIM and far enough from the other capacitor's plates to hold BP to LP coupling down
    centres = [column * pitch + side / 2 for column in range(len(pattern))]
    lower, upper, outside = -8.0, rows * pitch + 6.0, -pitch / 2 - CAP_STRAP
    columns = [[centres[column] for column, kind in enumerate(pattern) if kind == found] for found in (0, 1)]
    for xs, bar in zip(columns, (upper, lower)):
        for xc in xs:
            wire(cell, 'TopMetal1', xc, min(side / 2, bar), xc, max((rows - 1) * pitch + side / 2, bar), CAP_STRAP)
    wire(cell, 'TopMetal1', outside, upper, max(columns[0]), upper, CAP_STRAP)
    wire(cell, 'TopMetal1', min(columns[1]), lower, max(columns[1]), lower, CAP_STRAP)
    wire(cell, 'TopMetal1', outside, upper, outside, lower, CAP_STRAP)

    # bottom plates and pins
    edge = centres[-1] + side / 2 + 0.6
    box(cell, 'Metal5', -0.6, -0.6, edge, (rows - 1) * pitch + side + 0.6)
    box(cell, 'Metal5', edge - 2.0, lower - 1.0, edge, 0.0)
    for net, xp, top in ((first['nodes'][0], outside, 'TopMetal1'), (second['nodes'][0], columns[1][0], 'TopMetal1'),
                         (first['nodes'][1], edge - 1.0, 'Metal5')):
        cuts = 2 if net in SUPPLIES else 1
        via(cell, xp, lower, 'Metal3', top, columns=cuts, rows=cuts)
        label(cell, 'Metal3', net, xp, lower)
    columns = ''.join('ab'[kind] for kind in pattern)
    print(f'capacitors: {rows * counts[0]} and {rows * counts[1]} units of {side:g} x {side:g} um, columns {columns}')
    return cell


# core

def draw_core(layout):
    ports, devices = read_subckt('core')
    names = {port.lower(): port for port in ports}
    # the bias first, so that the filter nets run short between the conveyors and the passives
    blocks, drawn = [], {}
    for device in sorted(devices.values(), key=lambda device: device['model'] != 'bias'):
        if device['model'] not in MODELS:
            if device['model'] not in drawn:
                inner, parts = read_subckt(device['model'])
                drawn[device['model']] = draw_block(layout, device['model'], inner, parts), inner
            cell, inner = drawn[device['model']]
            blocks.append((cell, dict(zip((port.lower() for port in inner), device['nodes']))))

    # clamps, resistors and capacitors
    for name, model in (('clamps', 'sg13_hv'), ('resistors', 'rppd')):
        group = {key: device for key, device in devices.items() if device['model'].startswith(model)}
        if not group:
            continue
        outside = {net for device in devices.values() if device['name'] not in group for net in device['nodes']}
        nets = dict.fromkeys(net for device in group.values() for net in device['nodes'])
        pins = [names.get(net, net) for net in nets if net in outside or net in names]
        blocks.append((draw_block(layout, name, pins, group), {net: net for net in nets}))
    caps = [device for device in devices.values() if device['model'] == 'cap_cmim']
    height = max(block.dbbox().height() for block, _ in blocks)
    blocks.append((draw_capacitors(layout, *caps, height), {net: net for device in caps for net in device['nodes']}))

    # blocks in one line over the bus
    cell = layout.create_cell('core')
    x, links = 0.0, []
    for block, nets in blocks:
        bbox = block.dbbox()
        place(cell, block, x - bbox.left, -bbox.bottom)
        for text in block.shapes(layer(layout, 'Metal3.pin')).each():
            if text.is_text():
                links.append((nets[text.text_string.lower()], x - bbox.left + text.text_dpos.x,
                              text.text_dpos.y - bbox.bottom))
        x += bbox.width() + BLOCK_GAP

    # bus lanes shared by nets whose spans do not overlap, supplies on lanes of their own
    spans = {net: [px for name, px, _ in links if name == net] for net in {net for net, *_ in links} | set(names)}
    for net, ends in spans.items():
        if not ends:
            raise SystemExit(f'core: port {names[net]} is reached by no drawn cell')

    # west pins without a channel track run on the bus to the west edge
    for net in WEST:
        if net not in CHANNEL:
            spans[net].append(1.0)
    lanes, bus, y = [], {}, -4.0
    for net in sorted(spans, key=lambda net: (net not in SUPPLIES, min(spans[net]), net)):
        width = 2.0 if net in SUPPLIES else TRACK_WIDTH
        low, high = min(spans[net]), max(spans[net])

        def near(lane):
            return net in SIGNALS and any(other in SIGNALS and start < high + 2.0 and low < end + 2.0
                                          for other, start, end in lane['nets'])

        def apart(k):
            return not any(near(lane) for lane in lanes[max(k - 1, 0):k] + lanes[k + 1:k + 2])

        free = [k for k, lane in enumerate(lanes) if net not in SUPPLIES and lane['width'] == width
                and lane['end'] + 2.0 < low and apart(k)]
        if not free:
            # an empty lane between two filter nets
            if lanes and near(lanes[-1]):
                lanes.append({'y': y - width / 2, 'width': width, 'end': -math.inf, 'nets': []})
                y -= width + 0.6
            lanes.append({'y': y - width / 2, 'width': width, 'end': -math.inf, 'nets': []})
            y -= width + 0.6
            free = [len(lanes) - 1]
        lane = lanes[free[0]]
        lane['end'] = high
        lane['nets'].append((net, low, high))
        bus[net] = (lane['y'], width)
        wire(cell, 'Metal2', min(spans[net]) - 0.5, bus[net][0], max(spans[net]) + 0.5, bus[net][0], width)
    for net, px, py in links:
        track, width = bus[net]
        supply = 2 if net in SUPPLIES else 1
        wire(cell, 'Metal3', px, track, px, py, SUPPLY_WIDTH if supply == 2 else SPINE_WIDTH)
        via(cell, px, track, 'Metal2', 'Metal3', columns=supply, rows=supply)
    for port in ports:
        label(cell, 'Metal2', port, min(spans[port.lower()]), bus[port.lower()][0])
    return cell


# macro

def spot(layout, x, y, reach=0.01):
    return db.Region(db.DBox(x - reach, y - reach, x + reach, y + reach).to_itype(layout.dbu))


def bus_of(cell):
    layout = cell.layout()
    metal = region(cell, 'Metal2').merged()
    lanes = {}
    for text in cell.shapes(layer(layout, 'Metal2.pin')).each():
        if text.is_text():
            point = text.text_dpos
            lane = metal.interacting(spot(layout, point.x, point.y)).bbox().to_dtype(layout.dbu)
            lanes[text.text_string.lower()] = (point.y, lane)
    return lanes


def ends_of(cell, metal):
    return [(text.text_string.lower(), text.text_dpos.x, text.text_dpos.y)
            for text in cell.shapes(layer(cell.layout(), metal + '.pin')).each() if text.is_text()]


def gate_area(name, net):
    ports, devices = read_subckt(name)
    area = 0.0
    for device in devices.values():
        if device['model'] in PCELLS and device['nodes'][1] == net:
            area += device['w'] * device['l']
        elif device['model'] not in MODELS:
            inner = read_subckt(device['model'])[0]
            area += sum(gate_area(device['model'], port.lower())
                        for port, node in zip(inner, device['nodes']) if node == net)
    return area


def draw_ring(cell, left, bottom, right, top):
    layout = cell.layout()
    for x1, y1, x2, y2 in ((left, bottom, right, bottom + 1.0), (left, top - 1.0, right, top),
                           (left, bottom + 1.0, left + 1.0, top - 1.0), (right - 1.0, bottom + 1.0, right, top - 1.0)):
        tie = pcell(layout, 'ptap1', w=size(x2 - x1 if x2 - x1 < y2 - y1 else y2 - y1),
                    l=size(max(x2 - x1, y2 - y1)))
        if x2 - x1 > y2 - y1:
            place(cell, tie, x2, y1, rotation=1)
        else:
            place(cell, tie, x1, y1)

    # the pieces meet on diffusion, so their Metal1 is joined over each corner
    for x, y in ((left, bottom), (right - 1.0, bottom), (left, top - 1.0), (right - 1.0, top - 1.0)):
        box(cell, 'Metal1', x + 0.08, y - 0.5 if y > bottom else y + 0.16, x + 0.92, y + 1.5 if y == bottom else y + 0.84)


def draw_top(layout, core, lshift):
    ports, devices = read_subckt('zapkhn')
    names = {port.lower(): port for port in ports}
    gates = {key: device for key, device in devices.items() if device['model'] in PCELLS}
    shifters = {key: device for key, device in devices.items() if device['model'] == 'lshift'}
    others = [key for key, device in devices.items() if key not in gates and key not in shifters
              and device['model'] != 'core']
    if others:
        raise SystemExit(f'zapkhn: no place in the macro for {", ".join(others)}')

    # the top's own gates as one band, leaving down to the pins and the shifters' inputs, up to the core
    outside = {net for key, device in devices.items() if key not in gates for net in device['nodes']} | set(names)
    inner = list(dict.fromkeys(net for device in gates.values() for net in device['nodes'] if net in outside))
    inputs = {device['nodes'][0] for device in shifters.values()}
    exits = {net: 'down' if net in names or net in inputs else 'up' for net in inner if net not in RAILS}
    band = {'gates': (draw_band(layout, 'gates', inner, gates, exits), {net: net for net in inner})}
    shifter_ports = [port.lower() for port in read_subckt('lshift')[0]]
    for key, device in shifters.items():
        band[key] = (lshift, dict(zip(shifter_ports, device['nodes'])))
    if set(band) - set(STRIP):
        raise SystemExit(f'zapkhn: {", ".join(sorted(set(band) - set(STRIP)))} not in the strip plan')

    cell = layout.create_cell('zapkhn')
    place(cell, core, 0.0, 0.0)
    outline = core.dbbox()
    width = outline.right
    core_ports = [port.lower() for port in read_subckt('core')[0]]
    core_nets = dict(zip(core_ports, next(device for device in devices.values() if device['model'] == 'core')['nodes']))
    lanes = {core_nets[port]: lane for port, lane in bus_of(core).items()}
    blocked = region(core, 'Metal3')
    landed = [via.bbox().center().to_dtype(layout.dbu) for via in region(core, 'Via2').each()]

    # strip in x, every end that leaves a band in band coordinates
    x, ends, placed = 2.5, [], []
    for key in (key for key in STRIP if key in band):
        child, nets = band[key]
        bbox = child.dbbox()
        placed.append((child, x - bbox.left))
        ends += [(nets[port], x - bbox.left + xe, ye) for port, xe, ye in ends_of(child, 'Metal3')]
        x += bbox.width() + STRIP_GAP
    free = x
    x += (STRIP_SLOTS - len(shifters)) * (lshift.dbbox().width() + STRIP_GAP)
    if x > width - 2.5:
        raise SystemExit(f'zapkhn: the strip needs {x:.1f} um and the core is {width:.1f} um wide')

    # risers that cross the channel, each planned as if it spanned all of it
    plan, bus = Risers(cell), Risers(cell, blocked)

    def landing(net, lane, low, high, near, thickness=TRACK_WIDTH):
        y, piece = lane
        reach = 0.4 if thickness == TRACK_WIDTH else 1.0

        # on the lane's own vias, or clear of them
        links = [point.x for point in landed if piece.contains(point)]
        steps = range(round(low / 0.1), round(high / 0.1) + 1)
        for xs in sorted([grid(step * 0.1) for step in steps] + links, key=lambda xs: (abs(xs - near), xs)):
            vias = [point for point in landed if abs(point.y - y) < piece.height() / 2 and abs(point.x - xs) < reach]
            if any(abs(point.x - xs) > 0.005 for point in vias) or thickness != TRACK_WIDTH and vias:
                continue
            if piece.left + reach <= xs <= piece.right - reach and plan.free(net, xs, 0.0, 1.0, thickness) \
                    and bus.free(net, xs, outline.bottom - 2.0, y - piece.height() / 2 - 0.7, thickness):
                plan.placed.append((net, xs, 0.0, 1.0, thickness))
                return xs
        raise SystemExit(f'zapkhn: no way down from the {net} lane')

    for net, xe, ye in ends:
        if ye > 0:
            plan.placed.append((net, xe, 0.0, 1.0, TRACK_WIDTH))
    supplies = {net: landing(net, lanes[net], free, x, free, SUPPLY_WIDTH) for net in ('avdd', 'vss')}
    supplies['dvdd'] = plan.find('dvdd', 0.0, 1.0, free, x, free, SUPPLY_WIDTH)
    plan.placed.append(('dvdd', supplies['dvdd'], 0.0, 1.0, SUPPLY_WIDTH))

    # channel tracks, filter pins on their planned tracks and strip nets on Metal2 around them
    routes = {}
    for net in dict.fromkeys(net for net, _, ye in ends if ye > 0):
        xs = [xe for name, xe, ye in ends if name == net and ye > 0]
        y, piece = lanes[net]
        xl = landing(net, lanes[net], piece.left, piece.right, sum(xs) / len(xs))
        routes[net] = ('Metal2', xs, xl, min(xs + [xl]), max(xs + [xl]))
    for net in CHANNEL:
        y, piece = lanes[net]
        xl = landing(net, lanes[net], piece.left, piece.right, piece.left if net in WEST else piece.right)
        routes[net] = (CHANNEL[net][0], [], xl, 0.0 if net in WEST else xl, xl if net in WEST else width)
    level_of = {}
    for net, (metal, _, _, low, high) in sorted(routes.items(), key=lambda item: (item[0] not in CHANNEL, item[1][3])):
        taken = [level_of[other] for other, (found, _, _, start, end) in routes.items()
                 if other in level_of and found == metal and start < high + 1.0 and low < end + 1.0]
        level_of[net] = CHANNEL[net][1] if net in CHANNEL else next(k for k in range(len(routes)) if k not in taken)
        if level_of[net] in taken:
            raise SystemExit(f'zapkhn: the channel track of {net} is taken')

    # shield wherever two filter pins run side by side
    pairs = [(max(routes[a][3], routes[b][3]), min(routes[a][4], routes[b][4]))
             for a in CHANNEL for b in CHANNEL if a < b and a in routes and b in routes]
    shield = [(start, end) for start, end in pairs if start < end]
    if shield:
        shield = (min(start for start, _ in shield) - 1.0, max(end for _, end in shield) - PIN_DEPTH)
        if any(metal == SHIELD[0] and level_of[net] == SHIELD[1] and start < shield[1] + 1.0 and shield[0] < end + 1.0
               for net, (metal, _, _, start, end) in routes.items()):
            raise SystemExit('zapkhn: the channel track of the shield is taken')
        tie = plan.find('vss', 0.0, 1.0, shield[0], shield[1], shield[0])
        plan.placed.append(('vss', tie, 0.0, 1.0, TRACK_WIDTH))
    count = max(list(level_of.values()) + [SHIELD[1]]) + 1

    # heights, top to bottom: core bus, channel, ring, strip, ring, pins
    track_y = [outline.bottom - CHANNEL_PITCH * (k + 1) for k in range(count)]
    rows = db.DBox()
    for child, _ in placed:
        for instance in child.each_inst():
            if '_row' in instance.cell.name:
                rows += instance.dbbox()
    ring_top = track_y[-1] - CHANNEL_PITCH
    base = ring_top - 1.6 - rows.top
    ring_bottom = base + rows.bottom - 1.6
    edge = ring_bottom - EDGE
    for child, xc in placed:
        place(cell, child, xc, base)
    draw_ring(cell, EDGE, ring_bottom, width - EDGE, ring_top)
    pins = {}

    # rails along the strip, the ground rail tied to the ring at both ends
    for net, y in RAILS.items():
        reach = EDGE + (0.5 if net == 'vss' else 2.0)
        wire(cell, 'Metal4', reach, base + y, width - reach, base + y, RAIL_WIDTH)
    for xs in (EDGE + 0.5, width - EDGE - 0.5):
        via(cell, xs, base + RAILS['vss'], 'Metal1', 'Metal4', columns=2, rows=2)

    # supplies: AVDD and VSS from the core's lanes down to the rails, DVDD from its rail to the pin
    for net in ('avdd', 'vss'):
        y, piece = lanes[net]
        via(cell, supplies[net], base + RAILS[net], 'Metal3', 'Metal4', columns=2, rows=2)
        via(cell, supplies[net], y, 'Metal2', 'Metal3', columns=2, rows=2)
        wire(cell, 'Metal3', supplies[net], base + RAILS[net], supplies[net], y, SUPPLY_WIDTH)
        box(cell, 'Metal2', 0.0, y - piece.height() / 2, piece.left + 1.0, y + piece.height() / 2)
        via(cell, 1.0, y, 'Metal2', 'Metal3', columns=2, rows=2)
        pins[net] = ('Metal3', db.DBox(0.0, y - 0.9, 1.6, y + 0.9))
    xs = supplies['dvdd']
    via(cell, xs, base + RAILS['dvdd'], 'Metal3', 'Metal4', columns=2, rows=2)
    wire(cell, 'Metal3', xs, base + RAILS['dvdd'], xs, edge + SUPPLY_WIDTH / 2, SUPPLY_WIDTH)
    pins['dvdd'] = ('Metal3', db.DBox(xs - SUPPLY_WIDTH / 2, edge, xs + SUPPLY_WIDTH / 2, edge + PIN_DEPTH))

    # west pins without a channel track, straight off their lanes
    for net in WEST:
        if net not in CHANNEL:
            y, piece = lanes[net]
            box(cell, 'Metal2', 0.0, y - piece.height() / 2, piece.left + 1.0, y + piece.height() / 2)
            pins[net] = ('Metal2', db.DBox(0.0, y - TRACK_WIDTH / 2, PIN_DEPTH, y + TRACK_WIDTH / 2))

    # channel routes
    for net, (metal, xs, xl, low, high) in routes.items():
        y, piece = lanes[net]
        yt = track_y[level_of[net]]
        via(cell, xl, y, 'Metal2', 'Metal3')
        via(cell, xl, yt, *sorted((metal, 'Metal3'), key=METALS.index))
        if net in CHANNEL:
            far, near = (0.0, PIN_DEPTH) if net in WEST else (width, width - PIN_DEPTH)
            wire(cell, metal, xl, yt, (far + near) / 2, yt, TRACK_WIDTH)
            pins[net] = (metal, db.DBox(min(far, near), yt - TRACK_WIDTH / 2, max(far, near), yt + TRACK_WIDTH / 2))
        else:
            if high - low < 0.3:
                low, high = low - 0.15, high + 0.15
            wire(cell, 'Metal2', low, yt, high, yt, TRACK_WIDTH)
            for xe in xs:
                ye = base + next(ye for name, xo, ye in ends if name == net and xo == xe)
                wire(cell, 'Metal3', xe, ye, xe, yt, TRACK_WIDTH)
                via(cell, xe, yt, 'Metal2', 'Metal3')
        wire(cell, 'Metal3', xl, yt, xl, y, TRACK_WIDTH)

    # shield tied down to the ring
    if shield:
        yt = track_y[SHIELD[1]]
        wire(cell, SHIELD[0], shield[0], yt, shield[1], yt, TRACK_WIDTH)
        via(cell, tie, yt, 'Metal3', SHIELD[0])
        wire(cell, 'Metal3', tie, ring_top - 0.5, tie, yt, TRACK_WIDTH)
        via(cell, tie, ring_top - 0.5, 'Metal1', 'Metal3', columns=2, rows=2)

    # below the strip: logic pins at the edge, and the shifters' inputs that the top's gates drive
    down = {}
    for net, xe, ye in ends:
        if ye < 0:
            down.setdefault(net, []).append(xe)
    for net, xs in down.items():
        if net in names:
            for xe in xs:
                wire(cell, 'Metal3', xe, base - EXIT, xe, edge + TRACK_WIDTH / 2, TRACK_WIDTH)
                pins[net] = ('Metal3', db.DBox(xe - TRACK_WIDTH / 2, edge, xe + TRACK_WIDTH / 2, edge + PIN_DEPTH))
        elif len(xs) > 1:
            wire(cell, 'Metal2', min(xs), base - EXIT, max(xs), base - EXIT, TRACK_WIDTH)
            for xe in xs:
                via(cell, xe, base - EXIT, 'Metal2', 'Metal3')
        else:
            raise SystemExit(f'zapkhn: {net} leaves the strip and reaches nothing')

    # pins on Metal3 or Metal4, a via from the route's own metal where it runs on another
    for net, (metal, pin) in pins.items():
        box(cell, metal, pin.left, pin.bottom, pin.right, pin.top)
        if metal not in PIN_METALS:
            target = PIN_METALS[0] if METALS.index(metal) < METALS.index(PIN_METALS[0]) else PIN_METALS[-1]
            via(cell, pin.center().x, pin.center().y, *sorted((metal, target), key=METALS.index))
            box(cell, target, pin.left, pin.bottom, pin.right, pin.top)
            pins[net] = (target, pin)
        label(cell, pins[net][0], names[net], pin.center().x, pin.center().y)
    missing = set(names) - set(pins)
    if missing:
        raise SystemExit(f'zapkhn: no pin for {", ".join(sorted(missing))}')

    # the macro's lower left corner at the origin
    cell.transform(db.DTrans(0.0, -edge))
    return cell, {net: (metal, pin.moved(db.DVector(0.0, -edge))) for net, (metal, pin) in pins.items()}


def write_lef(cell, pins, path):
    layout = cell.layout()
    bbox = cell.dbbox()
    lines = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', '', f'MACRO {cell.name}', '  CLASS BLOCK ;',
             f'  ORIGIN {-bbox.left + 0.0:.3f} {-bbox.bottom + 0.0:.3f} ;', f'  FOREIGN {cell.name} 0 0 ;',
             f'  SIZE {bbox.width():.3f} BY {bbox.height():.3f} ;']
    names = {port.lower(): port for port in read_subckt(cell.name)[0]}
    for net in names:
        metal, pin = pins[net]
        direction, use = PINS[net]
        lines += [f'  PIN {names[net]}', f'    DIRECTION {direction} ;', f'    USE {use} ;']
        area = gate_area(cell.name, net) if use not in ('POWER', 'GROUND') else 0.0
        if area:
            lines.append(f'    ANTENNAGATEAREA {area:.4f} ;')
        lines += ['    PORT', f'      LAYER {metal} ;',
                  f'        RECT {pin.left:.3f} {pin.bottom:.3f} {pin.right:.3f} {pin.top:.3f} ;', '    END',
                  f'  END {names[net]}']

    # every other piece of metal, merged on its layer
    lines.append('  OBS')
    for metal in LEF_METALS:
        shapes = region(cell, metal).merged()
        for net, (pin_metal, pin) in pins.items():
            if pin_metal == metal:
                shapes -= db.Region(pin.to_itype(layout.dbu))
        if shapes.is_empty():
            continue
        lines.append(f'    LAYER {metal} ;')
        for piece in shapes.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            found = piece.bbox().to_dtype(layout.dbu)
            lines.append(f'      RECT {found.left:.3f} {found.bottom:.3f} {found.right:.3f} {found.top:.3f} ;')
    lines += ['  END', f'END {cell.name}', '', 'END LIBRARY', '']
    with open(path, 'w') as lef:
        lef.write('\n'.join(lines))


def snapshot(gds, png, width, height):
    import pya
    view = pya.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.load_layout(gds, 'sg13g2')
    view.load_layer_props(os.path.join(KLAYOUT_TECH, 'tech', 'sg13g2.lyp'))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    out = os.path.join(ROOT, 'build', 'layout')
    os.makedirs(out, exist_ok=True)
    core = draw_core(layout)
    ports, devices = read_subckt('lshift')
    lshift = draw_band(layout, 'lshift', ports, devices, {'in': 'down', 'out': 'up', 'outb': 'up'})
    top, pins = draw_top(layout, core, lshift)
    for cell in (layout.cell(name) for name in ('ddcc', 'bias', 'lshift', 'core', 'zapkhn')):
        cell.write(os.path.join(out, f'{cell.name}.gds'))
        print(f'{cell.name}: {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um')
    write_lef(top, pins, os.path.join(out, 'zapkhn.lef'))
    print(f'zapkhn: {top.dbbox().area() / core.dbbox().area() - 1:+.1%} on the core')

    # pictures only inside KLayout, where -rd doc=doc names their folder
    if 'doc' in globals():
        for cell in (layout.cell('ddcc'), core, top):
            bbox = cell.dbbox()
            snapshot(os.path.join(out, f'{cell.name}.gds'), os.path.join(ROOT, doc, f'layout_{cell.name}.png'),
                     round(600 * min(1.0, bbox.width() / bbox.height())),
                     round(600 * min(1.0, bbox.height() / bbox.width())))


if __name__ == '__main__':
    # klayout -r ends with status 0 and prints nothing on a SystemExit that carries a message,
    # so the message is printed here and the run fails
    try:
        main()
    except SystemExit as stop:
        if isinstance(stop.code, str):
            print(stop.code, file=sys.stderr)
            sys.exit(1)
        raise
